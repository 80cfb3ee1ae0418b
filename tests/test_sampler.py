# -----------------------------------------------------------------------------
# test_sampler.py
# Defect-centric sampler against its closed forms
# -----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wearout.sampler import (
    closed_form_check,
    draw_run,
    draw_sample,
    draw_shifts,
    sample_seed,
    sigma_standard_error,
    within,
)

CELL = "sky130_fd_sc_hd__inv_1"
OTHER_CELL = "sky130_fd_sc_hd__inv_2"
DRAWS = 100_000

# aged inv_1, (mean shift, eta) in volts
PFET = (27.5e-3, 0.194e-3)
NFET = (8.5e-3, 0.293e-3)
DEVICES = (PFET, NFET)


@pytest.fixture(scope="module")
def run():
    return draw_run(DEVICES, 1, CELL, DRAWS)


def vector_draws(seed, mean, eta):
    return draw_shifts(np.random.default_rng(seed), mean, eta, DRAWS)


# -- Closed forms --------------------------------------------------------------


@pytest.mark.parametrize("column, device", [(0, PFET), (1, NFET)])
def test_run_matches_closed_form(run, column, device):
    z_mean, z_sigma = closed_form_check(run[:, column], *device)
    assert within(z_mean) and within(z_sigma)


@pytest.mark.parametrize("seed, device", [(11, PFET), (12, NFET)])
def test_vector_draws_match_closed_form(seed, device):
    z_mean, z_sigma = closed_form_check(vector_draws(seed, *device), *device)
    assert within(z_mean) and within(z_sigma)


# Each fault below, at n = 100 000, puts the sample mean and sigma at a ratio
# r to the closed forms the check is given (mean, and sigma = sqrt(2 eta mean)).
# With se(s) near s / sqrt(2 n) = s / 447, the z of sigma is (1 - 1 / r) 447.
#
#   fault                 mean ratio   sigma ratio   z of mean              z of sigma
#   draws at 2 eta        1            sqrt(2)       0                      +131
#   draws at Nt / 2       1 / 2        1 / sqrt(2)   -1881 (p), -851 (n)    -185
#   check told 2 eta      1            1 / sqrt(2)   0                      -185
#   check told mean / 2   2            sqrt(2)       +1331 (p), +602 (n)    +131
#
# The z of the mean is (r - 1) times the closed-form mean over s / sqrt(n),
# with mean / sigma of 8.42 for the pfet and 3.81 for the nfet. The small trap
# count of the nfet adds excess kurtosis (6 / Nt), which lowers its z of sigma
# by up to 10 %.


@pytest.mark.parametrize("seed, device", [(21, PFET), (22, NFET)])
def test_doubled_eta_in_draws_fails(seed, device):
    mean, eta = device
    z_mean, z_sigma = closed_form_check(vector_draws(seed, mean, 2 * eta), mean, eta)
    assert within(z_mean)
    assert z_sigma > 4 and not within(z_sigma)


@pytest.mark.parametrize("seed, device", [(31, PFET), (32, NFET)])
def test_halved_trap_count_in_draws_fails(seed, device):
    mean, eta = device
    z_mean, z_sigma = closed_form_check(vector_draws(seed, mean / 2, eta), mean, eta)
    assert z_mean < -4 and not within(z_mean)
    assert z_sigma < -4 and not within(z_sigma)


@pytest.mark.parametrize("column, device", [(0, PFET), (1, NFET)])
def test_doubled_eta_in_check_fails(run, column, device):
    mean, eta = device
    z_mean, z_sigma = closed_form_check(run[:, column], mean, 2 * eta)
    assert within(z_mean)
    assert z_sigma < -4 and not within(z_sigma)


@pytest.mark.parametrize("column, device", [(0, PFET), (1, NFET)])
def test_halved_mean_in_check_fails(run, column, device):
    mean, eta = device
    z_mean, z_sigma = closed_form_check(run[:, column], mean / 2, eta)
    assert z_mean > 4 and not within(z_mean)
    assert z_sigma > 4 and not within(z_sigma)


# -- Limit ---------------------------------------------------------------------


def mean_moved_to(draws, device, z):
    # A constant step moves the sample mean and leaves s alone.
    z_now, _ = closed_form_check(draws, *device)
    return draws + (z - z_now) * draws.std(ddof=1) / math.sqrt(draws.size)


def sigma_moved_to(draws, device, z):
    # Scaling about the sample mean by k scales s and se(s) by k, so
    # (k s - sigma) / (k se) = z gives k = sigma / (s - z se).
    mean, eta = device
    sigma = math.sqrt(2 * eta * mean)
    scale = sigma / (draws.std(ddof=1) - z * sigma_standard_error(draws))
    centre = draws.mean()
    return centre + scale * (draws - centre)


@pytest.mark.parametrize("z", [4.001, -4.001, 3.999, -3.999])
def test_mean_just_past_limit(run, z):
    z_mean, z_sigma = closed_form_check(mean_moved_to(run[:, 0], PFET, z), *PFET)
    assert z_mean == pytest.approx(z, abs=1e-6)
    assert within(z_mean) == (abs(z) < 4)
    assert within(z_sigma)


@pytest.mark.parametrize("z", [4.001, -4.001, 3.999, -3.999])
def test_sigma_just_past_limit(run, z):
    z_mean, z_sigma = closed_form_check(sigma_moved_to(run[:, 1], NFET, z), *NFET)
    assert z_sigma == pytest.approx(z, abs=1e-6)
    assert within(z_sigma) == (abs(z) < 4)
    assert within(z_mean)


@pytest.mark.parametrize("z, expected", [
    (3.999, True), (-3.999, True), (4.0, False), (-4.0, False), (4.001, False), (-4.001, False),
])
def test_within(z, expected):
    assert within(z) is expected


@pytest.mark.parametrize("z, limit", [
    (float("nan"), 4.0), (float("inf"), 4.0), (None, 4.0), ("3", 4.0), (True, 4.0),
    (1.0, 0.0), (1.0, -4.0), (1.0, float("nan")),
])
def test_within_rejects_garbled(z, limit):
    with pytest.raises(ValueError):
        within(z, limit)


# -- Garbled input -------------------------------------------------------------


GARBLED_LAWS = [
    (27.5e-3, 0.0),
    (27.5e-3, -0.194e-3),
    (-1e-3, 0.194e-3),
    (float("nan"), 0.194e-3),
    (27.5e-3, float("nan")),
    (float("inf"), 0.194e-3),
    (27.5e-3, float("inf")),
    (True, 0.194e-3),
    ("27.5e-3", 0.194e-3),
]


@pytest.mark.parametrize("mean, eta", GARBLED_LAWS)
def test_draw_shifts_rejects_garbled(mean, eta):
    rng = np.random.default_rng(1)
    with pytest.raises(ValueError):
        draw_shifts(rng, mean, eta)
    with pytest.raises(ValueError):
        draw_shifts(rng, mean, eta, 10)


@pytest.mark.parametrize("mean, eta", GARBLED_LAWS)
def test_check_rejects_garbled_law(run, mean, eta):
    with pytest.raises(ValueError):
        closed_form_check(run[:, 0], mean, eta)


@pytest.mark.parametrize("draws", [
    [],
    [1e-3, 2e-3, 3e-3],
    [1e-3, 2e-3, float("nan"), 3e-3, 4e-3],
    [1e-3, 2e-3, float("inf"), 3e-3, 4e-3],
    [[1e-3, 2e-3], [3e-3, 4e-3]],
    [5e-3, 5e-3, 5e-3, 5e-3, 5e-3],
])
def test_check_rejects_garbled_draws(draws):
    with pytest.raises(ValueError):
        closed_form_check(np.array(draws), *PFET)


@pytest.mark.parametrize("base_seed, cell, index", [
    (1, CELL, -1),
    (1, CELL, True),
    (1, CELL, 1.0),
    (True, CELL, 0),
    (False, CELL, 0),
    (-1, CELL, 0),
    (1.0, CELL, 0),
    (1, "", 0),
    (1, "   ", 0),
    (1, None, 0),
    (1, b"sky130_fd_sc_hd__inv_1", 0),
])
def test_seed_rejects_garbled(base_seed, cell, index):
    with pytest.raises(ValueError):
        sample_seed(base_seed, cell, index)
    with pytest.raises(ValueError):
        draw_sample(DEVICES, base_seed, cell, index)


@pytest.mark.parametrize("devices, count", [
    (DEVICES, 0),
    (DEVICES, -1),
    (DEVICES, True),
    ((), 3),
    (((27.5e-3,),), 3),
    (((27.5e-3, 0.0),), 3),
    (((float("nan"), 0.194e-3),), 3),
])
def test_run_rejects_garbled(devices, count):
    with pytest.raises(ValueError):
        draw_run(devices, 1, CELL, count)


def test_zero_mean_draws_zero():
    rng = np.random.default_rng(1)
    assert draw_shifts(rng, 0.0, 0.194e-3) == 0.0
    assert np.all(draw_shifts(rng, 0.0, 0.194e-3, 100) == 0.0)


# -- Reproducibility -----------------------------------------------------------


def test_rows_redrawn_alone_in_any_order():
    rows = draw_run(DEVICES, 7, CELL, 40)
    assert rows.shape == (40, 2)
    for index in np.random.default_rng(3).permutation(40):
        assert np.array_equal(draw_sample(DEVICES, 7, CELL, int(index)), rows[index])


def test_base_seed_and_cell_change_the_row():
    row = draw_sample(DEVICES, 1, CELL, 5)
    assert not np.array_equal(draw_sample(DEVICES, 2, CELL, 5), row)
    assert not np.array_equal(draw_sample(DEVICES, 1, OTHER_CELL, 5), row)
    assert np.array_equal(draw_sample(DEVICES, 1, CELL, 5), row)


def test_base_seeds_share_no_row():
    first = {tuple(row) for row in draw_run(DEVICES, 1, CELL, 200)}
    second = {tuple(row) for row in draw_run(DEVICES, 2, CELL, 200)}
    assert len(first) == 200 and len(second) == 200
    assert not first & second


def test_seed_independent_of_string_hash():
    script = (
        "from wearout.sampler import draw_sample; "
        f"print(repr(draw_sample({DEVICES!r}, 1, {CELL!r}, 5).tolist()))"
    )
    printed = []
    for hash_seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=hash_seed)
        done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                              env=environment, cwd=Path(__file__).resolve().parents[1])
        printed.append(done.stdout)
    assert printed[0] == printed[1] == repr(draw_sample(DEVICES, 1, CELL, 5).tolist()) + "\n"


# -- Standard error of sigma ---------------------------------------------------


def test_sigma_standard_error_hand_case():
    # mean 4, s^2 = 50 / 4 = 12.5, m4 = 1394 / 5 = 278.8, s^4 = 156.25
    # se(s^2) = sqrt(122.55 / 5) = 4.9508, se(s) = 4.9508 / (2 x 3.5355) = 0.70014
    assert sigma_standard_error([1.0, 2.0, 3.0, 4.0, 10.0]) == pytest.approx(0.70014, rel=1e-4)


def test_sigma_standard_error_of_normal_draws():
    values = np.random.default_rng(5).normal(27.5e-3, 3.3e-3, DRAWS)
    expected = values.std(ddof=1) / math.sqrt(2 * DRAWS)
    assert sigma_standard_error(values) == pytest.approx(expected, rel=0.10)


@pytest.mark.parametrize("values", [
    [],
    [1.0, 2.0, 3.0],
    [1.0, 2.0, float("nan"), 4.0],
    [1.0, 1.0, 1.0, 1.0],
    [0.0, 0.0, 1.0, 1.0],
])
def test_sigma_standard_error_rejects_garbled(values):
    # Two equal halves give m4 below s^4 at n = 4, which leaves no error to take.
    with pytest.raises(ValueError):
        sigma_standard_error(values)
