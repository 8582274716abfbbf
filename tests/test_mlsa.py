import math

import pytest

from conftest import refused_without_writing
from ebecell import MatchLineSA, cli
from ebecell.prim import DeviceArray
from ebecell.prim.compose import Part, compose
from ebecell.sense import sizing
from ebecell.spice import write_spice


# offset target, a case just past each end, and garbled or missing values

@pytest.mark.parametrize("target", [0.008, 0.02, 0.04, "8m", "20m", "40m", "0.02"])
def test_targets_in_range_are_met(target):
    sizes = MatchLineSA(offset_target=target).sizes
    assert 3 * sizes.sigma_mv <= (1 - sizing.RESERVE) * sizes.target_mv + 1e-9


@pytest.mark.parametrize("target", [0.00795, 0.04005, "7.95m", "40.05m", 0, -0.02, "-20m"])
def test_targets_out_of_range_fail(target):
    with pytest.raises(ValueError, match="offset_target .* out of range, allowed 0.008 to 0.04 V"):
        MatchLineSA(offset_target=target)


@pytest.mark.parametrize("target", ["20mm", "20 mV", "", "m", None, float("nan")])
def test_garbled_targets_fail(target):
    with pytest.raises(ValueError, match="offset_target"):
        MatchLineSA(offset_target=target)


def test_half_the_target_takes_four_times_the_pair():
    coarse = sizing.size(0.02)
    fine = sizing.size(0.01)
    assert 3.5 < fine.pair_area / coarse.pair_area < 4.5
    assert 3.5 < fine.latch_area / coarse.latch_area < 4.5


def test_smaller_target_never_gives_a_smaller_pair():
    areas = [sizing.size(target / 1000).pair_area for target in range(8, 41)]
    assert areas == sorted(areas, reverse=True)


def test_hand_figure_of_a_pair():
    # four fingers of 1 um at 1 um a device: threshold 0.963 * 7.3 / 2, factor 11.6 * 0.5 / 2, and length
    # and width 20.0 and 3.89 times 0.3 % over the root of the four fingers, times the root of 2 for the pair
    terms = [0.963 * 7.3 / 2, 11.6 * 0.5 / 2, 20.0 * 0.3 / 2, 3.89 * 0.3 / 2]
    expected = math.sqrt(2) * math.sqrt(sum(term * term for term in terms))
    assert sizing.pair_sigma("n", sizing.PAIR, 1.0, 4, 1.0) == pytest.approx(expected, rel=1e-9)


def test_each_sigma_term_is_counted_once():
    # unequal terms in both orders: the threshold term alone, then the length term alone
    only_threshold = sizing.Sensitivity(threshold=1.0, factor=0.0, length=0.0, width=0.0)
    only_length = sizing.Sensitivity(threshold=0.0, factor=0.0, length=1.0, width=0.0)
    assert sizing.device_sigma("n", only_threshold, 1.0, 4, 1.0) == pytest.approx(7.3 / 2)
    assert sizing.device_sigma("n", only_length, 1.0, 4, 1.0) == pytest.approx(0.3 / 2)


def test_input_finger_width_is_taken_as_given():
    sizes = MatchLineSA(w_in=2.0).sizes
    assert sizes.pair_w == 2.0
    assert sizes.pair_nf % 4 == 0


def test_default_target_is_30_mV():
    assert MatchLineSA().offset_target == pytest.approx(0.03)
    assert MatchLineSA(w_in=2.0).sizes.target_mv == pytest.approx(30.0)


def test_specification_example_is_the_word_comparator():
    from ebecell.tcam import TcamWord

    assert MatchLineSA(w_in=2.0).sizes == TcamWord().comparator().sizes


@pytest.mark.parametrize("w_in", [0.295, 5.005, -1])
def test_input_finger_out_of_range_fails(w_in):
    with pytest.raises(ValueError, match="w_in"):
        MatchLineSA(w_in=w_in)


@pytest.mark.parametrize("field, low, high", [("c_ref", 12.0, 200.0), ("w_switch", 0.6, 10.0)])
def test_other_ranges_on_both_sides(field, low, high):
    MatchLineSA(**{field: low})
    MatchLineSA(**{field: high})
    for value in (low - 0.01, high + 0.01):
        with pytest.raises(ValueError, match=field):
            MatchLineSA(**{field: value})


def test_report_names_sizes_and_sigmas():
    text = MatchLineSA().report()
    assert "input pair" in text and "latch NMOS" in text and "predicted" in text


# placement and netlist

def devices_by_name(placement):
    """(model, drain, gate, source, total width, fingers, length) of every drawn transistor, by its unit's name."""
    found = {}
    for device in placement.devices:
        if device.model:
            found[device.name] = (device.model, device.nets["d"], device.nets["g"], device.nets["s"],
                                  float(device.params["w"][:-1]), int(device.params["ng"]), float(device.params["l"][:-1]))
    return found


def test_ports_and_devices():
    placement = MatchLineSA().place()
    assert placement.ports == ["ML", "VREF", "CH", "SE", "MATCH", "VDD", "VSS"]
    text = write_spice(placement)
    assert ".subckt mlsa ML VREF CH SE MATCH VDD VSS" in text
    assert "XMINA_1 X1 ML T VSS sg13_hv_nmos" in text and "XMINB_1 X2 REF T VSS sg13_hv_nmos" in text
    assert MatchLineSA(reference="external").place(ring=False).ports == ["ML", "REF", "SE", "MATCH", "VDD", "VSS"]


# Listed miss: the 10 mV row form is 97.8 um wide, past the reach of its two well taps, so it is refused.
TOO_WIDE = pytest.mark.xfail(raises=ValueError, strict=True, reason="the 10 mV row form has no well taps between its edges")


@pytest.mark.parametrize("options", [{}, {"w_in": 2.0}, {"w_in": 2.0, "offset_target": 0.02},
                                     pytest.param({"offset_target": 0.01}, marks=TOO_WIDE), {"reference": "external"}])
def test_drawn_devices_add_up_to_the_device_list(options):
    sa = MatchLineSA(**options)
    for ring in (True, False):
        drawn = devices_by_name(sa.place(ring=ring))
        for t in sa.transistors():
            units = [d for name, d in drawn.items() if name == t.name or name.startswith(t.name + "_") and "_D" not in name]
            assert units, t.name
            assert {(d[0], d[1], d[2], d[3], d[6]) for d in units} == {(t.model, t.drain, t.gate, t.source, t.l)}, t.name
            assert sum(d[5] for d in units) == t.fingers, t.name
            assert sum(d[4] for d in units) == pytest.approx(t.finger_w * t.fingers), t.name
        # nothing else besides the dummies
        names = {t.name for t in sa.transistors()}
        extra = [name for name in drawn if name.split("_")[0] not in names or "_D" in name]
        assert all("_D" in name for name in extra)
        assert all(drawn[name][1] == drawn[name][2] == drawn[name][3] for name in extra)


def test_input_pair_is_matched():
    placement = MatchLineSA(w_in=2.0).place(ring=False)
    row = sorted((d for d in placement.devices if d.name.startswith(("MINA", "MINB"))), key=lambda d: d.origin[0])
    names = [d.name.split("_")[0] + ("D" if "_D" in d.name else "") for d in row]
    assert names == ["MINAD", "MINA", "MINB", "MINB", "MINA", "MINAD"]
    assert len({d.origin[1] for d in row}) == 1
    line = [d for d in row if d.name.startswith("MINA_") and "_D" not in d.name]
    reference = [d for d in row if d.name.startswith("MINB_")]
    assert [d.params for d in line] == [d.params for d in reference]
    centre = lambda devices: sum(d.origin[0] for d in devices) / len(devices)
    assert centre(line) == pytest.approx(centre(reference))


def metal(placement, layer, net):
    return sum((s.box[2] - s.box[0]) * (s.box[3] - s.box[1]) for s in placement.shapes if s.layer == layer and s.net == net)


@pytest.mark.parametrize("options", [{"w_in": 2.0}, {"w_in": 2.0, "offset_target": 0.02},
                                     pytest.param({"offset_target": 0.01}, marks=TOO_WIDE), {}])
def test_row_form_sits_on_two_cell_rows(options):
    from ebecell.tcam import TcamCell

    cell = TcamCell().place()
    placement = MatchLineSA(reference="external", **options).place(ring=False)
    x0, y0, x1, y1 = placement.boundary
    assert (x0, y0, y1) == (0.0, 0.0, 2 * cell.boundary[3])
    pins = {(p.name, p.layer): [] for p in placement.pins}
    for p in placement.pins:
        pins[(p.name, p.layer)].append(p.box)
    ml = next(p.box for p in cell.pins if p.name == "ML")
    assert [b[0] for b in pins[("ML", "Metal3")]] == [0.0] and pins[("ML", "Metal3")][0][1::2] == ml[1::2]
    assert [b[2] for b in pins[("REF", "Metal3")]] == [x1] and pins[("REF", "Metal3")][0][1::2] == ml[1::2]
    # the cell's rails meet rails or stubs of ours at both edges
    for net in ("VSS", "VDD"):
        for box in (p.box for p in cell.pins if p.name == net):
            for edge in (0.0, x1):
                assert any(b[1] == box[1] and b[3] == box[3] and b[0] <= edge <= b[2] for b in pins[(net, "Metal1")]), (net, box, edge)
    # the word's Metal4 lands on our Metal3 pins
    for net in ("SE", "MATCH"):
        (box,) = pins[(net, "Metal3")]
        assert box[2] - box[0] >= 0.2 - 1e-9 and box[3] - box[1] >= 0.4 - 1e-9
    assert not [s for s in placement.shapes if s.layer in ("Via3", "Metal4")]


@pytest.mark.parametrize("target", [0.03, 0.02])
def test_inputs_carry_mirrored_wiring(target):
    placement = MatchLineSA(w_in=2.0, offset_target=target, reference="external").place(ring=False)
    for layer in ("Metal2", "Metal3", "Via1", "Via2"):
        line = metal(placement, layer, "ML") + sum(
            (p.box[2] - p.box[0]) * (p.box[3] - p.box[1]) for p in placement.pins if p.name == "ML" and p.layer == layer)
        reference = metal(placement, layer, "REF") + sum(
            (p.box[2] - p.box[0]) * (p.box[3] - p.box[1]) for p in placement.pins if p.name == "REF" and p.layer == layer)
        assert line == pytest.approx(reference), layer


def test_ringed_form_encloses_each_kind():
    from ebecell.prim import ring

    placement = MatchLineSA().place()
    actives = [s.box for s in placement.shapes if s.layer == "Activ"]
    outer = ring.union(actives)
    for device in placement.devices:
        if device.model:
            assert outer[0] < device.origin[0] < outer[2] and outer[1] < device.origin[1] < outer[3]
    assert {p.name for p in placement.pins if p.layer == "Metal1"} == {"VDD", "VSS"}
    assert not [d for d in MatchLineSA(reference="external").place(ring=False).devices if d.pcell in ("ptap1", "ntap1")
                and d.nets.get("tie") == "VSS" and d.origin[1] not in (-0.15, 10.61)]


def test_probed_nets_are_labelled():
    for reference, expected in (("internal", {"OUTN", "OUTP", "QB", "REF"}), ("external", {"OUTN", "OUTP", "QB"})):
        for ring in (True, False):
            placement = MatchLineSA(reference=reference).place(ring=ring)
            assert {label.text for label in placement.labels} == expected


@TOO_WIDE
def test_ten_millivolt_build_is_longer_not_taller():
    coarse = MatchLineSA(reference="external").place(ring=False)
    fine = MatchLineSA(offset_target=0.01, reference="external").place(ring=False)
    assert fine.boundary[3] == coarse.boundary[3]
    assert fine.boundary[2] > coarse.boundary[2]


def test_row_form_refuses_fingers_too_tall_for_two_rows():
    with pytest.raises(ValueError, match="two rows"):
        MatchLineSA(w_in=2.5).place(ring=False)


# command

def test_command_prints_sizes(tmp_path, capsys):
    assert cli.main(["mlsa", "--offset-target", "20m", "-o", str(tmp_path / "mlsa")]) == 0
    out = capsys.readouterr().out
    assert "predicted" in out and "sigma" in out and "against 20 mV" in out
    assert sorted(path.name for path in (tmp_path / "mlsa").iterdir()) == ["mlsa.gds", "mlsa.lef", "mlsa.spice"]


def test_command_defaults_to_30_mV(tmp_path, capsys):
    assert cli.main(["mlsa", "--w-in", "2u", "-o", str(tmp_path / "mlsa")]) == 0
    assert "against 30 mV" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [
    ["mlsa", "--offset-target", "7.9m"],
    ["mlsa", "--offset-target", "41m"],
    ["mlsa", "--offset-target", "0"],
    ["mlsa", "--offset-target=-20m"],
    ["mlsa", "--offset-target", "20mm"],
    ["mlsa", "--offset-target"],
])
def test_bad_target_writes_nothing(tmp_path, capsys, argv):
    refused_without_writing(cli.main, argv, tmp_path, capsys)


# composition

def small(name, pattern="AB"):
    return DeviceArray(pattern=pattern, name=name).place()


def test_compose_joins_each_net_by_one_line():
    block = compose("twin", ["A", "B", "VSS"], [
        Part("X1", small("one"), {"DA": "A", "GA": "B", "SA": "VSS", "DB": "B", "GB": "A", "SB": "VSS", "VSS": "VSS"}),
        Part("X2", small("two"), {"DA": "B", "GA": "A", "SA": "VSS", "DB": "A", "GB": "B", "SB": "VSS", "VSS": "VSS"}),
    ])
    lines = {pin.name for pin in block.pins if pin.layer == "Metal3"}
    assert lines == {"A", "B", "VSS"}
    assert block.boundary[:2] == (0.0, 0.0)


def test_compose_refuses_a_port_that_reaches_no_part():
    with pytest.raises(ValueError, match="port C reaches no part"):
        compose("lone", ["A", "C"], [Part("X1", small("one", "A"), {"DA": "A", "GA": "A", "SA": "A", "VSS": "A"})])


def test_compose_refuses_two_parts_of_one_name():
    part = Part("X1", small("one", "A"), {"DA": "A", "GA": "A", "SA": "A", "VSS": "A"})
    with pytest.raises(ValueError, match="share a name"):
        compose("twice", ["A"], [part, part])


def test_compose_refuses_nets_that_do_not_fit():
    # a one-unit array is too narrow for the lines of six nets that all span it
    nets = {"DA": "N1", "GA": "N2", "SA": "N3", "VSS": "VSS"}
    parts = [Part(f"X{k}", small(f"unit{k}", "A"), {port: f"{net}_{k % 2}" if port != "VSS" else net
                                                      for port, net in nets.items()}) for k in range(4)]
    parts.append(Part("XWIDE", small("wide", "ABCDEFGH"), {
        **{f"{kind}{letter}": "VSS" for kind in "DGS" for letter in "ABCDEFGH"}, "VSS": "VSS"}))
    with pytest.raises(ValueError, match="no room for a line"):
        compose("crowded", ["VSS"], parts)


def test_compose_refuses_a_line_over_a_spine():
    # a two-row array joins each net's two tracks by a Metal3 spine at its right, which a line of a
    # net from a wider part below must not cross
    wide = DeviceArray(pattern="ABCDEFGH", name="wide").place()
    rows = DeviceArray(pattern="AB/BA", name="rows").place()
    nets_wide = {f"{kind}{letter}": f"N{letter}{kind}" for kind in "DGS" for letter in "ABCDEFGH"}
    nets_wide["VSS"] = "VSS"
    nets_rows = {"DA": "NAD", "GA": "NAG", "SA": "NAS", "DB": "NBD", "GB": "NBG", "SB": "NBS", "VSS": "VSS"}
    parts = [Part("XWIDE", wide, nets_wide), Part("XROWS", rows, nets_rows),
             Part("XTOP", DeviceArray(pattern="ABCDEFGH", name="top").place(), nets_wide)]
    with pytest.raises(ValueError, match="crosses Metal3"):
        compose("spined", ["VSS"], parts)


def test_row_form_too_wide_for_its_well_taps_is_refused():
    sa = MatchLineSA(offset_target=0.01)
    assert sa.place(ring=True).devices
    with pytest.raises(ValueError, match="too wide for the two well taps"):
        sa.place(ring=False)
