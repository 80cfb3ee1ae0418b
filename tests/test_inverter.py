# -----------------------------------------------------------------------------
# test_inverter.py
# Inverter bench: crossings, variants, hand estimates and figures
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from wearout.bench.common import BenchError
from wearout.bench.inverter import device_laws, direct_shifts, second_method, single_knobs, single_law
from wearout.card import TEN_YEARS, direct_shift, load_card, shift
from wearout.fit import FitError, PowerLawFit
from wearout.inject import unaged_cell, write_aged_netlist
from wearout.inverter import (InverterError, Operating, Study, crossing, direct_request, extrapolation_ratio,
                              hand_vinv_shift, mapped_request, variant_lines)
from wearout.netlist import read_cell
from wearout.report import histogram

ROOT = Path(__file__).resolve().parents[1]
INVERTER = ROOT / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__inv_1.spice"
CARD = ROOT / "models" / "ageing" / "sky130_default.toml"


@pytest.fixture(scope="module")
def cell():
    return read_cell(INVERTER)


@pytest.fixture(scope="module")
def card():
    return load_card(CARD)


# -- Crossing -------------------------------------------------------------------

def test_crossing_by_hand():
    # VOUT = 1.8 - 2 VIN meets VIN at 0.6 V, the current peaks there at 6 uA
    vin = np.linspace(0.0, 0.9, 10)
    current = 6e-6 - 1e-5 * np.abs(vin - 0.6)
    point = crossing(vin, 1.8 - 2 * vin, current, "hand")
    assert point.vinv == pytest.approx(0.6, abs=1e-12)
    assert point.idc == pytest.approx(6e-6, rel=1e-9)


@pytest.mark.parametrize("vout, message", [
    (np.full(5, 2.0), "crosses VIN 0 times downwards"),
    (np.array([1.0, 0.0, 0.9, 0.0, 0.0]), "2 times downwards and 1 times upwards"),
])
def test_crossing_must_be_single(vout, message):
    vin = np.linspace(0.0, 0.8, 5)
    with pytest.raises(InverterError, match=message):
        crossing(vin, vout, np.zeros(5), "bad")


@pytest.mark.parametrize("vin, vout, current, message", [
    ([0.0, 1.0], [1.0, 0.0, 0.0], [0.0, 0.0], "differ in length"),
    ([0.0, 1.0], [1.0, float("nan")], [0.0, 0.0], "not finite"),
    ([1.0, 0.0], [1.0, 0.0], [0.0, 0.0], "does not rise"),
])
def test_crossing_garbled(vin, vout, current, message):
    with pytest.raises(InverterError, match=message):
        crossing(vin, vout, current, "garbled")


# -- Variants -------------------------------------------------------------------

def test_variant_renamed_and_aged(cell):
    lines = variant_lines(cell, {"X0": (0.01, 0.02), "X1": (0.0, 0.0)}, "inverter_3")
    assert lines[0] == ".subckt inverter_3 " + " ".join(cell.ports)
    assert lines[-1] == ".ends inverter_3"
    text = "\n".join(lines)
    assert "wo_nfet_01v8" in text and "dvth=0.01 dmu=0.02" in text
    assert "sky130_fd_pr__nfet_01v8" not in text


def test_variant_needs_an_inverter():
    nand = read_cell(ROOT / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__a21oi_1.spice")
    with pytest.raises(InverterError, match="not those of an inverter"):
        variant_lines(nand, {device.name: (0.0, 0.0) for device in nand.devices}, "inverter_0")


def test_unaged_cell_drops_knobs(cell, tmp_path):
    aged = read_cell(write_aged_netlist(cell, {"X0": (0.01, 0.02), "X1": (0.03, 0.04)}, tmp_path / "aged.sp",
                                        "aged for a test"))
    back = unaged_cell(aged, tmp_path / "unaged.sp")
    assert [(device.model, device.params) for device in back.devices] == \
        [(device.model, device.params) for device in cell.devices]


# -- Requests ---------------------------------------------------------------------

def booked_row(seconds, eq_times):
    row = {f"{state}_s": seconds[state] for state in seconds}
    row.update({f"{state}_{quantity}_eq_s": eq_times[state] for state in eq_times for quantity in ("vth", "mu")})
    return row


def test_mapped_and_direct_requests(card):
    # 300 s of OFF-state stress at full 1.8 V: mapping is the identity there
    row = booked_row({"bti": 0.0, "hci": 0.0, "off": 300.0}, {"bti": 0.0, "hci": 0.0, "off": 300.0})
    mapped = mapped_request(row, card, "nfet", 1.8, 10)
    direct = direct_request(row, card, "nfet", 1.8, 10)
    law = card.law("off", "nfet", "vth")
    assert mapped["off"][0] == pytest.approx(direct_shift(law, 1.8, 3000.0), rel=1e-12)
    assert direct["off"][0] == pytest.approx(mapped["off"][0], rel=1e-12)

    # the same seconds booked at 2.4 V count 2.4^m / 1.8^m times more directly
    direct = direct_request(row, card, "nfet", 2.4, 10)
    assert direct["off"][0] / mapped["off"][0] == pytest.approx((2.4 / 1.8) ** 17.3, rel=1e-9)
    assert shift(law, 1.8, 0.0) == 0.0 == mapped["bti"][0]


# -- Hand estimate ----------------------------------------------------------------

def test_hand_vinv_shift(cell):
    gm = {"X0": 8e-5, "X1": 6e-5}

    # (8e-5 * 0.014 - 6e-5 * 0.0) / 1.4e-4 = 8 mV up, and the pfet alone 0.02 * 6/14 down
    assert hand_vinv_shift(gm, {"X0": (0.014, 0.0), "X1": (0.0, 0.0)}, cell) == pytest.approx(0.008)
    assert hand_vinv_shift(gm, {"X0": (0.0, 0.0), "X1": (0.021, 0.0)}, cell) == pytest.approx(-0.009)


@pytest.mark.parametrize("predicted, direct, expected", [
    (-0.0021, -0.002, 0.1),          # 1 mV floor decides
    (-0.0030, -0.002, 1.0),          # at the floor
    (-0.0031, -0.002, 1.1),          # just past it
    (0.0220, 0.020, 1.0),            # 10% decides, at the bound
    (0.0221, 0.020, 1.05),           # just past it
    (0.0179, 0.020, 1.05),           # just past it, below
])
def test_extrapolation_ratio(predicted, direct, expected):
    assert extrapolation_ratio(predicted, direct) == pytest.approx(expected, rel=1e-9)


# -- Figures ----------------------------------------------------------------------

def study(points, **extra):
    result = Study((2.0, 2.4), (1,), fresh=Operating(0.8, 7e-6), self_bias=Operating(0.8004, 7.01e-6),
                   gm={"X0": 8e-5, "X1": 6e-5})
    result.points = {"fresh": Operating(0.8, 7e-6), **points}
    for key, value in extra.items():
        setattr(result, key, value)
    return result


def test_second_method():
    figures = second_method(study({}))
    assert figures["vinv_methods_mv"] == pytest.approx(0.4)
    assert figures["idc_methods_pct"] == pytest.approx(100 * 0.01 / 7.01)


def test_single_knobs(cell):
    points = {"pfet dVth alone": Operating(0.791, 6e-6), "nfet dVth alone": Operating(0.808, 6.5e-6),
              "mobility alone": Operating(0.7999, 6.6e-6)}
    requests = {"pfet dVth alone": {"X0": (0.0, 0.0), "X1": (0.021, 0.0)},
                "nfet dVth alone": {"X0": (0.014, 0.0), "X1": (0.0, 0.0)}}
    figures = single_knobs(cell, study(points, requests=requests))
    assert figures["knob_pfet_ratio"] == pytest.approx(-0.009 / -0.009)
    assert figures["knob_nfet_ratio"] == pytest.approx(0.008 / 0.008)

    # 0.4 uA of 7 uA over 0.1 mV of 0.8 V
    assert figures["mobility_separation"] == pytest.approx((0.4 / 7) / (0.1 / 800))


@pytest.mark.parametrize("first, second", [(0.8001, 0.80003), (0.80003, 0.8001)])
def test_direct_shifts_worst_in_either_order(first, second):
    points = {"mapped 2.0000 1": Operating(0.8, 0.0), "direct 2.0000 1": Operating(first, 0.0),
              "mapped 2.4000 1": Operating(0.8, 0.0), "direct 2.4000 1": Operating(second, 0.0)}
    assert direct_shifts(study(points))["direct_vinv_worst_mv"] == pytest.approx(0.1)


def test_direct_shifts_need_points():
    with pytest.raises(BenchError, match="no stressed point"):
        direct_shifts(study({}))


def test_single_law_miss_is_not_a_figure():
    result = study({"ten years": Operating(0.798, 6e-6)}, fits={"vinv": FitError("dVINV: changes sign")})
    with pytest.raises(BenchError, match="changes sign"):
        single_law(result, 1.8)

    law = PowerLawFit("dVINV", A=-0.002 / (1.8 ** 2 * TEN_YEARS ** 0.2), m=2.0, n=0.2, A_error=0.0, m_error=0.0,
                      n_error=0.0, points=40)
    result.fits = {"vinv": law}
    assert single_law(result, 1.8)["extrapolation_single_ratio"] == pytest.approx(0.0, abs=1e-9)


def test_device_laws_need_their_run():
    with pytest.raises(BenchError, match="could not be fitted"):
        device_laws(study({}, notes=["a per-device power law could not be fitted"]))


# -- Histogram --------------------------------------------------------------------

def test_histogram():
    lines = histogram([1.0, 2.0, 2.0, 4.0], "mV", bins=3, width=4)
    assert len(lines) == 3
    assert [line.split("|")[1].split() for line in lines] == [["##", "1"], ["####", "2"], ["##", "1"]]
    assert histogram([3.0, 3.0], "mV")[0].split("|")[1].split() == ["#" * 40, "2"]
    with pytest.raises(ValueError):
        histogram([1.0, float("nan")], "mV")
