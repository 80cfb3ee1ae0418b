# -----------------------------------------------------------------------------
# test_farm.py
# Pool on a Dask cluster against the local pool
# -----------------------------------------------------------------------------
import os
import socket
from pathlib import Path
from string import Template
from types import SimpleNamespace

import dask
import distributed
import numpy as np
import pytest
from distributed import LocalCluster

import wearout.pool
from wearout import cli
from wearout.pool import (CONNECT_ATTEMPTS, SCHEDULER_VARIABLE, FarmError, Pool, _job, _unread_tokens,
                          check_workers)
from wearout.spice import Deck, SpiceError

DECKS = Path(__file__).resolve().parent / "cases" / "decks"


def case_deck(file_name, measures=(), raw=False, **values):
    text = Template((DECKS / file_name).read_text()).substitute(values)
    return Deck(Path(file_name).stem, text, tuple(measures), raw)


def refuse_run(*args, **kwargs):
    raise AssertionError("ngspice was started")


def free_address():
    """A local port that nothing listens on once this returns."""
    with socket.socket() as probe:
        probe.bind(("127.0.0.1", 0))
        port = probe.getsockname()[1]
    return f"tcp://127.0.0.1:{port}"


@pytest.fixture(scope="module")
def cluster():
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=":0") as local:
        yield local


@pytest.fixture()
def decks(tmp_path):
    made = []
    for value in ("1k", "2k", "4.7k"):
        folder = tmp_path / "resistors" / value
        folder.mkdir(parents=True)
        resistor = folder / "resistor.spice"
        resistor.write_text(f"* load resistor\nr1 top 0 {value}\n")
        made.append(case_deck("divider_power.sp", ("current", "power"), resistor=resistor))
    made.append(case_deck("device_raw.sp", raw=True))
    return made


# -- Farm against local --------------------------------------------------------

def test_farm_matches_local_pool_and_hits_cache(cluster, decks, tmp_path, monkeypatch):
    monkeypatch.delenv(SCHEDULER_VARIABLE, raising=False)
    local = Pool(tmp_path / "local", workers=2).run(decks)

    clients = []

    def recorded(address):
        client = connect(address)
        clients.append(client)
        return client

    connect = wearout.pool.connect
    monkeypatch.setattr(wearout.pool, "connect", recorded)
    pool = Pool(tmp_path / "farm", scheduler=cluster.scheduler_address)
    fresh = pool.run(decks)
    assert pool.workers == 2
    assert not any(result.cached for result in fresh)
    assert all(result.cpu_seconds > 0 for result in fresh)
    for farm_result, local_result in zip(fresh, local):
        assert farm_result.measures == local_result.measures
        assert farm_result.printed == local_result.printed
        assert farm_result.vectors.keys() == local_result.vectors.keys()
        for name, values in local_result.vectors.items():
            np.testing.assert_array_equal(farm_result.vectors[name], values)
    assert fresh[0].measures == pytest.approx({"current": 2e-3, "power": 4e-3}, rel=1e-9)

    # run folders by host and worker process, each with its one-thread .spiceinit
    folders = sorted((tmp_path / "farm" / "runs").glob("*/worker-*"))
    assert folders and {folder.parent.name for folder in folders} == {socket.gethostname()}
    assert f"worker-{os.getpid()}" not in {folder.name for folder in folders}
    for folder in folders:
        assert (folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert len(list((tmp_path / "farm" / "cache").glob("*.npz"))) == len(decks)

    # the same decks again come from the shared cache
    again = pool.run(decks)
    assert all(result.cached for result in again)
    assert [result.measures for result in again] == [result.measures for result in fresh]
    np.testing.assert_array_equal(again[3].vectors["i(vdrain)"], fresh[3].vectors["i(vdrain)"])
    usage = pool.take_usage()
    assert (usage.runs, usage.cached, usage.workers) == (2 * len(decks), len(decks), 2)
    assert usage.cpu_seconds == pytest.approx(sum(result.cpu_seconds for result in fresh))

    # one client for each run, closed when it ends
    assert len(clients) == 2
    assert all(client.status == "closed" for client in clients)
    assert not list((tmp_path / "farm" / "runs").glob(".farm-*"))


def test_farm_failure_reaches_caller(cluster, tmp_path):
    pool = Pool(tmp_path / "farm", scheduler=cluster.scheduler_address)
    with pytest.raises(SpiceError, match=r"^1 run\(s\) failed: unknown_subckt: "):
        pool.run([case_deck("unknown_subckt.sp")])
    assert not list(pool.cache_dir.glob("*.npz"))


# -- Refusals ------------------------------------------------------------------

def test_unreachable_scheduler_fails_the_run(tmp_path, monkeypatch, decks):
    tries = []

    def counted_client(*args, **kwargs):
        tries.append(args[0])
        return client(*args, **kwargs)

    client = distributed.Client
    monkeypatch.setattr(distributed, "Client", counted_client)
    monkeypatch.setattr(wearout.pool, "run_deck", refuse_run)
    address = free_address()
    pool = Pool(tmp_path / "pool", scheduler=address)

    # a short try keeps the test brief; the count of tries is the limit under test
    with dask.config.set({"distributed.comm.timeouts.connect": "1s"}):
        with pytest.raises(FarmError, match=f"scheduler {address} could not be reached in {CONNECT_ATTEMPTS} tries"):
            pool.run(decks[:1])
    assert tries == [address] * CONNECT_ATTEMPTS
    assert not list(pool.cache_dir.iterdir())


@pytest.mark.parametrize("address, reason", [
    ("nokit:::8786", "invalid address"),
    ("tcp://nokit", "missing port"),
    ("nokit://127.0.0.1:8786", "unknown address scheme"),
])
def test_garbled_scheduler_from_environment_fails(tmp_path, monkeypatch, decks, address, reason):
    monkeypatch.setattr(wearout.pool, "run_deck", refuse_run)
    monkeypatch.setenv(SCHEDULER_VARIABLE, address)
    pool = Pool(tmp_path / "pool")
    assert pool.scheduler == address
    with pytest.raises(FarmError, match=f"is garbled: {reason}"):
        pool.run(decks[:1])


def test_worker_count_refused_with_scheduler(tmp_path):
    with pytest.raises(FarmError, match="worker count is for the local pool"):
        Pool(tmp_path / "pool", workers=2, scheduler=free_address())


@pytest.mark.parametrize("workers, threads, reason", [
    (0, 1, "has no workers"),
    (1, 2, r"1 of 1 workers of .* run more than one thread \(.* runs 2\)"),
])
def test_cluster_shape_refused(tmp_path, monkeypatch, decks, workers, threads, reason):
    monkeypatch.setattr(wearout.pool, "run_deck", refuse_run)
    with LocalCluster(n_workers=workers, threads_per_worker=threads, processes=False, protocol="tcp",
                      dashboard_address=":0") as local:
        with pytest.raises(FarmError, match=reason):
            Pool(tmp_path / "pool", scheduler=local.scheduler_address).run(decks[:1])


def test_unread_tokens(tmp_path):
    written = tmp_path / "written"
    written.write_text("token")
    other = tmp_path / "other"
    other.write_text("another token")
    missing = tmp_path / "missing"
    tokens = {str(written): "token", str(other): "token", str(missing): "token"}
    assert _unread_tokens(tokens) == [str(other), str(missing)]



class FakeClient:
    """Two single-thread workers, of which the second reads nothing, or a run that raises."""

    def __init__(self, failure=None):
        self.failure = failure

    def ncores(self):
        return {"tcp://127.0.0.1:1": 1, "tcp://127.0.0.1:2": 1}

    def run(self, function, tokens):
        if self.failure is not None:
            raise self.failure
        return {"tcp://127.0.0.1:1": function(tokens), "tcp://127.0.0.1:2": sorted(tokens)}


def test_worker_blind_to_a_folder_refused(tmp_path):
    folders = [tmp_path / "runs", tmp_path / "cache"]
    for folder in folders:
        folder.mkdir()
    with pytest.raises(FarmError, match=r"^1 of 2 workers of nokit:1 do not reach .*cache, .*runs "
                                        r"\(first tcp://127.0.0.1:2\)"):
        check_workers(FakeClient(), "nokit:1", folders)
    assert not any(list(folder.iterdir()) for folder in folders)


def test_worker_check_that_cannot_run_fails(tmp_path):
    with pytest.raises(FarmError, match="could not check the shared folders: No module named 'wearout'"):
        check_workers(FakeClient(ModuleNotFoundError("No module named 'wearout'")), "nokit:1", [tmp_path])
    assert not list(tmp_path.iterdir())


def test_job_refuses_a_threaded_worker(tmp_path, monkeypatch, decks):
    worker = SimpleNamespace(address="tcp://127.0.0.1:1", state=SimpleNamespace(nthreads=2))
    monkeypatch.setattr(distributed, "get_worker", lambda: worker)
    monkeypatch.setattr(wearout.pool, "run_deck", refuse_run)
    outcome = _job(decks[0], None, tmp_path, farm=True)
    assert isinstance(outcome, FarmError)
    assert str(outcome) == "divider_power: worker tcp://127.0.0.1:1 runs 2 threads, not 1"


# -- Commands ------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("command", [
    ["job"], ["seeds"], ["library", "inv_1"], ["grids", "inv_1"], ["lvf-grids", "inv_1"], ["classify", "cell.spice"],
])
def test_commands_take_a_scheduler(command):
    arguments = cli.parser().parse_args(command + ["--scheduler", "tcp://127.0.0.1:8786"])
    assert arguments.scheduler == "tcp://127.0.0.1:8786"
    assert cli.parser().parse_args(command).scheduler is None


def test_command_with_garbled_scheduler_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(wearout.pool, "run_deck", refuse_run)
    netlist = ROOT / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__inv_1.spice"
    status = cli.main(["classify", str(netlist), "--card", str(ROOT / cli.DEFAULT_CARD),
                       "--profile", str(ROOT / cli.DEFAULT_PROFILE), "--scheduler", "nokit:::8786"])
    assert status == 1
    assert capsys.readouterr().err.startswith("wearout: scheduler address 'nokit:::8786' is garbled: ")
