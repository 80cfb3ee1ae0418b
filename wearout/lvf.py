# -----------------------------------------------------------------------------
# lvf.py
# Monte Carlo and sensitivity sigma of aged arcs
# -----------------------------------------------------------------------------
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from wearout import card as ageing
from wearout import kit
from wearout.calibrate import geometry_of
from wearout.inject import knob_parameters, parametrised_cell, read_requests
from wearout.liberty import LVF_KINDS, TABLE_KINDS
from wearout.logic import SideState, when
from wearout.netlist import read_cell, spice_value
from wearout.nldm import EDGE_KINDS, Arc, ArcError, Grid, connections, point_lines, point_values, side_sources
from wearout.sampler import draw_run
from wearout.spice import Deck, render

SIGMA_KINDS = dict(zip(TABLE_KINDS, LVF_KINDS))
SIGMA_TYPE = "early_and_late"
RECORD_FORMAT = 3

SAMPLES_MIN = 50
SAMPLES_MAX = 200
POINTS_MIN = 4

# Bounds of the rows, in seconds where absolute
LINEARITY_SHARE = 0.15
LINEARITY_FLOOR_S = 3e-15
AGREEMENT_SHARE = 0.15
AGREEMENT_FLOOR_S = 0.5e-12
MEDIAN_SHARE = 0.15
AGREEMENT_SAMPLES = 200
BETWEEN_SHARE = 0.15
BETWEEN_FLOOR_S = 0.5e-12

# A midpoint steps the devices that carry this share of the first-order
# variance at the grid points around it; the others take their slopes from
# those points.
STEPPED_SHARE = 0.99


class LvfError(RuntimeError):
    pass


# -- Settings ------------------------------------------------------------------

@dataclass(frozen=True)
class Settings:
    samples: int = 200          # Monte Carlo samples per arc
    seed: int = 1               # base seed of the draws
    step: float = 3e-3          # V, sensitivity step of one device
    points: int = 4             # LVF points per axis
    batch: int = 50             # cases per ngspice session

    def check(self):
        for name in ("samples", "seed", "points", "batch"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int):
                raise LvfError(f"LVF setting {name} = {value!r} is not a whole number")
        if not SAMPLES_MIN <= self.samples <= SAMPLES_MAX:
            raise LvfError(f"{self.samples} samples lie outside {SAMPLES_MIN} to {SAMPLES_MAX}")
        if self.seed < 0:
            raise LvfError(f"base seed {self.seed} is negative")
        if not (math.isfinite(self.step) and 0 < self.step <= 0.01):
            raise LvfError(f"sensitivity step {self.step!r} V must lie above 0 and at most 10 mV")
        if self.points < POINTS_MIN:
            raise LvfError(f"{self.points} LVF points per axis, at least {POINTS_MIN} are needed")
        if self.batch < 1:
            raise LvfError(f"batch of {self.batch} cases per session")
        return self


# -- Devices -------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    type: str
    w: float
    l: float
    mean: float                 # requested dVth, V
    loss: float                 # requested mobility loss, kept at its mean
    eta: float                  # V per trap

    @property
    def sigma(self):
        return ageing.defect_mean_sigma(self.mean, self.eta)[1]


def aged_devices(netlist, card):
    """Every aged device of a netlist with its requested shift and its eta from the card."""
    cell = read_cell(netlist)
    requests = read_requests(netlist)
    devices = []
    for device in cell.devices:
        if device.model not in kit.AGED_DEVICES.values():
            raise LvfError(f"{netlist}: device {device.name} is a {device.model}, not an aged device")
        if device.name not in requests:
            raise LvfError(f"{netlist}: no request line for device {device.name}")
        mean, loss = requests[device.name]
        if not mean >= 0:
            raise LvfError(f"{netlist}: device {device.name} requests dVth {mean:g}, below zero")
        devices.append(Device(device.name, device.type, device.w, device.l, mean, loss,
                              ageing.eta(card, device.type, device.w, device.l)))
    if not devices:
        raise LvfError(f"{netlist} holds no device")
    return cell, tuple(devices)


# -- Grid ----------------------------------------------------------------------

def subset(values, count):
    """Points of one axis: both ends, the last interval and evenly spread indices between."""
    values = tuple(values)
    if len(values) <= count:
        return values
    inner = np.rint(np.linspace(0, len(values) - 2, count - 1)).astype(int)
    return tuple(values[index] for index in sorted(set(inner) | {len(values) - 1}))


def lvf_grid(grid, count):
    return Grid(subset(grid.slews, count), subset(grid.loads, count))


@dataclass(frozen=True)
class Midpoint:
    slew: float
    load: float
    neighbours: tuple           # LVF grid (i, j) of the points around it


def midpoints(slews, loads):
    """The middle of every interval on each axis at the other axis's points, and the centre of every cell."""
    middle_slews = [(low + high) / 2 for low, high in zip(slews, slews[1:])]
    middle_loads = [(low + high) / 2 for low, high in zip(loads, loads[1:])]
    points = [Midpoint(slew, load, ((i, j), (i + 1, j)))
              for i, slew in enumerate(middle_slews) for j, load in enumerate(loads)]
    points += [Midpoint(slew, load, ((i, j), (i, j + 1)))
               for i, slew in enumerate(slews) for j, load in enumerate(middle_loads)]
    points += [Midpoint(slew, load, ((i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1)))
               for i, slew in enumerate(middle_slews) for j, load in enumerate(middle_loads)]
    return points


def stepped_devices(contributions, share=STEPPED_SHARE):
    """Devices that carry share of the first-order variance at any of several points.

    contributions holds one mapping of device to its variance (slope times
    sigma, squared) per point and table kind."""
    chosen = set()
    for variances in contributions:
        if any(not (math.isfinite(value) and value >= 0) for value in variances.values()):
            raise LvfError(f"a variance contribution of {variances} is not a finite number at or above 0")
        total = sum(variances.values())
        carried = 0.0
        for name in sorted(variances, key=lambda name: (-variances[name], name)):
            if carried >= share * total:
                break
            chosen.add(name)
            carried += variances[name]
    return chosen


def grid_positions(lvf, grid):
    """Indices of the LVF points in the NLDM grid, by axis."""
    positions = []
    for ours, theirs, axis in ((lvf.slews, grid.slews, 1), (lvf.loads, grid.loads, 2)):
        found = []
        for value in ours:
            hits = [index for index, other in enumerate(theirs) if math.isclose(value, other, rel_tol=1e-9)]
            if len(hits) != 1:
                raise LvfError(f"LVF index_{axis} point {value:g} lies {len(hits)} times on the NLDM grid")
            found.append(hits[0])
        positions.append(found)
    return positions


# -- Cases ---------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    label: str
    shifts: tuple               # dVth per device, V, in device order


def sample_cases(draws):
    return [Case(f"s{index:03d}", tuple(float(value) for value in row)) for index, row in enumerate(draws)]


def device_steps(device, step):
    """Upper and lower step of a device's sensitivity runs.

    A device whose mean lies below the step is stepped by its mean, so that the
    lower run stays at or above zero, inside the checked range; a device at zero
    mean has no spread and takes a forward step."""
    if device.mean >= step:
        return step, step
    if device.mean > 0:
        return device.mean, device.mean
    return step, 0.0


def sensitivity_cases(devices, step):
    means = tuple(device.mean for device in devices)
    cases = [Case("nominal", means)]
    for index, device in enumerate(devices):
        upper, lower = device_steps(device, step)
        for offset, label in ((upper, "plus"), (-lower, "minus")):
            shifted = list(means)
            shifted[index] += offset
            cases.append(Case(f"{label}_{device.name.lower()}", tuple(shifted)))
    return cases


# The aged netlist keeps its knobs to six digits, and its requests too.
KNOB_MATCH = 1e-4


def check_knobs(cell, devices, calibrations, ranges):
    """The nominal case must give the knobs that the aged netlist carries, so that its NLDM entries and the
    Monte Carlo share one calibration."""
    nominal = dict(knob_values(devices, Case("nominal", tuple(device.mean for device in devices)), calibrations,
                               ranges))
    for device in cell.devices:
        params = {key.lower(): value for key, value in device.params.items()}
        for key, name in zip(("dvth", "dmu"), knob_parameters(device.name)):
            written = spice_value(params.get(key, "nan"), f"{device.name} {key}")
            if not math.isclose(written, nominal[name], rel_tol=KNOB_MATCH, abs_tol=1e-9):
                raise LvfError(f"{cell.name}: device {device.name} carries {key}={written:g}, while the job's "
                               f"calibration record gives {nominal[name]:g} for its request; the record belongs "
                               f"to another job, so run wearout job on this cell again")


def knob_values(devices, case, calibrations, ranges):
    """Parameter values of one case through the job's calibration; a shift outside the checked range is refused."""
    values = []
    for device, shift in zip(devices, case.shifts):
        if device.type not in ranges:
            raise LvfError(f"the calibration record gives no checked range for the {device.type}")
        limit = ranges[device.type][0]
        if not 0 <= shift <= limit:
            raise LvfError(f"case {case.label}: device {device.name} draws {shift * 1e3:.3f} mV, outside the "
                           f"0 to {limit * 1e3:.3f} mV that the DC check covers")
        geometry = geometry_of(device)
        if geometry not in calibrations:
            raise LvfError(f"the calibration record holds no {geometry.label}, the geometry of {device.name}")
        dvth, dmu = calibrations[geometry].knobs(shift, device.loss)
        names = knob_parameters(device.name)
        values += [(names[0], dvth), (names[1], dmu)]
    return values


# -- Deck ----------------------------------------------------------------------

def lvf_deck(arc, header, corner, netlist, devices, cases, calibrations, ranges, name):
    """One ngspice session of several cases, each with every LVF point of the arc and both edges."""
    netlist = Path(netlist).resolve()
    vdd = corner.vdd
    points = [(f"{i}_{j}", arc.grid.slews[i], arc.grid.loads[j]) for i, j in arc.grid.points()]
    blocks, measures = [], []
    for case in cases:
        knobs = knob_values(devices, case, calibrations, ranges)
        lines, names = point_lines(arc, header, vdd, points, prefix=f"{case.label}_", fine=True)
        blocks += [f"alterparam {param}={value:.12g}" for param, value in knobs] + ["reset"] + lines
        measures += names
    first = knob_values(devices, cases[0], calibrations, ranges)
    text = render("lvf.sp", models=kit.header(corner), netlist=netlist,
                  parameters="\n".join(f".param {param}={value:.12g}" for param, value in first),
                  connections=connections(netlist, arc.cell), cell=arc.cell, related=arc.related,
                  side=side_sources(arc, vdd), output=arc.output, vdd=f"{vdd:g}", cases="\n".join(blocks))
    return Deck(f"lvf {corner.name} {arc.label} {name}", text, measures=tuple(measures))


def case_values(arc, header, corner, result, label, points=None):
    """Delay and slew of one case at the given (i, j) points, every point by default, by Liberty kind."""
    points = arc.grid.points() if points is None else points
    return point_values(arc, header, corner, result, points, prefix=f"{label}_", fine=True)


def batches(cases, size):
    return [cases[start:start + size] for start in range(0, len(cases), size)]


# -- Plan ----------------------------------------------------------------------

@dataclass
class CellPlan:
    cell: str
    corner: object
    devices: tuple
    draws: np.ndarray           # samples by devices, V
    arcs: list                  # Arc on its LVF grid
    decks: list
    deck_arcs: list             # index into arcs of each deck
    deck_cases: list            # the cases of each deck
    settings: Settings
    netlist: Path = None        # parametrised netlist of the decks
    deck_rows: list = None      # LVF grid row of each deck


def row_arc(arc, row):
    return Arc(arc.cell, arc.output, arc.related, arc.state, Grid((arc.grid.slews[row],), arc.grid.loads))


def parametrised_path(aged_netlist):
    """The parametrised netlist that the LVF decks of an aged netlist include, in a folder beside it.

    A deck's cache key holds the path of every file it includes, so every run of one aged netlist (the grid
    study, a cell built on its own, the library build, the second seed) must include this one file to share
    its sessions."""
    aged_netlist = Path(aged_netlist)
    return aged_netlist.parent / "lvf" / f"{aged_netlist.stem}.param.sp"


def plan_cell(cell_name, corner, aged_netlist, arcs, header, card, calibrations, ranges, settings, lvf_grids=None):
    """Monte Carlo and sensitivity decks of one cell's arcs on their LVF grids, one slew row to a deck.

    lvf_grids maps (output, related pin) to the LVF grid of a group, a subset of its NLDM grid; without it
    each axis keeps settings.points of the NLDM points. A deck holds one row, so that a row added to a grid
    reruns only itself."""
    settings.check()
    cell, devices = aged_devices(aged_netlist, card)
    if cell.name != cell_name:
        raise LvfError(f"{aged_netlist} holds {cell.name}, not {cell_name}")
    check_knobs(cell, devices, calibrations, ranges)
    netlist = parametrised_path(aged_netlist)
    netlist.parent.mkdir(parents=True, exist_ok=True)
    parametrised_cell(cell, netlist)
    try:
        draws = draw_run([(device.mean, device.eta) for device in devices], settings.seed, cell_name,
                         settings.samples)
    except ValueError as error:
        raise LvfError(f"{cell_name}: {error}") from None
    cases = sample_cases(draws) + sensitivity_cases(devices, settings.step)
    lvf_arcs = []
    for arc in arcs:
        if lvf_grids is None:
            grid = lvf_grid(arc.grid, settings.points)
        elif (arc.output, arc.related) in lvf_grids:
            grid = lvf_grids[(arc.output, arc.related)]
        else:
            raise LvfError(f"{cell_name}: no LVF grid for {arc.related}->{arc.output}")
        grid_positions(grid, arc.grid)
        lvf_arcs.append(Arc(arc.cell, arc.output, arc.related, arc.state, grid))
    plan = CellPlan(cell_name, corner, devices, draws, lvf_arcs, [], [], [], settings, netlist, [])
    for index, arc in enumerate(lvf_arcs):
        for row in range(len(arc.grid.slews)):
            for number, group in enumerate(batches(cases, settings.batch)):
                plan.decks.append(lvf_deck(row_arc(arc, row), header, corner, netlist, devices, group, calibrations,
                                           ranges, f"row {row} cases {number * settings.batch + 1} to "
                                                   f"{number * settings.batch + len(group)}"))
                plan.deck_arcs.append(index)
                plan.deck_rows.append(row)
                plan.deck_cases.append(group)
    return plan


def deck_costs(plan):
    return [len(cases) * len(plan.arcs[index].grid.loads) for index, cases in zip(plan.deck_arcs, plan.deck_cases)]


# -- Between the points --------------------------------------------------------

@dataclass
class BetweenPlan:
    decks: list
    deck_arcs: list             # index into the record's arcs
    deck_points: list           # (slew, load) of each deck's points, in order
    deck_cases: list
    stepped: list               # per record arc, midpoint -> names of the devices stepped there


def grid_variances(record, arc, midpoint):
    """Per table kind and grid point around a midpoint, every device's first-order variance there."""
    contributions = []
    for kind in arc.samples:
        slopes = spread(record, arc, kind).slopes
        for i, j in midpoint.neighbours:
            contributions.append({device.name: float((slopes[device.name][i, j] * device.sigma) ** 2)
                                  for device in record.devices})
    return contributions


def record_arc(record, arc_record, grid=None):
    """The arc of a record entry, on its own LVF grid or the given one."""
    grid = Grid(arc_record.index_1, arc_record.index_2) if grid is None else grid
    return Arc(record.cell, arc_record.output, arc_record.related, SideState(arc_record.levels, arc_record.sense),
               grid)


def midpoint_rows(stepped, devices, step):
    """Each midpoint slew with its midpoints by load and the cases of its sessions: the nominal and both
    steps of every device that one of them steps."""
    by_label = {case.label: case for case in sensitivity_cases(devices, step)}
    for slew in sorted({midpoint.slew for midpoint in stepped}):
        row = sorted((midpoint for midpoint in stepped if midpoint.slew == slew), key=lambda item: item.load)
        names = set().union(*(stepped[midpoint] for midpoint in row))
        cases = [by_label["nominal"]] + [by_label[f"{sign}_{device.name.lower()}"] for device in devices
                                         if device.name in names for sign in ("plus", "minus")]
        yield slew, row, cases


def plan_between(record, header, corner, netlist, calibrations, ranges):
    """Sensitivity decks at the midpoints of every arc's LVF grid, one midpoint slew to a deck.

    A midpoint steps only the devices that carry STEPPED_SHARE of the first-order variance at its grid
    points, and a deck runs the nominal and the steps of every device that one of its midpoints needs."""
    plan = BetweenPlan([], [], [], [], [])
    for index, arc_record in enumerate(record.arcs):
        stepped = {midpoint: stepped_devices(grid_variances(record, arc_record, midpoint))
                   for midpoint in midpoints(arc_record.index_1, arc_record.index_2)}
        plan.stepped.append(stepped)
        for slew, row, cases in midpoint_rows(stepped, record.devices, record.settings.step):
            loads = tuple(midpoint.load for midpoint in row)
            arc = record_arc(record, arc_record, Grid((slew,), loads))
            for number, group in enumerate(batches(cases, record.settings.batch)):
                plan.decks.append(lvf_deck(arc, header, corner, netlist, record.devices, group, calibrations, ranges,
                                           f"midpoints at slew {slew:.6g} cases {number + 1}"))
                plan.deck_arcs.append(index)
                plan.deck_points.append([(slew, load) for load in loads])
                plan.deck_cases.append(group)
    return plan


def between_costs(plan):
    return [len(cases) * len(points) for cases, points in zip(plan.deck_cases, plan.deck_points)]


def collect_between(plan, record, header, corner, results):
    """Midpoint runs of every arc, as the record keeps them."""
    if len(results) != len(plan.decks):
        raise LvfError(f"{record.cell}: {len(results)} results for {len(plan.decks)} midpoint decks")
    found = [{} for _ in record.arcs]
    for index, points, cases, result in zip(plan.deck_arcs, plan.deck_points, plan.deck_cases, results):
        arc = record_arc(record, record.arcs[index], Grid((points[0][0],), tuple(load for _, load in points)))
        for case in cases:
            values = case_values(arc, header, corner, result, case.label)
            for j, point in enumerate(points):
                found[index].setdefault(point, {})[case.label] = values[(0, j)]
    between = []
    for index, stepped in enumerate(plan.stepped):
        entries = []
        for midpoint, names in stepped.items():
            runs = found[index].get((midpoint.slew, midpoint.load))
            if runs is None or "nominal" not in runs:
                raise LvfError(f"{record.cell}: midpoint {midpoint.slew:g}, {midpoint.load:g} of arc {index + 1} "
                               f"was not run")
            entries.append({"slew": midpoint.slew, "load": midpoint.load,
                            "neighbours": [list(point) for point in midpoint.neighbours],
                            "stepped": sorted(names), "nominal": runs["nominal"],
                            "plus": {name: runs[f"plus_{name.lower()}"] for name in sorted(names)},
                            "minus": {name: runs[f"minus_{name.lower()}"] for name in sorted(names)}})
        between.append(entries)
    return between


# -- Record --------------------------------------------------------------------

def _table(values, arc):
    shape = (len(arc.grid.slews), len(arc.grid.loads))
    table = np.full(shape, np.nan)
    for (i, j), value in values.items():
        table[i, j] = value
    return table


def collect(plan, header, results, run, usage=None):
    """The run record of one cell: settings, devices, draws and every case's tables on the LVF grids.

    usage holds the wall time, workers and CPU time of the pool runs of the LVF, which the cell's decks may
    share with other cells'."""
    if len(results) != len(plan.decks):
        raise LvfError(f"{plan.cell}: {len(results)} results for {len(plan.decks)} decks")
    found = [{} for _ in plan.arcs]
    for index, row, cases, result in zip(plan.deck_arcs, plan.deck_rows, plan.deck_cases, results):
        arc = row_arc(plan.arcs[index], row)
        for case in cases:
            try:
                values = case_values(arc, header, plan.corner, result, case.label)
            except ArcError as error:
                raise ArcError(f"{error} (point 0,j of LVF row {row})") from None
            for (_, j), point in values.items():
                found[index].setdefault(case.label, {})[(row, j)] = point
    samples = [case.label for case in sample_cases(plan.draws)]
    arcs = []
    for arc, cases in zip(plan.arcs, found):
        kinds = [kind for edge in ("rise", "fall") for kind in EDGE_KINDS[(arc.state.sense, edge)]]

        def table(label, kind):
            return _table({point: values[kind] for point, values in cases[label].items()}, arc).tolist()

        tables = {}
        for kind in kinds:
            tables[kind] = {
                "samples": [table(label, kind) for label in samples],
                "nominal": table("nominal", kind),
                "plus": {device.name: table(f"plus_{device.name.lower()}", kind) for device in plan.devices},
                "minus": {device.name: table(f"minus_{device.name.lower()}", kind) for device in plan.devices},
            }
        arcs.append({"output": arc.output, "related": arc.related,
                     "levels": [[pin, level] for pin, level in arc.state.levels], "sense": arc.state.sense,
                     "when": when(arc.state) if arc.state.levels else None,
                     "index_1": list(arc.grid.slews), "index_2": list(arc.grid.loads), "tables": tables,
                     "between": []})
    cost = {"sessions": len(plan.decks), "cases": sum(len(cases) for cases in plan.deck_cases),
            "cached": sum(result.cached for result in results),
            "transients": sum(deck.text.count("\ntran ") for deck in plan.decks),
            "cpu_seconds": sum(result.cpu_seconds for result in results),
            "built_cpu_seconds": built_cpu(results), "unrecorded": unrecorded(results),
            "run_wall_seconds": (usage or {}).get("wall_seconds", math.nan),
            "run_workers": (usage or {}).get("workers", math.nan),
            "run_cpu_seconds": (usage or {}).get("cpu_seconds", math.nan)}
    return {"format": RECORD_FORMAT, "cell": plan.cell, "corner": plan.corner.name, "run": run,
            "time_unit_s": header.time_scale, "settings": asdict(plan.settings), "cost": cost,
            "devices": [dict(asdict(device), sigma=device.sigma) for device in plan.devices],
            "draws": plan.draws.tolist(), "arcs": arcs}


def add_between(data, plan, results, between):
    """The record with its midpoint runs and their cost added."""
    for arc, entries in zip(data["arcs"], between):
        arc["between"] = entries
    cost = data["cost"]
    cost["sessions"] += len(plan.decks)
    cost["cases"] += sum(len(cases) for cases in plan.deck_cases)
    cost["cached"] += sum(result.cached for result in results)
    cost["transients"] += sum(deck.text.count("\ntran ") for deck in plan.decks)
    cost["cpu_seconds"] += sum(result.cpu_seconds for result in results)
    cost["built_cpu_seconds"] += built_cpu(results)
    cost["unrecorded"] += unrecorded(results)
    return data


def built_cpu(results):
    """ngspice CPU of the sessions when they were run, here or into the cache; unrecorded ones count nothing."""
    return sum(result.spent_cpu_seconds for result in results if result.spent_cpu_seconds is not None)


def unrecorded(results):
    """Sessions from cache entries written before the cache kept their CPU."""
    return sum(result.spent_cpu_seconds is None for result in results)


def record_path(directory, corner, cell):
    return Path(directory) / "lvf" / corner / f"{cell}.json"


def write_record(record, directory):
    path = record_path(directory, record["corner"], record["cell"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


# -- Reading a record ----------------------------------------------------------

@dataclass(frozen=True)
class ArcRecord:
    output: str
    related: str
    levels: tuple
    sense: str
    when: str | None
    index_1: tuple
    index_2: tuple
    samples: dict               # kind -> (samples, i, j)
    nominal: dict               # kind -> (i, j)
    plus: dict                  # kind -> device -> (i, j)
    minus: dict
    between: tuple = ()         # MidpointRun of every midpoint of the LVF grid


@dataclass(frozen=True)
class MidpointRun:
    midpoint: Midpoint
    stepped: tuple              # devices stepped here; the others take the slopes of the neighbours
    nominal: dict               # kind -> value
    plus: dict                  # device -> kind -> value
    minus: dict


@dataclass(frozen=True)
class Record:
    path: Path
    cell: str
    corner: str
    run: str
    time_scale: float
    settings: Settings
    devices: tuple
    draws: np.ndarray
    arcs: tuple
    cost: dict                  # sessions, cached, transients and cpu_seconds of the LVF decks

    def arc(self, output, related, levels, sense):
        found = [arc for arc in self.arcs
                 if (arc.output, arc.related, arc.levels, arc.sense) == (output, related, levels, sense)]
        if len(found) != 1:
            raise LvfError(f"{self.path}: {len(found)} arcs {related}->{output} ({sense}) at {levels}, "
                           f"expected one")
        return found[0]


def _array(value, shape, where):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise LvfError(f"{where} is not an array of numbers") from None
    if array.shape != shape:
        raise LvfError(f"{where} is {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise LvfError(f"{where} holds a value that is not finite")
    return array


def _kind_values(value, kinds, where):
    if not isinstance(value, dict) or set(value) != kinds:
        raise LvfError(f"{where} holds kinds {sorted(value) if isinstance(value, dict) else value!r}, not "
                       f"{sorted(kinds)}")
    values = {kind: float(number) for kind, number in value.items()}
    if not all(math.isfinite(number) for number in values.values()):
        raise LvfError(f"{where} holds a value that is not finite")
    return values


def _midpoint_run(entry, grid, kinds, devices, where):
    """One midpoint entry of a record, whose neighbours must be the grid points around its own slew and load."""
    neighbours = tuple((int(i), int(j)) for i, j in entry["neighbours"])
    midpoint = Midpoint(float(entry["slew"]), float(entry["load"]), neighbours)
    if midpoint not in midpoints(*grid):
        raise LvfError(f"{where}: neighbours {neighbours} do not lie around slew {midpoint.slew:g}, load "
                       f"{midpoint.load:g} on a {len(grid[0])} by {len(grid[1])} grid")
    names = {device.name for device in devices}
    stepped = tuple(entry["stepped"])
    if not set(stepped) <= names or set(entry["plus"]) != set(stepped) or set(entry["minus"]) != set(stepped):
        raise LvfError(f"{where}: stepped devices {stepped} and their runs do not match the record's devices")
    return MidpointRun(midpoint, stepped,
                       _kind_values(entry["nominal"], kinds, f"{where} nominal"),
                       {name: _kind_values(entry["plus"][name], kinds, f"{where} plus {name}") for name in stepped},
                       {name: _kind_values(entry["minus"][name], kinds, f"{where} minus {name}") for name in stepped})


def read_record(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise LvfError(f"LVF record {path} not found; run wearout library with --lvf first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LvfError(f"LVF record {path} cannot be read: {error}") from None
    try:
        if data["format"] != RECORD_FORMAT:
            raise LvfError(f"{path}: record format {data['format']!r}, expected {RECORD_FORMAT}")
        settings = Settings(**data["settings"]).check()
        devices = tuple(Device(**{key: entry[key] for key in ("name", "type", "w", "l", "mean", "loss", "eta")})
                        for entry in data["devices"])
        draws = _array(data["draws"], (settings.samples, len(devices)), f"{path} draws")
        if not data["arcs"]:
            raise LvfError(f"{path} holds no arc")
        arcs = []
        for number, entry in enumerate(data["arcs"]):
            shape = (len(entry["index_1"]), len(entry["index_2"]))
            where = f"{path} arc {number + 1}"
            samples, nominal, plus, minus = {}, {}, {}, {}
            for kind, tables in entry["tables"].items():
                if kind not in SIGMA_KINDS:
                    raise LvfError(f"{where}: unknown table kind {kind!r}")
                samples[kind] = _array(tables["samples"], (settings.samples,) + shape, f"{where} {kind} samples")
                nominal[kind] = _array(tables["nominal"], shape, f"{where} {kind} nominal")
                for sign, store in (("plus", plus), ("minus", minus)):
                    if sorted(tables[sign]) != sorted(device.name for device in devices):
                        raise LvfError(f"{where} {kind} {sign}: devices {sorted(tables[sign])} differ from the "
                                       f"record's")
                    store[kind] = {name: _array(value, shape, f"{where} {kind} {sign} {name}")
                                   for name, value in tables[sign].items()}
            if len(samples) != 4:
                raise LvfError(f"{where} holds {len(samples)} table kinds, expected four")
            grid = (tuple(float(value) for value in entry["index_1"]), tuple(float(value) for value in entry["index_2"]))
            between = tuple(_midpoint_run(item, grid, set(samples), devices, f"{where} midpoint {count + 1}")
                            for count, item in enumerate(entry["between"]))
            arcs.append(ArcRecord(entry["output"], entry["related"],
                                  tuple((pin, int(level)) for pin, level in entry["levels"]), entry["sense"],
                                  entry["when"], tuple(float(value) for value in entry["index_1"]),
                                  tuple(float(value) for value in entry["index_2"]), samples, nominal, plus, minus,
                                  between))
        time_scale = float(data["time_unit_s"])
        if not (math.isfinite(time_scale) and time_scale > 0):
            raise LvfError(f"{path}: time unit {time_scale!r} s is not positive")
        cost = {key: float(data["cost"][key]) for key in ("sessions", "cases", "cached", "transients", "cpu_seconds",
                                                           "built_cpu_seconds", "unrecorded", "run_wall_seconds",
                                                           "run_workers", "run_cpu_seconds")}
        return Record(path, data["cell"], data["corner"], data["run"], time_scale, settings, devices, draws,
                      tuple(arcs), cost)
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise LvfError(f"{path}: garbled record ({type(error).__name__}: {error})") from None


# -- Statistics ----------------------------------------------------------------

@dataclass(frozen=True)
class Spread:
    """Sigma and mean of one table kind of one arc, on its LVF grid, in the library's time unit."""
    monte_carlo: np.ndarray
    mean: np.ndarray
    first_order: np.ndarray
    sensitivity: np.ndarray
    nominal: np.ndarray
    slopes: dict                # device -> time unit per volt


def spread(record, arc, kind):
    samples = arc.samples[kind]
    if samples.shape[0] < 2:
        raise LvfError(f"{record.path}: {samples.shape[0]} samples give no sigma")
    slopes = {device.name: (arc.plus[kind][device.name] - arc.minus[kind][device.name])
              / sum(device_steps(device, record.settings.step)) for device in record.devices}

    # first-order estimate of every sample from its own draws
    deviation = record.draws - np.array([device.mean for device in record.devices])
    estimate = arc.nominal[kind] + sum(slopes[device.name][None, :, :] * deviation[:, index, None, None]
                                       for index, device in enumerate(record.devices))
    sensitivity = np.sqrt(sum((slopes[device.name] * device.sigma) ** 2 for device in record.devices))
    return Spread(samples.std(axis=0, ddof=1), samples.mean(axis=0), estimate.std(axis=0, ddof=1), sensitivity,
                  arc.nominal[kind], slopes)


def midpoint_sigma(record, arc, kind, run, grid_slopes=None):
    """First-order sigma at a midpoint on the record's own draws.

    A stepped device takes the central difference of its runs there, every
    other device the mean slope of the grid points around the midpoint, which
    is their straight-line interpolation at an interval's middle."""
    grid_slopes = spread(record, arc, kind).slopes if grid_slopes is None else grid_slopes
    deviation = record.draws - np.array([device.mean for device in record.devices])
    estimate = np.full(deviation.shape[0], run.nominal[kind])
    for index, device in enumerate(record.devices):
        if device.name in run.stepped:
            slope = ((run.plus[device.name][kind] - run.minus[device.name][kind])
                     / sum(device_steps(device, record.settings.step)))
        else:
            slope = float(np.mean([grid_slopes[device.name][i, j] for i, j in run.midpoint.neighbours]))
        estimate = estimate + slope * deviation[:, index]
    return float(np.std(estimate, ddof=1))


def midpoint_run(arc, slew, load):
    found = [run for run in arc.between
             if math.isclose(run.midpoint.slew, slew, rel_tol=1e-9) and math.isclose(run.midpoint.load, load,
                                                                                      rel_tol=1e-9)]
    if len(found) != 1:
        raise LvfError(f"{arc.related}->{arc.output} at {arc.levels or 'no side pins'}: {len(found)} midpoint runs "
                       f"at slew {slew:g}, load {load:g}, expected one")
    return found[0]


@dataclass(frozen=True)
class WrittenSigma:
    """A sigma table as written in one timing group, and the record's states that it stands for."""
    label: str
    index_1: tuple
    index_2: tuple
    values: np.ndarray
    arcs: tuple                 # ArcRecord of every state; a default group takes the largest sigma of them


@dataclass(frozen=True)
class BetweenPoint:
    label: str
    midpoint: Midpoint
    written: float              # bilinear lookup of the written table
    reference: float            # largest first-order sigma of the states there
    state: object               # ArcRecord that gives the reference

    def ratio_to_bound(self, floor):
        return abs(self.written - self.reference) / max(BETWEEN_SHARE * self.reference, floor)


def between_points(record, kind, tables):
    """Every midpoint of every written table of a kind, its lookup against its first-order reference."""
    from wearout.grids import GridError, bilinear
    points = []
    for table in tables:
        for arc in table.arcs:
            if (arc.index_1, arc.index_2) != (tuple(table.index_1), tuple(table.index_2)):
                raise LvfError(f"{table.label}: written on {table.index_1} by {table.index_2}, run on "
                               f"{arc.index_1} by {arc.index_2}")
        slopes = {id(arc): spread(record, arc, kind).slopes for arc in table.arcs}
        for midpoint in midpoints(table.index_1, table.index_2):
            references = [(midpoint_sigma(record, arc, kind, midpoint_run(arc, midpoint.slew, midpoint.load),
                                          slopes[id(arc)]), arc) for arc in table.arcs]
            reference, state = max(references, key=lambda item: item[0])
            if not reference > 0:
                raise LvfError(f"{table.label} {kind} at slew {midpoint.slew:g}, load {midpoint.load:g}: the "
                               f"first-order sigma is {reference:g}, so no error can be formed")
            try:
                written = bilinear(table.index_1, table.index_2, table.values, midpoint.slew, midpoint.load)
            except GridError as error:
                raise LvfError(f"{table.label}: {error}") from None
            points.append(BetweenPoint(table.label, midpoint, float(written), reference, state))
    if not points:
        raise LvfError(f"{record.path}: {kind} has no midpoint to judge")
    return points


def record_tables(record, kind):
    """The sigma tables that the library writes for a kind: every default group and each conditioned copy."""
    groups = {}
    for arc in record.arcs:
        if kind in arc.samples:
            groups.setdefault((arc.output, arc.related, arc.sense), []).append(arc)
    tables = []
    for (output, related, sense), arcs in groups.items():
        label = f"{related}->{output} ({sense})"
        sigmas = [np.std(arc.samples[kind], axis=0, ddof=1) for arc in arcs]
        tables.append(WrittenSigma(label, arcs[0].index_1, arcs[0].index_2, largest_sigma(sigmas), tuple(arcs)))
        if len(arcs) > 1:
            tables += [WrittenSigma(f"{label} when {arc.when}", arc.index_1, arc.index_2, sigma, (arc,))
                       for arc, sigma in zip(arcs, sigmas)]
    return tables


def error_ratio(value, reference, share, floor):
    """Error over its allowance, the larger of share of the reference and floor."""
    value, reference = np.asarray(value, dtype=float), np.asarray(reference, dtype=float)
    if not (np.all(np.isfinite(value)) and np.all(np.isfinite(reference))):
        raise LvfError("a sigma to compare is not finite")
    return np.abs(value - reference) / np.maximum(share * np.abs(reference), floor)


@dataclass(frozen=True)
class ClassResult:
    cell: str
    kind: str
    entries: int
    linearity: float            # worst entry, over its allowance
    agreement: float            # worst entry, over its allowance
    median_ratio: float         # Monte Carlo over sensitivity, median over the class's entries
    linearity_where: str
    agreement_where: str
    samples: int = SAMPLES_MAX
    between: float = math.nan   # worst midpoint, over its allowance
    between_ratio: float = math.nan  # written over first-order sigma, median over the class's midpoints
    between_where: str = ""

    @property
    def median_error(self):
        return abs(self.median_ratio - 1.0) / MEDIAN_SHARE

    @property
    def agreement_judged(self):
        """The closed-form comparison decides only at 200 samples, where a sigma's standard error is near 5%."""
        return self.samples >= AGREEMENT_SAMPLES

    @property
    def between_error(self):
        return abs(self.between_ratio - 1.0) / BETWEEN_SHARE

    @property
    def passed(self):
        agreed = self.agreement <= 1 and self.median_error <= 1
        between = self.between <= 1 and self.between_error <= 1
        return self.linearity <= 1 and between and (agreed or not self.agreement_judged)

    @property
    def key(self):
        return f"{self.cell.replace(kit.LIBRARY + '__', '')}/{self.kind}"


def _worst(ratios, arcs):
    """Largest ratio over arcs' tables and where it lies."""
    best, where = -1.0, ""
    for arc, table in zip(arcs, ratios):
        index = np.unravel_index(int(np.argmax(table)), table.shape)
        if table[index] > best:
            best = float(table[index])
            levels = " ".join(f"{pin}={level}" for pin, level in arc.levels) or "no side pins"
            where = (f"{arc.related}->{arc.output} ({levels}) slew {arc.index_1[index[0]]:g}, "
                     f"load {arc.index_2[index[1]]:g}")
    return best, where


def between_figures(points, time_scale):
    """Worst midpoint over its allowance, where it lies, and the median of written over first-order sigma."""
    errors = [point.ratio_to_bound(BETWEEN_FLOOR_S / time_scale) for point in points]
    worst = points[int(np.argmax(errors))]
    levels = " ".join(f"{pin}={level}" for pin, level in worst.state.levels) or "no side pins"
    where = f"{worst.label} ({levels}) slew {worst.midpoint.slew:g}, load {worst.midpoint.load:g}"
    return max(errors), where, float(np.median([point.written / point.reference for point in points]))


def class_results(record):
    """Linearity, agreement and the between-points row of every arc class (table kind) of the record's cell.

    The between-points row judges the tables that the library writes from the record."""
    results = []
    for kind in SIGMA_KINDS:
        arcs = [arc for arc in record.arcs if kind in arc.samples]
        if not arcs:
            continue
        spreads = [spread(record, arc, kind) for arc in arcs]
        linear = [error_ratio(item.monte_carlo, item.first_order, LINEARITY_SHARE,
                              LINEARITY_FLOOR_S / record.time_scale) for item in spreads]
        agree = [error_ratio(item.monte_carlo, item.sensitivity, AGREEMENT_SHARE,
                             AGREEMENT_FLOOR_S / record.time_scale) for item in spreads]
        ratios = np.concatenate([(item.monte_carlo / item.sensitivity).ravel() for item in spreads])
        if not (np.all(np.isfinite(ratios)) and all(np.all(item.sensitivity > 0) for item in spreads)):
            raise LvfError(f"{record.path}: {kind} has a sensitivity sigma of zero, so its ratio is undefined")
        linearity, linearity_where = _worst(linear, arcs)
        agreement, agreement_where = _worst(agree, arcs)
        between, between_where, between_ratio = between_figures(
            between_points(record, kind, record_tables(record, kind)), record.time_scale)
        results.append(ClassResult(record.cell, kind, int(ratios.size), linearity, agreement,
                                   float(np.median(ratios)), linearity_where, agreement_where,
                                   record.settings.samples, between, between_ratio, between_where))
    return results


# -- Written tables ------------------------------------------------------------

def largest_sigma(sigmas):
    """Sigma of a default group: entry by entry the largest of its states' sigmas.

    The sigma of the state that gives the NLDM entry would jump where the
    slowest state changes inside an interval, and no grid could interpolate
    it; the largest sigma is continuous."""
    if not sigmas:
        raise LvfError("no sigma table to merge")
    shapes = {np.shape(table) for table in sigmas}
    if len(shapes) != 1:
        raise LvfError(f"sigma tables of shapes {sorted(shapes)} cannot be merged")
    return np.maximum.reduce([np.asarray(table, dtype=float) for table in sigmas])
