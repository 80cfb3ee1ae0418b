# -----------------------------------------------------------------------------
# paths.py
# Timed paths of a design, OpenSTA against ngspice
# -----------------------------------------------------------------------------
import math
from pathlib import Path

from wearout.bench.common import BenchError, environment, signoff_corner
from wearout.netlist import read_cell
from wearout.paths import load_path_set, time_paths, worst
from wearout.pool import Pool

DEFAULT_SET = Path("designs/paths_ci.toml")


def figures_of(timings):
    """Delays per path and start edge in ps, and the worst error over 10% of ngspice."""
    figures, pairs = {}, {}
    for timing in timings:
        label = f"paths_{timing.name}_{timing.edge}"
        figures[f"{label}_sta_ps"] = timing.sta * 1e12
        figures[f"{label}_sta_min_ps"] = timing.sta_min * 1e12
        figures[f"{label}_spice_ps"] = timing.spice * 1e12
        pairs[f"{timing.name} {timing.edge}"] = (timing.sta, timing.spice)
    label, ratio = worst(pairs)
    figures["paths_error_ratio"] = ratio
    sta, spice = pairs[label]
    note = f"worst path {label}: OpenSTA {sta * 1e12:.2f} ps, ngspice {spice * 1e12:.2f} ps"
    return figures, note


def run(path_set=DEFAULT_SET):
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError("SIGNOFF_VDD is not a number") from None
    corner = signoff_corner(vdd)
    workdir = Path(environment("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)

    # the bench's own cell comes from the netlist that signoff hands over
    netlist = Path(environment("SIGNOFF_NETLIST"))
    cell = read_cell(netlist)
    timings = time_paths(load_path_set(path_set), corner, workdir, Pool(workdir), netlists={cell.name: netlist})
    figures, note = figures_of(timings)
    if not all(math.isfinite(value) for value in figures.values()):
        raise BenchError("a figure of the timed paths is not finite")
    return figures, [note]
