# -----------------------------------------------------------------------------
# test_stress.py
# Stress-state classifier on synthetic transients
# -----------------------------------------------------------------------------
import dataclasses
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from wearout.card import AGEING_STATES, QUANTITIES, device_shift, load_card
from wearout.liberty import Pin
from wearout.netlist import read_cell, stages
from wearout.profile import Segment, Stimulus, load_profile, stimulus
from wearout.stress import (
    STATES,
    ClassifyError,
    _classify_run,
    channel_current,
    classify_deck,
    classify_many,
    device_states,
    device_crowbar,
    shifts,
)

ROOT = Path(__file__).resolve().parents[1]
INVERTER = ROOT / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__inv_1.spice"
CARD = ROOT / "models" / "ageing" / "sky130_default.toml"
CLASSIFIER_CASES = ROOT / "tests" / "cases" / "classifier"

VDD = 1.8
VTH = 0.45


@pytest.fixture(scope="module")
def card():
    return load_card(CARD)


@pytest.fixture(scope="module")
def inverter():
    return read_cell(INVERTER)


def labels(state):
    return tuple(STATES[index] for index in state)


def inverter_vectors(input_volts, output_volts, nfet_amps=0.0, pfet_amps=0.0):
    size = len(output_volts)
    return {
        "v(a)": np.broadcast_to(np.asarray(input_volts, float), size).copy(),
        "v(y)": np.asarray(output_volts, float),
        "v(vpwr)": np.full(size, VDD),
        "v(vgnd)": np.zeros(size),
        "@m.xx0.msky130_fd_pr__nfet_01v8[id]": np.broadcast_to(np.asarray(nfet_amps, float), size).copy(),
        "@m.xx1.msky130_fd_pr__pfet_01v8_hvt[id]": np.broadcast_to(np.asarray(pfet_amps, float), size).copy(),
    }


def constant_run(cell, stim, card, output_volts=VDD):
    samples = int(round(stim.stop / stim.step)) + 1
    vectors = inverter_vectors(0.0, np.full(samples, output_volts))
    vectors["time"] = np.arange(samples) * stim.step
    found = stages(cell)
    stage_of = {device: stage.index for stage in found for device in stage.devices}
    vth = {device.name: VTH for device in cell.devices}
    return _classify_run(cell, found, stage_of, stim, vectors, vth, card, VDD)


# -- Limits --------------------------------------------------------------------

# Gate drive less VTH, computed as the classifier does, so the limit is met exactly
NEAR_GATE = VTH + 0.05
FAR_GATE = VTH + 0.5
SATURATION = FAR_GATE - VTH

# gate, drain, crowbar, states
LIMITS = {
    "v_bti_max": ([NEAR_GATE] * 3, [0.1, 0.1 + 1e-6, 0.1 + 1e-6], [0.0, 0.0, 1e-3], ("bti", "drive", "hci")),
    "saturation": ([FAR_GATE] * 3, [SATURATION, SATURATION + 1e-6, SATURATION + 1e-6], [1e-3, 0.0, 1e-3],
                   ("bti", "drive", "hci")),
    "v_off_min": ([0.0] * 3, [0.1, 0.1 - 1e-6, VDD], [0.0] * 3, ("off", "idle", "off")),
    "i_hci_min": ([VDD] * 3, [1.5] * 3, [1e-7, 1e-7 * (1 + 1e-6), 0.0], ("drive", "hci", "drive")),
    "vth": ([VTH, VTH + 1e-6, 0.0], [VDD] * 3, [0.0] * 3, ("off", "drive", "off")),
}


@pytest.mark.parametrize("device_type", ["nfet", "pfet"])
@pytest.mark.parametrize("limit", LIMITS)
def test_limit_at_and_just_past(card, inverter, limit, device_type):
    assert (card.v_bti_max, card.v_off_min, card.i_hci_min) == (0.1, 0.1, 1e-7)
    gate, drain, crowbar, expected = LIMITS[limit]
    vectors = {"v(a)": np.array(gate), "v(y)": np.array(drain), "v(vgnd)": np.zeros(3)}
    device = inverter.device("X0")

    # The pfet gets the nfet picture negated, with VPWR in place of VGND.
    # Negation is exact in floating point, so both types meet each limit exactly.
    if device_type == "pfet":
        vectors = {"v(a)": -vectors["v(a)"], "v(y)": -vectors["v(y)"], "v(vpwr)": np.zeros(3)}
        device = inverter.device("X1")

    state, _, _ = device_states(device, vectors, VTH, np.array(crowbar), card)
    assert labels(state) == expected


# -- Drain and source ----------------------------------------------------------

SWING_INPUT = [0.0, 0.6, 0.9, 1.2, 1.8, 0.0, 1.8]
SWING_OUTPUT = [1.8, 1.7, 0.9, 0.2, 0.0, 1.95, -0.08]


def exchanged(device):
    return dataclasses.replace(device, drain=device.source, source=device.drain)


@pytest.mark.parametrize("name", ["X0", "X1"])
def test_drain_and_source_by_potential(card, inverter, name):
    vectors = inverter_vectors(SWING_INPUT, SWING_OUTPUT)
    crowbar = np.array([0.0, 5e-6, 5e-5, 5e-6, 0.0, 0.0, 0.0])
    device = inverter.device(name)
    state, gate_drive, drain_source = device_states(device, vectors, VTH, crowbar, card)
    swapped = device_states(exchanged(device), vectors, VTH, crowbar, card)

    assert len(set(state)) >= 3
    assert np.array_equal(state, swapped[0])
    assert np.array_equal(gate_drive, swapped[1])
    assert np.array_equal(drain_source, swapped[2])


def test_exchanged_cell_books_the_same(card, inverter):
    vectors = inverter_vectors(SWING_INPUT, SWING_OUTPUT,
                               nfet_amps=[1e-9, 2e-6, 4e-5, 8e-6, 1e-5, 3e-6, 2e-6],
                               pfet_amps=[-1e-5, -8e-6, -4e-5, -2e-6, -1e-9, -3e-6, -2e-6])
    flipped = dataclasses.replace(inverter, devices=[exchanged(device) for device in inverter.devices])
    straight = device_crowbar(inverter, stages(inverter), vectors, 7)
    swapped = device_crowbar(flipped, stages(flipped), vectors, 7)
    for name in ("X0", "X1"):
        assert np.array_equal(straight[name], swapped[name])

    # booked tables
    step = 1e-12
    vectors["time"] = np.arange(7) * step
    stim = Stimulus({}, {}, {}, VDD, 7 * step, step, 100 * step, [Segment("window", 0.0, 7 * step, 1.0)])
    vth = {"X0": VTH, "X1": VTH}
    tables = [_classify_run(cell, stages(cell), {"X0": 0, "X1": 0}, stim, vectors, vth, card, VDD).total
              for cell in (inverter, flipped)]
    pd.testing.assert_frame_equal(*tables)
    assert tables[0]["bti_vth_eq_s"].gt(0).all() and tables[0]["off_vth_eq_s"].gt(0).all()


# -- Crowbar -------------------------------------------------------------------

def test_crowbar_takes_smaller_network(card, inverter):
    (stage,) = stages(inverter)
    assert (stage.pull_up, stage.pull_down) == (("X1",), ("X0",))

    # ngspice reports the pfet channel current as negative. Only magnitudes must count.
    vectors = inverter_vectors(VDD, [0.9, 0.9, 1.9, -0.1],
                               nfet_amps=[2e-6, 5e-6, 2e-6, 4e-6],
                               pfet_amps=[-5e-6, -2e-6, -5e-6, -3e-6])
    crowbar = device_crowbar(inverter, [stage], vectors, 4)
    for name in ("X0", "X1"):
        assert crowbar[name][:2].tolist() == [2e-6, 2e-6]

        # output beyond a rail: the current runs back into that rail, so no path
        assert crowbar[name][2:].tolist() == [0.0, 0.0]


def sharing_vectors(bridge_amps, pull_up_amps=1.2e-7):
    """a21oi_1 with B1 high: X2 discharges Y while X1 and X3 top up a_113_297 through X4."""
    return {
        "v(vpwr)": np.array([VDD]), "v(vgnd)": np.array([0.0]), "v(y)": np.array([0.9]),
        "v(a_113_297)": np.array([1.7]), "v(a_199_47)": np.array([0.0]),
        "@m.xx0.msky130_fd_pr__nfet_01v8[id]": np.array([0.0]),
        "@m.xx1.msky130_fd_pr__pfet_01v8_hvt[id]": np.array([pull_up_amps]),
        "@m.xx2.msky130_fd_pr__nfet_01v8[id]": np.array([5e-5]),
        "@m.xx3.msky130_fd_pr__pfet_01v8_hvt[id]": np.array([pull_up_amps]),
        "@m.xx4.msky130_fd_pr__pfet_01v8_hvt[id]": np.array([bridge_amps]),
        "@m.xx5.msky130_fd_pr__nfet_01v8[id]": np.array([0.0]),
    }


def test_charge_sharing_is_no_crowbar(card):
    cell = read_cell(ROOT / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__a21oi_1.spice")

    # B1's pfet X4 off: the pull-up pfets only top up the inner node
    crowbar = device_crowbar(cell, stages(cell), sharing_vectors(0.0), 1)
    assert all(float(values[0]) == 0.0 for values in crowbar.values())

    # X4 conducting 3 uA: X1 and X3 in parallel (0.12 uA each) feed it together
    crowbar = device_crowbar(cell, stages(cell), sharing_vectors(3e-6), 1)
    for name in ("X1", "X2", "X3", "X4"):
        assert float(crowbar[name][0]) == pytest.approx(2.4e-7), name
    assert float(crowbar["X0"][0]) == 0.0


def test_parallel_devices_add(card):
    cell = read_cell(ROOT / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__a21oi_1.spice")

    # 55 nA per pfet is below i_hci_min, the pair is above it
    crowbar = device_crowbar(cell, stages(cell), sharing_vectors(3e-6, pull_up_amps=5.5e-8), 1)
    assert 5.5e-8 < card.i_hci_min < float(crowbar["X2"][0])
    assert float(crowbar["X2"][0]) == pytest.approx(1.1e-7)


# -- Clipping ------------------------------------------------------------------

def test_overshoot_books_own_time(card, inverter):
    step = 1e-12
    stim = Stimulus({}, {}, {}, VDD, 3 * step, step, 100 * step, [Segment("window", 0.0, 3 * step, 3 * step)])
    # overshoot, rail, idle
    vectors = inverter_vectors(0.0, [2.2, VDD, 0.0])
    vectors["time"] = np.arange(3) * step
    stage_of = {"X0": 0, "X1": 0}
    result = _classify_run(inverter, stages(inverter), stage_of, stim, vectors, {"X0": VTH, "X1": VTH},
                           card, VDD)

    nfet = result.segments["window"].set_index("device").loc["X0"]
    assert (nfet["off_s"], nfet["idle_s"]) == (2 * step, step)
    assert nfet["off_vth_eq_s"] == nfet["off_s"]
    assert nfet["off_mu_eq_s"] == nfet["off_s"]


def test_segments_book_their_duration(card, inverter):
    profile = load_profile(CLASSIFIER_CASES / "fast_edge.toml")
    stim = stimulus(profile, ["A"], ["Y"], VDD)
    result = constant_run(inverter, stim, card)
    columns = [f"{label}_s" for label in STATES]
    for segment in stim.segments:
        booked = result.segments[segment.name][columns].sum(axis=1)
        assert booked.to_list() == pytest.approx([segment.seconds] * 2, rel=1e-9, abs=0), segment.name


# -- Missing vectors -----------------------------------------------------------

def test_missing_vector(card, inverter):
    vectors = inverter_vectors(VDD, [0.9, 0.9, 0.9])
    without_input = {key: value for key, value in vectors.items() if key != "v(a)"}
    with pytest.raises(ClassifyError, match=r"lacks vector v\(A\)"):
        device_states(inverter.device("X0"), without_input, VTH, np.zeros(3), card)

    current = channel_current(inverter.device("X1"))
    without_current = {key: value for key, value in vectors.items() if key != current}
    with pytest.raises(ClassifyError, match=re.escape(current)):
        device_crowbar(inverter, stages(inverter), without_current, 3)

    stim = Stimulus({}, {}, {}, VDD, 2e-12, 1e-12, 1e-10, [Segment("window", 0.0, 2e-12, 2e-12)])
    with pytest.raises(ClassifyError, match="lacks vector time"):
        _classify_run(inverter, stages(inverter), {"X0": 0, "X1": 0}, stim, vectors,
                      {"X0": VTH, "X1": VTH}, card, VDD)


# -- Shifts --------------------------------------------------------------------

EQUIVALENT = {
    ("bti", "vth"): 2e6, ("bti", "mu"): 3e5,
    ("hci", "vth"): 4e3, ("hci", "mu"): 9e2,
    ("off", "vth"): 7e5, ("off", "mu"): 1e7,
}


def shift_table(*devices):
    rows = []
    for name, device_type in devices:
        row = {"device": name, "type": device_type}
        row.update({f"{state}_{quantity}_eq_s": EQUIVALENT[(state, quantity)]
                    for state in AGEING_STATES for quantity in QUANTITIES})
        rows.append(row)
    return pd.DataFrame(rows)


@pytest.mark.parametrize("devices", [
    [("X0", "nfet")],
    [("X1", "pfet")],
    [("X0", "nfet"), ("X1", "pfet")],
    [("X1", "pfet"), ("X0", "nfet")],
])
def test_shifts_per_type(card, devices):
    result = shifts(shift_table(*devices), card, VDD)
    assert result["device"].to_list() == [name for name, _ in devices]
    for (name, device_type), row in zip(devices, result.itertuples(index=False)):
        dvth, dmu = device_shift(card, device_type, EQUIVALENT, VDD)
        assert (row.dvth, row.mobility_loss) == pytest.approx((dvth, dmu), rel=1e-12)

    nfet = device_shift(card, "nfet", EQUIVALENT, VDD)
    pfet = device_shift(card, "pfet", EQUIVALENT, VDD)
    assert nfet[0] != pytest.approx(pfet[0], rel=1e-3)


# -- Deck ----------------------------------------------------------------------

def test_classify_deck(inverter):
    stim = stimulus(load_profile(ROOT / "models" / "activity" / "s0v1.toml"), ["A"], ["Y"], VDD)
    text = classify_deck(inverter, stim, "* models\n", "classify inv_1 s0v1").text
    lines = text.splitlines()

    # saved vectors
    (save,) = [line for line in lines if line.startswith("save ")]
    expected = {"v(y)", "v(a)", "v(vgnd)", "v(vpwr)",
                "@m.xx0.msky130_fd_pr__nfet_01v8[id]", "@m.xx1.msky130_fd_pr__pfet_01v8_hvt[id]"}
    assert {word.lower() for word in save.split()[1:]} == expected

    # wells on the rails
    assert "xX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 " in text
    assert "xX1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt " in text
    assert "cCw9 VGND VPWR 3.3898e-16" in lines
    assert "VPB" not in text and "VNB" not in text

    # self-biased input
    follow = "bfollow_A A 0 v = v(wo_select_A) * v(Y) + (1 - v(wo_select_A)) * v(wo_drive_A)"
    assert follow in lines
    assert any(line.startswith("vselect_A wo_select_A 0 pwl(") for line in lines)
    assert not any(line.startswith("vin_A ") for line in lines)


def test_classify_many_refuses_unknown_pin(card, inverter):
    pins = {"A": Pin("A", "input", None), "Y": Pin("Y", "output", "!A"), "Q": Pin("Q", "output", "A")}
    profile = load_profile(ROOT / "models" / "activity" / "s0v1.toml")
    with pytest.raises(ClassifyError, match="pins Q are not ports of the netlist"):
        classify_many(inverter, [profile], "* models\n", card, VDD, pool=None, pins=pins)
