# -----------------------------------------------------------------------------
# test_cli.py
# Main job's profile and corner agreement
# -----------------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

import pandas as pd
import pytest

from wearout import kit
from wearout.calibrate import Calibration, CalibrationError, Geometry
from wearout.card import load_card
from wearout.cli import check_lifetime, write_netlists
from wearout.inject import read_requests
from wearout.netlist import read_cell
from wearout.profile import ProfileError, load_profile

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
