# -----------------------------------------------------------------------------
# test_mapping.py
# Yosys mapping onto written and test libraries
# -----------------------------------------------------------------------------
import os
import re
from pathlib import Path

import pytest

from wearout import kit
from wearout.cli import main
from wearout.liberty import cell_group, shipped_liberty
from wearout.mapping import MappingError, MappingResult, check_mapping, library_cells, map_design, top_cells

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "mapping.v"
CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "liberty"
THREE_CELLS = LIBERTY / "inv_nand2_buf.lib"
BUFFER_ONLY = LIBERTY / "buf_only.lib"
FLOP = CASES / "verilog" / "flop.v"

INVERTER = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
BUFFER = "sky130_fd_sc_hd__buf_1"


def shipped_cut(path, shorts):
    """The shipped Liberty's header and a few of its cell groups, written outside the repository."""
    text = shipped_liberty().read_text()
    header = text[:re.search(r"^\s*cell\s*\(", text, re.M).start()]
    path.write_text(header + "\n".join(cell_group(kit.cell_name(short)) for short in shorts) + "\n}\n")
    return path


# -- Libraries that map --------------------------------------------------------

def test_three_cell_library_maps(tmp_path):
    result = map_design(THREE_CELLS, DESIGN, "mapping_small", tmp_path)
    assert result.library_cells == {INVERTER, NAND, BUFFER}
    counts = check_mapping(result, result.library_cells)
    assert set(counts) <= {INVERTER, NAND, BUFFER}
    assert 20 <= sum(counts.values()) <= 60
    assert {path.name for path in tmp_path.iterdir()} == {"mapping.ys", "mapping.log", "mapping.json"}


def test_rewritten_library_is_read_again(tmp_path):
    liberty = tmp_path / "rewritten.lib"
    liberty.write_text(THREE_CELLS.read_text())
    before = map_design(liberty, DESIGN, "mapping_small", tmp_path / "before")
    stamp = liberty.stat()

    # same size and time, nand2_1 turned into an and
    liberty.write_text(THREE_CELLS.read_text().replace('"(!(A&B))"', '"( (A&B))"'))
    assert liberty.stat().st_size == stamp.st_size
    os.utime(liberty, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    after = map_design(liberty, DESIGN, "mapping_small", tmp_path / "after")
    assert check_mapping(after, after.library_cells) != check_mapping(before, before.library_cells)


def test_written_cells_of_the_kit(tmp_path):
    liberty = shipped_cut(tmp_path / "five.lib", ("inv_1", "a21oi_1", "nand3b_4", "nand2_1", "buf_1"))
    result = map_design(liberty, DESIGN, "mapping_small", tmp_path / "five")
    assert set(check_mapping(result, result.library_cells)) <= result.library_cells


def test_job_cells_alone_stop_abc(tmp_path):
    liberty = shipped_cut(tmp_path / "three.lib", ("inv_1", "a21oi_1", "nand3b_4"))
    result = map_design(liberty, DESIGN, "mapping_small", tmp_path / "three")
    with pytest.raises(MappingError, match="three.lib: mapping failed.*ABC failed with status"):
        check_mapping(result, result.library_cells)


# -- Libraries and designs that fail -------------------------------------------

def test_buffer_only_library_fails(tmp_path):
    result = map_design(BUFFER_ONLY, DESIGN, "mapping_small", tmp_path)
    with pytest.raises(MappingError, match=r"buf_only.lib: mapping failed.*only 1 cell classes cannot be used"):
        check_mapping(result, result.library_cells)


def test_flip_flop_left_unmapped(tmp_path):
    result = map_design(THREE_CELLS, FLOP, "flop_small", tmp_path)
    assert result.cells[INVERTER] == 1
    with pytest.raises(MappingError, match=r"inv_nand2_buf.lib: .*not in the library: \$_DFF_P_ \(1\)"):
        check_mapping(result, result.library_cells)


def test_garbled_library_fails(tmp_path):
    result = map_design(LIBERTY / "garbled.lib", DESIGN, "mapping_small", tmp_path)
    with pytest.raises(MappingError, match="garbled.lib: mapping failed.*ABC failed with status"):
        check_mapping(result, result.library_cells)


@pytest.mark.parametrize("liberty, design, message", [
    (LIBERTY / "nokit.lib", DESIGN, "Liberty .*nokit.lib not found"),
    (LIBERTY / "no_cell.lib", DESIGN, "no_cell.lib holds no cell group"),
    (THREE_CELLS, CASES / "verilog" / "nokit.v", "design .*nokit.v not found"),
])
def test_missing_inputs_raise(tmp_path, liberty, design, message):
    with pytest.raises(MappingError, match=message):
        map_design(liberty, design, "mapping_small", tmp_path)


def test_missing_yosys_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys not found on PATH"):
        map_design(THREE_CELLS, DESIGN, "mapping_small", tmp_path)


def test_unknown_top_fails(tmp_path):
    result = map_design(THREE_CELLS, DESIGN, "nokit_top", tmp_path)
    with pytest.raises(MappingError, match="ERROR: .*nokit_top"):
        check_mapping(result, result.library_cells)


# -- Netlist reading -----------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ('{"modules": {"mapping_small": {"cells": {"u1": {"type": "sky', "cannot be read"),
    ('{"modules": {}}', "no readable module mapping_small"),
    ('{"modules": {"mapping_small": {"cells": {"u1": {}}}}}', "no readable module mapping_small"),
])
def test_unreadable_netlist_raises(tmp_path, text, message):
    netlist = tmp_path / "mapping.json"
    netlist.write_text(text)
    with pytest.raises(MappingError, match=message):
        top_cells(netlist, "mapping_small")
    with pytest.raises(MappingError, match="wrote no netlist"):
        top_cells(tmp_path / "nokit.json", "mapping_small")


# -- Check on hand-written counts ----------------------------------------------

def hand_result(cells, returncode=0, problems=()):
    return MappingResult(Path("nokit.lib"), "mapping_small", cells, frozenset(), returncode, problems)


LIBRARY = {INVERTER, NAND, BUFFER}


def test_check_passes_library_cells():
    counts = {INVERTER: 3, NAND: 5}
    assert check_mapping(hand_result(counts), LIBRARY) == counts


def test_check_names_foreign_cells():
    with pytest.raises(MappingError, match=r"nokit.lib: .*not in the library: \$_AND_ \(2\), \$_XOR_ \(1\)$"):
        check_mapping(hand_result({INVERTER: 3, "$_XOR_": 1, "$_AND_": 2}), LIBRARY)


@pytest.mark.parametrize("cells", [{}, {INVERTER: 0}])
def test_check_refuses_empty_netlist(cells):
    with pytest.raises(MappingError, match="nokit.lib: mapped mapping_small holds no cell"):
        check_mapping(hand_result(cells), LIBRARY)


def test_check_refuses_failed_runs():
    with pytest.raises(MappingError, match="exit status 0: ERROR: ABC failed with status B"):
        check_mapping(hand_result({INVERTER: 3}, 0, ("ERROR: ABC failed with status B",)), LIBRARY)
    with pytest.raises(MappingError, match="exit status 1: no error line"):
        check_mapping(hand_result({INVERTER: 3}, 1), LIBRARY)
    with pytest.raises(MappingError, match="no library cells"):
        check_mapping(hand_result({INVERTER: 3}), set())


# -- Command line --------------------------------------------------------------

def test_map_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["map", str(THREE_CELLS), "--design", str(DESIGN)]) == 0
    assert re.fullmatch(r"inv_nand2_buf: \d+ cells, \d+ sky130_fd_sc_hd__inv_1, \d+ sky130_fd_sc_hd__nand2_1\n",
                        capsys.readouterr().out)
    assert main(["map", str(THREE_CELLS), str(BUFFER_ONLY), "--design", str(DESIGN)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("inv_nand2_buf: ") and lines[1].startswith("buf_only: failed, ")
    assert (tmp_path / "build" / "mapping" / "buf_only" / "mapping.log").is_file()


def test_map_command_refuses_shared_stems(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["map", str(THREE_CELLS), str(tmp_path / "inv_nand2_buf.lib"), "--design", str(DESIGN)]) == 1
    assert "share the file stem inv_nand2_buf" in capsys.readouterr().err
