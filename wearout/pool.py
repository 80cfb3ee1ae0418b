# -----------------------------------------------------------------------------
# pool.py
# joblib job pool, local or on a Dask farm, with a result cache
# -----------------------------------------------------------------------------
import json
import os
import socket
import time
import uuid
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed, parallel_config

from wearout.spice import Result, SpiceError, cache_key, run_deck

PRINTED_KEY = "__printed__"
CPU_KEY = "__cpu_seconds__"     # ngspice CPU of the run that wrote the entry; older entries lack it
SCHEDULER_VARIABLE = "WEAROUT_SCHEDULER"
CONNECT_ATTEMPTS = 3
PROGRESS_DECKS = 8


class FarmError(SpiceError):
    pass


def default_workers():
    return len(os.sched_getaffinity(0))


# -- Cache ---------------------------------------------------------------------

def _load(path, deck):
    """The cached run of deck, or None when the entry lacks a measure or the vectors that deck needs."""
    with np.load(path, allow_pickle=False) as stored:
        printed = json.loads(str(stored[PRINTED_KEY]))
        vectors = {name: stored[name] for name in stored.files if name not in (PRINTED_KEY, CPU_KEY)}
        first = float(stored[CPU_KEY]) if CPU_KEY in stored.files else None
    if any(name.lower() not in printed for name in deck.measures) or (deck.raw and not vectors):
        return None
    return Result(measures={name: printed[name.lower()] for name in deck.measures}, vectors=vectors,
                  printed=printed, cached=True, first_cpu_seconds=first)


def _store(path, result):
    partial = path.with_name(path.name + f".{socket.gethostname()}.{os.getpid()}.part")
    with open(partial, "wb") as handle:
        np.savez(handle, **{PRINTED_KEY: json.dumps(result.printed), CPU_KEY: np.float64(result.cpu_seconds)},
                 **result.vectors)
    partial.replace(path)


def _job(deck, cache_dir, runs_dir, farm=False):
    """One deck in one worker; returns the result or the error, never both."""
    try:
        if farm:
            _one_thread(deck)

            # process ids repeat across hosts, so shared run folders are split by host
            run_dir = runs_dir / socket.gethostname() / f"worker-{os.getpid()}"
        else:
            run_dir = runs_dir / f"worker-{os.getpid()}"
        key = cache_key(deck)
        cached = cache_dir / f"{key}.npz" if cache_dir is not None else None

        # An entry that lacks what this deck asks for is run again, so that a
        # missing or non-finite value fails with the message of a fresh run.
        if cached is not None and cached.is_file():
            result = _load(cached, deck)
            if result is not None:
                return result
        result = run_deck(deck, run_dir)
        if cached is not None:
            _store(cached, result)
        return result
    except SpiceError as error:
        return error


# -- Farm ----------------------------------------------------------------------

def scheduler_address(scheduler=None):
    """The scheduler given, else that of the environment; None keeps the local pool."""
    return scheduler or os.environ.get(SCHEDULER_VARIABLE) or None


def _check_address(address):
    from distributed.comm import parse_address
    from distributed.comm.addressing import parse_host_port
    from distributed.comm.registry import get_backend

    # A Client built on a garbled address raises, then hangs at exit while
    # it closes, so the address is parsed before any Client exists.
    try:
        scheme, location = parse_address(address)
        get_backend(scheme)
        parse_host_port(location)
    except ValueError as error:
        raise FarmError(f"scheduler address {address!r} is garbled: {error}") from None


def connect(address):
    """A client of the scheduler at address, after at most CONNECT_ATTEMPTS tries."""
    from distributed import Client

    _check_address(address)

    # Client has no count of tries, only distributed's connect timeout
    # (distributed.comm.timeouts.connect, 30 s by default), so that timeout is
    # kept as the length of one try and the tries are counted here.
    reasons = []
    for _ in range(CONNECT_ATTEMPTS):
        try:
            return Client(address, set_as_default=False)
        except (OSError, TimeoutError) as error:
            reasons.append(str(error))
    raise FarmError(f"scheduler {address} could not be reached in {CONNECT_ATTEMPTS} tries: {reasons[-1]}")


def _one_thread(deck):
    from distributed import get_worker

    # Two decks at once in one process would share its run folder and its
    # account of child CPU time, so every worker must run one thread.
    worker = get_worker()
    if worker.state.nthreads != 1:
        raise FarmError(f"{deck.name}: worker {worker.address} runs {worker.state.nthreads} threads, not 1")


def _unread_tokens(tokens):
    """The token files that this host cannot read as written."""
    unread = []
    for path, token in tokens.items():
        try:
            if Path(path).read_text() != token:
                unread.append(path)
        except OSError:
            unread.append(path)
    return unread


def check_workers(client, address, folders):
    """Worker count of the cluster, which must run one thread per worker and reach every folder."""
    threads = client.ncores()
    if not threads:
        raise FarmError(f"scheduler {address} has no workers; start them before the run")
    crowded = sorted(name for name, count in threads.items() if count != 1)
    if crowded:
        raise FarmError(f"{len(crowded)} of {len(threads)} workers of {address} run more than one thread "
                        f"({crowded[0]} runs {threads[crowded[0]]}); start workers with --nthreads 1")

    # shared storage, by a token that every worker must read back
    tokens = {str(Path(folder) / f".farm-{uuid.uuid4().hex}"): uuid.uuid4().hex for folder in folders}
    try:
        for path, token in tokens.items():
            Path(path).write_text(token)
        try:
            unread = client.run(_unread_tokens, tokens)
        except Exception as error:
            raise FarmError(f"the workers of {address} could not check the shared folders: {error}") from None
    finally:
        for path in tokens:
            Path(path).unlink(missing_ok=True)
    blind = {worker: paths for worker, paths in unread.items() if paths}
    if blind:
        worker, paths = sorted(blind.items())[0]
        folders = ", ".join(str(Path(path).parent) for path in paths)
        raise FarmError(f"{len(blind)} of {len(threads)} workers of {address} do not reach {folders} "
                        f"(first {worker}); the cache and run folders must be on storage every worker reaches")
    return len(threads)


# -- Progress ------------------------------------------------------------------

def duration(seconds):
    if seconds < 90:
        return f"{seconds:.0f} s"
    if seconds < 90 * 60:
        return f"{seconds / 60:.0f} min"
    hours, minutes = divmod(round(seconds / 60), 60)
    return f"{hours} h {minutes:02d} min"


class Progress:
    """One line at every tenth of a run's decks, for a log rather than a terminal."""

    def __init__(self, total, workers, clock=time.monotonic):
        self.total = total
        self.workers = workers
        self.clock = clock
        self.start = clock()
        self.done = self.cached = self.failed = self.tenths = 0
        self.cpu_seconds = 0.0

    def add(self, outcome):
        self.done += 1
        if isinstance(outcome, SpiceError):
            self.failed += 1
        else:
            self.cached += outcome.cached
            self.cpu_seconds += outcome.cpu_seconds
        tenths = 10 * self.done // self.total
        if tenths > self.tenths:
            self.tenths = tenths
            print(self.line(self.clock() - self.start), flush=True)

    def line(self, elapsed):
        parts = [f"pool: {self.done} of {self.total} decks ({100 * self.done // self.total} %)",
                 f"{self.cached} from the cache"]
        if self.failed:
            parts.append(f"{self.failed} failed")
        parts.append(f"{self.cpu_seconds:.1f} s of ngspice CPU")
        if elapsed > 0:
            parts.append(f"CPU use {self.cpu_seconds / (elapsed * self.workers):.2f}")
        if self.done < self.total:
            parts.append(f"about {duration(elapsed * (self.total - self.done) / self.done)} left")
        else:
            parts.append(f"{duration(elapsed)} in all")
        return ", ".join(parts)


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
    """Runs decks in parallel, here or on a Dask farm; the first failure stops the pool by default."""

    def __init__(self, root="build", workers=None, max_failures=1, cache=True, scheduler=None):
        root = Path(root).resolve()
        self.runs_dir = root / "runs"
        self.cache_dir = root / "cache" if cache else None
        self.scheduler = scheduler_address(scheduler)
        if self.scheduler is not None and workers is not None:
            raise FarmError(f"a worker count is for the local pool; on the farm at {self.scheduler} the cluster's "
                            f"workers set it")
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
        if not decks:
            return []
        start = time.monotonic()
        if self.scheduler is None:
            parallel = Parallel(n_jobs=min(self.workers, len(decks)), return_as="generator")
            results, failures = self._collect(decks, parallel, farm=False)
        else:
            client = connect(self.scheduler)
            try:
                folders = [self.runs_dir] + ([self.cache_dir] if self.cache_dir is not None else [])

                # CPU use on a farm is reckoned on the cluster's size at the start of each run
                self.workers = self.usage.workers = check_workers(client, self.scheduler, folders)
                with parallel_config(backend="dask", client=client, wait_for_workers_timeout=0):
                    results, failures = self._collect(decks, Parallel(return_as="generator"), farm=True)
            finally:
                client.close()
        if failures:
            raise SpiceError(f"{len(failures)} run(s) failed: " + " | ".join(failures))
        self.usage.runs += len(results)
        self.usage.cached += sum(result.cached for result in results)
        self.usage.cpu_seconds += sum(result.cpu_seconds for result in results)
        self.usage.wall_seconds += time.monotonic() - start
        return results

    def _collect(self, decks, parallel, farm):
        """Outcomes as they come, up to the failure limit."""
        jobs = (delayed(_job)(deck, self.cache_dir, self.runs_dir, farm) for deck in decks)
        progress = Progress(len(decks), self.workers) if len(decks) >= PROGRESS_DECKS else None
        results, failures = [], []
        for outcome in parallel(jobs):
            if progress is not None:
                progress.add(outcome)
            if isinstance(outcome, SpiceError):
                failures.append(str(outcome))
                if len(failures) >= self.max_failures:
                    break
            results.append(outcome)
        return results, failures

    def run_one(self, deck):
        return self.run([deck])[0]
