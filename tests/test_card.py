# -----------------------------------------------------------------------------
# test_card.py
# Ageing card loader and stress time mapping
# -----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from wearout.card import (
    CardError,
    PowerLaw,
    defect_mean_sigma,
    device_shift,
    direct_shift,
    equivalent_time,
    eta,
    load_card,
    log_equivalent_time,
    shift,
    sum_equivalent_time,
)

DEFAULT_CARD = Path(__file__).resolve().parents[1] / "models" / "ageing" / "sky130_default.toml"
DEFAULT_TEXT = DEFAULT_CARD.read_text()
TEN_YEARS = 315_576_000.0


@pytest.fixture(scope="module")
def card():
    return load_card(DEFAULT_CARD)


# -- Card edits ----------------------------------------------------------------


def law_blocks(text):
    head, *blocks = text.split("[[law]]\n")
    return head, blocks


def block_of(blocks, mechanism, device, quantity):
    for index, block in enumerate(blocks):
        fields = dict(re.findall(r'^(mechanism|device|quantity)\s*=\s*"(\w+)"', block, re.M))
        found = (fields["mechanism"], fields["device"], fields["quantity"])
        if found == (mechanism, device, quantity):
            return index
    raise KeyError((mechanism, device, quantity))


def edit_law(text, entry, key, value):
    head, blocks = law_blocks(text)
    index = block_of(blocks, *entry)
    blocks[index], count = re.subn(rf"^{key}\s*=.*$", f"{key} = {value}", blocks[index], flags=re.M)
    assert count == 1
    return "[[law]]\n".join([head, *blocks])


def drop_laws(text, *entries):
    head, blocks = law_blocks(text)
    drop = {block_of(blocks, *entry) for entry in entries}
    kept = [block for index, block in enumerate(blocks) if index not in drop]
    return "[[law]]\n".join([head, *kept])


def write_card(tmp_path, text):
    path = tmp_path / "card.toml"
    path.write_text(text)
    return path


# -- Time mapping --------------------------------------------------------------


def test_hand_value_and_direct_check():
    # 1000 s at 1.2 V onto 1.8 V, m = 9, n = 0.29
    hand = 1000 * math.exp((9 / 0.29) * math.log(1.2 / 1.8))
    assert hand == pytest.approx(3.43e-3, rel=0.01)

    mapped = equivalent_time(1000.0, 1.2, 1.8, 9, 0.29)
    assert mapped == pytest.approx(hand, rel=1e-3)

    law = PowerLaw(C=3.45810e-7, m=9, n=0.29, source="assumed: test")
    assert shift(law, 1.8, mapped) == pytest.approx(direct_shift(law, 1.2, 1000.0), rel=1e-9)


def test_exchanged_exponents_told_apart():
    exchanged = 1000 * math.exp((0.29 / 9) * math.log(1.2 / 1.8))
    assert exchanged == pytest.approx(987, rel=1e-3)
    assert equivalent_time(1000.0, 1.2, 1.8, 0.29, 9) == pytest.approx(exchanged, rel=1e-9)
    assert equivalent_time(1000.0, 1.2, 1.8, 9, 0.29) < exchanged / 1e5


def test_two_exponents_per_mechanism(card):
    vth_law = card.law("off", "nfet", "vth")
    mu_law = card.law("off", "nfet", "mu")
    t_vth = equivalent_time(300.0, 2.5, 1.8, vth_law.m, vth_law.n)
    t_mu = equivalent_time(300.0, 2.5, 1.8, mu_law.m, mu_law.n)
    assert t_vth == pytest.approx(1.3e8, rel=0.05)
    assert t_mu == pytest.approx(3.5e9, rel=0.05)

    direct = direct_shift(mu_law, 2.5, 300.0)
    assert shift(mu_law, 1.8, t_mu) == pytest.approx(direct, rel=1e-9)
    assert direct / shift(mu_law, 1.8, t_vth) > 2


def test_zero_time_and_log_without_overflow():
    assert equivalent_time(0.0, 1.2, 1.8, 9, 0.29) == 0.0
    assert shift(PowerLaw(1e-3, 9, 0.29, "assumed: test"), 1.8, 0.0) == 0.0

    log_time = log_equivalent_time(math.log(1000.0), 1.834, 1.8, 7600, 0.05)
    assert math.isfinite(log_time) and log_time > 709
    with pytest.raises(OverflowError):
        equivalent_time(1000.0, 1.834, 1.8, 7600, 0.05)


def test_sum_clips_overshoot():
    # m / n = 152 000
    for ratio in (1.0089, 1.834 / 1.8, 1.0):
        assert sum_equivalent_time(np.array([1000.0]), np.array([ratio]), 7600, 0.05) == 1000.0
    assert sum_equivalent_time(np.array([1.0, 2.0]), np.array([0.0, 0.0]), 7600, 0.05) == 0.0
    assert sum_equivalent_time(np.array([1.0, 2.0]), np.array([0.0, 0.0]), 9, 0.29) == 0.0


def test_sum_against_loop():
    dt = np.array([1e-12, 2.5e-11, 3e-12, 1e-10, 7e-12, 4e-11])
    ratio = np.array([0.5, 0.93, 1.2, 0.0, 0.999, 0.7])
    m, n = 6.76, 0.113
    expected = 0.0
    for step, value in zip(dt, ratio):
        expected += step * min(max(value, 0.0), 1.0) ** (m / n)
    assert sum_equivalent_time(dt, ratio, m, n) == pytest.approx(expected, rel=1e-12)


def test_sum_at_a_stress_supply_off_the_reference():
    # 1000 s at 1.98 V mapped to 1.8 V with m = 9, n = 0.29: 1.1^31.03 = 19.26
    assert sum_equivalent_time(np.array([1000.0]), np.array([1.0]), 9, 0.29, 1.98 / 1.8) == pytest.approx(
        19257.5, rel=1e-5)

    # 0.9 of 1.98 V is 0.99 of the reference: 0.99^31.03 = 0.73205
    assert sum_equivalent_time(np.array([1000.0]), np.array([0.9]), 9, 0.29, 1.98 / 1.8) == pytest.approx(
        732.05, rel=1e-5)

    # overshoot is clipped to the stress supply, not to the reference
    above = sum_equivalent_time(np.array([1000.0]), np.array([1.02]), 9, 0.29, 1.98 / 1.8)
    assert above == sum_equivalent_time(np.array([1000.0]), np.array([1.0]), 9, 0.29, 1.98 / 1.8)

    # mapped and direct shifts agree at the stress supply, below and above the reference
    law = PowerLaw(3.4581e-7, 9, 0.29, "assumed: test")
    for supply in (1.62, 1.98):
        mapped = shift(law, 1.8, sum_equivalent_time(np.array([TEN_YEARS]), np.array([1.0]), 9, 0.29, supply / 1.8))
        assert mapped == pytest.approx(direct_shift(law, supply, TEN_YEARS), rel=1e-9)


@pytest.mark.parametrize("scale", [0.0, -1.1, float("nan"), float("inf")])
def test_sum_rejects_bad_scale(scale):
    with pytest.raises(ValueError, match="supply scale"):
        sum_equivalent_time(np.array([1.0]), np.array([0.5]), 9, 0.29, scale)


@pytest.mark.parametrize("dt, ratio", [
    ([1.0, 2.0], [0.5]),
    ([1.0, -2.0], [0.5, 0.5]),
    ([1.0, float("nan")], [0.5, 0.5]),
    ([1.0, 2.0], [0.5, float("nan")]),
])
def test_sum_rejects_bad_input(dt, ratio):
    with pytest.raises(ValueError):
        sum_equivalent_time(np.array(dt), np.array(ratio), 9, 0.29)


# -- Loader --------------------------------------------------------------------


def test_default_card(card):
    assert len(card.laws) == 12
    assert card.law("bti", "pfet", "vth") is card.laws[("NBTI", "pfet", "vth")]
    assert card.law("bti", "nfet", "mu") is card.laws[("PBTI", "nfet", "mu")]
    assert card.tox == {"nfet": 4.148e-9, "pfet": 4.23e-9}
    hci_vth = card.laws[("HCI", "nfet", "vth")]
    assert direct_shift(hci_vth, 1.8, TEN_YEARS) == pytest.approx(0.020, rel=1e-5)
    with pytest.raises(CardError):
        card.law("relax", "pfet", "vth")


@pytest.mark.parametrize("key, value, message", [
    ("n", 0.0499, "OFF/nfet/vth: n = 0.0499 lies outside 0.05 to 1"),
    ("n", 1.0001, "OFF/nfet/vth: n = 1.0001 lies outside 0.05 to 1"),
    ("m", 0.999, "OFF/nfet/vth: m = 0.999 lies below 1"),
    ("C", 0, "OFF/nfet/vth: C = 0 must be above 0"),
])
def test_limits_just_past(tmp_path, key, value, message):
    text = edit_law(DEFAULT_TEXT, ("OFF", "nfet", "vth"), key, value)
    with pytest.raises(CardError, match=re.escape(message)):
        load_card(write_card(tmp_path, text))


@pytest.mark.parametrize("key, value", [("n", 0.05), ("n", 1), ("m", 1)])
def test_limits_at(tmp_path, key, value):
    text = edit_law(DEFAULT_TEXT, ("OFF", "nfet", "vth"), key, value)
    law = load_card(write_card(tmp_path, text)).laws[("OFF", "nfet", "vth")]
    assert getattr(law, key) == value


def test_missing_mechanism(tmp_path):
    text = drop_laws(DEFAULT_TEXT, ("HCI", "pfet", "vth"), ("HCI", "pfet", "mu"))
    with pytest.raises(CardError, match="lacks law HCI/pfet/vth, HCI/pfet/mu"):
        load_card(write_card(tmp_path, text))


def test_duplicate_entry(tmp_path):
    head, blocks = law_blocks(DEFAULT_TEXT)
    text = DEFAULT_TEXT + "\n[[law]]\n" + blocks[block_of(blocks, "HCI", "nfet", "mu")]
    with pytest.raises(CardError, match="HCI/nfet/mu: duplicate entry"):
        load_card(write_card(tmp_path, text))


@pytest.mark.parametrize("old, new, message", [
    ('quantity  = "vth"\n', 'quantity  = "vth"\nslope = 2\n', "unknown key slope"),
    ("i_hci_min = 1e-7", "i_hci_min = 1e-7\ni_hci_max = 1", "classifier: unknown key i_hci_max"),
    ("pfet = 4.23e-9", "pfet = 4.23e-9\nnokit = 4e-9", "defects.tox: unknown key nokit"),
    ('name = "sky130_default"', 'name = "sky130_default"\nkit = "nokit"', "unknown key kit"),
    ('device    = "pfet"', 'device    = "nfet"', "NBTI/nfet/vth: NBTI does not act on the nfet"),
])
def test_unknown_key(tmp_path, old, new, message):
    assert old in DEFAULT_TEXT
    text = DEFAULT_TEXT.replace(old, new, 1)
    with pytest.raises(CardError, match=re.escape(message)):
        load_card(write_card(tmp_path, text))


def test_garbled_and_missing_file(tmp_path):
    with pytest.raises(CardError, match="not valid TOML"):
        load_card(write_card(tmp_path, DEFAULT_TEXT.replace("[[law]]", "[[law]", 1)))
    with pytest.raises(CardError, match="cannot read card"):
        load_card(tmp_path / "absent.toml")


def test_nbti_must_exceed_pbti(tmp_path):
    nbti_c = re.search(r"C\s*=\s*(\S+)", law_blocks(DEFAULT_TEXT)[1][0]).group(1)
    assert float(nbti_c) == 1.56535e-5

    # PBTI shares the NBTI exponents, so equal C gives equal shifts
    for value in (float(nbti_c) * 2, nbti_c):
        text = edit_law(DEFAULT_TEXT, ("PBTI", "nfet", "vth"), "C", value)
        with pytest.raises(CardError, match="must exceed that of PBTI/nfet/vth"):
            load_card(write_card(tmp_path, text))


@pytest.mark.parametrize("source", ['""', '"   "', '"from the literature"', '"assumed:"'])
def test_source_required(tmp_path, source):
    text = edit_law(DEFAULT_TEXT, ("HCI", "nfet", "vth"), "source", source)
    with pytest.raises(CardError, match="HCI/nfet/vth: source"):
        load_card(write_card(tmp_path, text))


@pytest.mark.parametrize("old, new", [
    ("v_bti_max = 0.1", "v_bti_max = 0"),
    ("i_hci_min = 1e-7", "i_hci_min = -1e-7"),
])
def test_thresholds_positive(tmp_path, old, new):
    with pytest.raises(CardError, match="classifier: .* must be above 0"):
        load_card(write_card(tmp_path, DEFAULT_TEXT.replace(old, new, 1)))


# -- Device shift --------------------------------------------------------------


def test_device_shift_sums_states(card):
    stress = {"bti": (1.8, 2e8), "hci": (1.5, 3e6), "off": (1.7, 5e7)}
    eq_times = {}
    expected = {"vth": 0.0, "mu": 0.0}
    for state, (volts, seconds) in stress.items():
        for quantity in ("vth", "mu"):
            law = card.law(state, "nfet", quantity)
            eq_times[(state, quantity)] = equivalent_time(seconds, volts, 1.8, law.m, law.n)
            expected[quantity] += direct_shift(law, volts, seconds)

    dvth, dmu = device_shift(card, "nfet", eq_times, 1.8)
    assert dvth == pytest.approx(expected["vth"], rel=1e-9)
    assert dmu == pytest.approx(expected["mu"], rel=1e-9)

    del eq_times[("hci", "mu")]
    _, dmu_without = device_shift(card, "nfet", eq_times, 1.8)
    hci_mu = direct_shift(card.law("hci", "nfet", "mu"), *stress["hci"])
    assert dmu_without == pytest.approx(expected["mu"] - hci_mu, rel=1e-9)


@pytest.mark.parametrize("key", [("relax", "vth"), ("bti", "gm"), "bti"])
def test_device_shift_unknown_key(card, key):
    with pytest.raises(CardError):
        device_shift(card, "pfet", {key: 1.0}, 1.8)


# -- Defect-centric spread -----------------------------------------------------


def test_eta_and_sigma(card):
    hand = 3.4e-3 * (4.148 / 1.2) * (2.43e-15 / (0.65e-6 * 0.15e-6))
    assert hand == pytest.approx(0.293e-3, rel=2e-3)
    value = eta(card, "nfet", 0.65, 0.15)
    assert value == pytest.approx(hand, rel=1e-9)

    defects, sigma = defect_mean_sigma(10e-3, value)
    assert sigma == pytest.approx(math.sqrt(2 * hand * 10e-3), rel=1e-9)
    assert defects == pytest.approx(10e-3 / hand, rel=1e-9)


def test_eta_hand_values_of_inv_1(card):
    # pfet 1 / 0.15 um:    3.4 mV x 4.23 / 1.2 x 2.43e-15 / 1.5e-13 = 0.194 mV
    # nfet 0.65 / 0.15 um: 3.4 mV x 4.148 / 1.2 x 2.43e-15 / 9.75e-14 = 0.293 mV
    assert eta(card, "pfet", 1.0, 0.15) == pytest.approx(0.194e-3, rel=3e-3)
    assert eta(card, "nfet", 0.65, 0.15) == pytest.approx(0.293e-3, rel=3e-3)
