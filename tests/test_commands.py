# -----------------------------------------------------------------------------
# test_commands.py
# Command line: help, kit cells and folders
# -----------------------------------------------------------------------------
import argparse
import re
from pathlib import Path

import pytest

from wearout import cli, kit
from wearout.grids import Misses, Round
from wearout.liberty import read_cell
from wearout.library import GRID_DIR, shipped_grids
from wearout.card import load_card
from wearout.pool import Usage
from wearout.profile import load_profile
from wearout.provenance import claim, corner_record

ROOT = Path(__file__).resolve().parents[1]

NOKIT = "sky130_fd_sc_hd__nokit_1"
INVERTER = "sky130_fd_sc_hd__inv_1"


class IdlePool:
    """Stands in for the pool where nothing is simulated."""

    def __init__(self, root="build", workers=None, scheduler=None):
        self.workers = workers or 1

    def take_usage(self):
        return Usage(self.workers, wall_seconds=1.0)


# -- Help text -----------------------------------------------------------------

def actions_without_help(parser, where="wearout"):
    missing = []
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            helped = {choice.dest for choice in action._choices_actions if choice.help}
            for name, sub in action.choices.items():
                if name not in helped:
                    missing.append(f"{where} {name}")
                missing += actions_without_help(sub, f"{where} {name}")
        elif not action.help:
            missing.append(f"{where} {'/'.join(action.option_strings) or action.dest}")
    return missing


def test_every_option_has_help():
    assert actions_without_help(cli.parser()) == []


def test_a_missing_help_is_found():
    top = argparse.ArgumentParser(prog="wearout")
    commands = top.add_subparsers(dest="command")
    helped = commands.add_parser("helped", help="has help")
    helped.add_argument("cells", help="cells")
    helped.add_argument("--out", help="folder")
    bare = commands.add_parser("bare")
    bare.add_argument("cells")
    bare.add_argument("--out", help="folder")
    helped.add_argument("--workers", type=int)
    assert actions_without_help(top) == ["wearout helped --workers", "wearout bare", "wearout bare cells"]


# -- Cells of the kit ----------------------------------------------------------

@pytest.mark.parametrize("command", [["job"], ["library"], ["grids"], ["seeds"]], ids=lambda item: item[0])
@pytest.mark.parametrize("cells", [["nokit_1"], ["inv_1", NOKIT]], ids=["alone", "after a kit cell"])
def test_made_up_cell_stops_before_anything_runs(tmp_path, monkeypatch, capsys, command, cells):
    monkeypatch.chdir(tmp_path)
    for name in ("load_card", "characterise", "study_cells", "Pool"):
        monkeypatch.setattr(cli, name, lambda *args, **kwargs: pytest.fail("ran past the kit check"))
    assert cli.main(command + cells) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"wearout: the kit sky130A has no cell {NOKIT} (no .subckt in ")
    assert "signoff extract" not in error
    assert not (tmp_path / "build").exists()


def test_kit_cell_not_extracted_names_the_extraction(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "load_card", lambda *args, **kwargs: pytest.fail("ran past the extraction check"))
    assert cli.main(["job", "nor3_1"]) == 1
    assert capsys.readouterr().err == (
        "wearout: build/extracted/sky130_fd_sc_hd__nor3_1.spice not found; extract the cell first with "
        "signoff extract signoff/wearout_ci.toml sky130_fd_sc_hd__nor3_1\n")


def test_kit_cell_names_full_and_short():
    assert kit.kit_cell_names(["nor3_1", "sky130_fd_sc_hd__inv_1"]) == ["sky130_fd_sc_hd__nor3_1", INVERTER]
    with pytest.raises(kit.KitError, match=f"has no cell {NOKIT}, sky130_fd_sc_hd__nokit_2 "):
        kit.kit_cell_names(["nokit_1", "inv_1", "nokit_2"])


def kit_netlist(root, text):
    path = root / kit.KIT / "libs.ref" / kit.LIBRARY / "spice" / f"{kit.LIBRARY}.spice"
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    (None, "sky130_fd_sc_hd.spice not found, so the kit's cells are unknown"),
    ("* nothing\n.ends\n", "sky130_fd_sc_hd.spice holds no .subckt line"),
    ("\x00\x01garbled", "sky130_fd_sc_hd.spice holds no .subckt line"),
], ids=["missing", "no subckt", "garbled"])
def test_kit_netlist_missing_or_garbled(tmp_path, monkeypatch, text, message):
    kit_netlist(tmp_path, text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=re.escape(message)):
        kit.kit_cell_names(["inv_1"])


def test_kit_cells_read_from_subckt_lines(tmp_path, monkeypatch):
    kit_netlist(tmp_path, f".SUBCKT {INVERTER} A VGND VNB VPB VPWR Y\n.ends\n* .subckt {NOKIT} A Y\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.kit_cells() == {INVERTER}
    with pytest.raises(kit.KitError, match=f"has no cell {NOKIT}"):
        kit.kit_cell_names(["nokit_1"])


# -- Grid folder of the library ------------------------------------------------

def grid_text(grids, note="written for the test"):
    lines = [f"# {note}"]
    for (pin, related), grid in grids.items():
        lines += ["[[group]]", f'pin = "{pin}"', f'related_pin = "{related}"',
                  f"index_1 = {list(grid.slews)}", f"index_2 = {list(grid.loads)}"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def library_run(tmp_path, monkeypatch):
    """cli.library with characterisation and writing replaced: the grids read and each Liberty note."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    profile = tmp_path / "models" / "activity" / "default.toml"
    profile.parent.mkdir(parents=True)
    profile.write_text((ROOT / "models" / "activity" / "default.toml").read_text())
    card = ROOT / "models" / "ageing" / "sky130_default.toml"
    claim(tmp_path / "build" / kit.AGED.name, corner_record(kit.AGED, load_profile(profile), load_card(card), card,
                                                            kit.AGED.vdd))
    seen = {"grids": {}, "notes": []}

    def characterise(names, corners, pool, grids_of, netlist_of, lvf_job=None):
        for name in names:
            seen["grids"][name] = grids_of(read_cell(name))
        return None, {corner.name: [] for corner in corners}, 0

    def write_library(header, corner, cells, note, directory):
        seen["notes"].append(note[0])
        return Path(directory) / f"{corner.name}.lib"

    monkeypatch.setattr(cli, "characterise", characterise)
    monkeypatch.setattr(cli, "write_library", write_library)
    monkeypatch.setattr(cli, "Pool", IdlePool)
    return seen


def test_library_reads_the_given_grid_folder(tmp_path, library_run, capsys):
    shipped = shipped_grids(read_cell(INVERTER))
    finer = {key: type(grid)(grid.slews, tuple(sorted(grid.loads + (0.1,)))) for key, grid in shipped.items()}
    folder = tmp_path / "mine"
    folder.mkdir()
    (folder / f"{INVERTER}.toml").write_text(grid_text(finer))
    assert cli.main(["library", "inv_1", "--grids", str(folder), "--corners", kit.FRESH.name]) == 0
    assert library_run["grids"] == {INVERTER: finer}
    assert len(library_run["notes"]) == 1
    assert library_run["notes"][0].startswith(f"Generated by wearout library (wearout/writer.py) from the "
                                              f"{kit.FRESH.name} netlists on the grids of {folder}, run ")
    assert "shipped" not in capsys.readouterr().err


def test_library_grid_folder_missing_the_cell(tmp_path, library_run, capsys):
    folder = tmp_path / "mine"
    folder.mkdir()
    (folder / "sky130_fd_sc_hd__nand2_1.toml").write_text(grid_text(shipped_grids(read_cell("sky130_fd_sc_hd__nand2_1"))))
    assert cli.main(["library", "nand2_1", "inv_1", "--grids", str(folder)]) == 1
    assert capsys.readouterr().err == (f"wearout: {folder / INVERTER}.toml not found; run the grid study of "
                                       f"{INVERTER} (wearout grids)\n")


def test_library_default_grid_folder():
    arguments = cli.parser().parse_args(["library", "inv_1"])
    assert (arguments.grids, arguments.shipped_grids) == (GRID_DIR, False)


def test_library_grid_folder_and_shipped_grids_exclude_each_other(capsys):
    with pytest.raises(SystemExit):
        cli.parser().parse_args(["library", "inv_1", "--grids", "mine", "--shipped-grids"])
    assert "not allowed with argument" in capsys.readouterr().err


def test_shipped_grids_say_so(library_run, capsys):
    assert cli.main(["library", "inv_1", "--shipped-grids"]) == 0
    words = "the kit's shipped 7 by 7 index grids, which no grid study has held to the bound of 5% or 2 ps " \
            "between grid points"
    assert capsys.readouterr().err == f"wearout: --shipped-grids: inv_1 characterised on {words}\n"
    assert library_run["grids"] == {INVERTER: shipped_grids(read_cell(INVERTER))}
    assert len(library_run["notes"]) == 2
    assert all(f"netlists on {words}, run " in note for note in library_run["notes"])


# -- Grid study folder ---------------------------------------------------------

@pytest.fixture
def study_run(tmp_path, monkeypatch):
    """cli.grids with the study replaced by one round on the shipped grids."""
    monkeypatch.chdir(tmp_path)

    def study_cells(names, corners, netlist_of, pool):
        studies = []
        for name in names:
            cell = read_cell(name)
            grids = shipped_grids(cell)
            studies.append((cell, [Round(grids, {key: Misses(points=4) for key in grids})]))
        return studies

    monkeypatch.setattr(cli, "study_cells", study_cells)
    monkeypatch.setattr(cli, "Pool", IdlePool)
    return tmp_path


def test_grids_out_keeps_the_report_in_its_folder(study_run):
    folder = study_run / "user" / "grids"
    assert cli.main(["grids", "inv_1", "--out", str(folder)]) == 0
    assert sorted(path.name for path in folder.iterdir()) == ["grid_study.md", f"{INVERTER}.toml"]
    report = (folder / "grid_study.md").read_text()
    assert report.startswith("<!-- Generated by wearout grids (wearout/report.py). -->\n")
    assert not (study_run / "build" / "reports").exists()
    assert not (study_run / GRID_DIR).exists()


def test_grids_default_folder_reports_to_build(study_run):
    assert cli.main(["grids", "inv_1"]) == 0
    assert (study_run / GRID_DIR / f"{INVERTER}.toml").is_file()
    assert not (study_run / GRID_DIR / "grid_study.md").exists()
    report = (study_run / cli.GRID_STUDY).read_text()
    assert report.startswith("<!-- Generated by wearout grids (wearout/report.py); copied from build/reports/. -->")


def test_study_report_place(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.study_report(GRID_DIR) == (cli.GRID_STUDY, True)
    assert cli.study_report(tmp_path / GRID_DIR) == (cli.GRID_STUDY, True)
    assert cli.study_report(Path("models/grids_mine")) == (Path("models/grids_mine/grid_study.md"), False)
    assert cli.study_report(Path("models")) == (Path("models/grid_study.md"), False)
