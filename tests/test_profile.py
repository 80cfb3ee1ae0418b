# -----------------------------------------------------------------------------
# test_profile.py
# Activity profiles, sequences and their stimulus waveforms
# -----------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from wearout.profile import Activity, ProfileError, load_profile, stimulus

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


def test_long_window_statistics(tmp_path):
    text = DEFAULT.read_text()
    assert "window_events   = 32 " in text
    long_text = text.replace("window_events   = 32 ", "window_events   = 4000 ")
    profile = load_profile(write_profile(tmp_path, long_text))
    stim = stimulus(profile, ["A"], ["Y"], VDD)
    settle = profile.settle_s
    window = stim.stop - settle
    times, volts = np.array(stim.drive["A"]).T

    # high time over the window
    held_times = np.concatenate([[settle], times[1:], [stim.stop]])
    held_volts = np.concatenate([[volts[0]], volts[1:], [volts[-1]]])
    probability = np.trapezoid(held_volts, held_times) / (VDD * window)
    starts = times[1::2]
    assert probability == pytest.approx(0.5, rel=0.05)
    assert starts.size / window == pytest.approx(50e6, rel=0.05)

    # Toggle times are running float sums, so the floor is met to one part in 1e9.
    dwells = np.diff(np.concatenate([[settle], starts]))
    assert dwells.min() >= profile.min_dwell_edges * profile.edge_s * (1 - 1e-9)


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
    profile = load_profile(CLASSIFIER_CASES / "s0v1.toml")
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
