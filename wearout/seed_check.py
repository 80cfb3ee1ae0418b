# -----------------------------------------------------------------------------
# seed_check.py
# Two LVF Monte Carlo runs of different base seeds
# -----------------------------------------------------------------------------
import hashlib
import math
import numbers
from dataclasses import dataclass

import numpy as np

from wearout.lvf import SIGMA_KINDS, LvfError
from wearout.sampler import MIN_VALUES, sigma_standard_error

# Sigma bound, in seconds where absolute
STANDARD_ERRORS = 4.0
FLOOR_S = 3e-15

# The sample correlation of two independent columns has a standard error of
# 1 / sqrt(n - 1), 0.0709 at 200 samples, so 0.28 lies near four of them.
# Another sample count keeps the same number of standard errors.
CORRELATION_LIMIT = 0.28
CORRELATION_SAMPLES = 200


def correlation_limit(samples):
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise LvfError(f"a correlation over {samples!r} samples has no limit")
    return CORRELATION_LIMIT * math.sqrt((CORRELATION_SAMPLES - 1) / (samples - 1))


# -- Draws ---------------------------------------------------------------------

@dataclass(frozen=True)
class DrawCheck:
    samples: int
    identical: bool
    correlation: float          # largest |sample correlation| of one device's column between the runs
    device: str                 # the device that gives it
    limit: float
    shared: int                 # rows of the second run found anywhere in the first
    constant: tuple             # devices without spread in either run, left out of the correlation

    @property
    def passed(self):
        return not self.identical and self.correlation < self.limit and self.shared == 0


def _draws(values, where):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LvfError(f"{where} is not an array of numbers") from None
    if values.ndim != 2 or values.shape[1] < 1:
        raise LvfError(f"{where} is {values.shape}, not samples by devices")
    if values.shape[0] < 2:
        raise LvfError(f"{where} holds {values.shape[0]} samples, at least 2 are needed")
    if not np.all(np.isfinite(values)):
        raise LvfError(f"{where} holds a value that is not finite")
    return values


def row_hashes(draws):
    """SHA-256 of every row's float64 bytes; adding 0.0 turns -0.0 into 0.0."""
    rows = np.ascontiguousarray(np.asarray(draws, dtype="<f8") + 0.0)
    return [hashlib.sha256(row.tobytes()).hexdigest() for row in rows]


def draw_check(first, second, devices=None):
    """Independence of two runs' draws, each samples by devices.

    Every row of the second run is looked up among all rows of the first, so
    that a stream repeated at an offset is found, which pairing sample k with
    sample k would miss."""
    first, second = _draws(first, "first run's draws"), _draws(second, "second run's draws")
    if first.shape != second.shape:
        raise LvfError(f"draws of {first.shape} and {second.shape} cannot be compared")
    samples, count = first.shape
    devices = tuple(f"device {index}" for index in range(count)) if devices is None else tuple(devices)
    if len(devices) != count:
        raise LvfError(f"{len(devices)} device names for {count} columns of draws")

    # correlation by device
    deviation_a = first - first.mean(axis=0)
    deviation_b = second - second.mean(axis=0)
    spread_a = np.sqrt(np.sum(deviation_a**2, axis=0))
    spread_b = np.sqrt(np.sum(deviation_b**2, axis=0))
    flat_a, flat_b = np.ptp(first, axis=0) == 0, np.ptp(second, axis=0) == 0
    constant, worst, where = [], -1.0, ""
    for index, name in enumerate(devices):
        if flat_a[index] and flat_b[index]:
            constant.append(name)
            continue
        if flat_a[index] or flat_b[index]:
            raise LvfError(f"{name} has no spread in one run only, so its draws are garbled")
        value = abs(float(deviation_a[:, index] @ deviation_b[:, index] / (spread_a[index] * spread_b[index])))
        if value > worst:
            worst, where = value, name
    if not where:
        raise LvfError("no device has spread in either run, so there is no draw to compare")

    # rows shared at any offset
    seen = set(row_hashes(first))
    shared = sum(digest in seen for digest in row_hashes(second))

    return DrawCheck(samples, bool(np.array_equal(first, second)), worst, where, correlation_limit(samples), shared,
                     tuple(constant))


# -- Sigma ---------------------------------------------------------------------

def _samples(values, where):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LvfError(f"{where} is not an array of numbers") from None
    if values.ndim < 1 or values.shape[0] < MIN_VALUES:
        raise LvfError(f"{where} holds {values.shape[0] if values.ndim else 0} samples, at least {MIN_VALUES} "
                       f"are needed")
    if not np.all(np.isfinite(values)):
        raise LvfError(f"{where} holds a value that is not finite")
    return values


def standard_errors(samples):
    """Standard error of every entry's sample sigma, from that entry's own fourth moment.

    An entry without spread gets 0, so that a run whose sigma collapses is
    judged against the other run's error alone."""
    columns = samples.reshape(samples.shape[0], -1)
    errors = np.zeros(columns.shape[1])
    for index in range(columns.shape[1]):
        if np.ptp(columns[:, index]) > 0:
            try:
                errors[index] = sigma_standard_error(columns[:, index])
            except ValueError as error:
                raise LvfError(f"entry {index}: {error}") from None
    return errors.reshape(samples.shape[1:])


def seed_ratios(first, second, floor):
    """|sigma_a - sigma_b| over four combined standard errors plus floor, entry by entry, for samples by
    entries of two runs on one grid."""
    first, second = _samples(first, "first run's samples"), _samples(second, "second run's samples")
    if first.shape != second.shape:
        raise LvfError(f"samples of {first.shape} and {second.shape} cannot be compared")
    if isinstance(floor, bool) or not isinstance(floor, numbers.Real) or not (math.isfinite(floor) and floor > 0):
        raise LvfError(f"floor {floor!r} must be a finite number above 0")
    errors = np.hypot(standard_errors(first), standard_errors(second))
    difference = np.abs(first.std(axis=0, ddof=1) - second.std(axis=0, ddof=1))
    return difference / (STANDARD_ERRORS * errors + floor)


# -- Records -------------------------------------------------------------------

@dataclass(frozen=True)
class SeedClass:
    cell: str
    kind: str
    entries: int
    figure: float               # worst entry over its allowance
    where: str
    sigmas: tuple               # both runs' sigma at the worst entry, in the library's time unit

    @property
    def passed(self):
        return self.figure <= 1


def _arc_key(arc):
    return arc.output, arc.related, arc.levels, arc.sense


def _arc_label(arc):
    levels = " ".join(f"{pin}={level}" for pin, level in arc.levels) or "no side pins"
    return f"{arc.related}->{arc.output} ({arc.sense}, {levels})"


def _same_run_kind(first, second):
    """Refuse two records that are not the same cell, corner, devices and sample count at two base seeds."""
    where = f"{first.path} and {second.path}"
    for label, value_a, value_b in (("cell", first.cell, second.cell), ("corner", first.corner, second.corner),
                                    ("sample count", first.settings.samples, second.settings.samples),
                                    ("time unit", first.time_scale, second.time_scale)):
        if value_a != value_b:
            raise LvfError(f"{where}: {label} {value_a!r} against {value_b!r}")
    if first.settings.seed == second.settings.seed:
        raise LvfError(f"{where}: both runs use base seed {first.settings.seed}")
    if first.devices != second.devices:
        raise LvfError(f"{where}: the devices differ, so the runs come from different aged netlists")


def seed_draws(first, second):
    """Draw check of two records of one cell at two base seeds."""
    _same_run_kind(first, second)
    return draw_check(first.draws, second.draws, tuple(device.name for device in first.devices))


def matched_arcs(first, second):
    """Pairs of the records' arcs by output, related pin, side levels and sense, on one grid with one set of kinds."""
    keys_a = [_arc_key(arc) for arc in first.arcs]
    keys_b = [_arc_key(arc) for arc in second.arcs]
    for arc in first.arcs + second.arcs:
        if keys_a.count(_arc_key(arc)) != 1 or keys_b.count(_arc_key(arc)) != 1:
            raise LvfError(f"{_arc_label(arc)} is not held exactly once by each of {first.path} and {second.path}")
    pairs = []
    for arc in first.arcs:
        other = second.arcs[keys_b.index(_arc_key(arc))]
        for axis, values_a, values_b in ((1, arc.index_1, other.index_1), (2, arc.index_2, other.index_2)):
            if len(values_a) != len(values_b) or not all(math.isclose(a, b, rel_tol=1e-9)
                                                          for a, b in zip(values_a, values_b)):
                raise LvfError(f"{_arc_label(arc)}: index_{axis} {values_a} against {values_b}")
        if set(arc.samples) != set(other.samples):
            raise LvfError(f"{_arc_label(arc)}: kinds {sorted(arc.samples)} against {sorted(other.samples)}")
        pairs.append((arc, other))
    return pairs


def seed_classes(first, second):
    """Pooled figure of every arc class: the worst entry of the seed ratio over every arc of the kind."""
    _same_run_kind(first, second)
    pairs = matched_arcs(first, second)
    floor = FLOOR_S / first.time_scale
    results = []
    for kind in SIGMA_KINDS:
        chosen = [(arc, other) for arc, other in pairs if kind in arc.samples]
        if not chosen:
            continue
        worst, where, sigmas, entries = -1.0, "", (), 0
        for arc, other in chosen:
            ratios = seed_ratios(arc.samples[kind], other.samples[kind], floor)
            entries += ratios.size
            i, j = np.unravel_index(int(np.argmax(ratios)), ratios.shape)
            if ratios[i, j] > worst:
                worst = float(ratios[i, j])
                where = f"{_arc_label(arc)} slew {arc.index_1[i]:g}, load {arc.index_2[j]:g}"
                sigmas = tuple(float(run.samples[kind][:, i, j].std(ddof=1)) for run in (arc, other))
        results.append(SeedClass(first.cell, kind, entries, worst, where, sigmas))
    if not results:
        raise LvfError(f"{first.path}: no arc class to compare")
    return results
