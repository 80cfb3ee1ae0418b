# -----------------------------------------------------------------------------
# test_spice.py
# ngspice batch runs, raw files and the run pool
# -----------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

import wearout.pool
import wearout.spice
from wearout.pool import Pool, Usage
from wearout.spice import Deck, SpiceError, cache_key, included_files, prepare_run_dir, read_raw, run_deck

DECKS = Path(__file__).resolve().parent / "cases" / "decks"


def case_deck(file_name, measures=(), raw=False, **values):
    text = (DECKS / file_name).read_text()
    if values:
        text = Template(text).substitute(values)
    return Deck(Path(file_name).stem, text, tuple(measures), raw)


def write_resistor(folder, value):
    path = folder / "resistor.spice"
    path.write_text(f"* load resistor\nr1 top 0 {value}\n")
    return path


def divider(resistor, measures=("current",)):
    return case_deck("divider.sp", measures, resistor=resistor)


def cache_files(pool):
    return sorted(pool.cache_dir.glob("*.npz"))


def refuse_run(*args, **kwargs):
    raise AssertionError("ngspice was started")


# -- Cache key ----------------------------------------------------------------

def test_changed_include_misses_cache(tmp_path):
    resistor = write_resistor(tmp_path, "2k")
    deck = divider(resistor)
    pool = Pool(tmp_path / "pool")
    first_key = cache_key(deck)
    assert pool.run_one(deck).measures["current"] == pytest.approx(1 / 2e3)

    # larger resistor
    write_resistor(tmp_path, "4.7k")
    assert cache_key(deck) != first_key
    assert pool.run_one(deck).measures["current"] == pytest.approx(1 / 4.7e3)
    assert len(cache_files(pool)) == 2


def test_unchanged_include_hits_cache(tmp_path, monkeypatch):
    deck = divider(write_resistor(tmp_path, "2k"))
    pool = Pool(tmp_path / "pool")
    fresh = pool.run_one(deck)

    # a patch reaches only runs in this process, and a single deck runs here
    monkeypatch.setattr(wearout.pool, "run_deck", refuse_run)
    assert pool.run_one(deck).measures == fresh.measures
    assert len(cache_files(pool)) == 1


def test_cache_keeps_the_cpu_of_the_run_that_wrote_it(tmp_path, monkeypatch):
    deck = divider(write_resistor(tmp_path, "2k"))
    pool = Pool(tmp_path / "pool")
    fresh = pool.run_one(deck)
    assert not fresh.cached and fresh.cpu_seconds > 0 and fresh.spent_cpu_seconds == fresh.cpu_seconds
    monkeypatch.setattr(wearout.pool, "run_deck", refuse_run)
    cached = pool.run_one(deck)
    assert cached.cached and cached.cpu_seconds == 0
    assert cached.spent_cpu_seconds == fresh.cpu_seconds

    # an entry written before the cache kept the CPU gives none, never a zero
    entry, = cache_files(pool)
    with np.load(entry) as stored:
        kept = {name: stored[name] for name in stored.files if name != wearout.pool.CPU_KEY}
    with open(entry, "wb") as handle:
        np.savez(handle, **kept)
    older = pool.run_one(deck)
    assert older.cached and older.first_cpu_seconds is None and older.spent_cpu_seconds is None
    assert older.measures == fresh.measures


def test_copy_of_the_project_shares_the_key(tmp_path, monkeypatch):
    keys = {}
    for name, value in (("project", "2k"), ("copy", "2k"), ("other", "3k")):
        root = tmp_path / name
        root.mkdir()
        monkeypatch.chdir(root)
        keys[name] = cache_key(divider(write_resistor(root, value).resolve()))
    assert keys["project"] == keys["copy"]
    assert keys["other"] != keys["project"]

    # a file outside the project keeps its whole path in the key
    monkeypatch.chdir(tmp_path / "copy")
    assert cache_key(divider(write_resistor(tmp_path / "project", "2k").resolve())) != keys["project"]


def test_same_size_edit_with_kept_mtime_changes_key(tmp_path):
    resistor = write_resistor(tmp_path, "2k")
    deck = divider(resistor)
    before = resistor.stat()
    first_key = cache_key(deck)

    # a copy that keeps times (cp -p, rsync -t) or an edit in the same clock tick
    write_resistor(tmp_path, "3k")
    os.utime(resistor, ns=(before.st_atime_ns, before.st_mtime_ns))
    assert cache_key(deck) != first_key


def test_nested_include_changes_key(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    inner = models / "inner.spice"
    inner.write_text("* inner\nr1 top 0 2k\n")
    outer = models / "outer.spice"
    outer.write_text("* outer\n.include inner.spice\n")
    deck = Deck("nested", f"* nested\n.include {outer}\n.control\necho wearout_done\n.endc\n.end\n")
    assert included_files(deck.text) == [outer.resolve(), inner.resolve()]
    first_key = cache_key(deck)

    inner.write_text("* inner\nr1 top 0 4.7k\n")
    assert cache_key(deck) != first_key


def test_included_files_refusals(tmp_path):
    text = "* models\n.include models.spice\n"
    with pytest.raises(SpiceError, match="relative path"):
        included_files(text)
    with pytest.raises(SpiceError, match="not found"):
        included_files(text, base=tmp_path)


# -- Run errors ---------------------------------------------------------------

def test_ngspice_error_carries_own_message(tmp_path):
    pool = Pool(tmp_path / "pool")
    with pytest.raises(SpiceError, match="unknown subckt"):
        pool.run_one(case_deck("unknown_subckt.sp"))
    assert not list(pool.cache_dir.iterdir())

    with pytest.raises(SpiceError, match="Could not find include file"):
        run_deck(case_deck("missing_include.sp"), tmp_path / "run")


def test_missing_measurement_raises(tmp_path):
    resistor = write_resistor(tmp_path, "2k")
    pool = Pool(tmp_path / "pool")
    with pytest.raises(SpiceError, match="no value for measurement power"):
        pool.run_one(divider(resistor, ("current", "power")))

    # cached with one measure, then asked for one that ngspice never prints
    pool.run_one(divider(resistor, ("current",)))
    with pytest.raises(SpiceError, match="divider: no value for measurement power"):
        pool.run_one(divider(resistor, ("current", "power")))
    assert len(cache_files(pool)) == 1


@pytest.mark.parametrize("first, second", [
    (("current",), ("current", "power")),
    (("current", "power"), ("current",)),
    (("power",), ("current",)),
], ids=["narrower first", "wider first", "disjoint"])
def test_cache_serves_every_printed_value(tmp_path, monkeypatch, first, second):
    resistor = write_resistor(tmp_path, "2k")
    pool = Pool(tmp_path / "pool")
    expected = {"current": 1e-3, "power": 2e-3}
    fresh = pool.run_one(case_deck("divider_power.sp", first, resistor=resistor))
    assert fresh.measures == pytest.approx({name: expected[name] for name in first}, rel=1e-9)

    # a patch reaches only runs in this process, and a single deck runs here
    monkeypatch.setattr(wearout.pool, "run_deck", refuse_run)
    cached = pool.run_one(case_deck("divider_power.sp", second, resistor=resistor))
    assert cached.measures == pytest.approx({name: expected[name] for name in second}, rel=1e-9)
    assert len(cache_files(pool)) == 1


def test_cached_entry_without_a_finite_value_runs_again(tmp_path):
    pool = Pool(tmp_path / "pool")
    pool.run_one(case_deck("non_finite.sp"))
    assert len(cache_files(pool)) == 1
    with pytest.raises(SpiceError, match="non_finite: measurement huge is inf"):
        pool.run_one(case_deck("non_finite.sp", ("huge",)))


def test_cached_entry_without_vectors_runs_again(tmp_path, monkeypatch):
    pool = Pool(tmp_path / "pool")
    assert not pool.run_one(case_deck("device_raw.sp")).vectors
    fresh = pool.run_one(case_deck("device_raw.sp", raw=True))
    assert list(fresh.vectors) == ["v(v-sweep)", "v(g)", "@m1[id]", "i(vdrain)"]

    monkeypatch.setattr(wearout.pool, "run_deck", refuse_run)
    cached = pool.run_one(case_deck("device_raw.sp", raw=True))
    np.testing.assert_array_equal(cached.vectors["i(vdrain)"], fresh.vectors["i(vdrain)"])
    assert len(cache_files(pool)) == 1


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice exit 1"):
        run_deck(case_deck("garbled.sp"), tmp_path)


def test_deck_without_end_mark_refused_before_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(wearout.spice.subprocess, "run", refuse_run)
    with pytest.raises(SpiceError, match="never prints wearout_done"):
        run_deck(case_deck("no_end_mark.sp"), tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_failed_measurement_raises(tmp_path):
    with pytest.raises(SpiceError, match="failed!"):
        run_deck(case_deck("meas_never.sp", ("crossing",)), tmp_path)


@pytest.mark.parametrize("name, printed", [("huge", "inf"), ("hole", "nan")])
def test_non_finite_value_raises(tmp_path, name, printed):
    with pytest.raises(SpiceError, match=f"measurement {name} is {printed}"):
        run_deck(case_deck("non_finite.sp", (name,)), tmp_path)


# -- Raw files ----------------------------------------------------------------

@pytest.fixture(scope="module")
def raw_run(tmp_path_factory):
    pool = Pool(tmp_path_factory.mktemp("raw") / "pool")
    result = pool.run_one(case_deck("device_raw.sp", raw=True))
    return pool, result


@pytest.fixture()
def raw_bytes(raw_run):
    pool, _ = raw_run
    return (pool.runs_dir / f"worker-{os.getpid()}" / "out.raw").read_bytes()


def write_bytes(tmp_path, data):
    path = tmp_path / "out.raw"
    path.write_bytes(data)
    return path


def test_raw_round_trip(raw_run, raw_bytes, tmp_path):
    vectors = read_raw(write_bytes(tmp_path, raw_bytes))
    assert list(vectors) == ["v(v-sweep)", "v(g)", "@m1[id]", "i(vdrain)"]
    assert vectors["v(g)"] == pytest.approx([0, 0.25, 0.5, 0.75, 1.0])

    # level 1 linear region, kp (vgs - vto - vds/2) vds at W/L = 1
    drain = [100e-6 * (vgs - 0.5 - 0.025) * 0.05 for vgs in (0.75, 1.0)]
    assert vectors["@m1[id]"][3:] == pytest.approx(drain, rel=1e-3)
    assert vectors["i(vdrain)"] == pytest.approx(-vectors["@m1[id]"])

    # through the pool cache
    _, result = raw_run
    assert result.vectors.keys() == vectors.keys()
    for name, values in vectors.items():
        np.testing.assert_array_equal(result.vectors[name], values)


def test_cached_raw_matches_fresh_run(raw_run, monkeypatch):
    pool, fresh = raw_run
    monkeypatch.setattr(wearout.pool, "run_deck", refuse_run)
    cached = pool.run_one(case_deck("device_raw.sp", raw=True))
    assert cached.vectors.keys() == fresh.vectors.keys()
    for name, values in fresh.vectors.items():
        np.testing.assert_array_equal(cached.vectors[name], values)


def test_raw_refusals(raw_bytes, tmp_path):
    with pytest.raises(SpiceError, match="holds 19 values, not 4 x 5"):
        read_raw(write_bytes(tmp_path, raw_bytes[:-8]))
    with pytest.raises(SpiceError, match="not a binary raw file"):
        read_raw(write_bytes(tmp_path, raw_bytes.replace(b"Binary:\n", b"Values:\n")))
    with pytest.raises(SpiceError, match="complex"):
        read_raw(write_bytes(tmp_path, raw_bytes.replace(b"Flags: real", b"Flags: complex")))


def test_raw_cut_inside_a_value_raises_spice_error(raw_bytes, tmp_path):
    with pytest.raises(SpiceError):
        read_raw(write_bytes(tmp_path, raw_bytes[:-3]))


# -- Pool ---------------------------------------------------------------------

def test_run_folder_holds_spiceinit(raw_run):
    pool, _ = raw_run
    init = pool.runs_dir / f"worker-{os.getpid()}" / ".spiceinit"
    assert init.read_text() == "set num_threads=1\n"


def test_first_failure_stops_pool(tmp_path, monkeypatch):
    started = []

    def counted_run(deck, run_dir):
        started.append(deck.name)
        return run_deck(deck, run_dir)

    # one worker keeps the jobs in this process, where the patch applies
    monkeypatch.setattr(wearout.pool, "run_deck", counted_run)
    good = divider(write_resistor(tmp_path, "2k"))
    pool = Pool(tmp_path / "pool", workers=1)
    with pytest.raises(SpiceError, match=r"^1 run\(s\) failed: garbled: "):
        pool.run([case_deck("garbled.sp"), good, good])
    assert started == ["garbled"]
    assert not cache_files(pool)


@pytest.mark.filterwarnings("ignore:.*still being processed by the workers")
def test_failures_counted_up_to_limit(tmp_path):
    decks = [case_deck(name) for name in ("garbled.sp", "unknown_subckt.sp", "meas_never.sp")]

    with pytest.raises(SpiceError, match=r"^2 run\(s\) failed: garbled: ") as stopped:
        Pool(tmp_path / "pool", workers=2, max_failures=2).run(decks)
    assert " | unknown_subckt: " in str(stopped.value)
    assert "meas_never" not in str(stopped.value)

    with pytest.raises(SpiceError, match=r"^3 run\(s\) failed: ") as finished:
        Pool(tmp_path / "pool", workers=2, max_failures=5).run(decks)
    assert " | meas_never: " in str(finished.value)


def test_max_failures_must_be_positive(tmp_path):
    with pytest.raises(ValueError, match="at least 1"):
        Pool(tmp_path / "pool", max_failures=0)


# -- Usage ----------------------------------------------------------------------

def kernel_cpu_seconds(deck, folder):
    """CPU of one ngspice run of the deck, by the kernel's account of that one child."""
    folder = prepare_run_dir(folder)
    (folder / "deck.sp").write_text(deck.text)
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    _, status, usage = os.wait4(process.pid, 0)
    assert status == 0
    return usage.ru_utime + usage.ru_stime


def test_cpu_seconds_against_a_second_run(tmp_path):
    deck = case_deck("cpu_burner.sp")

    # Other load on the machine stretches one run's CPU time by a third at
    # times, so the least of three runs is taken on each side.
    repeats = [Pool(tmp_path / f"pool{index}", workers=2, cache=False).run_one(deck).cpu_seconds
               for index in range(3)]
    second = min(kernel_cpu_seconds(deck, tmp_path / f"second{index}") for index in range(3))
    assert second > 0.3, "the deck must burn a measurable amount of CPU"
    assert min(repeats) == pytest.approx(second, rel=0.3)

    pool = Pool(tmp_path / "pool", workers=2)
    result = pool.run_one(deck)

    # one deck on two workers keeps at most half of them busy
    usage = pool.take_usage()
    assert (usage.runs, usage.cached, usage.workers) == (1, 0, 2)
    assert usage.cpu_seconds == result.cpu_seconds
    assert 0 < usage.cpu_use <= 0.5

    # a cached run costs no ngspice time and starts a new count
    again = pool.run_one(deck)
    assert (again.cached, again.cpu_seconds) == (True, 0.0)
    usage = pool.take_usage()
    assert (usage.runs, usage.cached, usage.cpu_seconds) == (1, 1, 0.0)
    assert pool.usage.runs == 0


def test_usage_figures():
    usage = Usage(workers=2, runs=5, cached=1, cpu_seconds=90.0, wall_seconds=50.0)
    assert usage.cpu_use == pytest.approx(0.9)
    assert usage.summary("classification") == ("classification: 5 runs (1 from the cache), 90.0 s of ngspice CPU "
                                                "in 50.0 s on 2 workers, CPU use 0.90")
    with pytest.raises(ValueError, match="no wall time"):
        Usage(workers=2).cpu_use


@pytest.mark.parametrize("costs", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0], [2.0, 3.0, 1.0]])
def test_costliest_first_keeps_the_order(tmp_path, costs):
    decks = []
    for value in ("1k", "2k", "4k"):
        folder = tmp_path / value
        folder.mkdir()
        decks.append(divider(write_resistor(folder, value)))
    results = Pool(tmp_path / "pool", workers=2).run(decks, costs=costs)
    assert [result.measures["current"] for result in results] == pytest.approx([1e-3, 5e-4, 2.5e-4])


def test_costs_must_match_decks(tmp_path):
    with pytest.raises(ValueError, match="2 costs for 1 decks"):
        Pool(tmp_path / "pool").run([divider(write_resistor(tmp_path, "1k"))], costs=[1.0, 2.0])
