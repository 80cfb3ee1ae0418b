# -----------------------------------------------------------------------------
# test_cli.py
# Main job's profile and corner agreement
# -----------------------------------------------------------------------------
import re
from argparse import Namespace
from dataclasses import replace
from pathlib import Path

import pandas as pd
import pytest

from wearout import cli, kit
from wearout.calibrate import Calibration, CalibrationError, Geometry
from wearout.card import load_card
from wearout.cli import check_lifetime, lvf_job, report_lvf, write_netlists
from wearout.inject import read_requests
from wearout.liberty import Cell
from wearout.library import LvfOutcome
from wearout.lvf import ClassResult, LvfError, Settings
from wearout.netlist import read_cell
from wearout.profile import ProfileError, load_profile
from wearout.writer import WrittenCell

ROOT     = Path(__file__).resolve().parents[1]
DEFAULT  = ROOT / "models" / "activity" / "default.toml"
CARD     = ROOT / "models" / "ageing" / "sky130_default.toml"
INVERTER = ROOT / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__inv_1.spice"


def test_lifetime_at_and_past_the_limit():
    profile = load_profile(DEFAULT)
    check_lifetime(profile, kit.AGED)
    check_lifetime(replace(profile, lifetime_s=profile.lifetime_s + 1.0), kit.AGED)
    for offset in (1.001, -1.001):
        with pytest.raises(ProfileError, match="is aged 10 years"):
            check_lifetime(replace(profile, lifetime_s=profile.lifetime_s + offset), kit.AGED)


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
    assert (job.calibrations, job.ranges, job.directory, job.run) == (CALIBRATIONS, RANGES, Path("build/liberty"),
                                                                     "run 1")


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
    with pytest.raises(LvfError, match="--lvf needs an aged corner among --corners"):
        lvf_job(library_arguments(), [kit.FRESH], "run 1")
    with pytest.raises(LvfError, match="--lvf names a21oi_1, which are not among the cells characterised"):
        lvf_job(library_arguments(lvf=["inv_1", "a21oi_1"]), [kit.AGED], "run 1")
    with pytest.raises(LvfError, match="49 samples lie outside 50 to 200"):
        lvf_job(library_arguments(samples=49), [kit.AGED], "run 1")


# -- LVF report ----------------------------------------------------------------

INVERTER_NAME = "sky130_fd_sc_hd__inv_1"
RECORD = Path("build/liberty/lvf/sky130_fd_sc_hd__inv_1.json")
COST = {"sessions": 9, "cached": 0, "transients": 1152, "cpu_seconds": 56.7, "run_wall_seconds": 30.2,
        "run_workers": 2}


def written_cells():
    classes = [ClassResult(INVERTER_NAME, "cell_rise", 16, 0.5, 0.25, 1.02, "A->Y (no side pins) slew 0.01, load 0.001",
                           "A->Y (no side pins) slew 1.5, load 0.1"),
               ClassResult(INVERTER_NAME, "fall_transition", 16, 1.5, 0.5, 1.1,
                           "A->Y (no side pins) slew 1.5, load 0.1", "A->Y (no side pins) slew 0.01, load 0.1")]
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
        "inv_1/cell_rise: written, linearity 0.500, agreement 0.250 of their bounds, median sigma ratio 1.0200",
        "inv_1/fall_transition: left out, linearity 1.500, agreement 0.500 of their bounds, median sigma ratio 1.1000",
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
               "(A->Y (no side pins) slew 0.01, load 0.1) of their bounds, median Monte Carlo over sensitivity "
               "sigma 1.1000")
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
