# -----------------------------------------------------------------------------
# tables.py
# Extrapolated LVF cost per part and cell
# -----------------------------------------------------------------------------
import argparse
import json
from collections import Counter
from pathlib import Path

FIGURES = Path(__file__).resolve().parent / "records" / "figures.json"
SAMPLES = 200
HOUR = 3600
CORES = 8
USE = 0.95
PARTS = (("mc", "Monte Carlo, 6 by 6"),
         ("sens", "Sensitivity at the grid points"),
         ("mid_two", "Midpoints, two devices"),
         ("mid_proxy", "Midpoints, middle-row pick"),
         ("mid_all", "Midpoints, every device"),
         ("seed", "Second seed, five cells"))
ENDS = (("mid_two", "two devices"),
        ("mid_proxy", "the middle-row pick"),
        ("mid_all", "every device"))
NEEDED = ("mc", "sens", "mid_two", "mid_proxy", "mid_all", "mc3")


class FiguresError(Exception):
    pass


def wall(cpu):
    return cpu / (CORES * USE) / HOUR


def number(value):
    return f"{value:,.0f}".replace(",", " ")


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path}: figures missing, and analyse.py writes them")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FiguresError(f"{path}: not a JSON file ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict) or not data["figures"]:
        raise FiguresError(f"{path}: no figures per cell")
    for cell, values in data["figures"].items():
        if not isinstance(values, dict):
            raise FiguresError(f"{path}: {cell} holds no figures")
        for part in NEEDED:
            for key in (f"{part}_transients", f"{part}_cpu"):
                if not isinstance(values.get(key), (int, float)) or isinstance(values.get(key), bool):
                    raise FiguresError(f"{path}: {cell} has no {key}")
    if "fa_1" not in data["figures"]:
        raise FiguresError(f"{path}: no figures of fa_1")
    return data["figures"]


def print_tables(figures):
    cells = {cell: Counter(values) for cell, values in figures.items()}

    # parts of the whole run
    totals = Counter()
    for values in cells.values():
        for part in ("mc", "sens", "mid_two", "mid_proxy", "mid_all", "seed", "mc3"):
            totals[part + "_transients"] += values[part + "_transients"]
            totals[part + "_cpu"] += values[part + "_cpu"]
    print("| Part | Transients | ngspice CPU (h) | Wall on 8 cores (h) |")
    print("|---|---|---|---|")
    for part, name in PARTS:
        cpu = totals[part + "_cpu"]
        print(f"| {name} | {number(totals[part + '_transients'])} | {cpu / HOUR:.1f} | {wall(cpu):.1f} |")
    for part, name in ENDS:
        transients = (totals["mc_transients"] + totals["sens_transients"] + totals["seed_transients"]
                      + totals[part + "_transients"])
        cpu = totals["mc_cpu"] + totals["sens_cpu"] + totals["seed_cpu"] + totals[part + "_cpu"]
        print(f"| Whole run, midpoints of {name} | {number(transients)} | {cpu / HOUR:.1f} | {wall(cpu):.1f} |")
    cpu = totals["mc3_cpu"]
    print(f"| Monte Carlo, 3 by 3, for comparison | {number(totals['mc3_transients'])} | {cpu / HOUR:.1f} | "
          f"{wall(cpu):.1f} |")
    print()

    # per cell
    print("| Cell | One sample (CPU s) | Monte Carlo | Sensitivity | Midpoints, two devices | "
          "Midpoints, middle-row pick | Midpoints, every device | Second seed | Sum with the pick |")
    print("|---|---|---|---|---|---|---|---|---|")
    sums = Counter()
    for cell, values in cells.items():
        whole = values["mc_cpu"] + values["sens_cpu"] + values["mid_proxy_cpu"] + values["seed_cpu"]
        seed = f"{values['seed_cpu'] / HOUR:.2f}" if values["seed_transients"] else "none"
        print(f"| {cell} | {number(values['mc_cpu'] / SAMPLES)} | {values['mc_cpu'] / HOUR:.2f} | "
              f"{values['sens_cpu'] / HOUR:.2f} | {values['mid_two_cpu'] / HOUR:.2f} | "
              f"{values['mid_proxy_cpu'] / HOUR:.2f} | {values['mid_all_cpu'] / HOUR:.2f} | {seed} | "
              f"{whole / HOUR:.2f} |")
        for key in ("mc_cpu", "sens_cpu", "mid_two_cpu", "mid_proxy_cpu", "mid_all_cpu", "seed_cpu"):
            sums[key] += values[key]
        sums["whole"] += whole
    print(f"| all ten | {number(sums['mc_cpu'] / SAMPLES)} | {sums['mc_cpu'] / HOUR:.2f} | "
          f"{sums['sens_cpu'] / HOUR:.2f} | {sums['mid_two_cpu'] / HOUR:.2f} | {sums['mid_proxy_cpu'] / HOUR:.2f} | "
          f"{sums['mid_all_cpu'] / HOUR:.2f} | {sums['seed_cpu'] / HOUR:.2f} | {sums['whole'] / HOUR:.2f} |")
    print()

    # share of fa_1
    full_adder = cells["fa_1"]
    for part, name in ENDS:
        alone = full_adder["mc_cpu"] + full_adder["sens_cpu"] + full_adder[part + "_cpu"] + full_adder["seed_cpu"]
        whole = totals["mc_cpu"] + totals["sens_cpu"] + totals["seed_cpu"] + totals[part + "_cpu"]
        print(f"midpoints of {name}: fa_1 {round(alone / HOUR, 1)} CPU h, share {round(alone / whole, 3)}, "
              f"nine others {round((whole - alone) / HOUR, 1)} CPU h, wall {round(wall(whole - alone), 2)} h")
    others = totals["mc_cpu"] - full_adder["mc_cpu"]
    print(f"Monte Carlo of the nine others: {round(others / HOUR, 1)} CPU h, wall {round(wall(others), 2)} h")


def main():
    parser = argparse.ArgumentParser(description="extrapolated LVF cost per part and cell")
    parser.add_argument("figures", nargs="?", type=Path, default=FIGURES, help="figures.json of analyse.py")
    arguments = parser.parse_args()
    try:
        figures = read_figures(arguments.figures)
    except FiguresError as error:
        raise SystemExit(f"tables.py: {error}") from None
    print_tables(figures)


if __name__ == "__main__":
    main()
