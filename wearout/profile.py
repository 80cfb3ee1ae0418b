# -----------------------------------------------------------------------------
# profile.py
# Input activity profiles and their stimulus waveforms
# -----------------------------------------------------------------------------
import hashlib
import itertools
import math
import tomllib
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wearout.kit import SECONDS_PER_YEAR

DEFAULT_NAME = "default"
PROFILE_KEYS = {"name", "kind", "edge_s", "step_s", "settle_s", "seed", "lifetime_years",
                "window_events", "min_dwell_edges", "phase_sim_s", "supply_v", "default_load_f",
                "default", "pin", "phase", "load"}
ACTIVITY_KEYS = {"probability", "toggle_rate_hz"}
PHASE_KEYS = {"name", "duration_s", "levels"}


class ProfileError(ValueError):
    pass


@dataclass(frozen=True)
class Activity:
    probability: float
    toggle_rate_hz: float


@dataclass(frozen=True)
class Phase:
    name: str
    duration_s: float
    levels: dict


@dataclass(frozen=True)
class Profile:
    name: str
    kind: str
    edge_s: float
    step_s: float
    settle_s: float
    default_load_f: float
    supply_v: float | None = None
    seed: int = 0
    lifetime_s: float = 0.0
    window_events: int = 0
    min_dwell_edges: float = 5.0
    default: Activity | None = None
    pins: dict = field(default_factory=dict)
    phase_sim_s: float = 0.0
    phases: tuple = ()
    loads: dict = field(default_factory=dict)
    source: str = ""
    digest: str = ""


@dataclass(frozen=True)
class Segment:
    name: str
    start: float
    stop: float
    seconds: float

    @property
    def scale(self):
        return self.seconds / (self.stop - self.start)


@dataclass
class Stimulus:
    drive: dict        # pin -> list of (time, volts)
    select: dict       # pin -> (followed output, list of (time, 0..1))
    loads: dict        # output pin -> farads
    supply: float
    stop: float
    step: float
    edge: float
    segments: list


# -- Loading -------------------------------------------------------------------

def _number(table, key, where, minimum=None, maximum=None, required=True):
    if key not in table:
        if required:
            raise ProfileError(f"{where}: {key} is missing")
        return None
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise ProfileError(f"{where}: {key} = {value!r} is not a number")
    if minimum is not None and value < minimum:
        raise ProfileError(f"{where}: {key} = {value} lies below {minimum}")
    if maximum is not None and value > maximum:
        raise ProfileError(f"{where}: {key} = {value} lies above {maximum}")
    return float(value)


def _activity(table, where):
    unknown = set(table) - ACTIVITY_KEYS
    if unknown:
        raise ProfileError(f"{where}: unknown key {', '.join(sorted(unknown))}")
    probability = _number(table, "probability", where, 0.0, 1.0)
    rate = _number(table, "toggle_rate_hz", where, 0.0)
    if 0.0 < probability < 1.0 and rate <= 0:
        raise ProfileError(f"{where}: a pin with probability {probability} must toggle")
    if probability in (0.0, 1.0) and rate > 0:
        raise ProfileError(f"{where}: a pin held at {probability:g} cannot toggle")
    return Activity(probability, rate)


def load_profile(path):
    path = Path(path)
    try:
        content = path.read_bytes()
        table = tomllib.loads(content.decode())
    except FileNotFoundError:
        raise ProfileError(f"profile {path} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ProfileError(f"profile {path}: {error}") from None
    where = f"profile {path.name}"
    for key in ("default", "pin", "load"):
        if key in table and not isinstance(table[key], dict):
            raise ProfileError(f"{where}: {key} must be a table")
    for pin, entry in table.get("pin", {}).items():
        if not isinstance(entry, dict):
            raise ProfileError(f"{where}: pin {pin} must be a table")
    phases = table.get("phase", [])
    if not isinstance(phases, list) or not all(isinstance(entry, dict) for entry in phases):
        raise ProfileError(f"{where}: phase must be an array of tables")
    unknown = set(table) - PROFILE_KEYS
    if unknown:
        raise ProfileError(f"{where}: unknown key {', '.join(sorted(unknown))}")
    kind = table.get("kind")
    if kind not in ("activity", "sequence"):
        raise ProfileError(f"{where}: kind must be activity or sequence, not {kind!r}")
    name = table.get("name")
    if not isinstance(name, str) or not name:
        raise ProfileError(f"{where}: name is missing")

    common = dict(
        name=name, kind=kind, source=str(path), digest=hashlib.sha256(content).hexdigest(),
        edge_s=_number(table, "edge_s", where, 1e-13, 1e-6),
        step_s=_number(table, "step_s", where, 1e-14, 1e-9),
        settle_s=_number(table, "settle_s", where, 0.0),
        default_load_f=_number(table, "default_load_f", where, 0.0, 1e-9),
        supply_v=_number(table, "supply_v", where, 0.1, 5.0, required=False),
        loads={pin: _number(table["load"], pin, where + " load", 0.0, 1e-9) for pin in table.get("load", {})},
    )
    if common["step_s"] > common["edge_s"] / 4:
        raise ProfileError(f"{where}: step_s must resolve an edge in four samples or more")

    if kind == "activity":
        for key in ("phase", "phase_sim_s"):
            if key in table:
                raise ProfileError(f"{where}: {key} belongs to a sequence profile")
        if "default" not in table:
            raise ProfileError(f"{where}: default activity is missing")
        seed = table.get("seed")
        if not isinstance(seed, int) or isinstance(seed, bool):
            raise ProfileError(f"{where}: seed must be an integer")
        return Profile(
            **common, seed=seed,
            lifetime_s=_number(table, "lifetime_years", where, 0.0) * SECONDS_PER_YEAR,
            window_events=int(_number(table, "window_events", where, 1)),
            min_dwell_edges=_number(table, "min_dwell_edges", where, 1.0),
            default=_activity(table["default"], where + " default"),
            pins={pin: _activity(entry, f"{where} pin {pin}") for pin, entry in table.get("pin", {}).items()},
        )

    for key in ("default", "pin", "seed", "lifetime_years", "window_events"):
        if key in table:
            raise ProfileError(f"{where}: {key} belongs to an activity profile")
    phases = []
    for index, entry in enumerate(table.get("phase", [])):
        label = f"{where} phase {index}"
        unknown = set(entry) - PHASE_KEYS
        if unknown:
            raise ProfileError(f"{label}: unknown key {', '.join(sorted(unknown))}")
        levels = entry.get("levels")
        if not isinstance(levels, dict) or not levels:
            raise ProfileError(f"{label}: levels are missing")
        for pin, level in levels.items():
            if not (level in (0, 1) and not isinstance(level, bool)) and not isinstance(level, str):
                raise ProfileError(f"{label}: level of {pin} must be 0, 1 or the name of an output")
        phases.append(Phase(str(entry.get("name", index)), _number(entry, "duration_s", label, 0.0), levels))
    if not phases:
        raise ProfileError(f"{where}: a sequence needs at least one phase")
    return Profile(**common, phase_sim_s=_number(table, "phase_sim_s", where, 1e-10), phases=tuple(phases))


def corner_label(profile):
    """Name the aged corner carries for the profile: None for a profile named default, else the profile's name.

    A lifetime alone does not tell profiles apart (the default at 1.98 V keeps
    ten years), so any other profile adds its name, and a corner folder records
    the hash of the profile that aged it.
    """
    return None if profile.name == DEFAULT_NAME else profile.name


# -- Stimulus ------------------------------------------------------------------

def _check_pins(profile, inputs, outputs):
    known = set(inputs)
    named = set(profile.pins)
    for phase in profile.phases:
        named |= set(phase.levels)
        missing = known - set(phase.levels)
        if missing:
            raise ProfileError(f"profile {profile.name} phase {phase.name}: no level for {', '.join(sorted(missing))}")
        for pin, level in phase.levels.items():
            if isinstance(level, str) and level not in outputs:
                raise ProfileError(f"profile {profile.name} phase {phase.name}: {pin} follows {level}, "
                                   f"which is not an output of the cell")
    unknown = named - known
    if unknown:
        raise ProfileError(f"profile {profile.name} names {', '.join(sorted(unknown))}, "
                           f"which is not an input of the cell ({', '.join(inputs)})")
    unknown_loads = set(profile.loads) - set(outputs)
    if unknown_loads:
        raise ProfileError(f"profile {profile.name} loads {', '.join(sorted(unknown_loads))}, "
                           f"which is not an output of the cell ({', '.join(outputs)})")


def toggle_count(activity, window):
    """Even toggle count nearest to rate times window, so that the window ends as it starts."""
    return 2 * math.floor(activity.toggle_rate_hz * window / 2 + 0.5)


def _dwells(count, total, floor):
    """count dwells of at least floor that sum to total, spread as quantiles of an exponential."""
    extra = max(total - count * floor, 0.0)
    quantiles = -np.log(1.0 - (np.arange(count) + 0.5) / count)
    return floor + extra * quantiles / quantiles.sum()


def _pin_edges(pin, activity, window, edge, floor, seed):
    """Start level and edge times of one toggling pin over one window.

    Each dwell runs from the start of one edge to the start of the next, so the
    high dwells sum to the pin's high time over the window whatever the edge
    width. The seed orders the dwells, picks the start level and sets where
    the window cuts the cycle, inside the plateau of the last dwell.
    """
    count = toggle_count(activity, window)
    high_total = activity.probability * window
    low_total = window - high_total
    for level, total in (("high", high_total), ("low", low_total)):
        if total < count // 2 * floor * (1 - 1e-12):
            raise ProfileError(
                f"pin {pin}: probability {activity.probability:g} at {activity.toggle_rate_hz:g} Hz gives "
                f"{count // 2} {level} dwells in {total:.4g} s, shorter than the floor of {floor:.4g} s each")
    rng = np.random.default_rng([seed, zlib.crc32(pin.encode())])
    high = rng.permutation(_dwells(count // 2, high_total, floor))
    low = rng.permutation(_dwells(count // 2, low_total, floor))
    start_high = bool(rng.random() < activity.probability)
    first, second = (low, high) if start_high else (high, low)
    ordered = np.empty(count)
    ordered[0::2], ordered[1::2] = first, second
    phase = rng.uniform(0.0, ordered[-1] - edge)
    times = phase + np.concatenate([[0.0], np.cumsum(ordered)[:-1]])
    return start_high, [float(time) for time in times]


def _static_levels(pin, activity):
    """(level, weight) pairs of a pin held through the window."""
    if activity.probability == 0.0:
        return [(0, 1.0)]
    if activity.probability == 1.0:
        return [(1, 1.0)]
    return [(0, 1.0 - activity.probability), (1, activity.probability)]


def _activity_stimulus(profile, inputs, loads, supply):
    edge, settle = profile.edge_s, profile.settle_s
    activities = {pin: profile.pins.get(pin, profile.default) for pin in inputs}
    rates = [activity.toggle_rate_hz for activity in activities.values() if activity.toggle_rate_hz > 0]
    if not rates:
        raise ProfileError(f"profile {profile.name}: no input toggles, so the window has no length")
    window = profile.window_events / max(rates)

    # pins with fewer than two toggles per window are held, one window per level
    toggling = [pin for pin in inputs if toggle_count(activities[pin], window) >= 2]
    held = [pin for pin in inputs if pin not in toggling]
    blocks = list(itertools.product(*[_static_levels(pin, activities[pin]) for pin in held]))
    if len(blocks) > 1 and settle < edge:
        raise ProfileError(f"profile {profile.name}: settle_s of {settle:g} s cannot hold the edge of "
                           f"held pin {', '.join(held)}")

    floor = profile.min_dwell_edges * edge
    try:
        edges = {pin: _pin_edges(pin, activities[pin], window, edge, floor, profile.seed) for pin in toggling}
    except ProfileError as error:
        raise ProfileError(f"profile {profile.name}: {error}") from None

    drive = {pin: [] for pin in inputs}
    segments = []
    for index, block in enumerate(blocks):
        start = index * (settle + window)
        levels = {pin: level for pin, (level, _) in zip(held, block)}
        for pin, level in levels.items():
            volts = supply * level
            if not drive[pin]:
                drive[pin].append((0.0, volts))
            elif drive[pin][-1][1] != volts:
                drive[pin] += [(start, drive[pin][-1][1]), (start + edge, volts)]
        for pin, (start_high, times) in edges.items():
            level = start_high
            if not drive[pin]:
                drive[pin].append((0.0, supply * level))
            for time in times:
                time += start + settle
                drive[pin] += [(time, supply * level), (time + edge, supply * (not level))]
                level = not level
        weight = math.prod(share for _, share in block)
        label = "window" if len(blocks) == 1 else "window " + " ".join(
            f"{pin}={level}" for pin, level in levels.items())
        segments.append(Segment(label, start + settle, start + settle + window, profile.lifetime_s * weight))

    stim = Stimulus(drive, {}, loads, supply, segments[-1].stop, profile.step_s, edge, segments)
    check_window(stim, profile, inputs)
    return stim


# -- Realised activity ---------------------------------------------------------

def realised(points, start, stop, supply):
    """High time (integral of the level) and count of half-swing crossings of a PWL between two times."""
    times = np.array([time for time, _ in points], dtype=float)
    levels = np.array([volts for _, volts in points], dtype=float) / supply
    if times.size == 0 or np.any(np.diff(times) < 0):
        raise ProfileError("stimulus times must be given and must not fall")

    # held flat before the first and after the last point, clipped to the span
    grid = np.unique(np.concatenate([[start, stop], times[(times > start) & (times < stop)]]))
    values = np.interp(grid, times, levels)
    high = float(np.sum(np.diff(grid) * (values[:-1] + values[1:]) / 2))
    above = values > 0.5
    toggles = int(np.count_nonzero(above[1:] != above[:-1]))
    return high, toggles


def check_window(stim, profile, inputs):
    """Every pin's realised high time and toggle count in every window against the profile."""
    activities = {pin: profile.pins.get(pin, profile.default) for pin in inputs}
    rates = [activity.toggle_rate_hz for activity in activities.values() if activity.toggle_rate_hz > 0]
    window = profile.window_events / max(rates)
    for segment in stim.segments:
        if not math.isclose(segment.stop - segment.start, window, rel_tol=1e-12):
            raise ProfileError(f"profile {profile.name}: {segment.name} lasts {segment.stop - segment.start:g} s, "
                               f"not the window of {window:g} s")
        for pin in inputs:
            activity = activities[pin]
            high, toggles = realised(stim.drive[pin], segment.start, segment.stop, stim.supply)
            expected = toggle_count(activity, window)
            if expected < 2:
                if toggles or not (high < stim.step or high > window - stim.step):
                    raise ProfileError(f"profile {profile.name}: held pin {pin} moves in {segment.name}")
                continue
            if toggles != expected:
                raise ProfileError(f"profile {profile.name}: pin {pin} toggles {toggles} times in {segment.name}, "
                                   f"expected {expected}")
            if abs(high - activity.probability * window) > stim.step:
                raise ProfileError(f"profile {profile.name}: pin {pin} is high for {high:.6g} s of "
                                   f"{segment.name}, expected {activity.probability * window:.6g} s "
                                   f"to within one step of {stim.step:g} s")

    # held pins: window weights must add to the pin's probability
    total = sum(segment.seconds for segment in stim.segments)
    if not math.isclose(total, profile.lifetime_s, rel_tol=1e-9):
        raise ProfileError(f"profile {profile.name}: windows book {total:g} s of a {profile.lifetime_s:g} s lifetime")
    for pin in inputs:
        if toggle_count(activities[pin], window) >= 2:
            continue
        high = sum(segment.seconds for segment in stim.segments
                   if realised(stim.drive[pin], segment.start, segment.stop, stim.supply)[0] > window / 2)
        if not math.isclose(high, activities[pin].probability * profile.lifetime_s, rel_tol=1e-9, abs_tol=1e-9):
            raise ProfileError(f"profile {profile.name}: held pin {pin} is high for {high / profile.lifetime_s:.6g} "
                               f"of the lifetime, expected {activities[pin].probability:g}")


def stimulus(profile, inputs, outputs, vdd):
    _check_pins(profile, inputs, outputs)
    supply = profile.supply_v if profile.supply_v is not None else vdd
    loads = {pin: profile.loads.get(pin, profile.default_load_f) for pin in outputs}
    edge, settle = profile.edge_s, profile.settle_s

    if profile.kind == "activity":
        return _activity_stimulus(profile, inputs, loads, supply)

    # sequence: phase 0 holds from time 0, later phases start with an edge
    drive = {pin: [] for pin in inputs}
    select = {}
    segments = []
    for index, phase in enumerate(profile.phases):
        start = 0.0 if index == 0 else settle + index * profile.phase_sim_s
        stop = settle + (index + 1) * profile.phase_sim_s
        segments.append(Segment(phase.name, settle + index * profile.phase_sim_s, stop, phase.duration_s))
        for pin in inputs:
            level = phase.levels[pin]
            followed = level if isinstance(level, str) else None
            volts = supply * level if followed is None else (drive[pin][-1][1] if drive[pin] else 0.0)
            selected = 1.0 if followed else 0.0
            if followed:
                previous = select.get(pin, (followed, []))
                if previous[0] != followed:
                    raise ProfileError(f"profile {profile.name}: {pin} follows more than one output")
                select[pin] = previous
            if index == 0:
                drive[pin].append((0.0, volts))
                if followed:
                    select[pin][1].append((0.0, 1.0))
            else:
                drive[pin] += [(start, drive[pin][-1][1]), (start + edge, volts)]
                if pin in select:
                    last = select[pin][1][-1][1] if select[pin][1] else 0.0
                    select[pin][1].extend([(start, last), (start + edge, selected)])
    for pin, (followed, points) in select.items():
        if points[0][0] > 0:
            points.insert(0, (0.0, 0.0))
    return Stimulus(drive, select, loads, supply, segments[-1].stop, profile.step_s, edge, segments)
