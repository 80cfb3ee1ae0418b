# -----------------------------------------------------------------------------
# analyse.py
# LVF cost tables from the measured decks
# -----------------------------------------------------------------------------
import argparse
import collections
import json
import math
from pathlib import Path

import tables

RECORDS = Path(__file__).resolve().parent / "records"
SAMPLES = 200
BATCH = 50
CORES = 8
USE = 0.95
CI_CELLS = ("inv_1", "a21oi_1", "nand3b_4", "nand2_1", "buf_1")
LOW_END = 2                     # stepped devices per midpoint deck at the low end
RUNS = {"middle": "middle row, 10 samples, 1 sample and 10 sensitivity cases",
        "rows":   "every 6 by 6 row, 10 samples and 1 sample",
        "coarse": "every 3 by 3 row, 10 samples and 1 sample",
        "sens":   "middle row, every sensitivity case"}
KINDS = ("mc10", "mc1", "sens10")


class RecordError(Exception):
    pass


# -- Records -------------------------------------------------------------------

def field(data, key, kind, where):
    if key not in data:
        raise RecordError(f"{where} has no {key}")
    value = data[key]
    if kind is float:
        good = (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                and value >= 0)
    elif kind is int:
        good = isinstance(value, int) and not isinstance(value, bool) and value >= 0
    else:
        good = isinstance(value, kind)
    if not good:
        raise RecordError(f"{where}: {key} is {value!r}")
    return value


def check_record(name, data):
    if not isinstance(data, dict):
        raise RecordError("not a record object")
    if field(data, "mode", str, "record") != name:
        raise RecordError(f"mode is {data['mode']!r}, not {name!r}")
    for key in ("wall_seconds", "cpu_seconds", "cpu_use"):
        field(data, key, float, "record")
    decks = field(data, "decks", list, "record")
    if not decks:
        raise RecordError("no decks")
    for index, deck in enumerate(decks):
        where = f"deck {index}"
        if not isinstance(deck, dict):
            raise RecordError(f"{where} is not an object")
        field(deck, "cell", str, where)
        for key in ("arc", "row", "cases", "points", "transients"):
            field(deck, key, int, where)
        field(deck, "cpu_seconds", float, where)
        if deck["cases"] == 0 or deck["points"] == 0:
            raise RecordError(f"{where} holds no case or no point")
        if name != "sens" and field(deck, "kind", str, where) not in KINDS:
            raise RecordError(f"{where}: kind is {deck['kind']!r}")

    if name == "sens":
        states = field(data, "states", list, "record")
        for index, state in enumerate(states):
            where = f"state {index}"
            if not isinstance(state, dict):
                raise RecordError(f"{where} is not an object")
            field(state, "cell", str, where)
            field(state, "arc", int, where)
            field(state, "union", list, where)
            stepped = field(state, "stepped", list, where)
            if not stepped or not all(isinstance(devices, list) for devices in stepped):
                raise RecordError(f"{where}: stepped is {stepped!r}")
        return

    cells = field(data, "cells", dict, "record")
    for cell, info in cells.items():
        where = f"cell {cell}"
        if not isinstance(info, dict):
            raise RecordError(f"{where} is not an object")
        field(info, "devices", int, where)
        field(info, "plan_seconds", float, where)
        states = field(info, "states", int, where)
        grids = field(info, "grids", list, where)
        if len(grids) != states or not all(isinstance(grid, list) and len(grid) == 2
                                           and all(isinstance(axis, list) and axis for axis in grid)
                                           for grid in grids):
            raise RecordError(f"{where}: grids do not match its {states} states")


def read_record(folder, name):
    path = Path(folder) / f"{name}.json"
    if not path.is_file():
        raise RecordError(f"{path}: record missing")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RecordError(f"{path}: not a JSON record ({error})") from None
    try:
        check_record(name, data)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None
    return data


def read_records(folder):
    return {name: read_record(folder, name) for name in RUNS}


# -- Rows ----------------------------------------------------------------------

def per_row(name, data):
    """cell -> state -> row -> (start s, CPU per case s, points, 10-case CPU, 10-case transients).

    The start of a session is the one-case deck less one case, with the case's CPU from the ten-case deck of
    the same row, averaged over every row of the cell, because one pair alone carries the noise of two decks;
    each row's CPU per case is then its ten-case deck less that start, over ten."""
    found = collections.defaultdict(lambda: collections.defaultdict(dict))
    pairs = collections.defaultdict(dict)
    for deck in data["decks"]:
        pairs[(deck["cell"], deck["arc"], deck["row"])][deck["kind"]] = deck
    for (cell, arc, row), kinds in pairs.items():
        for kind in ("mc10", "mc1"):
            if kind not in kinds:
                raise RecordError(f"{name}.json: {cell} state {arc} row {row} has no {kind} deck")
        if kinds["mc10"]["cases"] == kinds["mc1"]["cases"]:
            raise RecordError(f"{name}.json: {cell} state {arc} row {row} has two decks of equal cases")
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


def check_cover(records, fine, rough):
    """Every state of the 6 by 6 record must be found, whole, in the other three."""
    unions = {(state["cell"], state["arc"]) for state in records["sens"]["states"]}
    middle = collections.defaultdict(set)
    for deck in records["middle"]["decks"]:
        middle[deck["cell"]].add(deck["kind"])
    for cell, info in records["rows"]["cells"].items():
        if set(fine[cell]) != set(range(info["states"])):
            raise RecordError(f"rows.json: {cell} has decks of states {sorted(fine[cell])}, "
                              f"not of its {info['states']} states")
        if set(rough[cell]) != set(range(info["states"])):
            raise RecordError(f"coarse.json: {cell} has decks of states {sorted(rough[cell])}, "
                              f"not of its {info['states']} states")
        for arc, by_row in fine[cell].items():
            if set(by_row) != set(range(len(info["grids"][arc][0]))):
                raise RecordError(f"rows.json: {cell} state {arc} has rows {sorted(by_row)}, "
                                  f"not every row of its grid")
            if (cell, arc) not in unions:
                raise RecordError(f"sens.json: {cell} state {arc} missing")
        if middle[cell] != set(KINDS):
            raise RecordError(f"middle.json: {cell} has decks {sorted(middle[cell])}, not {list(KINDS)}")

    # the middle row ran again in the 6 by 6 run, and fa_1 is named in the text
    again = {(deck["cell"], deck["arc"], deck["row"], deck["kind"]) for deck in records["rows"]["decks"]}
    for deck in records["middle"]["decks"]:
        if deck["kind"] != "sens10" and (deck["cell"], deck["arc"], deck["row"], deck["kind"]) not in again:
            raise RecordError(f"rows.json: no second run of the {deck['kind']} deck of {deck['cell']} "
                              f"state {deck['arc']} row {deck['row']}")
    for name in ("middle", "rows", "coarse"):
        if "fa_1" not in records[name]["cells"]:
            raise RecordError(f"{name}.json: no fa_1")


# -- Extrapolation -------------------------------------------------------------

def sessions(cases):
    return math.ceil(cases / BATCH)


def analyse(records):
    rows, coarse, middle, sens = records["rows"], records["coarse"], records["middle"], records["sens"]
    cells = rows["cells"]
    fine, fine_starts = per_row("rows", rows)
    rough, _ = per_row("coarse", coarse)
    check_cover(records, fine, rough)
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
            ends = [("all", n), ("two", min(LOW_END, n)), ("proxy", len(unions[(cell, arc)]))]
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
    for state in sens["states"]:
        stepped[state["cell"]].append(len(state["union"]))

    return {"fine": fine, "figures": figures, "middle": middle_row, "stepped": stepped}


# -- Report tables -------------------------------------------------------------

def hours(seconds):
    return seconds / 3600


def wall(seconds):
    return seconds / (CORES * USE) / 3600


def number(value):
    return f"{value:,.0f}".replace(",", " ")


def span(values, form="{}"):
    low, high = form.format(min(values)), form.format(max(values))
    return low if low == high else f"{low} to {high}"


def print_measurement(records):
    print("| Run | Decks | Transients | ngspice CPU (s) | Wall (s) | CPU use |")
    print("|---|---|---|---|---|---|")
    for name, label in RUNS.items():
        data = records[name]
        transients = sum(deck["transients"] for deck in data["decks"])
        print(f"| {label} | {len(data['decks'])} | {number(transients)} | {number(data['cpu_seconds'])} | "
              f"{number(data['wall_seconds'])} | {data['cpu_use']:.2f} |")
    print()

    # the same decks in two runs: the ten-sample and one-sample decks of the middle row
    rows, middle = records["rows"], records["middle"]
    again = {}
    for deck in rows["decks"]:
        again[(deck["cell"], deck["arc"], deck["row"], deck["kind"])] = deck["cpu_seconds"]
    repeated = [deck for deck in middle["decks"] if deck["kind"] in ("mc10", "mc1")]
    ratios = [again[(deck["cell"], deck["arc"], deck["row"], deck["kind"])] / deck["cpu_seconds"]
              for deck in repeated]
    first = sum(deck["cpu_seconds"] for deck in repeated)
    second = sum(again[(deck["cell"], deck["arc"], deck["row"], deck["kind"])] for deck in repeated)
    print(f"repeat: {len(ratios)} decks, ratio {min(ratios):.2f} to {max(ratios):.2f}, "
          f"median {sorted(ratios)[len(ratios) // 2]:.3f}, sum {first:.0f} s then {second:.0f} s")

    # deck writing of lvf.plan_cell in the three runs of measure.py
    planned = [records[name]["cells"] for name in ("middle", "rows", "coarse")]
    every = [sum(info["plan_seconds"] for info in cells.values()) for cells in planned]
    full_adder = [cells["fa_1"]["plan_seconds"] for cells in planned]
    print(f"plan_cell: {span(every, '{:.0f}')} s for the ten cells, {span(full_adder, '{:.0f}')} s on fa_1")


def print_measured(records, found):
    cells, figures, fine = records["rows"]["cells"], found["figures"], found["fine"]
    print("| Cell | Devices | Side states | Session start, mean and range (s) | 6 by 6 grid (ms) | "
          "Costliest and cheapest row (ms) | 3 by 3 grid (ms) |")
    print("|---|---|---|---|---|---|---|")
    spreads, costliest = [], set()
    for cell, f in figures.items():
        by_row = collections.defaultdict(list)
        for arc, values in fine[cell].items():
            for row, value in values.items():
                by_row[row].append(value[1] / (value[2] * 2))
        means = {row: sum(v) / len(v) for row, v in by_row.items()}
        spreads.append(max(means.values()) / min(means.values()))
        costliest.add(max(means, key=means.get))
        print(f"| {cell} | {cells[cell]['devices']} | {cells[cell]['states']} | {f['start_mean']:.1f} "
              f"({f['start_min']:.1f} to {f['start_max']:.1f}) | "
              f"{1e3 * f['grid_case_cpu'] / f['grid_case_transients']:.0f} | "
              f"{1e3 * max(means.values()):.0f}, {1e3 * min(means.values()):.0f} | "
              f"{1e3 * f['mc3_case_cpu'] / f['mc3_case_transients']:.0f} |")
    print()
    all_case = (sum(f["grid_case_cpu"] for f in figures.values())
                / sum(f["grid_case_transients"] for f in figures.values()))
    all3 = sum(f["mc3_case_cpu"] for f in figures.values()) / sum(f["mc3_case_transients"] for f in figures.values())
    print(f"all cells, weighted by transients: 6 by 6 {1e3 * all_case:.0f} ms, 3 by 3 {1e3 * all3:.0f} ms")
    print(f"costliest over cheapest row: {min(spreads):.1f} to {max(spreads):.1f} times, "
          f"costliest row index {span(sorted(costliest))}")
    print()

    print("middle row, ten-case decks with the start, per transient (ms): samples, sensitivity cases, "
          "sensitivity set")
    for cell in figures:
        m = found["middle"][cell]
        print(cell, f"{1e3 * m['mc10_cpu'] / m['mc10_transients']:.0f}",
              f"{1e3 * m['sens10_cpu'] / m['sens10_transients']:.0f}",
              m["sens10_transients"] // (cells[cell]["states"] * 12))
    print()

    per_midpoint = collections.defaultdict(list)
    for state in records["sens"]["states"]:
        per_midpoint[state["cell"]] += [len(devices) for devices in state["stepped"]]
    print("| Cell | Devices | Stepped at one midpoint | Stepped in the session of the row |")
    print("|---|---|---|---|")
    for cell in figures:
        print(f"| {cell} | {cells[cell]['devices']} | {span(per_midpoint[cell])} | "
              f"{span(found['stepped'][cell])} |")


def print_extrapolation(found):
    figures = found["figures"]
    tables.print_tables(figures)
    print()
    total = collections.Counter()
    for f in figures.values():
        total.update({key: value for key, value in f.items() if not key.startswith("start")})
    parts = ("mc", "sens", "mid_all", "mid_two", "mid_proxy", "seed", "mc3")
    for part in parts:
        print(f"{part}: {total[part + '_transients']:,.0f} transients, {total[part + '_cpu']:,.0f} CPU s, "
              f"{hours(total[part + '_cpu']):.2f} CPU h, wall {wall(total[part + '_cpu']):.2f} h on {CORES} cores")
    for label in ("all", "two", "proxy"):
        whole = sum(total[f"{part}_cpu"] for part in ("mc", "sens", f"mid_{label}", "seed"))
        print(f"whole run, midpoints {label}: {whole:,.0f} CPU s, {hours(whole):.2f} CPU h, wall {wall(whole):.2f} h")
    print(f"one Monte Carlo sample of all states: 6 by 6 {total['mc_cpu'] / SAMPLES:.1f} CPU s, "
          f"3 by 3 {total['mc3_cpu'] / SAMPLES:.1f} CPU s")
    print(f"measured: {total['measured_transients']:,} transients, {total['measured_cpu']:.0f} CPU s (rows)")


def main():
    parser = argparse.ArgumentParser(description="LVF cost tables from the measured decks")
    parser.add_argument("--records", type=Path, default=RECORDS,
                        help="folder of coarse.json, middle.json, rows.json and sens.json")
    parser.add_argument("--out", type=Path, help="folder for figures.json (the records folder if not given)")
    arguments = parser.parse_args()
    out = arguments.out or arguments.records

    try:
        records = read_records(arguments.records)
        found = analyse(records)
        print("== 1. Measurement")
        print_measurement(records)
        print("\n== 2. Measured CPU per transient")
        print_measured(records, found)
    except RecordError as error:
        raise SystemExit(f"analyse.py: {error}") from None

    out.mkdir(parents=True, exist_ok=True)
    with open(out / "figures.json", "w") as file:
        json.dump({"figures": found["figures"], "middle": found["middle"], "stepped": found["stepped"]}, file,
                  indent=1)
    print("\n== 3. Extrapolation to the full run")
    print_extrapolation(found)


if __name__ == "__main__":
    main()
