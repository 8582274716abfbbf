import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cell_truth.sp"
HAND = ROOT / "tests" / "cases" / "tcam_cell_hand.spice"
FIGURES = ("wrong", "co_match_v", "co_mismatch_v", "co_x_v", "ml_margin_v")

spec = importlib.util.spec_from_file_location("run_deck", ROOT / "benches" / "run_deck.py")
run_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_deck)


def test_hand_cell_gives_no_wrong_result(tmp_path):
    values = run_deck.run(DECK, "tt", wanted=FIGURES, scratch=tmp_path)

    assert values["wrong"] == 0
    assert values["ml_margin_v"] > 1.0
    assert values["co_mismatch_v"] > 1.5
    assert abs(values["co_match_v"]) < 0.1
    assert abs(values["co_x_v"]) < 0.1


def test_missing_hold_stack_gives_wrong_results(tmp_path):
    text, removed = re.subn(r"(?im)^XH[12]\s.*\n", "", HAND.read_text())
    assert removed == 2
    netlist = tmp_path / "tcam_cell_no_hold.spice"
    netlist.write_text(text)

    values = run_deck.run(DECK, "tt", netlist=netlist, wanted=FIGURES, scratch=tmp_path)

    assert values["wrong"] > 0
    assert values["ml_margin_v"] < 0
    assert values["co_x_v"] > 1.0


GARBLES = {
    "cut_in_half": lambda text: text[: len(text) // 2],
    "port_missing": lambda text: text.replace("ml vdd 0 tcam_cell", "ml vdd tcam_cell"),
    "device_misspelt": lambda text: text.replace("sg13_hv_pmos", "sg13_hv_pmso"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_deck_fails(tmp_path, garble):
    original = DECK.read_text()
    text = GARBLES[garble](original)
    assert text != original
    deck = tmp_path / "garbled.sp"
    deck.write_text(text)

    with pytest.raises(run_deck.DeckError, match="ngspice failed"):
        run_deck.run(deck, "tt", netlist=HAND, wanted=FIGURES, scratch=tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(run_deck.DeckError, match="ngspice is not on PATH"):
        run_deck.run(DECK, "tt", scratch=tmp_path)


def test_missing_figure_fails():
    with pytest.raises(run_deck.DeckError, match="missing figures: co_x_v"):
        run_deck.figures("wrong = 0.000000e+00\n", wanted=("wrong", "co_x_v"))


@pytest.mark.parametrize("line", ["co_x_v = failed", "ml_margin_v = nan"])
def test_unparsable_figure_fails(line):
    with pytest.raises(run_deck.DeckError):
        run_deck.figures(f"wrong = 0\n{line}\n")
