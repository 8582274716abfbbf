import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import refused_without_writing
from ebecell import cli
from ebecell.spice import write_spice
from ebecell.tcam import ReplicaWord, SegmentLink, TcamWord

# fixed sizes, so that the transistor counts below hold while the defaults are tuned
LINK_SIZES = dict(nf_precharge=2, nf_reset=2, nf_inverter_n=1, nf_inverter_p=4)


def subcircuits(text):
    """Ports and instances, as (cell, nets), of every subcircuit of a netlist."""
    cells = {}
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if line.startswith(".subckt"):
            ports, instances = words[2:], {}
            cells[words[1]] = (ports, instances)
        elif line.startswith("X"):
            instances[words[0]] = (words[-1], words[1:-1])
    return cells


def nets_of(cells, parent, instance):
    cell, nets = cells[parent][1][instance]
    return dict(zip(cells[cell][0], nets))


def transistors(cells, name, nets=None):
    """Every transistor below a subcircuit as (model, drain, gate, source, bulk) in the nets of that subcircuit."""
    ports, instances = cells[name]
    rename = dict(zip(ports, nets or ports))
    found = []
    for cell, inner in instances.values():
        outer = [rename.get(net, net) for net in inner]
        found += transistors(cells, cell, outer) if cell in cells else [(cell, *outer)]
    return found


def link_devices(**options):
    link = SegmentLink(**LINK_SIZES, **options).place()
    return link, transistors(subcircuits(write_spice(link)), link.name)


# segment link

def test_first_link_has_no_reset_path():
    first, first_devices = link_devices(first=True)
    other, other_devices = link_devices()
    assert "PREV" not in first.ports and other.ports[-1] == "PREV"
    assert len(first_devices) == 11 and len(other_devices) == 15
    assert not [device for device in first_devices if "PREV" in device or "FOOT" in device]


def test_reset_device_and_footer_are_in_series():
    _, devices = link_devices()
    reset = {device for device in devices if device[2] == "PREV"}
    footer = {device for device in devices if device[0] == "sg13_hv_nmos" and device[2] == "CH"}
    assert reset == {("sg13_hv_nmos", "ML", "PREV", "FOOT", "VSS")}
    assert footer == {("sg13_hv_nmos", "FOOT", "CH", "VSS", "VSS")}
    assert sum(device[1:4].count("FOOT") for device in devices) == 4


@pytest.mark.parametrize("first", [True, False])
def test_precharge_pulls_the_line_to_pre(first):
    _, devices = link_devices(first=first)
    precharge = {device for device in devices if device[0] == "sg13_hv_pmos" and device[2] == "CH"}
    assert precharge == {("sg13_hv_pmos", "ML", "CH", "PRE", "VDD")}


# word

def test_word_ports():
    columns = [f"{port}{bit}" for bit in range(16) for port in ("SH", "SL")]
    assert TcamWord().place().ports == columns + ["WLA", "WLB", "CH", "SE", "VREF", "MATCH", "VDD", "VSS"]
    assert ReplicaWord().place().ports == columns + ["WLA", "WLB", "CH", "SE", "VDD", "VSS"]


def test_word_netlist():
    cells = subcircuits(write_spice(TcamWord().place()))
    top = cells["tcam_word16"][1]
    cell_instances = [name for name, (cell, _) in top.items() if cell.startswith("tcam_word16_cell")]
    assert len(cell_instances) == 16
    for bit in range(16):
        assert nets_of(cells, "tcam_word16", f"XC{bit}")["ML"] == f"ML{bit // 4}"

    links = sorted(name for name in top if re.fullmatch(r"XL\d+", name))
    assert links == ["XL0", "XL1", "XL2", "XL3"]
    assert top["XL0"][0] == "tcam_word16_link0" and "PREV" not in cells["tcam_word16_link0"][0]
    for k in range(1, 4):
        nets = nets_of(cells, "tcam_word16", f"XL{k}")
        assert (nets["ML"], nets["PREV"]) == (f"ML{k}", f"OUT{k - 1}")

    amplifier = nets_of(cells, "tcam_word16", "XSA")
    assert amplifier["REF"] == nets_of(cells, "tcam_word16", "XREF")["REF"]
    assert amplifier["ML"] == "ML3"


def test_replica_times_the_last_segment():
    cells = subcircuits(write_spice(ReplicaWord().place()))
    top = cells["tcam_replica16"][1]
    assert "XSA" not in top and "XREF" not in top
    assert nets_of(cells, "tcam_replica16", "XT") == {"ML": "ML3", "SE": "SE", "VDD": "VDD", "VSS": "VSS"}


@pytest.mark.parametrize("bits, segment", [(128, 32), (16, 2)])
def test_largest_and_most_segmented_words_place(bits, segment):
    word = TcamWord(bits=bits, segment=segment)
    cells = subcircuits(write_spice(word.place()))
    top = cells[word.name][1]
    assert sum(cell.startswith(f"{word.name}_cell") for cell, _ in top.values()) == bits
    assert sum(bool(re.fullmatch(r"XL\d+", name)) for name in top) == bits // segment


# range errors, with a case just past each limit

@pytest.mark.parametrize("argv", [
    ["word", "--bits", "16", "--segment", "3"],
    ["word", "--bits", "4", "--segment", "4"],
    ["word", "--bits", "18", "--segment", "2"],
    ["word", "--bits", "129", "--segment", "1"],
    ["word", "--segment", "33"],
    ["word", "--bits", "1x"],
    ["word", "--bits"],
    ["word", "--name", "a-b"],
    ["word", "--kit", "nokit"],
    ["replica", "--bits", "18", "--segment", "2"],
    ["link", "--kit", "nokit"],
])
def test_bad_values_write_nothing(tmp_path, capsys, argv):
    refused_without_writing(cli.main, argv, tmp_path, capsys)


# command

def test_word_command_writes_three_views(tmp_path):
    assert cli.main(["word", "-o", str(tmp_path / "word")]) == 0
    folder = tmp_path / "word"
    assert sorted(path.name for path in folder.iterdir()) == ["tcam_word16.gds", "tcam_word16.lef", "tcam_word16.spice"]
    pins = re.findall(r"^  PIN (\S+)", (folder / "tcam_word16.lef").read_text(), re.M)
    assert sorted(pins) == sorted(TcamWord().ports)


def test_link_command_first(tmp_path):
    assert cli.main(["link", "--first", "-o", str(tmp_path / "link")]) == 0
    text = (tmp_path / "link" / "tcam_link.spice").read_text()
    assert ".subckt tcam_link ML OUT CH PRE VDD VSS\n" in text
    assert "PREV" not in (tmp_path / "link" / "tcam_link.lef").read_text()


def test_committed_word_decks_are_what_the_generator_writes(tmp_path):
    bench = Path(__file__).resolve().parent.parent / "benches"
    result = subprocess.run([sys.executable, str(bench / "word_decks.py"), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("word_delay.sp", "word_decision.sp", "word_energy.sp"):
        assert (tmp_path / name).read_text() == (bench / name).read_text(), name
