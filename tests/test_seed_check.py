# -----------------------------------------------------------------------------
# test_seed_check.py
# Draw independence and sigma figure of two base seeds
# -----------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from wearout import kit
from wearout.lvf import ArcRecord, Device, LvfError, Record, Settings
from wearout.sampler import draw_run, sigma_standard_error
from wearout.seed_check import (CORRELATION_LIMIT, FLOOR_S, STANDARD_ERRORS, correlation_limit, draw_check,
                                matched_arcs, row_hashes, seed_classes, seed_draws, seed_ratios, standard_errors)

INVERTER = "sky130_fd_sc_hd__inv_1"
SAMPLES = 200
NAMES = ("X0", "X1")
INSIDE, PAST = 1 - 1e-6, 1 + 1e-6

# aged inv_1, (mean shift, eta) in volts
LAWS = ((8.47e-3, 0.293e-3), (27.55e-3, 0.194e-3))
DEVICES = (Device("X0", "nfet", 0.65, 0.15, 8.47e-3, 0.03, 0.293e-3),
           Device("X1", "pfet", 1.0, 0.15, 27.55e-3, 0.04, 0.194e-3))

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIME_SCALE = 1e-9
FLOOR = FLOOR_S / TIME_SCALE
SLEWS = (0.01, 0.2, 1.5)
LOADS = (0.0005, 0.0065)


@pytest.fixture(scope="module")
def runs():
    return draw_run(LAWS, 1, INVERTER, SAMPLES), draw_run(LAWS, 2, INVERTER, SAMPLES)


def correlated_with(first, other, targets):
    """other's columns moved to the given sample correlations with first's, each keeping its mean and sigma."""
    moved = np.empty_like(other)
    for index, target in enumerate(targets):
        unit_a = first[:, index] - first[:, index].mean()
        unit_a /= np.linalg.norm(unit_a)
        rest = other[:, index] - other[:, index].mean()
        rest -= (rest @ unit_a) * unit_a
        rest /= np.linalg.norm(rest)
        column = target * unit_a + math.sqrt(1 - target**2) * rest
        moved[:, index] = other[:, index].mean() + column * other[:, index].std(ddof=1) * math.sqrt(SAMPLES - 1)
    return moved


# -- Draws ---------------------------------------------------------------------

def test_limit_at_200_samples():
    assert correlation_limit(200) == pytest.approx(CORRELATION_LIMIT, rel=1e-12)
    assert correlation_limit(200) * math.sqrt(199) == pytest.approx(3.95, abs=0.01)
    assert correlation_limit(50) == pytest.approx(0.28 * math.sqrt(199 / 49))


@pytest.mark.parametrize("samples", [1, 0, True, 200.0])
def test_limit_refuses_a_bad_count(samples):
    with pytest.raises(LvfError):
        correlation_limit(samples)


def test_two_base_seeds_pass(runs):
    # base seeds 1 and 2: correlations -0.0897 (X0) and -0.0146 (X1), no shared row
    check = draw_check(*runs, NAMES)
    assert check.passed
    assert not check.identical and check.shared == 0
    assert check.correlation == pytest.approx(0.08966, abs=1e-4) and check.device == "X0"
    assert check.limit == pytest.approx(0.28) and check.constant == ()


def test_run_that_ignores_the_base_seed_fails(runs):
    again = draw_run(LAWS, 1, INVERTER, SAMPLES)
    check = draw_check(runs[0], again, NAMES)
    assert not check.passed
    assert check.identical and check.shared == SAMPLES
    assert check.correlation == pytest.approx(1.0) and check.device == "X1"


@pytest.mark.parametrize("ahead, paired", [(True, 0.0585), (False, 0.0584)])
def test_stream_shared_at_an_offset_of_one_fails(runs, ahead, paired):
    first = runs[0]
    fresh = draw_run(LAWS, 3, INVERTER, SAMPLES)
    second = np.vstack([first[1:], fresh[:1]]) if ahead else np.vstack([fresh[:1], first[:-1]])
    check = draw_check(first, second, NAMES)
    assert not check.passed
    assert check.shared == SAMPLES - 1 and not check.identical

    # sample k against sample k sees neither a shared row nor a correlation
    assert not any(np.array_equal(row_a, row_b) for row_a, row_b in zip(first, second))
    assert check.correlation < check.limit
    assert check.correlation == pytest.approx(paired, abs=1e-4) and check.device == "X0"


@pytest.mark.parametrize("targets, passed", [
    ((0.0, CORRELATION_LIMIT * INSIDE), True),
    ((0.0, CORRELATION_LIMIT * PAST), False),
    ((CORRELATION_LIMIT * PAST, 0.0), False),
    ((0.0, -CORRELATION_LIMIT * PAST), False),
    ((-CORRELATION_LIMIT * INSIDE, 0.0), True),
])
def test_correlation_just_past_the_limit(runs, targets, passed):
    check = draw_check(runs[0], correlated_with(*runs, targets), NAMES)
    assert check.shared == 0
    assert check.passed is passed


@pytest.mark.parametrize("targets, device", [((0.20, 0.27), "X1"), ((0.27, 0.20), "X0"),
                                             ((-0.27, 0.20), "X0"), ((0.20, -0.27), "X1")])
def test_worst_correlation_in_both_orders(runs, targets, device):
    check = draw_check(runs[0], correlated_with(*runs, targets), NAMES)
    assert check.device == device
    assert check.correlation == pytest.approx(0.27, abs=1e-9)


def test_device_without_spread_left_out():
    laws = LAWS + ((0.0, 0.293e-3),)
    check = draw_check(draw_run(laws, 1, INVERTER, SAMPLES), draw_run(laws, 2, INVERTER, SAMPLES), NAMES + ("X2",))
    assert check.passed and check.constant == ("X2",)


def test_row_hash_of_signed_zero():
    assert row_hashes([[0.0, 1.0]]) == row_hashes([[-0.0, 1.0]])
    assert row_hashes([[1.0, 0.0]]) != row_hashes([[0.0, 1.0]])


def garbled(first, second):
    return [
        (first, second[:-1], NAMES),
        (first, second[:, :1], NAMES),
        (first[:1], second[:1], NAMES),
        (first[:, 0], second[:, 0], NAMES),
        (first, np.where(np.arange(SAMPLES)[:, None] == 7, np.nan, second), NAMES),
        (np.where(np.arange(SAMPLES)[:, None] == 7, np.inf, first), second, NAMES),
        (first, second, ("X0",)),
        (first, np.column_stack([second[:, 0], np.full(SAMPLES, 0.02)]), NAMES),
        (np.zeros((SAMPLES, 2)), np.zeros((SAMPLES, 2)), NAMES),
        ([["a", "b"]] * SAMPLES, second, NAMES),
    ]


@pytest.mark.parametrize("case", range(10))
def test_garbled_draws_refused(runs, case):
    with pytest.raises(LvfError):
        draw_check(*garbled(*runs)[case])


# -- Sigma figure --------------------------------------------------------------

def hand_samples(seed, sigma=2e-4, shape=(len(SLEWS), len(LOADS))):
    """200 samples of a skewed spread around 50 ps, sigma near 0.2 ps, in ns."""
    rng = np.random.default_rng(seed)
    traps = rng.gamma(25.0, 1.0, (SAMPLES,) + shape)
    return 0.05 + sigma * (traps - 25.0) / 5.0


def scaled(samples, factor, entry=None):
    """samples with every entry, or one, scaled about its mean."""
    moved = samples.copy()
    where = (slice(None),) if entry is None else (slice(None),) + entry
    part = samples[where]
    moved[where] = part.mean(axis=0) + factor * (part - part.mean(axis=0))
    return moved


def figure_at(first, second, entry):
    return float(seed_ratios(first, second, FLOOR)[entry])


def test_ratio_by_hand():
    first, second = hand_samples(1), hand_samples(2)
    a, b = first[:, 1, 0], second[:, 1, 0]
    expected = abs(a.std(ddof=1) - b.std(ddof=1)) / (4 * math.hypot(sigma_standard_error(a),
                                                                     sigma_standard_error(b)) + 3e-6)
    assert figure_at(first, second, (1, 0)) == pytest.approx(expected, rel=1e-12)
    assert STANDARD_ERRORS == 4.0


def test_two_independent_samples_pass():
    ratios = seed_ratios(hand_samples(1), hand_samples(2), FLOOR)
    assert ratios.shape == (3, 2) and ratios.max() <= 1


@pytest.mark.parametrize("target", [INSIDE, PAST])
@pytest.mark.parametrize("bigger", [True, False])
def test_figure_just_past_one(target, bigger):
    first, second = hand_samples(1), hand_samples(2)
    entry = (2, 1)
    sigma = first[:, 2, 1].std(ddof=1) / second[:, 2, 1].std(ddof=1)
    low, high = (sigma, 10 * sigma) if bigger else (1e-3 * sigma, sigma)
    factor = brentq(lambda k: figure_at(first, scaled(second, k, entry), entry) - target, low, high, xtol=1e-14)
    ratios = seed_ratios(first, scaled(second, factor, entry), FLOOR)
    assert ratios[entry] == pytest.approx(target, abs=1e-9)
    assert bool(ratios.max() <= 1) is (target < 1)


def test_sigma_of_zero_fails():
    first = hand_samples(1)
    flat = np.broadcast_to(first.mean(axis=0), first.shape).copy()
    ratios = seed_ratios(first, flat, FLOOR)
    assert ratios.min() > 1

    # a 0.5 ps allowance would have passed it
    assert first.std(axis=0, ddof=1).max() < 0.5e-3


def test_twice_the_sigma_fails():
    first, second = hand_samples(1), hand_samples(2, sigma=4e-4)
    ratios = seed_ratios(first, second, FLOOR)
    assert ratios.min() > 1
    assert np.abs(first.std(axis=0, ddof=1) - second.std(axis=0, ddof=1)).max() < 0.5e-3


@pytest.mark.parametrize("larger, smaller", [((0, 1), (2, 0)), ((2, 0), (0, 1))])
def test_worst_entry_in_both_orders(larger, smaller):
    first = hand_samples(1)
    second = scaled(scaled(first + 0.01, 3.0, larger), 1.6, smaller)
    ratios = seed_ratios(first, second, FLOOR)
    assert np.unravel_index(int(np.argmax(ratios)), ratios.shape) == larger
    assert ratios[larger] > ratios[smaller] > 1


def test_standard_error_of_an_entry_without_spread():
    samples = hand_samples(1)
    samples[:, 0, 0] = 0.05
    errors = standard_errors(samples)
    assert errors[0, 0] == 0.0
    assert errors[1, 1] == pytest.approx(sigma_standard_error(samples[:, 1, 1]))


@pytest.mark.parametrize("change", ["shape", "few", "nan", "inf", "flat_halves", "text"])
def test_garbled_samples_refused(change):
    first, second = hand_samples(1), hand_samples(2)
    if change == "shape":
        second = second[:, :2, :]
    elif change == "few":
        first, second = first[:3], second[:3]
    elif change == "nan":
        second[5, 1, 1] = np.nan
    elif change == "inf":
        first[5, 0, 1] = np.inf
    elif change == "flat_halves":
        # two equal halves leave m4 below s^4, so no standard error can be taken
        second[:, 0, 0] = np.repeat([0.05, 0.0502], SAMPLES // 2)
    else:
        first = [["x"]] * SAMPLES
    with pytest.raises(LvfError):
        seed_ratios(first, second, FLOOR)


@pytest.mark.parametrize("floor", [0.0, -FLOOR, math.nan, math.inf, True, "3e-6"])
def test_bad_floor_refused(floor):
    with pytest.raises(LvfError):
        seed_ratios(hand_samples(1), hand_samples(2), floor)


# -- Records -------------------------------------------------------------------

def arc_record(related, samples, levels=(("B", 1),), slews=SLEWS, loads=LOADS):
    return ArcRecord("Y", related, levels, "negative_unate", None, slews, loads, samples, {}, {}, {})


def run_record(seed, arcs, draws=None, **changes):
    draws = draw_run(LAWS, seed, INVERTER, SAMPLES) if draws is None else draws
    record = Record(path=Path(f"seed_{seed}.json"), cell=INVERTER, corner=kit.AGED.name, run=f"seed {seed}",
                    time_scale=TIME_SCALE, settings=Settings(samples=SAMPLES, seed=seed), devices=DEVICES,
                    draws=draws, arcs=tuple(arcs), cost={})
    return replace(record, **changes)


def kind_samples(seed):
    return {kind: hand_samples(10 * seed + index) for index, kind in enumerate(KINDS)}


@pytest.fixture(scope="module")
def pair():
    first = run_record(1, [arc_record("A", kind_samples(1)), arc_record("B", kind_samples(2))])
    second = run_record(2, [arc_record("B", kind_samples(4)), arc_record("A", kind_samples(3))])
    return first, second


def test_records_of_two_seeds_pass(pair):
    results = seed_classes(*pair)
    assert [result.kind for result in results] == list(KINDS)
    assert all(result.passed and result.entries == 12 for result in results)
    assert seed_draws(*pair).passed


def test_arcs_matched_by_key(pair):
    assert [(arc.related, other.related) for arc, other in matched_arcs(*pair)] == [("A", "A"), ("B", "B")]


@pytest.mark.parametrize("worse, where", [("A", "A->Y"), ("B", "B->Y")])
def test_worst_entry_over_arcs_in_both_orders(worse, where):
    first_samples = {"A": kind_samples(1), "B": kind_samples(2)}
    second_samples = {related: {kind: values + 0.01 for kind, values in kinds.items()}
                      for related, kinds in first_samples.items()}
    other = "B" if worse == "A" else "A"
    second_samples[worse]["cell_fall"] = scaled(second_samples[worse]["cell_fall"], 1.6, (0, 1))
    second_samples[other]["cell_fall"] = scaled(second_samples[other]["cell_fall"], 1.3, (2, 0))
    first = run_record(1, [arc_record(related, first_samples[related]) for related in "AB"])
    second = run_record(2, [arc_record(related, second_samples[related]) for related in "AB"])
    results = {result.kind: result for result in seed_classes(first, second)}

    expected = figure_at(first_samples[worse]["cell_fall"], second_samples[worse]["cell_fall"], (0, 1))
    assert results["cell_fall"].figure == pytest.approx(expected)
    assert results["cell_fall"].where.startswith(where) and "slew 0.01, load 0.0065" in results["cell_fall"].where
    assert results["cell_fall"].sigmas[1] == pytest.approx(1.6 * results["cell_fall"].sigmas[0])
    assert not results["cell_fall"].passed
    assert all(results[kind].figure == pytest.approx(0.0, abs=1e-9) for kind in KINDS if kind != "cell_fall")


@pytest.mark.parametrize("factor", [0.0, 2.0])
def test_record_of_zero_or_twice_the_sigma_fails(pair, factor):
    first, second = pair
    arcs = tuple(replace(arc, samples={kind: scaled(arc.samples[kind] + 0.01, factor) for kind in KINDS})
                 for arc in first.arcs)
    results = seed_classes(first, replace(second, arcs=arcs))
    assert not any(result.passed for result in results)
    assert all(result.figure > 1 for result in results)


def refused_pairs(first, second):
    arcs = second.arcs
    return {
        "cell": replace(second, cell="nokit"),
        "corner": replace(second, corner=kit.FRESH.name),
        "samples": replace(second, settings=Settings(samples=150, seed=2)),
        "seed": replace(second, settings=Settings(samples=SAMPLES, seed=1)),
        "time unit": replace(second, time_scale=1e-12),
        "devices": replace(second, devices=(DEVICES[0], replace(DEVICES[1], mean=27.0e-3))),
        "missing arc": replace(second, arcs=arcs[:1]),
        "extra arc": replace(second, arcs=arcs + (arc_record("C", kind_samples(5)),)),
        "twice": replace(second, arcs=arcs + (arcs[0],)),
        "levels": replace(second, arcs=(replace(arcs[0], levels=(("B", 0),)), arcs[1])),
        "sense": replace(second, arcs=(replace(arcs[0], sense="positive_unate"), arcs[1])),
        "grid": replace(second, arcs=(replace(arcs[0], index_1=(0.01, 0.2, 1.4)), arcs[1])),
        "grid size": replace(second, arcs=(replace(arcs[0], index_2=LOADS + (0.02,)), arcs[1])),
        "kinds": replace(second, arcs=(replace(arcs[0], samples={kind: arcs[0].samples[kind] for kind in KINDS[:2]}),
                                       arcs[1])),
    }


@pytest.mark.parametrize("change", ["cell", "corner", "samples", "seed", "time unit", "devices", "missing arc",
                                    "extra arc", "twice", "levels", "sense", "grid", "grid size", "kinds"])
def test_records_refused(pair, change):
    first, second = pair
    with pytest.raises(LvfError):
        seed_classes(first, refused_pairs(first, second)[change])


@pytest.mark.parametrize("change", ["cell", "corner", "samples", "seed", "devices"])
def test_record_draws_refused(pair, change):
    first, second = pair
    with pytest.raises(LvfError):
        seed_draws(first, refused_pairs(first, second)[change])


def test_record_draws_of_an_ignored_seed_fail(pair):
    first, second = pair
    check = seed_draws(first, replace(second, draws=first.draws))
    assert not check.passed and check.identical
