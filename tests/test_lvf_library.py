# -----------------------------------------------------------------------------
# test_lvf_library.py
# LVF cells of a library build and their cost
# -----------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from wearout import cli, kit, lvf
from wearout.bench.lvf import hand_devices
from wearout.library import LvfOutcome

INV_1, BUF_1, FA_1 = (kit.cell_name(short) for short in ("inv_1", "buf_1", "fa_1"))


@pytest.fixture
def grids(tmp_path):
    (tmp_path / f"{INV_1}.lvf.toml").write_text("# committed\n")
    return tmp_path


def test_cells_with_grids_kept(grids, capsys):
    assert cli.cells_with_grids((INV_1, BUF_1), grids, {"lvf:buf_1"}) == (INV_1,)
    assert "buf_1: no LVF grid in" in capsys.readouterr().err


def test_cell_without_grids_or_row_refused(grids):
    with pytest.raises(lvf.LvfError, match="buf_1, fa_1: no LVF grid in .* list lvf:buf_1, lvf:fa_1 on"):
        cli.cells_with_grids((INV_1, BUF_1, FA_1), grids, {"lvf:inv_1/cell_rise"})


def test_stale_row_refused(grids):
    with pytest.raises(lvf.LvfError, match="signoff/pending must not hold lvf:inv_1"):
        cli.cells_with_grids((INV_1,), grids, {"lvf:inv_1"})


def written(name, sessions, run=(100.0, 4, 350.0), left_out=()):
    cost = {"sessions": sessions, "cases": 50 * sessions, "cached": 1, "transients": 10 * sessions, "cpu_seconds": 2.0 * sessions,
            "built_cpu_seconds": 3.0 * sessions, "unrecorded": 0, "run_wall_seconds": run[0],
            "run_workers": run[1], "run_cpu_seconds": run[2]}
    classes = [SimpleNamespace(kind=kind, passed=kind not in left_out) for kind in lvf.SIGMA_KINDS]
    outcome = LvfOutcome("record.json", classes, tuple(kind for kind in lvf.SIGMA_KINDS if kind not in left_out),
                         cost)
    return SimpleNamespace(cell=SimpleNamespace(name=name), lvf=outcome)


def test_lvf_summary():
    job = SimpleNamespace(settings=lvf.Settings(samples=150))
    cells = {kit.FRESH.name: [SimpleNamespace(cell=SimpleNamespace(name=INV_1), lvf=None)],
             kit.AGED.name: [written(INV_1, 10), written(BUF_1, 4, left_out=("fall_transition",))]}
    summary = cli.lvf_summary(cells, job, [INV_1, BUF_1, FA_1])
    assert summary["without_grids"] == [FA_1]
    assert (summary["wall_seconds"], summary["workers"], summary["cpu_seconds"]) == (100.0, 4, 350.0)
    assert summary["cells"][INV_1] == {"sessions": 10, "cases": 500, "cached": 1, "transients": 100, "cpu_seconds": 20.0,
                                       "built_cpu_seconds": 30.0, "unrecorded": 0, "samples": 150, "left_out": []}
    assert summary["cells"][BUF_1]["left_out"] == ["fall_transition"]
    assert cli.lvf_summary(cells, job, []) is None


def test_lvf_summary_of_two_pool_runs_refused():
    job = SimpleNamespace(settings=lvf.Settings())
    cells = {kit.AGED.name: [written(INV_1, 10), written(BUF_1, 4, run=(101.0, 4, 350.0))]}
    with pytest.raises(lvf.LvfError, match="name 2 pool runs"):
        cli.lvf_summary(cells, job, [INV_1, BUF_1])


def device(kind, w, l):
    return SimpleNamespace(type=kind, w=w, l=l)


def test_hand_point_only_where_every_device_has_a_hand_eta():
    assert hand_devices([device("nfet", 0.65, 0.15), device("pfet", 1.0, 0.15)])
    assert not hand_devices([device("nfet", 0.65, 0.15), device("pfet", 0.42, 0.15)])
    assert not hand_devices([device("pfet", 0.42, 0.15), device("nfet", 0.65, 0.15)])


# -- Parametrised netlists -----------------------------------------------------

def test_parametrised_netlist_lies_beside_the_aged_netlist(tmp_path):
    aged = tmp_path / "build" / kit.AGED.name / f"{INV_1}.sp"
    assert lvf.parametrised_path(aged) == tmp_path / "build" / kit.AGED.name / "lvf" / f"{INV_1}.param.sp"
