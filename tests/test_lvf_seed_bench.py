# -----------------------------------------------------------------------------
# test_lvf_seed_bench.py
# Seed bench on records of two base seeds
# -----------------------------------------------------------------------------
import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from wearout import cli, kit, lvf
from wearout.bench import lvf_seed as bench
from wearout.bench.common import BenchError
from wearout.liberty import TABLE_KINDS
from wearout.lvf import Settings

INV_1 = "sky130_fd_sc_hd__inv_1"
SAMPLES = 200
SIGMA = 2e-4                    # ns, 200 fs
DEVICES = [{"name": "X0", "type": "nfet", "w": 0.65, "l": 0.15, "mean": 0.01, "loss": 0.02, "eta": 2.9e-4},
           {"name": "X1", "type": "pfet", "w": 1.0, "l": 0.15, "mean": 0.025, "loss": 0.03, "eta": 1.9e-4}]


def draws_of(seed):
    rng = np.random.default_rng(seed)
    return np.array([0.01, 0.025]) + 1e-3 * rng.standard_normal((SAMPLES, 2))


def samples_of(seed, sigma=SIGMA):
    rng = np.random.default_rng(1000 + seed)
    return 0.05 + sigma * rng.standard_normal((SAMPLES, 2, 2))


def place(folder, seed, draws=None, samples=None, cell=INV_1):
    """A record that read_record accepts; its numbers are made up."""
    draws = draws_of(seed) if draws is None else draws
    samples = samples_of(seed) if samples is None else samples
    table = [[0.05, 0.05], [0.05, 0.05]]
    tables = {"samples": samples.tolist(), "nominal": table, "plus": {"X0": table, "X1": table},
              "minus": {"X0": table, "X1": table}}
    record = {"format": lvf.RECORD_FORMAT, "cell": cell, "corner": kit.AGED.name, "run": "hand",
              "time_unit_s": 1e-9, "settings": dataclasses.asdict(Settings(samples=SAMPLES, seed=seed)),
              "devices": DEVICES, "draws": draws.tolist(),
              "cost": {"sessions": 1, "cases": 3, "cached": 0, "transients": 2, "cpu_seconds": 1.0, "built_cpu_seconds": 1.0,
                       "unrecorded": 0, "run_wall_seconds": 1.0, "run_workers": 1, "run_cpu_seconds": 1.0},
              "arcs": [{"output": "Y", "related": "A", "levels": [], "sense": "negative_unate", "when": None,
                        "index_1": [0.01, 1.5], "index_2": [0.0005, 0.181284],
                        "tables": {kind: tables for kind in TABLE_KINDS}, "between": []}]}
    path = lvf.record_path(folder, kit.AGED.name, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


ROOT = Path(__file__).resolve().parents[1]
INVERTER = ROOT / "tests" / "fixtures" / "extracted" / f"{INV_1}.spice"


@pytest.fixture
def folders(tmp_path):
    return tmp_path / "library", tmp_path / "second"


def figures_of(folders, devices=("X0", "X1")):
    return bench.seed_figures(*folders, kit.AGED.name, INV_1, list(devices))[0]


def test_two_base_seeds_pass(folders):
    place(folders[0], 1)
    place(folders[1], 2)
    figures, entry = bench.seed_figures(*folders, kit.AGED.name, INV_1)
    assert figures["lvf_seed_samples"] == SAMPLES
    assert figures["lvf_seed_shared_rows"] == 0 and figures["lvf_seed_identical"] == 0
    assert figures["lvf_seed_correlation_ratio"] < 1
    assert figures["lvf_seed_ratio"] < 1
    assert figures["lvf_seed_ratio"] == max(figures[f"lvf_seed_{kind}_ratio"] for kind in TABLE_KINDS)
    assert entry["cell"] == "inv_1" and entry["seeds"] == [1, 2] and len(entry["classes"]) == 4


def test_second_run_that_ignores_the_base_seed(folders):
    place(folders[0], 1)
    place(folders[1], 2, draws=draws_of(1), samples=samples_of(1))
    figures = figures_of(folders)
    assert figures["lvf_seed_identical"] == 1 and figures["lvf_seed_shared_rows"] == SAMPLES
    assert figures["lvf_seed_correlation_ratio"] > 1


def test_stream_shared_at_an_offset_of_one(folders):
    first = draws_of(1)
    second = np.vstack([first[1:], draws_of(3)[:1]])
    place(folders[0], 1, draws=first)
    place(folders[1], 2, draws=second)
    figures = figures_of(folders)
    assert figures["lvf_seed_shared_rows"] == SAMPLES - 1 and figures["lvf_seed_identical"] == 0


@pytest.mark.parametrize("sigma", [0.0, 2 * SIGMA])
def test_sigma_of_zero_or_twice_fails(folders, sigma):
    place(folders[0], 1)
    place(folders[1], 2, samples=samples_of(2, sigma))
    assert figures_of(folders)["lvf_seed_ratio"] > 1


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_larger_sigma_in_either_run_fails(folders, order):
    place(folders[0], order[0], samples=samples_of(order[0], SIGMA * (1.6 if order[0] == 1 else 1)))
    place(folders[1], order[1], samples=samples_of(order[1], SIGMA * (1.6 if order[1] == 1 else 1)))
    assert figures_of(folders)["lvf_seed_ratio"] > 1


def test_same_base_seed_refused(folders):
    place(folders[0], 1)
    place(folders[1], 1, draws=draws_of(2))
    with pytest.raises(BenchError, match="both runs use base seed 1"):
        figures_of(folders)


@pytest.mark.parametrize("missing, message", [(1, "not found; run wearout lvf-seed first"),
                                              (0, "not found; run wearout library with --lvf first")])
def test_missing_run_refused(folders, missing, message):
    place(folders[1 - missing], 1 + (1 - missing))
    with pytest.raises(BenchError, match=message):
        figures_of(folders)


def test_records_of_other_devices_refused(folders):
    place(folders[0], 1)
    place(folders[1], 2)
    with pytest.raises(BenchError, match="holds the devices X0, X1, the netlist X0, X1, X2"):
        figures_of(folders, ("X0", "X1", "X2"))


def test_garbled_record_refused(folders):
    place(folders[0], 1)
    place(folders[1], 2).write_text('{"format": 3, "cell": ')
    with pytest.raises(BenchError, match="cannot be read"):
        figures_of(folders)


def test_bench_run_writes_its_entry(folders, tmp_path, monkeypatch):
    place(folders[0], 1)
    place(folders[1], 2)
    for name, value in {"SIGNOFF_CORNER": kit.AGED.name, "SIGNOFF_NETLIST": str(INVERTER),
                        "SIGNOFF_HEADER": "h.sp", "SIGNOFF_VDD": "1.8",
                        "SIGNOFF_DIR": str(tmp_path / "bench")}.items():
        monkeypatch.setenv(name, value)
    figures, notes = bench.run(*folders)
    assert figures["lvf_seed_samples"] == SAMPLES and notes == []
    assert json.loads((tmp_path / "bench" / bench.ENTRIES_FILE).read_text())["cell"] == "inv_1"

    monkeypatch.setenv("SIGNOFF_CORNER", kit.FRESH.name)
    assert bench.run(*folders) == ({"lvf_seed_fresh_records": 0}, [])

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(BenchError):
        bench.run(*folders)


@pytest.mark.parametrize("name, option, owner", [("lvf", "--second", "lvf_seed"),
                                                 ("paths", "--lib", "lvf and lvf_seed")])
def test_bench_option_of_another_bench_refused(name, option, owner, capsys):
    assert cli.main(["bench", name, option, "somewhere"]) != 0
    assert f"{option} is an option of the {owner} bench, not of {name}" in capsys.readouterr().err
