# -----------------------------------------------------------------------------
# test_job.py
# Main job under a raised-supply profile
# -----------------------------------------------------------------------------
import json
import re
import shutil
from pathlib import Path

import pytest

from wearout import cli, kit
from wearout.inject import read_requests
from wearout.provenance import read_record

ROOT    = Path(__file__).resolve().parents[1]
RAISED  = ROOT / "tests" / "cases" / "profiles" / "raised_supply.toml"
DEFAULT = ROOT / "models" / "activity" / "default.toml"
CARD    = ROOT / "models" / "ageing" / "sky130_default.toml"
CELL    = "sky130_fd_sc_hd__a21oi_1"

# The card's own pfet range at 1.8 V, which refused the 1.98 V request of X1 before
CARD_PFET_RANGE = 0.037


def project(folder):
    """A project folder holding the extracted a21oi_1, the card and both profiles."""
    extracted = folder / "build" / "extracted"
    extracted.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "fixtures" / "extracted" / f"{CELL}.spice", extracted)
    return folder


def test_raised_supply_through_the_job(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(project(tmp_path))
    assert cli.main(["job", "a21oi_1", "--profile", str(RAISED), "--card", str(CARD), "--workers", "2"]) == 0
    out = capsys.readouterr().out
    corner = "tt_025C_1v80_10y_raised"
    aged = tmp_path / "build" / corner / f"{CELL}.sp"
    assert aged.is_file() and (tmp_path / "build" / kit.FRESH.name / f"{CELL}.sp").is_file()
    assert not (tmp_path / "build" / kit.AGED.name).exists()

    # the 1.98 V stress asks for more than the card's 1.8 V range, and the DC check holds it
    requests = read_requests(aged)
    assert max(dvth for dvth, _ in requests.values()) > CARD_PFET_RANGE
    line = next(line for line in out.splitlines() if line.startswith("a21oi_1: aged netlist written"))
    ratios = [float(ratio) for ratio in re.findall(r"([0-9.]+) of its bound in", line)]
    assert len(ratios) == 2 and all(0 < ratio <= 1 for ratio in ratios)

    # the calibration covers the largest drawn reach of the job
    record = json.loads((tmp_path / "build" / corner / "calibration.json").read_text())
    assert record["ranges"]["pfet"][0] > max(dvth for dvth, _ in requests.values())
    provenance = read_record(tmp_path / "build" / corner)
    assert (provenance["stress_supply_v"], provenance["profile"]["name"]) == (1.98, "raised")
    assert (tmp_path / "build" / "reports" / corner / "ageing_a21oi_1.md").is_file()


def test_job_refuses_a_folder_of_another_profile(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(project(tmp_path))
    folder = tmp_path / "build" / kit.AGED.name
    folder.mkdir(parents=True)
    renamed = tmp_path / "default.toml"
    renamed.write_text(RAISED.read_text().replace('name            = "raised"', 'name            = "default"'))
    cli.claim(folder, cli.corner_record(kit.AGED, cli.load_profile(DEFAULT), cli.load_card(CARD), CARD,
                                        kit.AGED.vdd))
    assert cli.main(["job", "a21oi_1", "--profile", str(renamed), "--card", str(CARD)]) == 1
    assert "was aged under profile" in capsys.readouterr().err
    assert sorted(path.name for path in folder.iterdir()) == ["corner.json"]
