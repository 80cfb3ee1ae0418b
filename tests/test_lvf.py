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
from wearout.lvf import (ArcRecord, Case, device_steps, CellPlan, ClassResult, Device, LvfError, Record, Settings, Spread,
                         aged_devices, batches, check_knobs, class_results, collect, deck_costs, error_ratio,
                         grid_positions, knob_values, lvf_deck, lvf_grid, merged_sigma, plan_cell, read_record,
                         sample_cases, sensitivity_cases, spread, subset, write_record)
from wearout.netlist import read_cell
from wearout.nldm import Arc, ArcError, Grid
from wearout.spice import Deck, Result

ROOT = Path(__file__).resolve().parents[1]
HEADER = ROOT / "tests" / "cases" / "liberty" / "header_20_80.lib"
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
CARD = ROOT / "models" / "ageing" / "sky130_default.toml"
INVERTER = "sky130_fd_sc_hd__inv_1"
NOTE = "aged by wearout from tests; generated, do not edit"

# Measured (dVth, loss) = M (dvth, dmu) with M = [[0.5, 0], [0.1, 0.25]],
# so dvth = 2 dVth and dmu = 4 (loss - 0.1 dvth)
MATRIX = ((0.5, 0.0), (0.1, 0.25))
NFET = Geometry("nfet", 0.65, 0.15)
PFET = Geometry("pfet", 1.0, 0.15)
CALIBRATIONS = {geometry: Calibration(geometry, (0.05, 0.2), MATRIX) for geometry in (NFET, PFET)}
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


def test_plan_gives_one_deck_per_batch(tmp_path, header):
    arc = inverter_arc((0.01, 0.05, 0.1, 0.5, 1.5), (0.001, 0.005, 0.01, 0.05, 0.1))
    settings = Settings(samples=50, batch=25)
    plan = plan_cell(INVERTER, kit.AGED, aged_inverter(tmp_path), [arc], header, load_card(CARD), CALIBRATIONS,
                     RANGES, settings, tmp_path)

    # 50 samples, the nominal case and two per device: 55 cases in batches of 25
    assert plan.draws.shape == (50, 2)
    assert plan.arcs[0].grid == Grid((0.01, 0.1, 0.5, 1.5), (0.001, 0.01, 0.05, 0.1))
    assert [len(cases) for cases in plan.deck_cases] == [25, 25, 5]
    assert [deck.name.rsplit(" ", 4)[1:] for deck in plan.decks] == [
        ["cases", "1", "to", "25"], ["cases", "26", "to", "50"], ["cases", "51", "to", "55"]]
    labels = [case.label for cases in plan.deck_cases for case in cases]
    assert labels == [f"s{index:03d}" for index in range(50)] + ["nominal", "plus_x0", "minus_x0", "plus_x1",
                                                                  "minus_x1"]
    for deck, cases in zip(plan.decks, plan.deck_cases):
        assert {name.split("_x_")[0] for name in deck.measures} == {case.label for case in cases}
        assert deck.text.count("\nreset\n") == len(cases)
    assert deck_costs(plan) == [25 * 16, 25 * 16, 5 * 16]
    assert (tmp_path / f"{INVERTER}.param.sp").is_file()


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
    settings = Settings(samples=50, batch=25)
    rng = np.random.default_rng(11)
    draws = np.array([device.mean for device in RECORD_DEVICES]) + 2e-3 * rng.random((50, 3))
    arcs = nand_arcs()
    cases = sample_cases(draws) + sensitivity_cases(RECORD_DEVICES, settings.step)
    plan = CellPlan(NAND, kit.AGED, RECORD_DEVICES, draws, arcs, [], [], [], settings)
    results = []
    for index, arc in enumerate(arcs):
        for group in batches(cases, settings.batch):
            measures = {}
            for case in group:
                number = cases.index(case)
                for i, j in arc.grid.points():
                    for edge in ("rise", "fall"):
                        measures.update(fine_measures(case.label, f"{i}_{j}", edge,
                                                      *timing(index, number, i, j, edge)))
            plan.decks.append(Deck(f"fake {len(plan.decks)}", "* no transient"))
            plan.deck_arcs.append(index)
            plan.deck_cases.append(group)
            results.append(Result(measures=measures))
    return plan, cases, results


def expected_table(arc_index, case_index, kind):
    """Table of one case in ns on the LVF grid; a negative_unate arc's rise input gives the output fall."""
    edge = "rise" if kind in ("cell_fall", "fall_transition") else "fall"
    part = 0 if kind.startswith("cell_") else 1
    return np.array([[timing(arc_index, case_index, i, j, edge)[part] * 1e9 for j in range(2)] for i in range(2)])


@pytest.fixture
def record_data(header):
    plan, cases, results = fake_plan()
    return collect(plan, header, results, "run 7")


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


def test_collect_refuses_wrong_count_and_missing_measure(header):
    plan, _, results = fake_plan()
    with pytest.raises(LvfError, match=f"{NAND}: 5 results for 6 decks"):
        collect(plan, header, results[:5], "run 7")

    del results[1].measures["s031_x_1_0_fall_out_f"]
    message = f"{NAND} A->Y (B=1, negative_unate) case s031 point 1,0 fall: no measure s031_x_1_0_fall_out_f"
    with pytest.raises(ArcError, match=re.escape(message)):
        collect(plan, header, results, "run 7")


def write_json(tmp_path, data):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    return path


def rename(mapping, old, new):
    mapping[new] = mapping.pop(old)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.update(format=2), "record format 2, expected 1"),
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


def linear_record(samples=50):
    """A record whose samples are exactly BASE + SLOPE_0 dV0 + SLOPE_1 dV1 over its draws."""
    rng = np.random.default_rng(3)
    means = np.array([device.mean for device in LINEAR_DEVICES])
    draws = means + rng.normal(0.0, 1.0, (samples, 2)) * np.array([0.01, 0.008])

    def table(shifts):
        return BASE + SLOPE_0 * shifts[0] + SLOPE_1 * shifts[1]

    nominal = table(means)
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    arc = ArcRecord(
        "Y", "A", (), "negative_unate", None, LVF_SLEWS, LVF_LOADS,
        {kind: np.array([table(row) for row in draws]) for kind in kinds},
        {kind: nominal for kind in kinds},
        {kind: {"X0": table(means + [STEP, 0]), "X1": table(means + [0, STEP])} for kind in kinds},
        {kind: {"X0": table(means - [STEP, 0]), "X1": table(means - [0, STEP])} for kind in kinds})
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

    monkeypatch.setattr(lvf, "spread", by_hand)
    (result,) = class_results(hand_record(arcs, Settings(), (), np.zeros((200, 0))))
    return result


def one_entry(monte_carlo, first_order, sensitivity, where=(0, 1)):
    """Every entry at EVEN but one."""
    tables = [np.full((2, 2), EVEN) for _ in range(3)]
    for table, value in zip(tables, (monte_carlo, first_order, sensitivity)):
        table[where] = value
    return tables


SHARE = 0.15
INSIDE, PAST = 1 - 1e-6, 1 + 1e-6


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
    result = ClassResult(INVERTER, "cell_fall", 16, linearity, agreement, median, "", "")
    assert result.passed is passed
    assert result.key == "inv_1/cell_fall"


# -- Merged sigma --------------------------------------------------------------

# NLDM tables of two states on a 3 by 4 grid; the LVF points are rows 0 and 2 and
# columns 0, 1 and 3. Row 1 and column 2 lie off the LVF grid, where the second
# state is far larger so that a wrong position would show.
POSITIONS = ([0, 2], [0, 1, 3])
NLDM_FIRST = np.array([[0.031, 0.072, 0.100, 0.153],
                       [0.040, 0.050, 0.060, 0.070],
                       [0.044, 0.065, 0.100, 0.186]])
NLDM_SECOND = np.array([[0.036, 0.068, 9.000, 0.159],
                        [9.000, 9.000, 9.000, 9.000],
                        [0.041, 0.077, 9.000, 0.172]])
SIGMA_FIRST = np.array([[0.0011, 0.0012, 0.0013],
                        [0.0014, 0.0015, 0.0016]])
SIGMA_SECOND = np.array([[0.0021, 0.0022, 0.0023],
                         [0.0024, 0.0025, 0.0026]])
# at the LVF points the second state wins at (0, 0), (0, 3) and (2, 1), the first elsewhere
MERGED = np.array([[0.0021, 0.0012, 0.0023],
                   [0.0014, 0.0025, 0.0016]])


def test_merged_sigma_from_the_larger_state():
    np.testing.assert_array_equal(merged_sigma([NLDM_FIRST, NLDM_SECOND], [SIGMA_FIRST, SIGMA_SECOND], POSITIONS),
                                  MERGED)
    np.testing.assert_array_equal(merged_sigma([NLDM_SECOND, NLDM_FIRST], [SIGMA_SECOND, SIGMA_FIRST], POSITIONS),
                                  MERGED)
    np.testing.assert_array_equal(merged_sigma([NLDM_FIRST], [SIGMA_FIRST], POSITIONS), SIGMA_FIRST)


def test_merged_sigma_refusals():
    with pytest.raises(LvfError, match="2 NLDM tables for 1 sigma tables"):
        merged_sigma([NLDM_FIRST, NLDM_SECOND], [SIGMA_FIRST], POSITIONS)
    with pytest.raises(LvfError, match="0 NLDM tables for 0 sigma tables"):
        merged_sigma([], [], POSITIONS)
    with pytest.raises(LvfError, match=re.escape("sigma table is (2, 2), not (2, 3)")):
        merged_sigma([NLDM_FIRST, NLDM_SECOND], [SIGMA_FIRST, SIGMA_SECOND[:, :2]], POSITIONS)


@pytest.mark.parametrize("samples, passed", [(199, True), (200, False)])
def test_agreement_decides_only_at_200_samples(samples, passed):
    # linearity met, agreement missed: below 200 samples a sigma's standard
    # error is above 5%, so only linearity can leave the class out there
    result = ClassResult(INVERTER, "cell_rise", 16, 0.5, 1.5, 1.2, "", "", samples)
    assert result.agreement_judged is (samples >= 200)
    assert result.passed is passed
    assert not ClassResult(INVERTER, "cell_rise", 16, 1.01, 0.5, 1.0, "", "", samples).passed
