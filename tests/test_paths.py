# -----------------------------------------------------------------------------
# test_paths.py
# Timed paths: comparator, SPEF, OpenSTA and sensitising
# -----------------------------------------------------------------------------
import functools
from pathlib import Path

import pytest

from wearout import cli, kit
from wearout.design import DesignError, SensitisedPath, cell_logic, connect, read_design, sensitise
from wearout.library import characterise, write_library
from wearout.nldm import Grid
from wearout.paths import PathError, PathSet, PathSpec, error_ratio, time_paths, worst
from wearout.pool import Pool
from wearout.spef import spef_text, wire_capacitance, write_spef
from wearout.sta import StaError, read_paths, run_sta, setup_text

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "paths"
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
LIBRARY = CASES / "inv_a21oi.lib"
INV_1 = "sky130_fd_sc_hd__inv_1"
PS = 1e-12


def loaded(name, top=None):
    design = read_design(CASES / name, top)
    cells = cell_logic(design.cell_names)
    return design, cells, connect(design, cells)


@pytest.fixture
def a21oi():
    """a21oi_1 timed from B1 with A1 low and A2 high, the second of its three side states."""
    design, cells, connectivity = loaded("a21oi_b1.v")
    found = sensitise(design, cells, connectivity, "b1", "a", "y")
    return design, connectivity, SensitisedPath("b1", "a", "y", (("b", 0), ("c", 1)), found.stages, False)


def sta_output(tmp_path, design, connectivity, path, spef=None):
    spef = write_spef(design, connectivity, tmp_path / "design.spef") if spef is None else spef
    setup = setup_text(LIBRARY, design.source, design.top, spef, 0.1, 0.005, [path])
    return run_sta(setup, tmp_path / "sta")


# -- Comparator ------------------------------------------------------------------

@pytest.mark.parametrize("sta_ps, ratio_above_one", [
    (110.01, True), (109.99, False), (89.99, True), (90.01, False)])
def test_ratio_just_past_and_within(sta_ps, ratio_above_one):
    assert (error_ratio(sta_ps * PS, 100 * PS) > 1) is ratio_above_one


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_path_in_either_order(order):
    pairs = {"slow": (115 * PS, 100 * PS), "fast": (51 * PS, 50 * PS)}
    label, ratio = worst({name: pairs[name] for name in order})
    assert label == "slow"
    assert ratio == pytest.approx(1.5)


def test_no_path_or_no_number_refused():
    with pytest.raises(PathError, match="no path"):
        worst({})
    with pytest.raises(PathError, match="not finite"):
        error_ratio(float("nan"), 100 * PS)
    with pytest.raises(PathError, match="not positive"):
        error_ratio(100 * PS, 0.0)


# -- SPEF ------------------------------------------------------------------------

def test_wire_capacitance_by_hand():
    design, _, connectivity = loaded("inv_chain.v")

    # n2 drives u_3/A and u_4/A: 0.5 fF + 2 x 0.8 fF
    assert wire_capacitance(connectivity, "n2") == pytest.approx(2.1e-15)
    text = spef_text(design, connectivity)
    block = text[text.index("*D_NET n2 "):].split("*END")[0].splitlines()
    assert block[0] == "*D_NET n2 2.1"
    assert block[1:5] == ["*CONN", "*I u_2:Y O", "*I u_3:A I", "*I u_4:A I"]
    assert block[5:7] == ["*CAP", "1 n2:1 2.1"]


# -- OpenSTA ---------------------------------------------------------------------

def test_conditioned_group_under_case_analysis(tmp_path, a21oi):
    """Under A1 = 0 and A2 = 1, B1 rising is timed with the !A1&A2 group.

    The made-up cell_fall of that group is 1.25 (0.02 + 0.3 slew + 8 load),
    linear, so the lookup is exact: at 0.1 ns and 5 fF plus 1.3 fF of wire it
    is 0.1255 ns. The default group, the slowest state, would give 0.1506 ns.
    """
    design, connectivity, path = a21oi
    timed = read_paths(sta_output(tmp_path, design, connectivity, path), [path])
    rise = timed[("b1", "rise")]
    assert rise.end_edge == "fall"
    assert rise.arrival == pytest.approx(1.25 * (0.02 + 0.3 * 0.1 + 8 * 0.0063) * 1e-9, rel=1e-5)
    assert rise.early == pytest.approx(rise.arrival, rel=1e-9)


def test_garbled_spef_fails(tmp_path, a21oi):
    design, connectivity, path = a21oi
    spef = write_spef(design, connectivity, tmp_path / "design.spef")
    spef.write_text(spef.read_text() + "\n*D_NET ghost 1.3\n*CONN\n*I u_y:A1 I\n*CAP\n1 ghost:1 1.3\n*END\n")
    with pytest.raises(StaError, match="net ghost not found"):
        sta_output(tmp_path, design, connectivity, path, spef)


def test_cut_off_spef_fails(tmp_path, a21oi):
    design, connectivity, path = a21oi
    spef = write_spef(design, connectivity, tmp_path / "design.spef")
    text = spef.read_text()
    spef.write_text(text[:text.index("*D_NET y") + 20])
    with pytest.raises(StaError, match="syntax error"):
        sta_output(tmp_path, design, connectivity, path, spef)


def test_missing_spef_fails(tmp_path, a21oi):
    design, connectivity, path = a21oi
    with pytest.raises(StaError, match="Error"):
        sta_output(tmp_path, design, connectivity, path, tmp_path / "none.spef")


def test_unannotated_net_fails(tmp_path, a21oi):
    design, connectivity, path = a21oi
    spef = write_spef(design, connectivity, tmp_path / "design.spef")
    text = spef.read_text()
    start = text.index("*D_NET y")
    spef.write_text(text[:start] + text[text.index("*END", start) + 4:])
    with pytest.raises(StaError, match="1 unannotated drivers"):
        read_paths(sta_output(tmp_path, design, connectivity, path, spef), [path])


def test_sta_missing_fails(tmp_path, monkeypatch, a21oi):
    design, connectivity, path = a21oi
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="sta not found on PATH"):
        sta_output(tmp_path, design, connectivity, path)


def test_cut_report_refused(a21oi):
    _, _, path = a21oi
    output = ("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
              "wearout_count b1 rise max 1\nwearout_arrival b1 rise max\n")
    with pytest.raises(StaError, match="not an arrival"):
        read_paths(output, [path])


# -- Sensitising -----------------------------------------------------------------

def test_first_case_in_count_order():
    design, cells, connectivity = loaded("a21oi_b1.v")
    path = sensitise(design, cells, connectivity, "b1", "a", "y")
    assert path.case == (("b", 0), ("c", 0))
    assert path.pins == ("a", "u_y/B1", "u_y/Y", "y")
    assert path.end_edge("rise") == "fall"


def test_path_that_cannot_be_sensitised_fails():
    # through u_ab the start also reaches u_y by its inverter, at every level of b
    design, cells, connectivity = loaded("reconverge.v")
    assert sensitise(design, cells, connectivity, "by_inverter", "a", "y").pins[1] == "u_an/A"
    with pytest.raises(DesignError, match="no level of b carries a to y along a single path through u_ab/A"):
        sensitise(design, cells, connectivity, "by_nand", "a", "y", ("u_ab/A",))


# -- inv_1 in OpenSTA and ngspice ------------------------------------------------

def test_inverter_chain_against_ngspice(tmp_path, monkeypatch):
    """Three inv_1 from a fresh inv_1 characterised on a small grid around the path's points."""
    monkeypatch.setattr(kit, "header", functools.partial(kit.header, aged_devices=None))
    netlist = EXTRACTED / f"{INV_1}.spice"
    pool = Pool(tmp_path / "pool", workers=2, cache=False)
    grid = Grid((0.02, 0.05, 0.1, 0.15), (0.002, 0.004, 0.008))
    header, written, _ = characterise([INV_1], [kit.FRESH], pool, lambda cell: {("Y", "A"): grid},
                                      lambda corner, name: netlist)
    write_library(header, kit.FRESH, written[kit.FRESH.name], "inv_1 on a test grid", tmp_path / "liberty")

    path_set = PathSet(CASES / "inv_chain.v", "inv_chain", str(tmp_path / "liberty" / "wearout_hd__{corner}.lib"),
                       str(EXTRACTED / "{cell}.spice"), 0.1, 0.005, (PathSpec("chain", "a", "y"),))
    timings = time_paths(path_set, kit.FRESH, tmp_path / "paths", pool)
    assert [(timing.edge, timing.end_edge, timing.stages) for timing in timings] == [("rise", "fall", 3),
                                                                                    ("fall", "rise", 3)]
    for timing in timings:
        assert 30 * PS < timing.spice < 300 * PS
        assert timing.ratio < 1


# -- Bench -----------------------------------------------------------------------

def test_bench_without_liberty_exits_non_zero(tmp_path, monkeypatch, capsys):
    values = {"SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path / "bench"),
              "SIGNOFF_NETLIST": str(EXTRACTED / f"{INV_1}.spice")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    path_set = tmp_path / "set.toml"
    path_set.write_text((ROOT / "designs" / "paths_ci.toml").read_text().replace("build/liberty", "build/none"))
    monkeypatch.chdir(ROOT)
    assert cli.main(["bench", "paths", "--paths", str(path_set)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "build/none/wearout_hd__tt_025C_1v80.lib not found" in err


def test_path_set_option_of_other_bench_refused(capsys):
    assert cli.main(["bench", "aged_arc", "--paths", "designs/paths_ci.toml"]) == 1
    assert "--paths is an option of the paths bench" in capsys.readouterr().err
