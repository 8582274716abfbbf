import shutil
import subprocess
import sys
from dataclasses import dataclass

import pytest

from conftest import snapshot
from ebecell import cli, fields, kit
from ebecell.placement import Device, Pin, Placement
from ebecell.units import format_length


@dataclass
class StandInCell:
    l: float = fields.length(0.45, 0.45, 10.0, "gate length")
    w: float = fields.length(0.3, 0.3, 10.0, "total width")
    nf: int = fields.integer(1, 1, 8, "fingers")
    device: str = fields.choice("sg13_hv_nmos", ("sg13_hv_nmos", "sg13_hv_pmos"), "device")

    def __post_init__(self):
        fields.check(self)
        fields.check_fingers(self.device, self.w, self.nf)

    def place(self) -> Placement:
        mos = kit.device(self.device)
        params = {"w": format_length(self.w), "l": format_length(self.l), "ng": str(self.nf)}
        nets = {"d": "D", "g": "G", "s": "S", "b": "B"}
        return Placement(
            "stand_in", ["D", "G", "S", "B"], (-0.5, -0.75, 4.0, 1.5),
            devices=[Device("M1", mos.pcell, params, (0.0, 0.0), nets, model=mos.model)],
            pins=[Pin("G", "Metal1", (-0.5, 0.0, -0.2, 0.3), "INPUT")],
            comment=repr(self),
        )


@pytest.fixture
def stand_in(monkeypatch):
    monkeypatch.setitem(cli.BLOCKS, "cell", (lambda: StandInCell, "stand-in cell"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("built") / "tcam_cell"
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(cli.BLOCKS, "cell", (lambda: StandInCell, "stand-in cell"))
        assert cli.main(["cell", "-o", str(outdir), "--l", "0.5u", "--w", "600n", "--nf", "2"]) == 0
    return outdir


@pytest.fixture
def earlier(built, stand_in, tmp_path):
    """A copy of an output folder from a successful run, and a snapshot of its parent."""
    outdir = tmp_path / built.name
    shutil.copytree(built, outdir)
    return outdir, snapshot(tmp_path)


def test_fields_become_options(earlier):
    outdir, _ = earlier
    netlist = (outdir / "stand_in.spice").read_text()
    assert "XM1 D G S B sg13_hv_nmos w=0.6u l=0.5u ng=2\n" in netlist
    assert "StandInCell(l=0.5, w=0.6, nf=2" in netlist.splitlines()[0]
    assert sorted(path.name for path in outdir.iterdir()) == ["stand_in.gds", "stand_in.lef", "stand_in.spice"]


@pytest.mark.parametrize("options, code, words", [
    (["--l", "0.4.5u"], 2, "'0.4.5u'"),
    (["--nf", "two"], 2, "'two'"),
    (["--l", "0.445u"], 2, "0.45 to 10 um"),
    (["--nf", "9"], 2, "1 to 8"),
    (["--device", "nokit_nmos"], 2, "nokit_nmos"),
    (["--kit", "nokit"], 2, "unknown kit 'nokit'"),
    (["--bogus", "1"], 2, "--bogus"),
    (["--w", "1.0", "--nf", "3"], 1, "off the 5 nm grid"),
    (["--w", "1.0", "--nf", "4", "--device", "sg13_hv_pmos"], 1, "0.25 um a finger"),
])
def test_failed_calls_change_nothing(earlier, capsys, options, code, words):
    outdir, before = earlier
    assert cli.main(["cell", "-o", str(outdir), *options]) == code
    assert cli.main(["cell", "-o", str(outdir.parent / "fresh"), *options]) == code
    assert snapshot(outdir.parent) == before

    output = capsys.readouterr()
    first, second = output.err.splitlines()
    assert first == second.replace("fresh", outdir.name)
    assert first.startswith("ebecell: error: ") and words in first
    assert output.out == ""


def test_missing_output_folder(stand_in, capsys):
    assert cli.main(["cell", "--l", "0.5u"]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "-o/--outdir" in error


def test_generator_that_cannot_be_imported(monkeypatch, tmp_path, capsys):
    def broken():
        raise ImportError("No module named 'ebecell.tcam'")

    monkeypatch.setitem(cli.BLOCKS, "cell", (broken, "broken cell"))
    assert cli.main(["cell", "-o", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err == "ebecell: error: the cell generator is not available: No module named 'ebecell.tcam'\n"
    assert list(tmp_path.iterdir()) == []


def test_command_line_entry():
    shown = subprocess.run([sys.executable, "-m", "ebecell", "--help"], capture_output=True, text=True)
    assert shown.returncode == 0 and "cell" in shown.stdout
    garbled = subprocess.run([sys.executable, "-m", "ebecell", "nosuch"], capture_output=True, text=True)
    assert garbled.returncode == 2
    assert garbled.stderr.startswith("ebecell: error: ") and garbled.stderr.count("\n") == 1
