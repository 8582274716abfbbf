import re
from dataclasses import replace

import pytest

from conftest import CASES, snapshot
from ebecell.lef import write_lef
from ebecell.placement import Device, Pin
from ebecell.spice import write_spice
from ebecell.views import write_views


def test_spice_of_the_hand_placement(two_devices):
    assert write_spice(two_devices) == (CASES / "two_devices.spice").read_text()


def test_spice_skips_taps_and_never_writes_m(two_devices):
    tap = Device("T1", "ptap1", {"w": "0.78u", "l": "0.78u"}, (3.0, 0.0), {"t": "VSS"})
    two_devices.devices.append(tap)
    text = write_spice(two_devices)
    assert text == (CASES / "two_devices.spice").read_text()
    assert not re.search(r"\bm=", text)


def test_spice_refuses_a_device_without_bulk(two_devices):
    device = two_devices.devices[0]
    two_devices.devices[0] = replace(device, nets={key: net for key, net in device.nets.items() if key != "b"})
    with pytest.raises(ValueError, match="XN1 .* lacks b"):
        write_spice(two_devices)


def test_lef_of_the_hand_placement(two_devices):
    assert write_lef(two_devices) == (CASES / "two_devices.lef").read_text()


def test_lef_refuses_a_pin_off_the_metals(two_devices):
    two_devices.pins.append(Pin("IN", "GatPoly", (0, 0, 0.2, 0.2), "INPUT"))
    with pytest.raises(ValueError, match="pin IN .* GatPoly"):
        write_lef(two_devices)


def test_views_written_together(two_devices, tmp_path):
    outdir = tmp_path / "build" / "two_devices"
    written = write_views(two_devices, outdir)
    assert [path.name for path in written] == ["two_devices.spice", "two_devices.gds", "two_devices.lef"]
    assert (outdir / "two_devices.gds").read_bytes()[:4] == b"\x00\x06\x00\x02"
    assert (outdir / "two_devices.spice").read_text() == write_spice(two_devices)
    assert sorted(path.name for path in outdir.parent.iterdir()) == ["two_devices"]


def test_failed_views_leave_earlier_output_alone(two_devices, tmp_path):
    outdir = tmp_path / "two_devices"
    outdir.mkdir()
    (outdir / "two_devices.spice").write_text("* earlier netlist\n")
    (outdir / "notes.txt").write_text("kept\n")
    before = snapshot(tmp_path)

    # a thick-oxide box that misses the devices makes the runner fail after SPICE and LEF are done
    with pytest.raises(RuntimeError, match="thick-oxide box"):
        two_devices.thick_oxide = (0.0, 0.0, 0.1, 0.1)
        write_views(two_devices, outdir)
    assert snapshot(tmp_path) == before


def test_failed_views_create_no_folder(two_devices, tmp_path):
    two_devices.pins.append(Pin("NOPORT", "Metal1", (0, 0, 0.2, 0.2)))
    with pytest.raises(ValueError, match="not a port"):
        write_views(two_devices, tmp_path / "build" / "two_devices")
    assert list(tmp_path.iterdir()) == []
