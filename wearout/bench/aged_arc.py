# -----------------------------------------------------------------------------
# aged_arc.py
# Written inv_1 delays against hand-aged simulation
# -----------------------------------------------------------------------------
import math
from pathlib import Path

from liberty.parser import parse_liberty

from wearout import inject, kit
from wearout.bench.common import DEFAULT_CARD, BenchError, environment, signoff_inputs
from wearout.calibrate import calibrate, geometry_of
from wearout.card import load_card
from wearout.liberty import THRESHOLDS, LibertyError, read_cell as read_shipped_cell, read_header, unit_scale
from wearout.library import liberty_path, shipped_grids
from wearout.netlist import read_cell
from wearout.nldm import Grid, arc_deck, arc_tables, cell_arcs
from wearout.pool import Pool
from wearout.profile import SECONDS_PER_YEAR, load_profile

DEFAULT_PROFILE = Path("models/activity/default.toml")
DELAY_KINDS = ("cell_rise", "cell_fall")
SHARE = 0.05
FLOOR_S = 2e-12

# Mechanism of each device type while its own network conducts. The bench
# keeps its own copy, so that it does not share the product's booking.
BTI_OF_TYPE = {"nfet": "PBTI", "pfet": "NBTI"}


# -- Hand shifts ---------------------------------------------------------------

def hand_shift(laws, device_type, high_share, supply, lifetime):
    """dVth and mobility loss of an inverter device whose input is high for high_share of the lifetime.

    laws maps (mechanism, device type, quantity) to a law with C, m and n. A
    device is in BTI while its own network conducts and in OFF-state stress
    while the other one does, both at the full supply, and the parts add.
    """
    if device_type not in BTI_OF_TYPE:
        raise BenchError(f"device type {device_type!r} is neither nfet nor pfet")
    on_share = high_share if device_type == "nfet" else 1.0 - high_share
    stress = ((BTI_OF_TYPE[device_type], on_share), ("OFF", 1.0 - on_share))
    shift = []
    for quantity in ("vth", "mu"):
        total = 0.0
        for mechanism, share in stress:
            key = (mechanism, device_type, quantity)
            if key not in laws:
                raise BenchError(f"the card holds no {'/'.join(key)} law")
            law = laws[key]
            total += law.C * supply ** law.m * (share * lifetime) ** law.n
        shift.append(total)
    return tuple(shift)


# -- Written Liberty -----------------------------------------------------------

def _unquote(value):
    return str(value).strip().strip('"')


def _numbers(text, where):
    try:
        values = [float(item) for item in _unquote(text).split(",")]
    except ValueError:
        raise BenchError(f"{where}: {_unquote(text)!r} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{where}: {_unquote(text)!r} holds a value that is not finite")
    return values


def _position(values, wanted, where):
    found = [index for index, value in enumerate(values) if math.isclose(value, wanted, rel_tol=1e-5)]
    if len(found) != 1:
        raise BenchError(f"{where} holds {wanted:g} {len(found)} times, expected once")
    return found[0]


def read_written(path):
    """The written library group, its time unit in seconds and its delay thresholds."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"written Liberty {path} not found; run wearout library first")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise BenchError(f"{path} does not parse: {error}") from None
    try:
        time_scale = unit_scale(_unquote(library.get("time_unit")), "s")
    except LibertyError as error:
        raise BenchError(f"{path}: time_unit: {error}") from None
    thresholds = {}
    for name in THRESHOLDS:
        if library.get(name) is None:
            raise BenchError(f"{path} has no {name}")
        thresholds[name] = _numbers(library.get(name), f"{path} {name}")[0]
    return library, time_scale, thresholds


def table_entry(library, path, cell, output, related, kind, slew, load):
    """One entry of the default timing group, in the library's time unit, at a grid point."""
    cells = [group for group in library.get_groups("cell") if _unquote(group.args[0]) == cell]
    if len(cells) != 1:
        raise BenchError(f"{path} holds cell {cell} {len(cells)} times, expected once")
    pins = [group for group in cells[0].get_groups("pin") if _unquote(group.args[0]) == output]
    if len(pins) != 1:
        raise BenchError(f"{path}: cell {cell} holds pin {output} {len(pins)} times, expected once")
    groups = [group for group in pins[0].get_groups("timing")
              if _unquote(group.get("related_pin")) == related and group.get("when") is None]
    where = f"{path}: {cell} {related}->{output}"
    if len(groups) != 1:
        raise BenchError(f"{where}: {len(groups)} default timing groups, expected one")
    tables = groups[0].get_groups(kind)
    if len(tables) != 1:
        raise BenchError(f"{where}: {len(tables)} {kind} tables, expected one")
    table = tables[0]
    for name in ("index_1", "index_2", "values"):
        if table.get(name) is None:
            raise BenchError(f"{where} {kind} has no {name}")
    slews = _numbers(table.get("index_1")[0], f"{where} {kind} index_1")
    loads = _numbers(table.get("index_2")[0], f"{where} {kind} index_2")
    rows = [_numbers(row, f"{where} {kind} values") for row in table.get("values")]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise BenchError(f"{where} {kind}: values are not {len(slews)} by {len(loads)}")
    return rows[_position(slews, slew, f"{where} {kind} index_1")][_position(loads, load, f"{where} {kind} index_2")]


# -- Figure --------------------------------------------------------------------

def error_ratio(table, simulated):
    """Error of a table entry over 5% of the simulated value or 2 ps, in seconds."""
    if not (math.isfinite(table) and math.isfinite(simulated)):
        raise BenchError(f"table {table!r} s or simulated {simulated!r} s is not finite")
    return abs(table - simulated) / max(SHARE * abs(simulated), FLOOR_S)


def worst_ratio(edges):
    """Largest error ratio over edges, a mapping of edge to (table, simulated) in seconds."""
    if not edges:
        raise BenchError("no edge to compare")
    return max(error_ratio(table, simulated) for table, simulated in edges.values())


# -- Bench ---------------------------------------------------------------------

def inverter_devices(cell):
    types = sorted(device.type for device in cell.devices)
    if types != ["nfet", "pfet"]:
        raise BenchError(f"{cell.name} holds devices {', '.join(types)}, not the one nfet and one pfet "
                         f"of an inverter")
    return {device.type: device for device in cell.devices}


def slowest_lightest(shipped):
    """The one timing arc of the shipped cell on a grid of its slowest slew and lightest load."""
    grids = shipped_grids(shipped)
    if len(grids) != 1:
        raise BenchError(f"{shipped.name} has {len(grids)} timing arcs, expected one")
    (key, grid), = grids.items()
    point = Grid((grid.slews[-1],), (grid.loads[0],))
    arcs = cell_arcs(shipped, {key: point})
    if len(arcs) != 1:
        raise BenchError(f"{shipped.name} has {len(arcs)} side states, expected one")
    return arcs[0]


def aged_copy(cell, shifts, corner, workdir, pool):
    """The fresh cell with hand shifts through the product's calibrated knobs, or as it is at zero shift."""
    out = workdir / f"{cell.name}.hand.sp"
    if not any(value for shift in shifts.values() for value in shift):
        return inject.write_fresh_netlist(cell, out, "fresh copy, no shift at this corner")

    # calibrated with the models that the arc deck uses
    geometries = sorted({geometry_of(device) for device in cell.devices}, key=lambda item: item.label)
    lifetime = corner.lifetime_years * SECONDS_PER_YEAR
    calibrations, _ = calibrate(geometries, load_card(DEFAULT_CARD), kit.header(corner), pool, corner.vdd,
                                lifetime)
    knobs = {device.name: calibrations[geometry_of(device)].knobs(*shifts[device.name])
             for device in cell.devices}
    return inject.write_aged_netlist(cell, knobs, out, f"hand-aged {corner.lifetime_years:g} years by the "
                                     f"aged_arc bench", requests=shifts)


def run():
    netlist, _, vdd, workdir = signoff_inputs()
    corner_name = environment("SIGNOFF_CORNER")
    if corner_name not in kit.CORNERS:
        raise BenchError(f"corner {corner_name} is none of {', '.join(kit.CORNERS)}")
    corner = kit.CORNERS[corner_name]
    if not math.isclose(vdd, corner.vdd, rel_tol=1e-6):
        raise BenchError(f"SIGNOFF_VDD {vdd:g} V differs from the {corner.vdd:g} V of corner {corner.name}")

    # written entries first, so that a missing Liberty costs no simulation
    path = liberty_path(corner)
    library, time_scale, thresholds = read_written(path)
    cell = read_cell(netlist)
    if any(device.model in kit.AGED_DEVICES.values() for device in cell.devices):
        cell = inject.unaged_cell(cell, workdir / "unaged.spice")
    shipped = read_shipped_cell(cell.name)
    header = read_header()
    changed = [name for name in THRESHOLDS if not math.isclose(thresholds[name], header.thresholds[name])]
    if changed:
        raise BenchError(f"{path}: thresholds {', '.join(changed)} differ from those the arc is simulated with")
    arc = slowest_lightest(shipped)
    slew, load = arc.grid.slews[0], arc.grid.loads[0]
    tables = {kind: table_entry(library, path, cell.name, arc.output, arc.related, kind, slew, load) * time_scale
              for kind in DELAY_KINDS}

    # hand shifts
    card = load_card(DEFAULT_CARD)
    profile = load_profile(DEFAULT_PROFILE)
    activity = profile.pins.get(arc.related, profile.default)
    supply = profile.supply_v or corner.vdd
    lifetime = corner.lifetime_years * SECONDS_PER_YEAR
    devices = inverter_devices(cell)
    shifts = {device.name: hand_shift(card.laws, device_type, activity.probability, supply, lifetime)
              for device_type, device in devices.items()}

    # simulation
    workdir.mkdir(parents=True, exist_ok=True)
    pool = Pool(workdir)
    hand_netlist = aged_copy(cell, shifts, corner, workdir, pool)
    result = pool.run_one(arc_deck(arc, header, corner, hand_netlist))
    simulated = {kind: float(values[0, 0]) * header.time_scale
                 for kind, values in arc_tables(arc, header, corner, result).items() if kind in DELAY_KINDS}

    figures = {}
    for device_type, device in devices.items():
        dvth, loss = shifts[device.name]
        figures[f"aged_arc_{device_type}_dvth_mv"] = dvth * 1e3
        figures[f"aged_arc_{device_type}_loss_pct"] = loss * 100
    for kind in DELAY_KINDS:
        figures[f"aged_arc_{kind}_table_ps"] = tables[kind] * 1e12
        figures[f"aged_arc_{kind}_simulated_ps"] = simulated[kind] * 1e12
    figures["aged_arc_error_ratio"] = worst_ratio({kind: (tables[kind], simulated[kind]) for kind in DELAY_KINDS})
    if not all(math.isfinite(value) for value in figures.values()):
        raise BenchError("a figure of the aged arc is not finite")
    return figures, []
