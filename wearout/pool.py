# -----------------------------------------------------------------------------
# pool.py
# joblib job pool with a content-keyed result cache
# -----------------------------------------------------------------------------
import json
import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed

from wearout.spice import Result, SpiceError, cache_key, run_deck

PRINTED_KEY = "__printed__"


def default_workers():
    return len(os.sched_getaffinity(0))


# -- Cache ---------------------------------------------------------------------

def _load(path, deck):
    """The cached run of deck, or None when the entry lacks a measure or the vectors that deck needs."""
    with np.load(path, allow_pickle=False) as stored:
        printed = json.loads(str(stored[PRINTED_KEY]))
        vectors = {name: stored[name] for name in stored.files if name != PRINTED_KEY}
    if any(name.lower() not in printed for name in deck.measures) or (deck.raw and not vectors):
        return None
    return Result(measures={name: printed[name.lower()] for name in deck.measures}, vectors=vectors,
                  printed=printed, cached=True)


def _store(path, result):
    partial = path.with_name(path.name + f".{os.getpid()}.part")
    with open(partial, "wb") as handle:
        np.savez(handle, **{PRINTED_KEY: json.dumps(result.printed)}, **result.vectors)
    partial.replace(path)


def _job(deck, cache_dir, runs_dir):
    """One deck in one worker; returns the result or the error, never both."""
    try:
        key = cache_key(deck)
        cached = cache_dir / f"{key}.npz" if cache_dir is not None else None

        # An entry that lacks what this deck asks for is run again, so that a
        # missing or non-finite value fails with the message of a fresh run.
        if cached is not None and cached.is_file():
            result = _load(cached, deck)
            if result is not None:
                return result
        result = run_deck(deck, runs_dir / f"worker-{os.getpid()}")
        if cached is not None:
            _store(cached, result)
        return result
    except SpiceError as error:
        return error


# -- Usage ---------------------------------------------------------------------

@dataclass
class Usage:
    """ngspice CPU time against the pool's wall time, over one or more runs."""
    workers: int
    runs: int = 0
    cached: int = 0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0

    @property
    def cpu_use(self):
        """Busy share of the workers: 1 means every worker ran ngspice all the time."""
        if not self.wall_seconds > 0:
            raise ValueError("no wall time was spent, so the CPU use is undefined")
        return self.cpu_seconds / (self.wall_seconds * self.workers)

    def summary(self, label):
        return (f"{label}: {self.runs} runs ({self.cached} from the cache), {self.cpu_seconds:.1f} s of "
                f"ngspice CPU in {self.wall_seconds:.1f} s on {self.workers} workers, CPU use {self.cpu_use:.2f}")


# -- Pool ----------------------------------------------------------------------

class Pool:
    """Runs decks in parallel; the first failure stops the pool by default."""

    def __init__(self, root="build", workers=None, max_failures=1, cache=True):
        root = Path(root).resolve()
        self.runs_dir = root / "runs"
        self.cache_dir = root / "cache" if cache else None
        self.workers = workers or default_workers()
        if max_failures < 1:
            raise ValueError("max_failures must be at least 1")
        self.max_failures = max_failures
        self.runs_dir.mkdir(parents=True, exist_ok=True)
        if self.cache_dir is not None:
            self.cache_dir.mkdir(parents=True, exist_ok=True)
        self.usage = Usage(self.workers)

    def take_usage(self):
        """Usage since the last call, which starts a new count."""
        usage, self.usage = self.usage, Usage(self.workers)
        return usage

    def run(self, decks, costs=None):
        """Results in the order of decks; with costs, the costliest decks are started first."""
        decks = list(decks)
        if costs is not None:
            costs = list(costs)
            if len(costs) != len(decks):
                raise ValueError(f"{len(costs)} costs for {len(decks)} decks")
            order = sorted(range(len(decks)), key=lambda index: -costs[index])
            results = self.run([decks[index] for index in order])
            placed = [None] * len(decks)
            for index, result in zip(order, results):
                placed[index] = result
            return placed
        start = time.monotonic()
        workers = min(self.workers, max(1, len(decks)))
        jobs = (delayed(_job)(deck, self.cache_dir, self.runs_dir) for deck in decks)
        results, failures = [], []
        for deck, outcome in zip(decks, Parallel(n_jobs=workers, return_as="generator")(jobs)):
            if isinstance(outcome, SpiceError):
                failures.append(str(outcome))
                if len(failures) >= self.max_failures:
                    break
            results.append(outcome)
        if failures:
            raise SpiceError(f"{len(failures)} run(s) failed: " + " | ".join(failures))
        self.usage.runs += len(results)
        self.usage.cached += sum(result.cached for result in results)
        self.usage.cpu_seconds += sum(result.cpu_seconds for result in results)
        self.usage.wall_seconds += time.monotonic() - start
        return results

    def run_one(self, deck):
        return self.run([deck])[0]
