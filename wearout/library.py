# -----------------------------------------------------------------------------
# library.py
# Characterised cells and corners into Liberty
# -----------------------------------------------------------------------------
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wearout import lvf
from wearout.liberty import TABLE_KINDS, LibertyError, read_cell, read_header
from wearout.logic import when
from wearout.nldm import Grid, arc_deck, arc_tables, cell_arcs, group_states, pin_capacitance
from wearout.writer import WrittenCell, WrittenGroup, liberty_text

GRID_DIR = Path("models/grids")
LIBERTY_DIR = Path("build/liberty")


def library_name(corner):
    return f"wearout_hd__{corner.name}"


def liberty_path(corner, directory=LIBERTY_DIR):
    return Path(directory) / f"{library_name(corner)}.lib"


# -- Grids ---------------------------------------------------------------------

def shipped_grids(cell):
    """The shipped index grid of every timing group, by (output, related pin)."""
    grids = {}
    for group in cell.timing:
        indices = {(table.index_1, table.index_2) for table in group.tables.values()}
        if len(indices) != 1:
            raise LibertyError(f"cell {cell.name} {group.related_pin}->{group.pin}: its tables differ in index")
        grid = Grid(*indices.pop())
        if grids.setdefault((group.pin, group.related_pin), grid) != grid:
            raise LibertyError(f"cell {cell.name} {group.related_pin}->{group.pin}: two groups differ in index")
    return grids


LVF_SUFFIX = ".lvf.toml"


def grid_file(cell_name, directory=GRID_DIR, suffix=".toml"):
    return Path(directory) / f"{cell_name}{suffix}"


def read_grid_file(path, cell, outer, study, command):
    """Grids of a grid file for the groups of outer, each axis of two or more strictly rising points."""
    if not path.is_file():
        raise LibertyError(f"{path} not found; run the {study} of {cell.name} ({command})")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    grids = {}
    try:
        for entry in data.get("group", []):
            key = (entry["pin"], entry["related_pin"])
            if key not in outer:
                raise LibertyError(f"{path}: {key[1]}->{key[0]} is no timing group of {cell.name}")
            grid = Grid(tuple(float(value) for value in entry["index_1"]),
                        tuple(float(value) for value in entry["index_2"]))
            for axis, ours in enumerate((grid.slews, grid.loads), 1):
                if list(ours) != sorted(set(ours)):
                    raise LibertyError(f"{path}: {key[1]}->{key[0]} index_{axis} is not strictly rising")
                if len(ours) < 2:
                    raise LibertyError(f"{path}: {key[1]}->{key[0]} index_{axis} has fewer than two points")
            grids[key] = grid
    except (KeyError, TypeError, ValueError) as error:
        raise LibertyError(f"{path}: garbled group ({type(error).__name__}: {error})") from None
    missing = sorted(set(outer) - set(grids))
    if missing:
        raise LibertyError(f"{path} has no grid for {', '.join(f'{r}->{p}' for p, r in missing)}")
    return grids


def committed_grids(cell, directory=GRID_DIR):
    """Refined grids of the cell's study; every shipped point must be kept."""
    path = grid_file(cell.name, directory)
    shipped = shipped_grids(cell)
    grids = read_grid_file(path, cell, shipped, "grid study", "wearout grids")
    for key, grid in grids.items():
        for axis, (ours, kits) in enumerate(((grid.slews, shipped[key].slews), (grid.loads, shipped[key].loads)), 1):
            lost = [value for value in kits if not any(abs(value - mine) <= 1e-9 * value for mine in ours)]
            if lost:
                raise LibertyError(f"{path}: {key[1]}->{key[0]} index_{axis} drops the shipped points {lost}")
    return grids


def committed_lvf_grids(cell, grids, directory=GRID_DIR):
    """LVF grids of the cell's LVF grid study, each a subset of the group's NLDM grid in grids."""
    path = grid_file(cell.name, directory, LVF_SUFFIX)
    found = read_grid_file(path, cell, grids, "LVF grid study", "wearout lvf-grids")
    for key, grid in found.items():
        try:
            lvf.grid_positions(grid, grids[key])
        except lvf.LvfError as error:
            raise LibertyError(f"{path}: {key[1]}->{key[0]}: {error}") from None
    return found


# -- Characterisation ----------------------------------------------------------

@dataclass
class CellRun:
    cell: object
    corner: object
    arcs: list
    decks: list
    capacitance_of: dict       # input pin -> index of the arc whose deck measures it


def plan_cell(cell, corner, netlist, grids, header):
    arcs = cell_arcs(cell, grids)
    capacitance_of = {}
    for index, arc in enumerate(arcs):
        capacitance_of.setdefault(arc.related, index)
    decks = []
    for index, arc in enumerate(arcs):
        point = None
        if capacitance_of[arc.related] == index:
            middle = len(arc.grid.slews) // 2
            point = (arc.grid.slews[middle], arc.grid.loads[0])
        decks.append(arc_deck(arc, header, corner, netlist, capacitance_point=point))
    missing = [pin for pin in cell.inputs if pin not in capacitance_of]
    if missing:
        raise LibertyError(f"cell {cell.name}: inputs {missing} have no timing arc, so no capacitance is measured")
    return CellRun(cell, corner, arcs, decks, capacitance_of)


def slowest(tables):
    """Entry by entry the largest of several states' tables."""
    return np.maximum.reduce([np.asarray(table, dtype=float) for table in tables])


@dataclass
class LvfJob:
    """Cells that get LVF at an aged corner, and what their decks need."""
    cells: tuple                # full cell names
    settings: object            # lvf.Settings
    card: object
    calibrations: dict
    ranges: dict
    directory: Path             # run records
    run: str
    corner: str                 # the aged corner whose calibration the job carries
    grids_of: object = None     # cell -> LVF grid of each group, None for settings.points of the NLDM grid


@dataclass
class LvfOutcome:
    record: Path
    classes: list               # lvf.ClassResult of every arc class
    written: tuple              # table kinds whose sigma is written
    cost: dict = field(default_factory=dict)

    @property
    def left_out(self):
        return [result for result in self.classes if result.kind not in self.written]


def group_sigma(group, states, record, written_kinds, grid):
    """LVF tables of one group: a default group takes, entry by entry, the largest sigma of its states, each
    table kind on its own."""
    arcs = [record.arc(group.pin, group.related_pin, state.levels, state.sense) for state in states]
    lvf_grid = (arcs[0].index_1, arcs[0].index_2)
    lvf.grid_positions(Grid(*lvf_grid), grid)
    sigma = {}
    for kind in TABLE_KINDS:
        if kind not in written_kinds:
            continue
        spreads = [lvf.spread(record, arc, kind).monte_carlo for arc in arcs]
        sigma[kind] = lvf_grid + (lvf.largest_sigma(spreads),)
    return sigma


def written_cell(run, header, results, lvf_record=None, lvf_outcome=None):
    """Default and conditioned timing groups of one cell from its decks' results, with LVF where asked."""
    cell, corner = run.cell, run.corner
    by_arc = {}
    for arc, result in zip(run.arcs, results):
        by_arc[(arc.output, arc.related, arc.state.levels, arc.state.sense)] = arc_tables(arc, header, corner, result)
    capacitance = {pin: pin_capacitance(header, corner, results[index])
                   for pin, index in run.capacitance_of.items()}
    groups = []
    for group in cell.timing:
        states = group_states(cell, group)
        tables = [by_arc[(group.pin, group.related_pin, state.levels, state.sense)] for state in states]
        grid = next(arc.grid for arc in run.arcs
                    if (arc.output, arc.related) == (group.pin, group.related_pin))

        def sigma(chosen):
            if lvf_record is None:
                return {}
            return group_sigma(group, chosen, lvf_record, lvf_outcome.written, grid)

        groups.append(WrittenGroup(group.pin, group.related_pin, group.timing_sense, group.timing_type, group.when,
                                   grid.slews, grid.loads,
                                   {kind: slowest([table[kind] for table in tables]) for kind in TABLE_KINDS},
                                   sigma(states)))
        if len(states) > 1 and group.when is None:
            for state, table in zip(states, tables):
                groups.append(WrittenGroup(group.pin, group.related_pin, group.timing_sense, group.timing_type,
                                           when(state), grid.slews, grid.loads, dict(table), sigma([state])))
    return WrittenCell(cell, capacitance, tuple(groups), tuple(arc.label for arc in run.arcs), lvf_outcome)


def deck_cost(deck, arc):
    return len(arc.grid.slews) * len(arc.grid.loads)


def run_lvf(plans, header, job, pool):
    """Records and outcomes of the plans' cells: the grid decks in one pool run, then the midpoints in another.

    The midpoint decks step the devices that the grid runs show to matter, so they wait for them. The cost
    of both runs goes into every record."""
    start = time.monotonic()
    results = pool.run([deck for plan in plans for deck in plan.decks],
                       [cost for plan in plans for cost in lvf.deck_costs(plan)])
    first, position = [], 0
    for plan in plans:
        own = results[position:position + len(plan.decks)]
        position += len(plan.decks)
        data = lvf.collect(plan, header, own, job.run)
        first.append((data, lvf.read_record(lvf.write_record(data, job.directory))))

    # midpoints of every grid
    between = [lvf.plan_between(record, header, plan.corner, plan.netlist, job.calibrations, job.ranges)
               for plan, (_, record) in zip(plans, first)]
    middle = pool.run([deck for item in between for deck in item.decks],
                      [cost for item in between for cost in lvf.between_costs(item)])
    wall = time.monotonic() - start
    sessions = sum(len(plan.decks) for plan in plans) + sum(len(item.decks) for item in between)
    usage = {"wall_seconds": wall, "workers": min(pool.workers, sessions),
             "cpu_seconds": sum(result.cpu_seconds for result in results + middle)}
    outcomes, position = [], 0
    for plan, item, (data, record) in zip(plans, between, first):
        own = middle[position:position + len(item.decks)]
        position += len(item.decks)
        data = lvf.add_between(data, item, own, lvf.collect_between(item, record, header, plan.corner, own))
        data["cost"].update({"run_wall_seconds": usage["wall_seconds"], "run_workers": usage["workers"],
                             "run_cpu_seconds": usage["cpu_seconds"]})
        path = lvf.write_record(data, job.directory)
        record = lvf.read_record(path)
        classes = lvf.class_results(record)
        outcomes.append((record, LvfOutcome(path, classes, tuple(result.kind for result in classes if result.passed),
                                            dict(record.cost))))
    return outcomes


def characterise(cell_names, corners, pool, grids_of, netlist_of, header=None, lvf_job=None):
    """Written cells per corner and the count of transients; every NLDM deck goes to one pool run.

    With lvf_job, the job's cells get Monte Carlo and sensitivity decks at the job's aged corner, in pool runs
    of their own, so that their cost is measured apart."""
    header = read_header() if header is None else header
    runs, plans = [], []
    for corner in corners:
        for name in cell_names:
            cell = read_cell(name)
            run = plan_cell(cell, corner, netlist_of(corner, name), grids_of(cell), header)
            runs.append(run)
            wanted = lvf_job is not None and name in lvf_job.cells and corner.name == lvf_job.corner
            plans.append(lvf.plan_cell(name, corner, netlist_of(corner, name), run.arcs, header, lvf_job.card,
                                       lvf_job.calibrations, lvf_job.ranges, lvf_job.settings,
                                       None if lvf_job.grids_of is None else lvf_job.grids_of(cell))
                         if wanted else None)
    decks = [deck for run in runs for deck in run.decks]
    costs = [deck_cost(deck, arc) for run in runs for deck, arc in zip(run.decks, run.arcs)]
    results = pool.run(decks, costs)
    outcomes = iter(run_lvf([plan for plan in plans if plan is not None], header, lvf_job, pool)
                    if any(plans) else [])
    transients = sum(deck.text.count("\ntran ") for deck in decks)

    written, position = {}, 0
    for run, plan in zip(runs, plans):
        own = results[position:position + len(run.decks)]
        position += len(run.decks)
        record = outcome = None
        if plan is not None:
            record, outcome = next(outcomes)
            transients += int(outcome.cost["transients"])
        written.setdefault(run.corner.name, []).append(written_cell(run, header, own, record, outcome))
    return header, written, transients


def write_library(header, corner, cells, note, directory=LIBERTY_DIR):
    path = liberty_path(corner, directory)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty_text(header, corner, library_name(corner), cells, note))
    return path
