import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import refused_without_writing
from ebecell import cli, fields
from ebecell.spice import write_spice
from ebecell.tcam import ReplicaTiming, ReplicaWord, SegmentLink, TcamCell, TcamWord


def subcircuits(text):
    """Ports and instances, as (cell, nets), of every subcircuit of a netlist."""
    cells = {}
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if line.startswith(".subckt"):
            ports, instances = words[2:], {}
            cells[words[1]] = (ports, instances)
        elif line.startswith("X"):
            instances[words[0]] = (words[-1], words[1:-1])
    return cells


def nets_of(cells, parent, instance):
    cell, nets = cells[parent][1][instance]
    return dict(zip(cells[cell][0], nets))


def link_devices(**options):
    """(model, drain, gate, source, bulk) of each transistor of a link, by name, from its SPICE."""
    link = SegmentLink(**options).place()
    found = {}
    for line in write_spice(link).splitlines():
        if line.startswith("X"):
            name, drain, gate, source, bulk, model = line.split()[:6]
            found[name] = (model, drain, gate, source, bulk)
    return link, found


NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
WIDTHS = ("precharge_w", "inverter_p_w", "inverter_n_w", "reset_w", "footer_w")


# segment link

def test_link_ports():
    assert SegmentLink().place().ports == ["MLP", "ML", "CH", "MG", "VDD", "VSS"]
    assert SegmentLink(first=True).place().ports == ["ML", "CH", "MG", "VDD", "VSS"]


def test_first_link_holds_precharge_and_footer_only():
    _, devices = link_devices(first=True)
    assert devices == {"XMP": (PMOS, "ML", "CH", "VDD", "VDD"), "XMF": (NMOS, "MG", "CH", "VSS", "VSS")}


def test_link_devices_and_nets():
    _, devices = link_devices()
    assert devices == {
        "XMP": (PMOS, "ML", "CH", "VDD", "VDD"),
        "XMIP": (PMOS, "OUT", "MLP", "VDD", "VDD"),
        "XMIN": (NMOS, "OUT", "MLP", "VSS", "VSS"),
        "XMR": (NMOS, "ML", "OUT", "MG", "VSS"),
        "XMF": (NMOS, "MG", "CH", "VSS", "VSS"),
    }


def test_reset_ends_on_mg_and_is_gated_by_the_inverter():
    _, devices = link_devices()
    model, drain, gate, source, _ = devices["XMR"]
    assert (drain, source) == ("ML", "MG")
    assert gate == devices["XMIP"][1] == devices["XMIN"][1] == "OUT"
    assert "OUT" not in SegmentLink().place().ports


@pytest.mark.parametrize("width", [0.3, 0.6, 1.045, 2.0, 2.605, 3.335, 4.0])
def test_every_width_is_drawn_as_given(width):
    link = SegmentLink(**dict.fromkeys(WIDTHS, width)).place()
    for device in link.devices:
        if device.model:
            assert device.params["w"] == f"{width:g}u"
            assert fields.check_fingers(device.model, width, device.params["ng"]) >= 0.3


@pytest.mark.parametrize("field", WIDTHS)
@pytest.mark.parametrize("width", [0.295, 4.005])
def test_width_just_past_its_range_fails(field, width):
    with pytest.raises(ValueError, match=f"{field} = {width:g} um is out of range"):
        SegmentLink(**{field: width})


@pytest.mark.parametrize("first", [True, False])
def test_link_keeps_metal3_off_the_word_lines(first):
    cell = TcamCell().place()
    link = SegmentLink(first=first).place()
    metal3 = [shape.box for shape in link.shapes if shape.layer == "Metal3"]
    metal3 += [pin.box for pin in link.pins if pin.layer == "Metal3"]
    for line in (pin.box for pin in cell.pins if pin.name in ("WLA", "WLB")):
        assert all(box[3] + 0.21 <= line[1] or box[1] >= line[3] + 0.21 for box in metal3)


def test_links_continue_the_row_at_both_edges():
    cell = TcamCell().place()
    first, other = SegmentLink(first=True).place(), SegmentLink().place()
    rows = {(pin.name, pin.layer, pin.box[1], pin.box[3]) for pin in cell.pins if pin.name in ("VSS", "VDD", "MG")}
    for link in (first, other):
        width = link.boundary[2]
        full = {(pin.name, pin.layer, pin.box[1], pin.box[3]) for pin in link.pins if (pin.box[0], pin.box[2]) == (0.0, width)}
        assert rows <= full
        ml = [pin.box for pin in link.pins if pin.name == "ML"]
        assert [box[2] for box in ml] == [width]
    assert [pin.box[0] for pin in other.pins if pin.name == "MLP"] == [0.0]
    assert [pin.box for pin in first.pins if pin.name == "CH"][0][1:4:2] == [pin.box for pin in other.pins if pin.name == "CH"][0][1:4:2]


def test_reference_link_precharges_ref_from_vref_and_holds_its_reset_off():
    link, devices = link_devices(reference=True)
    assert link.ports == ["REF", "CH", "VREF", "VDD", "VSS"]
    assert devices == {
        "XMP": (PMOS, "REF", "CH", "VREF", "VREF"),
        "XMIP": (PMOS, "OUT", "VREF", "VREF", "VREF"),
        "XMIN": (NMOS, "OUT", "VREF", "VSS", "VSS"),
        "XMR": (NMOS, "REF", "OUT", "VSS", "VSS"),
        "XMF": (NMOS, "VSS", "CH", "VSS", "VSS"),
    }
    with pytest.raises(ValueError, match="not both"):
        SegmentLink(first=True, reference=True)


def test_reference_link_draws_the_line_side_of_a_link():
    link, reference = SegmentLink().place(), SegmentLink(reference=True).place()
    assert reference.boundary == link.boundary

    def drawn(placement, net):
        boxes = {(shape.layer, shape.box) for shape in placement.shapes if shape.net == net}
        boxes |= {(pin.layer, pin.box) for pin in placement.pins if pin.name == net}
        devices = {(device.name, device.origin, tuple(sorted(device.params.items()))) for device in placement.devices
                   if net in (device.nets.get("d"), device.nets.get("s"))}
        return boxes, devices

    assert drawn(reference, "REF") == drawn(link, "ML")
    assert [device.origin for device in reference.devices] == [device.origin for device in link.devices]


def test_reference_link_keeps_vref_off_the_vdd_strip():
    reference = SegmentLink(reference=True).place()
    vdd = [pin.box for pin in reference.pins if pin.name == "VDD"]
    vref = [shape.box for shape in reference.shapes if shape.net == "VREF" and shape.layer == "Metal1"]
    precharge = next(device for device in reference.devices if device.name == "MP")
    assert len(vdd) == 1 and vdd[0][2] == reference.boundary[2]
    assert round(vdd[0][0] - precharge.origin[0], 4) >= 0.18
    assert any(box[0] == 0.0 and box[2] == precharge.origin[0] for box in vref)
    assert [pin.layer for pin in reference.pins if pin.name == "VREF"] == ["Metal4"]


# replica timing

def test_timing_stages():
    timing = ReplicaTiming()
    found = {name: (model, width, drain, gate, source) for name, model, width, drain, gate, source in timing.devices()}
    assert found == {"MBP": (PMOS, 6.0, "SEB", "TAP", "VDD"), "MBN": (NMOS, 3.0, "SEB", "TAP", "VSS"),
                     "MSP": (PMOS, 24.0, "SE", "SEB", "VDD"), "MSN": (NMOS, 12.0, "SE", "SEB", "VSS")}
    placement = timing.place()
    assert placement.ports == ["TAP", "SE", "VDD", "VSS"]
    assert {label.text for label in placement.labels} == {"SEB"}
    assert placement.boundary[3] == TcamCell().place().boundary[3]


@pytest.mark.parametrize("options", [dict(nf_driver=48), dict(nf_driver=64, w=2.0), dict(w=0.5, nf_buffer=1),
                                     dict(nf_buffer=8)])
def test_timing_draws_every_size(options):
    timing = ReplicaTiming(**options)
    placement = timing.place()
    drawn = [(device.name, float(device.params["w"].rstrip("u"))) for device in placement.devices if device.model]
    for name, model, width, *_ in timing.devices():
        assert sum(w for piece, w in drawn if piece.startswith(name)) == pytest.approx(width), name
        if model == PMOS:
            fingers = [w / int(d.params["ng"]) for d in placement.devices if d.name.startswith(name) for w in [float(d.params["w"][:-1])]]
            assert max(fingers) <= 16.0


def test_timing_takes_tap_at_the_left_and_gives_se_at_the_right():
    placement = ReplicaTiming().place()
    width = placement.boundary[2]
    pins = {pin.name: pin for pin in placement.pins if pin.layer == "Metal4"}
    assert pins["TAP"].box[0] == 0.0 and pins["SE"].box[2] == width
    assert pins["SE"].box[1:4:2] == (3.0, 3.2)
    assert round(pins["TAP"].box[1] - pins["SE"].box[3], 4) >= 0.21
    assert not [pin for pin in placement.pins if pin.name == "ML"]


# tap link

def test_tap_link_brings_out_up_to_metal4():
    link, devices = link_devices(tap=True)
    assert link.ports == ["MLP", "ML", "OUT", "CH", "MG", "VDD", "VSS"]
    assert devices == link_devices()[1]
    plain = SegmentLink().place()
    assert link.boundary == plain.boundary
    ch = next(pin.box for pin in link.pins if pin.name == "CH")
    out = [pin.box for pin in link.pins if pin.name == "OUT"]
    assert [(box[2], round(box[3] - box[1], 4)) for box in out] == [(link.boundary[2], 0.2)]
    metal4 = [shape.box for shape in link.shapes if shape.layer == "Metal4"] + out
    assert all(box[1] >= ch[3] + 0.21 for box in metal4)
    assert [shape.net for shape in link.shapes if shape.layer == "Via3"].count("OUT") == 1
    with pytest.raises(ValueError, match="only a link between two segments"):
        SegmentLink(first=True, tap=True)


# word

def test_word_ports():
    columns = [f"{port}{bit}" for bit in range(16) for port in ("SH", "SL")]
    assert TcamWord().place().ports == columns + ["WLA", "WLB", "CH", "MG", "SE", "VREF", "MATCH", "VDD", "VSS"]
    assert ReplicaWord().place().ports == columns + ["WLA", "WLB", "CH", "MG", "SE", "VDD", "VSS"]


def test_word_netlist():
    cells = subcircuits(write_spice(TcamWord().place()))
    top = cells["tcam_word16"][1]
    cell_instances = [name for name, (cell, _) in top.items() if cell == "tcam_word16_cell"]
    assert len(cell_instances) == 20 and all(re.fullmatch(r"XC\d+|XR[0-3]", name) for name in cell_instances)
    for bit in range(16):
        assert nets_of(cells, "tcam_word16", f"XC{bit}")["ML"] == f"ML{bit // 4}"

    links = sorted(name for name in top if re.fullmatch(r"XL\d+", name))
    assert links == ["XL0", "XL1", "XL2", "XL3"]
    assert top["XL0"][0] == "tcam_word16_link0" and "MLP" not in cells["tcam_word16_link0"][0]
    assert nets_of(cells, "tcam_word16", "XL0")["ML"] == "ML0"
    for k in range(1, 4):
        nets = nets_of(cells, "tcam_word16", f"XL{k}")
        assert (nets["MLP"], nets["ML"], nets["MG"]) == (f"ML{k - 1}", f"ML{k}", "MG")

    amplifier = nets_of(cells, "tcam_word16", "XSA")
    assert (amplifier["ML"], amplifier["REF"], amplifier["SE"], amplifier["MATCH"]) == ("ML3", "REF", "SE", "MATCH")
    assert nets_of(cells, "tcam_word16", "XREF") == {"REF": "REF", "CH": "CH", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"}
    for k in range(4):
        assert top[f"XR{k}"][0] == "tcam_word16_cell"
        nets = nets_of(cells, "tcam_word16", f"XR{k}")
        assert nets["ML"] == "REF" and {nets[port] for port in ("SH", "SL", "WLA", "WLB", "MG")} == {"VSS"}


def test_reference_segment_mirrors_the_last_one():
    word = TcamWord().place()
    names = [instance.name for instance in word.instances]
    assert names[names.index("XC15") + 1:] == ["XSA", "XR0", "XR1", "XR2", "XR3", "XREF"]
    for instance in word.instances:
        assert instance.orientation == ("M90" if instance.name.startswith("XR") else "R0")
    last = [instance for instance in word.instances if instance.name in ("XL3", "XC12", "XC13", "XC14", "XC15")]
    reference = [instance for instance in word.instances if instance.name.startswith("XR")][::-1]
    sa = next(instance for instance in word.instances if instance.name == "XSA").bounds
    for own, mirror in zip(last, reference):
        box, image = own.bounds, mirror.bounds
        assert round(sa[0] - box[2], 4) == round(image[0] - sa[2], 4)
        assert round(box[2] - box[0], 4) == round(image[2] - image[0], 4)


@pytest.mark.parametrize("tap", [1, 2, 3])
def test_replica_takes_se_from_its_tap(tap):
    replica = ReplicaWord(tap=tap)
    placement = replica.place()
    cells = subcircuits(write_spice(placement))
    top = cells["tcam_replica16"][1]
    assert "XSA" not in top and "XREF" not in top
    assert nets_of(cells, "tcam_replica16", "XT") == {"TAP": "TAP", "SE": "SE", "VDD": "VDD", "VSS": "VSS"}
    for k in range(1, 4):
        nets = nets_of(cells, "tcam_replica16", f"XL{k}")
        assert nets.get("OUT") == ("TAP" if k == tap else None)
        assert (nets["MLP"], nets["ML"]) == (f"ML{k - 1}", f"ML{k}")

    # TAP on Metal4 from the tap link to the timing cell, clear of CH and SE
    instances = {instance.name: instance for instance in placement.instances}
    line = [shape.box for shape in placement.shapes if shape.net == "TAP"]
    assert len(line) == 1 and line[0][0] == instances[f"XL{tap}"].bounds[2] and line[0][2] == instances["XT"].bounds[0]
    assert [label.text for label in placement.labels] == ["TAP"]
    others = [pin.box for pin in placement.pins if pin.layer == "Metal4"]
    others += [instance.box(pin.box) for instance in placement.instances for pin in instance.placement.pins
               if pin.layer == "Metal4" and pin.name in ("CH", "SE")]
    assert all(box[3] + 0.21 <= line[0][1] or box[1] >= line[0][3] + 0.21 for box in others)


def test_replica_segments_end_at_their_last_cell():
    placement = ReplicaWord().place()
    last = next(instance for instance in placement.instances if instance.name == "XC15")
    timing = next(instance for instance in placement.instances if instance.name == "XT")
    assert "ML" not in timing.placement.ports and last.bounds[2] == timing.bounds[0]
    assert "ML3" not in timing.nets.values()


@pytest.mark.parametrize("tap", [0, 4])
def test_replica_tap_must_be_a_link_of_the_row(tap):
    with pytest.raises(ValueError, match=f"tap = {tap}"):
        ReplicaWord(tap=tap)
    assert ReplicaWord(bits=32, segment=4, tap=7).place().name == "tcam_replica32"


@pytest.mark.parametrize("word", [TcamWord(), ReplicaWord()])
def test_rows_are_at_most_two_row_pitches_tall(word):
    placement = word.place()
    height = TcamCell().place().boundary[3]
    assert placement.boundary[1] == 0.0 and placement.boundary[3] <= 2 * height
    right = placement.boundary[2]
    ports = ["SE", "VREF", "MATCH"] if isinstance(word, TcamWord) else ["SE"]
    for port in ports:
        assert [(pin.layer, pin.box[2]) for pin in placement.pins if pin.name == port] == [("Metal4", right)]
    assert "um2 drawn" in word.report()


@pytest.mark.parametrize("bits, segment", [(128, 32), (16, 2)])
def test_largest_and_most_segmented_words_place(bits, segment):
    word = TcamWord(bits=bits, segment=segment)
    cells = subcircuits(write_spice(word.place()))
    top = cells[word.name][1]
    assert sum(bool(re.fullmatch(r"XC\d+", name)) for name in top) == bits
    assert sum(bool(re.fullmatch(r"XR\d+", name)) for name in top) == segment
    assert sum(bool(re.fullmatch(r"XL\d+", name)) for name in top) == bits // segment


# range errors, with a case just past each limit

@pytest.mark.parametrize("argv", [
    ["word", "--bits", "16", "--segment", "3"],
    ["word", "--bits", "4", "--segment", "4"],
    ["word", "--bits", "18", "--segment", "2"],
    ["word", "--bits", "129", "--segment", "1"],
    ["word", "--segment", "33"],
    ["word", "--bits", "1x"],
    ["word", "--bits"],
    ["word", "--name", "a-b"],
    ["word", "--kit", "nokit"],
    ["replica", "--bits", "18", "--segment", "2"],
    ["replica", "--tap", "4"],
    ["replica", "--tap", "0"],
    ["link", "--tap", "--first"],
    ["link", "--kit", "nokit"],
])
def test_bad_values_write_nothing(tmp_path, capsys, argv):
    refused_without_writing(cli.main, argv, tmp_path, capsys)


# command

def test_word_command_writes_three_views(tmp_path):
    assert cli.main(["word", "-o", str(tmp_path / "word")]) == 0
    folder = tmp_path / "word"
    assert sorted(path.name for path in folder.iterdir()) == ["tcam_word16.gds", "tcam_word16.lef", "tcam_word16.spice"]
    pins = re.findall(r"^  PIN (\S+)", (folder / "tcam_word16.lef").read_text(), re.M)
    assert sorted(pins) == sorted(TcamWord().ports)


def test_link_command_first(tmp_path):
    assert cli.main(["link", "--first", "-o", str(tmp_path / "link")]) == 0
    text = (tmp_path / "link" / "tcam_link.spice").read_text()
    assert ".subckt tcam_link ML CH MG VDD VSS\n" in text
    assert "MLP" not in (tmp_path / "link" / "tcam_link.lef").read_text()


BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECK_NAMES = ("word_delay.sp", "word_decision.sp", "word_energy.sp", "word_held.sp", "word_capacitance.sp")


def test_committed_word_decks_are_what_the_generator_writes(tmp_path):
    result = subprocess.run([sys.executable, str(BENCHES / "word_decks.py"), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in DECK_NAMES:
        assert (tmp_path / name).read_text() == (BENCHES / name).read_text(), name


@pytest.fixture(scope="module")
def decks():
    sys.path.insert(0, str(BENCHES))
    import word_decks

    return word_decks


def pwl_edges(deck, source):
    """Start times in ns of the ramps of a PWL source, with the level each ramp goes to."""
    points = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M)[1].split()
    pairs = list(zip(points[::2], points[1::2]))
    return [(float(time.rstrip("n")), level) for (time, before), (_, level) in zip(pairs, pairs[1:]) if before != level]


@pytest.mark.parametrize("name", ["word_delay", "word_decision", "word_energy"])
def test_key_is_set_one_ns_before_ch_rises(decks, name):
    deck = getattr(decks, name)()
    rises = [time for time, level in pwl_edges(deck, "vchin") if level != "0"]
    keys = sorted({time for source in re.findall(r"^(vdsh\d+|vdsl\d+) ", deck, re.M) for time, _ in pwl_edges(deck, source)})
    assert keys and all(round(rise - 1.0, 6) in keys for rise in rises[:len(keys)])
    assert all(any(abs(rise - 1.0 - key) < 1e-6 for rise in rises) for key in keys)


def test_column_drivers_have_no_ch_input(decks):
    deck = decks.word_delay()
    assert ".subckt column d line vdd vss" in deck
    assert not re.search(r"^x(d|l)s[hl]\d+ .*\bchc?\b", deck, re.M)


def test_delay_deck_measures_the_new_chain(decks):
    deck = decks.word_delay()
    for stage, start, stop in [("first_segment", "v(ch)", "v(xw1.xl1.out)"), ("link2", "v(xw1.xl1.out)", "v(xw1.xl2.out)"),
                               ("link3", "v(xw1.xl2.out)", "v(xw1.xl3.out)"), ("link4", "v(xw1.xl3.out)", "v(xw1.ml3)")]:
        assert re.search(rf"^meas tran {stage} trig {re.escape(start)} .* targ {re.escape(stop)} ", deck, re.M), stage
        assert f"{stage}_ps" in deck.split("print ch_buffer_ps", 1)[1].split("\n", 1)[0]


def test_every_deck_starts_with_mg_and_link_outputs_set(decks):
    for deck in (decks.word_delay(), decks.word_decision(), decks.word_energy(), decks.word_held()):
        ic = " ".join(line for line in deck.splitlines() if line.startswith(".ic"))
        assert "v(rep_mg)=0" in ic and all(f"v({decks.link_out('xrep', k)})=" in ic for k in (1, 2, 3))
        assert "v(xrep.tap)=" in ic
        assert re.search(r"v\(w\w+_mg\)=0", ic)
        assert not re.search(r"^\.?tran .*uic", deck, re.M)


def test_decision_holds_ch_low_for_the_minimum(decks):
    falls_and_rises = pwl_edges(decks.word_decision(), "vchin")
    (fall, low), (rise, high) = falls_and_rises
    assert (low, high) == ("0", "{vdd}") and rise - fall == pytest.approx(decks.CH_LOW_MIN)


def test_voltage_pairs_cover_the_compare_node(decks):
    pairs = decks.voltage_pairs("w1", 0)
    cell = pairs["cell"]
    for pair in ("co_sh", "co_sl", "co_qab", "co_qbb", "co_vss", "co_mg"):
        assert pair in cell, pair
    assert cell["co_sh"] == ("v(sh0)", "v(xw1.xc0.co)")
    assert {"mg_ml", "mg_out", "ml_out"} <= set(pairs["link2"])
    assert not any(first == second for part in pairs.values() for first, second in part.values())


def test_voltage_figure_is_the_largest_of_its_parts(decks):
    lines = decks.voltage_measures("w1", 0)
    names = [line.split()[1] for line in lines if line.startswith("let dv_")]
    assert len(names) == len(set(names))
    device = [line for line in lines if line.startswith("let device_v")]
    assert device == ["let device_v = cell_v", "let device_v = max(device_v, link_v)"]
    assert lines[-1].startswith("print device_v cell_v link_v co_sh_v")


def test_capacitance_deck_drives_each_node_at_its_precharge_level(decks):
    deck = decks.word_capacitance()
    for k in range(4):
        assert f"vml{k} xw.ml{k} 0 {{vdd}} ac 0" in deck
        assert f"alter @vml{k}[acmag] = 1" in deck
    assert "vref xw.ref 0 {vdd-vdd/33} ac 0" in deck and "vmg mg 0 0 ac 0" in deck
    assert "vch ch 0 {vdd}" in deck
    assert re.search(r"^print seg0_ff seg1_ff seg2_ff seg3_ff ref_ff mg_ff segment_ff", deck, re.M)
