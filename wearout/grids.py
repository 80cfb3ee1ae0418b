# -----------------------------------------------------------------------------
# grids.py
# Index grid refinement study and bilinear lookup
# -----------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wearout.liberty import TABLE_KINDS, LibertyError, read_cell, read_header
from wearout.library import GRID_DIR, grid_file, shipped_grids
from wearout.nldm import Grid, arc_deck, cell_arcs, point_values

BOUND_PCT = 5.0
BOUND_PS = 2.0
MAX_ROUNDS = 4

# Grids are refined to four fifths of the arcs bound, because signoff checks
# its own point between grid points with its own solver settings; a21oi_1's
# A1 grid met the bound at 0.99 of it and signoff then found 0.92 of it at
# another midpoint.
TARGET = 0.8


class GridError(RuntimeError):
    pass


# -- Lookup --------------------------------------------------------------------

def _interval(index, value, axis):
    index = np.asarray(index, dtype=float)
    if index.size < 2 or np.any(np.diff(index) <= 0):
        raise GridError(f"index_{axis} {list(index)} is not a rising list of two or more points")
    if not index[0] <= value <= index[-1]:
        raise GridError(f"{value:g} lies outside index_{axis} from {index[0]:g} to {index[-1]:g}")
    position = min(int(np.searchsorted(index, value, side="right")) - 1, index.size - 2)
    return position, (value - index[position]) / (index[position + 1] - index[position])


def bilinear(index_1, index_2, table, x, y):
    """Table value at (x, y) by straight-line interpolation along both axes, as STA tools do."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(index_1), len(index_2)):
        raise GridError(f"table is {table.shape}, not {len(index_1)} by {len(index_2)}")
    i, u = _interval(index_1, x, 1)
    j, v = _interval(index_2, y, 2)
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def doubled(values):
    """The points of an index with every interval's midpoint added."""
    result = []
    for low, high in zip(values[:-1], values[1:]):
        result += [low, (low + high) / 2]
    return tuple(result + [values[-1]])


def miss(table_ns, direct_ns, bound_pct=BOUND_PCT, bound_ps=BOUND_PS):
    """Error over its allowance, in units of the allowance: above 1 is a miss."""
    allowed = max(bound_pct / 100 * abs(direct_ns), bound_ps * 1e-3)
    return abs(table_ns - direct_ns) / allowed


# -- Misses on one doubled grid ------------------------------------------------

@dataclass
class Misses:
    slew_intervals: set = field(default_factory=set)
    load_intervals: set = field(default_factory=set)
    points: int = 0
    missed: int = 0
    worst_ratio: float = 0.0
    worst: str = ""


def grid_misses(grid, fine_tables, time_scale, label, misses=None):
    """Intervals of grid where bilinear lookup between its points misses the doubled grid's direct runs."""
    misses = Misses() if misses is None else misses
    fine = Grid(doubled(grid.slews), doubled(grid.loads))
    for kind, values in fine_tables.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (len(fine.slews), len(fine.loads)):
            raise GridError(f"{label} {kind}: {values.shape} values for the doubled grid "
                            f"{len(fine.slews)} by {len(fine.loads)}")
        coarse = values[::2, ::2]
        for i, slew in enumerate(fine.slews):
            for j, load in enumerate(fine.loads):
                if i % 2 == 0 and j % 2 == 0:
                    continue
                looked_up = bilinear(grid.slews, grid.loads, coarse, slew, load)
                ratio = miss(looked_up * time_scale / 1e-9, values[i, j] * time_scale / 1e-9)
                misses.points += 1
                if ratio > misses.worst_ratio:
                    misses.worst_ratio = ratio
                    misses.worst = (f"{label} {kind} at slew {slew:g}, load {load:g}: table "
                                    f"{looked_up * time_scale * 1e12:.2f} ps, direct "
                                    f"{values[i, j] * time_scale * 1e12:.2f} ps")
                if ratio > TARGET:
                    misses.missed += 1
                    misses.slew_intervals.update(_intervals(fine, values, i, j, time_scale)[0])
                    misses.load_intervals.update(_intervals(fine, values, i, j, time_scale)[1])
    return misses


def _intervals(fine, values, i, j, time_scale):
    """Slew and load intervals to split for a missed point of the doubled grid.

    A point between grid points on both axes is looked up once more along each
    axis alone, from the direct runs beside it, and only the axis whose lookup
    still misses is split; a bend along slew alone would otherwise split the
    load interval too."""
    if not (i % 2 and j % 2):
        return ({i // 2} if i % 2 else set()), ({j // 2} if j % 2 else set())
    along_slew = (values[i - 1, j] + values[i + 1, j]) / 2
    along_load = (values[i, j - 1] + values[i, j + 1]) / 2
    slew = miss(along_slew * time_scale / 1e-9, values[i, j] * time_scale / 1e-9) > TARGET
    load = miss(along_load * time_scale / 1e-9, values[i, j] * time_scale / 1e-9) > TARGET
    if not (slew or load):
        slew = load = True
    return ({i // 2} if slew else set()), ({j // 2} if load else set())


def refined(grid, misses):
    slews = sorted(set(grid.slews) | {(grid.slews[k] + grid.slews[k + 1]) / 2 for k in misses.slew_intervals})
    loads = sorted(set(grid.loads) | {(grid.loads[k] + grid.loads[k + 1]) / 2 for k in misses.load_intervals})
    return Grid(tuple(slews), tuple(loads))


# -- Study ---------------------------------------------------------------------

@dataclass
class Round:
    grids: dict
    misses: dict


def study_cells(names, corners, netlist_of, pool, header=None, max_rounds=MAX_ROUNDS):
    """Rounds of refinement of every cell's grids over the given corners, until no interval misses.

    Each round puts the decks of every cell still refining into one pool run."""
    header = read_header() if header is None else header
    cells = [read_cell(name) for name in names]
    grids = {cell.name: shipped_grids(cell) for cell in cells}
    rounds = {cell.name: [] for cell in cells}
    open_cells = list(cells)

    # Each round simulates only the points of its doubled grids that no
    # earlier round ran, because the unsplit intervals keep their midpoints.
    known = {}
    for _ in range(max_rounds):
        runs, checks = [], []
        for cell in open_cells:
            fine = {key: Grid(doubled(grid.slews), doubled(grid.loads)) for key, grid in grids[cell.name].items()}
            for corner in corners:
                for arc in cell_arcs(cell, fine):
                    store = known.setdefault((cell.name, corner.name, arc.output, arc.related, arc.state), {})
                    needed = {(i, j) for i, j in arc.grid.points()
                              if (arc.grid.slews[i], arc.grid.loads[j]) not in store}
                    checks.append((cell, corner, arc, store))
                    if needed:
                        deck = arc_deck(arc, header, corner, netlist_of(corner, cell.name),
                                        only=None if len(needed) == len(arc.grid.points()) else needed)
                        runs.append((corner, arc, store, sorted(needed), deck))
        results = pool.run([run[-1] for run in runs], [len(run[3]) for run in runs])
        for (corner, arc, store, needed, _), result in zip(runs, results):
            for (i, j), values in point_values(arc, header, corner, result, needed).items():
                store[(arc.grid.slews[i], arc.grid.loads[j])] = values
        misses = {cell.name: {key: Misses() for key in grids[cell.name]} for cell in open_cells}
        for cell, corner, arc, store in checks:
            key = (arc.output, arc.related)
            tables = {kind: np.array([[store[(slew, load)][kind] for load in arc.grid.loads]
                                      for slew in arc.grid.slews]) for kind in TABLE_KINDS}
            levels = " ".join(f"{pin}={level}" for pin, level in arc.state.levels)
            grid_misses(grids[cell.name][key], tables, header.time_scale, f"{corner.name} {levels}".strip(),
                        misses[cell.name][key])
        still = []
        for cell in open_cells:
            rounds[cell.name].append(Round(dict(grids[cell.name]), misses[cell.name]))
            if any(item.missed for item in misses[cell.name].values()):
                grids[cell.name] = {key: refined(grid, misses[cell.name][key])
                                    for key, grid in grids[cell.name].items()}
                still.append(cell)
        open_cells = still
        if not open_cells:
            break
    return [(cell, rounds[cell.name]) for cell in cells]


def grid_text(cell, grids, note, title="index grids of the library step"):
    lines = [f"# {cell.name}: {title}", f"# {note}", ""]
    for group in cell.timing:
        key = (group.pin, group.related_pin)
        if key not in grids:
            continue
        grid = grids.pop(key)
        lines += ["[[group]]", f'pin         = "{key[0]}"', f'related_pin = "{key[1]}"',
                  "index_1     = [" + ", ".join(f"{value:.9g}" for value in grid.slews) + "]",
                  "index_2     = [" + ", ".join(f"{value:.9g}" for value in grid.loads) + "]", ""]
    return "\n".join(lines)


def write_grids(cell, grids, note, directory=GRID_DIR):
    path = grid_file(cell.name, directory)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(grid_text(cell, dict(grids), note))
    return path
