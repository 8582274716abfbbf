import re
import subprocess
import sys
from pathlib import Path

import pytest

from ebecell import cli, lef
from ebecell.sense import MatchLineSA
from ebecell.tcam import TcamArray
from ebecell.tcam.array import REPLICA_GAP

BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECK_NAMES = ("search.sp", "decision.sp", "energy.sp", "energy_none.sp", "energy_all.sp", "write.sp", "standby.sp", "wake.sp")


@pytest.fixture(scope="module")
def macro():
    array = TcamArray(words=16, bits=16, segment=4, sa=MatchLineSA(w_in=2.0))
    return array, array.place()


def test_ports_follow_the_pin_table():
    ports = TcamArray(words=4, bits=8, segment=2).ports
    assert ports[:4] == ["SH0", "SL0", "SH1", "SL1"]
    assert ports[16:20] == ["WLA0", "WLA1", "WLA2", "WLA3"]
    assert ports[24:26] == ["CH", "EN"]
    assert ports[-6:] == ["MATCH0", "MATCH1", "MATCH2", "MATCH3", "VDD", "VSS"]


def test_default_is_the_specification_example():
    assert TcamArray() == TcamArray(words=16, bits=16, segment=4, sa=MatchLineSA(w_in=2.0))
    assert TcamArray().name == "tcam16x16"


@pytest.mark.parametrize("options, message", [
    ({"words": 1}, "words = 1 is out of range, allowed 2 to 16"),
    ({"words": 17}, "words = 17 is out of range, allowed 2 to 16"),
    ({"bits": 17}, "bits = 17 is out of range, allowed 2 to 16"),
    ({"bits": 1}, "bits = 1 is out of range"),
    ({"bits": 10, "segment": 4}, "not a whole number of segments"),
    ({"bits": 4, "segment": 4}, "makes one segment"),
    ({"segment": 9}, "segment = 9 is out of range"),
    ({"sa": "mlsa"}, "is not a MatchLineSA"),
    ({"name": "tcam 16"}, "no valid cell name"),
])
def test_sizes_past_their_range_fail(options, message):
    with pytest.raises(ValueError, match=message):
        TcamArray(**options)


def test_cli_refuses_a_bad_size_and_leaves_the_folder_alone(tmp_path, capsys):
    out = tmp_path / "tcam16x16"
    out.mkdir()
    kept = out / "tcam16x16.spice"
    kept.write_text("earlier\n")
    assert cli.main(["tcam", "--words", "17", "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "words" in error
    assert kept.read_text() == "earlier\n" and sorted(p.name for p in out.iterdir()) == ["tcam16x16.spice"]
    assert cli.main(["tcam", "--bits", "10", "-o", str(out)]) == 1
    assert kept.read_text() == "earlier\n"
    assert cli.main(["tcam", "--kit", "nokit", "-o", str(out)]) == 2
    assert kept.read_text() == "earlier\n"


def test_rows_stack_on_the_word_pitch_with_the_replica_last(macro):
    array, placement = macro
    rows = [instance for instance in placement.instances if instance.name.startswith("XW")]
    assert [instance.name for instance in rows] == [f"XW{k}" for k in range(16)]
    pitch = rows[0].placement.boundary[3]
    assert all(abs(b.origin[1] - a.origin[1] - pitch) < 1e-6 for a, b in zip(rows, rows[1:]))
    replica = next(instance for instance in placement.instances if instance.name == "XREP")
    assert abs(replica.origin[1] - rows[-1].origin[1] - pitch - REPLICA_GAP) < 1e-6
    drivers = next(instance for instance in placement.instances if instance.name == "XDRV")
    assert drivers.bounds[3] < rows[0].origin[1]


def test_every_pin_lies_on_the_macro_edge(macro):
    _, placement = macro
    x0, y0, x1, y1 = placement.boundary
    for pin in placement.pins:
        left, bottom, right, top = pin.box
        assert left == x0 or right == x1 or bottom == y0 or top == y1, pin


def test_no_pin_lies_under_an_obstruction(macro):
    _, placement = macro
    text = lef.write_lef(placement)
    obstructions = text.split("  OBS\n", 1)[1]
    boxes = {}
    layer = None
    for line in obstructions.splitlines():
        if line.strip().startswith("LAYER"):
            layer = line.split()[1]
        elif line.strip().startswith("RECT"):
            boxes.setdefault(layer, []).append(tuple(float(v) for v in line.split()[1:5]))
    ox, oy = placement.boundary[:2]
    for pin in placement.pins:
        left, bottom, right, top = (pin.box[0] - ox, pin.box[1] - oy, pin.box[2] - ox, pin.box[3] - oy)
        for box in boxes.get(pin.layer, []):
            overlap = min(right, box[2]) - max(left, box[0]), min(top, box[3]) - max(bottom, box[1])
            assert overlap[0] <= 1e-6 or overlap[1] <= 1e-6, (pin.name, box)


def test_lef_blocks_each_placed_cell_once_a_layer(macro):
    _, placement = macro
    text = lef.write_lef(placement)
    assert len(text) < 200_000
    assert text.count("RECT") < 4 * len(placement.instances) + len(placement.shapes) + len(placement.pins) + 10


def test_replica_is_written_while_en_is_low_and_searches_vref_on_sh0(macro):
    _, placement = macro
    replica = next(instance for instance in placement.instances if instance.name == "XREP")
    assert replica.nets["WLA"] == replica.nets["WLB"] == "ENB"
    assert replica.nets["SH0"] == "VREF" and replica.nets["CH"] == "CH_ROW"
    assert all(replica.nets[f"SH{bit}"] == "VSS" for bit in range(1, 16))
    assert all(replica.nets[f"SL{bit}"] == "VDD" for bit in range(16))


def test_python_writes_each_view_into_the_same_folder(tmp_path):
    array = TcamArray(words=2, bits=4, segment=2)
    assert array.write_spice(tmp_path).name == "tcam2x4.spice"
    assert array.write_lef(tmp_path).name == "tcam2x4.lef"
    text = (tmp_path / "tcam2x4.spice").read_text()
    assert re.search(r"^\.subckt tcam2x4 SH0 SL0 SH1 SL1 SH2 SL2 SH3 SL3 WLA0 WLA1 WLB0 WLB1 CH EN MATCH0 MATCH1 VDD VSS$",
                     text, re.M)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["tcam2x4.lef", "tcam2x4.spice"]


def test_committed_array_decks_are_what_the_generator_writes(tmp_path):
    result = subprocess.run([sys.executable, str(BENCHES / "array_decks.py"), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in DECK_NAMES:
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), name


@pytest.fixture(scope="module")
def decks():
    sys.path.insert(0, str(BENCHES))
    import array_decks

    return array_decks


def test_decks_drive_every_port_of_the_macro(decks):
    ports = " ".join(port.lower() if port not in ("VSS",) else "0" for port in TcamArray().ports)
    for name in DECK_NAMES:
        deck = (BENCHES / name).read_text()
        assert re.search(rf"^xdut {re.escape(ports)} tcam16x16$", deck, re.M), name


def ch_edges(deck):
    """Edges of the CH pin, whose driver inverts vchb."""
    return [(time, "0" if level != "0" else "{vdd}") for time, level in pwl_edges(deck, "vchb")]


def pwl_edges(deck, source):
    points = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M)[1].split()
    pairs = list(zip(points[::2], points[1::2]))
    return [(float(time.rstrip("n")), level) for (time, before), (_, level) in zip(pairs, pairs[1:]) if before != level]


@pytest.mark.parametrize("name", ["search", "decision", "energy", "wake"])
def test_key_is_set_one_ns_before_ch_rises(decks, name):
    deck = getattr(decks, name)()
    rises = [time for time, level in ch_edges(deck) if level != "0"]
    keys = sorted({time for source in re.findall(r"^(vsh\d+|vsl\d+) \S+ 0 pwl", deck, re.M) for time, _ in pwl_edges(deck, source)})
    assert keys and all(any(abs(rise - 1.0 - key) < 1e-6 for rise in rises) for key in keys)


@pytest.mark.parametrize("name", ["decision", "energy"])
def test_ch_low_between_searches_is_the_minimum(decks, name):
    edges = ch_edges(getattr(decks, name)())
    falls = [time for time, level in edges if level == "0"]
    rises = [time for time, level in edges if level != "0"]
    assert falls and all(any(abs(rise - fall - decks.CH_LOW_MIN) < 1e-6 for rise in rises) for fall in falls)


def test_decision_starts_in_precharge_and_searches_twice(decks):
    deck = decks.decision()
    levels = [level for _, level in ch_edges(deck)]
    assert re.search(r"^vchb chb 0 pwl\(0 \{vdd\} ", deck, re.M) and levels == ["{vdd}", "0", "{vdd}"]


def test_write_pulses_only_while_ch_is_low_and_data_hold_around_them(decks):
    deck = decks.write()
    assert re.search(r"^vchb chb 0 \{vdd\}$", deck, re.M)
    pulses = [pwl_edges(deck, f"vwl{side}{k}") for side in "ab" for k in (0, 15)]
    data = sorted({time for source in re.findall(r"^(vsh\d+|vsl\d+) \S+ 0 pwl", deck, re.M) for time, _ in pwl_edges(deck, source)})
    for edges in pulses:
        for (up, _), (down, _) in zip(edges[::2], edges[1::2]):
            assert not any(up - decks.DATA_LEAD + 1e-6 < time < down + decks.DATA_LEAD - 1e-6 for time in data)


def test_standby_holds_every_pin_low(decks):
    deck = decks.standby()
    for source in re.findall(r"^(v(?:ch|en|sh\d+|sl\d+|wla\d+|wlb\d+)) ", deck, re.M):
        assert re.search(rf"^{source} \S+ 0 0$", deck, re.M), source


def test_wake_starts_with_vref_discharged_and_waits_before_ch(decks):
    deck = decks.wake()
    assert "v(xdut.vref)=0" in deck
    (en_rise, _), = pwl_edges(deck, "ven")
    (ch_rise, _), = ch_edges(deck)
    assert abs(ch_rise - en_rise - decks.WAKE) < 1e-6


def test_command_and_python_write_the_same_macro(tmp_path):
    assert cli.main(["tcam", "--words", "16", "--bits", "16", "--segment", "4", "-o", str(tmp_path / "cli")]) == 0
    arr = TcamArray(words=16, bits=16, segment=4, sa=MatchLineSA(w_in=2.0))
    for write in (arr.write_spice, arr.write_gds, arr.write_lef):
        write(tmp_path / "python")
    for view in ("spice", "lef"):
        assert (tmp_path / "cli" / f"tcam16x16.{view}").read_text() == (tmp_path / "python" / f"tcam16x16.{view}").read_text()
    assert (tmp_path / "python" / "tcam16x16.gds").stat().st_size == (tmp_path / "cli" / "tcam16x16.gds").stat().st_size


@pytest.mark.parametrize("name", DECK_NAMES)
def test_ch_pin_is_driven_by_a_kit_inverter_and_every_match_is_loaded(decks, name):
    deck = (BENCHES / name).read_text()
    n, p = decks.CH_DRIVER
    assert re.search(rf"^xchn ch chb 0 0 sg13_hv_nmos w={n:g}u l=0.45u ng=1$", deck, re.M)
    assert re.search(rf"^xchp ch chb vdrv vdrv sg13_hv_pmos w={p:g}u l=0.45u ng=2$", deck, re.M)
    assert not re.search(r"^v\S* ch 0 ", deck, re.M)
    assert re.findall(r"^cmatch(\d+) match\1 0 (\S+)$", deck, re.M) == [(str(k), decks.MATCH_LOAD) for k in range(16)]


def test_energy_leaves_the_ch_driver_out(decks):
    deck = decks.energy()
    assert "integ psupply" in deck and "let psupply = -v(vdd)*i(vvdd)" in deck
    assert re.search(r"^xchp \S+ \S+ vdrv vdrv ", deck, re.M) and not re.search(r"^xchp \S+ \S+ vdd ", deck, re.M)


def test_no_deck_sets_a_match_ground(decks):
    for name in DECK_NAMES:
        deck = (BENCHES / name).read_text()
        assert not re.search(r"v\(xdut\.mgr?\d*\)=", deck), name
        assert not re.search(r"v\(xdut\.xrep\.xc0\.co\)=", deck), name


def test_the_ch_pin_is_held_low_through_the_operating_point_but_from_standby(decks):
    for name in DECK_NAMES:
        deck = (BENCHES / name).read_text()
        held = bool(re.search(r"^\.ic v\(ch\)=0 ", deck, re.M))
        assert held == (name != "wake.sp"), name
        assert ".nodeset" not in deck, name


def test_search_measures_again_after_a_search_and_the_minimum_ch_low(decks):
    deck = decks.search()
    edges = ch_edges(deck)
    rises = [time for time, level in edges if level != "0"]
    falls = [time for time, level in edges if level == "0"]
    assert len(rises) == 2 and len(falls) == 1 and abs(rises[1] - falls[0] - decks.CH_LOW_MIN) < 1e-6
    assert re.search(r"^meas tran again4 trig v\(ch\) val=\$half rise=1 td=11\.3n targ v\(match4\) val=\$half fall=1", deck, re.M)
    assert "let delay_ns = max(delay_first_ns, delay_second_ns)" in deck


def test_search_holds_bit_zero_through_the_long_precharge(decks):
    deck = decks.search()
    assert re.search(r"^vsh0 sh0 0 \{vdd\}$", deck, re.M) and re.search(r"^vsl0 sl0 0 0$", deck, re.M)


@pytest.mark.parametrize("values", [["a", "b", "c"], ["c", "b", "a"]])
def test_greatest_takes_every_value_in_either_order(decks, values):
    lines = decks.greatest("most", values)
    assert lines[0] == f"let most = {values[0]}"
    assert [line.split(", ")[1].rstrip(")") for line in lines[1:]] == values[1:]
