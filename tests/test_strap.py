import subprocess
from pathlib import Path

import pytest

from ebecell import kit
from ebecell.kit import Rules as R
from ebecell.lef import write_lef
from ebecell.prim.strap import LEVELS, MatchLineStrap
from ebecell.spice import write_spice
from ebecell.views import write_views

SIZES = [
    {},
    {"metal": "Metal2", "length": 50.0},
    {"metal": "Metal4"},
    {"metal": "Metal2", "shield": 0.205},
    {"width": 0.5, "space": 0.24, "shield": 0.3},
    {"metal": "Metal4", "length": 2.0, "width": 2.0, "space": 2.0, "shield": 2.0},
]


def overlap(a, b) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def groups(placement):
    """Pieces of metal and vias joined by overlap, each as the set of pin names it reaches."""
    pieces = [(pin.layer, pin.box, pin.name) for pin in placement.pins]
    pieces += [(shape.layer, shape.box, None) for shape in placement.shapes]
    parent = list(range(len(pieces)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    def touches(first, second):
        layers = {first[0], second[0]}
        if len(layers) == 1:
            return True
        for upper, (lower, via, _) in LEVELS.items():
            if layers in ({via, upper}, {via, lower}):
                return True
        return False

    for i, first in enumerate(pieces):
        for j in range(i):
            second = pieces[j]
            if touches(first, second) and overlap(first[1], second[1]):
                parent[root(i)] = root(j)

    found = {}
    for k, (_, _, name) in enumerate(pieces):
        found.setdefault(root(k), set())
        if name:
            found[root(k)].add(name)
    return sorted(found.values(), key=sorted)


# field checks
def test_defaults():
    strap = MatchLineStrap()
    assert (strap.metal, strap.length, strap.width, strap.space) == ("Metal3", 20.0, R.mn_width, R.mn_space)
    assert strap.shield_width == strap.width
    assert strap.ring == "none"


@pytest.mark.parametrize("field, low, high, extra", [
    ("length", 2.0, 200.0, {}),
    ("width", 0.20, 2.0, {"space": 0.24}),
    ("space", 0.21, 2.0, {}),
    ("shield", 0.20, 2.0, {"space": 0.24}),
])
def test_each_range_is_checked_on_both_sides(field, low, high, extra):
    MatchLineStrap(**{field: low}, **extra)
    MatchLineStrap(**{field: high}, **extra)
    for value in (round(low - 0.005, 3), round(high + 0.005, 3)):
        with pytest.raises(ValueError, match=rf"^{field} = "):
            MatchLineStrap(**{field: value}, **extra)


def test_shield_zero_takes_the_signal_width():
    strap = MatchLineStrap(width=0.3, shield=0)
    assert strap.shield_width == 0.3
    with pytest.raises(ValueError, match=r"^shield = "):
        MatchLineStrap(shield=-0.005)


@pytest.mark.parametrize("field, value", [("length", 20.002), ("width", 0.203), ("space", 0.212), ("shield", 0.207)])
def test_off_grid_values_are_refused(field, value):
    with pytest.raises(ValueError, match=rf"^{field} = .*off the 5 nm grid"):
        MatchLineStrap(**{field: value})


def test_spice_strings_are_accepted():
    strap = MatchLineStrap(length="50u", width="300n")
    assert (strap.length, strap.width) == (pytest.approx(50.0), pytest.approx(0.3))


@pytest.mark.parametrize("metal", ["Metal1", "Metal5", "metal3", "TopMetal1"])
def test_unknown_metal_is_refused(metal):
    with pytest.raises(ValueError, match=r"^metal = "):
        MatchLineStrap(metal=metal)


def test_unknown_kit_is_refused():
    with pytest.raises(ValueError, match=r"^kit = 'nokit'"):
        MatchLineStrap(kit="nokit")


@pytest.mark.parametrize("name", ["2strap", "ml strap", ""])
def test_bad_name_is_refused(name):
    with pytest.raises(ValueError, match=r"^name = "):
        MatchLineStrap(name=name)


def test_ring_around_the_strap():
    assert {shape.layer for shape in MatchLineStrap().place().shapes} == {"Metal2", "Via2"}
    ptap = MatchLineStrap(ring="ptap").place()
    assert {"Activ", "pSD", "Cont", "Metal1"} <= {shape.layer for shape in ptap.shapes}
    assert ptap.ports == ["ML", "VSS"]
    ntap = MatchLineStrap(ring="ntap").place()
    assert "NWell" in {shape.layer for shape in ntap.shapes}
    assert ntap.ports == ["ML", "VSS", "VDD"]
    with pytest.raises(ValueError, match=r"^ring = "):
        MatchLineStrap(ring="auto")


def test_wide_wires_need_the_wider_space():
    MatchLineStrap(width=0.39, shield=0.39, space=0.21)
    MatchLineStrap(width=0.4, space=0.24)
    with pytest.raises(ValueError, match=r"^space = 0.21 um is below the 0.24 um"):
        MatchLineStrap(width=0.4)
    with pytest.raises(ValueError, match=r"^space = "):
        MatchLineStrap(shield=0.4)


# layout
@pytest.mark.parametrize("sizes", SIZES)
def test_ports_and_pins(sizes):
    strap = MatchLineStrap(**sizes)
    placement = strap.place()
    assert placement.ports == ["ML", "VSS"]
    assert placement.comment == repr(strap)
    assert placement.devices == [] and placement.thick_oxide is None

    ml = [pin for pin in placement.pins if pin.name == "ML"]
    vss = sorted((pin for pin in placement.pins if pin.name == "VSS"), key=lambda pin: pin.box[1])
    assert len(ml) == 1 and len(vss) == 2
    signal = ml[0]
    assert (signal.layer, signal.direction, signal.use) == (strap.metal, "INOUT", "SIGNAL")
    assert signal.box[0] == 0 and signal.box[2] == strap.length
    assert signal.box[3] - signal.box[1] == pytest.approx(strap.width)
    for pin in vss:
        assert (pin.layer, pin.use) == (strap.metal, "GROUND")
        assert (pin.box[0], pin.box[2]) == (0, strap.length)
        assert pin.box[3] - pin.box[1] == pytest.approx(strap.shield_width)
    assert signal.box[1] - vss[0].box[3] == pytest.approx(strap.space)
    assert vss[1].box[1] - signal.box[3] == pytest.approx(strap.space)


@pytest.mark.parametrize("sizes", SIZES)
def test_shields_are_one_net_and_ml_stays_apart(sizes):
    placement = MatchLineStrap(**sizes).place()
    assert groups(placement) == [{"ML"}, {"VSS"}]


@pytest.mark.parametrize("sizes", SIZES)
def test_crossbars_and_vias_at_both_ends(sizes):
    strap = MatchLineStrap(**sizes)
    placement = strap.place()
    lower, via, lower_over = LEVELS[strap.metal]
    bars = sorted(shape.box for shape in placement.shapes if shape.layer == lower)
    vias = [shape.box for shape in placement.shapes if shape.layer == via]
    assert len(bars) == 2 and len(vias) == 4
    assert bars[0][0] == 0 and bars[1][2] == strap.length
    shields = [pin.box for pin in placement.pins if pin.name == "VSS"]
    signal = next(pin.box for pin in placement.pins if pin.name == "ML")

    for box in vias:
        assert box[2] - box[0] == pytest.approx(R.via) and box[3] - box[1] == pytest.approx(R.via)
        bar = next(bar for bar in bars if overlap(bar, box))
        shield = next(shield for shield in shields if overlap(shield, box))
        # narrow enclosure on two opposite sides only, an endcap on the others
        assert min(box[0] - bar[0], bar[2] - box[2]) >= R.via_endcap - 1e-9
        assert min(box[1] - bar[1], bar[3] - box[3]) >= lower_over - 1e-9
        assert min(box[0] - shield[0], shield[2] - box[2]) >= R.via_endcap - 1e-9
        assert min(box[1] - shield[1], shield[3] - box[3]) >= R.mn_over_via - 1e-9

    # each crossbar runs under the end of ML
    for bar in bars:
        assert overlap(bar, signal)


@pytest.mark.parametrize("sizes", SIZES)
def test_everything_on_the_grid_inside_the_boundary(sizes):
    placement = MatchLineStrap(**sizes).place()
    boxes = [shape.box for shape in placement.shapes] + [pin.box for pin in placement.pins]
    metal = [shape.box for shape in placement.shapes if shape.layer in kit.METALS]
    metal += [pin.box for pin in placement.pins]
    for box in boxes:
        assert all(kit.on_grid(value) for value in box), box
    outline = (min(b[0] for b in metal), min(b[1] for b in metal), max(b[2] for b in metal), max(b[3] for b in metal))
    assert placement.boundary == outline


def test_default_area():
    assert MatchLineStrap().place().area_um2() == pytest.approx(20.0 * 1.02)


# views
def test_spice_is_an_empty_subcircuit():
    lines = write_spice(MatchLineStrap().place()).splitlines()
    assert lines[0].startswith("* generated by ebecell from MatchLineStrap(")
    assert lines[1:] == [".subckt strap ML VSS", ".ends strap"]


def test_lef_pins_and_obstructions():
    text = write_lef(MatchLineStrap(metal="Metal2", length=50).place())
    assert "PIN ML\n    DIRECTION INOUT ;\n    USE SIGNAL ;" in text
    assert "PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;" in text
    obstruction = text.split("  OBS\n")[1].split("  END\n")[0]
    assert obstruction.split("\n")[0] == "    LAYER Metal1 ;"
    assert obstruction.count("RECT") == 2
    assert "SIZE 50 BY 1.03 ;" in text


def test_views_are_written(tmp_path):
    placement = MatchLineStrap().place()
    written = write_views(placement, tmp_path / "strap")
    assert [path.name for path in written] == ["strap.spice", "strap.gds", "strap.lef"]
    assert all(path.is_file() for path in written)
    assert (tmp_path / "strap" / "strap.gds").read_bytes()[:4] == b"\x00\x06\x00\x02"
    assert (tmp_path / "strap" / "strap.spice").read_text() == write_spice(placement)
    assert (tmp_path / "strap" / "strap.lef").read_text() == write_lef(placement)


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4"])
def test_ptap_ring_and_shields_are_one_net(tmp_path, metal):
    placement = MatchLineStrap(metal=metal, ring="ptap").place()
    write_views(placement, tmp_path / "strap")
    rule = Path(__file__).resolve().parents[1] / "rules" / "nets.py"
    run = subprocess.run(["klayout", "-b", "-r", str(rule), "-rd", f"gds={tmp_path / 'strap' / 'strap.gds'}",
                          "-rd", "ports=ML VSS"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip() == "nets: ML, VSS, each one net, no short"
