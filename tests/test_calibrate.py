# -----------------------------------------------------------------------------
# test_calibrate.py
# Knob calibration, DC check bounds and request lines
# -----------------------------------------------------------------------------
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from wearout import kit
from wearout.bench.common import BenchError
from wearout.bench.injector import aged_figures, aged_specs
from wearout.calibrate import (
    CALIBRATED,
    LIFETIME_MATCH_S,
    NO_CURVATURE,
    SIGMAS,
    Calibration,
    CalibrationError,
    Geometry,
    calibrate,
    calibration_path,
    check_requests,
    checked_range,
    checked_ranges,
    drawn_reach,
    error_ratios,
    fit,
    geometry_of,
    largest_request,
    load_calibrations,
    measured_shift,
    range_cases,
    range_requests,
    refuse_unchecked,
    save_calibrations,
    sweep_knobs,
    worst,
)
from wearout.card import AGEING_STATES, eta, largest_shift, load_card, shift
from wearout.extract import DeviceSpec, Extraction
from wearout.inject import (
    InjectError,
    aged_lines,
    read_requests,
    request_lines,
    write_aged_netlist,
    write_device_models,
)
from wearout.netlist import read_cell
from wearout.pool import Pool

EXTRACTED = Path(__file__).resolve().parent / "fixtures" / "extracted"
DEFAULT_CARD = Path(__file__).resolve().parents[1] / "models" / "ageing" / "sky130_default.toml"
CELLS = ("inv_1", "a21oi_1", "mux2i_1", "xnor2_1", "fa_1", "nand3b_4", "clkinv_8", "nand2_1", "nor2_1", "buf_1")
NOTE = "aged by wearout from tests, card sky130_default; generated, do not edit"

VDD       = 1.8             # V
TEN_YEARS = 315_576_000.0   # s

NFET    = Geometry("nfet", 0.65, 0.15)
PFET    = Geometry("pfet", 1.0, 0.15)
FA_PFET = Geometry("pfet", 0.42, 0.15)

# synthetic sweeps (V, V, S, V)
NFET_BASE = Extraction(vth=0.45, vth_cc=0.42, gm_peak=1.2e-4, vgs_peak=0.90)
PFET_BASE = Extraction(vth=0.62, vth_cc=0.60, gm_peak=4.0e-5, vgs_peak=1.10)

# known calibration, measured (dVth, loss) per unit of (dvth, dmu)
MATRIX = ((0.86, 0.03), (-0.10, 0.80))
STEPS  = (0.037, 0.04)

# ten-year targets of the default card at 1.8 V (dVth in V, mobility loss)
TARGETS = {"nfet": (0.031, 0.105), "pfet": (0.037, 0.040)}


def fixture(short):
    return EXTRACTED / f"sky130_fd_sc_hd__{short}.spice"


def shifted(base, dvth, loss):
    return Extraction(vth=base.vth + dvth, vth_cc=base.vth_cc + dvth,
                      gm_peak=base.gm_peak * (1.0 - loss), vgs_peak=base.vgs_peak)


# known bend, per measured quantity the coefficients of dvth^2, dmu^2 and dvth dmu
CURVATURE = ((0.18, 0.012, -0.09), (0.84, 0.14, 0.32))


def sweeps(matrix, steps, curvature=CURVATURE):
    """The five fitting runs that a device with this calibration would give."""
    calibration = Calibration(NFET, steps, matrix, curvature)
    return [shifted(NFET_BASE, *calibration.predict(dvth, dmu)) for dvth, dmu in sweep_knobs(steps)]


@pytest.fixture(scope="module")
def card():
    return load_card(DEFAULT_CARD)


# -- Measured shift -----------------------------------------------------------

def test_measured_shift_by_hand():
    aged = Extraction(vth=0.47, vth_cc=0.43, gm_peak=1.14e-4, vgs_peak=0.92)
    dvth, loss = measured_shift(NFET_BASE, aged)
    assert dvth == pytest.approx(0.020, rel=1e-12)
    assert loss == pytest.approx(0.050, rel=1e-12)


# -- Fit ----------------------------------------------------------------------

def test_fit_recovers_known_matrix():
    calibration = fit(NFET, NFET_BASE, sweeps(MATRIX, STEPS), STEPS)
    assert calibration.geometry == NFET and calibration.steps == STEPS
    np.testing.assert_allclose(calibration.matrix, MATRIX, rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(calibration.curvature, CURVATURE, rtol=1e-6, atol=1e-9)

    knobs = (0.021, 0.033)
    assert calibration.knobs(*calibration.predict(*knobs)) == pytest.approx(knobs, rel=1e-9)
    request = (0.031, 0.035)
    assert calibration.predict(*calibration.knobs(*request)) == pytest.approx(request, rel=1e-9)


@pytest.mark.parametrize("share, refused", [(1.299, False), (1.301, True), (-0.299, False), (-0.301, True)])
def test_knobs_past_the_fitted_sweeps_refused(share, refused):
    # the dmu knob at a share of its step, with no dvth knob
    calibration = Calibration(NFET, STEPS, MATRIX)
    request = calibration.predict(0.0, share * STEPS[1])
    if refused:
        with pytest.raises(CalibrationError, match="outside -0.3 to 1.3 of the fitted steps"):
            calibration.knobs(*request)
    else:
        assert calibration.knobs(*request)[1] == pytest.approx(share * STEPS[1], rel=1e-9)


def test_knobs_of_a_singular_bend_refused():
    # the Jacobian at the linear solution (0.01, 0) loses its rank: d(loss)/d(dmu) = 0.8 - 80 x 0.01 = 0
    singular = Calibration(NFET, STEPS, ((1.0, 0.0), (0.0, 0.8)), ((0.0, 0.0, 0.0), (0.0, 0.0, -80.0)))
    with pytest.raises(CalibrationError, match="the calibration is singular at dVth 0.01"):
        singular.knobs(0.01, 0.001)


def test_knobs_by_hand_with_and_without_bend():
    # linear only: the inverse of the matrix; 0.86 k1 + 0.03 k2 = 0.0259, -0.1 k1 + 0.8 k2 = 0.03
    flat = Calibration(NFET, STEPS, MATRIX)
    assert flat.knobs(0.0259, 0.03) == pytest.approx((0.028683, 0.041085), rel=1e-4)
    # with the bend, a small loss beside a large shift asks for more dmu than the plane gives
    bent = Calibration(NFET, STEPS, MATRIX, CURVATURE)
    assert bent.predict(0.03, 0.0) == pytest.approx((0.86 * 0.03 + 0.18 * 0.03 ** 2, -0.1 * 0.03 + 0.84 * 0.03 ** 2),
                                                    rel=1e-12)
    assert bent.knobs(0.0259, 0.03)[1] != pytest.approx(flat.knobs(0.0259, 0.03)[1], rel=1e-3)


def test_knobs_without_a_solution_refused():
    # loss = 0.8 dmu - 10 dmu^2 never reaches 0.05
    folded = Calibration(NFET, STEPS, MATRIX, ((0.0, 0.0, 0.0), (0.0, -10.0, 0.0)))
    with pytest.raises(CalibrationError, match="no knobs give dVth 0.01 and loss 0.05 after 20 Newton steps"):
        folded.knobs(0.01, 0.05)


@pytest.mark.parametrize("steps", [(0.0, 0.04), (0.037, 0.0), (-0.037, 0.04), (0.037, -0.04)])
def test_fit_refuses_steps(steps):
    with pytest.raises(CalibrationError, match="must both be above 0"):
        fit(NFET, NFET_BASE, sweeps(MATRIX, STEPS), steps)


def test_fit_refuses_a_missing_sweep():
    with pytest.raises(CalibrationError, match="4 sweeps for 5 knob pairs"):
        fit(NFET, NFET_BASE, sweeps(MATRIX, STEPS)[:4], STEPS)


@pytest.mark.parametrize("matrix", [((0.86, 0.43), (0.10, 0.05)), ((0.86, 0.0), (-0.10, 0.0)),
                                    ((0.0, 0.03), (0.0, 0.80))],
                         ids=["parallel", "dead mobility knob", "dead threshold knob"])
def test_fit_refuses_singular(matrix):
    with pytest.raises(CalibrationError, match="nfet 0.65/0.15: calibration is singular"):
        fit(NFET, NFET_BASE, sweeps(matrix, STEPS, NO_CURVATURE), STEPS)


@pytest.mark.parametrize("change", [{"vth": math.nan}, {"vth": math.inf}, {"gm_peak": math.inf}])
def test_fit_refuses_non_finite(change):
    runs = sweeps(MATRIX, STEPS)
    runs[1] = dataclasses.replace(runs[1], **change)
    with pytest.raises(CalibrationError, match="not finite"):
        fit(NFET, NFET_BASE, runs, STEPS)


# -- Geometries ---------------------------------------------------------------

def test_calibrated_set_is_the_cells_geometries():
    used = {geometry_of(device) for short in CELLS for device in read_cell(fixture(short)).devices}
    assert used == set(CALIBRATED)
    assert len(set(CALIBRATED)) == len(CALIBRATED)


def test_geometry_outside_the_set():
    device = dataclasses.replace(read_cell(fixture("inv_1")).device("X0"), w=0.5)
    with pytest.raises(CalibrationError, match=r"device X0 \(nfet 0.5/0.15\) lies outside"):
        geometry_of(device)


# -- Limits -------------------------------------------------------------------

# The dVth bound is 1 mV below a 33.3 mV request and 3% above it.
LIMITS = [
    # request          at limit           past limit          index  past ratio
    ((0.010, 0.040),   (0.0110, 0.040),   (0.011001, 0.040),  0,     1.001),
    ((0.040, 0.040),   (0.0412, 0.040),   (0.041210, 0.040),  0,     1.21 / 1.2),
    ((0.010, 0.040),   (0.0100, 0.042),   (0.010, 0.042001),  1,     1.0005),
]


@pytest.mark.parametrize("requested, at_limit, past_limit, index, past_ratio", LIMITS,
                         ids=["dvth floor", "dvth share", "mobility share"])
def test_error_ratio_limits(requested, at_limit, past_limit, index, past_ratio):
    at = error_ratios(requested, at_limit)
    past = error_ratios(requested, past_limit)
    assert at[index] == pytest.approx(1.0, rel=1e-9)
    assert past[index] == pytest.approx(past_ratio, rel=1e-6) and past[index] > 1.0
    assert at[1 - index] == past[1 - index] == 0.0


def test_error_ratio_sign_does_not_matter():
    requested = (0.040, 0.040)
    over = error_ratios(requested, (0.0418, 0.043))
    under = error_ratios(requested, (0.0382, 0.037))
    assert over == pytest.approx(under, rel=1e-9)
    assert over == pytest.approx((1.5, 1.5), rel=1e-9)


def test_error_ratio_needs_mobility_loss():
    with pytest.raises(CalibrationError, match="no mobility loss"):
        error_ratios((0.010, 0.0), (0.010, 0.0))


def test_worst():
    rows = [{"type": "nfet", "dvth_ratio": 0.4}, {"type": "pfet", "dvth_ratio": 0.9},
            {"type": "nfet", "dvth_ratio": 0.7}]
    for order in (rows, rows[::-1]):
        assert worst(order, "dvth_ratio") == 0.9
        assert worst(order, "dvth_ratio", "nfet") == 0.7
        assert worst(order, "dvth_ratio", "pfet") == 0.9

    with pytest.raises(CalibrationError, match="to take the worst dvth_ratio"):
        worst([], "dvth_ratio")
    with pytest.raises(CalibrationError, match="no pfet rows"):
        worst(rows[:1], "dvth_ratio", "pfet")


# -- Requests -----------------------------------------------------------------

@pytest.mark.parametrize("device_type", ["nfet", "pfet"])
def test_largest_request_is_the_card_targets(card, device_type):
    requested = largest_request(card, device_type, VDD, TEN_YEARS)
    for quantity, value in zip(("vth", "mu"), requested):
        laws = [card.law(state, device_type, quantity) for state in AGEING_STATES]
        assert value == largest_shift(card, device_type, quantity, VDD, TEN_YEARS)
        assert value == pytest.approx(sum(shift(law, VDD, TEN_YEARS) for law in laws), rel=1e-12)

    # Compare at 2.5e-6 rather than 1e-6. Every C of the card is rounded to six
    # figures, so each law meets its target to about 2e-6 only.
    assert requested == pytest.approx(TARGETS[device_type], rel=2.5e-6)


def test_checked_range_takes_the_larger_request(card):
    # dVth from the card (3 + 20 + 8 mV and 30 + 5 + 2 mV), mobility loss to the bench's cap of 20%
    assert checked_range(card, "nfet", VDD, TEN_YEARS) == pytest.approx((0.031, 0.20), rel=2e-4)
    assert checked_range(card, "pfet", VDD, TEN_YEARS) == pytest.approx((0.037, 0.20), rel=2e-4)

    # a lifetime long enough for the card to ask more than the bench
    hundred_years = 10 * TEN_YEARS
    dvth, loss = checked_range(card, "nfet", VDD, hundred_years)
    assert (dvth, loss) == pytest.approx(largest_request(card, "nfet", VDD, hundred_years), rel=1e-12)
    assert loss > 0.20


PARTS = {"bti": (0.003, 0.004), "hci": (0.010, 0.150), "off": (0.020, 0.040)}


@pytest.mark.parametrize("quantity, index", [("dVth", 0), ("mobility loss", 1)])
def test_refuse_just_past_the_checked_range(quantity, index):
    total = [sum(part[column] for part in PARTS.values()) for column in (0, 1)]
    refuse_unchecked("X0", "nfet", PARTS, tuple(total))
    limits = list(total)
    limits[index] = total[index] / (1 + 1e-6)
    mechanism = "OFF" if index == 0 else "HCI"
    with pytest.raises(CalibrationError, match=f"device X0: requested {quantity} .* {mechanism} gives"):
        refuse_unchecked("X0", "nfet", PARTS, tuple(limits))


def test_refusal_names_the_largest_part_in_either_order():
    limits = (1.0, 0.1)
    for parts, mechanism in (({"bti": (0.0, 0.09), "hci": (0.0, 0.02), "off": (0.0, 0.0)}, "NBTI"),
                             ({"bti": (0.0, 0.02), "hci": (0.0, 0.09), "off": (0.0, 0.0)}, "HCI")):
        with pytest.raises(CalibrationError, match=f"{mechanism} gives 0.09 of it"):
            refuse_unchecked("X1", "pfet", parts, limits)


@pytest.mark.parametrize("device_type", ["nfet", "pfet"])
def test_check_requests(card, device_type):
    largest = checked_range(card, device_type, VDD, TEN_YEARS)
    requests = check_requests(card, device_type, VDD, TEN_YEARS)
    assert len(requests) == len(set(requests)) == 4
    assert all(dvth > 0 and loss > 0 for dvth, loss in requests)
    assert largest in requests
    assert all(dvth <= largest[0] and loss <= largest[1] for dvth, loss in requests)


def test_range_requests():
    requests = range_requests((0.047, 0.21))
    expected = [(0.047 / 3, 0.07), (0.047 / 3, 0.21), (0.047, 0.07), (0.047, 0.21)]
    np.testing.assert_allclose(requests, expected, rtol=1e-12)


def test_range_cases_need_the_type():
    calibrations = {NFET: Calibration(NFET, STEPS, MATRIX), PFET: Calibration(PFET, STEPS, MATRIX)}
    cases = range_cases(calibrations, {"nfet": (0.031, 0.20), "pfet": (0.047, 0.20)})
    assert [case.name for case in cases] == [NFET.label] * 4 + [PFET.label] * 4
    assert (0.047, 0.20) in [case.requested for case in cases]
    with pytest.raises(CalibrationError, match="pfet 1/0.15: no checked range for pfet"):
        range_cases(calibrations, {"nfet": (0.031, 0.20)})


# -- Drawn reach --------------------------------------------------------------

def test_drawn_reach_of_the_inverter_pfet_by_hand(card):
    # eta = 3.4 mV x (4.23 / 1.2) x 2.43e-15 m2 / (1.0 um x 0.15 um) = 0.194 mV
    # sigma = sqrt(2 x 0.194 mV x 27.5 mV) = 3.27 mV
    low, high = drawn_reach(card, "pfet", 1.0, 0.15, 0.0275)
    assert high == pytest.approx(0.0275 + 6 * 0.00327, rel=5e-3)
    assert high == pytest.approx(0.0471, rel=5e-3)
    assert low == pytest.approx(0.0275 - 6 * 0.00327, rel=5e-3)


def test_drawn_reach_lower_end_stops_at_zero(card):
    # the lower end meets 0 where the mean is 6 sigma, at mean = 72 eta
    corner = 2 * SIGMAS**2 * eta(card, "pfet", 0.42, 0.15)
    assert drawn_reach(card, "pfet", 0.42, 0.15, corner * (1 + 1e-6))[0] > 0
    assert drawn_reach(card, "pfet", 0.42, 0.15, corner * (1 - 1e-6))[0] == 0.0
    assert drawn_reach(card, "pfet", 0.42, 0.15, 0.0) == (0.0, 0.0)


@pytest.mark.parametrize("mean", [-1e-3, math.nan, math.inf])
def test_drawn_reach_refuses_a_mean(card, mean):
    with pytest.raises(CalibrationError, match="pfet 1/0.15"):
        drawn_reach(card, "pfet", 1.0, 0.15, mean)


def mean_reaching(card, geometry, reach):
    """Mean shift whose drawn reach is the given value, the root of m + 6 sqrt(2 eta m) = reach."""
    spread = SIGMAS * math.sqrt(2 * eta(card, geometry.type, geometry.w, geometry.l))
    root = (-spread + math.sqrt(spread**2 + 4 * reach)) / 2
    return root**2


@pytest.mark.parametrize("factor", [1 + 1e-6, 1 - 1e-6], ids=["just above", "just below"])
def test_drawn_reach_against_the_card_range(card, factor):
    card_range = checked_range(card, "pfet", VDD, TEN_YEARS)
    mean = mean_reaching(card, PFET, card_range[0] * factor)
    assert drawn_reach(card, "pfet", 1.0, 0.15, mean)[1] == pytest.approx(card_range[0] * factor, rel=1e-12)

    ranges = checked_ranges(card, VDD, TEN_YEARS, [(PFET, (mean, 0.03))])
    assert ranges["nfet"] == checked_range(card, "nfet", VDD, TEN_YEARS)
    if factor > 1:
        assert ranges["pfet"][0] > card_range[0]
        assert ranges["pfet"] == pytest.approx((card_range[0] * factor, card_range[1]), rel=1e-12)
    else:
        assert ranges["pfet"] == card_range


@pytest.mark.parametrize("factor", [1 + 1e-6, 1 - 1e-6], ids=["just above", "just below"])
def test_requested_loss_against_the_card_range(card, factor):
    card_range = checked_range(card, "nfet", VDD, TEN_YEARS)
    ranges = checked_ranges(card, VDD, TEN_YEARS, [(NFET, (0.001, card_range[1] * factor))])
    assert ranges["nfet"][1] == max(card_range[1], card_range[1] * factor)
    assert ranges["nfet"][0] == card_range[0]
    assert ranges["pfet"] == checked_range(card, "pfet", VDD, TEN_YEARS)


def test_larger_reach_wins_in_either_order(card):
    # The 0.42/0.15 pfet asks less but spreads more: 27.5 mV reaches 57.8 mV
    # there, 30 mV reaches 50.4 mV on the 1.0/0.15 pfet. The loss of 25%
    # belongs to the other device.
    narrow = (FA_PFET, (0.0275, 0.22))
    wide = (PFET, (0.0300, 0.25))
    expected = (drawn_reach(card, "pfet", 0.42, 0.15, 0.0275)[1], 0.25)
    assert expected[0] == pytest.approx(0.0578, rel=5e-3)
    assert drawn_reach(card, "pfet", 1.0, 0.15, 0.0300)[1] == pytest.approx(0.0504, rel=5e-3)
    for requests in ([narrow, wide], [wide, narrow]):
        ranges = checked_ranges(card, VDD, TEN_YEARS, requests)
        assert ranges["pfet"] == expected
        assert ranges["nfet"] == checked_range(card, "nfet", VDD, TEN_YEARS)


@pytest.mark.parametrize("request_, message", [
    ((PFET, (0.0275, math.nan)), "requested mobility loss nan is not finite"),
    ((PFET, (math.inf, 0.03)), "mean shift inf V is not finite"),
    ((Geometry("nokit", 1.0, 0.15), (0.0275, 0.03)), "unknown device type"),
], ids=["loss", "dvth", "type"])
def test_checked_ranges_refuse_a_request(card, request_, message):
    with pytest.raises(CalibrationError, match=message):
        checked_ranges(card, VDD, TEN_YEARS, [request_])


def test_calibrate_needs_a_range_per_type(card):
    with pytest.raises(CalibrationError, match="no checked range given for pfet"):
        calibrate([NFET, PFET], card, "", None, VDD, TEN_YEARS, ranges={"nfet": (0.031, 0.20)})


# -- Calibration record -------------------------------------------------------

RECORD_RANGES = {"nfet": (0.031, 0.20), "pfet": (0.0471, 0.20)}
RECORD_MATRIX = ((0.87, 0.02), (-0.08, 0.85))


def recorded():
    return {NFET: Calibration(NFET, RECORD_RANGES["nfet"], MATRIX, CURVATURE),
            PFET: Calibration(PFET, RECORD_RANGES["pfet"], RECORD_MATRIX)}


def saved(tmp_path):
    return save_calibrations(tmp_path / "calibration.json", recorded(), RECORD_RANGES, "sky130_default", VDD,
                             TEN_YEARS)


def test_record_round_trip(tmp_path):
    path = saved(tmp_path)
    assert load_calibrations(path) == (recorded(), RECORD_RANGES)
    assert load_calibrations(path, "sky130_default", VDD, TEN_YEARS) == (recorded(), RECORD_RANGES)
    assert not list(tmp_path.glob("*.partial"))
    assert calibration_path(kit.AGED) == Path("build") / "tt_025C_1v80_10y" / "calibration.json"


def test_record_made_for_another_run(tmp_path):
    path = saved(tmp_path)
    load_calibrations(path, lifetime=TEN_YEARS + LIFETIME_MATCH_S)
    load_calibrations(path, lifetime=TEN_YEARS - LIFETIME_MATCH_S)
    for offset in (1.001, -1.001):
        with pytest.raises(CalibrationError, match="lifetime_s is 315576000 s"):
            load_calibrations(path, lifetime=TEN_YEARS + offset)
    with pytest.raises(CalibrationError, match="card is sky130_default, expected other_card"):
        load_calibrations(path, card_name="other_card")
    with pytest.raises(CalibrationError, match="vdd is 1.8 V, expected 1.98 V"):
        load_calibrations(path, vdd=1.98)


def garble(record, key, value):
    """Set or, for value None, delete one key of the record, keys given as a path."""
    *parents, last = key
    for part in parents:
        record = record[part]
    if value is None:
        del record[last]
    else:
        record[last] = value


GARBLED = [
    (("ranges",), None, "lacks record.ranges"),
    (("calibrations", 1, "matrix"), None, "lacks calibrations[1].matrix"),
    (("seed",), 1, "unknown record.seed"),
    (("calibrations", 0, "matrix", 1, 0), math.nan, "calibrations[0].matrix[1][0] = nan is not finite"),
    (("ranges", "pfet", 0), math.inf, "ranges.pfet[0] = inf is not finite"),
    (("lifetime_s",), -math.inf, "lifetime_s = -inf is not finite"),
    (("vdd",), "1.8", "vdd = '1.8' is not a number"),
    (("calibrations", 0, "w"), True, "calibrations[0].w = True is not a number"),
    (("calibrations", 1, "steps"), 0.047, "calibrations[1].steps is not a list of 2 numbers"),
    (("calibrations", 1, "steps", 1), 0.0, "calibrations[1].steps[1] = 0.0 must be above 0"),
    (("calibrations", 0, "matrix"), [[1.0, 0.0]], "calibrations[0].matrix is not a 2 by 2 table"),
    (("calibrations", 0, "matrix"), [[1.0, 2.0], [0.5, 1.0]],
     "calibrations[0].matrix of nfet 0.65/0.15: calibration is singular"),
    (("calibrations", 0, "type"), "nokit", "calibrations[0].type = 'nokit' has no entry in ranges"),
    (("calibrations", 1), {"type": "nfet", "w": 0.65, "l": 0.15, "steps": [0.031, 0.2],
                            "matrix": [[0.86, 0.03], [-0.10, 0.80]], "curvature": [[0.0] * 3] * 2},
     "calibrations[1] repeats nfet 0.65/0.15"),
    (("calibrations", 0, "curvature"), [[0.0] * 3], "calibrations[0].curvature is not a 2 by 3 table"),
    (("calibrations", 0, "curvature", 1, 2), math.inf, "calibrations[0].curvature[1][2] = inf is not finite"),
    (("ranges", "nokit"), [0.03, 0.2], "ranges.nokit is no device type"),
    (("ranges",), [0.03, 0.2], "ranges is not a table of device types"),
    (("calibrations",), [], "calibrations is not a list of calibrations"),
    (("card",), 7, "card = 7 is not a card name"),
]


@pytest.mark.parametrize("key, value, message", GARBLED, ids=[".".join(map(str, key)) for key, _, _ in GARBLED])
def test_garbled_record(tmp_path, key, value, message):
    path = saved(tmp_path)
    record = json.loads(path.read_text())
    garble(record, key, value)
    path.write_text(json.dumps(record))
    with pytest.raises(CalibrationError, match=re.escape(f"{path}: {message}")):
        load_calibrations(path)


def test_unreadable_record(tmp_path):
    path = saved(tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(CalibrationError, match=re.escape(f"{path}: the calibration record is not valid JSON")):
        load_calibrations(path)
    missing = tmp_path / "none.json"
    with pytest.raises(CalibrationError, match=re.escape(f"{missing}: cannot read the calibration record")):
        load_calibrations(missing)


def test_record_refuses_non_finite_on_saving(tmp_path):
    ranges = dict(RECORD_RANGES, pfet=(math.nan, 0.20))
    with pytest.raises(CalibrationError, match="not finite"):
        save_calibrations(tmp_path / "calibration.json", recorded(), ranges, "sky130_default", VDD, TEN_YEARS)
    assert not (tmp_path / "calibration.json").exists()


# -- Request lines ------------------------------------------------------------

def aged_inverter(tmp_path, requests=None, shifts=None):
    cell = read_cell(fixture("inv_1"))
    shifts = shifts or {"X0": (0.00958892, 0.0481241), "X1": (0.030087, 0.0373437)}
    return write_aged_netlist(cell, shifts, tmp_path / "aged_inv_1.spice", NOTE, requests=requests)


def test_requests_round_trip(tmp_path):
    cell = read_cell(fixture("fa_1"))
    requests = {device.name: (0.0123456789 * (index + 1), 0.0456789123 / (index + 1))
                for index, device in enumerate(cell.devices)}
    shifts = {name: (0.9 * dvth, 1.1 * loss) for name, (dvth, loss) in requests.items()}
    out = write_aged_netlist(cell, shifts, tmp_path / "aged_fa_1.spice", NOTE, requests=requests)

    expected = {name: (float(f"{dvth:.6g}"), float(f"{loss:.6g}")) for name, (dvth, loss) in requests.items()}
    assert read_requests(out) == expected
    assert out.read_text().splitlines()[1] == "* request X0 dvth=0.0123457 mobility_loss=0.0456789"
    assert read_cell(out).name == cell.name


def test_requests_through_include(tmp_path):
    out = aged_inverter(tmp_path, requests={"X0": (0.0100387, 0.0443028), "X1": (0.0269289, 0.0275558)})
    wrapper = tmp_path / "bench" / "cells.spice"
    wrapper.parent.mkdir()
    wrapper.write_text(f'* The cells of bench injector\n.include "{out}"\n')
    assert read_requests(wrapper) == {"X0": (0.0100387, 0.0443028), "X1": (0.0269289, 0.0275558)}


def edited(tmp_path, out, old, new):
    text = out.read_text()
    assert old in text
    edit = tmp_path / "edited.spice"
    edit.write_text(text.replace(old, new, 1))
    return edit


@pytest.mark.parametrize("old, new, message", [
    ("* request X1", "* request X0", "request of X0 given twice"),
    ("dvth=0.0100387", "dvth=0.01003.87", "cannot read the request line"),
    ("mobility_loss=0.0275558", "mobility_loss=0.0275558e", "cannot read the request line"),
], ids=["duplicate", "garbled dvth", "garbled loss"])
def test_requests_refused(tmp_path, old, new, message):
    out = aged_inverter(tmp_path, requests={"X0": (0.0100387, 0.0443028), "X1": (0.0269289, 0.0275558)})
    with pytest.raises(InjectError, match=message):
        read_requests(edited(tmp_path, out, old, new))


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_requests_refuse_non_finite(tmp_path, word):
    out = aged_inverter(tmp_path, requests={"X0": (0.0100387, 0.0443028), "X1": (0.0269289, 0.0275558)})
    with pytest.raises(InjectError):
        read_requests(edited(tmp_path, out, "dvth=0.0269289", f"dvth={word}"))


@pytest.mark.parametrize("requests", [
    {"X0": (0.01, 0.04)},
    {"X0": (0.01, 0.04), "X1": (0.02, 0.03), "X9": (0.01, 0.01)},
], ids=["missing", "unknown"])
def test_request_lines_need_every_device(tmp_path, requests):
    with pytest.raises(InjectError, match="requests name"):
        request_lines(read_cell(fixture("inv_1")), requests)
    with pytest.raises(InjectError, match="requests name"):
        aged_inverter(tmp_path, requests=requests)


# -- Aged devices -------------------------------------------------------------

def test_aged_specs(tmp_path):
    specs = aged_specs(read_cell(aged_inverter(tmp_path)))
    assert specs == {
        "X0": DeviceSpec("wo_nfet_01v8", 0.65, 0.15, 0.00958892, 0.0481241),
        "X1": DeviceSpec("wo_pfet_01v8_hvt", 1.0, 0.15, 0.030087, 0.0373437),
    }


def test_aged_specs_need_both_knobs(tmp_path):
    out = aged_inverter(tmp_path)
    cell = read_cell(edited(tmp_path, out, " dmu=0.0481241", ""))
    with pytest.raises(BenchError, match="aged device X0 lacks readable dvth and dmu"):
        aged_specs(cell)


def aged_extractions(specs):
    """Base sweep per geometry and one shifted sweep per aged device."""
    return {
        NFET.spec(): NFET_BASE,
        PFET.spec(): PFET_BASE,
        specs["X0"]: shifted(NFET_BASE, 0.0105, 0.0460),
        specs["X1"]: shifted(PFET_BASE, 0.0262, 0.0270),
    }


def test_aged_figures(tmp_path):
    requests = {"X0": (0.0100, 0.0440), "X1": (0.0270, 0.0280)}
    cell = read_cell(aged_inverter(tmp_path, requests=requests))
    specs = aged_specs(cell)

    # X0 errs by 0.5 mV of 1 mV and 0.2% of 0.22%, X1 by 0.8 mV of 1 mV and 0.1% of 0.14%
    figures = aged_figures(cell, read_requests(cell.source), specs, aged_extractions(specs))
    assert figures == pytest.approx({"dc_aged_dvth_worst": 0.8, "dc_aged_mu_worst": 0.002 / 0.0022},
                                    rel=1e-9)

    with pytest.raises(BenchError, match="requests name"):
        aged_figures(cell, {"X0": requests["X0"]}, specs, aged_extractions(specs))


def test_aged_figures_with_fresh_device(tmp_path):
    fresh = read_cell(fixture("inv_1"))
    lines = aged_lines(fresh, {"X0": (0.00958892, 0.0481241), "X1": (0.0, 0.0)})

    # X1 back to the kit device
    lines[2] = fresh.lines[2]
    mixed_netlist = tmp_path / "aged_mixed.spice"
    mixed_netlist.write_text("\n".join([f"* {fresh.name}, {NOTE}", *lines]) + "\n")
    cell = read_cell(mixed_netlist)

    specs = aged_specs(cell)
    assert list(specs) == ["X0"]
    extracted = {NFET.spec(): NFET_BASE, PFET.spec(): PFET_BASE,
                 specs["X0"]: shifted(NFET_BASE, 0.0105, 0.0460)}
    with pytest.raises(BenchError):
        aged_figures(cell, {"X0": (0.0100, 0.0440)}, specs, extracted)


# -- Hand check ---------------------------------------------------------------

def test_hand_check_on_nfet(tmp_path, card):
    models = write_device_models(tmp_path / "ageing_devices.spice")
    header = kit.header(kit.FRESH, aged_devices=models)
    hand = NFET.spec(dvth=0.020)
    calibrations, extracted = calibrate([NFET], card, header, Pool(tmp_path), VDD, TEN_YEARS, extra=[hand])

    # delvto adds 20 mV to VTH0
    dvth, _ = measured_shift(extracted[NFET.spec()], extracted[hand])
    assert dvth == pytest.approx(0.020, abs=1e-3)
    assert 0.95 <= calibrations[NFET].matrix[0][0] <= 1.02


def test_calibration_steps_follow_the_range(tmp_path, card):
    models = write_device_models(tmp_path / "ageing_devices.spice")
    header = kit.header(kit.FRESH, aged_devices=models)
    ranges = {"pfet": (0.0471, 0.21)}
    calibrations, _ = calibrate([PFET], card, header, Pool(tmp_path, workers=1), VDD, TEN_YEARS, ranges=ranges)
    assert calibrations[PFET].steps == ranges["pfet"]
