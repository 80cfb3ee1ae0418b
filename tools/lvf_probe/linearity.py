# -----------------------------------------------------------------------------
# linearity.py
# LVF Monte Carlo on draws scaled about their means
# -----------------------------------------------------------------------------
# Run from the project root after make library, on a record of build/library:
#   build/venv/bin/python tools/lvf_probe/linearity.py buf_1 1.5 0.0005 0.00126321
import argparse
from pathlib import Path

import numpy as np

from wearout import kit, lvf
from wearout.calibrate import calibration_path, load_calibrations
from wearout.liberty import read_header
from wearout.nldm import Grid
from wearout.pool import Pool

parser = argparse.ArgumentParser(description="Monte Carlo of one LVF point on draws scaled about their means")
parser.add_argument("cell", help="cell by short name, whose record of build/library is read")
parser.add_argument("slew", type=float, help="input slew of the point, a slew of the record's first arc (ns)")
parser.add_argument("loads", type=float, nargs="+", help="loads of the point, loads of that arc (pF)")
parser.add_argument("--record", type=Path, help="LVF record to read in place of the one of build/library")
arguments = parser.parse_args()

corner = kit.AGED
record = lvf.read_record(arguments.record or lvf.record_path("build/library", corner.name,
                                                               kit.cell_name(arguments.cell)))
header = read_header()
calibrations, ranges = load_calibrations(calibration_path(corner))
arc_record = record.arcs[0]
netlist = lvf.parametrised_path(Path("build") / corner.name / f"{record.cell}.sp")
means = np.array([device.mean for device in record.devices])
i = arc_record.index_1.index(arguments.slew)
columns = [arc_record.index_2.index(load) for load in arguments.loads]
pool = Pool(Path("build") / "probe", workers=2, cache=False)
fs = record.time_scale / 1e-15
for scale in (1.0, 0.5, 0.25):
    draws = means + scale * (record.draws - means)
    cases = lvf.sample_cases(draws)
    arc = lvf.record_arc(record, arc_record, Grid((arguments.slew,), tuple(arguments.loads)))
    groups = list(lvf.batches(cases, 50))
    results = pool.run([lvf.lvf_deck(arc, header, corner, netlist, record.devices, group, calibrations, ranges,
                                     f"probe {scale} {n}") for n, group in enumerate(groups)])
    for kind in ("rise_transition", "fall_transition"):
        spread = lvf.spread(record, arc_record, kind)
        for position, j in enumerate(columns):
            values = np.array([lvf.case_values(arc, header, corner, result, case.label)[(0, position)][kind]
                               for group, result in zip(groups, results) for case in group])
            slopes = np.array([spread.slopes[device.name][i, j] for device in record.devices])
            first = (draws - means) @ slopes
            mc, fo = values.std(ddof=1), first.std(ddof=1)
            print(f"scale {scale:4.2f} {kind:16s} load {arc_record.index_2[j]:.6g}: MC {mc * fs:8.2f} fs, "
                  f"first-order {fo * fs:8.2f} fs, ratio {mc / fo:.3f}", flush=True)
