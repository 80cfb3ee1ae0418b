# -----------------------------------------------------------------------------
# test_progress.py
# Progress lines of a pool run
# -----------------------------------------------------------------------------
import re

import pytest

import wearout.pool
from wearout.pool import PROGRESS_DECKS, SCHEDULER_VARIABLE, Pool, Progress, duration
from wearout.spice import Deck, Result, SpiceError

LINE = re.compile(r"^pool: (\d+) of (\d+) decks \((\d+) %\), (\d+) from the cache, (?:(\d+) failed, )?"
                  r"\d+\.\d s of ngspice CPU, (?:CPU use \d+\.\d\d, )?(?:about .+ left|.+ in all)$")


def fake_job(deck, cache_dir, runs_dir, farm=False):
    """A deck named cached-N comes from the cache, failed-N fails, and any other costs 0.5 s."""
    if deck.name.startswith("failed"):
        return SpiceError(f"{deck.name}: ngspice exit 1: fake")
    cached = deck.name.startswith("cached")
    return Result(measures={"index": float(deck.name.split("-")[1])}, cached=cached,
                  cpu_seconds=0.0 if cached else 0.5)


def fake_decks(names):
    return [Deck(name, "* fake\n") for name in names]


class Clock:
    def __init__(self):
        self.now = 100.0

    def __call__(self):
        return self.now


@pytest.fixture()
def pool(tmp_path, monkeypatch):
    # one worker keeps the jobs in this process, where the patch applies
    monkeypatch.delenv(SCHEDULER_VARIABLE, raising=False)
    monkeypatch.setattr(wearout.pool, "_job", fake_job)
    return Pool(tmp_path / "pool", workers=1)


def progress_lines(capsys):
    lines = capsys.readouterr().out.splitlines()
    assert all(LINE.match(line) for line in lines), lines
    return lines


# -- When lines appear ---------------------------------------------------------

@pytest.mark.parametrize("count, done", [
    (PROGRESS_DECKS - 1, []),
    (PROGRESS_DECKS, [1, 2, 3, 4, 5, 6, 7, 8]),
    (25, [3, 5, 8, 10, 13, 15, 18, 20, 23, 25]),
    (100, list(range(10, 101, 10))),
], ids=["one short", "at the limit", "25 decks", "100 decks"])
def test_a_line_at_every_tenth(pool, capsys, count, done):
    results = pool.run(fake_decks(f"fresh-{index}" for index in range(count)))
    assert [result.measures["index"] for result in results] == list(range(count))
    lines = progress_lines(capsys)
    assert [int(LINE.match(line).group(1)) for line in lines] == done
    assert all(int(LINE.match(line).group(2)) == count for line in lines)


def test_lines_count_cache_and_failures(pool, capsys):
    pool.max_failures = 3
    names = [f"cached-{index}" for index in range(4)] + ["failed-4"] + [f"fresh-{index}" for index in range(5, 10)]
    with pytest.raises(SpiceError, match=r"^1 run\(s\) failed: failed-4"):
        pool.run(fake_decks(names))
    lines = progress_lines(capsys)
    assert len(lines) == 10
    assert lines[3].startswith("pool: 4 of 10 decks (40 %), 4 from the cache, 0.0 s of ngspice CPU")
    assert lines[4].startswith("pool: 5 of 10 decks (50 %), 4 from the cache, 1 failed, 0.0 s of ngspice CPU")
    assert lines[9].startswith("pool: 10 of 10 decks (100 %), 4 from the cache, 1 failed, 2.5 s of ngspice CPU")


def test_costliest_first_prints_once(pool, capsys):
    decks = fake_decks(f"fresh-{index}" for index in range(10))
    results = pool.run(decks, costs=[float(index) for index in range(10)])
    assert [result.measures["index"] for result in results] == list(range(10))
    assert len(progress_lines(capsys)) == 10


# -- Line format ---------------------------------------------------------------

def test_line_figures(capsys):
    clock = Clock()
    progress = Progress(total=20, workers=2, clock=clock)
    outcomes = [Result(cpu_seconds=30.0), Result(cached=True)]
    for outcome in outcomes:
        clock.now += 20.0
        progress.add(outcome)
    assert capsys.readouterr().out == ("pool: 2 of 20 decks (10 %), 1 from the cache, 30.0 s of ngspice CPU, "
                                       "CPU use 0.38, about 6 min left\n")
    assert progress.line(0.0) == "pool: 2 of 20 decks (10 %), 1 from the cache, 30.0 s of ngspice CPU, about 0 s left"

    # the last line gives the whole time in place of an estimate
    for _ in range(18):
        clock.now += 300.0
        progress.add(Result(cpu_seconds=500.0))
    last = capsys.readouterr().out.splitlines()[-1]
    assert last == ("pool: 20 of 20 decks (100 %), 1 from the cache, 9030.0 s of ngspice CPU, CPU use 0.83, "
                    "1 h 31 min in all")


@pytest.mark.parametrize("seconds, text", [
    (0.4, "0 s"), (89.4, "89 s"), (90.0, "2 min"), (5399.0, "90 min"), (5400.0, "1 h 30 min"),
    (36000.0, "10 h 00 min"),
])
def test_duration(seconds, text):
    assert duration(seconds) == text
