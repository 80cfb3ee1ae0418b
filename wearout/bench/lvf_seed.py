# -----------------------------------------------------------------------------
# lvf_seed.py
# Second Monte Carlo run at another base seed against the library's own
# -----------------------------------------------------------------------------
import json
from pathlib import Path

from wearout.bench.common import BenchError, signoff_corner, signoff_inputs
from wearout.library import LIBERTY_DIR
from wearout.lvf import LvfError, read_record
from wearout.seed_check import seed_classes, seed_draws

SECOND_DIR = Path("build/lvf_seed")
ENTRIES_FILE = "seed_entries.json"


def record_paths(directory, corner):
    return {path.stem: path for path in sorted((Path(directory) / "lvf" / corner).glob("*.json"))}


def seed_figures(lib_dir, second_dir, corner):
    """Draw check and pooled sigma figure of every cell that the second run holds, and the entries of the
    report."""
    first, second = record_paths(lib_dir, corner), record_paths(second_dir, corner)
    if not second:
        raise BenchError(f"{Path(second_dir) / 'lvf' / corner} holds no LVF record; run wearout lvf-seed first")
    missing = sorted(name for name in second if name not in first)
    if missing:
        raise BenchError(f"{', '.join(missing)}: in {second_dir} but not in {lib_dir}, so there is nothing to "
                         f"compare with")
    cells, ratios, correlations, shared, identical = [], [], [], 0, 0
    figures = {}
    for name, path in second.items():
        try:
            run_a, run_b = read_record(first[name]), read_record(path)
            draws = seed_draws(run_a, run_b)
            classes = seed_classes(run_a, run_b)
        except LvfError as error:
            raise BenchError(str(error)) from None
        short = name.replace("sky130_fd_sc_hd__", "")
        scale = run_a.time_scale / 1e-15
        correlations.append(draws.correlation / draws.limit)
        shared += draws.shared
        identical += draws.identical
        for result in classes:
            figures[f"lvf_seed_{short}_{result.kind}_ratio"] = result.figure
            ratios.append(result.figure)
        cells.append({"cell": short, "samples": draws.samples, "seeds": [run_a.settings.seed, run_b.settings.seed],
                      "records": [str(first[name]), str(path)], "correlation": draws.correlation,
                      "device": draws.device, "limit": draws.limit, "shared": draws.shared,
                      "identical": draws.identical, "constant": list(draws.constant),
                      "classes": [{"kind": result.kind, "entries": result.entries, "figure": result.figure,
                                   "where": result.where, "sigmas_fs": [value * scale for value in result.sigmas]}
                                  for result in classes]})
    figures.update({"lvf_seed_cells": len(cells),
                    "lvf_seed_samples": min(cell["samples"] for cell in cells),
                    "lvf_seed_correlation_ratio": max(correlations),
                    "lvf_seed_shared_rows": shared,
                    "lvf_seed_identical": identical,
                    "lvf_seed_ratio": max(ratios)})
    return figures, {"cells": cells}


def run(lib_dir=LIBERTY_DIR, second_dir=SECOND_DIR):
    _, _, vdd, workdir = signoff_inputs()
    corner = signoff_corner(vdd)
    if corner.lifetime_years == 0:
        return {"lvf_seed_fresh_records": len(record_paths(second_dir, corner.name))}, []
    figures, entries = seed_figures(lib_dir, second_dir, corner.name)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ENTRIES_FILE).write_text(json.dumps(entries, indent=1))
    return figures, []
