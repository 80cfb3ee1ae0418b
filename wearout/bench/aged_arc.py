# -----------------------------------------------------------------------------
# aged_arc.py
# Written inv_1 delays against hand-aged simulation
# -----------------------------------------------------------------------------
import math
from pathlib import Path

from wearout import inject, kit
from wearout.bench.common import DEFAULT_CARD, BenchError, signoff_corner, signoff_inputs
from wearout.calibrate import calibrate, geometry_of
from wearout.card import load_card
from wearout.liberty import THRESHOLDS, LibertyError, read_cell as read_shipped_cell, read_header, read_library
from wearout.library import liberty_path, shipped_grids
from wearout.netlist import read_cell
from wearout.nldm import Grid, arc_deck, arc_tables, cell_arcs
from wearout.pool import Pool
from wearout.profile import SECONDS_PER_YEAR, load_profile
from wearout.provenance import ProvenanceError, file_digest, read_record

DEFAULT_PROFILE = Path("models/activity/default.toml")
DELAY_KINDS = ("cell_rise", "cell_fall")
SHARE = 0.05
FLOOR_S = 2e-12

# A knob is about 1.2 times the shift it gives, so the fitting sweeps go this far past the hand shifts
HAND_REACH = 1.25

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

def read_written(path, cell):
    """The written library with one cell read."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"written Liberty {path} not found; run wearout library first")
    try:
        return read_library(path, cells=[cell])
    except LibertyError as error:
        raise BenchError(str(error)) from None


def table_entry(library, cell, output, related, kind, slew, load):
    """One entry of the default timing group at a grid point, in seconds."""
    try:
        group = library.cell(cell).group(output, related)
        if kind not in group.tables:
            raise BenchError(f"{library.path}: {cell} {related}->{output} has no {kind} table")
        return group.tables[kind].at(slew, load) * library.time_scale
    except LibertyError as error:
        raise BenchError(str(error)) from None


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


def aged_copy(cell, shifts, corner, workdir, pool, card):
    """The fresh cell with hand shifts through the product's calibrated knobs, or as it is at zero shift."""
    out = workdir / f"{cell.name}.hand.sp"
    if not any(value for shift in shifts.values() for value in shift):
        return inject.write_fresh_netlist(cell, out, "fresh copy, no shift at this corner")

    # Calibrated with the models that the arc deck uses, at steps that reach the
    # bench's own hand shifts rather than the product's checked range, which a
    # wrong card lookup would shrink below them.
    geometries = sorted({geometry_of(device) for device in cell.devices}, key=lambda item: item.label)
    ranges = {}
    for device in cell.devices:
        dvth, loss = ranges.get(device.type, (0.0, 0.0))
        ranges[device.type] = (max(dvth, HAND_REACH * shifts[device.name][0]),
                               max(loss, HAND_REACH * shifts[device.name][1]))
    lifetime = corner.lifetime_years * SECONDS_PER_YEAR
    calibrations, _ = calibrate(geometries, card, kit.header(corner), pool, corner.vdd, lifetime, ranges=ranges)
    knobs = {device.name: calibrations[geometry_of(device)].knobs(*shifts[device.name])
             for device in cell.devices}
    return inject.write_aged_netlist(cell, knobs, out, f"hand-aged {corner.lifetime_years:g} years by the "
                                     f"aged_arc bench", requests=shifts)


def corner_inputs(corner, build=Path("build")):
    """Card and profile of an aged corner's record, each held to the hash recorded; the defaults when fresh."""
    if corner.lifetime_years == 0:
        return load_card(DEFAULT_CARD), load_profile(DEFAULT_PROFILE)
    try:
        record = read_record(build / corner.name)
        for part in ("card", "profile"):
            if file_digest(record[part]["path"]) != record[part]["sha256"]:
                raise BenchError(f"{part} {record[part]['path']} has changed since it aged {corner.name}")
    except ProvenanceError as error:
        raise BenchError(str(error)) from None
    return load_card(record["card"]["path"]), load_profile(record["profile"]["path"])


def run():
    netlist, _, vdd, workdir = signoff_inputs()
    corner = signoff_corner(vdd)

    # written entries first, so that a missing Liberty costs no simulation
    cell = read_cell(netlist)
    path = liberty_path(corner)
    library = read_written(path, cell.name)
    if any(device.model in kit.AGED_DEVICES.values() for device in cell.devices):
        cell = inject.unaged_cell(cell, workdir / "unaged.spice")
    shipped = read_shipped_cell(cell.name)
    header = read_header()
    changed = [name for name in THRESHOLDS if not math.isclose(library.thresholds[name], header.thresholds[name])]
    if changed:
        raise BenchError(f"{path}: thresholds {', '.join(changed)} differ from those the arc is simulated with")
    arc = slowest_lightest(shipped)
    slew, load = arc.grid.slews[0], arc.grid.loads[0]
    tables = {kind: table_entry(library, cell.name, arc.output, arc.related, kind, slew, load)
              for kind in DELAY_KINDS}

    # hand shifts, under the profile and card that aged the corner
    card, profile = corner_inputs(corner)
    activity = profile.pins.get(arc.related, profile.default)
    supply = profile.supply_v or corner.vdd
    lifetime = corner.lifetime_years * SECONDS_PER_YEAR
    devices = inverter_devices(cell)
    shifts = {device.name: hand_shift(card.laws, device_type, activity.probability, supply, lifetime)
              for device_type, device in devices.items()}

    # simulation
    workdir.mkdir(parents=True, exist_ok=True)
    pool = Pool(workdir)
    hand_netlist = aged_copy(cell, shifts, corner, workdir, pool, card)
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
