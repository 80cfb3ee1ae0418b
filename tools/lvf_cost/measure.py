# -----------------------------------------------------------------------------
# measure.py
# ngspice CPU of LVF decks per side state
# -----------------------------------------------------------------------------
import argparse
import json
import os
import platform
import subprocess
import time
from pathlib import Path

from wearout import kit, lvf
from wearout.calibrate import calibration_path, load_calibrations
from wearout.card import load_card
from wearout.library import committed_grids, plan_cell
from wearout.liberty import read_cell, read_header
from wearout.pool import Pool

CELLS = "inv_1 a21oi_1 mux2i_1 xnor2_1 fa_1 nand3b_4 clkinv_8 nand2_1 nor2_1 buf_1".split()
CASES = 10
ROOT = Path(__file__).resolve().parents[2]
MODES = {"middle": "middle row of the 6 by 6 grid: 10 samples, 1 sample, 10 sensitivity cases",
         "rows": "every row of the 6 by 6 grid: 10 samples, 1 sample",
         "coarse": "every row of the 3 by 3 grid: 10 samples, 1 sample"}

parser = argparse.ArgumentParser(description="ngspice CPU of the LVF decks of the ten cells",
                                 epilog="; ".join(f"{mode}: {text}" for mode, text in MODES.items()))
parser.add_argument("mode", choices=MODES)
parser.add_argument("out", type=Path, help="record to write; its folder also holds pool/")
arguments = parser.parse_args()
mode, out = arguments.mode, arguments.out.resolve()

# The project's modules read models/ and build/ from the working folder.
os.chdir(ROOT)

# corner, card and calibrations
corner = kit.AGED
header = read_header()
card = load_card("models/ageing/sky130_default.toml")
calibrations, ranges = load_calibrations(calibration_path(corner), card_name=card.name, vdd=corner.vdd)
settings = lvf.Settings(points=6)

# decks
decks, rows = [], []
cells = {}
for short in CELLS:
    name = kit.cell_name(short)
    cell = read_cell(name)
    netlist = Path("build") / corner.name / f"{name}.sp"
    run = plan_cell(cell, corner, netlist, committed_grids(cell), header)
    started = time.monotonic()
    plan = lvf.plan_cell(name, corner, netlist, run.arcs, header, card, calibrations, ranges, settings)
    planning = time.monotonic() - started
    samples = lvf.sample_cases(plan.draws)
    sensitivity = lvf.sensitivity_cases(plan.devices, settings.step)
    cells[short] = {"devices": len(plan.devices), "states": len(plan.arcs), "plan_seconds": planning,
                    "plan_decks": len(plan.decks),
                    "plan_transients": sum(deck.text.count("\ntran ") for deck in plan.decks),
                    "grids": [[list(arc.grid.slews), list(arc.grid.loads)] for arc in plan.arcs],
                    "nldm_grids": [[list(arc.grid.slews), list(arc.grid.loads)] for arc in run.arcs],
                    "labels": [arc.label for arc in plan.arcs]}
    for index, (nldm_arc, arc) in enumerate(zip(run.arcs, plan.arcs)):
        if mode == "coarse":
            arc = lvf.Arc(arc.cell, arc.output, arc.related, arc.state, lvf.lvf_grid(nldm_arc.grid, 3))
            jobs = [(row, kind, samples[:count]) for row in range(len(arc.grid.slews))
                    for kind, count in (("mc10", CASES), ("mc1", 1))]
        elif mode == "rows":
            jobs = [(row, kind, samples[:count]) for row in range(len(arc.grid.slews))
                    for kind, count in (("mc10", CASES), ("mc1", 1))]
        else:
            middle = len(arc.grid.slews) // 2
            jobs = [(middle, "mc10", samples[:CASES]), (middle, "mc1", samples[:1]),
                    (middle, "sens10", sensitivity[:CASES])]
        for row, kind, cases in jobs:
            row_arc = lvf.row_arc(arc, row)
            deck = lvf.lvf_deck(row_arc, header, corner, plan.netlist, plan.devices, cases, calibrations, ranges,
                                f"cost {kind} row {row}")
            decks.append(deck)
            rows.append({"cell": short, "arc": index, "label": arc.label, "row": row, "slew": arc.grid.slews[row],
                         "kind": kind, "cases": len(cases), "points": len(arc.grid.loads),
                         "transients": deck.text.count("\ntran "), "row_arc": row_arc, "case_labels":
                         [case.label for case in cases]})

# runs
pool = Pool(out.parent / "pool", workers=4, cache=False)
costs = [row["cases"] * row["points"] for row in rows]
started = time.monotonic()
results = pool.run(decks, costs)
wall = time.monotonic() - started

# every case must give its values, so that no failed measure is timed
for row, result in zip(rows, results):
    row_arc = row.pop("row_arc")
    for label in row.pop("case_labels"):
        values = lvf.case_values(row_arc, header, corner, result, label)
        if len(values) != row["points"]:
            raise SystemExit(f"{row['cell']} {row['label']} row {row['row']} {label}: {len(values)} points")
    row["cpu_seconds"] = result.cpu_seconds

usage = pool.take_usage()
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
out.write_text(json.dumps({"mode": mode, "commit": commit, "host": platform.node(), "workers": 4,
                           "wall_seconds": wall, "cpu_seconds": usage.cpu_seconds, "cpu_use": usage.cpu_use,
                           "cells": cells, "decks": rows}, indent=1))
print(f"{mode}: {len(decks)} decks, {sum(row['transients'] for row in rows)} transients, "
      f"{usage.cpu_seconds:.1f} s of ngspice CPU in {wall:.1f} s, CPU use {usage.cpu_use:.2f}; wrote {out}")
