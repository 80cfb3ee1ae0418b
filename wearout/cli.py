# -----------------------------------------------------------------------------
# cli.py
# wearout command line
# -----------------------------------------------------------------------------
import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

import pandas as pd

from wearout import bench, inject, kit, lvf, stress
from wearout.calibrate import (CALIBRATED, CalibrationError, calibrate, calibration_path, checked_ranges, error_ratios,
                               geometry_of, load_calibrations, measured_shifts, refuse_unchecked, save_calibrations,
                               with_bases)
from wearout.card import AGEING_STATES, CardError, load_card
from wearout.design import DesignError, cell_logic, connect, read_design
from wearout.extract import ExtractError, measure
from wearout.grids import BOUND_PCT, BOUND_PS, GridError, study_cells, write_grids
from wearout.liberty import read_cell as read_shipped_cell, read_header
from wearout.lvf_grids import MAX_ROUNDS, START_POINTS, study_cell, write_study
from wearout.inject import InjectError
from wearout.kit import KitError
from wearout.liberty import LibertyError
from wearout.library import (GRID_DIR, LIBERTY_DIR, LVF_SUFFIX, LvfJob, characterise, committed_grids,
                             committed_lvf_grids, grid_file, liberty_path, plan_cell, run_lvf, shipped_grids,
                             write_library)
from wearout.logic import LogicError
from wearout.nldm import ArcError
from wearout.paths import PathError, load_path_set
from wearout.spef import write_spef
from wearout.mapping import MappingError, check_mapping, map_design
from wearout.netlist import NetlistError, read_cell
from wearout.pool import Pool
from wearout.profile import ProfileError, corner_label, load_profile
from wearout.provenance import ProvenanceError, claim, corner_record, header_lines, liberty_header, read_record
from wearout.inverter import InverterError, run_study
from wearout.recovery import recovery_rows
from wearout.report import (ReportError, ageing_report, grid_report, inverter_report, kit_median_report,
                            commit_label, library_report, library_run, lvf_report, read_reference, read_signoff, run_label,
                            seed_report)
from wearout.sdf import EDGES, SIDES, SdfError, check_sdf
from wearout.spice import SpiceError
from wearout.sta import StaError
from wearout.study import StudyError

DEFAULT_CARD = Path("models/ageing/sky130_default.toml")
DEFAULT_PROFILE = Path("models/activity/default.toml")
DEFAULT_DESIGN = Path("designs/mapping.v")
DEFAULT_TOP = "mapping_small"
SAMPLE_CELL = "inv_1"
JOB_CELLS = ("inv_1", "fa_1", "a21oi_1", "mux2i_1", "nand3b_4", "nand2_1", "buf_1")
PENDING = Path("signoff/pending")
MAPPING_DIR = Path("build/mapping")
SDF_DIR = Path("build/sdf")
FAILURES = (ArcError, GridError, LogicError, bench.BenchError, CalibrationError, CardError, DesignError, ExtractError,
            InjectError, InverterError, KitError, LibertyError, MappingError, NetlistError, PathError, ProfileError,
            ProvenanceError, ReportError, SdfError, SpiceError, StaError, StudyError, lvf.LvfError, stress.ClassifyError)


# -- Main job ------------------------------------------------------------------

EXTRACTED_DIR = Path("build/extracted")
EXTRACT_CONFIG = Path("signoff/wearout_ci.toml")


def extracted_cell(name):
    """The extracted netlist of a kit cell, by its full name."""
    extracted = EXTRACTED_DIR / f"{name}.spice"
    if not extracted.is_file():
        raise NetlistError(f"{extracted} not found; extract the cell first with "
                           f"signoff extract {EXTRACT_CONFIG} {name}")
    return read_cell(extracted)


def write_netlists(cell, shifts, card, profile, calibrations, ranges, corner=kit.AGED):
    """Fresh and aged netlists of one classified cell; returns the aged path, its shifts and the requests.

    shifts is the cell's table of stress.shifts, ranges the checked range of each device type.
    """
    requests = {row.device: (row.dvth, row.mobility_loss) for row in shifts.itertuples()}
    for device in cell.devices:
        row = shifts[shifts["device"] == device.name].iloc[0]
        parts = {state: (row[f"{state}_dvth"], row[f"{state}_loss"]) for state in AGEING_STATES}
        refuse_unchecked(device.name, device.type, parts, ranges[device.type])
    knobs = {device.name: calibrations[geometry_of(device)].knobs(*requests[device.name]) for device in cell.devices}
    note = f"written by wearout from {cell.source}"
    inject.write_fresh_netlist(cell, Path("build") / kit.FRESH.name / f"{cell.name}.sp", f"fresh, {note}")
    aged = inject.write_aged_netlist(cell, knobs, Path("build") / corner.name / f"{cell.name}.sp",
                                     f"aged {corner.lifetime_years:g} years, {note}, card {card.name}, "
                                     f"profile {profile.name}", requests=requests)
    return aged, shifts, requests


def injection_table(requests, specs, measured):
    return pd.DataFrame([
        {"device": device, "requested_dvth": requests[device][0], "requested_loss": requests[device][1],
         "dvth": specs[device].dvth, "dmu": specs[device].dmu,
         "measured_dvth": measured[device][0], "measured_loss": measured[device][1]}
        for device in requests])


def profile_corner(profile):
    """The aged corner that a profile makes: its lifetime, and its name unless it is the default profile."""
    return kit.aged_corner(profile.lifetime_s, corner_label(profile))


def job(arguments):
    cells = [extracted_cell(name) for name in kit.kit_cell_names(arguments.cells)]
    card = load_card(arguments.card)
    profile = load_profile(arguments.profile)
    corner = profile_corner(profile)
    header = kit.header(corner)
    pool = Pool("build", workers=arguments.workers, scheduler=arguments.scheduler)
    command = "wearout job " + " ".join(arguments.cells)
    record = claim(Path("build") / corner.name, corner_record(corner, profile, card, arguments.card, corner.vdd))
    print(f"aged corner {corner.name}: {corner.lifetime_years:g} years under profile {profile.name}, "
          f"record {record}")

    # classification, every cell in one pool run
    inject.write_device_models()
    results = stress.classify_cells([(cell, [profile], None) for cell in cells], header, card, corner.vdd, pool)
    print(pool.take_usage().summary("classification"))

    # requests, and the checked range that reaches their draws
    shifts = [stress.shifts(runs[0].total, card, corner.vdd) for runs in results]
    requests = [(geometry_of(cell.device(row.device)), (row.dvth, row.mobility_loss))
                for cell, table in zip(cells, shifts) for row in table.itertuples()]
    ranges = checked_ranges(card, corner.vdd, profile.lifetime_s, requests)
    for device_type, (dvth, loss) in sorted(ranges.items()):
        print(f"{device_type}: checked range {dvth * 1e3:.2f} mV, mobility loss {loss * 100:.2f} %")

    # calibration over that range
    calibrations, _ = calibrate(CALIBRATED, card, header, pool, corner.vdd, profile.lifetime_s, ranges=ranges)
    print(pool.take_usage().summary("calibration"))

    # aged netlists, read back for the check of their devices
    written = [write_netlists(cell, table, card, profile, calibrations, ranges, corner)
               for cell, table in zip(cells, shifts)]
    record = save_calibrations(calibration_path(corner), calibrations, ranges, card.name, corner.vdd,
                               profile.lifetime_s)
    print(f"wrote {record}")
    specs = [bench.aged_specs(read_cell(aged, cell.name)) for cell, (aged, _, _) in zip(cells, written)]
    extracted = measure(with_bases([spec for cell_specs in specs for spec in cell_specs.values()]), header, pool,
                        corner.vdd)
    print(pool.take_usage().summary("injection check"))

    # reports, in a folder of their own for any corner but the default
    reports = Path("build/reports") if corner == kit.AGED else Path("build/reports") / corner.name
    reports.mkdir(parents=True, exist_ok=True)
    if kit.cell_name("inv_1") in (cell.name for cell in cells):
        fresh = read_cell(Path("build") / kit.FRESH.name / f"{kit.cell_name('inv_1')}.sp")
        result = run_study(fresh, kit.header(kit.FRESH), card, kit.FRESH.vdd, pool)
        figures, notes = bench.decide(bench.inverter.groups(fresh, result, kit.FRESH.vdd))
        (reports / "inverter_bench.md").write_text(inverter_report(result, figures, notes + result.notes,
                                                                   recovery_rows(), kit.FRESH.vdd,
                                                                   run_label(command)))
        print(pool.take_usage().summary("inverter bench"))
    misses = []
    for short, cell, runs, (_, shifts, requests), cell_specs in zip(arguments.cells, cells, results, written, specs):
        injection = injection_table(requests, cell_specs, measured_shifts(cell_specs, extracted))
        runs[0].total.merge(injection, on="device").to_csv(reports / f"ageing_{short}.csv", index=False)
        (reports / f"ageing_{short}.md").write_text(ageing_report(cell.name, runs[0], shifts, injection, card,
                                                                  profile, run_label(command)))
        ratios = {row.device: error_ratios((row.requested_dvth, row.requested_loss),
                                           (row.measured_dvth, row.measured_loss)) for row in injection.itertuples()}
        worst = {quantity: max(ratios, key=lambda device: ratios[device][index])
                 for index, quantity in enumerate(("dVth", "mobility loss"))}
        print(f"{short}: aged netlist written, largest dVth {injection['requested_dvth'].max() * 1e3:.2f} mV, "
              f"largest mobility loss {injection['requested_loss'].max() * 100:.2f} %; DC check at "
              + ", ".join(f"{ratios[device][index]:.3f} of its bound in {quantity} ({device})"
                          for index, (quantity, device) in enumerate(worst.items())))
        misses += [f"{short} {device}: DC check misses its {quantity} bound by {ratios[device][index]:.3f} times"
                   for index, (quantity, device) in enumerate(worst.items()) if not ratios[device][index] <= 1.0]
    if misses:
        raise CalibrationError("the aged netlists were written, but the DC check of their devices misses:\n"
                               + "\n".join(misses))
    return 0


# -- Library -------------------------------------------------------------------

def lvf_job(arguments, corners, label, grids=committed_grids):
    """Monte Carlo settings of the library command, with the job's calibration; None without --lvf, or where
    no cell of --lvf has its LVF grids.

    The LVF grids are the committed ones of --lvf-grids, or --lvf-points of each NLDM axis where given."""
    if not arguments.lvf:
        return None
    aged = [corner for corner in corners if corner.lifetime_years > 0]
    if len(aged) != 1:
        raise lvf.LvfError(f"--lvf needs exactly one aged corner among the corners, not "
                           f"{', '.join(corner.name for corner in aged) or 'none'}")
    characterised = {kit.cell_name(short) for short in arguments.cells}
    missing = sorted(short for short in arguments.lvf if kit.cell_name(short) not in characterised)
    if missing:
        raise lvf.LvfError(f"--lvf names {', '.join(missing)}, which are not among the cells characterised")
    card = load_card(arguments.card)
    calibrations, ranges = load_calibrations(calibration_path(aged[0]), card_name=card.name, vdd=aged[0].vdd)
    points = lvf.Settings.points if arguments.lvf_points is None else arguments.lvf_points
    settings = lvf.Settings(samples=arguments.samples, seed=arguments.lvf_seed, step=arguments.step * 1e-3,
                            points=points, batch=arguments.batch).check()
    grids_of, cells = None, tuple(kit.cell_name(short) for short in arguments.lvf)
    if arguments.lvf_points is None:
        def grids_of(cell):
            return committed_lvf_grids(cell, grids(cell), arguments.lvf_grids)
        cells = cells_with_grids(cells, arguments.lvf_grids, pending_keys())
        if not cells:
            return None
    return LvfJob(cells, settings, card, calibrations, ranges, arguments.out, label, aged[0].name, grids_of)


def cells_with_grids(cells, directory, keys):
    """The cells of --lvf whose LVF grids are committed.

    A cell without them is left out of the LVF only where signoff/pending holds lvf:CELL for it; a cell with
    them must not stand there, because a row under which nothing is missing is stale."""
    kept, unlisted, stale = [], [], []
    for name in cells:
        short = name.replace(kit.LIBRARY + "__", "")
        listed = f"lvf:{short}" in keys
        if grid_file(name, directory, LVF_SUFFIX).is_file():
            kept.append(name)
            if listed:
                stale.append(short)
        elif listed:
            print(f"wearout: {short}: no LVF grid in {directory}, so its LVF is left out as signoff/pending "
                  f"lvf:{short} says", file=sys.stderr)
        else:
            unlisted.append(short)
    if unlisted:
        raise lvf.LvfError(f"{', '.join(unlisted)}: no LVF grid in {directory}; run wearout lvf-grids, or list "
                           f"{', '.join(f'lvf:{short}' for short in unlisted)} on signoff/pending with the reason")
    if stale:
        raise lvf.LvfError(f"{', '.join(stale)}: LVF grids are committed, so signoff/pending must not hold "
                           f"{', '.join(f'lvf:{short}' for short in stale)}")
    return tuple(kept)


def pending_keys(path=None):
    path = PENDING if path is None else path
    try:
        return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()
                and not line.startswith("#")}
    except FileNotFoundError:
        raise lvf.LvfError(f"{path} not found") from None


def report_lvf(written):
    """Print each arc class of the LVF cells; a class left out must stand on the pending list."""
    unlisted = []
    keys = pending_keys()
    for cell in written:
        if cell.lvf is None:
            continue
        for result in cell.lvf.classes:
            state = "written" if result.kind in cell.lvf.written else "left out"
            judged = "" if result.agreement_judged else f", agreement not judged below {lvf.AGREEMENT_SAMPLES} samples"
            print(f"{result.key}: {state}, linearity {result.linearity:.3f}, agreement {result.agreement:.3f} "
                  f"of their bounds, median sigma ratio {result.median_ratio:.4f}{judged}; between the points "
                  f"{result.between:.3f} of its bound, median ratio {result.between_ratio:.4f}")
            if state == "left out" and f"lvf:{result.key}" not in keys:
                unlisted.append(f"lvf:{result.key}  linearity {result.linearity:.3f} ({result.linearity_where}), "
                                f"agreement {result.agreement:.3f} ({result.agreement_where}), between the points "
                                f"{result.between:.3f} ({result.between_where}) of their bounds, median Monte Carlo "
                                f"over sensitivity sigma {result.median_ratio:.4f}, median written over first-order "
                                f"sigma between the points {result.between_ratio:.4f}")
        cost = cell.lvf.cost
        print(f"{cell.cell.name}: LVF in {cost['sessions']:.0f} sessions ({cost['cached']:.0f} from the cache), "
              f"{cost['transients']:.0f} transients, {cost['cpu_seconds']:.1f} s of ngspice CPU; the LVF pool run "
              f"took {cost['run_wall_seconds']:.1f} s on {cost['run_workers']:.0f} workers; wrote {cell.lvf.record}")
    if unlisted:
        raise lvf.LvfError("arc classes left out of the written LVF stand on no row of signoff/pending; add:\n"
                           + "\n".join(unlisted))


def library_corners(arguments):
    """Corners of a library run, and the provenance record of each aged one.

    Without --corners the run takes the fresh corner and the aged corner of
    --profile, whose folder must have been aged under that very profile.
    """
    if arguments.corners:
        profile, corners = None, [kit.corner(name) for name in arguments.corners]
    else:
        profile = load_profile(arguments.profile)
        corners = [kit.FRESH, profile_corner(profile)]
    records = {}
    for corner in corners:
        if corner.lifetime_years == 0:
            continue
        record = read_record(Path("build") / corner.name)
        if profile is not None and record["profile"]["sha256"] != profile.digest:
            raise ProvenanceError(f"build/{corner.name} was aged under profile {record['profile']['path']}, "
                                  f"which differs from {profile.source}; run wearout job with it first")
        records[corner.name] = record
    return corners, records


def library_note(corner, record, grid_note, label, lvf_seed):
    """Header comment of a written Liberty: generator, run and what the corner was aged under."""
    lines = [f"Generated by wearout library (wearout/writer.py) from the {corner.name} netlists on {grid_note}, "
             f"run {label}"]
    if record is None:
        lines.append("fresh corner, no ageing")
    else:
        lines += header_lines(record, lvf_seed)
    lines.append(f"commit {commit_label()}")
    return lines


SHIPPED_GRID_NOTE = (f"the kit's shipped 7 by 7 index grids, which no grid study has held to the bound of "
                     f"{BOUND_PCT:g}% or {BOUND_PS:g} ps between grid points")


def library(arguments):
    names = kit.kit_cell_names(arguments.cells)
    corners, records = library_corners(arguments)
    if arguments.shipped_grids:
        grids, grid_note = shipped_grids, SHIPPED_GRID_NOTE
        print(f"wearout: --shipped-grids: {', '.join(arguments.cells)} characterised on {grid_note}",
              file=sys.stderr)
    else:
        grids, grid_note = (lambda cell: committed_grids(cell, arguments.grids)), f"the grids of {arguments.grids}"
    pool = Pool("build", workers=arguments.workers, scheduler=arguments.scheduler)
    command = "wearout library " + " ".join(arguments.cells)
    label = run_label(command)
    job = lvf_job(arguments, corners, label, grids)
    header, written, transients = characterise(names, corners, pool, grids,
                                               lambda corner, name: Path("build") / corner.name / f"{name}.sp",
                                               lvf_job=job)
    usage = pool.take_usage()
    print(usage.summary(f"library, {transients} transients"))
    arguments.out.mkdir(parents=True, exist_ok=True)
    asked = [kit.cell_name(short) for short in arguments.lvf]
    (arguments.out / "summary.json").write_text(json.dumps(
        library_summary(written, transients, usage, label, job, asked), indent=1))
    for corner in corners:
        report_lvf(written[corner.name])
        seed = job.settings.seed if job is not None and job.corner == corner.name else None
        note = library_note(corner, records.get(corner.name), grid_note, label, seed)
        path = write_library(header, corner, written[corner.name], note, arguments.out)
        groups = sum(len(cell.groups) for cell in written[corner.name])
        print(f"{corner.name}: {len(written[corner.name])} cells, {groups} timing groups, wrote {path}")
        sample = [cell for cell in written[corner.name] if cell.cell.name == kit.cell_name(SAMPLE_CELL)]
        if sample:
            print(f"{corner.name}: wrote {write_library(header, corner, sample, note, arguments.out / 'sample')}")
    return 0


LVF_COST_KEYS = ("sessions", "cases", "cached", "transients", "cpu_seconds", "built_cpu_seconds", "unrecorded")


def lvf_summary(written, job, asked):
    """LVF cost of a library build: each cell's sessions and CPU, and the LVF pool runs' wall time; None where
    no cell was asked for LVF."""
    if not asked:
        return None
    cells, runs = {}, set()
    for corner_cells in written.values():
        for cell in corner_cells:
            if cell.lvf is None:
                continue
            cost = cell.lvf.cost
            cells[cell.cell.name] = {key: cost[key] for key in LVF_COST_KEYS}
            cells[cell.cell.name]["samples"] = job.settings.samples
            cells[cell.cell.name]["left_out"] = [result.kind for result in cell.lvf.left_out]
            runs.add((cost["run_wall_seconds"], cost["run_workers"], cost["run_cpu_seconds"]))
    if len(runs) > 1:
        raise lvf.LvfError(f"the LVF records of one build name {len(runs)} pool runs")
    wall, workers, cpu = runs.pop() if runs else (0.0, 0, 0.0)
    return {"cells": cells, "without_grids": [name for name in asked if name not in cells],
            "wall_seconds": wall, "workers": workers, "cpu_seconds": cpu}


def library_summary(written, transients, usage, label, job=None, asked=()):
    """What the library report needs of a build besides its Liberty files."""
    cells = {}
    for corner, corner_cells in written.items():
        for cell in corner_cells:
            shipped = [group for group in cell.groups if group.when is None]
            cells.setdefault(cell.cell.name, {
                "groups": len(shipped),
                "conditioned": len(cell.groups) - len(shipped),
                "states": len(cell.states),
                "grids": {f"{group.related_pin} to {group.pin}": [len(group.index_1), len(group.index_2)]
                          for group in shipped}})
    return {"run": label, "corners": sorted(written), "cells": cells, "transients": transients,
            "decks": usage.runs, "cached": usage.cached, "workers": usage.workers, "cpu_seconds": usage.cpu_seconds,
            "wall_seconds": usage.wall_seconds, "lvf": lvf_summary(written, job, asked)}


def library_report_command(arguments):
    summary = json.loads((arguments.lib / "summary.json").read_text())
    text = library_report(summary, arguments.lib, arguments.signoff, run_label("wearout library-report"))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    for name in summary["corners"]:
        path = liberty_path(kit.corner(name), arguments.lib)
        print("\n  ".join([f"{path}:", *liberty_header(path)]))
    print(f"wrote {arguments.out}")
    return 0


def lvf_report_command(arguments):
    text = lvf_report(arguments.lib, arguments.signoff, run_label("wearout lvf-report"))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"wrote {arguments.out}")
    return 0


def spef(arguments):
    path_set = load_path_set(arguments.paths)
    design = read_design(path_set.verilog, path_set.top)
    connectivity = connect(design, cell_logic(design.cell_names))
    out = arguments.out / f"{design.top}.spef"
    out.parent.mkdir(parents=True, exist_ok=True)
    print(f"wrote {write_spef(design, connectivity, out)}")
    return 0


# -- Grid study ----------------------------------------------------------------

GRID_STUDY = Path("build/reports/grid_study.md")


def study_report(out):
    """Where the study report goes: build/reports for the committed grids, else beside the grids."""
    if Path(out).resolve() == GRID_DIR.resolve():
        return GRID_STUDY, True
    return Path(out) / GRID_STUDY.name, False


def grids(arguments):
    names = kit.kit_cell_names(arguments.cells)
    corners = [kit.corner(name) for name in arguments.corners]
    report, committed = study_report(arguments.out)
    pool = Pool("build", workers=arguments.workers, scheduler=arguments.scheduler)
    command = "wearout grids " + " ".join(arguments.cells)
    label = run_label(command)
    studies = study_cells(names, corners, lambda corner, name: Path("build") / corner.name / f"{name}.sp", pool)
    print(pool.take_usage().summary("grid study"))
    for cell, rounds in studies:
        path = write_grids(cell, rounds[-1].grids, f"Generated by wearout grids (wearout/grids.py), run {label}",
                           arguments.out)
        print(f"{cell.name}: {len(rounds)} rounds, wrote {path}")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(grid_report(studies, corners, label, copied=committed))
    print(f"wrote {report}")
    return 0


# -- LVF grid study ------------------------------------------------------------

LVF_STUDY_DIR = Path("build/study/lvf_grids")


def aged_lvf_setup(arguments, points=lvf.Settings.points):
    """Aged corner of --profile, its card, the job's calibration and the LVF settings of the options."""
    corner = profile_corner(load_profile(arguments.profile))
    card = load_card(arguments.card)
    calibrations, ranges = load_calibrations(calibration_path(corner), card_name=card.name, vdd=corner.vdd)
    settings = lvf.Settings(samples=arguments.samples, seed=arguments.lvf_seed, step=arguments.step * 1e-3,
                            points=points, batch=arguments.batch).check()
    return corner, card, calibrations, ranges, settings


def lvf_grid_study(arguments):
    names = kit.kit_cell_names(arguments.cells)
    corner, card, calibrations, ranges, settings = aged_lvf_setup(arguments, arguments.points)
    pool = Pool("build", workers=arguments.workers, scheduler=arguments.scheduler)
    label = run_label("wearout lvf-grids " + " ".join(arguments.cells))
    note = f"Generated by wearout lvf-grids (wearout/lvf_grids.py), run {label}"
    header = read_header()
    for short, name in zip(arguments.cells, names):
        cell = read_shipped_cell(name)
        nldm = committed_grids(cell, arguments.grids)
        job = LvfJob((name,), settings, card, calibrations, ranges, LVF_STUDY_DIR, label, corner.name)
        rounds, grown = study_cell(name, corner, Path("build") / corner.name / f"{name}.sp", nldm, header, job, pool,
                                   arguments.points, arguments.rounds)
        for number, item in enumerate(rounds, 1):
            worst = max(item.classes, key=lambda result: max(result.between, result.between_error))
            grids = ", ".join(f"{len(grid.slews)} by {len(grid.loads)}" for grid in item.grids.values())
            print(f"{short} round {number}: grids {grids}, worst class {worst.kind} at {worst.between:.3f} of the "
                  f"between-points bound, median ratio {worst.between_ratio:.4f}, "
                  f"{item.cost['transients']:.0f} transients in {item.cost['sessions']:.0f} sessions "
                  f"({item.cost['cached']:.0f} from the cache), {item.cost['cpu_seconds']:.0f} s of ngspice CPU")
        print(f"{short}: wrote {write_study(name, rounds, note, arguments.out)}")
        if grown != nldm:
            print(f"wearout: {short}: the LVF grid needed points that the NLDM grid lacked; wrote "
                  f"{write_grids(cell, grown, note, arguments.out)}, so its NLDM must be characterised again",
                  file=sys.stderr)
        if rounds[-1].added or not all(result.passed for result in rounds[-1].classes):
            print(f"wearout: {short}: the last round still misses a row; its grid is written as it stands",
                  file=sys.stderr)
    return 0


# -- Seed check ----------------------------------------------------------------

SEED_DIR = Path("build/lvf_seed")
SECOND_SEED = 2


def lvf_seed(arguments):
    """Monte Carlo of cells at a second base seed on their committed LVF grids, for the lvf_seed bench.

    Its sensitivity and midpoint decks do not depend on the seed, so they come from the cache of the library
    build; the samples are new."""
    names = kit.kit_cell_names(arguments.cells)
    corner, card, calibrations, ranges, settings = aged_lvf_setup(arguments)
    label = run_label("wearout lvf-seed " + " ".join(arguments.cells))
    names = cells_with_grids(names, arguments.lvf_grids, pending_keys())
    if not names:
        raise lvf.LvfError("no cell of the seed check has committed LVF grids")
    header = read_header()
    plans = []
    for name in names:
        cell = read_shipped_cell(name)
        nldm = committed_grids(cell, arguments.grids)
        netlist = Path("build") / corner.name / f"{name}.sp"
        run = plan_cell(cell, corner, netlist, nldm, header)
        plans.append(lvf.plan_cell(name, corner, netlist, run.arcs, header, card, calibrations, ranges, settings,
                                   committed_lvf_grids(cell, nldm, arguments.lvf_grids)))
    job = LvfJob(names, settings, card, calibrations, ranges, arguments.out, label, corner.name)
    pool = Pool("build", workers=arguments.workers, scheduler=arguments.scheduler)
    for record, outcome in run_lvf(plans, header, job, pool):
        cost = outcome.cost
        print(f"{record.cell}: base seed {settings.seed}, {settings.samples} samples, {cost['sessions']:.0f} "
              f"sessions ({cost['cached']:.0f} from the cache), {cost['cpu_seconds']:.1f} s of ngspice CPU; wrote "
              f"{outcome.record}")
    return 0


# -- Kit median study ----------------------------------------------------------

KIT_MEDIAN_CELLS = "inv_1 a21oi_1 mux2i_1 xnor2_1 fa_1 nand3b_4 clkinv_8"
KIT_MEDIAN_SIGNOFF = Path("build/signoff/wearout_kit_median")
KIT_MEDIAN_LIBRARY = Path("build/study/kit_median") / "wearout_hd__tt_025C_1v80.lib"
KIT_MEDIAN_REPORT = Path("build/reports/kit_median.md")
KIT_MEDIAN_STEPS = (
    ("Extraction", "`signoff extract signoff/wearout_kit_median.toml`"),
    ("Netlists", f"`wearout job {KIT_MEDIAN_CELLS} --workers 3`"),
)


def kit_median(arguments):
    corner = kit.FRESH.name
    signed = read_signoff(arguments.signoff, corner)
    entries, constraints = read_reference(Path(arguments.signoff) / "models" / f"reference.{corner}.csv")
    library_label = library_run(arguments.lib, signed["inputs"])
    text = kit_median_report(entries, constraints, signed, library_label, KIT_MEDIAN_STEPS,
                             run_label("wearout kit-median"))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    verdict = "holds" if signed["median"] <= signed["bound"] else "does not hold"
    print(f"{corner}: pooled median {signed['median']:.2f}% against {signed['bound']:g}%, the rule {verdict}; "
          f"wrote {arguments.out}")
    return 0


# -- Seed study ----------------------------------------------------------------

SEED_STUDY = Path("build/reports/seed_study.md")


def seeds(arguments):
    cells = [extracted_cell(name) for name in kit.kit_cell_names(arguments.cells)]
    card = load_card(arguments.card)
    base = load_profile(arguments.profile)
    corner = profile_corner(base)
    header = kit.header(corner)
    pool = Pool("build", workers=arguments.workers, scheduler=arguments.scheduler)
    profiles = [replace(base, seed=seed) for seed in arguments.seeds]
    results = stress.classify_cells([(cell, profiles, None) for cell in cells], header, card, corner.vdd, pool)
    print(pool.take_usage().summary("classification"))
    rows = []
    for short, runs in zip(arguments.cells, results):
        for seed, result in zip(arguments.seeds, runs):
            for row in stress.shifts(result.total, card, corner.vdd).itertuples(index=False):
                rows.append({"cell": short, "seed": seed, "device": row.device, "dvth": row.dvth,
                             "mobility_loss": row.mobility_loss})
    command = "wearout seeds " + " ".join(arguments.cells)
    text, spread = seed_report(pd.DataFrame(rows), base, card, run_label(command))
    SEED_STUDY.parent.mkdir(parents=True, exist_ok=True)
    SEED_STUDY.write_text(text)
    for row in spread.itertuples(index=False):
        if max(row.dvth_pct, row.loss_pct) > 1.0:
            print(f"{row.cell} {row.device}: spread {row.dvth_pct:.2f} % of dVth, {row.loss_pct:.2f} % of loss")
    print(f"wrote {SEED_STUDY}")
    return 0


# -- Single steps --------------------------------------------------------------

def models(arguments):
    print(inject.write_device_models())
    return 0


def classify(arguments):
    card = load_card(arguments.card)
    profile = load_profile(arguments.profile)
    cell = read_cell(arguments.netlist)
    corner = kit.corner(arguments.corner)
    result = stress.classify(cell, profile, kit.header(corner), card, corner.vdd,
                             Pool("build", workers=arguments.workers, scheduler=arguments.scheduler))
    table = result.total.merge(stress.shifts(result.total, card, corner.vdd), on="device")
    print(table.to_string(index=False))
    return 0


# options of the benches that take any: command-line name -> keyword of the bench's run
BENCH_OPTIONS = {"paths": {"paths": "path_set"}, "lvf": {"lib": "lib_dir"},
                 "lvf_seed": {"lib": "lib_dir", "second": "second_dir"}}


def run_bench(arguments):
    options = {}
    for option in ("paths", "lib", "second"):
        value = getattr(arguments, option)
        if value is None:
            continue
        if option not in BENCH_OPTIONS.get(arguments.name, {}):
            owners = " and ".join(name for name, known in BENCH_OPTIONS.items() if option in known)
            raise bench.BenchError(f"--{option} is an option of the {owners} bench, not of {arguments.name}")
        options[BENCH_OPTIONS[arguments.name][option]] = value
    figures, notes = bench.BENCHES[arguments.name](**options)
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    for note in notes:
        print(f"wearout: {note}", file=sys.stderr)
    return 0


# -- Library mapping -----------------------------------------------------------

def library_stems(liberties, error, folder):
    """File stems of the libraries, which name their output under folder and so must differ."""
    stems = [Path(liberty).stem for liberty in liberties]
    shared = sorted({stem for stem in stems if stems.count(stem) > 1})
    if shared:
        raise error(f"libraries share the file stem {', '.join(shared)}, so their output under {folder} "
                    f"would collide")
    return stems


def map_libraries(arguments):
    stems = library_stems(arguments.liberties, MappingError, MAPPING_DIR)
    failed = 0
    for liberty, stem in zip(arguments.liberties, stems):
        try:
            result = map_design(liberty, arguments.design, arguments.top, MAPPING_DIR / stem)
            counts = check_mapping(result, result.library_cells)
        except MappingError as error:
            print(f"{stem}: failed, {error}")
            failed += 1
            continue
        listed = ", ".join(f"{counts[cell]} {cell}" for cell in sorted(counts))
        print(f"{stem}: {sum(counts.values())} cells, {listed}")
    if failed:
        print(f"wearout: {failed} of {len(stems)} libraries failed to map {arguments.top}", file=sys.stderr)
    return 1 if failed else 0


# -- SDF -----------------------------------------------------------------------

def sdf_line(stem, sdf, result):
    rise, fall = (next(item for item in result.comparisons if item.side == "max" and item.edge == edge)
                  for edge in ("rise", "fall"))
    error = max(item.error for item in result.comparisons)
    line = (f"{stem}: {result.instance} {result.arc.related_pin}->{result.arc.pin} max rise "
            f"{rise.sdf * 1e12:.3f} ps, fall {fall.sdf * 1e12:.3f} ps, within {error * 1e12:.4f} ps of the table, "
            f"{result.read_back.annotated} of {result.read_back.annotated} arcs annotated on read-back, "
            f"{len(result.states) // (len(SIDES) * len(EDGES))} arc sets of {len(result.read_back.edges)} "
            f"conditioned pin pairs read back with their own entries, wrote {sdf}")
    for (instance, input, output), count in sorted(result.repeated.items()):
        line += f", {instance} {input}->{output} written {count} times without COND"
        if (instance, input, output) in result.read_back.edges:
            line += " (its default arc sets not compared)"
    return line


def sdf_libraries(arguments):
    stems = library_stems(arguments.liberties, SdfError, SDF_DIR)
    failed = 0
    for liberty, stem in zip(arguments.liberties, stems):
        sdf = SDF_DIR / f"{stem}.sdf"
        try:
            result = check_sdf(liberty, arguments.design, arguments.top, sdf, SDF_DIR / stem, arguments.slew,
                               arguments.load, arguments.spef, instance=arguments.instance)
        except (GridError, LibertyError, SdfError) as error:
            print(f"{stem}: failed, {error}")
            failed += 1
            continue
        print(sdf_line(stem, sdf, result))
    if failed:
        print(f"wearout: {failed} of {len(stems)} libraries failed the SDF check of {arguments.top}", file=sys.stderr)
    return 1 if failed else 0


# -- Entry ---------------------------------------------------------------------

def lvf_options(command, seed=lvf.Settings.seed):
    """Monte Carlo and sensitivity settings of the commands that run LVF decks."""
    command.add_argument("--samples", type=int, default=lvf.Settings.samples,
                         help=f"Monte Carlo samples per arc, {lvf.SAMPLES_MIN} to {lvf.SAMPLES_MAX}")
    command.add_argument("--lvf-seed", type=int, default=seed, help=f"base seed of the trap draws (default {seed})")
    command.add_argument("--step", type=float, default=lvf.Settings.step * 1e3,
                         help="sensitivity step of one device, in mV")
    command.add_argument("--batch", type=int, default=lvf.Settings.batch, help="cases per ngspice session")
    command.add_argument("--card", type=Path, default=DEFAULT_CARD, help="ageing model card, for eta")


def parser():
    top = argparse.ArgumentParser(prog="wearout", description="Aged Liberty corners for sky130_fd_sc_hd cells")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")
    cells_help = "cells by short (inv_1) or full name; each must be a cell of the kit"
    card_help = "ageing model card (TOML)"
    profile_help = "activity profile (TOML), whose lifetime and name name the aged corner"
    workers_help = "ngspice processes at once (default: every core that the process may use)"
    scheduler_help = ("Dask scheduler of a farm, such as tcp://HOST:8786, whose workers run the decks "
                      "(default: $WEAROUT_SCHEDULER, else the local pool)")
    corners_help = "corners to characterise"

    run = commands.add_parser("job", help="classify, age and write the netlists of the job's cells")
    run.add_argument("cells", nargs="*", default=list(JOB_CELLS), metavar="CELL",
                     help=f"{cells_help} and extracted (default: {' '.join(JOB_CELLS)})")
    run.add_argument("--card", default=DEFAULT_CARD, help=card_help)
    run.add_argument("--profile", default=DEFAULT_PROFILE, help=profile_help)
    run.add_argument("--workers", type=int, help=workers_help)
    run.add_argument("--scheduler", metavar="ADDRESS", help=scheduler_help)
    run.set_defaults(handler=job)

    study = commands.add_parser("seeds", help="classify cells under several seeds of one profile")
    study.add_argument("cells", nargs="*", default=list(JOB_CELLS), metavar="CELL",
                       help=f"{cells_help} and extracted (default: the job's cells)")
    study.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5], help="seeds that replace the profile's")
    study.add_argument("--card", default=DEFAULT_CARD, help=card_help)
    study.add_argument("--profile", default=DEFAULT_PROFILE, help="activity profile (TOML) whose seed is varied")
    study.add_argument("--workers", type=int, help=workers_help)
    study.add_argument("--scheduler", metavar="ADDRESS", help=scheduler_help)
    study.set_defaults(handler=seeds)

    build = commands.add_parser("library", help="characterise cells and write one Liberty file per corner")
    build.add_argument("cells", nargs="+", metavar="CELL", help=f"{cells_help}, with fresh and aged netlists from "
                       f"wearout job")
    build.add_argument("--corners", nargs="+", metavar="CORNER",
                       help=f"corners to write, such as {kit.FRESH.name} {kit.AGED.name}; by default the fresh corner "
                            f"and the aged corner of --profile")
    build.add_argument("--profile", type=Path, default=DEFAULT_PROFILE,
                       help="activity profile (TOML) whose aged corner is written, when --corners is not given")
    grids_from = build.add_mutually_exclusive_group()
    grids_from.add_argument("--grids", type=Path, default=GRID_DIR, metavar="DIR",
                            help="folder of the grid files (CELL.toml) that wearout grids wrote")
    grids_from.add_argument("--shipped-grids", action="store_true",
                            help="the kit's 7 by 7 grids, which no grid study has held to the between-points bound")
    build.add_argument("--out", type=Path, default=LIBERTY_DIR, metavar="DIR",
                       help="folder of the Liberty files, summary.json, sample/ and lvf/")
    build.add_argument("--workers", type=int, help=workers_help)
    build.add_argument("--scheduler", metavar="ADDRESS", help=scheduler_help)
    build.add_argument("--lvf", nargs="+", default=[], metavar="CELL",
                       help="cells that get ocv_sigma tables at the aged corner, by Monte Carlo and sensitivity")
    lvf_options(build)
    build.add_argument("--lvf-grids", type=Path, default=GRID_DIR,
                       help="folder of the committed LVF grids (CELL.lvf.toml) of the LVF grid study")
    build.add_argument("--lvf-points", type=int,
                       help="LVF points per axis taken from the NLDM grid, in place of the committed LVF grids")
    build.set_defaults(handler=library)

    parasitics = commands.add_parser("spef", help="write the SPEF of a path set's design from its wire model")
    parasitics.add_argument("paths", type=Path, help="path set (TOML) that names the design")
    parasitics.add_argument("--out", type=Path, default=Path("build/spef"), metavar="DIR",
                            help="folder of the written TOP.spef")
    parasitics.set_defaults(handler=spef)

    summary = commands.add_parser("library-report", help="report a library build and its sign-off")
    summary.add_argument("--lib", type=Path, default=Path("build/library"), metavar="DIR",
                         help="output folder of wearout library, with its summary.json")
    summary.add_argument("--signoff", type=Path, default=Path("build/signoff/wearout"), metavar="DIR",
                         help="signoff's out folder of the run that judged it")
    summary.add_argument("--out", type=Path, default=Path("build/reports/library.md"), metavar="FILE",
                         help="report to write")
    summary.set_defaults(handler=library_report_command)

    variation = commands.add_parser("lvf-report", help="report the LVF of a library build and its sign-off")
    variation.add_argument("--lib", type=Path, default=LIBERTY_DIR, metavar="DIR",
                           help="folder of the written Liberty and lvf/")
    variation.add_argument("--signoff", type=Path, default=Path("build/signoff/wearout_ci"), metavar="DIR",
                           help="signoff's out folder of the run that judged it")
    variation.add_argument("--out", type=Path, default=Path("build/reports/lvf.md"), metavar="FILE",
                           help="report to write")
    variation.set_defaults(handler=lvf_report_command)

    refine = commands.add_parser("grids", help="refine the index grids of cells where lookup misses direct runs")
    refine.add_argument("cells", nargs="+", metavar="CELL", help=f"{cells_help}, with fresh and aged netlists from "
                        f"wearout job")
    refine.add_argument("--corners", nargs="+", default=[kit.FRESH.name, kit.AGED.name], metavar="CORNER",
                        help="corners whose netlists the grids must serve")
    refine.add_argument("--out", type=Path, default=GRID_DIR, metavar="DIR",
                        help=f"folder of the grid files; any folder but {GRID_DIR} also takes the study report "
                             f"{GRID_STUDY.name}, which otherwise goes to {GRID_STUDY.parent}")
    refine.add_argument("--workers", type=int, help=workers_help)
    refine.add_argument("--scheduler", metavar="ADDRESS", help=scheduler_help)
    refine.set_defaults(handler=grids)

    variation_grids = commands.add_parser("lvf-grids", help="set the LVF grids of cells by the between-points row")
    variation_grids.add_argument("cells", nargs="+", metavar="CELL",
                                 help=f"{cells_help}, with the aged netlist and calibration of wearout job")
    variation_grids.add_argument("--points", type=int, default=START_POINTS,
                                 help="LVF points per axis to start from, taken from the NLDM grid")
    variation_grids.add_argument("--rounds", type=int, default=MAX_ROUNDS, help="most rounds of refinement")
    variation_grids.add_argument("--grids", type=Path, default=GRID_DIR, help="folder of the committed NLDM grids")
    variation_grids.add_argument("--out", type=Path, default=GRID_DIR, help="folder the LVF grids are written to")
    variation_grids.add_argument("--profile", type=Path, default=DEFAULT_PROFILE,
                                 help="activity profile whose aged corner is studied")
    lvf_options(variation_grids)
    variation_grids.add_argument("--workers", type=int, help=workers_help)
    variation_grids.add_argument("--scheduler", metavar="ADDRESS", help=scheduler_help)
    variation_grids.set_defaults(handler=lvf_grid_study)

    second = commands.add_parser("lvf-seed", help="run the Monte Carlo of cells again at a second base seed")
    second.add_argument("cells", nargs="+", metavar="CELL",
                        help=f"{cells_help}, with the aged netlist and calibration of wearout job")
    second.add_argument("--grids", type=Path, default=GRID_DIR, help="folder of the committed NLDM grids")
    second.add_argument("--lvf-grids", type=Path, default=GRID_DIR, help="folder of the committed LVF grids")
    second.add_argument("--out", type=Path, default=SEED_DIR, help="folder whose lvf/ gets the records")
    second.add_argument("--profile", type=Path, default=DEFAULT_PROFILE, help="activity profile of the aged corner")
    lvf_options(second, seed=SECOND_SEED)
    second.add_argument("--workers", type=int, help=workers_help)
    second.add_argument("--scheduler", metavar="ADDRESS", help=scheduler_help)
    second.set_defaults(handler=lvf_seed)

    median = commands.add_parser("kit-median", help="report the kit median study from signoff's reference check")
    median.add_argument("--signoff", type=Path, default=KIT_MEDIAN_SIGNOFF, metavar="DIR",
                        help="signoff's out folder of the study")
    median.add_argument("--lib", type=Path, default=KIT_MEDIAN_LIBRARY, metavar="FILE",
                        help="fresh Liberty that the study judged")
    median.add_argument("--out", type=Path, default=KIT_MEDIAN_REPORT, metavar="FILE", help="report to write")
    median.set_defaults(handler=kit_median)

    generate = commands.add_parser("models", help="write the wo_ device subcircuits")
    generate.set_defaults(handler=models)

    single = commands.add_parser("classify", help="classify one cell netlist and print its table")
    single.add_argument("netlist", help="cell netlist (SPICE), such as an extracted one")
    single.add_argument("--card", default=DEFAULT_CARD, help=card_help)
    single.add_argument("--profile", default=DEFAULT_PROFILE, help="activity profile (TOML)")
    single.add_argument("--corner", default=kit.AGED.name, metavar="CORNER",
                        help="corner whose supply and models the run takes")
    single.add_argument("--workers", type=int, help=workers_help)
    single.add_argument("--scheduler", metavar="ADDRESS", help=scheduler_help)
    single.set_defaults(handler=classify)

    benches = commands.add_parser("bench", help="a signoff bench; reads the SIGNOFF_ variables")
    benches.add_argument("name", choices=sorted(bench.BENCHES), help="bench to run")
    benches.add_argument("--paths", type=Path, help="path set of the paths bench (default designs/paths_ci.toml)")
    benches.add_argument("--lib", type=Path, help="folder of the library build whose Liberty files and lvf/ "
                         "records the lvf and lvf_seed benches read (default build/liberty)")
    benches.add_argument("--second", type=Path, help="folder of the second Monte Carlo run that the lvf_seed bench "
                         "compares (default build/lvf_seed)")
    benches.set_defaults(handler=run_bench)

    mapping = commands.add_parser("map", help="map a design with Yosys and abc onto each Liberty")
    mapping.add_argument("liberties", nargs="+", metavar="LIB", help="Liberty files, each mapped on its own")
    mapping.add_argument("--design", default=DEFAULT_DESIGN, help="Verilog design to map")
    mapping.add_argument("--top", default=DEFAULT_TOP, help="top module of the design")
    mapping.set_defaults(handler=map_libraries)

    delays = commands.add_parser("sdf", help="write the SDF of a design on each Liberty with OpenSTA and check it")
    delays.add_argument("liberties", nargs="+", metavar="LIB", help="Liberty files, each checked on its own")
    delays.add_argument("--design", required=True, help="gate-level Verilog of the design")
    delays.add_argument("--top", required=True, help="top module of the design")
    delays.add_argument("--spef", help="parasitics of the design (SPEF); without it only pin loads count")
    delays.add_argument("--slew", type=float, required=True, help="input transition of every input, in ns")
    delays.add_argument("--load", type=float, required=True, help="load on every output, in pF")
    delays.add_argument("--instance", help="inv_1 instance to check, the first by name if not given")
    delays.set_defaults(handler=sdf_libraries)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except FAILURES as error:
        print(f"wearout: {error}", file=sys.stderr)
        return 1
