# -----------------------------------------------------------------------------
# analyse.py
# LVF cost of the ten cells from the measured decks
# -----------------------------------------------------------------------------
import collections
import json
import math
import sys
from pathlib import Path

HERE = Path("/tmp/lvfcost")
SAMPLES = 200
BATCH = 50
CORES = 8
USE = 0.95
CI_CELLS = ("inv_1", "a21oi_1", "nand3b_4", "nand2_1", "buf_1")
LOW_END = 2                     # stepped devices per midpoint deck at the low end

rows = json.loads((HERE / "rows.json").read_text())
coarse = json.loads((HERE / "coarse.json").read_text())
middle = json.loads((HERE / "middle.json").read_text())
sens = json.loads((HERE / "sens.json").read_text()) if (HERE / "sens.json").is_file() else None
cells = rows["cells"]


def per_row(data):
    """cell -> state -> row -> (start s, CPU per case s, points, 10-case CPU, 10-case transients).

    The start of a session is the one-case deck less one case, with the case's CPU from the ten-case deck of
    the same row, averaged over every row of the cell, because one pair alone carries the noise of two decks;
    each row's CPU per case is then its ten-case deck less that start, over ten."""
    found = collections.defaultdict(lambda: collections.defaultdict(dict))
    pairs = collections.defaultdict(dict)
    for deck in data["decks"]:
        pairs[(deck["cell"], deck["arc"], deck["row"])][deck["kind"]] = deck
    starts = collections.defaultdict(list)
    for (cell, arc, row), kinds in pairs.items():
        ten, one = kinds["mc10"], kinds["mc1"]
        case = (ten["cpu_seconds"] - one["cpu_seconds"]) / (ten["cases"] - one["cases"])
        starts[cell].append(one["cpu_seconds"] - case)
    for (cell, arc, row), kinds in pairs.items():
        ten = kinds["mc10"]
        start = sum(starts[cell]) / len(starts[cell])
        found[cell][arc][row] = (start, (ten["cpu_seconds"] - start) / ten["cases"], ten["points"],
                                 ten["cpu_seconds"], ten["transients"])
    return found, starts


fine, fine_starts = per_row(rows)
rough, _ = per_row(coarse)


def sessions(cases):
    return math.ceil(cases / BATCH)


unions = {}
if sens is not None:
    unions = {(state["cell"], state["arc"]): state["union"] for state in sens["states"]}

figures = {}
for cell, info in cells.items():
    n = info["devices"]
    sensitivity = 1 + 2 * n
    f = collections.Counter()
    starts = fine_starts[cell]
    for arc, by_row in fine[cell].items():
        grid = info["grids"][arc]
        slews, loads = len(grid[0]), len(grid[1])
        mean_start = sum(value[0] for value in by_row.values()) / len(by_row)
        point_case = {row: value[1] / value[2] for row, value in by_row.items()}     # CPU per case and point

        # measured decks
        f["measured_cpu"] += sum(value[3] for value in by_row.values())
        f["measured_transients"] += sum(value[4] for value in by_row.values())
        f["grid_case_cpu"] += sum(value[1] for value in by_row.values())
        f["grid_case_transients"] += slews * loads * 2

        # grid points: Monte Carlo and sensitivity share sessions of BATCH cases per row
        for row, (start, case, points, _, _) in by_row.items():
            f["mc_transients"] += SAMPLES * points * 2
            f["mc_cpu"] += sessions(SAMPLES) * start + SAMPLES * case
            f["sens_transients"] += sensitivity * points * 2
            f["sens_cpu"] += (sessions(SAMPLES + sensitivity) - sessions(SAMPLES)) * start + sensitivity * case
            if cell in CI_CELLS:
                f["seed_transients"] += SAMPLES * points * 2
                f["seed_cpu"] += sessions(SAMPLES) * start + SAMPLES * case

        # midpoints: a middle slew takes the mean CPU of the grid rows around it, at loads of either kind
        decks = [(point_case[row], loads - 1) for row in range(slews)]
        decks += [((point_case[row] + point_case[row + 1]) / 2, 2 * loads - 1) for row in range(slews - 1)]
        ends = [("all", n), ("two", min(LOW_END, n))]
        if sens is not None:
            ends.append(("proxy", len(unions[(cell, arc)])))
        for label, stepped in ends:
            cases = 1 + 2 * stepped
            for cost, points in decks:
                f[f"mid_{label}_transients"] += cases * points * 2
                f[f"mid_{label}_cpu"] += sessions(cases) * mean_start + cases * points * cost
        f["midpoints"] += sum(points for _, points in decks)

        # 3 by 3 Monte Carlo
        for row, (start, case, points, _, _) in rough[cell][arc].items():
            f["mc3_transients"] += SAMPLES * points * 2
            f["mc3_cpu"] += sessions(SAMPLES) * start + SAMPLES * case
            f["mc3_case_cpu"] += case
            f["mc3_case_transients"] += points * 2
    f["start_mean"] = sum(starts) / len(starts)
    f["start_min"], f["start_max"] = min(starts), max(starts)
    figures[cell] = f

# middle row of the 6 by 6 grid, samples against sensitivity cases
middle_row = collections.defaultdict(collections.Counter)
for deck in middle["decks"]:
    middle_row[deck["cell"]][f"{deck['kind']}_cpu"] += deck["cpu_seconds"]
    middle_row[deck["cell"]][f"{deck['kind']}_transients"] += deck["transients"]

# devices stepped at the load midpoints of the middle row
stepped = collections.defaultdict(list)
if sens is not None:
    for state in sens["states"]:
        stepped[state["cell"]].append(len(state["union"]))

json.dump({"figures": figures, "middle": middle_row, "stepped": stepped}, open(HERE / "figures.json", "w"), indent=1)


def hours(seconds):
    return seconds / 3600


def wall(seconds):
    return seconds / (CORES * USE) / 3600


print("| Cell | Devices | States | Session start (s) | Grid mean, 6 by 6 (ms) | Middle row, samples (ms) | "
      "Middle row, sensitivity (ms) | Grid mean, 3 by 3 (ms) | Stepped at the middle row |")
print("|---|---|---|---|---|---|---|---|---|")
for cell, f in figures.items():
    m = middle_row[cell]
    low_high = f"{f['start_min']:.1f} to {f['start_max']:.1f}"
    decks = cells[cell]["states"]
    middle_ten = (m["mc10_cpu"] - decks * f["start_mean"]) / m["mc10_transients"]
    middle_sens = (m["sens10_cpu"] - decks * f["start_mean"]) / m["sens10_transients"]
    steps = stepped.get(cell)
    print(f"| {cell} | {cells[cell]['devices']} | {cells[cell]['states']} | {f['start_mean']:.1f} ({low_high}) | "
          f"{1e3 * f['grid_case_cpu'] / f['grid_case_transients']:.0f} | {1e3 * middle_ten:.0f} | "
          f"{1e3 * middle_sens:.0f} | "
          f"{1e3 * f['mc3_case_cpu'] / f['mc3_case_transients']:.0f} | "
          f"{'' if not steps else f'{min(steps)} to {max(steps)}'} |")

print()
parts = ("mc", "sens", "mid_all", "mid_two") + (("mid_proxy",) if sens else ()) + ("seed", "mc3")
print("| Cell | " + " | ".join(f"{part} transients | {part} CPU h" for part in parts) + " |")
total = collections.Counter()
for cell, f in figures.items():
    print(f"| {cell} | " + " | ".join(f"{f[part + '_transients']:,.0f} | {hours(f[part + '_cpu']):.2f}"
                                     for part in parts) + " |")
    total.update({key: value for key, value in f.items() if not key.startswith("start")})
print("| total | " + " | ".join(f"{total[part + '_transients']:,.0f} | {hours(total[part + '_cpu']):.2f}"
                                for part in parts) + " |")
print()
for part in parts:
    print(f"{part}: {total[part + '_transients']:,.0f} transients, {total[part + '_cpu']:,.0f} CPU s, "
          f"{hours(total[part + '_cpu']):.2f} CPU h, wall {wall(total[part + '_cpu']):.2f} h on {CORES} cores")
for label in ("all", "two") + (("proxy",) if sens else ()):
    whole = sum(total[f"{part}_cpu"] for part in ("mc", "sens", f"mid_{label}", "seed"))
    print(f"whole run, midpoints {label}: {whole:,.0f} CPU s, {hours(whole):.2f} CPU h, wall {wall(whole):.2f} h")
print(f"one Monte Carlo sample of all states: 6 by 6 {total['mc_cpu'] / SAMPLES:.1f} CPU s, "
      f"3 by 3 {total['mc3_cpu'] / SAMPLES:.1f} CPU s")
print(f"measured: {total['measured_transients']:,} transients, {total['measured_cpu']:.0f} CPU s (rows)")

# the same decks in two runs: the ten-sample decks of the middle row
again = {}
for deck in rows["decks"]:
    again[(deck["cell"], deck["arc"], deck["row"], deck["kind"])] = deck["cpu_seconds"]
ratios = [again[(deck["cell"], deck["arc"], deck["row"], deck["kind"])] / deck["cpu_seconds"]
          for deck in middle["decks"] if deck["kind"] in ("mc10", "mc1")]
first = sum(deck["cpu_seconds"] for deck in middle["decks"] if deck["kind"] in ("mc10", "mc1"))
second = sum(again[(deck["cell"], deck["arc"], deck["row"], deck["kind"])] for deck in middle["decks"]
             if deck["kind"] in ("mc10", "mc1"))
print(f"repeat: {len(ratios)} decks, ratio {min(ratios):.2f} to {max(ratios):.2f}, "
      f"median {sorted(ratios)[len(ratios) // 2]:.3f}, sum {first:.0f} s then {second:.0f} s")

# -- Report tables -------------------------------------------------------------
print("\n=== measured ===")
print("| Cell | Devices | Side states | Session start (s) | 6 by 6 grid (ms) | Slowest to fastest row (ms) | 3 by 3 grid (ms) |")
print("|---|---|---|---|---|---|---|")
for cell, f in figures.items():
    by_row = collections.defaultdict(list)
    for arc, values in fine[cell].items():
        for row, value in values.items():
            by_row[row].append(value[1] / (value[2] * 2))
    means = [sum(v) / len(v) for v in by_row.values()]
    print(f"| {cell} | {cells[cell]['devices']} | {cells[cell]['states']} | {f['start_mean']:.1f} "
          f"({f['start_min']:.1f} to {f['start_max']:.1f}) | "
          f"{1e3 * f['grid_case_cpu'] / f['grid_case_transients']:.0f} | {1e3 * max(means):.0f} to {1e3 * min(means):.0f} | "
          f"{1e3 * f['mc3_case_cpu'] / f['mc3_case_transients']:.0f} |")
all_case = sum(f["grid_case_cpu"] for f in figures.values()) / sum(f["grid_case_transients"] for f in figures.values())
all3 = sum(f["mc3_case_cpu"] for f in figures.values()) / sum(f["mc3_case_transients"] for f in figures.values())
print(f"all cells, weighted by transients: 6 by 6 {1e3 * all_case:.0f} ms, 3 by 3 {1e3 * all3:.0f} ms")

print("\n=== middle row, samples against sensitivity (10-case decks with start, per transient) ===")
for cell in figures:
    m = middle_row[cell]
    print(cell, f"{1e3 * m['mc10_cpu'] / m['mc10_transients']:.0f}", f"{1e3 * m['sens10_cpu'] / m['sens10_transients']:.0f}",
          m["sens10_transients"] // (cells[cell]["states"] * 12))

print("\n=== per cell, CPU h ===")
label = "proxy" if sens else "two"
print("| Cell | One sample, 6 by 6 (CPU s) | Monte Carlo | Sensitivity | Midpoints, every device | Midpoints, two devices | Second seed | Sum, every device | Sum, two devices |")
print("|---|---|---|---|---|---|---|---|---|")
for cell, f in figures.items():
    low = f["mc_cpu"] + f["sens_cpu"] + f["mid_two_cpu"] + f["seed_cpu"]
    high = f["mc_cpu"] + f["sens_cpu"] + f["mid_all_cpu"] + f["seed_cpu"]
    print(f"| {cell} | {f['mc_cpu'] / SAMPLES:.0f} | {hours(f['mc_cpu']):.2f} | {hours(f['sens_cpu']):.2f} | "
          f"{hours(f['mid_all_cpu']):.2f} | {hours(f['mid_two_cpu']):.2f} | "
          f"{hours(f['seed_cpu']):.2f} | {hours(high):.2f} | {hours(low):.2f} |")
