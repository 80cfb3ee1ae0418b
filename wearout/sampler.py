# -----------------------------------------------------------------------------
# sampler.py
# Defect-centric threshold shift sampler and closed-form check
# -----------------------------------------------------------------------------
import hashlib
import math
import numbers

import numpy as np

from wearout.card import defect_mean_sigma

Z_LIMIT = 4.0
MIN_VALUES = 4


# -- Input checks -------------------------------------------------------------


def _count(name, value, least=0):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} = {value!r} is not an int")
    if value < least:
        raise ValueError(f"{name} = {value!r} must be {least} or above")
    return int(value)


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not finite")
    return float(value)


def _law(mean, eta):
    mean = _finite("mean", mean)
    eta = _finite("eta", eta)
    if not eta > 0:
        raise ValueError(f"eta = {eta!r} must be above 0")
    if not mean >= 0:
        raise ValueError(f"mean = {mean!r} must be 0 or above")
    return mean, eta


def _values(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"expected a flat array of values, got shape {values.shape}")
    if values.size < MIN_VALUES:
        raise ValueError(f"{values.size} values, at least {MIN_VALUES} are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinity")
    return values


# -- Seeds --------------------------------------------------------------------


def sample_seed(base_seed: int, cell: str, index: int) -> np.random.SeedSequence:
    base_seed = _count("base seed", base_seed)
    index = _count("sample index", index)
    if not isinstance(cell, str) or not cell.strip():
        raise ValueError(f"cell name {cell!r} must be a non-empty string")

    # Python's hash() of a str changes from one process to the next, so the
    # cell name enters as the eight 32-bit words of its SHA-256 digest.
    digest = hashlib.sha256(cell.encode("utf-8")).digest()
    words = [int(word) for word in np.frombuffer(digest, dtype="<u4")]
    return np.random.SeedSequence(base_seed, spawn_key=(*words, index))


# -- Draws --------------------------------------------------------------------


def draw_shifts(rng: np.random.Generator, mean: float, eta: float, size=None):
    mean, eta = _law(mean, eta)

    # A sum of k exponentials of mean eta is a gamma variate of shape k and
    # scale eta. Shape 0 gives exactly 0.
    traps = rng.poisson(mean / eta, size)
    if size is None:
        return float(rng.gamma(traps, eta)) if traps > 0 else 0.0
    return rng.gamma(traps, eta)


def draw_sample(devices, base_seed, cell, index) -> np.ndarray:
    devices = list(devices)
    if not devices:
        raise ValueError("no devices to draw")
    for device in devices:
        if len(device) != 2:
            raise ValueError(f"device {device!r} is not a (mean, eta) pair")

    rng = np.random.default_rng(sample_seed(base_seed, cell, index))
    return np.array([draw_shifts(rng, mean, eta) for mean, eta in devices])


def draw_run(devices, base_seed, cell, count) -> np.ndarray:
    count = _count("sample count", count, least=1)
    devices = list(devices)
    return np.stack([draw_sample(devices, base_seed, cell, index) for index in range(count)])


# -- Closed-form check --------------------------------------------------------


def sigma_standard_error(values) -> float:
    values = _values(values)
    variance = values.var(ddof=1)
    if not variance > 0:
        raise ValueError("values have no spread")

    m4 = np.mean((values - values.mean()) ** 4)
    excess = m4 - variance**2
    if not excess > 0:
        raise ValueError(f"fourth central moment {m4:.6g} does not exceed s^4 {variance**2:.6g}")
    return float(math.sqrt(excess / values.size) / (2.0 * math.sqrt(variance)))


def closed_form_check(draws, mean, eta) -> tuple[float, float]:
    mean, eta = _law(mean, eta)
    draws = _values(draws)
    sigma = defect_mean_sigma(mean, eta)[1]

    sample_sigma = float(draws.std(ddof=1))
    if not sample_sigma > 0:
        raise ValueError("draws have no spread")
    z_mean = (float(draws.mean()) - mean) / (sample_sigma / math.sqrt(draws.size))
    z_sigma = (sample_sigma - sigma) / sigma_standard_error(draws)
    return z_mean, z_sigma


def within(z, limit=Z_LIMIT) -> bool:
    z = _finite("z", z)
    limit = _finite("limit", limit)
    if not limit > 0:
        raise ValueError(f"limit = {limit!r} must be above 0")
    return abs(z) < limit
