# -----------------------------------------------------------------------------
# test_library.py
# Slowest states, written cells and committed grids
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from wearout import kit
from wearout.liberty import Cell, CellPin, LibertyError, Table, TimingGroup, read_header
from wearout.logic import when
from wearout.library import CellRun, LvfOutcome, committed_grids, shipped_grids, slowest, written_cell
from wearout.lvf import ArcRecord, ClassResult, Device, Record, Settings
from wearout.nldm import EDGE_KINDS, Grid, cell_arcs
from wearout.spice import Result

HEADER = Path(__file__).resolve().parent / "cases" / "liberty" / "header_20_80.lib"
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEWS = (0.05, 0.2)
LOADS = (0.001, 0.01, 0.05)

# Two states' tables in ns that cross over: each wins in three entries
FIRST = np.array([[0.031, 0.072, 0.153],
                  [0.044, 0.065, 0.186]])
SECOND = np.array([[0.036, 0.068, 0.159],
                   [0.041, 0.077, 0.172]])
LARGER = np.array([[0.036, 0.072, 0.159],
                   [0.044, 0.077, 0.186]])


@pytest.fixture(scope="module")
def header():
    return read_header(HEADER)


def timing_group(pin, related, sense, slews=SLEWS, loads=LOADS):
    return TimingGroup(pin, related, sense, "combinational", None,
                       {kind: Table("del_1_2_3", slews, loads) for kind in KINDS})


def multiplexer():
    return Cell("nokit_mux2_1", 11.2608, {}, (), (
        CellPin("A0", "input",  None,               {}),
        CellPin("A1", "input",  None,               {}),
        CellPin("S",  "input",  None,               {}),
        CellPin("X",  "output", "(A0&!S) | (A1&S)", {}),
    ), (timing_group("X", "A0", "positive_unate"),))


def nand(slews=SLEWS, loads=LOADS):
    return Cell("nokit_nand2_1", 3.7536, {}, (), (
        CellPin("A", "input",  None,      {}),
        CellPin("B", "input",  None,      {}),
        CellPin("Y", "output", "!(A&B)",  {}),
    ), (timing_group("Y", "A", "negative_unate", slews, loads),
        timing_group("Y", "B", "negative_unate", slews, loads)))


# -- Slowest state -------------------------------------------------------------

def test_slowest_entry_by_entry():
    assert (FIRST > SECOND).any() and (SECOND > FIRST).any()
    np.testing.assert_array_equal(slowest([FIRST, SECOND]), LARGER)
    np.testing.assert_array_equal(slowest([SECOND, FIRST]), LARGER)
    np.testing.assert_array_equal(slowest([FIRST]), FIRST)


# -- Written cells -------------------------------------------------------------

def state_tables(scale):
    """Library tables of one state, every kind offset so that no two kinds share a value."""
    return {kind: scale + 0.001 * number for number, kind in enumerate(KINDS)}


def fake_result(arc, header, tables, capacitance=None):
    """Measures of one arc's deck in seconds, as ngspice would print them."""
    measures = {}
    for i, j in arc.grid.points():
        for edge in ("rise", "fall"):
            delay_kind, slew_kind = EDGE_KINDS[(arc.state.sense, edge)]
            measures[f"{delay_kind}_{i}_{j}"] = tables[delay_kind][i, j] * 1e-9
            measures[f"{slew_kind}_{i}_{j}"] = tables[slew_kind][i, j] * header.slew_derate * 1e-9
    if capacitance is not None:
        measures["charge_rise"] = -capacitance * 1e-12 * kit.FRESH.vdd
        measures["charge_fall"] = capacitance * 1e-12 * kit.FRESH.vdd
    return Result(measures=measures)


def test_two_states_give_default_and_conditioned_groups(header):
    cell = multiplexer()
    arcs = cell_arcs(cell, {("X", "A0"): Grid(SLEWS, LOADS)})
    assert [arc.state.levels for arc in arcs] == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]

    by_state = [state_tables(FIRST), state_tables(SECOND)]
    results = [fake_result(arc, header, tables, 0.0021 if index == 0 else None)
               for index, (arc, tables) in enumerate(zip(arcs, by_state))]
    run = CellRun(cell, kit.FRESH, arcs, [None, None], {"A0": 0})
    written = written_cell(run, header, results)

    assert written.capacitance["A0"] == pytest.approx((0.0021, 0.0021), rel=1e-12)
    assert [group.when for group in written.groups] == [None, "!A1&!S", "A1&!S"]
    default, low, high = written.groups
    for group in written.groups:
        assert (group.pin, group.related_pin, group.timing_sense) == ("X", "A0", "positive_unate")
        assert (group.index_1, group.index_2) == (SLEWS, LOADS)
    for kind in KINDS:
        np.testing.assert_allclose(default.tables[kind], state_tables(LARGER)[kind], rtol=1e-12)
        np.testing.assert_allclose(low.tables[kind], by_state[0][kind], rtol=1e-12)
        np.testing.assert_allclose(high.tables[kind], by_state[1][kind], rtol=1e-12)


def test_one_state_gives_default_group_only(header):
    cell = nand()
    arcs = cell_arcs(cell, {("Y", "A"): Grid(SLEWS, LOADS), ("Y", "B"): Grid(SLEWS, LOADS)})
    assert [(arc.related, arc.state.levels) for arc in arcs] == [("A", (("B", 1),)), ("B", (("A", 1),))]

    results = [fake_result(arcs[0], header, state_tables(FIRST), 0.0017),
               fake_result(arcs[1], header, state_tables(SECOND), 0.0019)]
    run = CellRun(cell, kit.FRESH, arcs, [None, None], {"A": 0, "B": 1})
    written = written_cell(run, header, results)

    assert [(group.related_pin, group.when) for group in written.groups] == [("A", None), ("B", None)]
    for group, expected in zip(written.groups, (FIRST, SECOND)):
        for kind in KINDS:
            np.testing.assert_allclose(group.tables[kind], state_tables(expected)[kind], rtol=1e-12)
    assert written.capacitance["B"] == pytest.approx((0.0019, 0.0019), rel=1e-12)


# -- LVF of written cells ------------------------------------------------------

# LVF grid: both slews, the first and last load (NLDM columns 0 and 2)
LVF_LOADS = (0.001, 0.05)

# Delays of the first state are FIRST and its transitions SECOND, the other way
# round in the second state, so that delays and transitions pick their sigma
# from different states. At the LVF points SECOND is the larger in row 0 and
# FIRST in row 1.
LVF_STATES = [
    {"cell_rise": FIRST, "cell_fall": FIRST + 0.001, "rise_transition": SECOND + 0.002,
     "fall_transition": SECOND + 0.003},
    {"cell_rise": SECOND, "cell_fall": SECOND + 0.001, "rise_transition": FIRST + 0.002,
     "fall_transition": FIRST + 0.003},
]

# Monte Carlo sigma in ns of each state on the LVF grid. Each state has the
# larger sigma at two entries, so that the default group's largest sigma
# takes entries from both, in either order of the states.
STATE_SIGMA = [
    {"cell_rise":       [[0.00111, 0.00212], [0.00213, 0.00114]],
     "cell_fall":       [[0.00221, 0.00122], [0.00123, 0.00224]],
     "rise_transition": [[0.00131, 0.00232], [0.00133, 0.00234]],
     "fall_transition": [[0.00141, 0.00142], [0.00143, 0.00144]]},
    {"cell_rise":       [[0.00211, 0.00112], [0.00113, 0.00214]],
     "cell_fall":       [[0.00121, 0.00222], [0.00223, 0.00124]],
     "rise_transition": [[0.00231, 0.00132], [0.00233, 0.00134]],
     "fall_transition": [[0.00241, 0.00242], [0.00243, 0.00244]]},
]
DEFAULT_SIGMA = {
    "cell_rise":       [[0.00211, 0.00212], [0.00213, 0.00214]],
    "cell_fall":       [[0.00221, 0.00222], [0.00223, 0.00224]],
    "rise_transition": [[0.00231, 0.00232], [0.00233, 0.00234]],
}
SAMPLES = 50


def unit_draws():
    """Draws of mean 0 and sample sigma 1, so that nominal + sigma x draw has exactly that sigma."""
    values = np.random.default_rng(9).normal(size=SAMPLES)
    return (values - values.mean()) / values.std(ddof=1)


def state_record(arc, sigma):
    draws = unit_draws()[:, None, None]
    nominal = {kind: np.full((2, 2), 0.1) for kind in KINDS}
    return ArcRecord(arc.output, arc.related, arc.state.levels, arc.state.sense, when(arc.state), SLEWS, LVF_LOADS,
                     {kind: nominal[kind] + np.array(sigma[kind]) * draws for kind in KINDS}, nominal,
                     {kind: {"X0": nominal[kind] + 0.001} for kind in KINDS},
                     {kind: {"X0": nominal[kind] - 0.001} for kind in KINDS})


def class_result(kind, passed):
    return ClassResult("nokit_mux2_1", kind, 8, 0.5 if passed else 1.5, 0.5, 1.0, "", "")


def test_written_cell_with_lvf(header):
    cell = multiplexer()
    arcs = cell_arcs(cell, {("X", "A0"): Grid(SLEWS, LOADS)})
    results = [fake_result(arc, header, tables, 0.0021 if index == 0 else None)
               for index, (arc, tables) in enumerate(zip(arcs, LVF_STATES))]
    run = CellRun(cell, kit.AGED, arcs, [None, None], {"A0": 0})
    record = Record(path=Path("lvf/nokit_mux2_1.json"), cell=cell.name, corner=kit.AGED.name, run="run 1",
                    time_scale=1e-9, settings=Settings(samples=SAMPLES),
                    devices=(Device("X0", "nfet", 0.65, 0.15, 0.02, 0.03, 2.9e-4),),
                    draws=np.full((SAMPLES, 1), 0.02),
                    arcs=tuple(state_record(arc, sigma) for arc, sigma in zip(arcs, STATE_SIGMA)), cost={})
    classes = [class_result(kind, kind != "fall_transition") for kind in KINDS]
    outcome = LvfOutcome(record.path, classes, ("cell_rise", "cell_fall", "rise_transition"))
    assert outcome.left_out == [classes[3]]

    written = written_cell(run, header, results, record, outcome)
    assert written.lvf is outcome
    default, low, high = written.groups
    assert (default.when, low.when, high.when) == (None, "!A1&!S", "A1&!S")

    # the default group entry by entry the larger sigma of the two states, kind by kind
    assert sorted(default.sigma) == sorted(DEFAULT_SIGMA)
    for kind, expected in DEFAULT_SIGMA.items():
        index_1, index_2, values = default.sigma[kind]
        assert (index_1, index_2) == (SLEWS, LVF_LOADS)
        np.testing.assert_allclose(values, expected, rtol=1e-12)

    # each conditioned copy its own state's
    for group, sigma in ((low, STATE_SIGMA[0]), (high, STATE_SIGMA[1])):
        assert sorted(group.sigma) == sorted(DEFAULT_SIGMA)
        for kind in DEFAULT_SIGMA:
            np.testing.assert_allclose(group.sigma[kind][2], sigma[kind], rtol=1e-12)

    # without a record no group has sigma
    plain = written_cell(run, header, results)
    assert plain.lvf is None
    assert all(group.sigma == {} for group in plain.groups)


# -- Committed grids -----------------------------------------------------------

GRID_SLEWS = (0.01, 0.1, 1.0)
GRID_LOADS = (0.001, 0.01, 0.1)


def grid_entry(related, slews=GRID_SLEWS, loads=GRID_LOADS, pin="Y"):
    def listed(values):
        return "[" + ", ".join(repr(value) for value in values) + "]"
    return (f'[[group]]\npin = "{pin}"\nrelated_pin = "{related}"\n'
            f"index_1 = {listed(slews)}\nindex_2 = {listed(loads)}\n\n")


def test_shipped_grids_of_hand_made_cell():
    grids = shipped_grids(nand(GRID_SLEWS, GRID_LOADS))
    assert grids == {("Y", "A"): Grid(GRID_SLEWS, GRID_LOADS), ("Y", "B"): Grid(GRID_SLEWS, GRID_LOADS)}


def test_superset_grid_accepted(tmp_path):
    finer = (0.01, 0.03, 0.1, 0.3, 1.0)
    (tmp_path / "nokit_nand2_1.toml").write_text(grid_entry("A", slews=finer) + grid_entry("B"))
    grids = committed_grids(nand(GRID_SLEWS, GRID_LOADS), tmp_path)
    assert grids == {("Y", "A"): Grid(finer, GRID_LOADS), ("Y", "B"): Grid(GRID_SLEWS, GRID_LOADS)}


def test_missing_grid_file_raises(tmp_path):
    with pytest.raises(LibertyError, match="nokit_nand2_1.toml not found; run the grid study of nokit_nand2_1"):
        committed_grids(nand(GRID_SLEWS, GRID_LOADS), tmp_path)


@pytest.mark.parametrize("entries, message", [
    (grid_entry("A", slews=(0.01, 1.0)) + grid_entry("B"),
     "A->Y index_1 drops the shipped points [0.1]"),
    (grid_entry("A") + grid_entry("B", loads=(0.1, 0.01, 0.001)),
     "B->Y index_2 is not strictly rising"),
    (grid_entry("A", loads=(0.001, 0.01, 0.01, 0.1)) + grid_entry("B"),
     "A->Y index_2 is not strictly rising"),
    (grid_entry("A") + grid_entry("B") + grid_entry("C"),
     "C->Y is no timing group of nokit_nand2_1"),
    (grid_entry("A") + grid_entry("A", pin="X") + grid_entry("B"),
     "A->X is no timing group of nokit_nand2_1"),
    (grid_entry("B"),
     "has no grid for A->Y"),
])
def test_bad_grid_raises(tmp_path, entries, message):
    (tmp_path / "nokit_nand2_1.toml").write_text(entries)
    with pytest.raises(LibertyError, match=re.escape(message)):
        committed_grids(nand(GRID_SLEWS, GRID_LOADS), tmp_path)
