# -----------------------------------------------------------------------------
# report.py
# Short run reports in Markdown
# -----------------------------------------------------------------------------
import datetime
import subprocess

from wearout.stress import STATES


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
