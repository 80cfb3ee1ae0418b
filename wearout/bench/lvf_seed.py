# -----------------------------------------------------------------------------
# lvf_seed.py
# Second Monte Carlo run at another base seed against the library's own
# -----------------------------------------------------------------------------
import json
from pathlib import Path

from wearout.bench.common import BenchError, signoff_corner, signoff_inputs
from wearout.library import LIBERTY_DIR
from wearout.lvf import LvfError, read_record, record_path
from wearout.netlist import NetlistError, read_cell
from wearout.seed_check import seed_classes, seed_draws

SECOND_DIR = Path("build/lvf_seed")
ENTRIES_FILE = "seed_entries.json"


def seed_figures(lib_dir, second_dir, corner, cell_name, devices=None):
    """Draw check and pooled sigma figure of one cell's two runs, and the entry of the report.

    devices, where given, are the device names of the netlist that signoff hands over, which the records
    must hold."""
    paths = [record_path(folder, corner, cell_name) for folder in (lib_dir, second_dir)]
    for path, step in zip(paths, ("wearout library with --lvf", "wearout lvf-seed")):
        if not path.is_file():
            raise BenchError(f"{path} not found; run {step} first")
    try:
        run_a, run_b = (read_record(path) for path in paths)
        draws = seed_draws(run_a, run_b)
        classes = seed_classes(run_a, run_b)
    except LvfError as error:
        raise BenchError(str(error)) from None
    if run_a.cell != cell_name:
        raise BenchError(f"{paths[0]} holds {run_a.cell}, not {cell_name}")
    if devices is not None and sorted(device.name for device in run_a.devices) != sorted(devices):
        raise BenchError(f"{paths[0]} holds the devices {', '.join(device.name for device in run_a.devices)}, "
                         f"the netlist {', '.join(devices)}")
    scale = run_a.time_scale / 1e-15
    figures = {f"lvf_seed_{result.kind}_ratio": result.figure for result in classes}
    figures.update({"lvf_seed_samples": draws.samples,
                    "lvf_seed_correlation_ratio": draws.correlation / draws.limit,
                    "lvf_seed_shared_rows": draws.shared,
                    "lvf_seed_identical": int(draws.identical),
                    "lvf_seed_ratio": max(result.figure for result in classes)})
    entry = {"cell": cell_name.replace("sky130_fd_sc_hd__", ""), "samples": draws.samples,
             "seeds": [run_a.settings.seed, run_b.settings.seed], "records": [str(path) for path in paths],
             "correlation": draws.correlation, "device": draws.device, "limit": draws.limit,
             "shared": draws.shared, "identical": draws.identical, "constant": list(draws.constant),
             "classes": [{"kind": result.kind, "entries": result.entries, "figure": result.figure,
                          "where": result.where, "sigmas_fs": [value * scale for value in result.sigmas]}
                         for result in classes]}
    return figures, entry


def run(lib_dir=LIBERTY_DIR, second_dir=SECOND_DIR):
    netlist, _, vdd, workdir = signoff_inputs()
    corner = signoff_corner(vdd)
    try:
        cell = read_cell(netlist)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    if corner.lifetime_years == 0:
        return {"lvf_seed_fresh_records": int(record_path(second_dir, corner.name, cell.name).is_file())}, []
    figures, entry = seed_figures(lib_dir, second_dir, corner.name, cell.name,
                                  [device.name for device in cell.devices])
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ENTRIES_FILE).write_text(json.dumps(entry, indent=1))
    return figures, []
