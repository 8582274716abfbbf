import pytest

from conftest import snapshot
from ebecell import cli
from ebecell.tcam import ColumnDrivers, TcamWord


def column_x(bits, segment):
    word = TcamWord(bits=bits, segment=segment).place()
    found = {}
    for pin in word.pins:
        if pin.layer == "Metal2" and pin.name.startswith(("SH", "SL")):
            found.setdefault(pin.name, round((pin.box[0] + pin.box[2]) / 2, 4))
    return found


def pins_of(placement, name):
    return [pin for pin in placement.pins if pin.name == name]


@pytest.fixture(scope="module")
def default():
    return ColumnDrivers().place()


# ports and devices

def test_ports_in_order():
    drivers = ColumnDrivers(bits=2, segment=1)
    assert drivers.ports == ["SH0", "SL0", "SH1", "SL1", "CSH0", "CSL0", "CSH1", "CSL1", "VDD", "VSS"]
    assert drivers.name == "tcam_drivers2"


def test_default_ports_and_name(default):
    lines = [f"{kind}{bit}" for bit in range(16) for kind in ("SH", "SL")]
    assert default.ports == lines + [f"C{line}" for line in lines] + ["VDD", "VSS"]
    assert default.name == "tcam_drivers16"
    assert {pin.name for pin in default.pins} == set(default.ports)


def test_each_line_is_two_inverters(default):
    devices = {device.name: device for device in default.devices}
    assert len(devices) == 4 * 32
    for line in ("SH0", "SL7", "SL15"):
        middle, out = f"{line}B", f"C{line}"
        assert devices[f"{line}_INN"].nets == {"d": middle, "g": line, "s": "VSS", "b": "VSS"}
        assert devices[f"{line}_INP"].nets == {"d": middle, "g": line, "s": "VDD", "b": "VDD"}
        assert devices[f"{line}_DRN"].nets == {"d": out, "g": middle, "s": "VSS", "b": "VSS"}
        assert devices[f"{line}_DRP"].nets == {"d": out, "g": middle, "s": "VDD", "b": "VDD"}


def test_default_sizes_are_the_bench_stand_in(default):
    sizes = {device.name.split("_")[1]: (device.params["w"], device.params["l"], device.params["ng"])
             for device in default.devices if device.name.startswith("SH3_")}
    assert sizes == {"INN": ("2u", "0.45u", "1"), "INP": ("4u", "0.45u", "2"),
                     "DRN": ("4u", "0.45u", "2"), "DRP": ("8u", "0.45u", "4")}


# the contract with the array

@pytest.mark.parametrize("bits, segment", [(16, 4), (8, 2)])
def test_outputs_sit_on_the_word_columns(bits, segment):
    placement = ColumnDrivers(bits=bits, segment=segment).place()
    columns = column_x(bits, segment)
    assert len(columns) == 2 * bits
    for line, x in columns.items():
        (pin,) = pins_of(placement, f"C{line}")
        assert pin.layer == "Metal2"
        assert round(pin.box[2] - pin.box[0], 4) == 0.2
        assert round((pin.box[0] + pin.box[2]) / 2, 4) == x


def test_sixteen_bit_columns_are_the_known_ones(default):
    centres = {pin.name: round((pin.box[0] + pin.box[2]) / 2, 3) for pin in default.pins}
    assert centres["CSH0"] == 6.98 and centres["CSL0"] == 10.30


@pytest.mark.parametrize("bits, segment", [(16, 4), (8, 2)])
def test_outputs_touch_the_top_and_inputs_the_bottom(bits, segment):
    placement = ColumnDrivers(bits=bits, segment=segment).place()
    _, bottom, _, top = placement.boundary
    for line in ColumnDrivers(bits=bits, segment=segment).lines:
        (out,) = pins_of(placement, f"C{line}")
        (into,) = pins_of(placement, line)
        assert out.box[3] == top and out.direction == "OUTPUT"
        assert into.box[1] == bottom == 0.0 and into.direction == "INPUT" and into.layer == "Metal2"


@pytest.mark.parametrize("bits, segment", [(16, 4), (8, 2), (2, 1)])
def test_block_lies_within_the_word_span(bits, segment):
    placement = ColumnDrivers(bits=bits, segment=segment).place()
    word = TcamWord(bits=bits, segment=segment)
    word.place()
    span = word.drawn[2]
    x0, y0, x1, y1 = placement.boundary
    assert x0 == 0.0 and y0 == 0.0 and x1 <= span
    assert y1 < 25.0


def test_supplies_reach_the_left_edge(default):
    for name in ("VDD", "VSS"):
        boxes = [pin.box for pin in pins_of(default, name) if pin.layer == "Metal1" and pin.box[0] == 0.0]
        assert boxes and max(box[3] - box[1] for box in boxes) >= 0.6


def test_metal2_keeps_its_space(default):
    boxes = [(shape.net, shape.box) for shape in default.shapes if shape.layer == "Metal2"]
    boxes += [(pin.name, pin.box) for pin in default.pins if pin.layer == "Metal2"]
    for index, (net, box) in enumerate(boxes):
        for other, near in boxes[index + 1:]:
            if other != net:
                gap = max(near[0] - box[2], box[0] - near[2], near[1] - box[3], box[1] - near[3])
                assert gap >= 0.21 - 1e-6, (net, other)


def test_unequal_fingers_keep_the_columns():
    # NMOS fingers of 1 and 2 um, which cannot share their rail row
    placement = ColumnDrivers(bits=8, segment=2, input_n_w=1.0, input_p_w=3.0, driver_p_w=9.0, driver_p_nf=6).place()
    for line, x in column_x(8, 2).items():
        (pin,) = pins_of(placement, f"C{line}")
        assert round((pin.box[0] + pin.box[2]) / 2, 4) == x


# refusals

def test_fingers_too_wide_for_the_column_pitch():
    with pytest.raises(ValueError, match="the buffers of SH0 and SL0 overlap"):
        ColumnDrivers(input_p_nf=1).place()


def test_output_stage_no_smaller_than_the_stand_in():
    with pytest.raises(ValueError, match=r"^driver_p_w = 7.5 um is out of range, allowed 8 to 10 um$"):
        ColumnDrivers(driver_p_w=7.5)


@pytest.fixture
def earlier(tmp_path):
    """An output folder from an earlier run, here with stand-in views, and a snapshot of its parent."""
    outdir = tmp_path / "tcam_drivers16"
    outdir.mkdir()
    for suffix in ("spice", "gds", "lef"):
        (outdir / f"tcam_drivers16.{suffix}").write_text(f"earlier {suffix}\n")
    return outdir, snapshot(tmp_path)


@pytest.mark.parametrize("options, code, words", [
    (["--bits", "1"], 2, "bits = '1' (1) is out of range, allowed 2 to 16"),
    (["--bits", "17"], 2, "bits = '17' (17) is out of range"),
    (["--bits", "6", "--segment", "4"], 1, "bits = 6 is not a whole number of segments of 4 cells"),
    (["--bits", "4", "--segment", "4"], 1, "makes one segment"),
    (["--input-n-w", "0.5u", "--input-n-nf", "2"], 1, "0.25 um a finger, below the 0.3 um minimum"),
    (["--input-p-w", "0.25u"], 2, "input_p_w = '0.25u' (0.25 um) is out of range"),
    (["--driver-p-w", "8.01u", "--driver-p-nf", "4"], 1, "off the 5 nm grid"),
    (["--input-p-nf", "1"], 1, "the buffers of SH0 and SL0 overlap"),
    (["--kit", "nokit"], 2, "invalid choice: 'nokit'"),
])
def test_bad_values_leave_the_folder_alone(earlier, capsys, options, code, words):
    outdir, before = earlier
    assert cli.main(["drivers", "-o", str(outdir), *options]) == code
    assert snapshot(outdir.parent) == before
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.count("\n") == 1 and output.err.startswith("ebecell: error: ")
    assert words in output.err


# command

def test_command_writes_three_views(tmp_path):
    assert cli.main(["drivers", "--bits", "2", "--segment", "1", "-o", str(tmp_path / "drivers")]) == 0
    folder = tmp_path / "drivers"
    assert sorted(path.name for path in folder.iterdir()) == ["tcam_drivers2.gds", "tcam_drivers2.lef", "tcam_drivers2.spice"]
    netlist = (folder / "tcam_drivers2.spice").read_text()
    assert ".subckt tcam_drivers2 SH0 SL0 SH1 SL1 CSH0 CSL0 CSH1 CSL1 VDD VSS\n" in netlist
    assert "XSL1_DRP CSL1 SL1B VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4\n" in netlist
    lef = (folder / "tcam_drivers2.lef").read_text()
    assert all(f"  PIN {port}\n" in lef for port in ColumnDrivers(bits=2, segment=1).ports)
