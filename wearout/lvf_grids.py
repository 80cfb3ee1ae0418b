# -----------------------------------------------------------------------------
# lvf_grids.py
# LVF grid study between the grid points
# -----------------------------------------------------------------------------
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wearout import lvf
from wearout.grids import GridError, grid_text
from wearout.library import GRID_DIR, LVF_SUFFIX, grid_file, plan_cell, run_lvf
from wearout.liberty import read_cell
from wearout.nldm import Grid

MAX_ROUNDS = 4
START_POINTS = 6


@dataclass
class StudyRound:
    grids: dict                 # (output, related pin) -> LVF grid of the round
    classes: list               # lvf.ClassResult of every arc class
    cost: dict
    added: dict                 # (output, related pin) -> (slews, loads) added after the round


# -- Refinement ----------------------------------------------------------------

def inner_point(low, high, outer):
    """The point that splits an LVF interval: the NLDM point inside it nearest its middle, else the middle."""
    middle = (low + high) / 2
    inside = [value for value in outer if low < value < high]
    if not inside:
        return middle, True
    return min(inside, key=lambda value: (abs(value - middle), value)), False


def interval_of(midpoint):
    """Axes that a midpoint lies between points on, with the LVF indices of its interval on each."""
    rows = sorted({i for i, _ in midpoint.neighbours})
    columns = sorted({j for _, j in midpoint.neighbours})
    return (rows if len(rows) == 2 else None), (columns if len(columns) == 2 else None)


def misses(points, floor):
    """Midpoints past the row: every one past its allowance, or, where none is but the median ratio misses,
    the one whose ratio lies furthest from 1."""
    past = [point for point in points if point.ratio_to_bound(floor) > 1]
    if past:
        return past
    if abs(statistics.median(point.written / point.reference for point in points) - 1) <= lvf.MEDIAN_SHARE:
        return []
    return [max(points, key=lambda point: abs(point.written / point.reference - 1))]


def refine(grids, nldm, missed):
    """New LVF and NLDM grids with the intervals of the missed midpoints split.

    missed holds (group key, midpoint) pairs. A split takes the NLDM point nearest the interval's middle,
    so that the LVF grid stays a subset of the NLDM grid, and adds the middle to both where the NLDM grid
    has no point inside the interval."""
    # the midpoints' indices belong to the round's grids, which the splits must not move
    original, grids, nldm = dict(grids), dict(grids), dict(nldm)
    added = {}
    for key, midpoint in missed:
        rows, columns = interval_of(midpoint)
        for axis, span in ((0, rows), (1, columns)):
            if span is None:
                continue
            ours = (original[key].slews, original[key].loads)[axis]
            outer = (nldm[key].slews, nldm[key].loads)[axis]
            value, new = inner_point(ours[span[0]], ours[span[1]], outer)
            if value in (grids[key].slews, grids[key].loads)[axis]:
                continue
            axes = [list(grids[key].slews), list(grids[key].loads)]
            axes[axis] = sorted(set(axes[axis]) | {value})
            grids[key] = Grid(tuple(axes[0]), tuple(axes[1]))
            added.setdefault(key, ([], []))[axis].append(value)
            if new:
                axes = [list(nldm[key].slews), list(nldm[key].loads)]
                axes[axis] = sorted(set(axes[axis]) | {value})
                nldm[key] = Grid(tuple(axes[0]), tuple(axes[1]))
    return grids, nldm, added


# -- Study ---------------------------------------------------------------------

def study_cell(cell_name, corner, netlist, nldm, header, job, pool, start_points=START_POINTS,
               max_rounds=MAX_ROUNDS):
    """Rounds of the LVF grid study of one cell, and its NLDM grids with any point the LVF grids needed.

    Each round runs the LVF of the cell on its grids and splits the intervals whose midpoints miss the
    between-points row, until every class holds or the rounds run out."""
    cell = read_cell(cell_name)
    grids = {key: lvf.lvf_grid(grid, start_points) for key, grid in nldm.items()}
    rounds = []
    for _ in range(max_rounds):
        run = plan_cell(cell, corner, netlist, nldm, header)
        plan = lvf.plan_cell(cell_name, corner, netlist, run.arcs, header, job.card, job.calibrations, job.ranges,
                             job.settings, grids)
        (record, outcome), = run_lvf([plan], header, job, pool)
        missed = []
        for result in outcome.classes:
            if result.between <= 1 and result.between_error <= 1:
                continue
            points = lvf.between_points(record, result.kind, lvf.record_tables(record, result.kind))
            missed += [((point.state.output, point.state.related), point.midpoint)
                       for point in misses(points, lvf.BETWEEN_FLOOR_S / record.time_scale)]
        rounds.append(StudyRound(dict(grids), outcome.classes, dict(record.cost), {}))
        if not missed:
            break
        grids, nldm, rounds[-1].added = refine(grids, nldm, missed)
        if not rounds[-1].added:
            raise GridError(f"{cell_name}: the missed midpoints split no interval")
    return rounds, nldm


# -- Grid file -----------------------------------------------------------------

def study_text(cell, rounds, note):
    """The LVF grid file: the last round's grids, then every round's figures."""
    lines = grid_text(cell, dict(rounds[-1].grids), note, "LVF grids of the aged corner").rstrip("\n").split("\n")
    for number, item in enumerate(rounds, 1):
        lines += ["", "[[round]]", f"round          = {number}",
                  "grids          = [" + ", ".join(f'"{related}->{output} {len(grid.slews)} by {len(grid.loads)}"'
                                                   for (output, related), grid in item.grids.items()) + "]",
                  f"transients     = {item.cost['transients']:.0f}",
                  f"sessions       = {item.cost['sessions']:.0f}",
                  f"cached         = {item.cost['cached']:.0f}",
                  f"cpu_seconds    = {item.cost['cpu_seconds']:.1f}"]
        for result in item.classes:
            lines += ["", "[[round.class]]", f'kind           = "{result.kind}"',
                      f"between        = {result.between:.4f}", f"between_median = {result.between_ratio:.4f}",
                      f'where          = "{result.between_where}"']
    return "\n".join(lines) + "\n"


def write_study(cell_name, rounds, note, directory=GRID_DIR):
    path = grid_file(cell_name, directory, LVF_SUFFIX)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(study_text(read_cell(cell_name), rounds, note))
    return path


def read_study(path):
    """Rounds of a committed LVF grid file, as the LVF report gives them."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        return [{"round": int(entry["round"]), "grids": list(entry["grids"]),
                 "transients": float(entry["transients"]), "sessions": float(entry["sessions"]),
                 "cached": float(entry["cached"]), "cpu_seconds": float(entry["cpu_seconds"]),
                 "classes": [{"kind": item["kind"], "between": float(item["between"]),
                              "between_median": float(item["between_median"]), "where": item["where"]}
                             for item in entry["class"]]}
                for entry in data["round"]]
    except FileNotFoundError:
        raise GridError(f"{path} not found; run wearout lvf-grids") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise GridError(f"{path}: garbled study rounds ({type(error).__name__}: {error})") from None
