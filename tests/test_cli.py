# -----------------------------------------------------------------------------
# test_cli.py
# Main job's profile and corner agreement
# -----------------------------------------------------------------------------
import hashlib
import re
from argparse import Namespace
from dataclasses import replace
from pathlib import Path

import pandas as pd
import pytest

from wearout import cli, kit
from wearout.calibrate import Calibration, CalibrationError, Geometry
from wearout.card import load_card
from wearout.cli import lvf_job, report_lvf, write_netlists
from wearout.inject import read_requests
from wearout.liberty import Cell, LibertyError, read_header
from wearout.library import LvfOutcome, library_name
from wearout.lvf import ClassResult, LvfError, Settings
from wearout.netlist import read_cell
from wearout.profile import load_profile
from wearout.provenance import ProvenanceError, claim, corner_record, liberty_header, read_record
from wearout.writer import WrittenCell, liberty_text
from test_library_report import HEADER, inverter

ROOT     = Path(__file__).resolve().parents[1]
DEFAULT  = ROOT / "models" / "activity" / "default.toml"
CARD     = ROOT / "models" / "ageing" / "sky130_default.toml"
INVERTER = ROOT / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__inv_1.spice"


PROFILES = ROOT / "tests" / "cases" / "profiles"


@pytest.mark.parametrize("profile, corner, library", [
    (DEFAULT, "tt_025C_1v80_10y", "wearout_hd__tt_025C_1v80_10y"),
    (PROFILES / "default_5y.toml", "tt_025C_1v80_5y", "wearout_hd__tt_025C_1v80_5y"),
    (PROFILES / "mine.toml", "tt_025C_1v80_10y_mine", "wearout_hd__tt_025C_1v80_10y_mine"),
    (PROFILES / "raised_supply.toml", "tt_025C_1v80_10y_raised", "wearout_hd__tt_025C_1v80_10y_raised"),
], ids=["default", "five years", "own name", "raised supply"])
def test_corner_follows_the_profile(profile, corner, library):
    aged = cli.profile_corner(load_profile(profile))
    assert (aged.name, library_name(aged)) == (corner, library)
    assert kit.corner(corner) == aged
    assert (aged.vdd, aged.temp, aged.process) == (kit.FRESH.vdd, kit.FRESH.temp, kit.FRESH.process)


def test_corner_lifetime_in_years():
    assert kit.corner("tt_025C_1v80_5y").lifetime_years == 5.0
    assert kit.corner("tt_025C_1v80_2p5y_mine").lifetime_years == 2.5
    assert kit.aged_corner(2.5 * kit.SECONDS_PER_YEAR, "mine").name == "tt_025C_1v80_2p5y_mine"
    assert kit.corner(kit.FRESH.name) == kit.FRESH


@pytest.mark.parametrize("name", ["tt_025C_1v80_y", "tt_025C_1v80_10y_", "tt_025C_1v80_10", "ss_100C_1v60_10y",
                                  "tt_025C_1v80_10y_my profile", ""])
def test_garbled_corner_names_fail(name):
    with pytest.raises(kit.KitError, match="is neither a base corner"):
        kit.corner(name)


@pytest.mark.parametrize("name, years", [("my profile", 10.0), ("mine", 0.0), ("mine", 1e-9)])
def test_profile_that_cannot_name_a_corner(name, years):
    with pytest.raises(kit.KitError, match="cannot name a corner"):
        kit.aged_corner(years * kit.SECONDS_PER_YEAR, name)


# -- Corner record -------------------------------------------------------------

def record_of(profile_path, card_path=CARD):
    profile = load_profile(profile_path)
    return corner_record(cli.profile_corner(profile), profile, load_card(card_path), card_path, kit.FRESH.vdd)


def test_record_names_profile_card_and_supply():
    record = record_of(PROFILES / "raised_supply.toml")
    assert record["corner"] == "tt_025C_1v80_10y_raised"
    assert (record["lifetime_years"], record["stress_supply_v"]) == (10.0, 1.98)
    assert record_of(DEFAULT)["stress_supply_v"] == kit.FRESH.vdd
    assert record["profile"]["sha256"] == hashlib.sha256((PROFILES / "raised_supply.toml").read_bytes()).hexdigest()
    assert record["card"]["sha256"] == hashlib.sha256(CARD.read_bytes()).hexdigest()
    assert (record["profile"]["name"], record["profile"]["seed"], record["card"]["name"]) == (
        "raised", 1, load_card(CARD).name)


def test_corner_folder_refuses_another_profile(tmp_path):
    folder = tmp_path / kit.AGED.name
    claim(folder, record_of(DEFAULT))
    claim(folder, record_of(DEFAULT))
    other = record_of(PROFILES / "default_named_raised.toml")
    assert other["corner"] == kit.AGED.name
    with pytest.raises(ProvenanceError, match="was aged under profile .*default.toml .* not .*default_named_raised"):
        claim(folder, other)
    assert read_record(folder) == record_of(DEFAULT)


def test_corner_folder_refuses_another_card(tmp_path):
    folder = tmp_path / kit.AGED.name
    claim(folder, record_of(DEFAULT))
    card = tmp_path / "card.toml"
    card.write_text(CARD.read_text() + "\n")
    with pytest.raises(ProvenanceError, match="was aged under card"):
        claim(folder, record_of(DEFAULT, card))


@pytest.mark.parametrize("text, message", [(None, "not found"), ("{", "Expecting"),
                                           ('{"corner": "x"}', "lifetime_years, stress_supply_v, profile, card "
                                                               "missing"),
                                           ], ids=["missing", "garbled", "short"])
def test_corner_record_missing_or_garbled(tmp_path, text, message):
    if text is not None:
        (tmp_path / "corner.json").write_text(text)
    with pytest.raises(ProvenanceError, match=message):
        read_record(tmp_path)


def test_written_liberty_names_its_provenance(tmp_path):
    record = record_of(PROFILES / "raised_supply.toml")
    note = cli.library_note(kit.corner(record["corner"]), record, "the grids of models/grids", "run 1", 20261220)
    path = tmp_path / "aged.lib"
    path.write_text(liberty_text(read_header(HEADER), kit.corner(record["corner"]), "wearout_test", [inverter(1.1)],
                                 note))
    header = liberty_header(path)
    assert header == note
    text = "\n".join(header)
    for part in ("profile raised: ", str(PROFILES / "raised_supply.toml"), record["profile"]["sha256"],
                 f"card {load_card(CARD).name}: ", record["card"]["sha256"], "lifetime 10 years",
                 "stress supply 1.98 V", "classifier seed 1", "LVF base seed 20261220", "commit "):
        assert part in text, part
    fresh = cli.library_note(kit.FRESH, None, "the grids of models/grids", "run 1", None)
    assert "fresh corner, no ageing" in fresh and not any("profile" in line for line in fresh)


def test_liberty_header_missing_or_open(tmp_path):
    path = tmp_path / "open.lib"
    path.write_text("/* Generated by wearout\nlibrary (x) {\n}\n")
    with pytest.raises(ProvenanceError, match="is not closed on its line"):
        liberty_header(path)
    path.write_text("library (x) {\n}\n")
    with pytest.raises(ProvenanceError, match="has no header comment"):
        liberty_header(path)
    with pytest.raises(ProvenanceError, match="cannot read"):
        liberty_header(tmp_path / "none.lib")
    with pytest.raises(LibertyError, match="would break the Liberty comment"):
        liberty_text(read_header(HEADER), kit.AGED, "wearout_test", [inverter(1.1)], ["closed */ early"])


# -- Aged netlists -------------------------------------------------------------

# inv_1 shifts per ageing state (dVth in V, mobility loss)
SHIFTS = pd.DataFrame([
    {"device": "X0", "dvth": 0.0085, "mobility_loss": 0.043, "bti_dvth": 0.0005, "bti_loss": 0.001,
     "hci_dvth": 0.0, "hci_loss": 0.0, "off_dvth": 0.0080, "off_loss": 0.042},
    {"device": "X1", "dvth": 0.0550, "mobility_loss": 0.028, "bti_dvth": 0.0540, "bti_loss": 0.020,
     "hci_dvth": 0.0, "hci_loss": 0.0, "off_dvth": 0.0010, "off_loss": 0.008},
])
CALIBRATIONS = {geometry: Calibration(geometry, (0.05, 0.2), ((1.0, 0.0), (0.0, 1.0)))
                for geometry in (Geometry("nfet", 0.65, 0.15), Geometry("pfet", 1.0, 0.15))}


@pytest.mark.parametrize("factor", [1.0, 1 - 1e-6], ids=["at the range", "just past it"])
def test_aged_netlist_against_the_given_range(tmp_path, monkeypatch, factor):
    monkeypatch.chdir(tmp_path)
    cell = read_cell(INVERTER)
    ranges = {"nfet": (0.031, 0.20), "pfet": (0.0550 * factor, 0.20)}
    arguments = (cell, SHIFTS, load_card(CARD), load_profile(DEFAULT), CALIBRATIONS, ranges)
    if factor < 1:
        with pytest.raises(CalibrationError, match="device X1: requested dVth 0.055 lies beyond"):
            write_netlists(*arguments)
        assert not (tmp_path / "build").exists()
    else:
        aged, _, _ = write_netlists(*arguments)
        assert aged == Path("build") / kit.AGED.name / f"{cell.name}.sp"
        assert read_requests(aged) == {"X0": (0.0085, 0.043), "X1": (0.055, 0.028)}


def test_aged_netlist_of_another_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cell = read_cell(INVERTER)
    corner = kit.corner("tt_025C_1v80_5y_mine")
    ranges = {"nfet": (0.031, 0.20), "pfet": (0.055, 0.20)}
    aged, _, _ = write_netlists(cell, SHIFTS, load_card(CARD), load_profile(PROFILES / "mine.toml"), CALIBRATIONS,
                                ranges, corner)
    assert aged == Path("build") / "tt_025C_1v80_5y_mine" / f"{cell.name}.sp"
    assert not (tmp_path / "build" / kit.AGED.name).exists()


# -- LVF job -------------------------------------------------------------------

RANGES = {"nfet": (0.031, 0.20), "pfet": (0.055, 0.20)}


def library_arguments(**change):
    values = {"lvf": ["inv_1"], "cells": ["inv_1", "nand2_1"], "card": CARD, "samples": 200, "lvf_seed": 1,
              "step": 3.0, "lvf_points": 4, "batch": 25, "out": Path("build/liberty")}
    return Namespace(**{**values, **change})


@pytest.fixture
def job_calibration(monkeypatch):
    """The job's calibration record, given here in place of the one under build/."""
    monkeypatch.setattr(cli, "load_calibrations", lambda path, card_name=None, vdd=None: (CALIBRATIONS, RANGES))


def test_lvf_job_settings(job_calibration):
    assert lvf_job(library_arguments(lvf=[]), [kit.AGED], "run 1") is None
    job = lvf_job(library_arguments(), [kit.FRESH, kit.AGED], "run 1")
    assert job.cells == ("sky130_fd_sc_hd__inv_1",)
    assert job.settings == Settings(samples=200, seed=1, step=3e-3, points=4, batch=25)
    assert (job.calibrations, job.ranges, job.directory, job.run, job.corner) == (
        CALIBRATIONS, RANGES, Path("build/liberty"), "run 1", kit.AGED.name)


def test_lvf_job_full_cell_name(job_calibration):
    job = lvf_job(library_arguments(lvf=["sky130_fd_sc_hd__inv_1"]), [kit.AGED], "run 1")
    assert job.cells == ("sky130_fd_sc_hd__inv_1",)


@pytest.mark.parametrize("step, refused", [(10.0, False), (10.001, True)])
def test_lvf_job_step_in_millivolts(job_calibration, step, refused):
    arguments = library_arguments(step=step)
    if refused:
        with pytest.raises(LvfError, match="must lie above 0 and at most 10 mV"):
            lvf_job(arguments, [kit.AGED], "run 1")
    else:
        assert lvf_job(arguments, [kit.AGED], "run 1").settings.step == pytest.approx(0.01, rel=1e-12)


def test_lvf_job_refusals(job_calibration):
    with pytest.raises(LvfError, match="--lvf needs exactly one aged corner among the corners, not none"):
        lvf_job(library_arguments(), [kit.FRESH], "run 1")
    with pytest.raises(LvfError, match="not tt_025C_1v80_10y, tt_025C_1v80_5y"):
        lvf_job(library_arguments(), [kit.AGED, kit.corner("tt_025C_1v80_5y")], "run 1")
    with pytest.raises(LvfError, match="--lvf names a21oi_1, which are not among the cells characterised"):
        lvf_job(library_arguments(lvf=["inv_1", "a21oi_1"]), [kit.AGED], "run 1")
    with pytest.raises(LvfError, match="49 samples lie outside 50 to 200"):
        lvf_job(library_arguments(samples=49), [kit.AGED], "run 1")


# -- LVF report ----------------------------------------------------------------

INVERTER_NAME = "sky130_fd_sc_hd__inv_1"
RECORD = Path("build/liberty/lvf/tt_025C_1v80_10y/sky130_fd_sc_hd__inv_1.json")
COST = {"sessions": 9, "cached": 0, "transients": 1152, "cpu_seconds": 56.7, "run_wall_seconds": 30.2,
        "run_workers": 2}


def written_cells():
    classes = [ClassResult(INVERTER_NAME, "cell_rise", 16, 0.5, 0.25, 1.02, "A->Y (no side pins) slew 0.01, load 0.001",
                           "A->Y (no side pins) slew 1.5, load 0.1", 200, 0.4, 1.01, "A->Y slew 0.75, load 0.05"),
               ClassResult(INVERTER_NAME, "fall_transition", 16, 1.5, 0.5, 1.1,
                           "A->Y (no side pins) slew 1.5, load 0.1", "A->Y (no side pins) slew 0.01, load 0.1", 200,
                           1.2, 0.98, "A->Y slew 1.5, load 0.05")]
    outcome = LvfOutcome(RECORD, classes, ("cell_rise",), COST)
    inverter = Cell(INVERTER_NAME, 3.7536, {}, (), (), ())
    nand = Cell("sky130_fd_sc_hd__nand2_1", 3.7536, {}, (), (), ())
    return [WrittenCell(inverter, {}, (), lvf=outcome), WrittenCell(nand, {}, ())]


def pending(directory, *rows):
    """signoff/pending under the working directory, which report_lvf reads."""
    path = directory / "signoff" / "pending"
    path.parent.mkdir(parents=True)
    path.write_text("# pending, for the tests\n" + "".join(row + "\n" for row in rows))
    return path


def test_report_lvf_prints_every_class(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    pending(tmp_path, "plan:other:row  a row of another kind", "lvf:inv_1/fall_transition  left out, see the record")
    report_lvf(written_cells())
    out = capsys.readouterr().out.splitlines()
    assert out[:2] == [
        "inv_1/cell_rise: written, linearity 0.500, agreement 0.250 of their bounds, median sigma ratio 1.0200; "
        "between the points 0.400 of its bound, median ratio 1.0100",
        "inv_1/fall_transition: left out, linearity 1.500, agreement 0.500 of their bounds, median sigma ratio 1.1000; "
        "between the points 1.200 of its bound, median ratio 0.9800",
    ]
    assert out[2].startswith(f"{INVERTER_NAME}: LVF in 9 sessions (0 from the cache), 1152 transients")
    assert out[2].endswith(f"wrote {RECORD}")
    assert len(out) == 3


@pytest.mark.parametrize("rows", [
    (),
    ("# lvf:inv_1/fall_transition  commented out",),
    ("lvf:inv_1/cell_fall  another class",),
], ids=["no row", "commented row", "other class"])
def test_report_lvf_needs_a_pending_row(tmp_path, monkeypatch, rows):
    monkeypatch.chdir(tmp_path)
    pending(tmp_path, *rows)
    message = ("lvf:inv_1/fall_transition  linearity 1.500 (A->Y (no side pins) slew 1.5, load 0.1), agreement 0.500 "
               "(A->Y (no side pins) slew 0.01, load 0.1), between the points 1.200 (A->Y slew 1.5, load 0.05) of "
               "their bounds, median Monte Carlo over sensitivity sigma 1.1000, median written over first-order "
               "sigma between the points 0.9800")
    with pytest.raises(LvfError, match=re.escape(message)) as refused:
        report_lvf(written_cells())
    assert "inv_1/cell_rise" not in str(refused.value)


def test_report_lvf_without_pending_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(LvfError, match="signoff/pending not found"):
        report_lvf(written_cells())


def test_report_lvf_reads_the_pending_constant(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    listed = tmp_path / "elsewhere" / "pending"
    listed.parent.mkdir()
    listed.write_text("lvf:inv_1/fall_transition  left out, see the record\n")
    monkeypatch.setattr(cli, "PENDING", listed)
    report_lvf(written_cells())
