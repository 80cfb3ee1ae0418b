# -----------------------------------------------------------------------------
# buf1_linearity.py
# buf_1 transition Monte Carlo on draws scaled about their means
# -----------------------------------------------------------------------------
# Run from the project root after make library, with the record of build/library:
#   build/venv/bin/python tools/lvf_probe/buf1_linearity.py
from pathlib import Path

import numpy as np

from wearout import kit, lvf
from wearout.calibrate import calibration_path, load_calibrations
from wearout.library import lvf_netlist_dir
from wearout.liberty import read_header
from wearout.nldm import Grid
from wearout.pool import Pool

record = lvf.read_record("build/library/lvf/tt_025C_1v80_10y/sky130_fd_sc_hd__buf_1.json")
corner = kit.AGED
header = read_header()
calibrations, ranges = load_calibrations(calibration_path(corner))
arc_record = record.arcs[0]
netlist = lvf_netlist_dir(Path("build") / corner.name / f"{record.cell}.sp") / f"{record.cell}.param.sp"
means = np.array([device.mean for device in record.devices])
i = arc_record.index_1.index(1.5)
pool = Pool(Path("build") / "probe", workers=2, cache=False)
fs = record.time_scale / 1e-15
for scale in (1.0, 0.5, 0.25):
    draws = means + scale * (record.draws - means)
    cases = lvf.sample_cases(draws)
    arc = lvf.record_arc(record, arc_record, Grid((1.5,), tuple(arc_record.index_2[:2])))
    groups = list(lvf.batches(cases, 50))
    results = pool.run([lvf.lvf_deck(arc, header, corner, netlist, record.devices, group, calibrations, ranges,
                                     f"probe {scale} {n}") for n, group in enumerate(groups)])
    for kind in ("rise_transition", "fall_transition"):
        spread = lvf.spread(record, arc_record, kind)
        for j in range(2):
            values = np.array([lvf.case_values(arc, header, corner, result, case.label)[(0, j)][kind]
                               for group, result in zip(groups, results) for case in group])
            slopes = np.array([spread.slopes[device.name][i, j] for device in record.devices])
            first = (draws - means) @ slopes
            mc, fo = values.std(ddof=1), first.std(ddof=1)
            print(f"scale {scale:4.2f} {kind:16s} load {arc_record.index_2[j]:.6g}: MC {mc * fs:8.2f} fs, "
                  f"first-order {fo * fs:8.2f} fs, ratio {mc / fo:.3f}", flush=True)
