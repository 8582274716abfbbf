import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
RULE = ROOT / "rules" / "nets.py"
DRAW = Path(__file__).parent / "cases" / "nets" / "draw_case.py"
TIMEOUT = 120
STRAP_PASS = "nets: ML, VSS, each one net, no short"


@dataclass
class Check:
    code: int
    lines: list

    @property
    def message(self) -> str:
        assert len(self.lines) == 1, f"expected one line, got {self.lines}"
        return self.lines[0]


def klayout() -> str:
    path = shutil.which("klayout")
    if path is None:
        raise RuntimeError("klayout is not on PATH")
    return path


def run_check(gds, ports, cell=None) -> Check:
    """Runs rules/nets.py under klayout -b; ports None leaves the option out."""
    command = [klayout(), "-b", "-r", str(RULE), "-rd", f"gds={gds}"]
    if ports is not None:
        command += ["-rd", f"ports={ports}"]
    if cell is not None:
        command += ["-rd", f"cell={cell}"]
    run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    lines = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
    return Check(run.returncode, lines)


def draw_command(out: Path, options: dict) -> list:
    command = [klayout(), "-b", "-r", str(DRAW), "-rd", f"out={out}"]
    for key, value in options.items():
        command += ["-rd", f"{key}={value}"]
    return command


# Every KLayout start takes about 2 s here, so the shared cases are drawn side by side once per session.
CASES = {
    "strap": {},
    "strap_m2": {"metal": "Metal2"},
    "strap_m4": {"metal": "Metal4"},
    "strap_child": {"hier": 1},
    "strap_two_tops": {"tops": 2},
    "strap_cut_both": {"cut": "both"},
    "strap_cut_low": {"cut": "low"},
    "strap_cut_high": {"cut": "high"},
    "strap_no_via_left": {"no_via": "left"},
    "strap_no_via_right": {"no_via": "right"},
    "strap_cut_low_no_via_left": {"cut": "low", "no_via": "left"},
    "strap_cut_low_no_via_right": {"cut": "low", "no_via": "right"},
    "strap_cut_both_no_via_left": {"cut": "both", "no_via": "left"},
    "strap_cut_both_no_via_right": {"cut": "both", "no_via": "right"},
    "strap_short": {"short": 1},
    "strap_short_bl": {"short": 1, "stray_label": "BL"},
    "strap_stray_bl": {"stray_label": "BL"},
    "strap_no_vss": {"drop_label": "VSS"},
    "strap_edge_label": {"edge_label": "0"},
    "strap_edge_label_out": {"edge_label": "0.001"},
    "ring": {"shape": "ring"},
    "ring_ntap": {"shape": "ring", "kind": "ntap"},
    "ring_cut_metal": {"shape": "ring", "labels": 2, "cut": "metal"},
    "ring_cut_activ": {"shape": "ring", "labels": 2, "cut": "activ"},
    "ring_cut_both": {"shape": "ring", "labels": 2, "cut": "both"},
    "ring_gate_cross": {"shape": "ring", "gate": "1.18"},
    "ring_gate_edge": {"shape": "ring", "gate": "0.005"},
    "ring_gate_touch": {"shape": "ring", "gate": "0"},
}


def draw_case(out: Path, options: dict):
    """The draw_case error for out, or None once the file is written."""
    try:
        run = subprocess.run(draw_command(out, options), capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return "timed out"
    if run.returncode != 0 or not out.is_file():
        return run.stderr.strip() or f"exit {run.returncode} and no file"
    return None


@pytest.fixture(scope="session")
def cases(tmp_path_factory) -> dict:
    folder = tmp_path_factory.mktemp("nets")
    paths = {name: folder / f"{name}.gds" for name in CASES}
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        errors = dict(zip(CASES, pool.map(draw_case, paths.values(), CASES.values())))
    failed = [f"{name}: {error}" for name, error in errors.items() if error]
    assert not failed, "draw_case failed on " + ", ".join(failed)
    return paths


def assert_pass(check: Check, line: str):
    assert (check.code, check.message) == (0, line)


def assert_fault(check: Check, line: str):
    assert (check.code, check.message) == (1, line)


def assert_error(check: Check, words: str):
    assert check.code == 2
    assert check.message.startswith("nets: error: ")
    assert words in check.message


# clean cells
@pytest.mark.parametrize("name", ["strap", "strap_m2", "strap_m4", "strap_child"])
def test_clean_strap_passes(cases, name):
    assert_pass(run_check(cases[name], "ML VSS"), STRAP_PASS)


@pytest.mark.parametrize("name, port", [("ring", "VSS"), ("ring_ntap", "VDD")])
def test_clean_ring_passes(cases, name, port):
    assert_pass(run_check(cases[name], port), f"nets: {port}, one net")


# opens
def test_shields_cut_in_the_middle_are_open(cases):
    assert_fault(run_check(cases["strap_cut_both"], "ML VSS"), "open: VSS is in 2 pieces")


# The crossbars close a loop through both shields, so one cut alone leaves VSS whole.
@pytest.mark.parametrize("name", ["strap_cut_low", "strap_cut_high"])
def test_one_cut_shield_still_joins_through_the_crossbars(cases, name):
    assert_pass(run_check(cases[name], "ML VSS"), STRAP_PASS)


@pytest.mark.parametrize("name", ["strap_no_via_left", "strap_no_via_right"])
def test_missing_crossbar_via_at_one_end_passes(cases, name):
    assert_pass(run_check(cases[name], "ML VSS"), STRAP_PASS)


@pytest.mark.parametrize("name", ["strap_cut_low_no_via_left", "strap_cut_low_no_via_right"])
def test_missing_crossbar_via_and_cut_shield_are_open(cases, name):
    assert_fault(run_check(cases[name], "ML VSS"), "open: VSS is in 2 pieces")


@pytest.mark.parametrize("name", ["strap_cut_both_no_via_left", "strap_cut_both_no_via_right"])
def test_pieces_are_counted(cases, name):
    assert_fault(run_check(cases[name], "ML VSS"), "open: VSS is in 3 pieces")


@pytest.mark.parametrize("name", ["ring_cut_metal", "ring_cut_activ"])
def test_ring_joins_through_activ_and_contacts(cases, name):
    assert_pass(run_check(cases[name], "VSS"), "nets: VSS, one net")


def test_ring_cut_in_metal_and_activ_is_open(cases):
    assert_fault(run_check(cases["ring_cut_both"], "VSS"), "open: VSS is in 2 pieces")


# shorts
@pytest.mark.parametrize("ports, line", [("ML VSS", "short: ML and VSS"), ("VSS ML", "short: VSS and ML")])
def test_stray_box_shorts_ml_to_vss(cases, ports, line):
    assert_fault(run_check(cases["strap_short"], ports), line)


def test_three_ports_on_one_net(cases):
    assert_fault(run_check(cases["strap_short_bl"], "ML VSS BL"), "short: ML, VSS and BL")


# labels
def test_port_without_label_fails(cases):
    assert_fault(run_check(cases["strap_no_vss"], "ML VSS"), "VSS has no label on metal")


def test_port_missing_from_the_ring_fails(cases):
    assert_fault(run_check(cases["ring"], "VSS VDD"), "VDD has no label on metal")


def test_label_of_no_port_fails(cases):
    assert_fault(run_check(cases["strap_stray_bl"], "ML VSS"), "label BL is not a port (ports ML VSS)")


def test_port_left_out_of_the_list_fails(cases):
    assert_fault(run_check(cases["strap"], "ML"), "label VSS is not a port (ports ML)")


def test_label_on_the_edge_of_its_metal_passes(cases):
    assert_pass(run_check(cases["strap_edge_label"], "ML VSS"), STRAP_PASS)


def test_label_1_nm_off_its_metal_fails(cases):
    check = run_check(cases["strap_edge_label_out"], "ML VSS")
    assert_fault(check, "label VSS on Metal3 at (5.000, -0.001) um sits on no metal")


# ports list
@pytest.mark.parametrize("ports", ["", "   ", None])
def test_empty_ports_list_fails(cases, ports):
    assert_error(run_check(cases["strap"], ports), "ports")


def test_port_named_twice_fails(cases):
    assert_error(run_check(cases["strap"], "ML VSS ML"), "ML named twice")


# transistors
@pytest.mark.parametrize("name", ["ring_gate_cross", "ring_gate_edge"])
def test_mos_is_refused(cases, name):
    assert_error(run_check(cases[name], "VSS"), "holds 1 MOS gate (GatPoly over Activ) and is left to signoff's LVS")


def test_poly_touching_activ_is_no_mos(cases):
    assert_pass(run_check(cases["ring_gate_touch"], "VSS"), "nets: VSS, one net")


# inputs
def test_missing_gds_fails(tmp_path):
    assert_error(run_check(tmp_path / "none.gds", "ML VSS"), "no GDS file at")


def test_no_gds_given_fails():
    assert_error(run_check("", "ML VSS"), "no GDS given")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    assert_error(run_check(garbled, "ML VSS"), "is not a GDS file")


def test_truncated_gds_fails(cases, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(cases["strap"].read_bytes()[:300])
    assert_error(run_check(truncated, "ML VSS"), "cannot read")


def test_cell_not_in_file_fails(cases):
    assert_error(run_check(cases["strap"], "ML VSS", cell="nokit_strap"), "cell nokit_strap is not in")


def test_empty_cell_name_fails(cases):
    assert_error(run_check(cases["strap"], "ML VSS", cell=""), "cell name is empty")


def test_two_top_cells_need_a_name(cases):
    assert_error(run_check(cases["strap_two_tops"], "ML VSS"), "2 top cells")
    assert_pass(run_check(cases["strap_two_tops"], "ML VSS", cell="nets_case"), STRAP_PASS)
