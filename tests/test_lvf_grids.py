# -----------------------------------------------------------------------------
# test_lvf_grids.py
# LVF grid study: splits, misses and committed LVF grids
# -----------------------------------------------------------------------------
from pathlib import Path

import pytest

from wearout.grids import GridError
from wearout.liberty import LibertyError, read_cell
from wearout.library import LVF_SUFFIX, committed_grids, committed_lvf_grids, grid_file
from wearout.lvf import BetweenPoint, Midpoint
from wearout.lvf_grids import inner_point, interval_of, misses, read_study, refine, study_text, StudyRound
from wearout.lvf import ClassResult
from wearout.nldm import Grid

ROOT = Path(__file__).resolve().parents[1]
INVERTER = "sky130_fd_sc_hd__inv_1"
KEY = ("Y", "A")
FLOOR = 0.5e-3                  # 0.5 ps in ns

# NLDM grid with points inside some LVF intervals and none inside others
NLDM = Grid((0.01, 0.05, 0.1, 0.5, 1.5), (0.001, 0.01, 0.1))
LVF = Grid((0.01, 0.1, 0.5, 1.5), (0.001, 0.1))


# -- Splits --------------------------------------------------------------------

def test_inner_point_nearest_the_middle_or_the_middle():
    # 0.05 lies inside 0.01 to 0.1, whose middle is 0.055
    assert inner_point(0.01, 0.1, NLDM.slews) == (0.05, False)
    # nothing inside 0.5 to 1.5: the middle, new to the NLDM grid
    assert inner_point(0.5, 1.5, NLDM.slews) == (1.0, True)
    # two inside, the nearer to the middle 0.5 wins whichever comes first
    assert inner_point(0.0, 1.0, (0.3, 0.55, 0.9)) == (0.55, False)
    assert inner_point(0.0, 1.0, (0.9, 0.55, 0.3)) == (0.55, False)
    # equally near: the lower one
    assert inner_point(0.0, 1.0, (0.6, 0.4)) == (0.4, False)


def test_interval_of_each_kind_of_midpoint():
    assert interval_of(Midpoint(0.3, 0.001, ((1, 0), (2, 0)))) == ([1, 2], None)
    assert interval_of(Midpoint(0.1, 0.05, ((1, 0), (1, 1)))) == (None, [0, 1])
    assert interval_of(Midpoint(0.3, 0.05, ((1, 0), (2, 0), (1, 1), (2, 1)))) == ([1, 2], [0, 1])


def test_refine_keeps_the_lvf_grid_a_subset():
    slew_middle = Midpoint(0.055, 0.001, ((0, 0), (1, 0)))       # NLDM has 0.05 inside
    last_slew = Midpoint(1.0, 0.1, ((2, 1), (3, 1)))             # NLDM has nothing inside 0.5 to 1.5
    centre = Midpoint(1.0, 0.0505, ((2, 0), (3, 0), (2, 1), (3, 1)))
    grids, nldm, added = refine({KEY: LVF}, {KEY: NLDM}, [(KEY, slew_middle), (KEY, last_slew), (KEY, centre)])
    assert grids[KEY] == Grid((0.01, 0.05, 0.1, 0.5, 1.0, 1.5), (0.001, 0.01, 0.1))
    assert nldm[KEY] == Grid((0.01, 0.05, 0.1, 0.5, 1.0, 1.5), (0.001, 0.01, 0.1))
    assert added == {KEY: ([0.05, 1.0], [0.01])}
    assert set(grids[KEY].slews) <= set(nldm[KEY].slews) and set(grids[KEY].loads) <= set(nldm[KEY].loads)


def test_refine_leaves_the_inputs_alone():
    grids, nldm = {KEY: LVF}, {KEY: NLDM}
    refine(grids, nldm, [(KEY, Midpoint(1.0, 0.1, ((2, 1), (3, 1))))])
    assert (grids, nldm) == ({KEY: LVF}, {KEY: NLDM})


# -- Misses --------------------------------------------------------------------

def point(written, reference, slew=0.3):
    return BetweenPoint("A->Y", Midpoint(slew, 0.05, ((1, 0), (2, 0))), written, reference, None)


def test_misses_every_point_past_its_allowance():
    # allowances: 15% of 10 ps is 1.5 ps; 0.5 ps floor below 3.33 ps
    inside, just_past, floor_past = point(0.0115, 0.010, 0.1), point(0.0116, 0.010, 0.2), point(0.00151, 0.001, 0.3)
    for order in ([inside, just_past, floor_past], [floor_past, just_past, inside]):
        assert sorted(item.midpoint.slew for item in misses(order, FLOOR)) == [0.2, 0.3]


def test_median_miss_splits_the_ratio_furthest_from_one():
    # every point inside the 0.5 ps floor, but the median written over reference is 1.2
    points = [point(0.00120, 0.001, 0.1), point(0.00121, 0.001, 0.2), point(0.00110, 0.001, 0.3),
              point(0.00125, 0.001, 0.4), point(0.00119, 0.001, 0.5)]
    for order in (points, points[::-1]):
        chosen = misses(order, FLOOR)
        assert [item.midpoint.slew for item in chosen] == [0.4]


def test_no_miss_when_median_holds():
    points = [point(0.00114, 0.001, 0.1), point(0.00100, 0.001, 0.2), point(0.00090, 0.001, 0.3)]
    assert misses(points, FLOOR) == []
    # median at 1.15 holds, just past it does not
    assert misses([point(0.00115, 0.001)], FLOOR) == []
    assert len(misses([point(0.0011501, 0.001)], FLOOR)) == 1


# -- Study file ----------------------------------------------------------------

def study_round():
    result = ClassResult(INVERTER, "cell_rise", 36, 0.1, 0.2, 1.0, "", "", 200, 0.74, 1.0004, "A->Y at 1.07, 0.047")
    return StudyRound({KEY: LVF}, [result], {"transients": 15610, "sessions": 41, "cached": 0,
                                             "cpu_seconds": 1467.0}, {})


def test_study_file_round_trip(tmp_path):
    path = tmp_path / f"{INVERTER}{LVF_SUFFIX}"
    path.write_text(study_text(read_cell(INVERTER), [study_round()], "written for the test"))
    rounds = read_study(path)
    assert rounds == [{"round": 1, "grids": ["A->Y 4 by 2"], "transients": 15610.0, "sessions": 41.0,
                       "cached": 0.0, "cpu_seconds": 1467.0,
                       "classes": [{"kind": "cell_rise", "between": 0.74, "between_median": 1.0004,
                                    "where": "A->Y at 1.07, 0.047"}]}]


@pytest.mark.parametrize("text, message", [(None, "not found"), ("[[round]]\nround = 1\n", "garbled study rounds"),
                                           ("[[round", "garbled study rounds")],
                         ids=["missing", "short", "not TOML"])
def test_study_file_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / f"{INVERTER}{LVF_SUFFIX}"
    if text is not None:
        path.write_text(text)
    with pytest.raises(GridError, match=message):
        read_study(path)


# -- Committed LVF grids -------------------------------------------------------

def test_committed_lvf_grid_of_inv_1_is_a_subset():
    cell = read_cell(INVERTER)
    nldm = committed_grids(cell)
    grids = committed_lvf_grids(cell, nldm)
    assert set(grids) == set(nldm)
    for key, grid in grids.items():
        assert set(grid.slews) <= set(nldm[key].slews) and set(grid.loads) <= set(nldm[key].loads)
        assert grid.slews[-2:] == nldm[key].slews[-2:] and grid.loads[-2:] == nldm[key].loads[-2:]


@pytest.mark.parametrize("index_1, message", [
    ("[0.01, 0.0531329, 0.2023925, 0.650743, 1.0753715, 1.5]", None),
    ("[0.01, 0.0531329, 0.2023925, 0.65, 1.0753715, 1.5]", "lies 0 times on the NLDM grid"),
    ("[0.01, 0.2023925, 0.0531329, 1.5]", "index_1 is not strictly rising"),
    ("[1.5]", "index_1 has fewer than two points"),
    ("'many'", "garbled group"),
], ids=["committed", "off the NLDM grid", "not rising", "one point", "garbled"])
def test_lvf_grid_file_refusals(tmp_path, index_1, message):
    cell = read_cell(INVERTER)
    nldm = committed_grids(cell)
    text = (f'[[group]]\npin = "Y"\nrelated_pin = "A"\nindex_1 = {index_1}\n'
            f'index_2 = [0.0005, 0.00133517, 0.006542975, 0.0254232, 0.0678883, 0.181284]\n')
    grid_file(INVERTER, tmp_path, LVF_SUFFIX).write_text(text)
    if message is None:
        assert len(committed_lvf_grids(cell, nldm, tmp_path)[KEY].slews) == 6
    else:
        with pytest.raises(LibertyError, match=message):
            committed_lvf_grids(cell, nldm, tmp_path)


def test_lvf_grid_file_missing_or_without_the_group(tmp_path):
    cell = read_cell(INVERTER)
    nldm = committed_grids(cell)
    with pytest.raises(LibertyError, match=r"not found; run the LVF grid study of .* \(wearout lvf-grids\)"):
        committed_lvf_grids(cell, nldm, tmp_path)
    grid_file(INVERTER, tmp_path, LVF_SUFFIX).write_text("# no group\n")
    with pytest.raises(LibertyError, match="has no grid for A->Y"):
        committed_lvf_grids(cell, nldm, tmp_path)
