# -----------------------------------------------------------------------------
# test_lvf_bench.py
# LVF bench: figures, refusals and one inv_1 run
# -----------------------------------------------------------------------------
import dataclasses
import functools
import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from wearout import cli, inject, kit, lvf
from wearout.bench import lvf as bench
from wearout.bench.common import BenchError
from wearout.bench.lvf import (HAND_ETA, between_classes, fresh_figures, mean_ratio, smallest_sigma,
                               written_classes, written_ratio, written_sigmas)
from wearout.calibrate import Calibration, Geometry
from wearout.card import eta, load_card
from wearout.liberty import TABLE_KINDS, LibertyError, read_cell as read_shipped_cell, read_header, read_library
from wearout.library import group_sigma, slowest
from wearout.logic import SideState, when
from wearout.lvf import (SIGMA_KINDS, ArcRecord, Case, Device, LvfError, MidpointRun, Record, Settings, case_values,
                         lvf_deck, midpoints)
from wearout.netlist import read_cell
from wearout.nldm import Arc, Grid, arc_deck, arc_tables, group_states
from wearout.pool import Pool
from wearout.spice import SpiceError, cache_key
from wearout.writer import WrittenCell, WrittenGroup, liberty_text

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
LVF_LIBERTY = CASES / "lvf_bench_largest.lib"
NO_LVF_LIBERTY = CASES / "aged_arc_inv_1.lib"
INVERTER = ROOT / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__inv_1.spice"
CARD = ROOT / "models" / "ageing" / "sky130_default.toml"
INV_1 = "sky130_fd_sc_hd__inv_1"
MUX2I_1 = "sky130_fd_sc_hd__mux2i_1"
SAMPLES = 50


# -- Hand-made run records -----------------------------------------------------

def unit_draws(count=SAMPLES):
    """count values of mean 0 and sample sigma (ddof 1) 1."""
    values = np.random.default_rng(7).normal(size=count)
    values -= values.mean()
    return values / values.std(ddof=1)


UNIT = unit_draws()


def levels_of(condition):
    if condition is None:
        return ()
    return tuple((literal.lstrip("!"), 0 if literal.startswith("!") else 1) for literal in condition.split("&"))


# One device moves every sample; its draws have a sample sigma of exactly 10 mV
DEVICE = Device("X0", "nfet", 0.65, 0.15, 0.02, 0.03, 2.9e-4)
DRAW_SIGMA = 0.01
STEP = Settings().step


def arc_record(group, shifts=None, bends=None):
    """Run record of one state whose samples have the group's NLDM entry as mean and its ocv entry as sigma.

    The samples move with DEVICE alone, at the slope that gives that sigma. At a midpoint its slope is the
    mean of the neighbours' slopes, times bends[(kind, neighbours)] where given. shifts maps (kind, i, j) to
    an amount added to every sample of that entry, which moves its mean alone."""
    kinds = [kind for kind in TABLE_KINDS if SIGMA_KINDS[kind] in group.tables]
    grid = group.tables[SIGMA_KINDS[kinds[0]]]
    samples, nominal, slopes = {}, {}, {}
    for kind in kinds:
        mean = np.array([[group.tables[kind].at(slew, load) for load in grid.index_2] for slew in grid.index_1])
        samples[kind] = mean[None] + UNIT[:, None, None] * group.tables[SIGMA_KINDS[kind]].values[None]
        nominal[kind] = mean
        slopes[kind] = group.tables[SIGMA_KINDS[kind]].values / DRAW_SIGMA
    for (kind, i, j), amount in (shifts or {}).items():
        samples[kind][:, i, j] += amount
    runs = []
    for point in midpoints(grid.index_1, grid.index_2):
        centre = {kind: float(np.mean([nominal[kind][place] for place in point.neighbours])) for kind in kinds}
        slope = {kind: float(np.mean([slopes[kind][place] for place in point.neighbours]))
                 * (bends or {}).get((kind, point.neighbours), 1.0) for kind in kinds}
        runs.append(MidpointRun(point, ("X0",), centre,
                                {"X0": {kind: centre[kind] + slope[kind] * STEP for kind in kinds}},
                                {"X0": {kind: centre[kind] - slope[kind] * STEP for kind in kinds}}))
    return ArcRecord(group.pin, group.related_pin, levels_of(group.when), group.timing_sense, group.when,
                     grid.index_1, grid.index_2, samples, nominal,
                     {kind: {"X0": nominal[kind] + slopes[kind] * STEP} for kind in kinds},
                     {kind: {"X0": nominal[kind] - slopes[kind] * STEP} for kind in kinds}, tuple(runs))


def make_record(arcs, cell=INV_1, time_scale=1e-9, devices=(DEVICE,)):
    draws = DEVICE.mean + DRAW_SIGMA * UNIT[:, None] if devices else np.zeros((SAMPLES, 0))
    return Record(Path("hand.json"), cell, kit.AGED.name, "hand", time_scale, Settings(samples=SAMPLES), devices,
                  draws, tuple(arcs), {})


def states_of(cell):
    """The groups that stand for one state each: the conditioned ones, or the one default group."""
    return [group for group in cell.groups if group.when is not None] or list(cell.groups)


def record_of(cell, shifts=None, order=1, bends=None):
    """Record of the cell's states in file order, or reversed with order -1; shifts and bends by group when."""
    shifts, bends = shifts or {}, bends or {}
    arcs = [arc_record(group, shifts.get(group.when), bends.get(group.when)) for group in states_of(cell)]
    return make_record(arcs[::order], cell.name)


# -- Hand-written Liberty ------------------------------------------------------

def library():
    return read_library(LVF_LIBERTY)


def cell_of(name):
    return library().cell(name)


def edited(cell, condition, kind, **changes):
    """The cell with one table of its group of the given when changed; values=None drops the table."""
    groups = []
    for group in cell.groups:
        if group.when == condition:
            tables = dict(group.tables)
            if changes.get("values", 0) is None:
                del tables[kind]
            else:
                tables[kind] = dataclasses.replace(tables[kind], **changes)
            group = dataclasses.replace(group, tables=tables)
        groups.append(group)
    return dataclasses.replace(cell, groups=tuple(groups))


def with_entry(cell, condition, kind, i, j, value):
    values = np.array(next(group for group in cell.groups if group.when == condition).tables[kind].values)
    values[i, j] = value
    return edited(cell, condition, kind, values=values)


def reordered(cell, order):
    return dataclasses.replace(cell, groups=cell.groups[::order])


# -- Written classes -----------------------------------------------------------

def test_all_four_kinds_written():
    assert written_classes(cell_of(INV_1)) == list(TABLE_KINDS)


def test_kind_missing_everywhere_is_left_out():
    cell = edited(cell_of(INV_1), None, "ocv_sigma_rise_transition", values=None)
    assert written_classes(cell) == ["cell_rise", "cell_fall", "fall_transition"]

    # mux2i_1 carries delay tables alone
    assert written_classes(cell_of(MUX2I_1)) == ["cell_rise", "cell_fall"]


@pytest.mark.parametrize("condition", [None, "!A1&!S", "A1&!S"])
def test_kind_written_in_some_groups_refused(condition):
    cell = edited(cell_of(MUX2I_1), condition, "ocv_sigma_cell_fall", values=None)
    with pytest.raises(BenchError, match="ocv_sigma_cell_fall is written in 2 of 3 timing groups"):
        written_classes(cell)


def test_cell_without_timing_groups_refused():
    empty = dataclasses.replace(cell_of(INV_1), groups=())
    with pytest.raises(BenchError, match="has no timing group"):
        written_classes(empty)


# -- Written against run -------------------------------------------------------

@pytest.mark.parametrize("name", [INV_1, MUX2I_1])
@pytest.mark.parametrize("order", [1, -1])
def test_hand_written_tables_read_back(name, order):
    cell = reordered(cell_of(name), order)
    assert written_ratio(cell, record_of(cell_of(name), order=order), written_classes(cell)) < 1e-6


@pytest.mark.parametrize("factor, ratio", [
    (1.00101, 1.01),        # just past 0.1% of the sigma
    (0.99899, 1.01),
    (1.00099, 0.99),        # just inside
    (0.99901, 0.99),
])
def test_entry_just_past_and_inside(factor, ratio):
    cell = cell_of(INV_1)
    changed = with_entry(cell, None, "ocv_sigma_cell_rise", 1, 1, 0.0046 * factor)
    assert written_ratio(changed, record_of(cell), TABLE_KINDS) == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_written_entry_in_either_order(first, second):
    cell = cell_of(INV_1)
    changed = with_entry(cell, None, "ocv_sigma_cell_fall", 0, 0, 0.0004 * (1 + first * 1e-3))
    changed = with_entry(changed, None, "ocv_sigma_fall_transition", 1, 1, 0.004 * (1 - second * 1e-3))
    assert written_ratio(changed, record_of(cell), TABLE_KINDS) == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("kind, i, j, other, ratio", [
    # A1&!S has the larger sigma, that of !A1&!S is written: 0.3e-3 / 1.3e-6
    ("ocv_sigma_cell_rise", 0, 0, 0.001, 0.3e-3 / 1.3e-6),
    # !A1&!S has it, that of A1&!S is written: 0.2e-3 / 4e-6
    ("ocv_sigma_cell_rise", 0, 1, 0.0038, 0.2e-3 / 4e-6),
    ("ocv_sigma_cell_fall", 0, 0, 0.0005, 0.3e-3 / 0.8e-6),
    ("ocv_sigma_cell_fall", 0, 1, 0.003, 0.2e-3 / 3.2e-6),
])
def test_default_group_sigma_of_the_smaller_state_fails(order, kind, i, j, other, ratio):
    cell = cell_of(MUX2I_1)
    changed = reordered(with_entry(cell, None, kind, i, j, other), order)
    assert written_ratio(changed, record_of(cell, order=order), ["cell_rise", "cell_fall"]) == \
        pytest.approx(ratio, rel=1e-6)


def test_default_sigma_apart_from_the_nldm_entry():
    # a default NLDM entry of no state leaves the sigma check alone
    cell = with_entry(cell_of(MUX2I_1), None, "cell_rise", 0, 0, 0.07)
    assert written_ratio(cell, record_of(cell_of(MUX2I_1)), ["cell_rise"]) < 1e-6

    # a default sigma between its states' misses the larger, 1.3 ps, by 0.15 ps: 0.15e-3 / 1.3e-6
    cell = with_entry(cell_of(MUX2I_1), None, "ocv_sigma_cell_rise", 0, 0, 0.00115)
    assert written_ratio(cell, record_of(cell_of(MUX2I_1)), ["cell_rise"]) == pytest.approx(0.15e-3 / 1.3e-6,
                                                                                            rel=1e-6)


def test_sigma_written_squared():
    cell = cell_of(INV_1)
    squared = edited(cell, None, "ocv_sigma_cell_rise",
                     values=np.square(cell.groups[0].tables["ocv_sigma_cell_rise"].values))

    # 0.5 ps, 5e-4 ns, written as 2.5e-7: (5e-4 - 2.5e-7) / (0.1% of 5e-4) = 4.9975e-4 / 5e-7 = 999.5
    assert written_ratio(squared, record_of(cell), TABLE_KINDS) == pytest.approx(999.5, rel=1e-6)


def test_grid_unlike_the_run_refused():
    cell = edited(cell_of(INV_1), None, "ocv_sigma_cell_fall", index_1=(0.01, 0.122474))
    with pytest.raises(BenchError, match=r"ocv_sigma_cell_fall: written on \(0.01, 0.122474\)"):
        written_ratio(cell, record_of(cell_of(INV_1)), TABLE_KINDS)


def test_state_missing_from_the_record_refused():
    cell = cell_of(MUX2I_1)
    record = record_of(cell)
    record = dataclasses.replace(record, arcs=record.arcs[:1])
    with pytest.raises(BenchError, match=r"no arc of A0->Y \(negative_unate\) when A1&!S"):
        written_ratio(cell, record, ["cell_rise", "cell_fall"])
    with pytest.raises(BenchError, match=r"no arc of A0->Y \(negative_unate\) when A1&!S"):
        between_classes(cell, record, ["cell_rise", "cell_fall"])


def test_written_by_the_product_reads_back(tmp_path):
    """mux2i_1's A0->Y sigma through the library's merge, the writer and the reader, with random tables."""
    rng = np.random.default_rng(3)
    shipped = read_shipped_cell(MUX2I_1)
    group = next(group for group in shipped.timing if group.related_pin == "A0")
    states = group_states(shipped, group)
    nldm = Grid((0.01, 0.122474, 1.5), (0.0005, 0.0058598, 0.0686745))
    points = Grid((0.01, 1.5), (0.0005, 0.0686745))
    tables = [{kind: rng.uniform(0.02, 0.5, (3, 3)) for kind in TABLE_KINDS} for _ in states]
    record = make_record([ArcRecord("Y", "A0", state.levels, state.sense, when(state), points.slews, points.loads,
                                    {kind: rng.normal(0.2, 3e-3, (SAMPLES, 2, 2)) for kind in TABLE_KINDS},
                                    {kind: table[kind][::2, ::2] for kind in TABLE_KINDS}, {}, {})
                          for state, table in zip(states, tables)], MUX2I_1, devices=())

    # both states give entries of the default group
    chosen = {int(np.argmax([arc.samples[kind].std(axis=0, ddof=1)[i, j] for arc in record.arcs]))
              for kind in TABLE_KINDS for i in (0, 1) for j in (0, 1)}
    assert chosen == {0, 1}

    def written(square):
        def group_of(condition, chosen_states, chosen_tables, nldm_tables):
            sigma = group_sigma(group, chosen_states, record, TABLE_KINDS, nldm)
            if square:
                sigma = {kind: (index_1, index_2, np.square(values)) for kind, (index_1, index_2, values)
                         in sigma.items()}
            return WrittenGroup("Y", "A0", group.timing_sense, group.timing_type, condition, nldm.slews,
                                nldm.loads, nldm_tables, sigma)

        groups = [group_of(None, states, tables, {kind: slowest([table[kind] for table in tables])
                                                  for kind in TABLE_KINDS})]
        groups += [group_of(when(state), [state], [table], dict(table)) for state, table in zip(states, tables)]
        cell = WrittenCell(shipped, {pin: (0.0023, 0.0024) for pin in shipped.inputs}, tuple(groups))
        path = tmp_path / f"square_{square}.lib"
        path.write_text(liberty_text(read_header(), kit.AGED, "wearout_test", [cell], "LVF bench test"))
        return read_library(path, cells=[MUX2I_1]).cell(MUX2I_1)

    # ten written digits leave at most 5e-10 of a sigma, 5e-7 of the bound
    assert written_ratio(written(False), record, TABLE_KINDS) < 1e-6

    # the planted sigma_as_variance fault: a sigma near 3 ps misses by about (1 - 0.003) / 0.001
    assert written_ratio(written(True), record, TABLE_KINDS) > 900


# -- Between the points --------------------------------------------------------

# Neighbours of the midpoints of a 2 by 2 grid
LOW_LOAD = ((0, 0), (1, 0))
HIGH_LOAD = ((0, 1), (1, 1))
LOW_SLEW = ((0, 0), (0, 1))
HIGH_SLEW = ((1, 0), (1, 1))
CENTRE = ((0, 0), (1, 0), (0, 1), (1, 1))
INVERTER_BENDS = {
    ("cell_rise", CENTRE): 1.2,
    ("cell_fall", LOW_LOAD): 1.1, ("cell_fall", HIGH_LOAD): 1.2, ("cell_fall", LOW_SLEW): 1.3,
    ("fall_transition", HIGH_SLEW): 0.9,
}


def test_written_sigmas_of_every_group():
    cell = cell_of(MUX2I_1)
    record = record_of(cell)
    tables = written_sigmas(cell, record, "cell_fall")
    assert [table.label for table in tables] == ["A0->Y (negative_unate)", "A0->Y (negative_unate) when !A1&!S",
                                                 "A0->Y (negative_unate) when A1&!S"]
    assert tables[0].arcs == record.arcs
    assert [arc.when for table in tables[1:] for arc in table.arcs] == ["!A1&!S", "A1&!S"]
    np.testing.assert_array_equal(tables[0].values, [[0.0008, 0.0032], [0.0009, 0.0034]])


def test_between_classes_of_inverter():
    cell = cell_of(INV_1)
    found = between_classes(cell, record_of(cell, bends={None: INVERTER_BENDS}), TABLE_KINDS)
    assert list(found) == list(TABLE_KINDS)
    assert [len(points) for _, _, _, points in found.values()] == [5] * 4
    place = "A->Y (negative_unate) (no side pins) slew"

    # centre (0.5 + 1.2 + 3.1 + 4.6) / 4 = 2.35 ps against 2.82 ps: 0.47 ps over the floor of 0.5 ps
    worst, where, median, _ = found["cell_rise"]
    assert worst == pytest.approx(0.94, rel=1e-9)
    assert where == f"{place} 0.755, load 0.090892"
    assert median == pytest.approx(1.0, rel=1e-12)

    # 3.3 ps against 3.96 ps at the high load, 15 % of 3.96 ps allowed; 0.13 and 0.93 elsewhere
    worst, where, median, _ = found["cell_fall"]
    assert worst == pytest.approx(0.66 / 0.594, rel=1e-9)
    assert where == f"{place} 0.755, load 0.181284"
    assert median == pytest.approx(1 / 1.1, rel=1e-12)

    assert found["rise_transition"][0] < 1e-9
    assert found["rise_transition"][2] == pytest.approx(1.0, rel=1e-12)

    # 2.3 ps against 2.07 ps at slew 1.5
    worst, where, median, _ = found["fall_transition"]
    assert worst == pytest.approx(0.46, rel=1e-9)
    assert where == f"{place} 1.5, load 0.090892"
    assert median == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_between_classes_of_two_states(order):
    # the default tables hold the larger state's sigma at each entry, so their midpoints lie above the larger
    # state's own where the states cross inside an interval; the conditioned tables meet their states
    cell = cell_of(MUX2I_1)
    found = between_classes(reordered(cell, order), record_of(cell, order=order), ["cell_rise", "cell_fall"])
    middle = f"{(0.0005 + 0.0686745) / 2:g}"

    # rise at slew 0.01: A1&!S gives (1.3 + 3.8) / 2 = 2.55 ps, the default (1.3 + 4) / 2 = 2.65 ps
    worst, where, median, points = found["cell_rise"]
    assert len(points) == 15
    assert worst == pytest.approx(0.2, rel=1e-9)
    assert where == f"A0->Y (negative_unate) (A1=1 S=0) slew 0.01, load {middle}"
    assert median == pytest.approx(1.0, rel=1e-12)

    # fall at slew 0.01: !A1&!S gives (0.8 + 3) / 2 = 1.9 ps, the default (0.8 + 3.2) / 2 = 2 ps
    worst, where, median, points = found["cell_fall"]
    assert worst == pytest.approx(0.2, rel=1e-9)
    assert where == f"A0->Y (negative_unate) (A1=0 S=0) slew 0.01, load {middle}"
    assert all(point.ratio_to_bound(5e-4) < 1e-9 for point in points if " when " in point.label)


def test_between_classes_need_the_midpoint_runs():
    cell = cell_of(INV_1)
    record = record_of(cell)
    record = dataclasses.replace(record, arcs=tuple(dataclasses.replace(arc, between=()) for arc in record.arcs))
    with pytest.raises(LvfError, match="A->Y at no side pins: 0 midpoint runs at slew 0.755, load 0.0005"):
        between_classes(cell, record, TABLE_KINDS)


# -- Mean against NLDM ---------------------------------------------------------

def test_mean_on_the_entries():
    assert mean_ratio(library(), cell_of(INV_1), record_of(cell_of(INV_1)), TABLE_KINDS) < 1e-9


@pytest.mark.parametrize("kind, i, j, shift, ratio", [
    # 2.1798 ns: 2% is 43.6 ps, above the floor of 1 ps
    ("cell_rise", 1, 1, 0.0201 * 2.1798, 1.005),
    ("cell_rise", 1, 1, -0.0199 * 2.1798, 0.995),
    # 26.6 ps: 2% is 0.53 ps, so 1 ps decides
    ("cell_rise", 0, 0, 0.00101, 1.01),
    ("cell_rise", 0, 0, -0.00099, 0.99),
    # -16.8 ps, a negative delay of a slow input edge
    ("cell_fall", 1, 0, -0.00101, 1.01),
    ("cell_fall", 1, 0, 0.00099, 0.99),
])
def test_mean_just_past_and_inside(kind, i, j, shift, ratio):
    cell = cell_of(INV_1)
    record = record_of(cell, {None: {(kind, i, j): shift}})
    assert mean_ratio(library(), cell, record, TABLE_KINDS) == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_mean_in_either_order(order, first, second):
    # each state against its own conditioned entry, 30 and 28 ps, whose 2% lie under the floor of 1 ps
    cell = cell_of(MUX2I_1)
    shifts = {"!A1&!S": {("cell_fall", 1, 0): first * 1e-3}, "A1&!S": {("cell_fall", 1, 0): -second * 1e-3}}
    record = record_of(cell, shifts, order)
    assert mean_ratio(library(), reordered(cell, order), record, ["cell_rise", "cell_fall"]) == \
        pytest.approx(1.5, rel=1e-6)


# -- Smallest sigma ------------------------------------------------------------

def test_smallest_sigma_of_inverter():
    assert smallest_sigma(cell_of(INV_1), TABLE_KINDS) == 0.0002


@pytest.mark.parametrize("kinds", [["cell_rise", "cell_fall"], ["cell_fall", "cell_rise"]])
@pytest.mark.parametrize("first, last", [(1e-4, 1.5e-4), (1.5e-4, 1e-4)])
def test_smallest_sigma_in_either_order(kinds, first, last):
    cell = with_entry(cell_of(MUX2I_1), None, "ocv_sigma_cell_rise", 1, 0, first)
    cell = with_entry(cell, "A1&!S", "ocv_sigma_cell_fall", 0, 1, last)
    assert smallest_sigma(cell, kinds) == 1e-4


@pytest.mark.parametrize("value", [0.0, -1e-4])
def test_sigma_not_above_zero_refused(value):
    cell = with_entry(cell_of(MUX2I_1), "!A1&!S", "ocv_sigma_cell_fall", 1, 1, value)
    with pytest.raises(BenchError, match="no noise floor can lie below a tenth of it"):
        smallest_sigma(cell, ["cell_rise", "cell_fall"])


# -- Hand eta ------------------------------------------------------------------

def test_hand_eta():
    # 3.4 mV x 4.23 / 1.2 x 2.43e-15 / (1 um x 0.15 um) = 3.4 mV x 3.525 x 0.0162 = 0.19416 mV
    assert HAND_ETA[("pfet", 1.0, 0.15)] == pytest.approx(0.194e-3, rel=3e-3)

    # 3.4 mV x 4.148 / 1.2 x 2.43e-15 / (0.65 um x 0.15 um) = 3.4 mV x 3.4567 x 0.024923 = 0.29291 mV
    assert HAND_ETA[("nfet", 0.65, 0.15)] == pytest.approx(0.293e-3, rel=3e-3)

    # the card module's own eta
    card = load_card(CARD)
    for (device_type, w, l), value in HAND_ETA.items():
        assert value == pytest.approx(eta(card, device_type, w, l), rel=1e-9)


# -- Bench runs ----------------------------------------------------------------

def place_liberty(project, source, corner):
    path = project / "build" / "liberty" / f"wearout_hd__{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, path)


def place_record(project, cell=INV_1, corner=kit.AGED.name, time_unit=1e-9):
    """A record that read_record accepts, at the place of inv_1's record; its numbers are made up."""
    table = [[0.1, 0.2], [0.3, 0.4]]
    tables = {"samples": [table] * SAMPLES, "nominal": table, "plus": {"X0": table, "X1": table},
              "minus": {"X0": table, "X1": table}}
    devices = [{"name": "X0", "type": "nfet", "w": 0.65, "l": 0.15, "mean": 0.01, "loss": 0.02, "eta": 2.9e-4},
               {"name": "X1", "type": "pfet", "w": 1.0, "l": 0.15, "mean": 0.025, "loss": 0.03, "eta": 1.9e-4}]
    record = {"format": lvf.RECORD_FORMAT, "cell": cell, "corner": corner, "run": "hand", "time_unit_s": time_unit,
              "settings": dataclasses.asdict(Settings(samples=SAMPLES)), "devices": devices,
              "draws": [[0.01, 0.025]] * SAMPLES,
              "cost": {"sessions": 1, "cases": 3, "cached": 0, "transients": 2, "cpu_seconds": 1.0, "built_cpu_seconds": 1.0,
                       "unrecorded": 0, "run_wall_seconds": 1.0, "run_workers": 1, "run_cpu_seconds": 1.0},
              "arcs": [{"output": "Y", "related": "A", "levels": [], "sense": "negative_unate", "when": None,
                        "index_1": [0.01, 1.5], "index_2": [0.0005, 0.181284],
                        "tables": {kind: tables for kind in TABLE_KINDS}, "between": []}]}
    path = lvf.record_path(project / "build" / "liberty", kit.AGED.name, INV_1)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


@pytest.fixture
def project(monkeypatch, tmp_path):
    """The bench on inv_1 at the aged corner, run from a folder of its own."""
    folder = tmp_path / "project"
    folder.mkdir()
    values = {"SIGNOFF_CORNER": kit.AGED.name, "SIGNOFF_NETLIST": str(INVERTER),
              "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_VDD": "1.8",
              "SIGNOFF_DIR": str(tmp_path / "bench")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(folder)
    return folder


def test_record_read_by_the_bench(project):
    place_record(project)
    record = lvf.read_record(lvf.record_path(bench.LIBERTY_DIR, kit.AGED.name, INV_1))
    assert (record.cell, record.corner, len(record.arcs)) == (INV_1, kit.AGED.name, 1)


@pytest.mark.parametrize("cell, corner, time_unit, message", [
    (MUX2I_1, kit.AGED.name, 1e-9, f"holds {MUX2I_1} at tt_025C_1v80_10y, not {INV_1} at tt_025C_1v80_10y"),
    (INV_1, kit.FRESH.name, 1e-9, f"holds {INV_1} at tt_025C_1v80, not {INV_1} at tt_025C_1v80_10y"),
    (INV_1, kit.AGED.name, 1e-12, "counts time in 1e-12 s, the Liberty in 1e-09 s"),
])
def test_record_of_another_run_refused(project, cell, corner, time_unit, message):
    place_liberty(project, LVF_LIBERTY, kit.AGED)
    place_record(project, cell, corner, time_unit)
    with pytest.raises(BenchError, match=message):
        bench.run()
    with pytest.raises(BenchError, match=message):
        bench.aged_figures(INV_1, kit.AGED, INVERTER, project / "bench")


def test_missing_record_refused(project):
    place_liberty(project, LVF_LIBERTY, kit.AGED)
    with pytest.raises(BenchError, match="not found; run wearout library with --lvf first"):
        bench.run()


def test_garbled_record_refused(project):
    place_liberty(project, LVF_LIBERTY, kit.AGED)
    place_record(project).write_text('{"format": 1, "cell": ')
    with pytest.raises(BenchError, match="cannot be read"):
        bench.run()


def test_aged_liberty_without_lvf_refused(project):
    place_liberty(project, NO_LVF_LIBERTY, kit.AGED)
    place_record(project)
    with pytest.raises(BenchError, match=f"{INV_1} carries no ocv_sigma table at the aged corner"):
        bench.run()


def test_missing_aged_liberty_refused(project):
    place_record(project)
    with pytest.raises(BenchError, match="wearout_hd__tt_025C_1v80_10y.lib not found"):
        bench.run()


def test_refusal_exits_non_zero(project, capsys):
    assert cli.main(["bench", "lvf"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "not found; run wearout library with --lvf first" in err


# -- Fresh corner --------------------------------------------------------------

@pytest.mark.parametrize("source, name, count", [
    (NO_LVF_LIBERTY, INV_1, 0),
    (LVF_LIBERTY, INV_1, 4),
    (LVF_LIBERTY, MUX2I_1, 6),
])
def test_fresh_tables_counted(project, source, name, count):
    place_liberty(project, source, kit.FRESH)
    assert fresh_figures(name, kit.FRESH) == {"lvf_fresh_tables": count}


def test_fresh_corner_run(project, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", kit.FRESH.name)
    place_liberty(project, LVF_LIBERTY, kit.FRESH)
    assert bench.run() == ({"lvf_fresh_tables": 4}, [])


def test_missing_fresh_liberty_refused(project, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", kit.FRESH.name)
    with pytest.raises(LibertyError, match="not found"):
        fresh_figures(INV_1, kit.FRESH)
    with pytest.raises(BenchError, match="wearout_hd__tt_025C_1v80.lib not found"):
        bench.run()


# -- inv_1 in ngspice ----------------------------------------------------------

# With the identity as calibration matrix, the knobs equal the requests
NOMINAL = {"X0": (0.010, 0.02), "X1": (0.025, 0.03)}
IDENTITY = ((1.0, 0.0), (0.0, 1.0))
GEOMETRIES = (Geometry("nfet", 0.65, 0.15), Geometry("pfet", 1.0, 0.15))

# The nfet range reaches the 1.5 V of the case whose output never falls
RANGES = {"nfet": (1.6, 0.1), "pfet": (0.1, 0.1)}


@pytest.fixture(scope="module")
def aged_inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("aged_inverter")
    models = inject.write_device_models(out=folder / "ageing_devices.spice")
    aged = inject.write_aged_netlist(read_cell(INVERTER), NOMINAL, folder / "inv_1.aged.sp",
                                     "aged by hand for the LVF bench tests", requests=NOMINAL)
    parametrised = folder / "inv_1.param.sp"
    inject.parametrised_cell(read_cell(aged), parametrised)
    _, devices = lvf.aged_devices(aged, load_card(CARD))

    # a plane whose fitted steps reach every knob of the cases, the dead nfet's 1.5 V included
    calibrations = {geometry: Calibration(geometry, (1.2, 0.2), IDENTITY) for geometry in GEOMETRIES}
    arc = Arc(INV_1, "Y", "A", SideState((), "negative_unate"), Grid((0.1,), (0.005,)))
    return SimpleNamespace(models=models, aged=aged, parametrised=parametrised, devices=devices,
                           calibrations=calibrations, arc=arc, header=read_header())


@pytest.fixture
def aged_models(monkeypatch, aged_inverter):
    monkeypatch.setattr(kit, "header", functools.partial(kit.header, aged_devices=aged_inverter.models))
    return aged_inverter


def inverter_deck(inverter, cases, name):
    return lvf_deck(inverter.arc, inverter.header, kit.AGED, inverter.parametrised, inverter.devices, cases,
                    inverter.calibrations, RANGES, name)


def test_cases_in_one_session(tmp_path, aged_models):
    inverter = aged_models
    assert [device.name for device in inverter.devices] == ["X0", "X1"]
    cases = [Case("nominal", (0.010, 0.025)), Case("pfet_up", (0.010, 0.030)), Case("again", (0.010, 0.025))]
    deck = inverter_deck(inverter, cases, "three cases")
    pool = Pool(tmp_path / "pool", workers=2, cache=True)
    ours, plain = pool.run([deck, arc_deck(inverter.arc, inverter.header, kit.AGED, inverter.aged)])
    values = {case.label: case_values(inverter.arc, inverter.header, kit.AGED, ours, case.label)[(0, 0)]
              for case in cases}

    # alterparam and reset leave nothing behind
    assert values["again"] == values["nominal"]

    # a weaker pfet slows the rising output, and the falling one hardly
    rise = values["pfet_up"]["cell_rise"] - values["nominal"]["cell_rise"]
    fall = values["pfet_up"]["cell_fall"] - values["nominal"]["cell_fall"]
    assert rise > 0
    assert abs(fall) < 0.1 * rise

    # the plain measures of the same netlist with its knobs written in, printed to seven digits
    tables = arc_tables(inverter.arc, inverter.header, kit.AGED, plain)
    for kind in TABLE_KINDS:
        assert values["nominal"][kind] == pytest.approx(tables[kind][0, 0], abs=0.01e-3)
    assert (tmp_path / "pool" / "cache" / f"{cache_key(deck)}.npz").is_file()


def test_failed_case_named_and_not_cached(tmp_path, aged_models):
    # 1.5 V on the nfet keeps it off, so the output never falls
    cases = [Case("nominal", (0.010, 0.025)), Case("dead_nfet", (1.5, 0.025))]
    deck = inverter_deck(aged_models, cases, "dead nfet")
    with pytest.raises(SpiceError) as failed:
        Pool(tmp_path / "pool", workers=1, cache=True).run_one(deck)
    message = str(failed.value)
    assert "dead_nfet_x_0_0_rise_out_c" in message
    assert "nominal_x" not in message
    assert list((tmp_path / "pool" / "cache").iterdir()) == []
