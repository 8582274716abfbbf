import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from ebecell import TcamCell
from ebecell.spice import write_spice

HAND = Path(__file__).parent / "cases" / "tcam_cell_hand.spice"


def devices(text: str) -> Counter:
    """Each MOS as (model, source and drain, gate, bulk, w, l), so that S/D order and names drop out."""
    found = Counter()
    for line in text.splitlines():
        if not line.upper().startswith("X"):
            continue
        _, d, g, s, b, model, *params = line.split()
        sizes = dict(param.split("=") for param in params)
        found[(model, frozenset((d.upper(), s.upper())), g.upper(), b.upper(), sizes["w"], sizes["l"])] += 1
    return found


def ports(text: str) -> list[str]:
    return re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M | re.I).group(1).split()


@pytest.mark.parametrize("field, low, high", [("l", 0.45, 0.60), ("wn", 0.30, 0.60), ("wp", 0.30, 0.60),
                                              ("ms_w", 0.30, 0.60)])
def test_each_range_is_checked_on_both_sides(field, low, high):
    TcamCell(**{field: low})
    TcamCell(**{field: high})
    for value in (round(low - 0.005, 3), round(high + 0.01, 3)):
        with pytest.raises(ValueError, match=rf"^{field} = "):
            TcamCell(**{field: value})


def test_spice_strings_are_accepted():
    assert TcamCell(l="0.5u", wn="400n").l == pytest.approx(0.5)


def test_gate_length_needs_the_10nm_grid():
    TcamCell(l=0.46)
    with pytest.raises(ValueError, match="10 nm grid"):
        TcamCell(l=0.455)


def test_unknown_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        TcamCell(kit="nokit")


def test_generated_netlist_equals_the_hand_netlist():
    generated = write_spice(TcamCell().place())
    hand = HAND.read_text()
    assert ports(generated) == ports(hand) == ["SH", "SL", "WLA", "WLB", "ML", "MG", "VDD", "VSS"]
    assert devices(generated) == devices(hand)
    assert sum(devices(generated).values()) == 19
    models = Counter(model for model, *_ in devices(generated).elements())
    assert models == {"sg13_hv_nmos": 13, "sg13_hv_pmos": 6}
    assert " m=" not in generated


@pytest.mark.parametrize("line, changed", [
    ("XH2 NH QBB VSS VSS", "XH2 NH QB VSS VSS"),
    ("XMS ML CO MG VSS", "XMS ML CO VSS VSS"),
    ("XPNB CO QBB SH VDD", "XPNB CO QB SH VDD"),
])
def test_a_changed_hand_netlist_is_seen(line, changed):
    text = HAND.read_text()
    assert line in text
    assert devices(write_spice(TcamCell().place())) != devices(text.replace(line, changed))


def test_ms_width_reaches_only_ms():
    generated = write_spice(TcamCell(ms_w=0.6).place())
    hand = HAND.read_text().replace("XMS ML CO MG VSS sg13_hv_nmos w=0.3u", "XMS ML CO MG VSS sg13_hv_nmos w=0.6u")
    assert devices(generated) == devices(hand)


def test_a_wider_ms_raises_the_nwell_and_keeps_the_width():
    # MS's Activ stands above the row, so the PMOS rows and the NWell move up by the difference on both halves
    default, wide = TcamCell().place(), TcamCell(ms_w=0.6).place()
    assert default.boundary[2] == wide.boundary[2]
    assert wide.boundary[3] == pytest.approx(default.boundary[3] + 2 * 0.3)
    # an MS no wider than the row leaves the pitch alone
    assert TcamCell(wn=0.6, ms_w=0.45).place().boundary == TcamCell(wn=0.6).place().boundary


def test_pitch_and_boundary():
    placement = TcamCell().place()
    x0, y0, x1, y1 = placement.boundary
    assert (x1 - x0, y1 - y0) == pytest.approx((7.66, 5.38))
    assert placement.area_um2() == pytest.approx(41.2108)


@pytest.mark.parametrize("sizes", [{}, {"l": 0.5, "wn": 0.6, "wp": 0.4}, {"ms_w": 0.6}])
def test_mg_runs_the_full_width_clear_of_ml(sizes):
    # MG falls as evaluation starts, so it lies above WLB, at least 3 um from its own row's ML and 1 um
    # from the ML of a row stepped above
    placement = TcamCell(**sizes).place()
    x0, _, x1, height = placement.boundary
    metal3 = {pin.name: pin.box for pin in placement.pins if pin.layer == "Metal3"}
    assert set(metal3) == {"WLA", "WLB", "ML", "MG"}
    for name in ("ML", "MG", "WLA", "WLB"):
        assert (metal3[name][0], metal3[name][2]) == (x0, x1)
    assert metal3["WLB"][3] < metal3["MG"][1]
    assert metal3["MG"][1] - metal3["ML"][3] >= 3.0
    assert height + metal3["ML"][1] - metal3["MG"][3] >= 1.0
    jog = [shape.box for shape in placement.shapes if shape.layer == "Metal3" and shape.net == "SH"]
    assert all(metal3["MG"][3] < box[1] for box in jog)


def test_every_shape_net_is_a_net_of_the_cell():
    placement = TcamCell().place()
    nets = set(placement.nets())
    assert {shape.net for shape in placement.shapes if shape.net} <= nets
    assert {pin.name for pin in placement.pins} == set(placement.ports)


def test_command_writes_three_views(tmp_path):
    out = tmp_path / "cell"
    run = subprocess.run([sys.executable, "-m", "ebecell", "cell", "-o", str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert sorted(path.name for path in out.iterdir()) == ["tcam_cell.gds", "tcam_cell.lef", "tcam_cell.spice"]


@pytest.mark.parametrize("option, value, field", [("--wn", "0.295u", "wn"), ("--ms-w", "0.295u", "ms_w"),
                                                   ("--ms-w", "0.61u", "ms_w")])
def test_command_refuses_a_size_out_of_range_and_writes_nothing(tmp_path, option, value, field):
    out = tmp_path / "cell"
    run = subprocess.run([sys.executable, "-m", "ebecell", "cell", "-o", str(out), option, value],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stderr.count("\n") == 1 and field in run.stderr
    assert not out.exists()


def test_parallel_builds_do_not_share_the_kit_scratch_files(tmp_path):
    runs = [subprocess.Popen([sys.executable, "-m", "ebecell", "cell", "-o", str(tmp_path / f"cell{n}")],
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for n in range(4)]
    for run in runs:
        out, err = run.communicate(timeout=120)
        assert run.returncode == 0, err
