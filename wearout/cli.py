# -----------------------------------------------------------------------------
# cli.py
# wearout command line
# -----------------------------------------------------------------------------
import argparse
import sys
from dataclasses import replace
from pathlib import Path

import pandas as pd

from wearout import bench, inject, kit, stress
from wearout.calibrate import CALIBRATED, CalibrationError, calibrate, geometry_of, measured_shifts, with_bases
from wearout.card import CardError, load_card
from wearout.extract import ExtractError, measure
from wearout.inject import InjectError
from wearout.kit import KitError
from wearout.liberty import LibertyError
from wearout.netlist import NetlistError, read_cell
from wearout.pool import Pool
from wearout.profile import ProfileError, load_profile
from wearout.report import ageing_report, run_label, seed_report
from wearout.spice import SpiceError

DEFAULT_CARD = Path("models/ageing/sky130_default.toml")
DEFAULT_PROFILE = Path("models/activity/default.toml")
JOB_CELLS = ("inv_1", "fa_1", "a21oi_1", "mux2i_1", "nand3b_4")
FAILURES = (bench.BenchError, CalibrationError, CardError, ExtractError, InjectError, KitError, LibertyError,
            NetlistError, ProfileError, SpiceError, stress.ClassifyError)


# -- Main job ------------------------------------------------------------------

def age_cell(short, card, profile, pool, calibrations, command):
    name = kit.cell_name(short)
    extracted = Path("build/extracted") / f"{name}.spice"
    if not extracted.is_file():
        raise NetlistError(f"{extracted} not found; run signoff extract first (make extract)")
    cell = read_cell(extracted)
    corner = kit.AGED
    header = kit.header(corner)

    result = stress.classify(cell, profile, header, card, corner.vdd, pool)
    shifts = stress.shifts(result.total, card, corner.vdd)
    requests = {row.device: (row.dvth, row.mobility_loss) for row in shifts.itertuples()}
    geometries = {device.name: geometry_of(device) for device in cell.devices}
    knobs = {device: calibrations[geometries[device]].knobs(*request) for device, request in requests.items()}

    note = f"written by wearout from {extracted}"
    inject.write_fresh_netlist(cell, Path("build") / kit.FRESH.name / f"{name}.sp", f"fresh, {note}")
    inject.write_aged_netlist(cell, knobs, Path("build") / corner.name / f"{name}.sp",
                              f"aged {corner.lifetime_years:g} years, {note}, card {card.name}, "
                              f"profile {profile.name}", requests=requests)

    # each aged device alone, against its own geometry at zero shift
    specs = {device: geometries[device].spec(*knobs[device]) for device in requests}
    measured = measured_shifts(specs, measure(with_bases(specs.values()), header, pool, corner.vdd))
    injection = pd.DataFrame([
        {"device": device, "requested_dvth": requests[device][0], "requested_loss": requests[device][1],
         "dvth": knobs[device][0], "dmu": knobs[device][1],
         "measured_dvth": measured[device][0], "measured_loss": measured[device][1]}
        for device in requests])

    reports = Path("build/reports")
    reports.mkdir(parents=True, exist_ok=True)
    result.total.merge(injection, on="device").to_csv(reports / f"ageing_{short}.csv", index=False)
    (reports / f"ageing_{short}.md").write_text(ageing_report(name, result, shifts, injection, card, profile,
                                                              run_label(command)))
    return injection


def check_lifetime(profile, corner):
    """The profile must cover the corner's lifetime, to the second."""
    if abs(profile.lifetime_s - corner.lifetime_years * 365.25 * 86400) > 1.0:
        raise ProfileError(f"profile {profile.name} covers {profile.lifetime_s:.10g} s, "
                           f"but corner {corner.name} is aged {corner.lifetime_years:g} years")


def job(arguments):
    card = load_card(arguments.card)
    profile = load_profile(arguments.profile)
    corner = kit.AGED
    check_lifetime(profile, corner)
    pool = Pool("build", workers=arguments.workers)
    inject.write_device_models()
    calibrations, _ = calibrate(CALIBRATED, card, kit.header(corner), pool, corner.vdd, profile.lifetime_s)
    command = "wearout job " + " ".join(arguments.cells)
    for short in arguments.cells:
        injection = age_cell(short, card, profile, pool, calibrations, command)
        print(f"{short}: aged netlist written, largest dVth {injection['requested_dvth'].max() * 1e3:.2f} mV, "
              f"largest mobility loss {injection['requested_loss'].max() * 100:.2f} %")
    return 0


# -- Seed study ----------------------------------------------------------------

SEED_STUDY = Path("build/reports/seed_study.md")


def seeds(arguments):
    card = load_card(arguments.card)
    base = load_profile(arguments.profile)
    corner = kit.AGED
    header = kit.header(corner)
    pool = Pool("build", workers=arguments.workers)
    rows = []
    for short in arguments.cells:
        name = kit.cell_name(short)
        cell = read_cell(Path("build/extracted") / f"{name}.spice")
        profiles = [replace(base, seed=seed) for seed in arguments.seeds]
        for seed, result in zip(arguments.seeds, stress.classify_many(cell, profiles, header, card, corner.vdd,
                                                                      pool)):
            for row in stress.shifts(result.total, card, corner.vdd).itertuples(index=False):
                rows.append({"cell": short, "seed": seed, "device": row.device, "dvth": row.dvth,
                             "mobility_loss": row.mobility_loss})
        print(f"{short}: classified under seeds {', '.join(str(seed) for seed in arguments.seeds)}")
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
    corner = kit.CORNERS[arguments.corner]
    result = stress.classify(cell, profile, kit.header(corner), card, corner.vdd,
                             Pool("build", workers=arguments.workers))
    table = result.total.merge(stress.shifts(result.total, card, corner.vdd), on="device")
    print(table.to_string(index=False))
    return 0


def run_bench(arguments):
    figures, notes = bench.BENCHES[arguments.name]()
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    for note in notes:
        print(f"wearout: {note}", file=sys.stderr)
    return 0


# -- Entry ---------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="wearout", description="Aged Liberty corners for sky130_fd_sc_hd cells")
    commands = top.add_subparsers(dest="command", required=True)

    run = commands.add_parser("job", help="classify, age and write the netlists of the job's cells")
    run.add_argument("cells", nargs="*", default=list(JOB_CELLS))
    run.add_argument("--card", default=DEFAULT_CARD)
    run.add_argument("--profile", default=DEFAULT_PROFILE)
    run.add_argument("--workers", type=int)
    run.set_defaults(handler=job)

    study = commands.add_parser("seeds", help="classify cells under several seeds of one profile")
    study.add_argument("cells", nargs="*", default=list(JOB_CELLS))
    study.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5])
    study.add_argument("--card", default=DEFAULT_CARD)
    study.add_argument("--profile", default=DEFAULT_PROFILE)
    study.add_argument("--workers", type=int)
    study.set_defaults(handler=seeds)

    generate = commands.add_parser("models", help="write the wo_ device subcircuits")
    generate.set_defaults(handler=models)

    single = commands.add_parser("classify", help="classify one cell netlist and print its table")
    single.add_argument("netlist")
    single.add_argument("--card", default=DEFAULT_CARD)
    single.add_argument("--profile", default=DEFAULT_PROFILE)
    single.add_argument("--corner", default=kit.AGED.name, choices=sorted(kit.CORNERS))
    single.add_argument("--workers", type=int)
    single.set_defaults(handler=classify)

    benches = commands.add_parser("bench", help="a signoff bench; reads the SIGNOFF_ variables")
    benches.add_argument("name", choices=sorted(bench.BENCHES))
    benches.set_defaults(handler=run_bench)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except FAILURES as error:
        print(f"wearout: {error}", file=sys.stderr)
        return 1
