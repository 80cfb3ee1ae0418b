# -----------------------------------------------------------------------------
# test_profile.py
# Activity profiles, sequences and their stimulus waveforms
# -----------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from wearout.profile import (Activity, ProfileError, check_window, load_profile, realised, stimulus,
                             toggle_count)
from wearout.stress import _pwl

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "models" / "activity" / "default.toml"
CASES = ROOT / "tests" / "cases" / "profiles"
CLASSIFIER_CASES = ROOT / "tests" / "cases" / "classifier"

VDD = 1.8


def case(name):
    return CASES / f"{name}.toml"


def write_profile(tmp_path, text):
    path = tmp_path / "profile.toml"
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    return path


# -- Activity ------------------------------------------------------------------

def test_default_reproducible_by_seed():
    profile = load_profile(DEFAULT)
    assert (profile.kind, profile.seed, profile.default) == ("activity", 1, Activity(0.5, 50e6))

    first = stimulus(profile, ["A"], ["Y"], VDD)
    again = stimulus(profile, ["A"], ["Y"], VDD)
    other = stimulus(dataclasses.replace(profile, seed=2), ["A"], ["Y"], VDD)
    assert first.drive["A"] == again.drive["A"]
    assert first.drive["A"] != other.drive["A"]
    assert first.loads == {"Y": 10e-15}
    assert first.stop == pytest.approx(2e-9 + 32 / 50e6, rel=1e-12)


@pytest.mark.parametrize("inputs", [["A"], ["A", "B", "C"]])
@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_window_realises_profile(inputs, seed):
    profile = dataclasses.replace(load_profile(DEFAULT), seed=seed)
    stim = stimulus(profile, inputs, ["Y"], VDD)
    (segment,) = stim.segments
    window = segment.stop - segment.start
    assert window == pytest.approx(32 / 50e6, rel=1e-12)
    for pin in inputs:
        high, toggles = realised(stim.drive[pin], segment.start, segment.stop, VDD)
        assert toggles == 32
        assert abs(high - 0.5 * window) <= stim.step

        # dwell floor, start of one edge to the start of the next
        starts = np.array(stim.drive[pin][1::2])[:, 0]
        assert np.diff(starts).min() >= profile.min_dwell_edges * profile.edge_s * (1 - 1e-9)


def test_seed_orders_dwells_only():
    profile = load_profile(DEFAULT)
    runs = [np.array(stimulus(dataclasses.replace(profile, seed=seed), ["A"], ["Y"], VDD).drive["A"])
            for seed in (1, 2)]
    assert not np.array_equal(*runs)

    # every whole dwell of one seed is a dwell of the other
    first, second = (np.diff(run[1::2, 0]) for run in runs)
    assert np.all(np.min(np.abs(first[:, None] - second[None, :]), axis=1) < 1e-18)


@pytest.mark.parametrize("shift_steps, fails", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("order", ["early", "late"])
def test_window_check_just_past_one_step(shift_steps, fails, order):
    profile = load_profile(DEFAULT)
    stim = stimulus(profile, ["A", "B", "C"], ["Y"], VDD)

    # move one whole edge of B, so only its high time changes
    points = list(stim.drive["B"])
    index = 3 if points[1][1] == VDD else 5
    delta = shift_steps * stim.step * (1 if order == "late" else -1)
    points[index:index + 2] = [(time + delta, volts) for time, volts in points[index:index + 2]]
    moved = dataclasses.replace(stim, drive={**stim.drive, "B": points})
    if fails:
        with pytest.raises(ProfileError, match="pin B is high for"):
            check_window(moved, profile, ["A", "B", "C"])
    else:
        check_window(moved, profile, ["A", "B", "C"])


def test_window_check_counts_toggles():
    profile = load_profile(DEFAULT)
    stim = stimulus(profile, ["A"], ["Y"], VDD)
    cut = dataclasses.replace(stim, drive={"A": stim.drive["A"][:-2]})
    with pytest.raises(ProfileError, match="pin A toggles 31 times in window, expected 32"):
        check_window(cut, profile, ["A"])


@pytest.mark.parametrize("events, expected", [(0.99, 0), (1.0, 2), (9.6, 10), (10.99, 10), (11.0, 12)])
def test_toggle_count_even_and_nearest(events, expected):
    assert toggle_count(Activity(0.5, events), 1.0) == expected


def test_slow_pin_held_and_weighted():
    profile = load_profile(case("slow_select"))
    stim = stimulus(profile, ["A", "S"], ["Y"], VDD)
    assert [segment.name for segment in stim.segments] == ["window S=0", "window S=1"]
    assert [segment.seconds / profile.lifetime_s for segment in stim.segments] == pytest.approx([0.7, 0.3],
                                                                                                 rel=1e-12)
    for segment, level in zip(stim.segments, (0, 1)):
        high, toggles = realised(stim.drive["S"], segment.start, segment.stop, VDD)
        assert (toggles, high) == (0, pytest.approx(level * (segment.stop - segment.start)))
        high, toggles = realised(stim.drive["A"], segment.start, segment.stop, VDD)
        assert toggles == 32

    # the select moves once, between the windows, with a whole edge in the settle time
    assert [time for time, _ in stim.drive["S"]] == pytest.approx(
        [0.0, stim.segments[0].stop, stim.segments[0].stop + profile.edge_s], rel=1e-12)


def test_held_pins_need_settle_for_their_edge(tmp_path):
    text = case("slow_select").read_text().replace("settle_s        = 2e-9", "settle_s        = 0.05e-9")
    profile = load_profile(write_profile(tmp_path, text))
    with pytest.raises(ProfileError, match="cannot hold the edge of held pin S"):
        stimulus(profile, ["A", "S"], ["Y"], VDD)


def test_impossible_profile_refused():
    profile = load_profile(case("impossible"))
    with pytest.raises(ProfileError, match="pin B: probability 0.01 at 5e[+]07 Hz gives 16 high dwells"):
        stimulus(profile, ["A", "B"], ["Y"], VDD)


def test_long_window_keeps_edge_widths():
    profile = load_profile(case("long_window"))
    stim = stimulus(profile, ["A0", "A1", "S"], ["Y"], VDD)
    assert stim.stop - stim.segments[0].start == pytest.approx(32e-6, rel=1e-12)

    # written as the classifier deck writes them, and read back
    for pin in ("A0", "A1", "S"):
        text = _pwl(f"vin_{pin}", pin, stim.drive[pin])
        numbers = [float(word) for line in text.splitlines()[1:-1] for word in line[2:].split()]
        times = np.array(numbers[0::2])
        widths = times[2::2] - times[1::2]
        assert widths.size == 32
        assert np.all(np.abs(widths - profile.edge_s) <= 0.01 * profile.edge_s)


# -- Loader --------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("garbled", r"profile .*garbled\.toml: "),
    ("unknown_key", "unknown_key.toml: unknown key duty"),
    ("unknown_kind", "kind must be activity or sequence, not 'burst'"),
    ("probability_past", "pin A: probability = 1.0001 lies above 1.0"),
    ("no_toggle", "pin A: a pin with probability 0.5 must toggle"),
    ("step_past", "step_s must resolve an edge in four samples or more"),
])
def test_bad_profile(name, message):
    with pytest.raises(ProfileError, match=message):
        load_profile(case(name))


def test_missing_profile(tmp_path):
    with pytest.raises(ProfileError, match=r"absent\.toml not found"):
        load_profile(tmp_path / "absent.toml")


def test_limits_at():
    held = load_profile(case("probability_one"))
    assert held.pins == {"A": Activity(1.0, 0.0)}
    quarter = load_profile(case("step_at"))
    assert quarter.step_s == quarter.edge_s / 4


@pytest.mark.parametrize("old, new, encoding", [
    pytest.param("[default]\nprobability     = 0.5\ntoggle_rate_hz  = 50e6", "default = 0.5", "utf-8",
                 id="scalar_default"),
    pytest.param("# Default activity", "# Default \xe9 activity", "latin-1", id="latin1_bytes"),
])
def test_garbled_structure(tmp_path, old, new, encoding):
    text = DEFAULT.read_text()
    assert old in text
    with pytest.raises(ProfileError):
        load_profile(write_profile(tmp_path, text.replace(old, new).encode(encoding)))


# -- Pins ----------------------------------------------------------------------

@pytest.mark.parametrize("name, inputs, message", [
    ("unknown_pin", ["A"], r"names B, which is not an input of the cell \(A\)"),
    ("sequence_unknown_pin", ["A"], r"names B, which is not an input of the cell \(A\)"),
    ("sequence_missing_level", ["A", "B"], "phase hold: no level for B"),
    ("sequence_bad_follow", ["A"], "phase bias: A follows Z, which is not an output of the cell"),
])
def test_pin_errors(name, inputs, message):
    profile = load_profile(case(name))
    with pytest.raises(ProfileError, match=message):
        stimulus(profile, inputs, ["Y"], VDD)


# -- Sequence ------------------------------------------------------------------

def test_s0v1_segments():
    profile = load_profile(ROOT / "models" / "activity" / "s0v1.toml")
    stim = stimulus(profile, ["A"], ["Y"], VDD)
    assert [(segment.name, segment.seconds) for segment in stim.segments] == [
        ("low", 300.0), ("inversion", 30.0), ("high", 300.0)]
    for segment in stim.segments:
        assert segment.stop - segment.start == pytest.approx(profile.phase_sim_s, rel=1e-9, abs=0)
    assert stim.stop == stim.segments[-1].stop

    # The select ramps during the edge that opens a phase. Those spans are skipped.
    low, inversion, high = stim.segments
    followed, points = stim.select["A"]
    assert followed == "Y"
    times, levels = np.array(points).T
    edge = profile.edge_s
    grid = np.linspace(0.0, stim.stop, 3001)
    select = np.interp(grid, times, levels)
    assert np.all(select[(grid >= inversion.start + edge) & (grid <= inversion.stop)] == 1.0)
    assert np.all(select[grid <= inversion.start] == 0.0)
    assert np.all(select[grid >= high.start + edge] == 0.0)

    # drive levels
    drive_times, drive_volts = np.array(stim.drive["A"]).T
    assert np.interp(low.stop / 2, drive_times, drive_volts) == 0.0
    assert np.interp((high.start + high.stop) / 2, drive_times, drive_volts) == VDD
