# -----------------------------------------------------------------------------
# test_extract.py
# Threshold extraction on synthetic and simulated sweeps
# -----------------------------------------------------------------------------
from dataclasses import asdict
from pathlib import Path
from string import Template

import numpy as np
import pytest
from scipy.special import lambertw

from wearout import kit
from wearout.extract import VDS_LINEAR, DeviceSpec, ExtractError, extract, measure, sweep_deck
from wearout.pool import Pool
from wearout.spice import Deck

DECKS = Path(__file__).resolve().parent / "cases" / "decks"

# synthetic device
THRESHOLD = 0.5      # V
SLOPE     = 0.04     # V per e-fold, about 92 mV/dec
THETA     = 0.5      # 1/V
BETA      = 2e-3     # A/V^2
VGS       = np.arange(1801) * 1e-3

NFET = DeviceSpec("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
PFET = DeviceSpec("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)


def overdrive(vgs):
    return SLOPE * np.logaddexp(0, (vgs - THRESHOLD - VDS_LINEAR / 2) / SLOPE)


# The softplus overdrive gives an exponential tail below threshold and the
# linear region above it, where THETA degrades the mobility.
def curve(vgs):
    return BETA * VDS_LINEAR * overdrive(vgs) / (1 + THETA * overdrive(vgs))


def transconductance(vgs):
    onset = 1 / (1 + np.exp(-(vgs - THRESHOLD - VDS_LINEAR / 2) / SLOPE))
    return BETA * VDS_LINEAR * onset / (1 + THETA * overdrive(vgs)) ** 2


# -- Hand values --------------------------------------------------------------

def test_peak_gm_vth_hand_value():
    # gm peaks where z = 1 + exp(x/SLOPE), with x = vgs - THRESHOLD - VDS/2,
    # solves z exp(-2z) = exp(-2 - 1/(THETA SLOPE)) on the lower Lambert W branch
    z = -lambertw(-2 * np.exp(-2 - 1 / (THETA * SLOPE)), -1).real / 2
    vgs_peak = THRESHOLD + VDS_LINEAR / 2 + SLOPE * np.log(z - 1)
    hand = vgs_peak - curve(vgs_peak) / transconductance(vgs_peak) - VDS_LINEAR / 2

    result = extract(VGS, curve(VGS), 0.42, 1.0)
    assert result.vgs_peak == pytest.approx(vgs_peak, abs=1e-3)
    assert result.gm_peak == pytest.approx(transconductance(vgs_peak), rel=1e-3)
    assert result.vth == pytest.approx(hand, abs=1e-3)


def test_constant_current_vth_hand_value():
    target = 100e-9 * 0.42
    crossing = target / (BETA * VDS_LINEAR - THETA * target)
    hand = THRESHOLD + VDS_LINEAR / 2 + SLOPE * np.log(np.expm1(crossing / SLOPE))
    assert extract(VGS, curve(VGS), 0.42, 1.0).vth_cc == pytest.approx(hand, abs=1e-4)

    # criterion halfway between two samples
    coarse = np.arange(37) * 0.05
    current = curve(coarse)
    width = np.sqrt(current[8] * current[9]) / 100e-9
    assert extract(coarse, current, width, 1.0).vth_cc == pytest.approx(0.425, abs=1e-9)


# -- Refused sweeps -----------------------------------------------------------

def refused_sweeps():
    current = curve(VGS)
    holed = current.copy()
    holed[900] = np.nan
    shuffled = VGS.copy()
    shuffled[[700, 701]] = shuffled[[701, 700]]
    early = VGS <= 0.6
    return {
        "never_crosses":   (VGS,        current * 1e-4, 0.42, "never crosses"),
        "first_point":     (VGS,        current,        1e-9, "never crosses"),
        "peak_at_end":     (VGS[early], current[early], 0.42, "no peak"),
        "nan_current":     (VGS,        holed,          0.42, "not finite"),
        "unequal_lengths": (VGS,        current[:-1],   0.42, "points against"),
        "not_monotonic":   (shuffled,   current,        0.42, "monotonically"),
    }


@pytest.mark.parametrize("case", list(refused_sweeps()))
def test_refused_sweep(case):
    vgs, current, width, message = refused_sweeps()[case]
    with pytest.raises(ExtractError, match=message):
        extract(vgs, current, width, 1.0)


def test_peak_at_start_refused():
    late = VGS >= 0.7
    with pytest.raises(ExtractError, match="no peak"):
        extract(VGS[late], curve(VGS[late]), 200, 1.0)


def test_zero_current_below_crossing():
    coarse = np.arange(37) * 0.05
    current = curve(coarse)
    current[:11] = 0.0

    # the first sample above 42 nA follows a sample of exactly zero, so no log interpolation
    assert current[11] > 100e-9 * 0.42
    with pytest.raises(ExtractError, match=r"^device: zero current just below the 4\.2e-08 A crossing$"):
        extract(coarse, current, 0.42, 1.0)


# -- Simulated sweeps ---------------------------------------------------------

@pytest.fixture(scope="module")
def header():
    return kit.header(kit.FRESH, aged_devices=None)


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    return Pool(tmp_path_factory.mktemp("extract"))


@pytest.fixture(scope="module")
def nfet_first(header, pool):
    return measure([NFET, PFET], header, pool, 1.8)


@pytest.fixture(scope="module")
def pfet_first(header, pool):
    return measure([PFET, NFET], header, pool, 1.8)


def test_results_follow_specs_in_either_order(nfet_first, pfet_first):
    assert list(nfet_first) == [NFET, PFET]
    assert list(pfet_first) == [PFET, NFET]
    for spec in (NFET, PFET):
        assert asdict(nfet_first[spec]) == pytest.approx(asdict(pfet_first[spec]), rel=1e-6)

    # devices far apart
    assert abs(nfet_first[NFET].vth_cc - nfet_first[PFET].vth_cc) > 0.05


def test_drain_current_at_vth_cc(nfet_first, header, pool):
    extraction = nfet_first[NFET]

    # second simulation at vth_cc
    text = Template((DECKS / "nfet_op.sp").read_text()).substitute(
        header=header, vgs=f"{extraction.vth_cc:.6f}", vds=f"{VDS_LINEAR:g}",
        w=f"{NFET.w:g}", l=f"{NFET.l:g}")
    result = pool.run_one(Deck("nfet_op", text, ("drain_current",)))
    assert result.measures["drain_current"] == pytest.approx(100e-9 * NFET.w / NFET.l, rel=0.02)

    # peak-gm VTH range
    assert 0.3 < extraction.vth < 1.0
    assert extraction.vth > extraction.vth_cc - 0.1


def test_sweep_deck_refuses_shift_on_kit_device(header):
    for shifted in (DeviceSpec(NFET.model, NFET.w, NFET.l, dvth=0.02),
                    DeviceSpec(PFET.model, PFET.w, PFET.l, dmu=-0.05)):
        with pytest.raises(ExtractError, match="a kit device takes no shift"):
            sweep_deck([shifted], header, 1.8)


# -- Source-bulk bias ---------------------------------------------------------

BIASES = (0.0, 0.4, 0.8, 1.2)


@pytest.fixture(scope="module")
def biased(header, pool):
    specs = [DeviceSpec(spec.model, spec.w, spec.l, vsb=vsb) for spec in (NFET, PFET) for vsb in BIASES]
    return measure(specs, header, pool, 1.8)


def test_vth_rises_with_source_bulk_bias(biased, nfet_first):
    for spec in (NFET, PFET):
        vth = [biased[DeviceSpec(spec.model, spec.w, spec.l, vsb=vsb)].vth for vsb in BIASES]
        assert np.all(np.diff(vth) > 0.02), spec.label

        # no bias is the plain sweep
        assert vth[0] == pytest.approx(nfet_first[spec].vth, abs=1e-9)


def test_drain_current_at_biased_vth_cc(biased, header, pool):
    spec = DeviceSpec(NFET.model, NFET.w, NFET.l, vsb=0.8)

    # second simulation at the biased vth_cc
    text = Template((DECKS / "nfet_op_biased.sp").read_text()).substitute(
        header=header, vsb="0.8", vgs=f"{biased[spec].vth_cc:.6f}", vds=f"{VDS_LINEAR:g}",
        w=f"{NFET.w:g}", l=f"{NFET.l:g}")
    result = pool.run_one(Deck("nfet_op_biased", text, ("drain_current",)))
    assert result.measures["drain_current"] == pytest.approx(100e-9 * NFET.w / NFET.l, rel=0.02)


def test_negative_bias_refused(header):
    with pytest.raises(ExtractError, match="source-bulk bias must be 0 or above"):
        sweep_deck([DeviceSpec(NFET.model, NFET.w, NFET.l, vsb=-0.1)], header, 1.8)
