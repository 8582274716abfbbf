import re

import pytest

from ebecell import TcamCell, TcamTile
from ebecell.lef import write_lef
from ebecell.spice import write_spice
from ebecell.tcam.tile import joined
from ebecell.views import write_views


@pytest.mark.parametrize("field, low, high", [("rows", 1, 16), ("cols", 1, 16)])
def test_each_range_is_checked_on_both_sides(field, low, high):
    TcamTile(**{field: low})
    TcamTile(**{field: high})
    for value in (low - 1, high + 1):
        with pytest.raises(ValueError, match=rf"^{field} = "):
            TcamTile(**{field: value})


def test_unknown_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        TcamTile(kit="nokit")


@pytest.mark.parametrize("field, value", [("wn", 0.295), ("ms_w", 0.295), ("ms_w", 0.61)])
def test_cell_sizes_are_checked_too(field, value):
    with pytest.raises(ValueError, match=rf"^{field} = "):
        TcamTile(**{field: value})


def test_ms_width_reaches_the_cell():
    tile = TcamTile(ms_w=0.5)
    assert tile.cell.ms_w == 0.5
    assert "XMS ML CO MG VSS sg13_hv_nmos w=0.5u" in write_spice(tile.place())


def test_netlist_places_the_cell_once_per_bit():
    text = write_spice(TcamTile(rows=2, cols=3).place())
    assert text.count(".subckt tcam_tile2x3_cell ") == 1
    assert re.findall(r"^X1_2 (.*) tcam_tile2x3_cell$", text, re.M) == ["SH2 SL2 WLA1 WLB1 ML1 MG1 VDD VSS"]
    assert len(re.findall(r"^X\d+_\d+ ", text, re.M)) == 6


def test_pins_run_the_whole_tile():
    tile = TcamTile(rows=3, cols=2).place()
    x0, y0, x1, y1 = tile.boundary
    sh = [pin.box for pin in tile.pins if pin.name == "SH1"]
    assert len(sh) == 1 and (sh[0][1], sh[0][3]) == (y0, y1)
    for name in ("WLA2", "ML2", "MG2"):
        row = [pin.box for pin in tile.pins if pin.name == name]
        assert len(row) == 1 and (row[0][0], row[0][2]) == (x0, x1)
    assert len([pin for pin in tile.pins if pin.name == "VSS"]) == 4


def test_ports_go_by_column_then_by_row():
    assert TcamTile().place().ports == ["SH0", "SL0", "SH1", "SL1", "WLA0", "WLB0", "ML0", "MG0",
                                        "WLA1", "WLB1", "ML1", "MG1", "VDD", "VSS"]


def test_lef_lists_every_port_once():
    tile = TcamTile().place()
    text = write_lef(tile)
    assert sorted(re.findall(r"^  PIN (\S+)", text, re.M)) == sorted(tile.ports)


@pytest.mark.parametrize("boxes", [
    [(0, 0, 1, 2), (0, 2, 1, 4), (0, 4, 1, 5)],
    [(0, 4, 1, 5), (0, 2, 1, 4), (0, 0, 1, 2)],
])
def test_abutting_pieces_join_in_either_order(boxes):
    assert joined(boxes) == [(0, 0, 1, 5)]


def test_pieces_of_other_widths_stay_apart():
    assert joined([(0, 0, 1, 2), (0, 2, 2, 4)]) == [(0, 0, 1, 2), (0, 2, 2, 4)]
    assert joined([(0, 0, 1, 2), (0, 3, 1, 4)]) == [(0, 0, 1, 2), (0, 3, 1, 4)]


def spice_cells(text):
    """Body of each subcircuit of a netlist, by name."""
    return {match[0]: match[1] for match in re.findall(r"^\.subckt (\S+)(.*?)^\.ends", text, re.M | re.S)}


def gds_cells(path):
    """Records of each GDS structure, by name, without the dates of its BGNSTR."""
    data, cells, at, name = path.read_bytes(), {}, 0, None
    while at < len(data):
        size, kind = int.from_bytes(data[at:at + 2], "big"), data[at + 2:at + 4]
        assert size >= 4, f"garbled GDS record at byte {at} of {path}"
        record = data[at:at + size]
        if kind == b"\x06\x06":
            name = record[4:].rstrip(b"\x00").decode()
            cells[name] = b""
        elif kind == b"\x07\x00":
            name = None
        elif name is not None:
            cells[name] += record
        at += size
    # KLayout's store of PCell parameters, which no layout places
    cells.pop("$$$CONTEXT_INFO$$$", None)
    return cells


def same_name_other_content(ours, theirs):
    return sorted(name for name in ours.keys() & theirs.keys() if ours[name] != theirs[name])


def test_a_tile_of_other_sizes_shares_no_cell_name_with_the_default_cell(tmp_path):
    default, wide = tmp_path / "tcam_cell", tmp_path / "wide"
    write_views(TcamCell().place(), default)
    write_views(TcamTile(l=0.5, wn=0.6, wp=0.4, name="tcam_tile2x2_wide").place(), wide)
    assert same_name_other_content(spice_cells((wide / "tcam_tile2x2_wide.spice").read_text()),
                                   spice_cells((default / "tcam_cell.spice").read_text())) == []
    assert same_name_other_content(gds_cells(wide / "tcam_tile2x2_wide.gds"), gds_cells(default / "tcam_cell.gds")) == []


def test_each_tile_names_its_own_cell():
    text = write_spice(TcamTile(name="tcam_tile2x2_wide", wn=0.6).place())
    assert list(spice_cells(text)) == ["tcam_tile2x2_wide_cell", "tcam_tile2x2_wide"]
    assert re.findall(r"^X0_0 .* (\S+)$", text, re.M) == ["tcam_tile2x2_wide_cell"]


@pytest.mark.parametrize("ours, theirs, found", [
    ({"a": b"1", "b": b"2"}, {"a": b"1", "b": b"3"}, ["b"]),
    ({"a": b"1", "b": b"3"}, {"a": b"1", "b": b"2"}, ["b"]),
    ({"a": b"1"}, {"b": b"1"}, []),
])
def test_a_shared_name_is_found_in_either_order(ours, theirs, found):
    assert same_name_other_content(ours, theirs) == found


def test_a_garbled_gds_is_refused(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58\x00\x00\x00\x00")
    with pytest.raises(AssertionError, match="garbled GDS record"):
        gds_cells(path)
