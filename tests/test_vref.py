import math
import re
from dataclasses import replace

import pytest

from ebecell.prim.array import activ_width
from ebecell.sense.vref import DECAP_L, DECAP_UNIT_FF, VrefGenerator
from ebecell.spice import write_spice
from ebecell.views import write_views

RANGES = [
    ("units", 16, 64, 1),
    ("r_width", 0.5, 2.0, 0.005),
    ("r_length", 5.0, 40.0, 0.005),
    ("switch_w", 10.0, 120.0, 0.005),
    ("decap", 500.0, 20000.0, 0.1),
]


def build(folder, **values):
    write_views(VrefGenerator(**values).place(), folder / "vref")


def flat_devices(placement):
    return [device for child in placement.children() for device in child.devices] + list(placement.devices)


# ranges, a case just past each end

@pytest.mark.parametrize("field, low, high, step", RANGES)
def test_each_range_on_both_sides(field, low, high, step, tmp_path):
    VrefGenerator(**{field: low})
    VrefGenerator(**{field: high})
    for value in (round(low - step, 3), round(high + step, 3)):
        with pytest.raises(ValueError, match=rf"^{field} = .* is out of range") as error:
            build(tmp_path, **{field: value})
        assert len(str(error.value).splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("field, value", [
    ("units", "many"), ("units", 33.5), ("r_width", "wide"), ("r_length", "19.2x"), ("switch_w", None),
    ("decap", "eight pF"), ("kit", "nokit"), ("name", "2vref"),
])
def test_garbled_values(field, value, tmp_path):
    with pytest.raises(ValueError, match=field if field != "name" else "name = '2vref'") as error:
        build(tmp_path, **{field: value})
    assert len(str(error.value).splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def test_lengths_stay_on_the_grid():
    with pytest.raises(ValueError, match="r_length = 19.2025 um is off the 5 nm grid"):
        VrefGenerator(r_length=19.2025)


def test_switch_must_split_into_fingers_on_the_grid():
    VrefGenerator(switch_w=30.0)
    with pytest.raises(ValueError, match="sg13_hv_pmos: w = 25 um in 12 fingers .* off the 5 nm grid"):
        VrefGenerator(switch_w=25.0)


def test_values_with_units():
    vref = VrefGenerator(r_length="19.2u", decap="8p")
    assert vref.r_length == pytest.approx(19.2)
    assert vref.decap == pytest.approx(8000.0)


# what the generator draws

def test_ports_and_devices():
    vref = VrefGenerator()
    placement = vref.place()
    assert placement.ports == ["EN", "VREF", "VDD", "VSS"]
    devices = flat_devices(placement)
    assert len([d for d in devices if d.model == "rppd"]) == 33 + 2
    assert len([d for d in devices if d.model == "sg13_hv_pmos"]) == 1 + 8
    assert len([d for d in devices if d.model == "sg13_hv_nmos"]) == 2 + vref.decap_units
    assert vref.decap_units == round(8000 / DECAP_UNIT_FF)


@pytest.mark.parametrize("units", [16, 17, 33, 64])
def test_divider_is_one_unit_over_the_rest(units):
    resistors = [d for d in flat_devices(VrefGenerator(units=units).place()) if d.model == "rppd"]
    ends = {d.name: {d.nets["plus"], d.nets["minus"]} for d in resistors}
    assert ends["RTOP"] == {"TOP", "VREF"}
    assert ends["RDUM0"] == ends["RDUM1"] == {"VSS"}

    # walk the chain from VREF; every unit is passed once and it ends on VSS
    chain = {name: nets for name, nets in ends.items() if not name.startswith(("RTOP", "RDUM"))}
    node, passed = "VREF", 0
    while node != "VSS":
        (name,) = [name for name, nets in chain.items() if node in nets]
        (node,) = chain.pop(name) - {node}
        passed += 1
    assert passed == units - 1 and not chain


def test_top_unit_sits_at_the_centroid():
    resistors = [d for d in VrefGenerator().divider().devices if not d.name.startswith("RDUM")]
    top = next(d.origin[0] for d in resistors if d.name == "RTOP")
    rest = [d.origin[0] for d in resistors if d.name != "RTOP"]
    assert top == pytest.approx(sum(rest) / len(rest))


def test_enable_and_discharge():
    devices = {d.name: d for d in flat_devices(VrefGenerator().place())}
    assert devices["INP"].nets == {"d": "ENB", "g": "EN", "s": "VDD", "b": "VDD"}
    assert devices["INN"].nets == {"d": "ENB", "g": "EN", "s": "VSS", "b": "VSS"}
    assert devices["DIS"].nets == {"d": "VREF", "g": "ENB", "s": "VSS", "b": "VSS"}
    switches = [d for name, d in devices.items() if name.startswith("SW")]
    assert all(d.nets == {"d": "TOP", "g": "ENB", "s": "VDD", "b": "VDD"} for d in switches)
    assert sum(float(d.params["w"].rstrip("u")) for d in switches) == pytest.approx(80.0)


def test_every_mos_inside_a_ring_of_its_kind():
    for child in VrefGenerator().place().children():
        mos = [d for d in child.devices if d.model in ("sg13_hv_nmos", "sg13_hv_pmos")]
        if not mos:
            continue
        rail = "VDD" if mos[0].model == "sg13_hv_pmos" else "VSS"
        assert {d.nets["b"] for d in mos} == {rail}
        ring = [s.box for s in child.shapes if s.layer == "Activ" and s.net == rail]
        x0, y0 = min(b[0] for b in ring), min(b[1] for b in ring)
        x1, y1 = max(b[2] for b in ring), max(b[3] for b in ring)
        assert all(x0 < d.origin[0] < x1 and y0 < d.origin[1] < y1 for d in mos), child.name
        assert any(s.layer == ("NWell" if rail == "VDD" else "pSD") and s.net == rail for s in child.shapes)


def test_resistor_lines_of_the_netlist():
    text = write_spice(VrefGenerator().place())
    assert re.search(r"^XRTOP VREF TOP VSS rppd w=0.5u l=19.2u b=0$", text, re.M)
    assert re.search(r"^\.subckt vref EN VREF VDD VSS$", text, re.M)


def test_resistor_without_substrate_is_refused():
    placement = VrefGenerator().divider()
    device = placement.devices[1]
    placement.devices[1] = replace(device, nets={"plus": device.nets["plus"], "minus": device.nets["minus"]})
    with pytest.raises(ValueError, match=f"device {device.name} of vref_divider lacks b"):
        write_spice(placement)


# LU.b: every part of the decoupling capacitor's N+ Activ within 20 um of a ptap

def farthest_from_ptap(placement):
    taps = [s.box for s in placement.shapes if s.layer == "Activ" and s.net == "VSS"]
    worst = 0.0
    for device in placement.devices:
        x, y = device.origin
        width = activ_width(DECAP_L, int(device.params["ng"]))
        height = float(device.params["w"].rstrip("u")) / int(device.params["ng"])
        for i in range(41):
            for j in range(11):
                px, py = x + width * i / 40, y + height * j / 10
                near = min(math.hypot(max(b[0] - px, 0, px - b[2]), max(b[1] - py, 0, py - b[3])) for b in taps)
                worst = max(worst, near)
    return worst


@pytest.mark.parametrize("decap", [900.0, 8000.0, 20000.0])
def test_decap_activ_is_near_a_substrate_tie(decap):
    assert farthest_from_ptap(VrefGenerator(decap=decap).capacitor()) < 20.0
