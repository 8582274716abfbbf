# Guard-ring rule: every MOS gate (Activ & GatPoly, a PMOS when inside NWell) must lie in a hole of a closed tap ring of its kind,
# ptap for NMOS (Activ under pSD, outside NWell) and ntap for PMOS (Activ in NWell, without pSD), taps being Activ that no GatPoly crosses.
# The ring counts only when each of its four sides carries a Cont and the Metal1 over its Activ is closed as well.
#
# klayout -b -r rules/guard_ring.py -rd gds=PATH [-rd cell=NAME]
# Exit 0 when every MOS is enclosed, 1 when any is not, 2 when the rule cannot run.
import sys

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
}


class RuleError(Exception):
    pass


def load(path, name):
    if not path:
        raise RuleError("no GDS given (-rd gds=PATH)")
    layout = pya.Layout()

    # reader warnings are muted because a broken file ends in one error line of ours, position included
    options = pya.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {str(error).split(' in Layout.read')[0]}")

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"cell {name} is not in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one with -rd cell=NAME")
    return layout, tops[0]


def flat_regions(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
        regions[name].merge()
    return regions


def holes_of(region):
    holes = []
    for polygon in region.each():
        for hole in range(polygon.holes()):
            holes.append((polygon, pya.Polygon(list(polygon.each_point_hole(hole)))))
    return holes


def side_boxes(ring, hole):
    outer = ring.bbox()
    inner = hole.bbox()
    return {
        "left": pya.Box(outer.left, inner.bottom, inner.left, inner.top),
        "bottom": pya.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right": pya.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top": pya.Box(inner.left, inner.top, inner.right, outer.top),
    }


def ring_fault(kind, ring, hole, regions, dbu):
    # Metal1 and contacts are taken only where they sit on this ring's Activ
    ring_region = pya.Region(ring)
    faults = []

    contacts = regions["Cont"].inside(ring_region)
    bare = [side for side, box in side_boxes(ring, hole).items() if (contacts & pya.Region(box)).is_empty()]
    if bare:
        faults.append(f"no Cont on its {' and '.join(bare)} side{'s' if len(bare) > 1 else ''}")

    strap = regions["Metal1"] & ring_region
    if pya.Region(hole).inside(pya.Region([strap_hole for _, strap_hole in holes_of(strap)])).is_empty():
        faults.append("no closed Metal1 over it")

    if not faults:
        return None
    box = ring.bbox().to_dtype(dbu)
    where = f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"
    return f"the {kind} ring at {where} has {' and '.join(faults)}"


def check(layout, cell):
    dbu = layout.dbu
    regions = flat_regions(layout, cell)

    # gates and their kind
    gates = (regions["Activ"] & regions["GatPoly"]).merged()
    if gates.is_empty():
        raise RuleError(f"cell {cell.name} holds no MOS (no GatPoly over Activ), so there is nothing to check")
    pmos = gates.inside(regions["NWell"])
    nmos = gates.not_inside(regions["NWell"])

    # taps are the Activ polygons that no gate crosses
    taps = regions["Activ"].not_overlapping(regions["GatPoly"])
    ptap = (taps & regions["pSD"]) - regions["NWell"]
    ntap = (taps & regions["NWell"]) - regions["pSD"]

    findings = []
    for kind, tap, channels, device in (("ptap", ptap, nmos, "NMOS"), ("ntap", ntap, pmos, "PMOS")):
        good = pya.Region()
        bad = []
        for ring, hole in holes_of(tap):
            fault = ring_fault(kind, ring, hole, regions, dbu)
            if fault is None:
                good.insert(hole)
            else:
                bad.append((pya.Region(hole), fault))

        for channel in channels.not_inside(good).each():
            centre = channel.bbox().center().to_dtype(dbu)
            line = f"guard ring: {device} gate at ({centre.x:.3f}, {centre.y:.3f}) um is not enclosed by a closed {kind} ring"
            reasons = sorted(fault for hole, fault in bad if not pya.Region(channel).inside(hole).is_empty())
            if reasons:
                line += f" ({' and '.join(reasons)})"
            findings.append((centre.y, centre.x, line))

    return gates.count(), [line for _, _, line in sorted(findings)]


def main():
    try:
        layout, cell = load(globals().get("gds"), globals().get("cell"))
        count, findings = check(layout, cell)
    except RuleError as error:
        sys.stderr.write(f"ring rule: error: {error}\n")
        sys.exit(2)
    except Exception as error:
        # some KLayout errors (a TypeError lists every overload) run over many lines, so only the first is kept
        first = str(error).strip().splitlines()[0] if str(error).strip() else "no message"
        sys.stderr.write(f"ring rule: error: {type(error).__name__}: {first}\n")
        sys.exit(2)

    plural = "" if count == 1 else "s"
    for line in findings:
        print(line)
    if findings:
        print(f"ring rule: {len(findings)} of {count} MOS gate{plural} not enclosed")
        sys.exit(1)
    print(f"ring rule: {count} MOS gate{plural}, all enclosed")
    sys.exit(0)


main()
