# -----------------------------------------------------------------------------
# lvf.py
# Written ocv_sigma tables against their own run
# -----------------------------------------------------------------------------
import json
import math

import numpy as np

from wearout.bench.common import BenchError, signoff_corner, signoff_inputs
from wearout.calibrate import CalibrationError, calibration_path, load_calibrations
from wearout.inject import parametrised_cell
from wearout.liberty import LVF_KINDS, TABLE_KINDS, LibertyError, read_header, read_library
from wearout.library import LIBERTY_DIR, liberty_path
from wearout.logic import SideState
from wearout.lvf import (BETWEEN_FLOOR_S, BETWEEN_SHARE, LINEARITY_FLOOR_S, LINEARITY_SHARE, SIGMA_KINDS, Case, LvfError,
                         WrittenSigma, batches, between_figures, between_points, case_values, class_results,
                         device_steps, error_ratio, largest_sigma, lvf_deck, read_record, record_arc, record_path,
                         sample_cases, sensitivity_cases, spread)
from wearout.netlist import read_cell
from wearout.nldm import Arc, Grid
from wearout.pool import Pool

ENTRIES_FILE = "lvf_entries.json"
WRITTEN_SHARE = 1e-3
MEAN_SHARE = 0.02
MEAN_FLOOR_S = 1e-12
NOISE_SHARE = 0.1
HAND_SHARE = 0.10

# The noise floor run moves every device by 0.1 uV, which moves a delay by
# well under a femtosecond, and takes that first-order part out.
TINY_SHIFT = 1e-7

# eta worked out from the card's values (eta_ref 3.4 mV at 1.2 nm and 27 nm x
# 90 nm, Hot-carrier ageing of nano-devices, sections II and III.E, scaled by
# oxide thickness over gate area), apart from the card module
HAND_ETA = {
    ("pfet", 1.0, 0.15): 3.4e-3 * 4.23 / 1.2 * 2.43e-15 / 1.5e-13,
    ("nfet", 0.65, 0.15): 3.4e-3 * 4.148 / 1.2 * 2.43e-15 / 9.75e-14,
}
HAND_STEP = 2e-3
HAND_KINDS = ("cell_rise", "cell_fall")


# -- Written tables ------------------------------------------------------------

def written_classes(cell):
    """NLDM kinds whose ocv_sigma table is written; a kind written in some groups only is refused."""
    if not cell.groups:
        raise BenchError(f"{cell.name} has no timing group")
    kinds = []
    for kind in TABLE_KINDS:
        present = [SIGMA_KINDS[kind] in group.tables for group in cell.groups]
        if any(present) and not all(present):
            raise BenchError(f"{cell.name}: {SIGMA_KINDS[kind]} is written in {sum(present)} of "
                             f"{len(present)} timing groups")
        if all(present):
            kinds.append(kind)
    return kinds


def same_arc(record_arc, group):
    return ((record_arc.output, record_arc.related, record_arc.sense)
            == (group.pin, group.related_pin, group.timing_sense))


def record_arcs(record, group):
    """The record's side states of a timing group: those its when allows, every one for a default group."""
    arcs = [arc for arc in record.arcs if same_arc(arc, group)]
    if group.when is not None:
        arcs = [arc for arc in arcs if arc.when == group.when]
    if not arcs:
        raise BenchError(f"{record.path}: no arc of {group.related_pin}->{group.pin} ({group.timing_sense})"
                         f"{'' if group.when is None else ' when ' + group.when}")
    return arcs


def state_group(cell, arc, states):
    """The group whose NLDM tables are those of one state: its conditioned copy, or the default group alone."""
    when = None if len(states) == 1 else arc.when
    found = [group for group in cell.groups if same_arc(arc, group) and group.when == when]
    if len(found) != 1:
        raise BenchError(f"{cell.name}: {len(found)} timing groups {arc.related}->{arc.output} ({arc.sense})"
                         f"{'' if when is None else ' when ' + when}, expected one")
    return found[0]


def sigma_of(arc, kind):
    return np.std(arc.samples[kind], axis=0, ddof=1)


def written_errors(cell, record, kinds):
    """Relative error of every written ocv_sigma entry against the run's own sigma.

    A default group's entry must be the largest sigma of its states there, a conditioned group's its own
    state's."""
    errors = []
    for group in cell.groups:
        states = record_arcs(record, group)
        for kind in kinds:
            table = group.tables[SIGMA_KINDS[kind]]
            if table.index_1 != states[0].index_1 or table.index_2 != states[0].index_2:
                raise BenchError(f"{cell.name} {group.related_pin}->{group.pin} {table.kind}: written on "
                                 f"{table.index_1} by {table.index_2}, run on {states[0].index_1} by "
                                 f"{states[0].index_2}")
            expected = largest_sigma([sigma_of(arc, kind) for arc in states])
            errors += list((np.abs(table.values - expected) / expected).ravel())
    return errors


def written_sigmas(cell, record, kind):
    """Every written table of a kind with the record's states behind it, as the between-points row takes them."""
    tables = []
    for group in cell.groups:
        table = group.tables[SIGMA_KINDS[kind]]
        label = f"{group.related_pin}->{group.pin} ({group.timing_sense})" + (
            "" if group.when is None else f" when {group.when}")
        tables.append(WrittenSigma(label, table.index_1, table.index_2, table.values,
                                   tuple(record_arcs(record, group))))
    return tables


def between_classes(cell, record, kinds):
    """Worst midpoint over its allowance, its place and the median ratio of every written class."""
    found = {}
    for kind in kinds:
        points = between_points(record, kind, written_sigmas(cell, record, kind))
        found[kind] = between_figures(points, record.time_scale) + (points,)
    return found


def midpoint_monte_carlo(record, header, corner, netlist, devices, calibrations, ranges, pool, point, kind):
    """Monte Carlo sigma at one midpoint on the record's own draws, from runs of the bench's own."""
    arc = record_arc(record, point.state, Grid((point.midpoint.slew,), (point.midpoint.load,)))
    cases = sample_cases(record.draws)
    results = pool.run([lvf_deck(arc, header, corner, netlist, devices, group, calibrations, ranges,
                                 f"midpoint Monte Carlo {number + 1}")
                        for number, group in enumerate(batches(cases, record.settings.batch))])
    values = [case_values(arc, header, corner, result, case.label)[(0, 0)][kind]
              for group, result in zip(batches(cases, record.settings.batch), results) for case in group]
    return float(np.std(values, ddof=1))


def written_ratio(cell, record, kinds):
    """Worst written entry's error over 0.1% of the run's own sigma."""
    return max(written_errors(cell, record, kinds)) / WRITTEN_SHARE


def mean_errors(library, cell, record, kinds):
    """Monte Carlo mean less the aged NLDM entry of its state, and its allowance of 2% or 1 ps, per entry."""
    errors = []
    for arc in record.arcs:
        everyone = [other for other in record.arcs
                    if (other.output, other.related, other.sense) == (arc.output, arc.related, arc.sense)]
        group = state_group(cell, arc, everyone)
        for kind in kinds:
            mean = arc.samples[kind].mean(axis=0)
            for i, slew in enumerate(arc.index_1):
                for j, load in enumerate(arc.index_2):
                    entry = group.tables[kind].at(slew, load)
                    errors.append((mean[i, j] - entry, max(MEAN_SHARE * abs(entry),
                                                           MEAN_FLOOR_S / library.time_scale)))
    return errors


def mean_ratio(library, cell, record, kinds):
    """Worst Monte Carlo mean against the aged NLDM entry of its state, over 2% or 1 ps."""
    return max(abs(error) / allowed for error, allowed in mean_errors(library, cell, record, kinds))


def smallest_sigma(cell, kinds):
    values = [group.tables[SIGMA_KINDS[kind]].values for group in cell.groups for kind in kinds]
    smallest = min(float(np.min(table)) for table in values)
    if not smallest > 0:
        raise BenchError(f"{cell.name}: a written sigma is {smallest:g}, so no noise floor can lie below a tenth of it")
    return smallest


# -- Runs of the bench ---------------------------------------------------------

def arc_of(record, arc_record, grid):
    state = SideState(arc_record.levels, arc_record.sense)
    return Arc(record.cell, arc_record.output, arc_record.related, state, grid)


def noise_floor(record, header, corner, netlist, devices, calibrations, ranges, pool):
    """Change of every entry when every device moves by TINY_SHIFT, less its first-order part, in the
    library's time unit."""
    residuals = []
    decks, arcs = [], []
    for arc_record in record.arcs:
        arc = arc_of(record, arc_record, Grid(arc_record.index_1, arc_record.index_2))
        case = Case("tiny", tuple(device.mean + TINY_SHIFT for device in devices))
        decks.append(lvf_deck(arc, header, corner, netlist, devices, [case], calibrations, ranges, "noise floor"))
        arcs.append((arc, arc_record))
    for (arc, arc_record), result in zip(arcs, pool.run(decks)):
        values = case_values(arc, header, corner, result, "tiny")
        for kind in arc_record.samples:
            slopes = sum(spread(record, arc_record, kind).slopes.values())
            for (i, j), measured in values.items():
                residuals.append(measured[kind] - arc_record.nominal[kind][i, j] - slopes[i, j] * TINY_SHIFT)
    if not residuals:
        raise BenchError(f"{record.path}: the noise floor run measured no entry")
    return residuals


def hand_point(record, header, corner, netlist, devices, calibrations, ranges, pool):
    """Sigma at the first interior LVF entry of the first arc from hand eta and two runs per device."""
    arc_record = record.arcs[0]
    if len(arc_record.index_1) < 3 or len(arc_record.index_2) < 3:
        raise BenchError(f"{record.path}: the LVF grid has no interior point for the hand check")
    i, j = 1, 1
    arc = arc_of(record, arc_record, Grid((arc_record.index_1[i],), (arc_record.index_2[j],)))
    cases = [case for case in sensitivity_cases(devices, HAND_STEP) if case.label != "nominal"]
    result = pool.run_one(lvf_deck(arc, header, corner, netlist, devices, cases, calibrations, ranges, "hand"))
    values = {case.label: case_values(arc, header, corner, result, case.label)[(0, 0)] for case in cases}
    figures = {}
    for kind in HAND_KINDS:
        if kind not in arc_record.samples:
            continue
        total = 0.0
        for device in devices:
            key = (device.type, device.w, device.l)
            if key not in HAND_ETA:
                raise BenchError(f"device {device.name} ({device.type} {device.w:g}/{device.l:g}) has no hand eta")
            slope = ((values[f"plus_{device.name.lower()}"][kind] - values[f"minus_{device.name.lower()}"][kind])
                     / sum(device_steps(device, HAND_STEP)))
            total += (slope * math.sqrt(2 * HAND_ETA[key] * device.mean)) ** 2
        hand = math.sqrt(total)
        sensitivity = float(spread(record, arc_record, kind).sensitivity[i, j])
        scale = record.time_scale / 1e-15
        figures[f"lvf_hand_{kind}_fs"] = hand * scale
        figures[f"lvf_hand_sensitivity_{kind}_fs"] = sensitivity * scale
        figures[f"lvf_hand_monte_carlo_{kind}_fs"] = float(sigma_of(arc_record, kind)[i, j]) * scale
        figures[f"lvf_hand_{kind}_ratio"] = abs(hand - sensitivity) / (HAND_SHARE * sensitivity)
    if not figures:
        raise BenchError(f"{record.path}: the first arc has no delay table for the hand check")
    figures["lvf_hand_ratio"] = max(value for name, value in figures.items() if name.endswith("_ratio"))
    figures["lvf_hand_slew_ns"] = arc_record.index_1[i]
    figures["lvf_hand_load_pf"] = arc_record.index_2[j]
    return figures


# -- Bench ---------------------------------------------------------------------

def fresh_figures(cell_name, corner, lib_dir=LIBERTY_DIR):
    library = read_library(liberty_path(corner, lib_dir), cells=[cell_name])
    count = sum(kind in group.tables for group in library.cell(cell_name).groups for kind in LVF_KINDS)
    return {"lvf_fresh_tables": count}


def hand_devices(devices):
    """Whether every device has a hand eta, so that the hand point can be formed."""
    return all((device.type, device.w, device.l) in HAND_ETA for device in devices)


def aged_figures(cell_name, corner, netlist, workdir, lib_dir=LIBERTY_DIR):
    """Figures of one cell's written LVF; notes say what was left out."""
    notes = []
    record = read_record(record_path(lib_dir, corner.name, cell_name))
    if (record.cell, record.corner) != (cell_name, corner.name):
        raise BenchError(f"{record.path} holds {record.cell} at {record.corner}, not {cell_name} at {corner.name}")
    library = read_library(liberty_path(corner, lib_dir), cells=[cell_name])
    cell = library.cell(cell_name)
    kinds = written_classes(cell)
    if not kinds:
        raise BenchError(f"{library.path}: {cell_name} carries no ocv_sigma table at the aged corner")
    if not math.isclose(record.time_scale, library.time_scale):
        raise BenchError(f"{record.path} counts time in {record.time_scale:g} s, the Liberty in "
                         f"{library.time_scale:g} s")

    figures = {"lvf_samples": record.settings.samples, "lvf_classes_written": len(kinds)}
    classes = [result for result in class_results(record) if result.kind in kinds]
    for result in classes:
        figures[f"lvf_linearity_{result.kind}_ratio"] = result.linearity
        figures[f"lvf_agreement_{result.kind}_ratio"] = result.agreement
        figures[f"lvf_median_{result.kind}"] = result.median_ratio
    figures["lvf_linearity_ratio"] = max(result.linearity for result in classes)
    figures["lvf_agreement_ratio"] = max(result.agreement for result in classes)
    figures["lvf_median_error"] = max(result.median_error for result in classes)
    figures["lvf_written_ratio"] = written_ratio(cell, record, kinds)
    figures["lvf_mc_mean_ratio"] = mean_ratio(library, cell, record, kinds)
    between = between_classes(cell, record, kinds)
    for kind, (worst, _, ratio, _) in between.items():
        figures[f"lvf_between_{kind}_ratio"] = worst
        figures[f"lvf_between_median_{kind}"] = ratio
    figures["lvf_between_ratio"] = max(worst for worst, _, _, _ in between.values())
    figures["lvf_between_median_error"] = max(abs(ratio - 1) / BETWEEN_SHARE for _, _, ratio, _ in between.values())

    # runs of the bench's own, on the netlist signoff hands over
    header = read_header()
    calibrations, ranges = load_calibrations(calibration_path(corner))
    aged = read_cell(netlist)
    if aged.name != cell_name:
        raise BenchError(f"{netlist} holds {aged.name}, not {cell_name}")
    parametrised = workdir / f"{cell_name}.param.sp"
    parametrised_cell(aged, parametrised)
    by_name = {device.name: device for device in record.devices}
    devices = tuple(by_name[device.name] for device in aged.devices)
    pool = Pool(workdir)
    residuals = noise_floor(record, header, corner, parametrised, devices, calibrations, ranges, pool)
    floor = max(abs(value) for value in residuals)
    smallest = smallest_sigma(cell, kinds)
    figures["lvf_noise_floor_fs"] = floor * record.time_scale / 1e-15
    figures["lvf_smallest_sigma_fs"] = smallest * record.time_scale / 1e-15
    figures["lvf_noise_floor_ratio"] = floor / (NOISE_SHARE * smallest)
    if hand_devices(devices):
        figures.update(hand_point(record, header, corner, parametrised, devices, calibrations, ranges, pool))
    else:
        notes.append(f"hand point left out: {cell_name} has a device whose eta was not worked out by hand, so "
                     f"its configuration holds no hand row")

    # second simulation at the worst midpoint of the worst class
    kind = max(between, key=lambda item: between[item][0])
    points = between[kind][3]
    point = max(points, key=lambda item: item.ratio_to_bound(BETWEEN_FLOOR_S / record.time_scale))
    monte_carlo = midpoint_monte_carlo(record, header, corner, parametrised, devices, calibrations, ranges, pool,
                                       point, kind)
    scale = record.time_scale / 1e-15
    figures["lvf_midpoint_slew_ns"] = point.midpoint.slew
    figures["lvf_midpoint_load_pf"] = point.midpoint.load
    figures["lvf_midpoint_monte_carlo_fs"] = monte_carlo * scale
    figures["lvf_midpoint_first_order_fs"] = point.reference * scale
    figures["lvf_midpoint_written_fs"] = point.written * scale
    figures["lvf_midpoint_mc_ratio"] = float(error_ratio(monte_carlo, point.reference, LINEARITY_SHARE,
                                                         LINEARITY_FLOOR_S / record.time_scale))

    # kept for the LVF report
    (workdir / ENTRIES_FILE).write_text(json.dumps({
        "record": str(record.path), "figures": figures,
        "noise_residuals_fs": [value * record.time_scale / 1e-15 for value in residuals],
        "between": {kind: {"where": where, "errors": [item.ratio_to_bound(BETWEEN_FLOOR_S / record.time_scale)
                                                      for item in points],
                           "ratios": [item.written / item.reference for item in points]}
                    for kind, (_, where, _, points) in between.items()},
        "midpoint_class": kind}, indent=1))
    return figures, notes


def run(lib_dir=LIBERTY_DIR):
    netlist, _, vdd, workdir = signoff_inputs()
    corner = signoff_corner(vdd)
    cell_name = read_cell(netlist).name
    workdir.mkdir(parents=True, exist_ok=True)
    notes = []
    try:
        if corner.lifetime_years == 0:
            figures = fresh_figures(cell_name, corner, lib_dir)
        else:
            figures, notes = aged_figures(cell_name, corner, netlist, workdir, lib_dir)
    except (LibertyError, LvfError, CalibrationError) as error:
        raise BenchError(str(error)) from None
    if not all(math.isfinite(value) for value in figures.values()):
        raise BenchError("a figure of the LVF bench is not finite")
    return figures, notes
