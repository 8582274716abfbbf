import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import snapshot
from ebecell import cli
from ebecell.lef import write_lef
from ebecell.sense import VrefGenerator
from ebecell.spice import write_spice
from ebecell.tcam import ControlCorner
from ebecell.tcam.control import PORTS

RULE = Path(__file__).parent.parent / "rules" / "guard_ring.py"

# layer, edge and least width of every pin, as the array meets them
CONTRACT = {
    "CHIN": ("Metal4", "top", 0.5),
    "EN": ("Metal4", "top", 0.5),
    "CH": ("Metal4", "bottom", 1.0),
    "VREF": ("Metal4", "bottom", 0.5),
    "ENB": ("Metal4", "bottom", 0.5),
    "VDD": ("Metal3", "bottom", 1.0),
    "VSS": ("Metal3", "bottom", 1.0),
}


@pytest.fixture(scope="module")
def placement():
    return ControlCorner().place()


def every_cell(placement):
    return [placement, *placement.children()]


def placed_boxes(placement):
    """Every shape and pin of the block and of the cells below it, in the block's coordinates."""
    found = [(shape.layer, shape.box) for shape in placement.shapes]
    found += [(pin.layer, pin.box) for pin in placement.pins]
    for instance in placement.instances:
        found += [(layer, instance.box(box)) for layer, box in placed_boxes(instance.placement)]
    return found


def devices(placement):
    return [device for cell in every_cell(placement) for device in cell.devices]


# what the block holds

def test_ports(placement):
    assert placement.ports == ["CHIN", "CH", "EN", "ENB", "VREF", "VDD", "VSS"] == PORTS
    assert placement.name == "tcam_control"


def test_stage_widths_and_nets(placement):
    total = {}
    for device in devices(placement):
        if device.model in ("sg13_hv_nmos", "sg13_hv_pmos") and device.name.startswith(("MN", "MP")):
            key = (device.model, device.nets["g"], device.nets["d"], device.nets["s"])
            total[key] = total.get(key, 0.0) + float(device.params["w"].rstrip("u"))
            assert device.params["l"] == "0.45u"
    assert total == pytest.approx({
        ("sg13_hv_nmos", "CHIN", "CHB", "VSS"): 20.0, ("sg13_hv_pmos", "CHIN", "CHB", "VDD"): 40.0,
        ("sg13_hv_nmos", "CHB", "CH", "VSS"): 60.0, ("sg13_hv_pmos", "CHB", "CH", "VDD"): 120.0,
        ("sg13_hv_nmos", "EN", "ENB", "VSS"): 1.0, ("sg13_hv_pmos", "EN", "ENB", "VDD"): 2.0,
    })


def test_vref_generator_is_placed_as_it_stands(placement):
    (vref,) = [instance for instance in placement.instances if instance.placement.name == "tcam_control_vref"]
    assert vref.nets == {"EN": "EN", "VREF": "VREF", "VDD": "VDD", "VSS": "VSS"}
    assert write_spice(vref.placement) == write_spice(VrefGenerator(name="tcam_control_vref").place())


def test_fingers_follow_the_finger_width():
    units = ControlCorner(first_n_w=4.0, first_p_w=8.0, second_n_w=24.0, second_p_w=48.0, finger_n=0.5, finger_p=4.0,
                          enable_p_w=4.0).units
    assert [unit.fingers for unit in units["n"]] == [8, 16, 16, 16, 2]
    assert [unit.fingers for unit in units["p"]] == [2, 2, 2, 2, 2, 2, 2, 1]


# the geometry that the array is drawn against

@pytest.mark.parametrize("name", PORTS)
def test_pin_layer_edge_and_width(placement, name):
    layer, edge, least = CONTRACT[name]
    pins = [pin for pin in placement.pins if pin.name == name]
    assert pins and all(pin.layer == layer for pin in pins)
    x0, y0, x1, y1 = placement.boundary
    touching = [pin for pin in pins if (pin.box[1] == y0 if edge == "bottom" else pin.box[3] == y1)]
    assert touching, f"{name} does not reach the {edge} edge"
    assert max(pin.box[2] - pin.box[0] for pin in touching) >= least - 1e-9


def test_metal5_is_free(placement):
    layers = {layer for layer, _ in placed_boxes(placement)}
    assert not layers & {"Via4", "Metal5"}
    assert "Metal5" not in write_lef(placement)


def test_nothing_outside_the_boundary(placement):
    x0, y0, x1, y1 = placement.boundary
    assert (x0, y0) == (0.0, 0.0) and x1 <= 70.0
    for layer, box in placed_boxes(placement):
        assert x0 <= box[0] and y0 <= box[1] and box[2] <= x1 and box[3] <= y1, (layer, box)
    for instance in placement.instances:
        bounds = instance.bounds
        assert x0 <= bounds[0] and y0 <= bounds[1] and bounds[2] <= x1 and bounds[3] <= y1, instance.name


def test_largest_sizes_keep_the_width():
    largest = ControlCorner(first_n_w=20.0, first_p_w=40.0, second_n_w=60.0, second_p_w=120.0,
                            enable_n_w=10.0, enable_p_w=20.0).place()
    assert largest.boundary[2] <= 70.0


# refused input

@pytest.mark.parametrize("values, words", [
    ({"finger_n": 0.25}, r"^finger_n = 0.25 um is out of range, allowed 0.3 to 5 um$"),
    ({"finger_p": "250n"}, r"^finger_p = '250n' \(0.25 um\) is out of range"),
    ({"second_n_w": 61.0}, r"^second_n_w = 61 um is out of range, allowed 1 to 60 um$"),
    ({"l": 0.4}, r"^l = 0.4 um is out of range"),
    ({"enable_p_w": 3.0}, r"^enable_p_w = 3 um is not a whole number of 2 um fingers$"),
    ({"kit": "nokit"}, r"^kit = 'nokit' is not one of ihp-sg13g2$"),
    ({"name": "2control"}, r"^name = '2control' is no valid cell name$"),
])
def test_bad_values(values, words):
    with pytest.raises(ValueError, match=words) as error:
        ControlCorner(**values)
    assert len(str(error.value).splitlines()) == 1


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("built") / "tcam_control"
    assert cli.main(["control", "-o", str(outdir)]) == 0
    return outdir


@pytest.fixture
def earlier(built, tmp_path):
    outdir = tmp_path / built.name
    shutil.copytree(built, outdir)
    return outdir, snapshot(tmp_path)


def test_views_are_written(built):
    assert sorted(path.name for path in built.iterdir()) == ["tcam_control.gds", "tcam_control.lef", "tcam_control.spice"]
    netlist = (built / "tcam_control.spice").read_text()
    assert ".subckt tcam_control CHIN CH EN ENB VREF VDD VSS\n" in netlist


def test_every_mos_inside_a_ring_of_its_kind(built):
    run = subprocess.run(["klayout", "-b", "-r", str(RULE), "-rd", f"gds={built / 'tcam_control.gds'}"],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().endswith("all enclosed")


@pytest.mark.parametrize("options, code, words", [
    (["--finger-n", "0.25u"], 2, "finger_n = '0.25u' (0.25 um) is out of range"),
    (["--second-p-w", "130u"], 2, "second_p_w = '130u' (130 um) is out of range"),
    (["--enable-n-w", "1.5u"], 1, "enable_n_w = 1.5 um is not a whole number of 1 um fingers"),
    (["--kit", "nokit"], 2, "'nokit'"),
])
def test_failed_calls_change_nothing(earlier, capsys, options, code, words):
    outdir, before = earlier
    assert cli.main(["control", "-o", str(outdir), *options]) == code
    assert snapshot(outdir.parent) == before
    output = capsys.readouterr()
    assert output.err.startswith("ebecell: error: ") and output.err.count("\n") == 1
    assert words in output.err
    assert output.out == ""
