# -----------------------------------------------------------------------------
# report.py
# Short run reports in Markdown
# -----------------------------------------------------------------------------
import datetime
import subprocess

import numpy as np

from wearout.card import TEN_YEARS
from wearout.stress import STATES
from wearout.study import S0V1_SECONDS


def run_label(command):
    """Names the run: command, commit and date."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
        commit += " with uncommitted changes" if dirty else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "none (not a git checkout)"
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"`{command}` at commit {commit}, {date}"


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

def grid_report(studies, corners, run):
    """Misses of bilinear lookup before and after refinement, per timing group."""
    lines = ["<!-- Generated by wearout grids (wearout/report.py); copied from build/reports/. -->",
             "# Index grid study", "",
             f"Run: {run}. Corners: {', '.join(corner.name for corner in corners)}.", "",
             "Each round simulates every side state of a timing group on its grid with every interval's midpoint "
             "added, on both axes, and looks up each midpoint bilinearly from the grid's own points. A midpoint "
             "misses when the lookup is more than 5% or 2 ps, whichever is larger, from the direct run, for any "
             "of cell_rise, cell_fall, rise_transition and fall_transition. Each interval with a miss gains its "
             "midpoint, and the next round checks the new grid. The shipped points are kept.", "",
             "The table gives the shipped grid's misses (first round) and the final grid's (last round). "
             "Worst is the largest error over its allowance, so 1.00 is on the bound.", ""]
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
            lines.append(f"- {rounds[0].misses[key].worst}; after: {rounds[-1].misses[key].worst}")
    unmet = [(cell.name, key, rounds[-1].misses[key]) for cell, rounds in studies for key in rounds[-1].grids
             if rounds[-1].misses[key].missed]
    lines += ["", "Groups that still miss after the last round: " +
              ("none." if not unmet else ", ".join(f"{name} {key[1]} to {key[0]} ({item.missed} midpoints)"
                                                   for name, key, item in unmet) + "."), ""]
    return "\n".join(lines)
