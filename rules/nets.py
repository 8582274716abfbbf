# Net check for the cells without transistors (bare ring, strap), whose empty schematic signoff's LVS refuses.
# klayout -b -r rules/nets.py -rd gds=PATH -rd ports="ML VSS" [-rd cell=NAME]
# Exit 0 when every port is one net of its own, 1 for a fault in the layout, 2 when the check can't run or refuses.
import os
import sys

import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)

# conductors from the bottom up, each joined to the next where they overlap
STACK = [
    ("Activ", (1, 0)),
    ("Cont", (6, 0)),
    ("Metal1", (8, 0)),
    ("Via1", (19, 0)),
    ("Metal2", (10, 0)),
    ("Via2", (29, 0)),
    ("Metal3", (30, 0)),
    ("Via3", (49, 0)),
    ("Metal4", (50, 0)),
]
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def option(name):
    value = globals().get(name)
    return None if value is None else str(value)


def port_list(text):
    if text is None:
        raise CheckError('no ports given (-rd ports="ML VSS")')
    ports = text.split()
    if not ports:
        raise CheckError("the ports list is empty")
    twice = sorted({port for port in ports if ports.count(port) > 1})
    if twice:
        raise CheckError(f"{' and '.join(twice)} named twice in the ports list")
    return ports


def load(path, name):
    if not path:
        raise CheckError("no GDS given (-rd gds=PATH)")
    if not os.path.isfile(path):
        raise CheckError(f"no GDS file at {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS file")

    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).split(' in Layout.read')[0]}")

    if name is not None:
        if not name:
            raise CheckError("the cell name is empty")
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"cell {name} is not in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), name one with -rd cell=NAME")
    return layout, tops[0]


def flat_region(layout, cell, number):
    index = layout.find_layer(*number)
    return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))


def refuse_mos(layout, cell):
    gates = (flat_region(layout, cell, ACTIV) & flat_region(layout, cell, GATPOLY)).merged()
    if not gates.is_empty():
        count = gates.count()
        raise CheckError(f"cell {cell.name} holds {count} MOS gate{'s' if count > 1 else ''} (GatPoly over Activ) "
                         f"and is left to signoff's LVS")


def extract(layout, cell):
    layout.flatten(cell.cell_index(), -1, True)

    # pins count as their metal
    for metal, pin in PIN.items():
        source = layout.find_layer(*pin)
        if source is not None:
            layout.copy_layer(source, layout.layer(*dict(STACK)[metal]))

    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(layout.layer(*number), name) for name, number in STACK}
    for name in regions:
        l2n.connect(regions[name])
    for (lower, _), (upper, _) in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    return l2n, regions


def labels_on_nets(layout, cell, l2n, regions):
    """Each label as (name, net id or None, where it sits), net None for a label on no metal."""
    labels = []
    for metal, number in LABEL.items():
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            where = shape.text_dpos
            place = f"{metal} at ({where.x:.3f}, {where.y:.3f}) um"

            # probe_net also takes metal 1 dbu away, so the label must first touch the metal itself
            if pya.Texts(shape.text).interacting(regions[metal]).is_empty():
                labels.append((shape.text_string, None, place))
                continue
            net = l2n.probe_net(regions[metal], where)
            if net is None:
                raise CheckError(f"label {shape.text_string} on {place} touches metal but no net")
            labels.append((shape.text_string, net.cluster_id, place))
    return labels


def check(layout, cell, ports):
    refuse_mos(layout, cell)
    l2n, regions = extract(layout, cell)
    labels = labels_on_nets(layout, cell, l2n, regions)
    findings = []

    # labels that say nothing about a port
    for name, net, where in labels:
        if net is None:
            findings.append(f"label {name or '(empty)'} on {where} sits on no metal")
    strangers = sorted({name for name, _, _ in labels if name not in ports})
    for name in strangers:
        findings.append(f"label {name or '(empty)'} is not a port (ports {' '.join(ports)})")

    # every port on one net of its own
    nets = {port: sorted({net for name, net, _ in labels if name == port and net is not None}) for port in ports}
    for port in ports:
        if not nets[port]:
            findings.append(f"{port} has no label on metal")
        elif len(nets[port]) > 1:
            findings.append(f"open: {port} is in {len(nets[port])} pieces")

    # ports that share a net, named in the order of the ports list
    sharing = {}
    for port in ports:
        for net in nets[port]:
            sharing.setdefault(net, []).append(port)
    shorts = []
    for names in sharing.values():
        if len(names) > 1 and names not in shorts:
            shorts.append(names)
            findings.append(f"short: {', '.join(names[:-1])} and {names[-1]}")
    return findings


def main():
    try:
        ports = port_list(option("ports"))
        layout, cell = load(option("gds"), option("cell"))
        findings = check(layout, cell, ports)
    except CheckError as error:
        sys.stderr.write(f"nets: error: {error}\n")
        sys.exit(2)
    except Exception as error:
        # KLayout's own messages run over several lines, and the check promises one
        text = str(error).strip()
        first = text.splitlines()[0] if text else "no message"
        sys.stderr.write(f"nets: error: {type(error).__name__}: {first}\n")
        sys.exit(2)

    if findings:
        print("; ".join(findings))
        sys.exit(1)
    if len(ports) == 1:
        print(f"nets: {ports[0]}, one net")
    else:
        print(f"nets: {', '.join(ports)}, each one net, no short")
    sys.exit(0)


main()
