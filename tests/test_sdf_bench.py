# -----------------------------------------------------------------------------
# test_sdf_bench.py
# States of a21oi_1 B1 to Y after an SDF read-back, against their own tables
# -----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from wearout.bench import BenchError
from wearout.bench import sdf as bench
from wearout.sdf import EdgeDelays, Lookup, liberty_arcs, order_conditioned, read_back

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
LIBERTY = CASES / "liberty" / "sdf_a21oi.lib"
SDF = CASES / "sdf" / "a21oi_default_last.sdf"
EXTRACTED = Path(__file__).resolve().parent / "fixtures" / "extracted"
PAIR = ("u_a21oi", "B1", "Y")
PS = 1e-12

# sdf_a21oi.lib at 0.2 ns and 0.01 pF (tests/test_sdf.py): A1 = A2 = 0 rise 245 ps, fall 106.667 ps; A1 = 0 A2 = 1
# rise 295 ps, fall 111.667 ps; A1 = 1 A2 = 0 and the default rise 345 ps, fall 116.667 ps. Read back in the
# order sta writes, every set takes the default's values: A1 = A2 = 0 misses its rise by 100 ps, over an
# allowance of 0.5% of 245 ps, 1.225 ps, a ratio of 81.63; A1 = 0 A2 = 1 misses by 50 ps over 1.475 ps, 33.90.
POINT = {(side, edge): Lookup(side, edge, 0.2, 0.01, 0.0) for side in ("min", "max") for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def arcs():
    return liberty_arcs(LIBERTY, bench.CELL, "B1", "Y")


def read_edges(tmp_path, ordered):
    path = tmp_path / "a21oi.sdf"
    shutil.copy(SDF, path)
    if ordered:
        order_conditioned(path)
    return read_back(LIBERTY, ROOT / bench.DESIGN, bench.TOP, path, tmp_path, [PAIR]).edges[PAIR]


def test_states_read_back_in_order_hold_their_tables(tmp_path, arcs):
    figures = bench.state_figures(arcs, POINT, read_edges(tmp_path, ordered=True))
    assert figures["sdf_a1_0_a2_0_max_rise_ps"] == pytest.approx(245.0, abs=1e-3)
    assert figures["sdf_a1_0_a2_0_min_fall_table_ps"] == pytest.approx(106.6666667, abs=1e-6)
    assert figures["sdf_states_error_ratio"] < 2e-3
    assert set(figures) >= {"sdf_a1_0_a2_1_error_ratio", "sdf_a1_1_a2_0_error_ratio", "sdf_default_error_ratio"}


def test_states_read_back_as_sta_writes_miss(tmp_path, arcs):
    figures = bench.state_figures(arcs, POINT, read_edges(tmp_path, ordered=False))
    assert figures["sdf_a1_0_a2_0_min_rise_ps"] == pytest.approx(345.0, abs=1e-3)
    assert figures["sdf_a1_0_a2_0_error_ratio"] == pytest.approx(100 / 1.225, rel=1e-4)
    assert figures["sdf_a1_0_a2_1_error_ratio"] == pytest.approx(50 / 1.475, rel=1e-4)
    assert figures["sdf_default_error_ratio"] < 2e-3
    assert figures["sdf_states_error_ratio"] == figures["sdf_a1_0_a2_0_error_ratio"]


def sets(fast_shift=0.0, middle_shift=0.0):
    """Arc sets at their own hand values, two of them shifted, in seconds."""
    own = {"!A1*!A2": (245.0, 106.6666667), "!A1*A2": (295.0, 111.6666667), "A1*!A2": (345.0, 116.6666667),
           None: (345.0, 116.6666667)}
    shifts = {"!A1*!A2": fast_shift, "!A1*A2": middle_shift}
    return [EdgeDelays(cond, ((rise * PS + shifts.get(cond, 0.0)),) * 2, (fall * PS,) * 2)
            for cond, (rise, fall) in own.items()]


def test_allowance_just_within_and_just_past(arcs):
    # 0.5% of 245 ps is 1.225 ps
    assert bench.state_figures(arcs, POINT, sets(fast_shift=1.2249 * PS))["sdf_a1_0_a2_0_error_ratio"] < 1
    assert bench.state_figures(arcs, POINT, sets(fast_shift=-1.2251 * PS))["sdf_a1_0_a2_0_error_ratio"] > 1


def test_worst_state_in_both_orders(arcs):
    first = bench.state_figures(arcs, POINT, sets(fast_shift=3 * PS, middle_shift=1 * PS))
    assert first["sdf_states_error_ratio"] == first["sdf_a1_0_a2_0_error_ratio"] == pytest.approx(3 / 1.225)
    second = bench.state_figures(arcs, POINT, sets(fast_shift=1 * PS, middle_shift=3 * PS))
    assert second["sdf_states_error_ratio"] == second["sdf_a1_0_a2_1_error_ratio"] == pytest.approx(3 / 1.475)


def other_state(found):
    return found[1:] + [EdgeDelays("A1*A2", found[0].rise, found[0].fall)]


@pytest.mark.parametrize("edit, message", [
    (lambda found: found[:3], "sta reads no arc set of the groups default"),
    (lambda found: found + found[:1], r"sta reads the arc set !A1\*!A2 twice"),
    (other_state, r"an arc set A1\*A2 that the Liberty has no group of"),
])
def test_read_back_sets_unlike_the_groups_fail(arcs, edit, message):
    with pytest.raises(BenchError, match=message):
        bench.state_figures(arcs, POINT, edit(sets()))


def test_missing_lookup_fails(arcs):
    with pytest.raises(BenchError, match="no max fall lookup of sta"):
        bench.state_figures(arcs, {key: value for key, value in POINT.items() if key != ("max", "fall")}, sets())


# -- Whole bench ---------------------------------------------------------------

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    (tmp_path / "build" / "liberty").mkdir(parents=True)
    shutil.copy(LIBERTY, tmp_path / "build" / "liberty" / "wearout_hd__tt_025C_1v80.lib")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(bench, "DESIGN", ROOT / bench.DESIGN)
    for name, value in {"SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_DIR": str(tmp_path / "run"),
                        "SIGNOFF_NETLIST": str(EXTRACTED / "sky130_fd_sc_hd__a21oi_1.spice")}.items():
        monkeypatch.setenv(name, value)
    return monkeypatch


def test_bench_on_the_case_library(signoff_run):
    figures, notes = bench.run()
    assert figures["sdf_a1_0_a2_0_max_rise_ps"] == pytest.approx(245.0, abs=1e-3)
    assert figures["sdf_states_error_ratio"] < 2e-3
    assert notes == [f"{bench.CELL} B1->Y at tt_025C_1v80, slew 0.2 and load 0.01 in the Liberty's units, 4 arc sets "
                     f"read back from {Path('run').resolve() / 'sdf_a21oi.sdf'}"]


def test_bench_on_another_cell_fails(signoff_run):
    signoff_run.setenv("SIGNOFF_NETLIST", str(EXTRACTED / "sky130_fd_sc_hd__inv_1.spice"))
    with pytest.raises(BenchError, match="reads back sky130_fd_sc_hd__a21oi_1, not sky130_fd_sc_hd__inv_1"):
        bench.run()


def test_bench_without_the_library_fails(signoff_run):
    Path("build/liberty/wearout_hd__tt_025C_1v80.lib").unlink()
    with pytest.raises(BenchError, match="Liberty build/liberty/wearout_hd__tt_025C_1v80.lib not found"):
        bench.run()
