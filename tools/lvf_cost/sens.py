# -----------------------------------------------------------------------------
# sens.py
# Sensitivity decks of the middle LVF row
# -----------------------------------------------------------------------------
import argparse
import json
import os
import subprocess
import time
from pathlib import Path

from wearout import kit, lvf
from wearout.calibrate import calibration_path, load_calibrations
from wearout.card import load_card
from wearout.library import committed_grids, plan_cell
from wearout.liberty import read_cell, read_header
from wearout.pool import Pool

ROOT = Path(__file__).resolve().parents[2]

parser = argparse.ArgumentParser(description="sensitivity decks of the middle LVF row and the devices stepped there")
parser.add_argument("out", type=Path, help="record to write; its folder also holds work/ and pool/")
parser.add_argument("cells", nargs="*",
                    default="inv_1 a21oi_1 mux2i_1 xnor2_1 fa_1 nand3b_4 clkinv_8 nand2_1 nor2_1 buf_1".split())
arguments = parser.parse_args()
CELLS = arguments.cells
out = arguments.out.resolve()
WORK = out.parent / "work"
WORK.mkdir(parents=True, exist_ok=True)

# The project's modules read models/ and build/ from the working folder.
os.chdir(ROOT)

# corner, card and calibrations
corner = kit.AGED
header = read_header()
card = load_card("models/ageing/sky130_default.toml")
calibrations, ranges = load_calibrations(calibration_path(corner), card_name=card.name, vdd=corner.vdd)
settings = lvf.Settings(points=6)

# decks, batched as the library batches them
decks, rows, states = [], [], []
for short in CELLS:
    name = kit.cell_name(short)
    cell = read_cell(name)
    netlist = Path("build") / corner.name / f"{name}.sp"
    run = plan_cell(cell, corner, netlist, committed_grids(cell), header)
    aged, devices = lvf.aged_devices(netlist, card)
    lvf.check_knobs(aged, devices, calibrations, ranges)
    lvf.parametrised_cell(aged, WORK / f"{name}.param.sp")
    cases = lvf.sensitivity_cases(devices, settings.step)
    for index, nldm_arc in enumerate(run.arcs):
        arc = lvf.Arc(nldm_arc.cell, nldm_arc.output, nldm_arc.related, nldm_arc.state,
                      lvf.lvf_grid(nldm_arc.grid, settings.points))
        middle = len(arc.grid.slews) // 2
        row_arc = lvf.row_arc(arc, middle)
        state = {"cell": short, "arc": index, "label": arc.label, "row": middle, "devices": devices,
                 "row_arc": row_arc, "decks": []}
        for number, group in enumerate(lvf.batches(cases, settings.batch)):
            deck = lvf.lvf_deck(row_arc, header, corner, WORK / f"{name}.param.sp", devices, group, calibrations,
                                ranges, f"sens row {middle} batch {number}")
            state["decks"].append(len(decks))
            decks.append(deck)
            rows.append({"cell": short, "arc": index, "row": middle, "cases": len(group),
                         "points": len(arc.grid.loads), "transients": deck.text.count("\ntran "),
                         "labels": [case.label for case in group]})
        states.append(state)

pool = Pool(out.parent / "pool", workers=4, cache=False)
started = time.monotonic()
results = pool.run(decks, [row["cases"] * row["points"] for row in rows])
wall = time.monotonic() - started
usage = pool.take_usage()
for row, result in zip(rows, results):
    row["cpu_seconds"] = result.cpu_seconds

# slopes and the devices that carry STEPPED_SHARE of the variance at each load midpoint of the row
found = []
for state in states:
    values = {}
    for number in state["decks"]:
        for label in rows[number]["labels"]:
            values[label] = lvf.case_values(state["row_arc"], header, corner, results[number], label)
    devices = state["devices"]
    points = len(state["row_arc"].grid.loads)
    kinds = sorted(values["nominal"][(0, 0)])
    variances = {}
    for j in range(points):
        for kind in kinds:
            variances[(j, kind)] = {
                device.name: float(((values[f"plus_{device.name.lower()}"][(0, j)][kind]
                                     - values[f"minus_{device.name.lower()}"][(0, j)][kind])
                                    / sum(lvf.device_steps(device, settings.step)) * device.sigma) ** 2)
                for device in devices}
    stepped = [sorted(lvf.stepped_devices([variances[(j, kind)] for kind in kinds for j in (left, left + 1)]))
               for left in range(points - 1)]
    per_point = [len(lvf.stepped_devices([variances[(j, kind)] for kind in kinds])) for j in range(points)]
    found.append({"cell": state["cell"], "arc": state["arc"], "label": state["label"], "row": state["row"],
                  "devices": len(devices), "stepped": stepped,
                  "union": sorted(set().union(*map(set, stepped))), "per_point": per_point})

commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
for row in rows:
    row.pop("labels")
out.write_text(json.dumps({"mode": "sens", "commit": commit, "workers": 4, "wall_seconds": wall,
                           "cpu_seconds": usage.cpu_seconds, "cpu_use": usage.cpu_use, "decks": rows,
                           "states": found}, indent=1))
print(f"sens: {len(decks)} decks, {sum(row['transients'] for row in rows)} transients, "
      f"{usage.cpu_seconds:.1f} s of ngspice CPU in {wall:.1f} s, CPU use {usage.cpu_use:.2f}; wrote {out}")
