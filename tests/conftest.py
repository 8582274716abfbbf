import json
from pathlib import Path

import pytest

from ebecell.placement import Device, Pin, Placement, Shape

CASES = Path(__file__).parent / "cases"


def load_placement(name: str) -> Placement:
    data = json.loads((CASES / f"{name}.json").read_text())
    devices = [Device(**dict(device, origin=tuple(device["origin"]))) for device in data.pop("devices")]
    shapes = [Shape(**shape) for shape in data.pop("shapes")]
    pins = [Pin(**pin) for pin in data.pop("pins")]
    return Placement(**data, devices=devices, shapes=shapes, pins=pins)


@pytest.fixture
def two_devices() -> Placement:
    return load_placement("two_devices")


def snapshot(folder: Path) -> dict:
    """Every file under folder with its bytes, and every subfolder."""
    return {str(path.relative_to(folder)): path.read_bytes() if path.is_file() else None
            for path in sorted(folder.rglob("*"))}


def refused_without_writing(main, argv: list[str], folder: Path, capsys):
    """The command exits with one error line and leaves folder exactly as it was."""
    (folder / "keep").write_text("kept")
    before = snapshot(folder)
    assert main([*argv, "-o", str(folder / "out")]) in (1, 2)
    error = capsys.readouterr().err
    assert error.startswith("ebecell: error:") and error.count("\n") == 1
    assert snapshot(folder) == before
