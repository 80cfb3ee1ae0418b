# -----------------------------------------------------------------------------
# test_lvf.py
# LVF settings, cases, decks, records and sigma
# -----------------------------------------------------------------------------
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from wearout import kit, lvf
from wearout.calibrate import Calibration, Geometry
from wearout.card import load_card
from wearout.inject import parametrised_cell, write_aged_netlist, write_fresh_netlist
from wearout.liberty import read_header
from wearout.logic import SideState
from wearout.lvf import (ArcRecord, BetweenPlan, BetweenPoint, Case, CellPlan, ClassResult, Device, LvfError, Midpoint,
                         MidpointRun, Record, Settings, Spread, WrittenSigma, add_between, aged_devices, batches,
                         between_costs, between_figures, between_points, check_knobs, class_results, collect,
                         collect_between, deck_costs, device_steps, error_ratio, grid_positions, knob_values,
                         largest_sigma, lvf_deck, lvf_grid, midpoint_rows, midpoint_run, midpoint_sigma, midpoints,
                         plan_between, plan_cell, read_record, record_tables, sample_cases, sensitivity_cases, spread,
                         stepped_devices, subset, write_record)
from wearout.netlist import read_cell
from wearout.nldm import Arc, ArcError, Grid
from wearout.spice import Deck, Result

ROOT = Path(__file__).resolve().parents[1]
HEADER = ROOT / "tests" / "cases" / "liberty" / "header_20_80.lib"
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
CARD = ROOT / "models" / "ageing" / "sky130_default.toml"
INVERTER = "sky130_fd_sc_hd__inv_1"
NOTE = "aged by wearout from tests; generated, do not edit"
SHARE = 0.15
INSIDE, PAST = 1 - 1e-6, 1 + 1e-6

# Measured (dVth, loss) = M (dvth, dmu) with M = [[0.5, 0], [0.1, 0.25]],
# so dvth = 2 dVth and dmu = 4 (loss - 0.1 dvth); the fitted steps reach the
# knobs of the whole range, 0.16 V of dvth and 0.8 of dmu
MATRIX = ((0.5, 0.0), (0.1, 0.25))
NFET = Geometry("nfet", 0.65, 0.15)
PFET = Geometry("pfet", 1.0, 0.15)
CALIBRATIONS = {geometry: Calibration(geometry, (0.16, 0.8), MATRIX) for geometry in (NFET, PFET)}
RANGES = {"nfet": (0.06, 0.2), "pfet": (0.08, 0.2)}

# inv_1 requests (dVth, loss) and their knobs (dvth, dmu) by the matrix above
REQUESTS = {"X0": (0.02, 0.03), "X1": (0.025, 0.04)}
KNOBS = {"X0": (0.04, 0.104), "X1": (0.05, 0.14)}
DEVICES = (Device("X0", "nfet", 0.65, 0.15, 0.02, 0.03, 2.9e-4),
           Device("X1", "pfet", 1.0, 0.15, 0.025, 0.04, 1.9e-4))


@pytest.fixture(scope="module")
def header():
    return read_header(HEADER)


def inverter_arc(slews, loads):
    return Arc(INVERTER, "Y", "A", SideState((), "negative_unate"), Grid(tuple(slews), tuple(loads)))


def aged_inverter(directory, knobs=KNOBS):
    cell = read_cell(EXTRACTED / f"{INVERTER}.spice")
    return write_aged_netlist(cell, knobs, Path(directory) / "inv_1.sp", NOTE, requests=REQUESTS)


# -- Settings ------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    {"samples": 50}, {"samples": 200}, {"step": 0.01}, {"points": 4}, {"batch": 1}, {"seed": 0},
])
def test_settings_accepted(change):
    settings = Settings(**change)
    assert settings.check() is settings


@pytest.mark.parametrize("change, message", [
    ({"samples": 49},             "49 samples lie outside 50 to 200"),
    ({"samples": 201},            "201 samples lie outside 50 to 200"),
    ({"step": 0.0},               "sensitivity step 0.0 V must lie above 0 and at most 10 mV"),
    ({"step": 0.01 * (1 + 1e-9)}, "must lie above 0 and at most 10 mV"),
    ({"step": math.nan},          "sensitivity step nan V"),
    ({"points": 3},               "3 LVF points per axis, at least 4 are needed"),
    ({"batch": 0},                "batch of 0 cases per session"),
    ({"samples": True},           "samples = True is not a whole number"),
    ({"samples": 100.0},          "samples = 100.0 is not a whole number"),
    ({"seed": -1},                "base seed -1 is negative"),
])
def test_settings_refused(change, message):
    with pytest.raises(LvfError, match=re.escape(message)):
        Settings(**change).check()


def test_settings_default_batch():
    assert Settings().batch == 50


# -- Grid ----------------------------------------------------------------------

# Axes of eleven and twelve points whose values all differ
ELEVEN = tuple(0.01 * (index + 1) ** 2 for index in range(11))
TWELVE = tuple(0.0005 * (index + 1) ** 3 for index in range(12))


def test_subset_keeps_ends_and_last_interval():
    # indices rint(0, 4.5, 9) = 0, 4, 9 and the last, 10; rint(0, 5, 10) and 11
    assert subset(ELEVEN, 4) == (ELEVEN[0], ELEVEN[4], ELEVEN[9], ELEVEN[10])
    assert subset(TWELVE, 4) == (TWELVE[0], TWELVE[5], TWELVE[10], TWELVE[11])
    for axis in (ELEVEN, TWELVE):
        assert all(value in axis for value in subset(axis, 4))


def test_short_axis_kept_whole():
    assert subset((0.01, 0.1, 1.0), 4) == (0.01, 0.1, 1.0)
    assert subset(ELEVEN[:4], 4) == ELEVEN[:4]


def test_grid_positions_on_the_nldm_grid():
    grid = Grid(ELEVEN, TWELVE)
    ours = lvf_grid(grid, 4)
    assert ours == Grid(subset(ELEVEN, 4), subset(TWELVE, 4))
    assert grid_positions(ours, grid) == [[0, 4, 9, 10], [0, 5, 10, 11]]


def test_grid_position_off_the_grid_refused():
    grid = Grid(ELEVEN, TWELVE)
    off = Grid(ELEVEN[:2], (TWELVE[0], TWELVE[1] * 1.001))
    with pytest.raises(LvfError, match=re.escape(f"LVF index_2 point {TWELVE[1] * 1.001:g} lies 0 times "
                                                 f"on the NLDM grid")):
        grid_positions(off, grid)


# -- Midpoints -----------------------------------------------------------------

# A 3 by 4 grid whose values and intervals all differ
GRID_SLEWS = (0.01, 0.05, 0.4)
GRID_LOADS = (0.001, 0.003, 0.02, 0.1)


def layout(points):
    """Slew, load and neighbours of every midpoint, the values to twelve digits."""
    return [(round(point.slew, 12), round(point.load, 12), point.neighbours) for point in points]


def test_midpoints_of_a_3_by_4_grid():
    points = midpoints(GRID_SLEWS, GRID_LOADS)

    # 2 slew middles at 4 loads, 3 slews at 3 load middles and 2 by 3 centres
    assert len(points) == 8 + 9 + 6
    slew_middles = (0.03, 0.225)
    load_middles = (0.002, 0.0115, 0.06)
    expected = [(slew, load, ((i, j), (i + 1, j)))
                for i, slew in enumerate(slew_middles) for j, load in enumerate(GRID_LOADS)]
    expected += [(slew, load, ((i, j), (i, j + 1)))
                 for i, slew in enumerate(GRID_SLEWS) for j, load in enumerate(load_middles)]
    expected += [(slew, load, ((i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1)))
                 for i, slew in enumerate(slew_middles) for j, load in enumerate(load_middles)]
    assert layout(points) == expected

    # the last interval of each axis and the last cell
    assert (0.225, 0.1, ((1, 3), (2, 3))) in layout(points)
    assert (0.4, 0.06, ((2, 2), (2, 3))) in layout(points)
    assert (0.225, 0.06, ((1, 2), (2, 2), (1, 3), (2, 3))) in layout(points)


def test_midpoints_of_one_cell():
    assert layout(midpoints((0.01, 0.5), (0.001, 0.05))) == [
        (0.255, 0.001, ((0, 0), (1, 0))), (0.255, 0.05, ((0, 1), (1, 1))),
        (0.01, 0.0255, ((0, 0), (0, 1))), (0.5, 0.0255, ((1, 0), (1, 1))),
        (0.255, 0.0255, ((0, 0), (1, 0), (0, 1), (1, 1)))]


# -- Stepped devices -----------------------------------------------------------

def variances(*values):
    return {f"X{index}": value for index, value in enumerate(values)}


def backwards(mapping):
    return dict(reversed(list(mapping.items())))


@pytest.mark.parametrize("values, chosen", [
    # two of eight carry 99 of 100 exactly, then just under it and just over it
    ((60.0, 39.0, 0.25, 0.25, 0.125, 0.125, 0.125, 0.125), {"X0", "X1"}),
    ((60.0, 38.999, 0.251, 0.25, 0.125, 0.125, 0.125, 0.125), {"X0", "X1", "X2"}),
    ((60.0, 39.001, 0.249, 0.25, 0.125, 0.125, 0.125, 0.125), {"X0", "X1"}),
    # the large ones last
    ((0.125, 0.125, 0.25, 0.25, 0.125, 0.125, 39.0, 60.0), {"X6", "X7"}),
    # of two equal ones that are both needed, both
    ((0.25, 49.5, 0.25, 49.5, 0.125, 0.125, 0.125, 0.125), {"X1", "X3"}),
    # of two equal ones where one is enough, the first by name
    ((98.5, 0.125, 0.125, 0.5, 0.125, 0.5, 0.125, 0.0), {"X0", "X3"}),
    # one device alone
    ((99.5, 0.125, 0.125, 0.125, 0.125, 0.0, 0.0, 0.0), {"X0"}),
])
def test_stepped_devices_of_one_point(values, chosen):
    assert stepped_devices([variances(*values)]) == chosen
    assert stepped_devices([backwards(variances(*values))]) == chosen


def test_stepped_devices_of_several_points():
    first = variances(90.0, 9.5, 0.5, 0.0)
    second = variances(0.5, 0.0, 9.5, 90.0)
    assert stepped_devices([first, second]) == {"X0", "X1", "X2", "X3"}
    assert stepped_devices([second, first]) == {"X0", "X1", "X2", "X3"}
    assert stepped_devices([first]) == {"X0", "X1"}
    assert stepped_devices([]) == set()

    # a lower share steps fewer
    assert stepped_devices([first], share=0.9) == {"X0"}


def test_stepped_devices_without_variance():
    assert stepped_devices([variances(0.0, 0.0, 0.0)]) == set()


@pytest.mark.parametrize("value", [-1e-30, math.nan, math.inf])
def test_stepped_devices_refuse_a_bad_variance(value):
    with pytest.raises(LvfError, match="is not a finite number at or above 0"):
        stepped_devices([variances(1.0, 2.0), variances(1.0, value)])


# -- Cases ---------------------------------------------------------------------

def test_sample_cases_in_order():
    draws = np.array([[0.021, 0.024], [0.019, 0.027], [0.020, 0.025]])
    cases = sample_cases(draws)
    assert [case.label for case in cases] == ["s000", "s001", "s002"]
    assert cases[1].shifts == (0.019, 0.027)


def test_sensitivity_cases_move_one_device_each():
    step = 3e-3
    cases = sensitivity_cases(DEVICES, step)
    assert [case.label for case in cases] == ["nominal", "plus_x0", "minus_x0", "plus_x1", "minus_x1"]
    means = (0.02, 0.025)
    assert cases[0].shifts == means
    for case in cases[1:]:
        moved = 0 if case.label.endswith("x0") else 1
        sign = 1 if case.label.startswith("plus") else -1
        assert case.shifts[moved] - means[moved] == pytest.approx(sign * step, rel=1e-12)
        assert case.shifts[1 - moved] == means[1 - moved]


def test_sensitivity_step_at_and_past_the_mean():
    at = (replace(DEVICES[0], mean=3e-3), DEVICES[1])
    assert device_steps(at[0], 3e-3) == (3e-3, 3e-3)
    assert sensitivity_cases(at, 3e-3)[2].shifts[0] == 0.0

    # below the step the device is stepped by its own mean, both ways
    below = (DEVICES[0], replace(DEVICES[1], mean=2.9e-3))
    assert device_steps(below[1], 3e-3) == (2.9e-3, 2.9e-3)
    cases = {case.label: case.shifts for case in sensitivity_cases(below, 3e-3)}
    assert cases["plus_x1"][1] == pytest.approx(5.8e-3, abs=1e-15)
    assert cases["minus_x1"][1] == 0.0

    # no mean, no spread: a forward step from zero
    zero = (DEVICES[0], replace(DEVICES[1], mean=0.0))
    assert device_steps(zero[1], 3e-3) == (3e-3, 0.0)
    cases = {case.label: case.shifts for case in sensitivity_cases(zero, 3e-3)}
    assert (cases["plus_x1"][1], cases["minus_x1"][1]) == (3e-3, 0.0)


# -- Knobs ---------------------------------------------------------------------

def test_knob_values_by_hand():
    # X0: dvth 2 x 20 mV, dmu 4 (0.03 - 0.1 x 0.04); X1: 2 x 25 mV, 4 (0.04 - 0.1 x 0.05)
    values = knob_values(DEVICES, Case("nominal", (0.02, 0.025)), CALIBRATIONS, RANGES)
    assert [name for name, _ in values] == ["wo_dvth_x0", "wo_dmu_x0", "wo_dvth_x1", "wo_dmu_x1"]
    assert [value for _, value in values] == pytest.approx([0.04, 0.104, 0.05, 0.14], rel=1e-12)


@pytest.mark.parametrize("shift", [0.0, 0.06, 0.06 * (1 - 1e-9)])
def test_knob_values_inside_the_range(shift):
    values = dict(knob_values(DEVICES, Case("s007", (shift, 0.025)), CALIBRATIONS, RANGES))
    assert values["wo_dvth_x0"] == pytest.approx(2 * shift, rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("shift, shown", [(0.06 * (1 + 1e-6), "60.000"), (-1e-6, "-0.001")])
def test_knob_values_past_the_range(shift, shown):
    message = f"case s007: device X0 draws {shown} mV, outside the 0 to 60.000 mV that the DC check covers"
    with pytest.raises(LvfError, match=re.escape(message)):
        knob_values(DEVICES, Case("s007", (shift, 0.025)), CALIBRATIONS, RANGES)


def test_knob_values_need_a_range_and_a_calibration():
    with pytest.raises(LvfError, match="the calibration record gives no checked range for the pfet"):
        knob_values(DEVICES, Case("nominal", (0.02, 0.025)), CALIBRATIONS, {"nfet": RANGES["nfet"]})
    with pytest.raises(LvfError, match=re.escape("the calibration record holds no pfet 1/0.15, the geometry of X1")):
        knob_values(DEVICES, Case("nominal", (0.02, 0.025)), {NFET: CALIBRATIONS[NFET]}, RANGES)


# -- Devices -------------------------------------------------------------------

def test_aged_devices_eta_by_hand(tmp_path):
    _, devices = aged_devices(aged_inverter(tmp_path), load_card(CARD))
    assert [(device.name, device.type, device.mean, device.loss) for device in devices] == \
        [("X0", "nfet", 0.02, 0.03), ("X1", "pfet", 0.025, 0.04)]

    # eta_ref 3.4 mV at 1.2 nm and 2.43e-15 m^2, scaled by the card's tox over the gate area
    nfet = 3.4e-3 * (4.148 / 1.2) * 2.43e-15 / (0.65e-6 * 0.15e-6)
    assert devices[0].eta == pytest.approx(nfet, rel=1e-9)
    assert devices[0].eta == pytest.approx(2.929e-4, rel=1e-3)
    assert devices[0].sigma == pytest.approx(math.sqrt(2 * nfet * 0.02), rel=1e-9)


def test_aged_devices_refuses_fresh_and_unrequested(tmp_path):
    cell = read_cell(EXTRACTED / f"{INVERTER}.spice")
    fresh = write_fresh_netlist(cell, tmp_path / "fresh.sp", "fresh copy")
    with pytest.raises(LvfError, match="device X0 is a sky130_fd_pr__nfet_01v8, not an aged device"):
        aged_devices(fresh, load_card(CARD))

    aged = write_aged_netlist(cell, KNOBS, tmp_path / "unrequested.sp", NOTE)
    with pytest.raises(LvfError, match="no request line for device X0"):
        aged_devices(aged, load_card(CARD))


@pytest.mark.parametrize("factor, refused", [(1 + 0.5e-4, False), (1 + 2e-4, True)])
def test_check_knobs_against_the_netlist(tmp_path, factor, refused):
    knobs = {**KNOBS, "X0": (KNOBS["X0"][0] * factor, KNOBS["X0"][1])}
    cell, devices = aged_devices(aged_inverter(tmp_path, knobs), load_card(CARD))
    if refused:
        with pytest.raises(LvfError, match=re.escape("device X0 carries dvth=0.040008, while the job's calibration "
                                                     "record gives 0.04 for its request")):
            check_knobs(cell, devices, CALIBRATIONS, RANGES)
    else:
        check_knobs(cell, devices, CALIBRATIONS, RANGES)


# -- Deck ----------------------------------------------------------------------

def parametrised_inverter(directory):
    return parametrised_cell(read_cell(aged_inverter(directory)), Path(directory) / "inv_1.param.sp").source


def test_lvf_deck_text(tmp_path, header):
    netlist = parametrised_inverter(tmp_path)
    arc = inverter_arc((0.01, 0.1), (0.001,))
    cases = [Case("s000", (0.02, 0.025)), Case("plus_x1", (0.02, 0.028))]
    deck = lvf_deck(arc, header, kit.AGED, netlist, DEVICES, cases, CALIBRATIONS, RANGES, "cases 1 to 2")
    lines = deck.text.splitlines()

    assert deck.name == f"lvf {kit.AGED.name} {INVERTER} A->Y (no side pins, negative_unate) cases 1 to 2"
    assert f".include {netlist.resolve()}" in lines
    assert "xdut A VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_1" in lines

    # knobs of the first case as .param lines
    assert [line for line in lines if line.startswith(".param wo_")] == [
        ".param wo_dvth_x0=0.04", ".param wo_dmu_x0=0.104", ".param wo_dvth_x1=0.05", ".param wo_dmu_x1=0.14"]

    # each case: its four knobs and a reset ahead of its points; X1 at 28 mV is 56 mV and 4 (0.04 - 0.0056)
    control = lines[lines.index(".control") + 1:lines.index("echo wearout_done")]
    assert sum(line.startswith("alterparam ") for line in control) == 8
    assert sum(line == "reset" for line in control) == 2
    second = control.index("alterparam wo_dvth_x1=0.056")
    assert control[second - 2:second + 3] == ["alterparam wo_dvth_x0=0.04", "alterparam wo_dmu_x0=0.104",
                                              "alterparam wo_dvth_x1=0.056", "alterparam wo_dmu_x1=0.1376", "reset"]
    assert control[:5] == ["alterparam wo_dvth_x0=0.04", "alterparam wo_dmu_x0=0.104",
                           "alterparam wo_dvth_x1=0.05", "alterparam wo_dmu_x1=0.14", "reset"]
    assert all(line.startswith("meas tran s000_") for line in control[:second] if line.startswith("meas "))
    assert all(line.startswith("meas tran plus_x1_") for line in control[second:] if line.startswith("meas "))

    # fine measures: two cases, two points, two edges, four crossings, reference and offset
    assert len(deck.measures) == 2 * 2 * 2 * 4 * 2
    assert all(name.endswith(("_r", "_f")) for name in deck.measures)
    assert not any(name.endswith("_c") for name in deck.measures)
    assert deck.measures[:8] == tuple(f"s000_x_0_0_rise_{tag}_{part}" for tag in ("in", "out", "first", "second")
                                      for part in ("r", "f"))
    assert deck.measures[-1] == "plus_x1_x_1_0_fall_second_f"

    # input rise, output fall: 80 % then 20 % of 1.8 V
    block = control.index("meas tran plus_x1_x_1_0_rise_first_c when v(y)=1.44 fall=1")
    assert control[block:block + 6] == [
        "meas tran plus_x1_x_1_0_rise_first_c when v(y)=1.44 fall=1",
        "echo plus_x1_x_1_0_rise_first_r = $&plus_x1_x_1_0_rise_first_c",
        "meas tran plus_x1_x_1_0_rise_first_f trig at=$&plus_x1_x_1_0_rise_first_c targ v(y) val=1.44 fall=1",
        "meas tran plus_x1_x_1_0_rise_second_c when v(y)=0.36 fall=1",
        "echo plus_x1_x_1_0_rise_second_r = $&plus_x1_x_1_0_rise_second_c",
        "meas tran plus_x1_x_1_0_rise_second_f trig at=$&plus_x1_x_1_0_rise_second_c targ v(y) val=0.36 fall=1",
    ]
    assert "meas tran s000_x_0_0_fall_in_c when v(a)=0.9 fall=1" in control


def test_batches_split_in_order():
    assert batches(list(range(7)), 3) == [[0, 1, 2], [3, 4, 5], [6]]
    assert batches(list(range(6)), 3) == [[0, 1, 2], [3, 4, 5]]


FIVE_SLEWS = (0.01, 0.05, 0.1, 0.5, 1.5)
FIVE_LOADS = (0.001, 0.005, 0.01, 0.05, 0.1)


def test_plan_gives_one_deck_per_row_and_batch(tmp_path, header):
    arc = inverter_arc(FIVE_SLEWS, FIVE_LOADS)
    settings = Settings(samples=50, batch=25)
    plan = plan_cell(INVERTER, kit.AGED, aged_inverter(tmp_path), [arc], header, load_card(CARD), CALIBRATIONS,
                     RANGES, settings)

    # 50 samples, the nominal case and two per device: 55 cases in batches of 25, for each of four rows
    assert plan.draws.shape == (50, 2)
    assert plan.arcs[0].grid == Grid((0.01, 0.1, 0.5, 1.5), (0.001, 0.01, 0.05, 0.1))
    assert plan.deck_arcs == [0] * 12
    assert plan.deck_rows == [0, 0, 0, 1, 1, 1, 2, 2, 2, 3, 3, 3]
    assert [len(cases) for cases in plan.deck_cases] == [25, 25, 5] * 4
    assert [deck.name.rsplit(" ", 6)[1:] for deck in plan.decks[3:6]] == [
        ["row", "1", "cases", "1", "to", "25"], ["row", "1", "cases", "26", "to", "50"],
        ["row", "1", "cases", "51", "to", "55"]]
    labels = [case.label for cases in plan.deck_cases[:3] for case in cases]
    assert labels == [f"s{index:03d}" for index in range(50)] + ["nominal", "plus_x0", "minus_x0", "plus_x1",
                                                                  "minus_x1"]
    assert plan.deck_cases[:3] == plan.deck_cases[9:]

    # a deck holds one row as row 0 of its own, at every load
    for deck, cases in zip(plan.decks, plan.deck_cases):
        assert {name.split("_x_")[0] for name in deck.measures} == {case.label for case in cases}
        assert {name.split("_x_")[1][:3] for name in deck.measures} == {"0_0", "0_1", "0_2", "0_3"}
        assert deck.text.count("\nreset\n") == len(cases)
    assert deck_costs(plan) == [25 * 4, 25 * 4, 5 * 4] * 4
    # beside the aged netlist, whichever run plans it, so that every run shares its cache entries
    assert plan.netlist == tmp_path / "lvf" / "inv_1.param.sp" and plan.netlist.is_file()


def test_row_decks_at_their_own_slew(tmp_path, header):
    arc = inverter_arc((0.01, 1.5), (0.001, 0.1))
    plan = plan_cell(INVERTER, kit.AGED, aged_inverter(tmp_path), [arc], header, load_card(CARD), CALIBRATIONS,
                     RANGES, Settings(samples=50))
    assert plan.deck_rows == [0, 0, 1, 1]
    assert lvf.row_arc(plan.arcs[0], 1).grid == Grid((1.5,), (0.001, 0.1))
    netlist = tmp_path / "lvf" / "inv_1.param.sp"
    for row, cases, deck in zip(plan.deck_rows, plan.deck_cases, plan.decks):
        alone = lvf_deck(lvf.row_arc(plan.arcs[0], row), header, kit.AGED, netlist, plan.devices, cases,
                         CALIBRATIONS, RANGES, "alone")
        assert deck.text == alone.text
    assert plan.decks[0].text != plan.decks[2].text


def test_plan_on_given_lvf_grids(tmp_path, header):
    arc = inverter_arc(FIVE_SLEWS, FIVE_LOADS)
    grids = {("Y", "A"): Grid((0.01, 1.5), (0.001, 0.005, 0.1))}
    plan = plan_cell(INVERTER, kit.AGED, aged_inverter(tmp_path), [arc], header, load_card(CARD), CALIBRATIONS,
                     RANGES, Settings(samples=50), grids)

    # 55 cases in a batch of 50 and one of 5, on each of two rows of three loads
    assert plan.arcs[0].grid == grids[("Y", "A")]
    assert plan.deck_rows == [0, 0, 1, 1]
    assert deck_costs(plan) == [50 * 3, 5 * 3, 50 * 3, 5 * 3]


@pytest.mark.parametrize("grids, message", [
    ({("Y", "B"): Grid((0.01, 1.5), (0.001, 0.1))}, f"{INVERTER}: no LVF grid for A->Y"),
    ({("Y", "A"): Grid((0.01, 1.4), (0.001, 0.1))}, "LVF index_1 point 1.4 lies 0 times on the NLDM grid"),
    ({("Y", "A"): Grid((0.01, 1.5), (0.001, 0.2))}, "LVF index_2 point 0.2 lies 0 times on the NLDM grid"),
])
def test_plan_refuses_a_missing_or_foreign_lvf_grid(tmp_path, header, grids, message):
    arc = inverter_arc(FIVE_SLEWS, FIVE_LOADS)
    with pytest.raises(LvfError, match=re.escape(message)):
        plan_cell(INVERTER, kit.AGED, aged_inverter(tmp_path), [arc], header, load_card(CARD), CALIBRATIONS,
                  RANGES, Settings(samples=50), grids)


# -- Record --------------------------------------------------------------------

NAND = "nokit_nand2_1"
LVF_SLEWS = (0.01, 0.5)
LVF_LOADS = (0.001, 0.05)
RECORD_DEVICES = (Device("X0", "nfet", 0.65, 0.15, 0.02, 0.03, 2.9e-4),
                  Device("X1", "pfet", 1.0, 0.15, 0.025, 0.04, 1.9e-4),
                  Device("X2", "nfet", 0.42, 0.15, 0.01, 0.02, 4.5e-4))


def nand_arcs():
    grid = Grid(LVF_SLEWS, LVF_LOADS)
    return [Arc(NAND, "Y", "A", SideState((("B", 1),), "negative_unate"), grid),
            Arc(NAND, "Y", "B", SideState((("A", 1),), "negative_unate"), grid)]


def timing(arc_index, case_index, i, j, edge):
    """Delay and slew in seconds, each arc, case, point and edge its own."""
    delay = 20e-12 + 40e-12 * arc_index + 0.1e-12 * case_index + 3e-12 * i + 5e-12 * j + (7e-12 if edge == "fall"
                                                                                           else 0.0)
    slew = 30e-12 + 11e-12 * arc_index + 0.05e-12 * case_index + 2e-12 * i + 1e-12 * j + (4e-12 if edge == "fall"
                                                                                            else 0.0)
    return delay, slew


def fine_measures(label, point, edge, delay, slew):
    """The eight fine measures of one edge: each crossing split into a six-digit reference and its offset."""
    start = 12.345678e-12
    times = {"in": start, "out": start + delay, "first": start + delay - slew / 2, "second": start + delay + slew / 2}
    measures = {}
    for tag, time in times.items():
        reference = float(f"{time:.6g}")
        measures[f"{label}_x_{point}_{edge}_{tag}_r"] = reference
        measures[f"{label}_x_{point}_{edge}_{tag}_f"] = time - reference
    return measures


def fake_plan():
    """Plan of the NAND's two arcs, one deck per LVF row and batch, with the results their decks would give."""
    settings = Settings(samples=50, batch=25)
    rng = np.random.default_rng(11)
    draws = np.array([device.mean for device in RECORD_DEVICES]) + 2e-3 * rng.random((50, 3))
    arcs = nand_arcs()
    cases = sample_cases(draws) + sensitivity_cases(RECORD_DEVICES, settings.step)
    plan = CellPlan(NAND, kit.AGED, RECORD_DEVICES, draws, arcs, [], [], [], settings, None, [])
    results = []
    for index, arc in enumerate(arcs):
        for row in range(len(arc.grid.slews)):
            for group in batches(cases, settings.batch):
                measures = {}
                for case in group:
                    number = cases.index(case)
                    for j in range(len(arc.grid.loads)):
                        for edge in ("rise", "fall"):
                            measures.update(fine_measures(case.label, f"0_{j}", edge,
                                                          *timing(index, number, row, j, edge)))
                plan.decks.append(Deck(f"fake {len(plan.decks)}", "* no transient"))
                plan.deck_arcs.append(index)
                plan.deck_rows.append(row)
                plan.deck_cases.append(group)
                results.append(Result(measures=measures, cpu_seconds=1.5))
    return plan, cases, results


def expected_table(arc_index, case_index, kind):
    """Table of one case in ns on the LVF grid; a negative_unate arc's rise input gives the output fall."""
    edge = "rise" if kind in ("cell_fall", "fall_transition") else "fall"
    part = 0 if kind.startswith("cell_") else 1
    return np.array([[timing(arc_index, case_index, i, j, edge)[part] * 1e9 for j in range(2)] for i in range(2)])


USAGE = {"wall_seconds": 12.5, "workers": 3, "cpu_seconds": 31.0}


@pytest.fixture
def record_data(header):
    plan, cases, results = fake_plan()
    return collect(plan, header, results, "run 7", USAGE)


def test_record_round_trip(tmp_path, header, record_data):
    plan, cases, _ = fake_plan()
    path = write_record(record_data, tmp_path)
    assert path == tmp_path / "lvf" / kit.AGED.name / f"{NAND}.json"
    record = read_record(path)

    assert (record.cell, record.corner, record.run, record.time_scale) == (NAND, kit.AGED.name, "run 7", 1e-9)
    assert record.settings == plan.settings
    assert record.devices == RECORD_DEVICES
    np.testing.assert_array_equal(record.draws, plan.draws)
    assert [(arc.related, arc.levels, arc.when, arc.sense) for arc in record.arcs] == [
        ("A", (("B", 1),), "B", "negative_unate"), ("B", (("A", 1),), "A", "negative_unate")]

    labels = [case.label for case in cases]
    for index, arc in enumerate(record.arcs):
        assert (arc.output, arc.index_1, arc.index_2) == ("Y", LVF_SLEWS, LVF_LOADS)
        assert sorted(arc.samples) == sorted(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
        for kind in arc.samples:
            assert arc.samples[kind].shape == (50, 2, 2)
            for number in (0, 31, 49):
                np.testing.assert_allclose(arc.samples[kind][number], expected_table(index, number, kind),
                                           rtol=1e-9)
            np.testing.assert_allclose(arc.nominal[kind], expected_table(index, labels.index("nominal"), kind),
                                       rtol=1e-9)
            np.testing.assert_allclose(arc.plus[kind]["X1"], expected_table(index, labels.index("plus_x1"), kind),
                                       rtol=1e-9)
            np.testing.assert_allclose(arc.minus[kind]["X2"], expected_table(index, labels.index("minus_x2"), kind),
                                       rtol=1e-9)

    # one point by hand: arc B, sample 31, input fall at slew 0.5, load 0.001 gives cell_rise
    # 20 + 40 + 3.1 + 3 + 7 ps
    assert record.arcs[1].samples["cell_rise"][31, 1, 0] == pytest.approx(0.0731, rel=1e-9)

    # no midpoint runs yet; twelve decks of 1.5 s each
    assert all(arc.between == () for arc in record.arcs)
    # 50 samples and 7 sensitivity cases on each of two rows of two arcs
    assert record.cost == {"sessions": 12, "cases": 228, "cached": 0, "transients": 0, "cpu_seconds": 18.0,
                           "built_cpu_seconds": 18.0, "unrecorded": 0, "run_wall_seconds": 12.5, "run_workers": 3, "run_cpu_seconds": 31.0}


def test_collect_refuses_wrong_count_and_missing_measure(header):
    plan, _, results = fake_plan()
    with pytest.raises(LvfError, match=f"{NAND}: 5 results for 12 decks"):
        collect(plan, header, results[:5], "run 7")

    # arc A, row 1, cases 26 to 50
    assert (plan.deck_arcs[4], plan.deck_rows[4], plan.deck_cases[4][6].label) == (0, 1, "s031")
    del results[4].measures["s031_x_0_0_fall_out_f"]
    message = f"{NAND} A->Y (B=1, negative_unate) case s031 point 0,0 fall: no measure s031_x_0_0_fall_out_f"
    with pytest.raises(ArcError, match=re.escape(message)):
        collect(plan, header, results, "run 7")


def test_collect_without_usage_leaves_the_run_figures_open(header):
    plan, _, results = fake_plan()
    cost = collect(plan, header, results, "run 7")["cost"]
    assert all(math.isnan(cost[key]) for key in ("run_wall_seconds", "run_workers", "run_cpu_seconds"))


def write_json(tmp_path, data):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    return path


def rename(mapping, old, new):
    mapping[new] = mapping.pop(old)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.update(format=2), "record format 2, expected 3"),
    (lambda data: data["cost"].pop("unrecorded"), "garbled record (KeyError: 'unrecorded')"),
    (lambda data: data["cost"].pop("run_cpu_seconds"), "garbled record (KeyError: 'run_cpu_seconds')"),
    (lambda data: data["arcs"][1].pop("between"), "garbled record (KeyError: 'between')"),
    (lambda data: data.pop("time_unit_s"), "garbled record (KeyError: 'time_unit_s')"),
    (lambda data: data["arcs"][0]["tables"]["cell_fall"].pop("nominal"), "garbled record (KeyError: 'nominal')"),
    (lambda data: data["arcs"][0]["tables"]["cell_fall"]["samples"].pop(),
     "arc 1 cell_fall samples is (49, 2, 2), not (50, 2, 2)"),
    (lambda data: data["arcs"][1]["tables"]["rise_transition"]["plus"]["X0"][1].pop(),
     "arc 2 rise_transition plus X0 is not an array of numbers"),
    (lambda data: data["arcs"][1]["tables"]["rise_transition"]["nominal"][1].__setitem__(0, math.nan),
     "arc 2 rise_transition nominal holds a value that is not finite"),
    (lambda data: data["arcs"][0]["tables"]["cell_rise"]["minus"]["X2"][0].__setitem__(1, math.inf),
     "arc 1 cell_rise minus X2 holds a value that is not finite"),
    (lambda data: rename(data["arcs"][0]["tables"], "cell_rise", "cell_rize"), "unknown table kind 'cell_rize'"),
    (lambda data: rename(data["arcs"][1]["tables"]["cell_fall"]["plus"], "X2", "X9"),
     "arc 2 cell_fall plus: devices ['X0', 'X1', 'X9'] differ from the record's"),
    (lambda data: data["arcs"][1]["tables"]["cell_fall"]["minus"].pop("X1"),
     "arc 2 cell_fall minus: devices ['X0', 'X2'] differ from the record's"),
    (lambda data: data["arcs"][0]["tables"].pop("fall_transition"), "arc 1 holds 3 table kinds, expected four"),
    (lambda data: data["draws"].pop(), "draws is (49, 3), not (50, 3)"),
    (lambda data: data["settings"].update(samples=49), "49 samples lie outside 50 to 200"),
    (lambda data: data.update(time_unit_s=0.0), "time unit 0.0 s is not positive"),
])
def test_garbled_record_refused(tmp_path, record_data, edit, message):
    edit(record_data)
    with pytest.raises(LvfError, match=re.escape(message)):
        read_record(write_json(tmp_path, record_data))


def test_unreadable_record_refused(tmp_path, record_data):
    with pytest.raises(LvfError, match="not found; run wearout library with --lvf first"):
        read_record(tmp_path / "lvf" / "absent.json")
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(record_data)[:5000])
    with pytest.raises(LvfError, match=re.escape(f"LVF record {path} cannot be read")):
        read_record(path)


def test_garbled_side_level_refused(tmp_path, record_data):
    record_data["arcs"][0]["levels"] = [["B", "high"]]
    with pytest.raises(LvfError):
        read_record(write_json(tmp_path, record_data))


def test_record_without_arcs_refused(tmp_path, record_data):
    record_data["arcs"] = []
    with pytest.raises(LvfError):
        read_record(write_json(tmp_path, record_data))


# -- Midpoint runs in the record -----------------------------------------------

MID_SLEW = (LVF_SLEWS[0] + LVF_SLEWS[1]) / 2
MID_LOAD = (LVF_LOADS[0] + LVF_LOADS[1]) / 2

MIDPOINT_CASES = ("nominal", "plus_x0", "minus_x0", "plus_x1", "minus_x1", "plus_x2", "minus_x2")


def midpoint_timing(arc_index, label, slew, load, edge):
    """Delay and slew in seconds at a midpoint, each arc, case and edge its own; slew in ns, load in pF."""
    case = MIDPOINT_CASES.index(label)
    fall = edge == "fall"
    delay = 20e-12 + 40e-12 * arc_index + 0.1e-12 * case + 6e-12 * slew + 100e-12 * load + 7e-12 * fall
    slew_time = 30e-12 + 11e-12 * arc_index + 0.05e-12 * case + 4e-12 * slew + 20e-12 * load + 4e-12 * fall
    return delay, slew_time


def fake_between(record):
    """Midpoint decks of the NAND record, one per midpoint slew, with their results: arc A steps X1 at every
    midpoint, arc B X0 and X2 at the centre alone."""
    plan = BetweenPlan([], [], [], [], [])
    results = []
    for index, arc in enumerate(record.arcs):
        points = midpoints(arc.index_1, arc.index_2)
        stepped = {point: ({"X1"} if index == 0 else {"X0", "X2"} if len(point.neighbours) == 4 else set())
                   for point in points}
        plan.stepped.append(stepped)
        for slew, row, cases in midpoint_rows(stepped, record.devices, record.settings.step):
            measures = {}
            for case in cases:
                for j, point in enumerate(row):
                    for edge in ("rise", "fall"):
                        measures.update(fine_measures(case.label, f"0_{j}", edge,
                                                      *midpoint_timing(index, case.label, slew, point.load, edge)))
            plan.decks.append(Deck(f"fake midpoints {len(plan.decks)}", "* no transient"))
            plan.deck_arcs.append(index)
            plan.deck_points.append([(slew, point.load) for point in row])
            plan.deck_cases.append(cases)
            results.append(Result(measures=measures, cpu_seconds=0.25, cached=len(plan.decks) == 1))
    return plan, results


def expected_midpoint(arc_index, label, slew, load, kind):
    """A value of one midpoint case in ns; a negative_unate arc's rise input gives the output fall."""
    edge = "rise" if kind in ("cell_fall", "fall_transition") else "fall"
    return midpoint_timing(arc_index, label, slew, load, edge)[0 if kind.startswith("cell_") else 1] * 1e9


@pytest.fixture
def between_data(tmp_path, header, record_data):
    """The NAND record with the midpoint runs of fake_between added."""
    first = read_record(write_record(record_data, tmp_path / "first"))
    plan, results = fake_between(first)
    between = collect_between(plan, first, header, kit.AGED, results)
    return add_between(record_data, plan, results, between)


def test_midpoint_decks_collected(tmp_path, header, record_data):
    first = read_record(write_record(record_data, tmp_path))
    plan, results = fake_between(first)

    # per arc: the middle slew with three loads, and each grid slew with the middle load
    assert plan.deck_points[:3] == [[(0.01, MID_LOAD)],
                                    [(MID_SLEW, 0.001), (MID_SLEW, MID_LOAD), (MID_SLEW, 0.05)],
                                    [(0.5, MID_LOAD)]]
    assert [len(cases) for cases in plan.deck_cases] == [3, 3, 3, 1, 5, 1]
    assert between_costs(plan) == [3, 9, 3, 1, 15, 1]

    between = collect_between(plan, first, header, kit.AGED, results)
    assert [len(entries) for entries in between] == [5, 5]
    centre = between[1][4]
    assert (centre["slew"], centre["load"]) == (MID_SLEW, MID_LOAD)
    assert centre["neighbours"] == [[0, 0], [1, 0], [0, 1], [1, 1]]
    assert centre["stepped"] == ["X0", "X2"]
    assert sorted(centre["plus"]) == sorted(centre["minus"]) == ["X0", "X2"]
    assert centre["nominal"]["cell_rise"] == pytest.approx(expected_midpoint(1, "nominal", MID_SLEW, MID_LOAD,
                                                                             "cell_rise"), rel=1e-9)
    assert centre["minus"]["X2"]["fall_transition"] == pytest.approx(
        expected_midpoint(1, "minus_x2", MID_SLEW, MID_LOAD, "fall_transition"), rel=1e-9)
    assert between[1][0]["stepped"] == [] and between[1][0]["plus"] == {}

    # arc A at slew 0.01, load 0.0255: minus_x1's rising input gives cell_fall 20 + 0.1 x 4 + 0.06 + 2.55 ps
    low = between[0][2]
    assert (low["slew"], low["load"], low["neighbours"]) == (0.01, MID_LOAD, [[0, 0], [0, 1]])
    assert low["minus"]["X1"]["cell_fall"] == pytest.approx(0.02301, rel=1e-9)


def test_collect_between_refusals(tmp_path, header, record_data):
    first = read_record(write_record(record_data, tmp_path))
    plan, results = fake_between(first)
    with pytest.raises(LvfError, match=f"{NAND}: 5 results for 6 midpoint decks"):
        collect_between(plan, first, header, kit.AGED, results[:5])

    # a deck left out of the plan leaves its midpoint unrun
    for items in (plan.decks, plan.deck_arcs, plan.deck_points, plan.deck_cases, results):
        del items[3]
    with pytest.raises(LvfError, match=f"{NAND}: midpoint 0.01, 0.0255 of arc 2 was not run"):
        collect_between(plan, first, header, kit.AGED, results)


def test_record_round_trip_with_midpoints(tmp_path, between_data):
    record = read_record(write_record(between_data, tmp_path))
    for index, arc in enumerate(record.arcs):
        assert [run.midpoint for run in arc.between] == midpoints(LVF_SLEWS, LVF_LOADS)
        for run in arc.between:
            assert set(run.nominal) == set(arc.samples)
            assert run.nominal["cell_fall"] == pytest.approx(
                expected_midpoint(index, "nominal", run.midpoint.slew, run.midpoint.load, "cell_fall"), rel=1e-9)
    assert [run.stepped for run in record.arcs[0].between] == [("X1",)] * 5
    assert [run.stepped for run in record.arcs[1].between] == [()] * 4 + [("X0", "X2")]
    run = midpoint_run(record.arcs[1], MID_SLEW, MID_LOAD)
    assert run.plus["X0"]["rise_transition"] == pytest.approx(
        expected_midpoint(1, "plus_x0", MID_SLEW, MID_LOAD, "rise_transition"), rel=1e-9)
    assert run.minus["X2"]["cell_rise"] == pytest.approx(expected_midpoint(1, "minus_x2", MID_SLEW, MID_LOAD,
                                                                           "cell_rise"), rel=1e-9)

    # twelve grid decks of 1.5 s, six midpoint decks of 0.25 s, the first of them cached from an entry
    # that kept no CPU, so the sessions' own CPU leaves it out and counts it as unrecorded
    # arc A runs the nominal and X1's two steps at three midpoint slews, arc B the nominal at two and the
    # nominal with the steps of X0 and X2 at the slew of the centre
    assert record.cost == {"sessions": 18, "cases": 244, "cached": 1, "transients": 0, "cpu_seconds": 19.5,
                           "built_cpu_seconds": 19.25, "unrecorded": 1, "run_wall_seconds": 12.5, "run_workers": 3, "run_cpu_seconds": 31.0}


def first_entry(data, arc=0):
    return data["arcs"][arc]["between"][0]


def unstepped_runs(entry):
    """Runs of a device that the entry does not list as stepped."""
    entry["plus"]["X0"] = entry["minus"]["X0"] = entry["nominal"]


@pytest.mark.parametrize("edit, message", [
    (lambda data: first_entry(data).update(neighbours=[[0, 0], [2, 0]]),
     "arc 1 midpoint 1: neighbours ((0, 0), (2, 0)) do not lie around slew"),
    (lambda data: first_entry(data).update(neighbours=[[0, 0], [1, 0], [0, 1]]),
     "arc 1 midpoint 1: neighbours ((0, 0), (1, 0), (0, 1)) do not lie around slew"),
    (lambda data: first_entry(data).update(neighbours=[[0, -1], [0, 0]]), "on a 2 by 2 grid"),
    (lambda data: first_entry(data)["stepped"].append("X9"),
     "arc 1 midpoint 1: stepped devices ('X1', 'X9') and their runs do not match the record's devices"),
    (lambda data: first_entry(data)["plus"].pop("X1"),
     "arc 1 midpoint 1: stepped devices ('X1',) and their runs do not match"),
    (lambda data: first_entry(data)["minus"].update(X0=first_entry(data)["nominal"]),
     "arc 1 midpoint 1: stepped devices ('X1',) and their runs do not match"),
    (lambda data: first_entry(data)["nominal"].pop("cell_rise"), "arc 1 midpoint 1 nominal holds kinds"),
    (lambda data: first_entry(data)["plus"]["X1"].update(cell_rize=0.1), "arc 1 midpoint 1 plus X1 holds kinds"),
    (lambda data: unstepped_runs(first_entry(data, 1)),
     "arc 2 midpoint 1: stepped devices () and their runs do not match"),
    (lambda data: first_entry(data)["plus"]["X1"].update(fall_transition=math.nan),
     "arc 1 midpoint 1 plus X1 holds a value that is not finite"),
    (lambda data: first_entry(data)["nominal"].update(cell_fall="fast"),
     "garbled record (ValueError: could not convert string to float: 'fast')"),
    (lambda data: first_entry(data).pop("slew"), "garbled record (KeyError: 'slew')"),
    (lambda data: first_entry(data).update(load=None), "garbled record (TypeError"),
    (lambda data: data["arcs"][1]["between"].__setitem__(4, [0.255, 0.0255]), "garbled record (TypeError"),
])
def test_garbled_midpoint_entry_refused(tmp_path, between_data, edit, message):
    edit(between_data)
    with pytest.raises(LvfError, match=re.escape(message)):
        read_record(write_json(tmp_path, between_data))


def test_neighbours_of_another_midpoint_refused(tmp_path, between_data):
    # the slew middle at the first load, given the neighbours of the diagonal
    first_entry(between_data)["neighbours"] = [[0, 0], [1, 1]]
    with pytest.raises(LvfError, match=re.escape("neighbours ((0, 0), (1, 1)) do not lie around slew")):
        read_record(write_json(tmp_path, between_data))


# -- Spread --------------------------------------------------------------------

# Two devices: sigma sqrt(2 x 2.5 mV x 20 mV) = 10 mV and sqrt(2 x 4 mV x 8 mV) = 8 mV
LINEAR_DEVICES = (Device("X0", "nfet", 0.65, 0.15, 0.020, 0.03, 2.5e-3),
                  Device("X1", "pfet", 1.0, 0.15, 0.008, 0.04, 4.0e-3))
SLOPE_0 = np.array([[0.3, 0.5], [0.7, 1.1]])        # ns per V
SLOPE_1 = np.array([[0.5, 0.2], [0.9, 0.4]])
BASE = np.array([[0.031, 0.072], [0.044, 0.186]])  # ns
STEP = 2e-3


def hand_record(arcs, settings, devices, draws):
    return Record(path=Path("by_hand.json"), cell=INVERTER, corner=kit.AGED.name, run="run 1", time_scale=1e-9,
                  settings=settings, devices=devices, draws=draws, arcs=tuple(arcs), cost={})


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DRAW_SIGMAS = np.array([0.01, 0.008])


def unit_columns(count, samples, seed=5):
    """count columns of sample mean 0 and sample sigma (ddof 1) 1, with no sample correlation between them."""
    values = np.random.default_rng(seed).normal(size=(samples, count))
    basis, _ = np.linalg.qr(values - values.mean(axis=0))
    return basis * math.sqrt(samples - 1)


def linear_draws(samples=50):
    """Draws of LINEAR_DEVICES whose deviations have sample sigmas of exactly 10 and 8 mV, uncorrelated."""
    return np.array([device.mean for device in LINEAR_DEVICES]) + unit_columns(2, samples) * DRAW_SIGMAS


def linear_arc(draws, slopes, slews=LVF_SLEWS, loads=LVF_LOADS, levels=(), when=None, base=None, bend=None,
               stepped=None):
    """Arc record of LINEAR_DEVICES whose tables are a base plus each device's slope times its dVth.

    slopes maps a device to its table in ns per V. Every midpoint has its run: there a device's slope is the
    mean of its neighbours' slopes, plus bend(midpoint, name) for a stepped device; stepped(midpoint) names
    the stepped devices, every device by default."""
    devices = LINEAR_DEVICES
    shape = (len(slews), len(loads))
    if base is None:
        base = 0.03 + 0.02 * np.arange(shape[0])[:, None] + 0.005 * np.arange(shape[1])[None, :]
    slopes = {name: np.asarray(table, dtype=float) for name, table in slopes.items()}
    means = np.array([device.mean for device in devices])

    def table(shifts):
        return base + sum(slopes[device.name] * shift for device, shift in zip(devices, shifts))

    def moved(index, offset):
        shifts = means.copy()
        shifts[index] += offset
        return table(shifts)

    nominal = table(means)
    runs = []
    for point in midpoints(slews, loads):
        names = tuple(device.name for device in devices) if stepped is None else tuple(stepped(point))
        centre = float(np.mean([nominal[place] for place in point.neighbours]))
        plus, minus = {}, {}
        for device in devices:
            if device.name in names:
                slope = float(np.mean([slopes[device.name][place] for place in point.neighbours]))
                slope += bend(point, device.name) if bend else 0.0
                upper, lower = device_steps(device, STEP)
                plus[device.name] = {kind: centre + slope * upper for kind in KINDS}
                minus[device.name] = {kind: centre - slope * lower for kind in KINDS}
        runs.append(MidpointRun(point, names, {kind: centre for kind in KINDS}, plus, minus))
    upper = [moved(index, device_steps(device, STEP)[0]) for index, device in enumerate(devices)]
    lower = [moved(index, -device_steps(device, STEP)[1]) for index, device in enumerate(devices)]
    return ArcRecord(
        "Y", "A", levels, "negative_unate", when, tuple(slews), tuple(loads),
        {kind: np.array([table(row) for row in draws]) for kind in KINDS},
        {kind: nominal for kind in KINDS},
        {kind: {device.name: upper[index] for index, device in enumerate(devices)} for kind in KINDS},
        {kind: {device.name: lower[index] for index, device in enumerate(devices)} for kind in KINDS},
        tuple(runs))


def linear_record(samples=50):
    """A record whose samples are exactly BASE + SLOPE_0 dV0 + SLOPE_1 dV1 over its draws."""
    draws = linear_draws(samples)
    arc = linear_arc(draws, {"X0": SLOPE_0, "X1": SLOPE_1}, base=BASE)
    return hand_record([arc], Settings(samples=samples, step=STEP), LINEAR_DEVICES, draws)


def test_spread_of_linear_samples():
    record = linear_record()
    result = spread(record, record.arcs[0], "cell_fall")

    np.testing.assert_allclose(result.slopes["X0"], SLOPE_0, rtol=1e-9)
    np.testing.assert_allclose(result.slopes["X1"], SLOPE_1, rtol=1e-9)
    np.testing.assert_allclose(result.first_order, result.monte_carlo, rtol=1e-9)
    np.testing.assert_allclose(result.monte_carlo, record.arcs[0].samples["cell_fall"].std(axis=0, ddof=1),
                               rtol=1e-12)
    np.testing.assert_allclose(result.mean, record.arcs[0].samples["cell_fall"].mean(axis=0), rtol=1e-12)

    # slew 0.01, load 0.001: sqrt((0.3 x 10 mV)^2 + (0.5 x 8 mV)^2) = 5 ps
    assert result.sensitivity[0, 0] == pytest.approx(0.005, rel=1e-9)
    expected = np.sqrt((SLOPE_0 * 0.01) ** 2 + (SLOPE_1 * 0.008) ** 2)
    np.testing.assert_allclose(result.sensitivity, expected, rtol=1e-9)

    # the draws' own sigmas are those of the devices
    np.testing.assert_allclose(result.monte_carlo, expected, rtol=1e-9)


def test_spread_of_a_device_below_the_step():
    # X1 at 1.5 mV is stepped by 1.5 mV each way, not by the 2 mV step, so a
    # slope taken over 2 x STEP would come out 0.75 of SLOPE_1
    record = linear_record()
    devices = (LINEAR_DEVICES[0], replace(LINEAR_DEVICES[1], mean=1.5e-3))
    means = np.array([device.mean for device in devices])
    arc = record.arcs[0]

    def table(shifts):
        return BASE + SLOPE_0 * shifts[0] + SLOPE_1 * shifts[1]

    kinds = tuple(arc.samples)
    arc = replace(arc, nominal={kind: table(means) for kind in kinds},
                  plus={kind: {"X0": table(means + [STEP, 0]), "X1": table(means + [0, 1.5e-3])} for kind in kinds},
                  minus={kind: {"X0": table(means - [STEP, 0]), "X1": table(means - [0, 1.5e-3])} for kind in kinds})
    record = replace(record, devices=devices, arcs=(arc,))
    result = spread(record, arc, "cell_rise")
    np.testing.assert_allclose(result.slopes["X1"], SLOPE_1, rtol=1e-9)
    np.testing.assert_allclose(result.slopes["X0"], SLOPE_0, rtol=1e-9)


def test_linear_samples_meet_linearity():
    result = next(item for item in class_results(linear_record()) if item.kind == "cell_rise")
    assert result.linearity < 1e-6
    assert result.entries == 4

    # between the points: the written sigma is the mean of the neighbours' sigmas, the first-order one that
    # of the neighbours' mean slopes, so the two part where the slopes turn
    grid = np.hypot(SLOPE_0 * 0.01, SLOPE_1 * 0.008)
    errors, ratios = [], []
    for point in midpoints(LVF_SLEWS, LVF_LOADS):
        written = np.mean([grid[place] for place in point.neighbours])
        reference = math.hypot(np.mean([SLOPE_0[place] for place in point.neighbours]) * 0.01,
                               np.mean([SLOPE_1[place] for place in point.neighbours]) * 0.008)
        errors.append(abs(written - reference) / max(0.15 * reference, 5e-4))
        ratios.append(written / reference)
    assert result.between == pytest.approx(max(errors), rel=1e-9)
    assert result.between_ratio == pytest.approx(float(np.median(ratios)), rel=1e-9)
    assert result.between < 1 and result.passed


# -- Midpoint sigma ------------------------------------------------------------

def one_step(point, name, slope, nominal=0.1):
    """A midpoint run that steps one device, whose slope there is given in ns per V."""
    return MidpointRun(point, (name,), {kind: nominal for kind in KINDS},
                       {name: {kind: nominal + slope * STEP for kind in KINDS}},
                       {name: {kind: nominal - slope * STEP for kind in KINDS}})


def test_midpoint_sigma_by_hand():
    record = linear_record()
    arc = record.arcs[0]

    # centre: X0 stepped at 0.3 ns/V, against 0.65 ns/V of its neighbours; X1 takes the neighbours' mean,
    # (0.5 + 0.2 + 0.9 + 0.4) / 4 = 0.5 ns/V: the root sum of squares of 3 ps and 4 ps
    centre = Midpoint(MID_SLEW, MID_LOAD, ((0, 0), (1, 0), (0, 1), (1, 1)))
    assert midpoint_sigma(record, arc, "cell_rise", one_step(centre, "X0", 0.3)) == pytest.approx(0.005, rel=1e-9)

    # slew middle at load 0.05: X0 from its neighbours, (0.5 + 1.1) / 2 = 0.8 ns/V, X1 stepped at 0.75 ns/V
    # against their 0.3 ns/V: 8 ps and 6 ps
    upper = Midpoint(MID_SLEW, 0.05, ((0, 1), (1, 1)))
    assert midpoint_sigma(record, arc, "cell_fall", one_step(upper, "X1", 0.75)) == pytest.approx(0.010, rel=1e-9)

    # neither stepped: 8 ps and 0.3 x 8 mV = 2.4 ps
    alone = MidpointRun(upper, (), {kind: 0.1 for kind in KINDS}, {}, {})
    assert midpoint_sigma(record, arc, "cell_fall", alone) == pytest.approx(math.hypot(8, 2.4) * 1e-3, rel=1e-9)

    # the grid slopes may be handed in
    slopes = spread(record, arc, "cell_fall").slopes
    assert midpoint_sigma(record, arc, "cell_fall", alone, slopes) == pytest.approx(math.hypot(8, 2.4) * 1e-3,
                                                                                   rel=1e-9)


def test_midpoint_sigma_of_a_device_below_the_step():
    # X1 at 1.5 mV is stepped by 1.5 mV each way: 0.75 ns/V is 1.125 ps up and down
    record = linear_record()
    devices = (LINEAR_DEVICES[0], replace(LINEAR_DEVICES[1], mean=1.5e-3))
    record = replace(record, devices=devices, draws=record.draws - [0, 0.008 - 1.5e-3])
    upper = Midpoint(MID_SLEW, 0.05, ((0, 1), (1, 1)))
    run = MidpointRun(upper, ("X1",), {kind: 0.1 for kind in KINDS},
                      {"X1": {kind: 0.1 + 0.75 * 1.5e-3 for kind in KINDS}},
                      {"X1": {kind: 0.1 - 0.75 * 1.5e-3 for kind in KINDS}})
    assert midpoint_sigma(record, record.arcs[0], "cell_fall", run) == pytest.approx(0.010, rel=1e-9)


def test_midpoint_run_found_once():
    arc = linear_record().arcs[0]
    assert midpoint_run(arc, MID_SLEW, 0.05).midpoint.neighbours == ((0, 1), (1, 1))
    with pytest.raises(LvfError, match=re.escape("A->Y at no side pins: 0 midpoint runs at slew 0.255, "
                                                 "load 0.04, expected one")):
        midpoint_run(arc, MID_SLEW, 0.04)
    doubled = replace(arc, between=arc.between + arc.between[:1])
    with pytest.raises(LvfError, match="2 midpoint runs at slew 0.255, load 0.001, expected one"):
        midpoint_run(doubled, MID_SLEW, 0.001)


# -- Between the points --------------------------------------------------------

def flat_record(slope, slews=GRID_SLEWS, loads=GRID_LOADS):
    """A record on the 3 by 4 grid whose first-order sigma is slope times 10 mV everywhere, from X0 alone."""
    draws = linear_draws()
    shape = (len(slews), len(loads))
    arc = linear_arc(draws, {"X0": np.full(shape, slope), "X1": np.zeros(shape)}, slews, loads)
    return hand_record([arc], Settings(samples=50, step=STEP), LINEAR_DEVICES, draws)


def judged(record, *tables):
    """Worst, where and median of written tables given as (label, values) over the record's first arc."""
    written = [WrittenSigma(label, record.arcs[0].index_1, record.arcs[0].index_2, values, record.arcs[:1])
               for label, values in tables]
    return between_figures(between_points(record, "cell_rise", written), record.time_scale)


def by_place(points):
    return {(round(point.midpoint.slew, 12), round(point.midpoint.load, 12)): point for point in points}


# ns, every entry its own
WRITTEN = np.array([[0.0100, 0.0103, 0.0109, 0.0121],
                    [0.0104, 0.0108, 0.0115, 0.0126],
                    [0.0111, 0.0116, 0.0124, 0.0138]])


def test_between_lookup_off_the_grid():
    record = flat_record(1.0)
    points = between_points(record, "cell_rise", [WrittenSigma("A->Y", GRID_SLEWS, GRID_LOADS, WRITTEN,
                                                               record.arcs)])
    assert len(points) == 23
    found = by_place(points)

    # centre of the last cell, (0.0115 + 0.0124 + 0.0126 + 0.0138) / 4, and of the first
    assert found[(0.225, 0.06)].written == pytest.approx(0.012575, rel=1e-12)
    assert found[(0.03, 0.002)].written == pytest.approx(0.010375, rel=1e-12)

    # last slew interval at the last load, last load interval at the last slew
    assert found[(0.225, 0.1)].written == pytest.approx(0.0132, rel=1e-12)
    assert found[(0.4, 0.06)].written == pytest.approx(0.0131, rel=1e-12)

    # 1 ns/V times 10 mV everywhere; the last centre is 2.575 ps above it, 1.5 ps allowed
    assert all(point.reference == pytest.approx(0.01, rel=1e-9) for point in points)
    assert all(point.state is record.arcs[0] and point.label == "A->Y" for point in points)
    assert found[(0.225, 0.06)].ratio_to_bound(5e-4) == pytest.approx(2.575 / 1.5, rel=1e-9)


# The last slew's last load interval holds the offset whole, its neighbours half of it
@pytest.mark.parametrize("slope, offset, margin", [
    # 15 % of 10 ps is 1.5 ps
    (1.0, 1.5e-3 * INSIDE, INSIDE),
    (1.0, 1.5e-3 * PAST, PAST),
    (1.0, -1.5e-3 * INSIDE, INSIDE),
    (1.0, -1.5e-3 * PAST, PAST),
    # 15 % of 1 ps is 0.15 ps, so the floor of 0.5 ps decides
    (0.1, 5e-4 * INSIDE, INSIDE),
    (0.1, 5e-4 * PAST, PAST),
    (0.1, -5e-4 * PAST, PAST),
])
def test_between_allowance_at_each_limit(slope, offset, margin):
    record = flat_record(slope)
    table = np.full((3, 4), slope * 0.01)
    table[2, 2:] += offset
    worst, where, median = judged(record, ("A->Y", table))
    assert worst == pytest.approx(margin, rel=1e-7)
    assert where == "A->Y (no side pins) slew 0.4, load 0.06"
    assert median == pytest.approx(1.0, rel=1e-12)
    result = ClassResult(INVERTER, "cell_rise", 12, 0.5, 0.5, 1.0, "", "", 200, worst, median, where)
    assert result.passed == (margin < 1)


@pytest.mark.parametrize("first, second", [(0.8, 0.6), (0.6, 0.8)])
def test_worst_midpoint_in_either_order(first, second):
    record = flat_record(1.0)
    table = np.full((3, 4), 0.01)
    table[0, :2] += 1.5e-3 * first
    table[2, 2:] -= 1.5e-3 * second
    worst, where, _ = judged(record, ("A->Y", table))
    assert worst == pytest.approx(0.8, rel=1e-7)
    assert where == ("A->Y (no side pins) slew 0.01, load 0.002" if first > second
                     else "A->Y (no side pins) slew 0.4, load 0.06")

    # and over two tables
    tables = [np.full((3, 4), 0.01) for _ in range(2)]
    tables[0][1, 1:3] += 1.5e-3 * first
    tables[1][1, 1:3] += 1.5e-3 * second
    worst, where, _ = judged(record, ("first", tables[0]), ("second", tables[1]))
    assert worst == pytest.approx(0.8, rel=1e-7)
    assert where == f"{'first' if first > second else 'second'} (no side pins) slew 0.05, load 0.0115"


def hand_point(written, slew=0.03, label="A->Y", state=None):
    state = state or ArcRecord("Y", "A", (("B", 1),), "negative_unate", "B", LVF_SLEWS, LVF_LOADS, {}, {}, {}, {})
    return BetweenPoint(label, Midpoint(slew, 0.002, ((0, 0), (1, 0))), written, 0.01, state)


@pytest.mark.parametrize("ratios, median", [
    ((1.3, 0.9, 1.1), 1.1),
    ((0.9, 1.1, 1.3), 1.1),
    ((1.1, 1.3, 0.9), 1.1),
    ((1.2, 0.9, 1.3, 1.0), 1.1),
])
def test_between_median(ratios, median):
    points = [hand_point(0.01 * ratio, slew=0.01 * (number + 1)) for number, ratio in enumerate(ratios)]
    assert between_figures(points, 1e-9)[2] == pytest.approx(median, rel=1e-12)


@pytest.mark.parametrize("first, second", [(1.2, 0.75), (0.75, 1.2)])
def test_between_figures_worst_in_either_order(first, second):
    # 2 ps off 10 ps over 1.5 ps, and 2.5 ps under it
    points = [hand_point(0.01 * first, slew=0.03), hand_point(0.01 * second, slew=0.05)]
    worst, where, median = between_figures(points, 1e-9)
    assert worst == pytest.approx(2.5 / 1.5, rel=1e-9)
    assert where == f"A->Y (B=1) slew {0.03 if first < second else 0.05:g}, load 0.002"
    assert median == pytest.approx((first + second) / 2, rel=1e-12)

    # in picoseconds the floor is 0.5 of the unit
    points = [hand_point(10.0 * first, slew=0.03), hand_point(10.0 * second, slew=0.05)]
    points = [replace(point, reference=10.0) for point in points]
    assert between_figures(points, 1e-12)[0] == pytest.approx(2.5 / 1.5, rel=1e-9)


def test_between_refuses_a_missing_run():
    record = flat_record(1.0)
    arc = replace(record.arcs[0], between=record.arcs[0].between[:-1])
    with pytest.raises(LvfError, match=re.escape("A->Y at no side pins: 0 midpoint runs at slew 0.225, load 0.06, "
                                                 "expected one")):
        judged(replace(record, arcs=(arc,)), ("A->Y", WRITTEN))


def test_between_refuses_a_zero_reference():
    with pytest.raises(LvfError, match=re.escape("A->Y cell_rise at slew 0.03, load 0.001: the first-order sigma "
                                                 "is 0, so no error can be formed")):
        judged(flat_record(0.0), ("A->Y", WRITTEN))


def test_between_refuses_a_table_unlike_the_run():
    record = flat_record(1.0)
    moved = WrittenSigma("A->Y", (0.01, 0.05, 0.5), GRID_LOADS, WRITTEN, record.arcs)
    with pytest.raises(LvfError, match=re.escape("A->Y: written on (0.01, 0.05, 0.5) by")):
        between_points(record, "cell_rise", [moved])
    cut = WrittenSigma("A->Y", GRID_SLEWS, GRID_LOADS, WRITTEN[:, :3], record.arcs)
    with pytest.raises(LvfError, match=re.escape("A->Y: table is (3, 3), not 3 by 4")):
        between_points(record, "cell_rise", [cut])
    with pytest.raises(LvfError, match="cell_rise has no midpoint to judge"):
        between_points(record, "cell_rise", [])


# -- Written tables ------------------------------------------------------------

CROSSING_LOADS = (0.001, 0.01, 0.1)
RISING = np.array([[1.0, 2.0, 3.0], [1.0, 2.0, 3.0]])   # ns per V


def crossing_record(order=1):
    """Two states of A->Y whose sigmas cross at the middle load: 10, 20 and 30 ps at B=0, the reverse at B=1."""
    draws = linear_draws()
    arcs = [linear_arc(draws, {"X0": slopes, "X1": np.zeros((2, 3))}, LVF_SLEWS, CROSSING_LOADS,
                       (("B", level),), condition)
            for level, condition, slopes in ((0, "!B", RISING), (1, "B", RISING[:, ::-1]))]
    return hand_record(arcs[::order], Settings(samples=50, step=STEP), LINEAR_DEVICES, draws)


@pytest.mark.parametrize("order", [1, -1])
def test_record_tables_of_two_states(order):
    record = crossing_record(order)
    tables = record_tables(record, "cell_fall")
    assert [table.label for table in tables][0] == "A->Y (negative_unate)"
    assert sorted(table.label for table in tables[1:]) == ["A->Y (negative_unate) when !B",
                                                           "A->Y (negative_unate) when B"]
    np.testing.assert_allclose(tables[0].values, [[0.03, 0.02, 0.03]] * 2, rtol=1e-9)
    assert tables[0].arcs == record.arcs
    for table in tables[1:]:
        (state,) = table.arcs
        np.testing.assert_allclose(table.values, state.samples["cell_fall"].std(axis=0, ddof=1), rtol=1e-12)
        assert table.label.endswith(f"when {state.when}")


def test_record_tables_of_one_state():
    (table,) = record_tables(flat_record(1.0), "rise_transition")
    assert table.label == "A->Y (negative_unate)"
    np.testing.assert_allclose(table.values, np.full((3, 4), 0.01), rtol=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_default_table_against_the_largest_state(order):
    record = crossing_record(order)
    points = between_points(record, "cell_rise", record_tables(record, "cell_rise"))
    # three tables of 3 slew middles, 2 by 2 load middles and 2 centres
    assert len(points) == 3 * 9
    assert max(point.ratio_to_bound(5e-4) for point in points) < 1e-9

    # below the middle load B=1 gives the default's reference, above it B=0
    default = by_place([point for point in points if point.label == "A->Y (negative_unate)"])
    assert default[(0.01, 0.0055)].state.when == "B"
    assert default[(0.5, 0.0055)].reference == pytest.approx(0.025, rel=1e-9)
    assert default[(MID_SLEW, 0.055)].state.when == "!B"

    # a default table that holds one state's sigma misses the other's 30 ps by 20 ps, 4.44 times 4.5 ps
    for condition, place in (("!B", "load 0.001"), ("B", "load 0.1")):
        state = next(arc for arc in record.arcs if arc.when == condition)
        sigma = state.samples["cell_rise"].std(axis=0, ddof=1)
        table = WrittenSigma("A->Y (negative_unate)", LVF_SLEWS, CROSSING_LOADS, sigma, record.arcs)
        worst, where, _ = between_figures(between_points(record, "cell_rise", [table]), 1e-9)
        assert worst == pytest.approx(20 / 4.5, rel=1e-9)
        other = "B=1" if condition == "!B" else "B=0"
        assert where == f"A->Y (negative_unate) ({other}) slew 0.255, {place}"


def test_class_results_of_two_states():
    for result in class_results(crossing_record()):
        assert result.between < 1e-9
        assert result.between_ratio == pytest.approx(1.0, rel=1e-9)
        assert result.passed


# -- Midpoint decks ------------------------------------------------------------

# X0 carries over 99 % of the variance at three grid points, not at the fourth:
# 10 ps against 0.8 ps, and 1 ps against 8 ps at slew 0.5, load 0.05
STEPPED_SLOPES = {"X0": [[1.0, 1.0], [1.0, 0.1]], "X1": [[0.1, 0.1], [0.1, 1.0]]}


def test_plan_between_steps_the_devices_that_matter(tmp_path, header):
    draws = linear_draws()
    record = hand_record([linear_arc(draws, STEPPED_SLOPES)], Settings(samples=50, step=STEP), LINEAR_DEVICES,
                         draws)
    netlist = parametrised_inverter(tmp_path)
    plan = plan_between(record, header, kit.AGED, netlist, CALIBRATIONS, RANGES)

    assert [(layout([point])[0], names) for point, names in plan.stepped[0].items()] == [
        ((0.255, 0.001, ((0, 0), (1, 0))), {"X0"}),
        ((0.255, 0.05, ((0, 1), (1, 1))), {"X0", "X1"}),
        ((0.01, 0.0255, ((0, 0), (0, 1))), {"X0"}),
        ((0.5, 0.0255, ((1, 0), (1, 1))), {"X0", "X1"}),
        ((0.255, 0.0255, ((0, 0), (1, 0), (0, 1), (1, 1))), {"X0", "X1"})]

    # one deck per midpoint slew, with the steps of every device that one of its midpoints needs
    assert plan.deck_arcs == [0, 0, 0]
    assert plan.deck_points == [[(0.01, MID_LOAD)], [(MID_SLEW, 0.001), (MID_SLEW, MID_LOAD), (MID_SLEW, 0.05)],
                                [(0.5, MID_LOAD)]]
    assert [[case.label for case in cases] for cases in plan.deck_cases] == [
        ["nominal", "plus_x0", "minus_x0"], ["nominal", "plus_x0", "minus_x0", "plus_x1", "minus_x1"],
        ["nominal", "plus_x0", "minus_x0", "plus_x1", "minus_x1"]]
    assert plan.deck_cases[0][1].shifts == pytest.approx((0.022, 0.008), rel=1e-12)
    assert between_costs(plan) == [3, 15, 5]
    assert plan.decks[1].name == (f"lvf {kit.AGED.name} {INVERTER} A->Y (no side pins, negative_unate) midpoints "
                                  f"at slew 0.255 cases 1")
    assert {name.split("_x_")[1][:3] for name in plan.decks[1].measures} == {"0_0", "0_1", "0_2"}
    alone = lvf_deck(Arc(INVERTER, "Y", "A", SideState((), "negative_unate"),
                         Grid((MID_SLEW,), (0.001, MID_LOAD, 0.05))),
                     header, kit.AGED, netlist, LINEAR_DEVICES, plan.deck_cases[1], CALIBRATIONS, RANGES, "alone")
    assert plan.decks[1].text == alone.text

    # two cases to a session
    small = plan_between(replace(record, settings=Settings(samples=50, step=STEP, batch=2)), header, kit.AGED,
                         netlist, CALIBRATIONS, RANGES)
    assert [len(cases) for cases in small.deck_cases] == [2, 1, 2, 2, 1, 2, 2, 1]
    assert small.decks[2].name.endswith("midpoints at slew 0.255 cases 1")
    assert small.decks[4].name.endswith("midpoints at slew 0.255 cases 3")

    # what the decks would measure comes back as the record keeps it
    results = []
    for points, cases in zip(plan.deck_points, plan.deck_cases):
        measures = {}
        for case in cases:
            for j, (slew, load) in enumerate(points):
                for edge in ("rise", "fall"):
                    measures.update(fine_measures(case.label, f"0_{j}", edge,
                                                  *midpoint_timing(0, case.label, slew, load, edge)))
        results.append(Result(measures=measures))
    (entries,) = collect_between(plan, record, header, kit.AGED, results)
    assert [(entry["neighbours"], entry["stepped"]) for entry in entries] == [
        ([[0, 0], [1, 0]], ["X0"]), ([[0, 1], [1, 1]], ["X0", "X1"]), ([[0, 0], [0, 1]], ["X0"]),
        ([[1, 0], [1, 1]], ["X0", "X1"]), ([[0, 0], [1, 0], [0, 1], [1, 1]], ["X0", "X1"])]
    assert entries[3]["plus"]["X1"]["cell_rise"] == pytest.approx(
        expected_midpoint(0, "plus_x1", 0.5, MID_LOAD, "cell_rise"), rel=1e-9)


# -- Class results -------------------------------------------------------------

EVEN = 0.01     # ns, sigma of every entry that a case leaves alone


def spread_arc(related, side):
    return ArcRecord("Y", related, ((side, 1),), "negative_unate", side, LVF_SLEWS, LVF_LOADS,
                     {"cell_rise": None}, {}, {}, {})


def classes(monkeypatch, tables):
    """class_results over arcs whose three sigmas are given by hand, by arc: (monte_carlo, first_order,
    sensitivity) on the 2 by 2 LVF grid."""
    arcs = [spread_arc("A", "B"), spread_arc("B", "A")][:len(tables)]
    given = {id(arc): table for arc, table in zip(arcs, tables)}

    def by_hand(record, arc, kind):
        monte_carlo, first_order, sensitivity = (np.asarray(item, dtype=float) for item in given[id(arc)])
        return Spread(monte_carlo, np.zeros((2, 2)), first_order, sensitivity, np.zeros((2, 2)), {})

    # the between-points row inside its bounds, so that the other rows decide
    def between(points, time_scale):
        return 0.5, "A->Y (B=1) slew 0.255, load 0.001", 1.0

    monkeypatch.setattr(lvf, "spread", by_hand)
    monkeypatch.setattr(lvf, "record_tables", lambda record, kind: [])
    monkeypatch.setattr(lvf, "between_points", lambda record, kind, tables: [])
    monkeypatch.setattr(lvf, "between_figures", between)
    (result,) = class_results(hand_record(arcs, Settings(), (), np.zeros((200, 0))))
    assert (result.between, result.between_ratio) == (0.5, 1.0)
    return result


def one_entry(monte_carlo, first_order, sensitivity, where=(0, 1)):
    """Every entry at EVEN but one."""
    tables = [np.full((2, 2), EVEN) for _ in range(3)]
    for table, value in zip(tables, (monte_carlo, first_order, sensitivity)):
        table[where] = value
    return tables




@pytest.mark.parametrize("figure, margin, entry", [
    # linearity: 15 % of a 1 ps first-order sigma, and 3 fs (3e-6 ns) against a 1 fs one
    ("linearity", INSIDE, (1e-3 * (1 + SHARE * INSIDE), 1e-3, 1e-3 * (1 + SHARE * INSIDE))),
    ("linearity", PAST,   (1e-3 * (1 + SHARE * PAST), 1e-3, 1e-3 * (1 + SHARE * PAST))),
    ("linearity", PAST,   (1e-3 * (1 - SHARE * PAST), 1e-3, 1e-3 * (1 - SHARE * PAST))),
    ("linearity", INSIDE, (1e-6 + 3e-6 * INSIDE, 1e-6, 1e-6 + 3e-6 * INSIDE)),
    ("linearity", PAST,   (1e-6 + 3e-6 * PAST, 1e-6, 1e-6 + 3e-6 * PAST)),
    # agreement: 15 % of a 10 ps sensitivity sigma, and 0.5 ps (5e-4 ns) against a 1 ps one
    ("agreement", INSIDE, (EVEN * (1 + SHARE * INSIDE), EVEN * (1 + SHARE * INSIDE), EVEN)),
    ("agreement", PAST,   (EVEN * (1 + SHARE * PAST), EVEN * (1 + SHARE * PAST), EVEN)),
    ("agreement", PAST,   (EVEN * (1 - SHARE * PAST), EVEN * (1 - SHARE * PAST), EVEN)),
    ("agreement", INSIDE, (1e-3 + 5e-4 * INSIDE, 1e-3 + 5e-4 * INSIDE, 1e-3)),
    ("agreement", PAST,   (1e-3 + 5e-4 * PAST, 1e-3 + 5e-4 * PAST, 1e-3)),
])
def test_allowance_at_each_limit(monkeypatch, figure, margin, entry):
    result = classes(monkeypatch, [one_entry(*entry)])
    assert getattr(result, figure) == pytest.approx(margin, rel=1e-8)
    other = "agreement" if figure == "linearity" else "linearity"
    assert getattr(result, other) < 1
    assert result.median_ratio == pytest.approx(1.0, rel=1e-12)
    assert result.passed == (margin < 1)


@pytest.mark.parametrize("ratio, margin", [
    (1 + SHARE * INSIDE, INSIDE), (1 + SHARE * PAST, PAST), (1 - SHARE * INSIDE, INSIDE), (1 - SHARE * PAST, PAST),
])
def test_median_ratio_at_its_limit(monkeypatch, ratio, margin):
    # 1 ps sensitivity sigma, so that 0.15 ps stays inside the 0.5 ps agreement floor
    sigma = np.full((2, 2), 1e-3)
    result = classes(monkeypatch, [(sigma * ratio, sigma * ratio, sigma)])
    assert result.median_ratio == pytest.approx(ratio, rel=1e-12)
    assert result.median_error == pytest.approx(margin, rel=1e-8)
    assert result.agreement < 1 and result.linearity < 1
    assert result.passed == (margin < 1)


def test_worst_entry_in_either_arc(monkeypatch):
    def arc(linearity_at=None, linearity=0.0, agreement_at=None, agreement=0.0):
        monte_carlo = np.full((2, 2), EVEN)
        first_order, sensitivity = monte_carlo.copy(), monte_carlo.copy()
        if linearity_at is not None:
            first_order[linearity_at] = EVEN / (1 + SHARE * linearity)
        if agreement_at is not None:
            sensitivity[agreement_at] = EVEN / (1 + SHARE * agreement)
        return monte_carlo, first_order, sensitivity

    # linearity worst in the first arc, agreement worst in the second
    result = classes(monkeypatch, [arc((1, 0), 0.8, (0, 0), 0.3), arc((0, 1), 0.5, (1, 1), 0.6)])
    assert result.linearity == pytest.approx(0.8, rel=1e-9)
    assert result.linearity_where == "A->Y (B=1) slew 0.5, load 0.001"
    assert result.agreement == pytest.approx(0.6, rel=1e-9)
    assert result.agreement_where == "B->Y (A=1) slew 0.5, load 0.05"

    # and the other way round
    result = classes(monkeypatch, [arc((1, 0), 0.5, (0, 0), 0.6), arc((0, 1), 0.8, (1, 1), 0.3)])
    assert result.linearity == pytest.approx(0.8, rel=1e-9)
    assert result.linearity_where == "B->Y (A=1) slew 0.01, load 0.05"
    assert result.agreement == pytest.approx(0.6, rel=1e-9)
    assert result.agreement_where == "A->Y (B=1) slew 0.01, load 0.001"
    assert result.entries == 8


@pytest.mark.filterwarnings("ignore:divide by zero")
def test_zero_sensitivity_refused(monkeypatch):
    with pytest.raises(LvfError, match="cell_rise has a sensitivity sigma of zero, so its ratio is undefined"):
        classes(monkeypatch, [one_entry(EVEN, EVEN, 0.0, (1, 1))])


def test_not_finite_sigma_refused():
    with pytest.raises(LvfError, match="a sigma to compare is not finite"):
        error_ratio([[0.01, math.nan]], [[0.01, 0.01]], 0.15, 3e-6)
    with pytest.raises(LvfError, match="a sigma to compare is not finite"):
        error_ratio([[0.01, 0.01]], [[math.inf, 0.01]], 0.15, 3e-6)


def test_error_ratio_by_hand():
    # 0.2 ps off 1 ps: 15 % allows 0.15 ps; 0.2 ps off 1 fs: the 3 fs floor
    ratios = error_ratio([1.2e-3, 1.2e-6 + 1e-6], [1e-3, 1.2e-6], 0.15, 3e-6)
    np.testing.assert_allclose(ratios, [0.2 / 0.15, 1 / 3], rtol=1e-9)


@pytest.mark.parametrize("linearity, agreement, median, passed", [
    (1.0, 1.0, 1.0, True),
    (1.0 + 1e-9, 0.5, 1.0, False),
    (0.5, 1.0 + 1e-9, 1.0, False),
    (0.5, 0.5, 1 + 0.15 * PAST, False),
    (0.5, 0.5, 1 - 0.15 * INSIDE, True),
])
def test_class_result_passed_and_key(linearity, agreement, median, passed):
    result = ClassResult(INVERTER, "cell_fall", 16, linearity, agreement, median, "", "", between=0.5,
                         between_ratio=1.0)
    assert result.passed is passed
    assert result.key == "inv_1/cell_fall"


@pytest.mark.parametrize("between, ratio, error, passed", [
    (1.0, 1.0, 0.0, True),
    (1.0 + 1e-9, 1.0, 0.0, False),
    (0.5, 1 + SHARE * INSIDE, INSIDE, True),
    (0.5, 1 + SHARE * PAST, PAST, False),
    (0.5, 1 - SHARE * INSIDE, INSIDE, True),
    (0.5, 1 - SHARE * PAST, PAST, False),
])
def test_class_result_between_limits(between, ratio, error, passed):
    result = ClassResult(INVERTER, "cell_fall", 16, 0.5, 0.5, 1.0, "", "", 200, between, ratio, "")
    assert result.between_error == pytest.approx(error, rel=1e-8, abs=1e-12)
    assert result.passed is passed


@pytest.mark.parametrize("between, ratio", [(math.nan, 1.0), (0.5, math.nan), (math.nan, math.nan)])
def test_class_result_without_between_figures_fails(between, ratio):
    assert not ClassResult(INVERTER, "cell_fall", 16, 0.5, 0.5, 1.0, "", "", 200, between, ratio, "").passed
    assert not ClassResult(INVERTER, "cell_fall", 16, 0.5, 0.5, 1.0, "", "").passed


# -- Default group sigma -------------------------------------------------------

# Two states on a 2 by 3 LVF grid, each with the larger sigma at three entries
SIGMA_FIRST = np.array([[0.0011, 0.0032, 0.0013],
                        [0.0034, 0.0015, 0.0036]])
SIGMA_SECOND = np.array([[0.0021, 0.0022, 0.0023],
                         [0.0024, 0.0025, 0.0026]])
LARGEST = np.array([[0.0021, 0.0032, 0.0023],
                    [0.0034, 0.0025, 0.0036]])


def test_largest_sigma_entry_by_entry():
    np.testing.assert_array_equal(largest_sigma([SIGMA_FIRST, SIGMA_SECOND]), LARGEST)
    np.testing.assert_array_equal(largest_sigma([SIGMA_SECOND, SIGMA_FIRST]), LARGEST)
    np.testing.assert_array_equal(largest_sigma([SIGMA_FIRST]), SIGMA_FIRST)


def test_largest_sigma_refusals():
    with pytest.raises(LvfError, match="no sigma table to merge"):
        largest_sigma([])
    with pytest.raises(LvfError, match=re.escape("sigma tables of shapes [(2, 2), (2, 3)] cannot be merged")):
        largest_sigma([SIGMA_FIRST, SIGMA_SECOND[:, :2]])


@pytest.mark.parametrize("samples, passed", [(199, True), (200, False)])
def test_agreement_decides_only_at_200_samples(samples, passed):
    # linearity met, agreement missed: below 200 samples a sigma's standard
    # error is above 5%, so only linearity can leave the class out there
    result = ClassResult(INVERTER, "cell_rise", 16, 0.5, 1.5, 1.2, "", "", samples, 0.5, 1.0)
    assert result.agreement_judged is (samples >= 200)
    assert result.passed is passed
    assert not ClassResult(INVERTER, "cell_rise", 16, 1.01, 0.5, 1.0, "", "", samples, 0.5, 1.0).passed

    # the between-points row decides at every sample count
    assert not ClassResult(INVERTER, "cell_rise", 16, 0.5, 1.5, 1.2, "", "", samples, 1.01, 1.0).passed
