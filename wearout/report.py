# -----------------------------------------------------------------------------
# report.py
# Short run reports in Markdown
# -----------------------------------------------------------------------------
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wearout.card import TEN_YEARS
from wearout.stress import STATES
from wearout.study import S0V1_SECONDS


def commit_label():
    """The checkout's commit, and whether tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
        return commit + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "none (not a git checkout)"


def run_label(command):
    """Names the run: command, commit and date."""
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"`{command}` at commit {commit_label()}, {date}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def ageing_report(cell, result, shifts, injection, card, profile, run):
    total = result.total.merge(shifts, on="device")
    labels = {"bti": "BTI", "hci": "HCI", "drive": "drive", "off": "OFF", "idle": "idle"}
    state_rows = [[row.device, row.type, f"{row.w:g}/{row.l:g}", str(row.stage)]
                  + [f"{getattr(row, f'{state}_fraction') * 100:.2f}" for state in STATES]
                  for row in total.itertuples(index=False)]
    shift_rows = [[row.device, f"{row.bti_vth_eq_s:.3g}", f"{row.hci_vth_eq_s:.3g}", f"{row.off_vth_eq_s:.3g}",
                   f"{row.bti_mu_eq_s:.3g}", f"{row.hci_mu_eq_s:.3g}", f"{row.off_mu_eq_s:.3g}",
                   f"{row.dvth * 1e3:.3f}", f"{row.mobility_loss * 100:.3f}"]
                  for row in total.itertuples(index=False)]
    injection_rows = [[row.device, f"{row.requested_dvth * 1e3:.3f}", f"{row.requested_loss * 100:.3f}",
                       f"{row.dvth * 1e3:.3f}", f"{row.dmu * 100:.3f}", f"{row.measured_dvth * 1e3:.3f}",
                       f"{row.measured_loss * 100:.3f}"]
                      for row in injection.itertuples(index=False)]
    vth_rows = [[device, f"{values[0]:.4f}", f"{values[-1]:.4f}"] for device, (grid, values) in result.vth.items()]
    top_bias = next(iter(result.vth.values()))[0][-1]
    return "\n".join([
        f"# Ageing of {cell}",
        "",
        f"Run: {run}.",
        f"Card {card.name}, profile {profile.name}, reference supply {result.vdd_ref:g} V, "
        f"lifetime {profile.lifetime_s:.4g} s.",
        "",
        "## 1. Stress states",
        "",
        "The share of the booked window that each device spends in each state is given below, in percent.",
        "",
        _table(["Device", "Type", "W/L (um)", "Stage"] + [labels[state] for state in STATES], state_rows),
        "",
        "## 2. Equivalent times and requested shifts",
        "",
        f"Equivalent times are seconds at the reference supply over the lifetime. The stress supply is "
        f"{profile.supply_v if profile.supply_v is not None else result.vdd_ref:g} V, at which HCI is booked. "
        "The requested shifts are the sums over mechanisms.",
        "",
        _table(["Device", "BTI vth (s)", "HCI vth (s)", "OFF vth (s)", "BTI mu (s)", "HCI mu (s)", "OFF mu (s)",
                "dVth (mV)", "Mobility loss (%)"], shift_rows),
        "",
        "## 3. Injection",
        "",
        "Each request is turned into the instance parameters dvth and dmu by the calibration of the device's "
        "geometry. The measured shifts come from a DC sweep of the aged device alone at 50 mV drain bias, "
        "against the same geometry at zero shift.",
        "",
        _table(["Device", "Requested dVth (mV)", "Requested loss (%)", "dvth (mV)", "dmu (%)",
                "Measured dVth (mV)", "Measured loss (%)"], injection_rows),
        "",
        "## 4. Threshold voltages used by the classifier",
        "",
        "Each device is on while its gate drive exceeds its VTH at the sample's source-bulk bias, taken by "
        "linear extrapolation at the peak transconductance at 50 mV drain bias and interpolated between the "
        "measured biases.",
        "",
        _table(["Device", "VTH at 0 V (V)", f"VTH at {top_bias:g} V (V)"], vth_rows),
        "",
    ])


def seed_report(table, profile, card, run):
    """Shift of every device under each seed, and the spread that the seed leaves."""
    seeds = sorted(table["seed"].unique())
    lines = [
        "# Seed study of the activity window",
        "",
        f"Run: {run}.",
        f"Card {card.name}, profile {profile.name} with seeds {', '.join(str(seed) for seed in seeds)}.",
        "",
        "The window places each pin's edges so that its high time and toggle count are those of the profile, "
        "and the seed only orders the dwells. What the seed still moves is the joint state of several pins. "
        "The spread of a shift is its largest minus its smallest value over the seeds, given in percent of "
        "the mean.",
        "",
        "## 1. Largest spread per cell",
        "",
        "The table below gives, for each cell, the device whose threshold shift and mobility loss move most.",
        "",
    ]
    spread = table.groupby(["cell", "device"]).agg(
        dvth_mean=("dvth", "mean"), dvth_spread=("dvth", lambda values: values.max() - values.min()),
        loss_mean=("mobility_loss", "mean"),
        loss_spread=("mobility_loss", lambda values: values.max() - values.min())).reset_index()
    spread["dvth_pct"] = 100 * spread["dvth_spread"] / spread["dvth_mean"]
    spread["loss_pct"] = 100 * spread["loss_spread"] / spread["loss_mean"]
    rows = []
    for cell, group in spread.groupby("cell", sort=False):
        worst_dvth = group.loc[group["dvth_pct"].idxmax()]
        worst_loss = group.loc[group["loss_pct"].idxmax()]
        rows.append([cell, worst_dvth["device"], f"{worst_dvth['dvth_mean'] * 1e3:.3f}",
                     f"{worst_dvth['dvth_pct']:.3f}", worst_loss["device"],
                     f"{worst_loss['loss_mean'] * 100:.3f}", f"{worst_loss['loss_pct']:.3f}"])
    lines += [_table(["Cell", "Device", "dVth (mV)", "Spread (%)", "Device", "Mobility loss (%)", "Spread (%)"],
                     rows), ""]

    lines += ["## 2. Every device", "",
              "Threshold shift in mV under each seed, with its spread.", ""]
    rows = []
    for (cell, device), group in table.groupby(["cell", "device"], sort=False):
        values = group.set_index("seed")["dvth"]
        row = spread[(spread["cell"] == cell) & (spread["device"] == device)].iloc[0]
        rows.append([cell, device] + [f"{values[seed] * 1e3:.3f}" for seed in seeds] + [f"{row['dvth_pct']:.3f}"])
    lines += [_table(["Cell", "Device"] + [f"Seed {seed}" for seed in seeds] + ["Spread (%)"], rows), ""]
    return "\n".join(lines), spread


# -- Histograms ----------------------------------------------------------------

def histogram(values, unit, bins=10, width=40):
    """A text histogram of the values, one line per bin with its count."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("a histogram needs finite values")
    low, high = float(values.min()), float(values.max())
    if high == low:
        return [f"    {low:12.4g} {unit:>4} | {'#' * width} {values.size}"]
    counts, edges = np.histogram(values, bins=bins, range=(low, high))
    peak = counts.max()
    return [f"    {edges[index]:12.4g} to {edges[index + 1]:<12.4g} {unit:>4} | "
            f"{'#' * round(width * count / peak):<{width}} {count}"
            for index, count in enumerate(counts)]


# -- Inverter bench ------------------------------------------------------------

def _fit_row(label, fit):
    if isinstance(fit, Exception):
        return [label, "not fitted", "", "", str(fit)]
    return [label, f"{fit.A:.4g} ± {fit.A_error:.2g}", f"{fit.m:.4g} ± {fit.m_error:.2g}",
            f"{fit.n:.4g} ± {fit.n_error:.2g}", f"{fit.points} points"]


def inverter_report(result, figures, notes, recovery, vdd, run):
    direct = result.shift("ten years")
    lines = [
        "# Inverter bench of sky130_fd_sc_hd__inv_1",
        "",
        f"Run: {run}.",
        f"The extracted inv_1 at {vdd:g} V. Fresh VINV {result.fresh.vinv * 1e3:.3f} mV and IDC "
        f"{result.fresh.idc * 1e6:.4f} uA from the DC sweep, {result.self_bias.vinv * 1e3:.3f} mV and "
        f"{result.self_bias.idc * 1e6:.4f} uA from the self-biased inverter.",
        "",
        "## 1. Bench figures",
        "",
        "The figures below are those that the bench prints for signoff, which holds them to the spec rows of "
        "`signoff/wearout_ci.toml`. A figure that could not be decided is listed under the table with its reason.",
        "",
        _table(["Figure", "Value"], [[name, f"{value:.6g}"] for name, value in figures.items()]),
        "",
    ]
    lines += [f"- Not decided: {note}" for note in notes] + ([""] if notes else [])

    # stress data
    lines += ["## 2. Stressed points", "",
              f"S0V1 iterations of {S0V1_SECONDS:g} s at each stress voltage, shifts through the time "
              "mapping and VINV measured at the corner supply. The table gives the VINV shift in mV.", ""]
    rows = []
    for voltage in result.voltages:
        rows.append([f"{voltage:.4f}"] + [f"{result.shift(f'mapped {voltage:.4f} {count}') * 1e3:.4f}"
                                          for count in result.iterations])
    lines += [_table(["VSTRESS (V)"] + [f"N = {count}" for count in result.iterations], rows), ""]

    # fits
    lines += ["## 3. Power-law fits", "",
              "Each fit is value = A V^m t^n over the 40 stressed points, with t the stress time in seconds and "
              "lmfit's standard errors. dIDC is relative to the fresh IDC.", ""]
    names = {"vinv": "dVINV (V)", "idc": "dIDC / IDC"}
    lines += [_table(["Quantity", "A", "m", "n", "Note"],
                     [_fit_row(names.get(label, label), fit) for label, fit in result.fits.items()]), ""]

    # extrapolation
    rows = [["direct run, card through the time mapping", f"{direct * 1e3:.4f}", ""]]
    single = result.fits["vinv"]
    if isinstance(single, Exception):
        rows.append(["single power law of dVINV", "not fitted", str(single)])
    else:
        predicted = single.predict(vdd, TEN_YEARS)
        rows.append(["single power law of dVINV", f"{predicted * 1e3:.4f}", f"{(predicted - direct) * 1e3:+.4f}"])
    for label in ("ten years, per-device laws", "ten years, thresholds alone"):
        if label in result.points:
            rows.append([label.replace("ten years, ", "").replace("laws", "laws, simulated")
                         .replace("thresholds alone", "direct thresholds, mobility left out, simulated"),
                         f"{result.shift(label) * 1e3:.4f}", f"{(result.shift(label) - direct) * 1e3:+.4f}"])
    lines += ["## 4. Extrapolation to ten years at the corner supply", "",
              "The direct run applies ten years of S0V1 at the corner supply through the card, which no fit saw. "
              "The table gives the VINV shift and its difference from the direct run, in mV.", "",
              _table(["Method", "dVINV (mV)", "Difference (mV)"], rows), ""]
    sentence = f"The direct run moves IDC by {result.shift('ten years', 'idc') / result.fresh.idc * 100:.2f}%."
    if not isinstance(result.fits["idc"], Exception):
        sentence += (f" The single power law of dIDC extrapolates to "
                     f"{result.fits['idc'].predict(vdd, TEN_YEARS) * 100:.2f}%.")
    lines += [sentence, ""]

    # recovery
    lines += ["## 5. Exponent recovery", "",
              "Synthetic stress data from known C, m and n with 3% Gaussian relative fluctuation and fixed seeds, "
              "four voltages from 2.0 to 2.4 V and ten times, fitted and compared with the known values.", ""]
    rows = [[row["set"], row["grid"], str(row["seed"]), f"{row['fit'].A:.4e}", f"{row['errors']['C'] * 100:+.1f}",
             f"{row['fit'].m:.3f}", f"{row['errors']['m'] * 100:+.2f}", f"{row['fit'].n:.4f}",
             f"{row['errors']['n'] * 100:+.2f}", "met" if row["met"] else "missed"]
            for row in recovery]
    lines += [_table(["Set", "Grid", "Seed", "C", "C error (%)", "m", "m error (%)", "n", "n error (%)",
                      "Bounds"], rows), ""]

    # histograms
    pairs = [(label, label.replace("mapped", "direct", 1)) for label in result.points if label.startswith("mapped ")]
    lines += ["## 6. Histograms of every error", "",
              "Mapped against directly evaluated shifts, VINV difference at each stressed point:", "", "```",
              *histogram([(result.points[a].vinv - result.points[b].vinv) * 1e6 for a, b in pairs], "uV"), "```", ""]
    for label, fit in result.fits.items():
        if isinstance(fit, Exception):
            continue
        voltage, time, value = result.fit_data[label]
        residual = (fit.predict(voltage, time) / value - 1.0) * 100
        lines += [f"Relative residuals of the {label} fit:", "", "```", *histogram(residual, "%"), "```", ""]
    errors = [row["errors"][key] * 100 for row in recovery for key in ("C", "m", "n")]
    lines += ["Recovery errors of C, m and n:", "", "```", *histogram(errors, "%"), "```", ""]
    return "\n".join(lines)


# -- Grid study ----------------------------------------------------------------

def grid_report(studies, corners, run, copied=True):
    """Misses of bilinear lookup before and after refinement, per timing group.

    copied marks the report of the committed grids, whose copy is kept in reports/."""
    from wearout.grids import TARGET
    source = "; copied from build/reports/" if copied else ""
    lines = [f"<!-- Generated by wearout grids (wearout/report.py){source}. -->",
             "# Index grid study", "",
             f"Run: {run}. Corners: {', '.join(corner.name for corner in corners)}.", "",
             "Each round simulates every side state of a timing group on its grid with every interval's midpoint "
             "added, on both axes, and looks up each midpoint bilinearly from the grid's own points. The arcs bound "
             "is 5% or 2 ps, whichever is larger, and a midpoint misses when the lookup is further from the "
             f"direct run than {TARGET:g} of it, for any of cell_rise, cell_fall, rise_transition and "
             "fall_transition. Each interval with a miss gains its midpoint, and the next round checks the new "
             "grid. The shipped points are kept.", "",
             "The table gives the shipped grid's misses (first round) and the final grid's (last round). "
             "Worst is the largest error over the arcs bound, so 1.00 is on the bound.", ""]
    rows = []
    for cell, rounds in studies:
        first, last = rounds[0], rounds[-1]
        for key in first.grids:
            start, end = first.grids[key], last.grids[key]
            rows.append([cell.name.replace("sky130_fd_sc_hd__", ""), f"{key[1]} to {key[0]}",
                         f"{len(start.slews)} x {len(start.loads)}", f"{len(end.slews)} x {len(end.loads)}",
                         str(len(rounds)), f"{first.misses[key].missed} of {first.misses[key].points}",
                         f"{first.misses[key].worst_ratio:.2f}", f"{last.misses[key].missed} of {last.misses[key].points}",
                         f"{last.misses[key].worst_ratio:.2f}"])
    lines += [_table(["Cell", "Arc", "Shipped grid", "Final grid", "Rounds", "Misses before", "Worst before",
                      "Misses after", "Worst after"], rows), ""]
    lines += ["The worst midpoint of each group, first and last round:", ""]
    for cell, rounds in studies:
        for key in rounds[0].grids:
            lines.append(f"- {cell.name.replace('sky130_fd_sc_hd__', '')} {key[1]} to {key[0]}: "
                         f"{rounds[0].misses[key].worst}; after: {rounds[-1].misses[key].worst}")
    unmet = [(cell.name, key, rounds[-1].misses[key]) for cell, rounds in studies for key in rounds[-1].grids
             if rounds[-1].misses[key].missed]
    lines += ["", "Groups that still miss after the last round: " +
              ("none." if not unmet else ", ".join(f"{name} {key[1]} to {key[0]} ({item.missed} midpoints)"
                                                   for name, key, item in unmet) + "."), ""]
    return "\n".join(lines)


# -- Kit median study ----------------------------------------------------------

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KIT_FLOOR_PS = 1e-3
MEDIAN_AGREEMENT_PCT = 0.01
WORST_SHOWN = 5


class ReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    table: str
    index: str
    own_ps: float
    kit_ps: float

    @property
    def conditioned(self):
        return "@" in self.arc

    @property
    def error_pct(self):
        # Same floor on the kit value as signoff, so a zero entry cannot divide by zero.
        return 100.0 * abs(self.own_ps - self.kit_ps) / max(abs(self.kit_ps), KIT_FLOOR_PS)


@dataclass(frozen=True)
class Spread:
    entries: int
    median: float
    worst: float


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def read_reference(path):
    """Delay and slew entries of signoff's reference CSV, and the count of constraint rows left out."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} not found; run signoff with the reference check first")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows:
        raise ReportError(f"{path} is empty")
    header = rows[0]
    missing = [name for name in REFERENCE_COLUMNS if name not in header]
    if missing:
        raise ReportError(f"{path}: the header lacks {', '.join(missing)}")
    column = {name: header.index(name) for name in REFERENCE_COLUMNS}
    entries, constraints = [], 0
    for number, row in enumerate(rows[1:], 2):
        where = f"{path} line {number}"
        if len(row) != len(header):
            raise ReportError(f"{where}: {len(row)} fields where the header has {len(header)}")
        values = {name: row[index].strip() for name, index in column.items()}
        if not values["cell"] or not values["arc"]:
            raise ReportError(f"{where}: no cell or arc")
        if values["table"].endswith("_constraint"):
            constraints += 1
            continue
        if values["table"] not in NLDM_TABLES:
            raise ReportError(f"{where}: table {values['table']!r} is no delay, slew or constraint table")
        entries.append(Entry(values["cell"], values["arc"], values["table"], values["index"],
                             _number(values["own_ps"], f"{where} own_ps"), _number(values["kit_ps"], f"{where} kit_ps")))
    if not entries:
        raise ReportError(f"{path} holds no delay or slew entry")
    return entries, constraints


def spread(entries):
    errors = [entry.error_pct for entry in entries]
    if not errors:
        return Spread(0, math.nan, math.nan)
    return Spread(len(errors), float(np.median(errors)), float(max(errors)))


def split_by(entries, key):
    """Spread of each group of entries, by the sorted value of key."""
    groups = {}
    for entry in entries:
        groups.setdefault(key(entry), []).append(entry)
    return {name: spread(groups[name]) for name in sorted(groups)}


def read_signoff(directory, corner):
    """The reference figure, item, bound and notes of one corner from signoff's report.json."""
    path = Path(directory) / "report.json"
    if not path.is_file():
        raise ReportError(f"{path} not found; run signoff with the reference check first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    check = report.get("checks", {}).get("reference")
    if check is None:
        raise ReportError(f"{path}: the reference check did not run")
    if check.get("status") not in ("pass", "fail"):
        raise ReportError(f"{path}: the reference check ended {check.get('status')!r}, so nothing was decided")
    name = f"kit_median_error_{corner}_extracted_pct"
    if name not in report.get("figures", {}):
        raise ReportError(f"{path}: no figure {name}")
    item = next((item for item in check.get("items", []) if item.get("name") == f"{corner}/extracted"), None)
    if item is None or item.get("status") not in ("pass", "fail"):
        raise ReportError(f"{path}: no decided item {corner}/extracted")
    bound = re.search(r"\(at most ([-+\d.eE]+)\)", item.get("text", ""))
    count = re.search(r"the median of (\d+) entries", item.get("text", ""))
    if not bound or not count:
        raise ReportError(f"{path}: the item {corner}/extracted reads {item.get('text')!r}, without its bound "
                          "and count")
    return {"corner": corner, "median": float(report["figures"][name]), "figure": name, "bound": float(bound[1]),
            "entries": int(count[1]), "status": item["status"], "verdict": report.get("verdict"),
            "version": report.get("version"), "notes": list(check.get("notes", [])),
            "inputs": dict(report.get("inputs", {}))}


def library_run(path, signed):
    """The run named in a written Liberty's header, which must be the file that signoff read."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} not found")
    data = path.read_bytes()
    digest = next((value for name, value in signed.items() if Path(name) == path), None)
    if digest is None:
        raise ReportError(f"signoff did not read {path}")
    if hashlib.sha256(data).hexdigest() != digest:
        raise ReportError(f"{path} has changed since signoff read it")
    match = re.search(r"Generated by wearout library \(wearout/writer\.py\) from (.+?), run (`[^`]+` at commit .+?)"
                      r"\s*\*/", data.decode())
    if not match:
        raise ReportError(f"{path}: no run is named in its header")
    return f"{match[2]}, from {match[1]}"


def _percent(value):
    return "none" if math.isnan(value) else f"{value:.2f}"


def kit_median_report(entries, constraints, signed, library, commands, run):
    """Datasheet of the kit median study of the fresh corner."""
    pooled, defaults = spread(entries), spread([entry for entry in entries if not entry.conditioned])
    if pooled.entries != signed["entries"]:
        raise ReportError(f"the CSV holds {pooled.entries} delay and slew entries, signoff counted "
                          f"{signed['entries']}")
    if abs(pooled.median - signed["median"]) > MEDIAN_AGREEMENT_PCT:
        raise ReportError(f"the CSV gives a median of {pooled.median:.4f}%, signoff {signed['median']:.4f}%")
    cells = split_by(entries, lambda entry: entry.cell)
    cell_defaults = split_by([entry for entry in entries if not entry.conditioned], lambda entry: entry.cell)
    kinds = split_by(entries, lambda entry: entry.table)
    kind_defaults = split_by([entry for entry in entries if not entry.conditioned], lambda entry: entry.table)
    bound, holds = signed["bound"], signed["median"] <= signed["bound"]
    corner = signed["corner"]
    missing = sorted(name for name, cell in cells.items() if cell.median > bound)
    worst = sorted(entries, key=lambda entry: (-entry.error_pct, entry.cell, entry.arc, entry.table, entry.index))
    lines = [
        f"<!-- Generated by wearout kit-median (wearout/report.py), run {run}; copied from build/reports/. -->",
        "# Kit median study of the fresh corner",
        "",
        "The library writes the default timing group of every arc as the slowest of its sensitising side states, "
        "and beside it one when-conditioned copy per side state where a group has two or more. Finding R9 of "
        "the Design review, section 1, holds that the kit's tables of multi-input cells follow one side state, "
        "so the slowest-state rule may move the written tables away from the kit's. This study measures that "
        "distance on the seven request cells, extracted, at the fresh corner, against the bound of "
        f"{bound:g}% on the median error of delays and slews.",
        "",
        "## 1. Runs",
        "",
        "The study was built and judged by the runs below, in this order. The aged corner is not part of "
        "the study. The locked limits give it unlike_kit, so the reference check never compares it with the "
        "kit, and the study writes no aged Liberty.",
        "",
        _table(["Step", "Run"], [[step, text] for step, text in commands] + [
            ["Liberty", library],
            ["Judgement", f"`signoff run signoff/wearout_kit_median.toml --only reference`, signoff "
                          f"{signed['version']}, verdict {signed['verdict']}"],
            ["Report", run]]),
        "",
        "Each written delay and slew entry that lies inside the range of the kit's table of the same arc is "
        "compared with the kit's value there. A conditioned group is compared with the slowest of the kit's "
        "groups whose condition can hold with its own, and a default group with the slowest of all the kit's "
        "groups of its arc. The error of an entry is abs(own - kit) / kit.",
        "",
        "## 2. Pooled median",
        "",
        f"The pooled median over the corner is **{_percent(signed['median'])}%** against the bound of "
        f"{bound:g}% ({signed['figure']}, {signed['entries']} entries, signoff item {corner}/extracted "
        f"{signed['status']}). The table below gives the same median with the conditioned copies left out, so "
        "that their effect can be seen.",
        "",
        _table(["Entries counted", "Entries", "Median (%)", "Worst (%)"], [
            ["default and conditioned groups", str(pooled.entries), _percent(pooled.median), _percent(pooled.worst)],
            ["default groups only", str(defaults.entries), _percent(defaults.median), _percent(defaults.worst)]]),
        "",
        "## 3. Median by cell",
        "",
        "The table below splits the entries by cell. The share is that of the pooled entries, which sets the "
        "weight of the cell in the pooled median. The last two columns count the default groups only.",
        "",
        _table(["Cell", "Entries", "Share (%)", "Median (%)", "Worst (%)", "Default entries",
                "Default median (%)"],
               [[name, str(cell.entries), f"{100 * cell.entries / pooled.entries:.1f}", _percent(cell.median),
                 _percent(cell.worst),
                 str(cell_defaults.get(name, Spread(0, math.nan, math.nan)).entries),
                 _percent(cell_defaults.get(name, Spread(0, math.nan, math.nan)).median)]
                for name, cell in cells.items()]),
        "",
        "## 4. Median by table",
        "",
        "The table below splits the same entries by the kind of table.",
        "",
        _table(["Table", "Entries", "Median (%)", "Worst (%)", "Default entries", "Default median (%)"],
               [[name, str(kind.entries), _percent(kind.median), _percent(kind.worst),
                 str(kind_defaults.get(name, Spread(0, math.nan, math.nan)).entries),
                 _percent(kind_defaults.get(name, Spread(0, math.nan, math.nan)).median)]
                for name, kind in kinds.items()]),
        "",
        "## 5. Largest errors",
        "",
        f"The {min(WORST_SHOWN, len(worst))} largest errors are listed below. The index gives the entry's slew "
        "and load positions in the written table, counted from 0.",
        "",
        _table(["Cell", "Arc", "Table", "Index", "Own (ps)", "Kit (ps)", "Error (%)"],
               [[entry.cell, entry.arc, entry.table, entry.index, f"{entry.own_ps:g}", f"{entry.kit_ps:g}",
                 _percent(entry.error_pct)] for entry in worst[:WORST_SHOWN]]),
        "",
        "## 6. Result",
        "",
    ]
    if holds:
        result = (f"The slowest-state rule holds at the fresh corner. With the conditioned copies counted, the "
                  f"pooled median of {_percent(signed['median'])}% lies within the bound of {bound:g}%.")
    else:
        result = (f"The slowest-state rule does not hold at the fresh corner. With the conditioned copies counted, "
                  f"the pooled median of {_percent(signed['median'])}% is over the bound of {bound:g}%.")
    if missing:
        result += (f" The cells whose own median is over {bound:g}% are "
                   + ", ".join(f"{name} ({_percent(cells[name].median)}%)" for name in missing) + ".")
    else:
        result += f" No cell's own median is over {bound:g}%."
    lines.append(result)
    lines.append("")
    if constraints:
        lines += [f"The CSV also holds {constraints} constraint entries, which are not part of this figure.", ""]
    if signed["notes"]:
        lines += ["## 7. Notes of the check", "", "The reference check printed the notes below.", ""]
        lines += [f"- {note}" for note in signed["notes"]] + [""]
    return "\n".join(lines)


# -- Library build -------------------------------------------------------------

PLAN_TRANSIENTS = 3724
PLAN_MINUTES = 34
PERCENT_FLOOR_PS = 10.0


def _default_tables(path):
    """Tables of every default timing group of a written Liberty, in ps, by (cell, arc, kind)."""
    from wearout.liberty import TABLE_KINDS, LibertyError, read_library
    try:
        library = read_library(path)
    except LibertyError as error:
        raise ReportError(str(error)) from None
    scale = library.time_scale / 1e-12
    tables = {}
    for cell in library.cells.values():
        for group in cell.groups:
            if group.when is not None:
                continue
            arc = f"{group.related_pin} to {group.pin} ({group.timing_sense})"
            for kind in TABLE_KINDS:
                if kind not in group.tables:
                    raise ReportError(f"{path}: {cell.name} {arc} has no {kind} table")
                if (cell.name, arc, kind) in tables:
                    raise ReportError(f"{path}: {cell.name} {arc} has more than one default {kind} table")
                tables[(cell.name, arc, kind)] = group.tables[kind].values * scale
    if not tables:
        raise ReportError(f"{path} holds no timing table")
    return tables


def aging_changes(fresh_path, aged_path):
    """Aged against fresh, entry by entry, per cell and table kind: ps and percent."""
    fresh, aged = _default_tables(fresh_path), _default_tables(aged_path)
    if set(fresh) != set(aged):
        raise ReportError(f"{fresh_path} and {aged_path} differ in their cells or arcs")
    changes = {}
    for key in fresh:
        if fresh[key].shape != aged[key].shape:
            raise ReportError(f"{key[0]} {key[1]} {key[2]}: the two corners differ in grid")
        delta = (aged[key] - fresh[key]).ravel()
        base = fresh[key].ravel()
        kept = np.abs(base) >= PERCENT_FLOOR_PS
        entry = changes.setdefault((key[0], key[2]), {"ps": [], "pct": []})
        entry["ps"] += list(delta)
        entry["pct"] += list(100 * delta[kept] / base[kept])
    return changes


def library_report(summary, lib_dir, signoff_dir, run):
    from wearout.library import library_name
    from wearout.kit import FRESH, corner
    from wearout.provenance import ProvenanceError, liberty_header
    lib_dir, signoff_dir = Path(lib_dir), Path(signoff_dir)
    aged_names = [name for name in summary["corners"] if name != FRESH.name]
    if len(aged_names) != 1 or FRESH.name not in summary["corners"]:
        raise ReportError(f"the build's corners {', '.join(summary['corners'])} are not {FRESH.name} and one aged "
                          f"corner")
    fresh_path = lib_dir / f"{library_name(FRESH)}.lib"
    aged_path = lib_dir / f"{library_name(corner(aged_names[0]))}.lib"
    try:
        headers = {path.name: liberty_header(path) for path in (fresh_path, aged_path)}
    except ProvenanceError as error:
        raise ReportError(str(error)) from None
    report = signoff_dir / "report.json"
    if not report.is_file():
        raise ReportError(f"{report} not found; run signoff on the library first")
    signed = json.loads(report.read_text())
    median_key = f"kit_median_error_{FRESH.name}_extracted_pct"
    if median_key not in signed.get("figures", {}):
        raise ReportError(f"{report} holds no figure {median_key}")
    changes = aging_changes(fresh_path, aged_path)

    lines = ["<!-- Generated by wearout library-report (wearout/report.py); copied from build/reports/. -->",
             "# Library build", "",
             f"Build: {summary['run']}. Sign-off: `signoff run` of `{signoff_dir.name}`, verdict "
             f"{signed.get('verdict', 'not given')}. Report: {run}.", "",
             "## 1. Cells", "",
             "The table gives each cell's shipped timing groups, the when-conditioned copies written beside them, "
             "the side states simulated at each corner and the index grid of each group (slews by loads).", ""]
    rows = [[name.replace("sky130_fd_sc_hd__", ""), str(cell["groups"]), str(cell["conditioned"]),
             str(cell["states"]), ", ".join(f"{arc} {size[0]} x {size[1]}" for arc, size in cell["grids"].items())]
            for name, cell in summary["cells"].items()]
    lines += [_table(["Cell", "Groups", "Conditioned", "Side states", "Grids"], rows), ""]

    lines += ["Each written Liberty names in its header comment what it was made under, as below.", ""]
    for name, header in headers.items():
        lines += [f"`{name}`:", "", *(f"- {line}" for line in header), ""]

    cpu_use = summary["cpu_seconds"] / (summary["wall_seconds"] * summary["workers"])
    lines += ["## 2. Cost", "",
              f"The build ran {summary['transients']} transients over the corners {', '.join(summary['corners'])}, "
              f"in {summary['decks']} decks (one per cell, corner and side state, all in one pool run), of which "
              f"{summary['cached']} came from the result cache and cost no simulation here. The plan's first, "
              "naive measurement is given beside it.", "",
              _table(["Run", "Transients", "ngspice CPU (s)", "Wall time (s)", "Workers", "CPU use"],
                     [["this build", str(summary["transients"]), f"{summary['cpu_seconds']:.0f}",
                       f"{summary['wall_seconds']:.0f}", str(summary["workers"]), f"{cpu_use:.2f}"],
                      ["plan, fresh corner on shipped grids, processes not held to one thread",
                       str(PLAN_TRANSIENTS), "not measured", f"{PLAN_MINUTES * 60}", "8", "not measured"]]), ""]

    lines += ["## 3. Kit comparison", "",
              f"signoff's reference check gives a median error of {signed['figures'][median_key]:.2f}% for the "
              f"delays and slews of the fresh corner against the kit's {FRESH.name} tables, default and "
              "conditioned groups counted, against the specification's 10%. The aged corner is not compared.", ""]

    lines += ["## 4. Ageing", "",
              f"The table gives, per cell and table kind, the change of every entry of the default groups from "
              f"the fresh to the aged corner, in ps and in percent. Percentages leave out entries whose fresh "
              f"value lies within {PERCENT_FLOOR_PS:g} ps of zero, where a slow input ramp makes the delay small "
              "or negative. Worst is the largest change in size.", ""]
    rows = []
    for (name, kind), change in changes.items():
        ps, pct = np.asarray(change["ps"]), np.asarray(change["pct"])
        rows.append([name.replace("sky130_fd_sc_hd__", ""), kind, str(ps.size), f"{np.median(ps):+.2f}",
                     f"{ps[np.argmax(np.abs(ps))]:+.2f}",
                     f"{np.median(pct):+.2f}" if pct.size else "none",
                     f"{pct[np.argmax(np.abs(pct))]:+.2f}" if pct.size else "none"])
    lines += [_table(["Cell", "Table", "Entries", "Median (ps)", "Worst (ps)", "Median (%)", "Worst (%)"], rows), ""]
    for kind in sorted({kind for _, kind in changes}):
        pooled = [value for (name, other), change in changes.items() if other == kind for value in change["pct"]]
        lines += [f"Change of {kind} from fresh to aged, every cell:", "", "```", *histogram(pooled, "%"), "```", ""]
    lines += lvf_cost_section(summary.get("lvf"))
    return "\n".join(lines)


# the plan's estimate of the full LVF on 3 by 3 grids, before batching, in CPU hours
PLAN_LVF_HOURS = (25, 28)

# least and greatest mean start of an ngspice session of one cell's LVF decks, in seconds of ngspice CPU,
# as the LVF cost report measured them at commit bfec360 (tools/lvf_cost)
SESSION_START_S = (6.5, 10.7)


def lvf_cost_section(lvf):
    """Section 5 of the library report: what the LVF of the build cost, cell by cell."""
    lines = ["## 5. LVF cost", ""]
    if lvf is None:
        return lines + ["The build asked for no LVF.", ""]
    try:
        cells, wall, workers, cpu = lvf["cells"], lvf["wall_seconds"], lvf["workers"], lvf["cpu_seconds"]
        without = lvf["without_grids"]
        rows, own, sessions, cases, cached, transients, unrecorded = [], 0.0, 0, 0, 0, 0, 0
        for name, cost in cells.items():
            short = name.replace("sky130_fd_sc_hd__", "")
            rows.append([short, str(cost["samples"]), f"{cost['sessions']:.0f}", f"{cost['cached']:.0f}",
                         f"{cost['transients']:.0f}", f"{cost['cpu_seconds']:.0f}",
                         f"{cost['built_cpu_seconds']:.0f}" + (f" ({cost['unrecorded']:.0f} unrecorded)"
                                                                if cost["unrecorded"] else ""),
                         ", ".join(cost["left_out"]) or "none"])
            own += cost["built_cpu_seconds"]
            sessions += cost["sessions"]
            cases += cost["cases"]
            cached += cost["cached"]
            transients += cost["transients"]
            unrecorded += cost["unrecorded"]
    except (KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"the build's LVF summary cannot be read: {error!r}") from None
    lines += [f"The LVF ran Monte Carlo, sensitivity and midpoint sessions on {len(cells)} cells at the aged corner, "
              f"in two pool runs after the NLDM ({wall:.0f} s on {workers:.0f} workers, {cpu:.0f} s of ngspice CPU"
              + (f", CPU use {cpu / (wall * workers):.2f})." if wall > 0 and cpu > 0 else ").")
              + f" Of {sessions:.0f} sessions, {cached:.0f} came from the result cache, which keeps the CPU of the run "
              f"that made each entry, so the sessions' own CPU is the cost of the LVF wherever it was run.", "",
              "The table gives each cell's cost. A session is one ngspice run of up to the batch's cases on one "
              "slew row.", "",
              _table(["Cell", "Samples", "Sessions", "From the cache", "Transients", "CPU, this run (s)",
                      "Sessions' own CPU (s)", "Classes left out"], rows), ""]
    hours = own / 3600
    lines += [f"The sessions' own CPU adds up to {hours:.2f} CPU hours for {transients:.0f} transients"
              + (f", leaving out {unrecorded:.0f} sessions whose cache entries predate the CPU record" if unrecorded
                 else "")
              + f". The plan's estimate for the full LVF of the ten cells on 3 by 3 grids, before batching, was "
              f"{PLAN_LVF_HOURS[0]} to {PLAN_LVF_HOURS[1]} CPU hours. Batching ran the {cases:.0f} cases (a sample, "
              f"the nominal or one device moved by the step) in {sessions:.0f} ngspice sessions of one slew row each. "
              f"One session per case would have started {cases - sessions:.0f} more, and at the mean start of a "
              f"session, {SESSION_START_S[0]:g} to {SESSION_START_S[1]:g} s of ngspice CPU by cell in the LVF "
              f"cost report (section 2), those starts alone would have cost "
              f"{(cases - sessions) * SESSION_START_S[0] / 3600:.1f} to "
              f"{(cases - sessions) * SESSION_START_S[1] / 3600:.1f} CPU hours more.", ""]
    if without:
        lines += ["These cells were asked for LVF but have no committed LVF grids, so their LVF is left out and "
                  "each stands on the pending list: " + ", ".join(name.replace("sky130_fd_sc_hd__", "")
                                                                  for name in without) + ".", ""]
    return lines


# -- LVF -----------------------------------------------------------------------

LVF_BENCH_ENTRIES = "lvf_entries.json"
SEED_ENTRIES = "seed_entries.json"


def _lvf_benches(signoff_dir, corner):
    """signoff's verdict, and what each lvf bench of its folder kept, by the resolved record it read."""
    signoff_dir = Path(signoff_dir)
    report = signoff_dir / "report.json"
    if not report.is_file():
        raise ReportError(f"{report} not found; run signoff on the library with the lvf bench first")
    try:
        verdict = json.loads(report.read_text()).get("verdict")
    except json.JSONDecodeError as error:
        raise ReportError(f"{report} cannot be read: {error}") from None
    if not verdict:
        raise ReportError(f"{report} gives no verdict")
    benches = {}
    for entries in sorted((signoff_dir / "spec").glob(f"lvf*/{corner}/{LVF_BENCH_ENTRIES}")):
        try:
            bench = json.loads(entries.read_text())
            kept = {"bench": entries.parent.parent.name, "figures": bench["figures"],
                    "residuals": bench["noise_residuals_fs"], "between": bench["between"],
                    "midpoint_class": bench["midpoint_class"]}
            record = Path(bench["record"]).resolve()
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ReportError(f"{entries} cannot be read: {error}") from None
        if record in benches:
            raise ReportError(f"two lvf benches read {record}")
        benches[record] = kept
    if not benches:
        raise ReportError(f"{signoff_dir / 'spec'} holds no lvf bench entries at {corner}; run signoff on the "
                          f"library with the lvf bench first")
    return verdict, benches


def _seed_entries(signoff_dir, corner):
    """What the lvf_seed benches kept, one entry per cell, or None where the run had no such bench."""
    folders = sorted((Path(signoff_dir) / "spec").glob("lvf_seed_*"))
    if not folders:
        return None
    entries = []
    for folder in folders:
        path = folder / corner / SEED_ENTRIES
        try:
            entry = json.loads(path.read_text())
            entry["cell"], entry["classes"]
        except FileNotFoundError:
            raise ReportError(f"{path} not found, although the run has the bench {folder.name}") from None
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ReportError(f"{path} cannot be read: {error!r}") from None
        entries.append(entry)
    return entries


def _study_rows(short, cell_name):
    """Rounds of a cell's committed LVF grid study, one row per class."""
    from wearout.grids import GridError
    from wearout.library import GRID_DIR, LVF_SUFFIX, grid_file
    from wearout.lvf_grids import read_study
    try:
        rounds = read_study(grid_file(cell_name, GRID_DIR, LVF_SUFFIX))
    except GridError as error:
        raise ReportError(str(error)) from None
    return [[short, str(item["round"]), ", ".join(item["grids"]), entry["kind"], f"{entry['between']:.3f}",
             f"{entry['between_median']:.4f}"] for item in rounds for entry in item["classes"]]


def lvf_report(lib_dir, signoff_dir, run, corner_name=None):
    """Datasheet of the LVF of every cell that carries it at the aged corner."""
    from wearout.bench import lvf as bench
    from wearout.kit import AGED, corner
    from wearout.library import liberty_path
    from wearout.liberty import LibertyError, read_library
    from wearout.lvf import (AGREEMENT_FLOOR_S, AGREEMENT_SHARE, LvfError, class_results, error_ratio, read_record,
                             spread)

    lib_dir = Path(lib_dir)
    aged = AGED if corner_name is None else corner(corner_name)
    paths = sorted((lib_dir / "lvf" / aged.name).glob("*.json"))
    if not paths:
        raise ReportError(f"{lib_dir / 'lvf' / aged.name} holds no LVF record; run wearout library with --lvf first")
    verdict, benches = _lvf_benches(signoff_dir, aged.name)
    seeds = _seed_entries(signoff_dir, aged.name)
    try:
        records = [read_record(path) for path in paths]
        library = read_library(liberty_path(aged, lib_dir), cells=[record.cell for record in records])
    except (LvfError, LibertyError) as error:
        raise ReportError(str(error)) from None
    resolved = [path.resolve() for path in paths]
    strays = [str(record) for record in benches if record not in resolved]
    if strays:
        raise ReportError(f"lvf benches read {', '.join(strays)}, which are not among {', '.join(map(str, paths))}")
    unjudged = [str(path) for path in paths if path.resolve() not in benches]
    if unjudged:
        raise ReportError(f"no lvf bench of {signoff_dir} read {', '.join(unjudged)}")
    fs = records[0].time_scale / 1e-15

    lines = ["<!-- Generated by wearout lvf-report (wearout/report.py); copied from build/reports/. -->",
             "# LVF of the aged corner", "",
             f"Build: {records[0].run}. Sign-off: `signoff run` of `{Path(signoff_dir).name}`, verdict {verdict}. "
             f"Report: {run}.", "",
             "## 1. Method", "",
             "Each Monte Carlo sample draws every device's threshold shift from the defect-centric law (a Poisson "
             "trap count of mean Nt = mean / eta, one exponential shift of mean eta per trap) and keeps its "
             "mobility loss at the mean. The sensitivity method moves one device at a time by the step, both "
             "ways, and combines the slopes with the closed-form sigma sqrt(2 eta mean). The settings of the run "
             "are given below.", ""]
    settings = records[0].settings
    grids = "; ".join(f"{record.cell.replace('sky130_fd_sc_hd__', '')} {arc.related}->{arc.output} "
                      f"{len(arc.index_1)} by {len(arc.index_2)}"
                      for record in records for arc in {(item.related, item.output): item
                                                        for item in record.arcs}.values())
    lines += [_table(["Setting", "Value"],
                     [["samples per arc", str(settings.samples)], ["base seed", str(settings.seed)],
                      ["sensitivity step", f"{settings.step * 1e3:g} mV"],
                      ["LVF grids (slews by loads)", grids],
                      ["cases per ngspice session", str(settings.batch)]]), ""]

    class_rows, device_rows, cost_rows, between_rows, study_rounds, walls = [], [], [], [], [], set()
    linearity_errors, agreement_errors, ratios, written_errors, mean_errors = [], [], [], [], []
    midpoint_rows, noise_rows, residuals, between_values, hand_figures = [], [], [], [], []
    for record in records:
        short = record.cell.replace("sky130_fd_sc_hd__", "")
        kept = benches[record.path.resolve()]
        figures = kept["figures"]
        residuals += kept["residuals"]
        between_values += list(kept["between"].values())
        if "lvf_hand_ratio" in figures:
            hand_figures.append((short, figures))
        midpoint_rows.append([short, kept["midpoint_class"], f"{figures['lvf_midpoint_slew_ns']:g}",
                              f"{figures['lvf_midpoint_load_pf']:g}", f"{figures['lvf_midpoint_monte_carlo_fs']:.1f}",
                              f"{figures['lvf_midpoint_first_order_fs']:.1f}",
                              f"{figures['lvf_midpoint_written_fs']:.1f}",
                              f"{figures['lvf_midpoint_mc_ratio']:.3f}"])
        noise_rows.append([short, f"{figures['lvf_noise_floor_fs']:.4f}", f"{figures['lvf_smallest_sigma_fs']:.3f}",
                           f"{figures['lvf_noise_floor_ratio']:.4f}"])
        for index, device in enumerate(record.devices):
            drawn = record.draws[:, index]
            device_rows.append([short, device.name, f"{device.type} {device.w:g}/{device.l:g}",
                                f"{device.mean * 1e3:.3f}", f"{device.loss * 100:.3f}", f"{device.eta * 1e3:.4f}",
                                f"{device.sigma * 1e3:.3f}", f"{drawn.mean() * 1e3:.3f}",
                                f"{drawn.std(ddof=1) * 1e3:.3f}"])
        cell = library.cell(record.cell)
        try:
            written = bench.written_classes(cell)
        except bench.BenchError as error:
            raise ReportError(str(error)) from None
        for result in class_results(record):
            arcs = [arc for arc in record.arcs if result.kind in arc.samples]
            spreads = [spread(record, arc, result.kind) for arc in arcs]
            agreement = np.concatenate([error_ratio(item.monte_carlo, item.sensitivity, AGREEMENT_SHARE,
                                                    AGREEMENT_FLOOR_S / record.time_scale).ravel()
                                        for item in spreads])
            worst = int(np.argmax(agreement))
            monte_carlo = np.concatenate([item.monte_carlo.ravel() for item in spreads])
            sensitivity = np.concatenate([item.sensitivity.ravel() for item in spreads])
            first_order = np.concatenate([item.first_order.ravel() for item in spreads])
            class_rows.append([short, result.kind, str(result.entries), f"{monte_carlo[worst] * fs:.1f}",
                               f"{sensitivity[worst] * fs:.1f}", f"{result.agreement:.3f}",
                               f"{result.median_ratio:.4f}", f"{result.linearity:.3f}",
                               "written" if result.kind in written else "left out"])
            between_rows.append([short, result.kind, f"{result.between:.3f}", f"{result.between_ratio:.4f}",
                                 result.between_where])
            linearity_errors += list(100 * (monte_carlo - first_order) / first_order)
            agreement_errors += list(100 * (monte_carlo - sensitivity) / sensitivity)
            ratios += list(monte_carlo / sensitivity)
        written_errors += [100 * error for error in bench.written_errors(cell, record, written)]
        mean_errors += [error * fs / 1e3 for error, _ in bench.mean_errors(library, cell, record, written)]
        cost = record.cost
        midpoint_runs = sum(len(arc.between) for arc in record.arcs)
        built = cost["built_cpu_seconds"]
        recorded = cost["sessions"] - cost["unrecorded"]
        cost_rows.append([short, str(record.settings.samples), str(midpoint_runs), f"{cost['cases']:.0f}",
                          f"{cost['sessions']:.0f}", f"{cost['transients']:.0f}", f"{cost['cached']:.0f}", f"{cost['cpu_seconds']:.0f}",
                          f"{built:.0f}" + (f" ({cost['unrecorded']:.0f} unrecorded)" if cost["unrecorded"] else ""),
                          f"{built / cost['transients']:.3f}" if not cost["unrecorded"] and cost["transients"]
                          else f"{recorded:.0f} sessions recorded"])
        walls.add((cost["run_wall_seconds"], cost["run_workers"], cost["run_cpu_seconds"]))
        study_rounds += _study_rows(short, record.cell)

    lines += ["## 2. Devices", "",
              "The table gives each aged device's mean request, its eta from the card, the closed-form sigma and "
              "the mean and sigma of its drawn shifts over the run's samples.", "",
              _table(["Cell", "Device", "Type W/L (um)", "Mean dVth (mV)", "Loss (%)", "eta (mV)",
                      "Closed-form sigma (mV)", "Drawn mean (mV)", "Drawn sigma (mV)"], device_rows), ""]
    lines += ["## 3. Arc classes", "",
              "An arc class is one table kind of one cell. The Monte Carlo and sensitivity sigma are given at the "
              "worst entry of the agreement row (15% or 0.5 ps). The median ratio is Monte Carlo over sensitivity "
              "sigma over the class's entries, held within 15%. Linearity is Monte Carlo against the first-order "
              "estimate on the same draws (15% or 3 fs). Both rows are given as the worst error over its "
              "allowance.", "",
              _table(["Cell", "Class", "Entries", "Monte Carlo (fs)", "Sensitivity (fs)", "Agreement",
                      "Median ratio", "Linearity", "State"], class_rows), ""]
    if not hand_figures:
        raise ReportError("no lvf bench kept a hand point")
    hand = [[cell, kind, f"{figures['lvf_hand_slew_ns']:g}", f"{figures['lvf_hand_load_pf']:g}",
             f"{figures[f'lvf_hand_{kind}_fs']:.1f}", f"{figures[f'lvf_hand_sensitivity_{kind}_fs']:.1f}",
             f"{figures[f'lvf_hand_monte_carlo_{kind}_fs']:.1f}", f"{figures[f'lvf_hand_{kind}_ratio']:.4f}"]
            for cell, figures in hand_figures for kind in ("cell_rise", "cell_fall") if f"lvf_hand_{kind}_fs" in figures]
    without = [record.cell.replace("sky130_fd_sc_hd__", "") for record in records
               if record.cell.replace("sky130_fd_sc_hd__", "") not in {cell for cell, _ in hand_figures}]
    lines += ["## 4. Hand point", "",
              "The hand point takes eta from the card's values by hand (0.194 mV for the 1/0.15 pfet, 0.293 mV "
              "for the 0.65/0.15 nfet) and the slopes of two runs of each device, at the first interior point of "
              "the cell's first arc, and is held to the sensitivity sigma within 10%. It is formed on every cell "
              "whose devices all have those two sizes, and the table gives its error over that allowance."
              + (f" The devices of {', '.join(without)} have other sizes, so they have no hand point." if without
                 else ""), "",
              _table(["Cell", "Delay", "Slew (ns)", "Load (pF)", "Hand (fs)", "Sensitivity (fs)", "Monte Carlo (fs)",
                      "Error"], hand), ""]
    lines += ["## 5. Between the points", "",
              "At the middle of every LVF interval on each axis, at the other axis's points, and at the centre of "
              "every grid cell, the last interval included, sensitivity runs give the first-order sigma on the "
              "run's own draws. A default group is held against the largest first-order sigma of its states, a "
              "conditioned group against its own state's. The bilinear lookup of the written table must lie "
              "within 15% or 0.5 ps of it at every midpoint, and each class's median of written over "
              "first-order sigma within 15%. Both are given below, the worst midpoint as its error over the "
              "allowance.", "",
              _table(["Cell", "Class", "Worst", "Median ratio", "Worst midpoint"], between_rows), "",
              "The Monte Carlo of the same draws was run a second time at the worst midpoint of each cell's "
              "worst class, and is held to the first-order sigma there within 15% or 3 fs, given as the error "
              "over that allowance.", "",
              _table(["Cell", "Class", "Slew (ns)", "Load (pF)", "Monte Carlo (fs)", "First-order (fs)",
                      "Written (fs)", "Error"], midpoint_rows), ""]
    if study_rounds:
        lines += ["The LVF grids were set by the LVF grid study (`wearout lvf-grids`), whose rounds are kept in "
                  "the committed grid files. Each round ran the cell on its grids and split the intervals whose "
                  "midpoints missed, until every class held.", "",
                  _table(["Cell", "Round", "Grids", "Class", "Worst", "Median ratio"], study_rounds), ""]
    lines += ["## 6. Noise floor", "",
              "The nominal deck of each cell was run again with every device moved by 0.1 uV. With its "
              "first-order part taken out, the largest move of an entry is held to a tenth of the cell's smallest "
              "written sigma.", "",
              _table(["Cell", "Largest residual (fs)", "Smallest sigma (fs)", "Ratio"], noise_rows), ""]
    lines += ["## 7. Seed check", ""]
    if seeds is None:
        lines += ["The run that made this report had no lvf_seed bench, so no second base seed was run; the seed "
                  "check belongs to the main job (`make library`).", ""]
    else:
        draw_rows, seed_rows = [], []
        for cell in seeds:
            draw_rows.append([cell["cell"], f"{cell['seeds'][0]} and {cell['seeds'][1]}", str(cell["samples"]),
                              f"{cell['correlation']:.3f} ({cell['device']})", f"{cell['limit']:.3f}",
                              str(cell["shared"]), "yes" if cell["identical"] else "no"])
            seed_rows += [[cell["cell"], item["kind"], str(item["entries"]), f"{item['sigmas_fs'][0]:.1f}",
                           f"{item['sigmas_fs'][1]:.1f}", f"{item['figure']:.3f}", item["where"]]
                          for item in cell["classes"]]
        lines += ["The Monte Carlo of the cells below was run again at a second base seed (`wearout lvf-seed`). "
                  "Their drawn shifts must differ, each device's draws must be uncorrelated between the runs, and "
                  "no sample's vector of shifts in one run may appear anywhere in the other, compared by hash.", "",
                  _table(["Cell", "Base seeds", "Samples", "Largest correlation", "Limit", "Shared samples",
                          "Identical"], draw_rows), "",
                  "One pooled figure per arc class: at every entry the two runs' sigmas apart, over four combined "
                  "standard errors (each from its entry's own fourth moment) plus 3 fs, with no 0.5 ps allowance; "
                  "the worst entry is given with both sigmas.", "",
                  _table(["Cell", "Class", "Entries", "Sigma, first (fs)", "Sigma, second (fs)", "Figure",
                          "Worst entry"], seed_rows), ""]
    if len(walls) != 1:
        raise ReportError(f"the records name {len(walls)} LVF pool runs, expected the one of a library build")
    wall, workers, lvf_cpu = walls.pop()
    use = f"CPU use {lvf_cpu / (wall * workers):.2f}" if wall > 0 and lvf_cpu > 0 else "every session from the cache"
    lines += ["## 8. Cost", "",
              f"The LVF decks ran after the NLDM decks of the library build, in two pool runs of their own: the "
              f"grid points first, then the midpoints, whose devices the grid runs choose. Together they took "
              f"{wall:.0f} s on {workers:.0f} workers for {lvf_cpu:.0f} s of ngspice CPU ({use}"
              "). A session is one ngspice run of several cases on one slew row, each case running both edges of "
              "every point of the row, and a case is a sample, the nominal or one device moved by the step. A "
              "session from the cache cost no simulation in this run; the cache keeps the CPU of the run that "
              "made it, which the column of sessions' own CPU gives, except for entries written before the cache "
              "kept it (unrecorded).", "",
              _table(["Cell", "Samples", "Midpoints", "Cases", "Sessions", "Transients", "From the cache",
                      "ngspice CPU, this run (s)", "Sessions' own CPU (s)", "Own CPU per transient (s)"],
                     cost_rows), ""]
    lines += ["## 9. Histograms", ""]
    for title, values, unit in (("Monte Carlo against first-order sigma, every entry", linearity_errors, "%"),
                                ("Monte Carlo against sensitivity sigma, every entry", agreement_errors, "%"),
                                ("Monte Carlo over sensitivity sigma, every entry", ratios, ""),
                                ("Written sigma against the run's sigma, every written entry", written_errors, "%"),
                                ("Monte Carlo mean against the aged NLDM entry", mean_errors, "ps"),
                                ("Noise floor residual, every entry", residuals, "fs"),
                                ("Written over first-order sigma, every midpoint",
                                 [value for item in between_values for value in item["ratios"]], ""),
                                ("Written against first-order sigma at every midpoint, over its allowance",
                                 [value for item in between_values for value in item["errors"]], ""),
                                *((("Seed figure, the worst entry of every arc class",
                                    [item["figure"] for cell in seeds for item in cell["classes"]], ""),)
                                  if seeds is not None else ())):
        if not values:
            raise ReportError(f"no value for the histogram of {title.lower()}")
        lines += [f"{title}:", "", "```", *histogram(values, unit), "```", ""]
    return "\n".join(lines)
