import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "sensitivity" / "mlsa.spice"


@pytest.fixture
def generator(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("sensitivity_deck", ROOT / "benches" / "sensitivity_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "DECK", tmp_path / "deck.sp")
    return module


def test_fingers_are_found_by_their_nets(generator):
    found = generator.fingers(CASE.read_text())
    assert found == {"pair": [("x0", "nmos"), ("x1", "nmos")], "latch": [("x3", "nmos")], "latchp": [("x5", "pmos")]}


def test_deck_alters_every_finger_of_each_device(generator):
    text = generator.deck(generator.fingers(CASE.read_text()))
    assert text.startswith("mlsa_sensitivity,")
    for name, kind in (("x0", "nmos"), ("x1", "nmos"), ("x3", "nmos"), ("x5", "pmos")):
        for parameter in ("delvto", "factuo", "l", "w"):
            assert f"alter @n.xdut.{name}.nsg13_hv_{kind}[{parameter}]" in text
    assert "x2" not in text and "x6" not in text and "x7" not in text


def test_missing_netlist_fails(generator, tmp_path, monkeypatch):
    monkeypatch.setattr(generator, "NETLIST", tmp_path / "none.spice")
    with pytest.raises(SystemExit, match="missing"):
        generator.main()
    assert not (tmp_path / "deck.sp").exists()


def test_netlist_without_a_group_fails(generator):
    text = "\n".join(line for line in CASE.read_text().splitlines() if "sg13_hv_pmos" not in line)
    with pytest.raises(SystemExit, match="no finger of latchp"):
        generator.fingers(text)


def test_garbled_netlist_fails(generator):
    with pytest.raises(SystemExit, match="no finger of pair"):
        generator.fingers("X0 this is not a device line\n")


def test_short_device_line_fails(generator):
    with pytest.raises(SystemExit, match="cannot read the device line"):
        generator.fingers(CASE.read_text() + "X9 ML x1\n")
