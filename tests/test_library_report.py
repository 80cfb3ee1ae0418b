# -----------------------------------------------------------------------------
# test_library_report.py
# Fresh-to-aged changes and the library report
# -----------------------------------------------------------------------------
import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from wearout import kit
from wearout.liberty import Cell, CellPin, read_header
from wearout.library import library_name
from wearout.report import ReportError, _lvf_benches, _seed_entries, aging_changes, library_report, lvf_cost_section
from wearout.writer import WrittenCell, WrittenGroup, liberty_text

HEADER = Path(__file__).resolve().parent / "cases" / "liberty" / "header_20_80.lib"
RAILS = {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}
PG_PINS = (("VGND", {"pg_type": "primary_ground", "voltage_name": "VGND"}),
           ("VPWR", {"pg_type": "primary_power", "voltage_name": "VPWR"}))
SLEWS = (0.01, 0.1)
LOADS = (0.001, 0.01)

# fresh delays in ns; the first entry lies within 10 ps of zero
FRESH = np.array([[0.005, 0.040], [0.100, 0.200]])


def inverter(scale, conditioned=None):
    cell = Cell("nokit_inv_1", 3.75, {}, PG_PINS, (CellPin("A", "input", None, RAILS),
                                                  CellPin("Y", "output", "(!A)", RAILS)), ())
    tables = {kind: FRESH * scale for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    groups = [WrittenGroup("Y", "A", "negative_unate", "combinational", None, SLEWS, LOADS, tables)]
    if conditioned is not None:
        groups.append(replace(groups[0], when="A", tables={kind: FRESH * conditioned for kind in tables}))
    return WrittenCell(cell, {"A": (0.002, 0.002)}, tuple(groups))


def write(folder, corner, cell):
    path = Path(folder) / f"{library_name(corner)}.lib"
    path.write_text(liberty_text(read_header(HEADER), corner, library_name(corner), [cell], "test library"))
    return path


def test_changes_by_hand(tmp_path):
    fresh = write(tmp_path, kit.FRESH, inverter(1.0))
    aged = write(tmp_path, kit.AGED, inverter(1.10, conditioned=3.0))
    changes = aging_changes(fresh, aged)
    rise = changes[("nokit_inv_1", "cell_rise")]

    # 10% on every entry: 0.5, 4, 10 and 20 ps; the 5 ps entry has no percentage
    assert rise["ps"] == pytest.approx([0.5, 4.0, 10.0, 20.0])
    assert rise["pct"] == pytest.approx([10.0, 10.0, 10.0])


def test_percent_floor_just_past(tmp_path):
    # 10.1 ps keeps its percentage, 9.9 ps does not
    fresh_cell = inverter(1.0)
    edge = {kind: np.array([[0.0101, 0.0099], [0.100, 0.200]]) for kind in fresh_cell.groups[0].tables}
    fresh = write(tmp_path, kit.FRESH, replace(fresh_cell, groups=(replace(fresh_cell.groups[0], tables=edge),)))
    doubled = {kind: 2 * value for kind, value in edge.items()}
    aged = write(tmp_path, kit.AGED, replace(fresh_cell, groups=(replace(fresh_cell.groups[0], tables=doubled),)))
    assert len(aging_changes(fresh, aged)[("nokit_inv_1", "cell_fall")]["pct"]) == 3


def test_corners_that_differ_are_refused(tmp_path):
    fresh = write(tmp_path, kit.FRESH, inverter(1.0))
    other = replace(inverter(1.0), cell=replace(inverter(1.0).cell, name="nokit_inv_2"))
    aged = write(tmp_path, kit.AGED, other)
    with pytest.raises(ReportError, match="differ in their cells or arcs"):
        aging_changes(fresh, aged)


def test_missing_or_short_liberty_refused(tmp_path):
    fresh = write(tmp_path, kit.FRESH, inverter(1.0))
    with pytest.raises(ReportError, match="Liberty .*nokit.lib not found"):
        aging_changes(fresh, tmp_path / "nokit.lib")

    # a default group without its fall_transition table
    aged = write(tmp_path, kit.AGED, inverter(1.1))
    text = aged.read_text()
    start = text.index("fall_transition (")
    aged.write_text(text[:start] + text[text.index("}", start) + 1:])
    with pytest.raises(ReportError, match="nokit_inv_1 A to Y .negative_unate. has no fall_transition table"):
        aging_changes(fresh, aged)


def test_default_group_twice_refused(tmp_path):
    fresh = write(tmp_path, kit.FRESH, inverter(1.0))
    cell = inverter(1.1)
    aged = write(tmp_path, kit.AGED, replace(cell, groups=cell.groups * 2))
    with pytest.raises(ReportError, match="nokit_inv_1 A to Y .negative_unate. has more than one default cell_rise"):
        aging_changes(fresh, aged)


def test_report_needs_the_signoff_figure(tmp_path):
    write(tmp_path, kit.FRESH, inverter(1.0))
    write(tmp_path, kit.AGED, inverter(1.1))
    summary = {"run": "test", "corners": [kit.FRESH.name, kit.AGED.name], "transients": 8, "workers": 2,
               "decks": 2, "cached": 0,
               "cpu_seconds": 10.0, "wall_seconds": 10.0,
               "cells": {"nokit_inv_1": {"groups": 1, "conditioned": 0, "states": 1, "grids": {"A to Y": [2, 2]}}}}
    signoff = tmp_path / "signoff"
    with pytest.raises(ReportError, match="not found"):
        library_report(summary, tmp_path, signoff, "test")
    signoff.mkdir()
    (signoff / "report.json").write_text(json.dumps({"verdict": "SIGNOFF PASS", "figures": {}}))
    with pytest.raises(ReportError, match="no figure kit_median_error_tt_025C_1v80_extracted_pct"):
        library_report(summary, tmp_path, signoff, "test")
    (signoff / "report.json").write_text(json.dumps(
        {"verdict": "SIGNOFF PASS", "figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 6.5}}))
    text = library_report(summary, tmp_path, signoff, "test")
    assert "median error of 6.50%" in text
    assert "in 2 decks" in text and "0 came from the result cache" in text
    assert "| this build | 8 | 10 | 10 | 2 | 0.50 |" in text
    assert "| nokit_inv_1 | cell_rise | 4 | +7.00 | +20.00 | +10.00 | +10.00 |" in text


# -- LVF cost ------------------------------------------------------------------

def lvf_cost(sessions=40, cached=10, cpu=3000.0, built=3600.0, unrecorded=0):
    """A cell's LVF cost as the summary holds it, every count a float as the record gives it."""
    return {"sessions": float(sessions), "cases": 25.0 * sessions, "cached": float(cached), "transients": 9600.0,
            "cpu_seconds": cpu, "built_cpu_seconds": built, "unrecorded": float(unrecorded), "samples": 200,
            "left_out": []}


def test_lvf_cost_by_hand():
    lvf = {"cells": {"sky130_fd_sc_hd__inv_1": lvf_cost(),
                     "sky130_fd_sc_hd__buf_1": dict(lvf_cost(20, 20, 0.0, 3600.0, 2), left_out=["fall_transition"])},
           "without_grids": ["sky130_fd_sc_hd__fa_1"], "wall_seconds": 500.0, "workers": 6, "cpu_seconds": 3000.0}
    text = "\n".join(lvf_cost_section(lvf))

    # 3000 s over 500 s on 6 workers; 7200 s of the sessions' own CPU is two hours
    assert "500 s on 6 workers, 3000 s of ngspice CPU, CPU use 1.00" in text
    assert "Of 60 sessions, 30 came from the result cache" in text
    assert "adds up to 2.00 CPU hours for 19200 transients, leaving out 2 sessions" in text
    assert "| inv_1 | 200 | 40 | 10 | 9600 | 3000 | 3600 | none |" in text
    assert "| buf_1 | 200 | 20 | 20 | 9600 | 0 | 3600 (2 unrecorded) | fall_transition |" in text
    assert "stands on the pending list: fa_1." in text

    # 1500 cases in 60 sessions: 1440 more starts of 6.5 s or 10.7 s are 2.6 or 4.3 hours
    assert "ran the 1500 cases" in text and "in 60 ngspice sessions" in text and "started 1440 more" in text
    assert "would have cost 2.6 to 4.3 CPU hours more" in text


def test_lvf_cost_of_a_build_without_lvf():
    assert lvf_cost_section(None) == ["## 5. LVF cost", "", "The build asked for no LVF.", ""]


@pytest.mark.parametrize("edit", [lambda lvf: lvf.pop("without_grids"),
                                  lambda lvf: lvf["cells"]["sky130_fd_sc_hd__inv_1"].pop("built_cpu_seconds"),
                                  lambda lvf: lvf.update(cells=None)])
def test_garbled_lvf_summary_refused(edit):
    lvf = {"cells": {"sky130_fd_sc_hd__inv_1": lvf_cost()}, "without_grids": [], "wall_seconds": 1.0,
           "workers": 1, "cpu_seconds": 1.0}
    edit(lvf)
    with pytest.raises(ReportError, match="LVF summary cannot be read"):
        lvf_cost_section(lvf)


# -- LVF bench entries ---------------------------------------------------------

def bench_entries(signoff, bench, record, corner=kit.AGED.name):
    folder = signoff / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lvf_entries.json").write_text(json.dumps(
        {"record": str(record), "figures": {}, "noise_residuals_fs": [], "between": {}, "midpoint_class": "cell_rise"}))


def test_lvf_bench_entries_by_record(tmp_path):
    signoff = tmp_path / "signoff"
    with pytest.raises(ReportError, match="report.json not found"):
        _lvf_benches(signoff, kit.AGED.name)
    signoff.mkdir()
    (signoff / "report.json").write_text(json.dumps({"verdict": "SIGNOFF OPEN"}))
    with pytest.raises(ReportError, match="holds no lvf bench entries"):
        _lvf_benches(signoff, kit.AGED.name)
    bench_entries(signoff, "lvf_inv_1", tmp_path / "inv_1.json")
    bench_entries(signoff, "lvf_buf_1", tmp_path / "buf_1.json")
    bench_entries(signoff, "lvf_buf_1", tmp_path / "fresh.json", kit.FRESH.name)
    verdict, benches = _lvf_benches(signoff, kit.AGED.name)
    assert verdict == "SIGNOFF OPEN"
    assert {record.name: kept["bench"] for record, kept in benches.items()} == {"inv_1.json": "lvf_inv_1",
                                                                                "buf_1.json": "lvf_buf_1"}

    # two benches that read one record
    bench_entries(signoff, "lvf_nand2_1", tmp_path / "buf_1.json")
    with pytest.raises(ReportError, match="two lvf benches read"):
        _lvf_benches(signoff, kit.AGED.name)


def test_garbled_lvf_bench_entries_refused(tmp_path):
    signoff = tmp_path / "signoff"
    (signoff / "spec" / "lvf" / kit.AGED.name).mkdir(parents=True)
    (signoff / "report.json").write_text(json.dumps({"verdict": "SIGNOFF PASS"}))
    (signoff / "spec" / "lvf" / kit.AGED.name / "lvf_entries.json").write_text('{"record": "x"}')
    with pytest.raises(ReportError, match="cannot be read"):
        _lvf_benches(signoff, kit.AGED.name)


def test_seed_entries(tmp_path):
    assert _seed_entries(tmp_path, kit.AGED.name) is None
    folder = tmp_path / "spec" / "lvf_seed_inv_1" / kit.AGED.name
    folder.mkdir(parents=True)
    with pytest.raises(ReportError, match="not found, although the run has the bench lvf_seed_inv_1"):
        _seed_entries(tmp_path, kit.AGED.name)
    (folder / "seed_entries.json").write_text('{"cell": "inv_1", "classes": []}')
    other = tmp_path / "spec" / "lvf_seed_buf_1" / kit.AGED.name
    other.mkdir(parents=True)
    (other / "seed_entries.json").write_text('{"cell": "buf_1", "classes": []}')
    assert [entry["cell"] for entry in _seed_entries(tmp_path, kit.AGED.name)] == ["buf_1", "inv_1"]
    (folder / "seed_entries.json").write_text('{"cells": []}')
    with pytest.raises(ReportError, match="cannot be read"):
        _seed_entries(tmp_path, kit.AGED.name)
