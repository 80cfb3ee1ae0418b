# -----------------------------------------------------------------------------
# test_grids.py
# Bilinear lookup and the grid refinement rules
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from wearout.grids import GridError, Misses, bilinear, doubled, grid_misses, miss, refined
from wearout.liberty import read_cell
from wearout.nldm import Grid

# Corners all differ, and the table is not a plane, so a lookup that swaps the
# axes or takes the wrong interval lands on another value.
SLEWS = (0.1, 0.2, 0.6)
LOADS = (1.0, 3.0, 7.0)
TABLE = np.array([[10.0, 20.0, 50.0],
                  [12.0, 26.0, 70.0],
                  [30.0, 44.0, 100.0]])


# -- Lookup --------------------------------------------------------------------

def test_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[i, j])


def test_off_grid_in_both_axes_first_interval():
    # u = 0.25 between 0.1 and 0.2, v = 0.5 between 1 and 3
    expected = 0.75 * 0.5 * 10 + 0.25 * 0.5 * 12 + 0.75 * 0.5 * 20 + 0.25 * 0.5 * 26
    assert expected == pytest.approx(16.0)
    assert bilinear(SLEWS, LOADS, TABLE, 0.125, 2.0) == pytest.approx(expected)


def test_off_grid_in_the_last_interval_of_both_axes():
    # u = 0.75 between 0.2 and 0.6, v = 0.25 between 3 and 7
    expected = 0.25 * 0.75 * 26 + 0.75 * 0.75 * 44 + 0.25 * 0.25 * 70 + 0.75 * 0.25 * 100
    assert expected == pytest.approx(52.75)
    assert bilinear(SLEWS, LOADS, TABLE, 0.5, 4.0) == pytest.approx(expected)


def test_axes_are_not_swapped():
    transposed = TABLE.T
    assert bilinear(SLEWS, LOADS, TABLE, 0.6, 1.0) == pytest.approx(30.0)
    assert bilinear(LOADS, SLEWS, transposed, 1.0, 0.6) == pytest.approx(30.0)
    assert bilinear(SLEWS, LOADS, TABLE, 0.1, 7.0) == pytest.approx(50.0)


@pytest.mark.parametrize("slew, load", [(0.09, 2.0), (0.61, 2.0), (0.2, 0.99), (0.2, 7.01)])
def test_outside_the_grid_is_refused(slew, load):
    with pytest.raises(GridError, match="outside index"):
        bilinear(SLEWS, LOADS, TABLE, slew, load)


def test_garbled_tables_are_refused():
    with pytest.raises(GridError, match="not 3 by 3"):
        bilinear(SLEWS, LOADS, TABLE[:, :2], 0.2, 2.0)
    with pytest.raises(GridError, match="not a rising list"):
        bilinear((0.1, 0.1, 0.6), LOADS, TABLE, 0.2, 2.0)
    with pytest.raises(GridError, match="not a rising list"):
        bilinear((0.1,), (1.0,), [[1.0]], 0.1, 1.0)


# -- Bound ---------------------------------------------------------------------

def test_miss_just_past_each_limit():
    # 100 ps: 5% is 5 ps; 10 ps: 2 ps governs
    assert miss(0.1051, 0.100) > 1 > miss(0.1049, 0.100)
    assert miss(0.0949, 0.100) > 1 > miss(0.0951, 0.100)
    assert miss(0.0121, 0.010) > 1 > miss(0.0119, 0.010)
    assert miss(-0.0221, -0.020) > 1 > miss(-0.0219, -0.020)


# -- Refinement ----------------------------------------------------------------

def test_doubled_adds_every_midpoint():
    assert doubled((1.0, 3.0, 7.0)) == (1.0, 2.0, 3.0, 5.0, 7.0)


def fine_table(grid, function):
    fine = Grid(doubled(grid.slews), doubled(grid.loads))
    return np.array([[function(slew, load) for load in fine.loads] for slew in fine.slews])


def test_a_plane_never_misses():
    grid = Grid((0.01, 0.1, 1.5), (0.001, 0.01, 0.1))
    values = fine_table(grid, lambda slew, load: 0.02 + 0.3 * slew + 4.0 * load)
    result = grid_misses(grid, {"cell_rise": values}, 1e-9, "plane")
    assert (result.missed, result.slew_intervals, result.load_intervals) == (0, set(), set())
    assert result.points == 25 - 9


def test_curvature_flags_only_its_own_interval():
    # bends in slew inside the last interval only: 0.2 ns at the midpoint 0.8
    grid = Grid((0.01, 0.1, 1.5), (0.001, 0.01))
    def delay(slew, load):
        return 0.05 + (0.2 * (1 - abs(slew - 0.8) / 0.7) if slew > 0.1 else 0.0)
    result = grid_misses(grid, {"cell_fall": fine_table(grid, delay)}, 1e-9, "bend")
    assert result.slew_intervals == {1}
    assert result.load_intervals == set()
    assert result.missed == 3
    new = refined(grid, result)
    assert new.slews == (0.01, 0.1, 0.8, 1.5)
    assert new.loads == grid.loads


def test_load_curvature_flags_load_intervals():
    grid = Grid((0.01, 0.1), (0.001, 0.01, 0.1))
    def delay(slew, load):
        return 0.01 + 2.0 * load ** 2 * 100
    # first interval: lookup 20.1 ps against 16.05 ps; last: 1.01 ns against 0.615 ns
    result = grid_misses(grid, {"cell_rise": fine_table(grid, delay)}, 1e-9, "square")
    assert result.load_intervals == {0, 1}
    assert result.slew_intervals == set()
    assert refined(grid, result).loads == (0.001, 0.0055, 0.01, 0.055, 0.1)


def test_worst_is_kept_in_both_orders():
    grid = Grid((0.01, 0.1), (0.001, 0.01))
    small = fine_table(grid, lambda slew, load: 0.01 + (0.003 if (slew, load) == (0.055, 0.0055) else 0.0))
    large = fine_table(grid, lambda slew, load: 0.01 + (0.006 if (slew, load) == (0.055, 0.0055) else 0.0))
    for order in ((small, large), (large, small)):
        result = Misses()
        for index, values in enumerate(order):
            grid_misses(grid, {"cell_rise": values}, 1e-9, f"state {index}", result)
        assert result.worst_ratio == pytest.approx(3.0)
        assert "16.00 ps" in result.worst


def test_wrong_shape_is_refused():
    grid = Grid((0.01, 0.1), (0.001, 0.01))
    with pytest.raises(GridError, match="doubled grid 3 by 3"):
        grid_misses(grid, {"cell_rise": np.zeros((2, 2))}, 1e-9, "coarse")


def test_shipped_points_stay_a_subset():
    cell = read_cell("sky130_fd_sc_hd__inv_1")
    shipped = cell.timing[0].tables["cell_rise"]
    grid = Grid(shipped.index_1, shipped.index_2)
    result = Misses(slew_intervals={0, 5}, load_intervals={5})
    new = refined(grid, result)
    assert set(grid.slews) <= set(new.slews) and set(grid.loads) <= set(new.loads)
    assert len(new.slews) == 9 and len(new.loads) == 8
