import shutil
import subprocess
from pathlib import Path

import pytest

RULE = Path(__file__).resolve().parents[1] / "rules" / "guard_ring.py"
DRAW = Path(__file__).parent / "cases" / "guard_ring" / "draw_case.py"
TIMEOUT = 120
SIDES = ("left", "bottom", "right", "top")


def klayout() -> str:
    path = shutil.which("klayout")
    assert path, "klayout is not on PATH, so the guard-ring rule cannot run"
    return path


def run_rule(gds, cell=None) -> subprocess.CompletedProcess:
    command = [klayout(), "-b", "-r", str(RULE), "-rd", f"gds={gds}"]
    if cell is not None:
        command += ["-rd", f"cell={cell}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)


def draw(folder, name="case", **options) -> Path:
    gds = folder / f"{name}.gds"
    command = [klayout(), "-b", "-r", str(DRAW), "-rd", f"out={gds}"]
    for key, value in options.items():
        command += ["-rd", f"{key}={value}"]
    run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    assert run.returncode == 0 and gds.is_file(), run.stderr + run.stdout
    return gds


def findings(run) -> list[str]:
    return [line for line in run.stdout.splitlines() if line.startswith("guard ring:")]


def assert_clean(run, gates=1):
    assert run.returncode == 0, run.stdout + run.stderr
    plural = "" if gates == 1 else "s"
    assert run.stdout.strip().splitlines() == [f"ring rule: {gates} MOS gate{plural}, all enclosed"]
    assert run.stderr == ""


def assert_reported(run, lines=1) -> list[str]:
    assert run.returncode == 1, run.stdout + run.stderr
    found = findings(run)
    assert len(found) == lines, run.stdout
    assert run.stdout.strip().splitlines()[-1].startswith(f"ring rule: {lines} of ")
    return found


def assert_refused(run, message):
    # exit 2 is the rule's own error path, which tells a refusal from a crash (1)
    assert run.returncode == 2, run.stdout + run.stderr
    lines = (run.stdout + run.stderr).strip().splitlines()
    errors = [line for line in lines if line.startswith("ring rule: error:")]
    assert len(errors) == 1 and message in errors[0], lines
    assert run.stderr.strip().splitlines() == errors


# enclosed

def test_nmos_in_closed_ptap_ring_is_clean(tmp_path):
    assert_clean(run_rule(draw(tmp_path, devices="nmos@0,0", ring="ptap")))


def test_pmos_in_closed_ntap_ring_is_clean(tmp_path):
    assert_clean(run_rule(draw(tmp_path, devices="pmos@0,0", ring="ntap")))


def test_two_nmos_in_one_ring_are_counted(tmp_path):
    assert_clean(run_rule(draw(tmp_path, devices="nmos@0,0;nmos@4,0", ring="ptap")), gates=2)


def test_one_contact_on_every_side_is_enough(tmp_path):
    gds = draw(tmp_path, devices="nmos@0,0", ring="ptap", one_cont=",".join(SIDES))
    assert_clean(run_rule(gds))


# not enclosed

@pytest.mark.parametrize("device, kind", [("nmos", "ptap"), ("pmos", "ntap")])
def test_deleted_ring_is_reported(tmp_path, device, kind):
    [line] = assert_reported(run_rule(draw(tmp_path, devices=f"{device}@0,0", ring="none")))
    assert line == f"guard ring: {device.upper()} gate at (1.000, 0.500) um is not enclosed by a closed {kind} ring"


@pytest.mark.parametrize("device, ring, wanted", [("nmos", "ntap", "ptap"), ("pmos", "ptap", "ntap")])
def test_ring_of_the_wrong_kind_is_reported(tmp_path, device, ring, wanted):
    # the ntap ring sits in a band of NWell, because an NMOS inside the usual well box would count as a PMOS
    well = {"well": "band"} if ring == "ntap" else {}
    gds = draw(tmp_path, devices=f"{device}@0,0", ring=ring, **well)
    [line] = assert_reported(run_rule(gds))
    assert f"{device.upper()} gate at (1.000, 0.500) um" in line
    assert line.endswith(f"not enclosed by a closed {wanted} ring")


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("device, kind", [("nmos", "ptap"), ("pmos", "ntap")])
def test_ring_open_on_one_side_is_reported(tmp_path, device, kind, side):
    [line] = assert_reported(run_rule(draw(tmp_path, devices=f"{device}@0,0", ring=kind, open=side)))
    assert line.endswith(f"not enclosed by a closed {kind} ring")


@pytest.mark.parametrize("layer", ["open", "cut_metal"])
def test_gap_of_five_nanometres_is_reported(tmp_path, layer):
    gds = draw(tmp_path, devices="nmos@0,0", ring="ptap", gap="0.005", **{layer: "top"})
    assert_reported(run_rule(gds))


@pytest.mark.parametrize("side", SIDES)
def test_metal_cut_on_one_side_is_reported(tmp_path, side):
    [line] = assert_reported(run_rule(draw(tmp_path, devices="nmos@0,0", ring="ptap", cut_metal=side)))
    assert "guard ring" in line and "has no closed Metal1 over it" in line


@pytest.mark.parametrize("side", SIDES)
def test_side_without_contacts_is_reported(tmp_path, side):
    [line] = assert_reported(run_rule(draw(tmp_path, devices="pmos@0,0", ring="ntap", no_cont=side)))
    assert f"has no Cont on its {side} side)" in line


@pytest.mark.parametrize("devices", ["nmos@0,0;nmos@8,0", "nmos@8,0;nmos@0,0"])
def test_only_the_transistor_outside_is_reported(tmp_path, devices):
    gds = draw(tmp_path, devices=devices, ring="ptap", around="-1,-1,3,2")
    run = run_rule(gds)
    [line] = assert_reported(run)
    assert line == "guard ring: NMOS gate at (9.000, 0.500) um is not enclosed by a closed ptap ring"
    assert "1 of 2 MOS gates" in run.stdout


def test_findings_come_in_order_of_position(tmp_path):
    run = run_rule(draw(tmp_path, devices="pmos@0,4;nmos@8,0", ring="none"))
    assert assert_reported(run, lines=2) == [
        "guard ring: NMOS gate at (9.000, 0.500) um is not enclosed by a closed ptap ring",
        "guard ring: PMOS gate at (1.000, 4.500) um is not enclosed by a closed ntap ring",
    ]


# cell choice

def test_named_cell_among_several_tops_is_checked(tmp_path):
    gds = draw(tmp_path, devices="nmos@0,0", ring="ptap", tops="2")
    assert_clean(run_rule(gds, cell="ring_case"))


def test_several_top_cells_need_a_name(tmp_path):
    gds = draw(tmp_path, devices="nmos@0,0", ring="ptap", tops="2")
    assert_refused(run_rule(gds), "2 top cells (ring_case, spare1)")


def test_cell_not_in_the_file_is_refused(tmp_path):
    gds = draw(tmp_path, devices="nmos@0,0", ring="ptap")
    assert_refused(run_rule(gds, cell="nosuchcell"), "cell nosuchcell is not in")


# inputs that cannot be checked

def test_layout_without_mos_is_refused(tmp_path):
    assert_refused(run_rule(draw(tmp_path, devices="", ring="ptap")), "holds no MOS")


def test_missing_file_is_refused(tmp_path):
    assert_refused(run_rule(tmp_path / "absent.gds"), "cannot read")


def test_empty_file_is_refused(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    assert_refused(run_rule(gds), "cannot read")


def test_text_file_is_refused(tmp_path):
    gds = tmp_path / "text.gds"
    gds.write_text("not a layout\n")
    assert_refused(run_rule(gds), "cannot read")


def test_truncated_file_is_refused(tmp_path):
    whole = draw(tmp_path, devices="nmos@0,0", ring="ptap").read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[: len(whole) // 2])
    assert_refused(run_rule(gds), "cannot read")


def test_rule_without_a_file_is_refused():
    run = subprocess.run([klayout(), "-b", "-r", str(RULE)], capture_output=True, text=True, timeout=TIMEOUT)
    assert_refused(run, "no GDS given")


# the real primitives, as `make prim` builds them

ROOT = Path(__file__).resolve().parents[1]
DELETE_RING = ROOT / "tests" / "faults" / "delete_ring.py"


@pytest.fixture(scope="module")
def primitives(tmp_path_factory):
    folder = tmp_path_factory.mktemp("primitives")
    from ebecell import Mirror, Pair, write_views

    built = {}
    for name, block in {"nmos_pair": Pair(nf=4, dummies=True, name="nmos_pair"),
                        "pmos_mirror": Mirror(dev="sg13_hv_pmos", name="pmos_mirror")}.items():
        write_views(block.place(), folder / name)
        built[name] = folder / name / f"{name}.gds"
    return built


@pytest.mark.parametrize("name, gates", [("nmos_pair", 10), ("pmos_mirror", 10)])
def test_built_primitive_is_clean(primitives, name, gates):
    assert_clean(run_rule(primitives[name]), gates=gates)


@pytest.mark.parametrize("name, gates", [("nmos_pair", 10), ("pmos_mirror", 10)])
def test_built_primitive_without_its_ring_is_reported(primitives, tmp_path, name, gates):
    copy = tmp_path / primitives[name].name
    shutil.copyfile(primitives[name], copy)
    deleted = subprocess.run([klayout(), "-b", "-r", str(DELETE_RING), "-rd", f"gds={copy}"],
                             capture_output=True, text=True, timeout=TIMEOUT)
    assert deleted.returncode == 0, deleted.stderr
    found = assert_reported(run_rule(copy), lines=gates)
    assert all("guard ring" in line for line in found)
