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


def ageing_report(cell, result, shifts, card, profile, run):
    total = result.total.merge(shifts, on="device")
    state_rows = [[row.device, row.type, f"{row.w:g}/{row.l:g}", str(row.stage)]
                  + [f"{getattr(row, f'{state}_fraction') * 100:.2f}" for state in STATES]
                  for row in total.itertuples(index=False)]
    shift_rows = [[row.device, f"{row.bti_vth_eq_s:.3g}", f"{row.hci_vth_eq_s:.3g}", f"{row.off_vth_eq_s:.3g}",
                   f"{row.bti_mu_eq_s:.3g}", f"{row.off_mu_eq_s:.3g}", f"{row.dvth * 1e3:.3f}",
                   f"{row.dmu * 100:.3f}"]
                  for row in total.itertuples(index=False)]
    vth_rows = [[device, f"{volts:.4f}"] for device, volts in result.vth.items()]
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
        _table(["Device", "Type", "W/L (um)", "Stage"] + [state.upper() if state != "drive" else "drive"
                                                           for state in STATES], state_rows),
        "",
        "## 2. Equivalent times and shifts",
        "",
        "Equivalent times are seconds at the reference supply over the lifetime. HCI is booked at the supply, "
        "so its mobility time equals its threshold time. The shifts are the sums over mechanisms.",
        "",
        _table(["Device", "BTI vth (s)", "HCI (s)", "OFF vth (s)", "BTI mu (s)", "OFF mu (s)", "dVth (mV)",
                "Mobility loss (%)"], shift_rows),
        "",
        "## 3. Threshold voltages used by the classifier",
        "",
        "Each device is on while its gate drive exceeds this VTH, taken by linear extrapolation at the peak "
        "transconductance at 50 mV drain bias.",
        "",
        _table(["Device", "VTH (V)"], vth_rows),
        "",
    ])
