import re
import subprocess
import sys

import pytest

from conftest import snapshot
from ebecell import DeviceArray, GuardRing, Mirror, Pair, cli
from ebecell.prim import ring as rings
from ebecell.prim.array import Unit, activ_width, draw_array
from ebecell.spice import write_spice

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
EXAMPLE = ["prim", "pair", "--dev", "sg13_hv_nmos", "--w", "1.0", "--l", "0.45", "--nf", "4", "--dummies", "--ring", "ptap"]


def transistors(text: str) -> list[tuple]:
    """(name, d, g, s, b, model, w, l, ng) of every X line."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, d, g, s, b, model, *params = line.split()
            sizes = dict(param.split("=") for param in params)
            found.append((name, d, g, s, b, model, sizes["w"], sizes["l"], sizes["ng"]))
    return found


# ranges, a case just past each end

@pytest.mark.parametrize("block, field, low, high", [
    (DeviceArray, "w", 0.30, 5.0),
    (DeviceArray, "nf", 1, 16),
    (DeviceArray, "l", 0.45, 10.0),
    (Pair, "w", 0.30, 5.0),
    (Pair, "nf", 1, 16),
    (Pair, "l", 0.45, 10.0),
    (Mirror, "w", 0.30, 5.0),
    (Mirror, "nf", 1, 8),
    (Mirror, "ratio", 1, 8),
    (Mirror, "l", 0.45, 10.0),
    (GuardRing, "width", 1.0, 200.0),
    (GuardRing, "height", 1.0, 200.0),
])
def test_each_range_on_both_sides(block, field, low, high):
    extra = {}
    if field == "nf":
        extra = {"style": "interdigitated"} if block is Pair else {"w": 0.5} if block is DeviceArray else {}
    block(**{field: low}, **extra)
    block(**{field: high}, **extra)
    step = 1 if isinstance(low, int) else 0.005
    for value in (round(low - step, 3), round(high + step, 3)):
        with pytest.raises(ValueError, match=rf"\b{field}\b"):
            block(**{field: value}, **extra)


@pytest.mark.parametrize("block", [DeviceArray, Pair, Mirror])
@pytest.mark.parametrize("device", DEVICES)
class TestFingers:
    def test_narrowest_finger(self, block, device):
        block(dev=device, w=0.30)
        with pytest.raises(ValueError, match="w = 0.295"):
            block(dev=device, w=0.295)

    def test_finger_off_the_grid(self, block, device):
        with pytest.raises(ValueError, match="5 nm grid"):
            block(dev=device, w=1.0025)


def test_shortest_gate_is_the_device_own():
    Pair(dev="sg13_hv_pmos", l=0.40)
    with pytest.raises(ValueError, match="below the 0.45 um minimum of sg13_hv_nmos"):
        Pair(dev="sg13_hv_nmos", l=0.40)
    with pytest.raises(ValueError, match=r"\bl\b"):
        Pair(dev="sg13_hv_pmos", l=0.395)


def test_one_pcell_is_held_to_10_um():
    DeviceArray(w=5.0, nf=2)
    with pytest.raises(ValueError, match="above the 10 um"):
        DeviceArray(w=5.005, nf=2)
    Mirror(w=1.25, nf=8)
    with pytest.raises(ValueError, match="above the 10 um"):
        Mirror(w=1.255, nf=8)


@pytest.mark.parametrize("block", [DeviceArray, Pair, Mirror])
def test_unknown_device_and_kit(block):
    with pytest.raises(ValueError, match="nokit_nmos"):
        block(dev="nokit_nmos")
    with pytest.raises(ValueError, match="nokit"):
        block(kit="nokit")


@pytest.mark.parametrize("block", [DeviceArray, Pair, Mirror])
def test_ring_must_tie_the_bulk(block):
    assert block().ring == "ptap"
    assert block(dev="sg13_hv_pmos").ring == "ntap"
    assert block(ring="none").ring == "none"
    with pytest.raises(ValueError, match="ring = ntap cannot tie the bulk of NMOS"):
        block(ring="ntap")
    with pytest.raises(ValueError, match="ring = ptap cannot tie the bulk of PMOS"):
        block(dev="sg13_hv_pmos", ring="ptap")
    with pytest.raises(ValueError, match="ring = 'nwell'"):
        block(ring="nwell")


@pytest.mark.parametrize("pattern", ["", "abba", "AB BA", "AB/", "/AB", "AB//BA", "A-B", "AB/ABA", 7, "A" * 33,
                                     "AB/AB/AB/AB/AB"])
def test_garbled_pattern(pattern):
    with pytest.raises(ValueError, match="pattern"):
        DeviceArray(pattern=pattern)


def test_common_centroid_needs_even_fingers():
    Pair(nf=3, style="interdigitated")
    with pytest.raises(ValueError, match="nf = 3: a common-centroid pair needs an even number"):
        Pair(nf=3)


# what each object draws

def test_example_pair_is_two_devices_of_four_fingers():
    text = write_spice(Pair(w=1.0, l=0.45, nf=4, dummies=True, ring="ptap").place())
    assert re.search(r"^\.subckt pair DA GA DB GB S VSS$", text, re.M)
    devices = transistors(text)
    for letter in "AB":
        units = [d for d in devices if d[2] == f"G{letter}"]
        assert all(d[1] == f"D{letter}" and d[3] == "S" and d[4] == "VSS" for d in units)
        # the PCell is handed the finger width times its fingers
        assert sum(int(d[8]) for d in units) == 4
        assert all(d[6] == f"{int(d[8])}u" for d in units)
    dummies = [d for d in devices if d[0].startswith("XDUM")]
    assert len(dummies) == 2 and all(d[1:5] == ("VSS",) * 4 for d in dummies)
    assert " m=" not in text


@pytest.mark.parametrize("style, nf, pattern", [
    ("common_centroid", 2, "ABBA"), ("common_centroid", 4, "ABBA"), ("common_centroid", 6, "ABBAABBAABBA"),
    ("common_centroid", 8, "ABBAABBA"), ("interdigitated", 3, "ABABAB"), ("interdigitated", 4, "ABAB"),
])
def test_pair_patterns(style, nf, pattern):
    pair = Pair(nf=nf, style=style)
    assert pair.pattern == pattern
    assert pair.unit * len(pattern) == 2 * nf


def test_centroids_coincide():
    for nf in (2, 4, 6, 8):
        placement = Pair(nf=nf).place()
        middle = {letter: [] for letter in "AB"}
        for device in placement.devices:
            middle[device.nets["g"][1]].append(device.origin[0] * int(device.params["ng"]))
        assert sum(middle["A"]) == pytest.approx(sum(middle["B"]), abs=1e-6)


@pytest.mark.parametrize("ratio", [1, 2, 3, 4, 8])
def test_mirror_ratio(ratio):
    devices = transistors(write_spice(Mirror(ratio=ratio).place()))
    reference = [d for d in devices if d[1] == "IN"]
    outputs = [d for d in devices if d[1] == "OUT"]
    assert len(reference) == 1 and reference[0][2] == "IN"
    assert len(outputs) == ratio and all(d[2] == "IN" and d[3] == "VSS" for d in outputs)


def test_pmos_primitives_sit_on_vdd():
    for block in (Pair, Mirror, DeviceArray):
        placement = block(dev="sg13_hv_pmos").place()
        assert placement.ports[-1] == "VDD"
        assert {device.nets["b"] for device in placement.devices} == {"VDD"}
        assert any(shape.layer == "NWell" for shape in placement.shapes)


def test_array_ports_follow_the_letters():
    placement = DeviceArray(pattern="ACCA/CAAC", dummies=True).place()
    assert placement.ports == ["DA", "GA", "SA", "DC", "GC", "SC", "VSS"]
    assert len([d for d in placement.devices if d.name.startswith("DUM")]) == 4


def test_every_shape_on_the_grid():
    for placement in (Pair(nf=4, dummies=True).place(), Mirror(dev="sg13_hv_pmos", l=0.55).place(),
                      DeviceArray(pattern="AB/BA", l=0.6).place(), GuardRing(kind="ntap", width=3.3).place()):
        for shape in placement.shapes:
            assert all(abs(v * 200 - round(v * 200)) < 1e-6 for v in shape.box), shape
        assert placement.boundary[:2] == (0.0, 0.0)


# the command

def test_example_command_writes_three_views(tmp_path):
    out = tmp_path / "pair"
    run = subprocess.run([sys.executable, "-m", "ebecell", *EXAMPLE, "-o", str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert sorted(path.name for path in out.iterdir()) == ["pair.gds", "pair.lef", "pair.spice"]
    assert "pair: 6 transistors" in run.stdout


@pytest.mark.parametrize("options, words", [
    (["prim", "pair", "--dev", "nokit_nmos"], "nokit_nmos"),
    (["prim", "pair", "--ring", "nwell"], "nwell"),
    (["prim", "pair", "--ring", "ntap"], "cannot tie the bulk"),
    (["prim", "pair", "--w", "0.295"], "w = '0.295' (0.295 um) is out of range"),
    (["prim", "pair", "--nf", "3"], "even number"),
    (["prim", "array", "--pattern", "AB/A"], "different lengths"),
    (["prim", "array", "--pattern", "ab"], "pattern"),
    (["prim", "mirror", "--ratio", "9"], "ratio"),
    (["prim", "ring", "--kind", "nwell"], "nwell"),
    (["prim", "nosuch"], "nosuch"),
])
def test_refused_calls_touch_nothing(tmp_path, capsys, options, words):
    out = tmp_path / "pair"
    out.mkdir()
    (out / "pair.spice").write_text("* earlier\n")
    before = snapshot(tmp_path)
    code = cli.main([*options, "-o", str(out)])
    assert code != 0
    assert snapshot(tmp_path) == before
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("ebecell: error: ") and words in error


@pytest.mark.parametrize("options", [{}, {"nf": 4, "dummies": True}, {"dev": "sg13_hv_pmos", "style": "interdigitated", "nf": 3}])
def test_pair_wiring_is_balanced(options):
    placement = Pair(**options).place()
    area = {}
    for shape in placement.shapes:
        x0, y0, x1, y1 = shape.box
        area[(shape.layer, shape.net)] = area.get((shape.layer, shape.net), 0.0) + (x1 - x0) * (y1 - y0)
    for layer in ("Metal1", "Metal2", "Via1"):
        assert area[(layer, "DA")] == pytest.approx(area[(layer, "DB")], rel=1e-9)
        assert area[(layer, "GA")] == pytest.approx(area[(layer, "GB")], rel=1e-9)


def test_pair_tracks_have_shields_outside():
    placement = Pair().place()
    start = min(shape.box[0] for shape in placement.shapes if shape.layer == "Metal2" and shape.net == "DA")
    tracks = sorted((shape.box[1], shape.net) for shape in placement.shapes
                    if shape.layer == "Metal2" and shape.box[0] == start and shape.box[3] - shape.box[1] == pytest.approx(0.2))
    assert [net for _, net in tracks] == ["VSS", "DB", "DA", "VSS", "S", "VSS", "GA", "GB", "VSS"]


# substrate tie column through an array

def tie_rows(count):
    return [[Unit(f"U{k}", 2, "G", "D", "VSS") for k in range(count)]]


def test_tie_column_sits_clear_of_both_neighbours():
    placement = draw_array("tied", ["G", "D", "VSS"], "sg13_hv_nmos", 1.0, 0.45, tie_rows(3), "ptap", "", tie_after=1)
    ring = [s.box for s in placement.shapes if s.layer == "Activ" and s.net == "VSS"]
    bottom, top = min(b[1] for b in ring), max(b[3] for b in ring)
    column = [b for b in ring if b[1] == bottom and b[3] == top and b[2] - b[0] == pytest.approx(rings.WIDTH)]
    # the ring's own left and right sides stop at its bottom and top sides, so only the column spans them
    assert len(column) == 1
    x0, _, x1, _ = column[0]
    units = sorted(placement.devices, key=lambda d: d.origin[0])
    left_end = units[0].origin[0] + activ_width(0.45, 2)
    assert x0 - left_end == pytest.approx(rings.CLEARANCE["ptap"])
    assert units[1].origin[0] - x1 == pytest.approx(rings.CLEARANCE["ptap"])
    assert units[2].origin[0] - units[1].origin[0] == pytest.approx(activ_width(0.45, 2) + 0.21)
    contacts = [s.box for s in placement.shapes if s.layer == "Cont" and x0 < s.box[0] < x1]
    assert len(contacts) > 1


@pytest.mark.parametrize("ring", ["ntap", "none"])
def test_tie_column_needs_a_ptap_ring(ring):
    device = "sg13_hv_pmos" if ring == "ntap" else "sg13_hv_nmos"
    with pytest.raises(ValueError, match=f"needs a ptap ring, not ring = {ring}"):
        draw_array("tied", ["G", "D", "VSS"], device, 1.0, 0.45, tie_rows(2), ring, "", tie_after=1)


def test_tie_column_past_every_unit_is_refused():
    with pytest.raises(ValueError, match="tie_after = 2 leaves no unit right of the tie column"):
        draw_array("tied", ["G", "D", "VSS"], "sg13_hv_nmos", 1.0, 0.45, tie_rows(2), "ptap", "", tie_after=2)
