# -----------------------------------------------------------------------------
# test_arc_window.py
# Settling window of the arc decks
# -----------------------------------------------------------------------------
import pytest

from wearout import kit
from wearout.liberty import read_header
from wearout.logic import SideState
from wearout.nldm import SETTLE_SHARE, Arc, ArcError, Grid, arc_tables, point_timing
from wearout.spice import Result

LIGHTEST = (0.01, 0.0005)
FA1_SUM_END = 630e-12


@pytest.fixture(scope="module")
def header():
    return read_header()


def lone_point_arc():
    state = SideState((("B", 0), ("CIN", 1)), "negative_unate")
    return Arc("sky130_fd_sc_hd__fa_1", "SUM", "A", state, Grid((LIGHTEST[0],), (LIGHTEST[1],)))


def result_ending_at(header, end):
    """Measures of one point whose rising output edge ends at end seconds after its input."""
    span = (header.thresholds["slew_upper_threshold_pct_rise"]
            - header.thresholds["slew_lower_threshold_pct_rise"]) / 100.0
    slew = 40e-12
    return Result(measures={"cell_rise_0_0": end - slew / span, "rise_transition_0_0": slew,
                            "cell_fall_0_0": 200e-12, "fall_transition_0_0": 40e-12})


# -- Window --------------------------------------------------------------------

def test_window_holds_fa1_at_the_lightest_point(header):
    timing = point_timing(header, *LIGHTEST)
    assert SETTLE_SHARE * timing.hold > FA1_SUM_END


def test_edge_inside_the_window_is_kept(header):
    hold = point_timing(header, *LIGHTEST).hold
    tables = arc_tables(lone_point_arc(), header, kit.FRESH, result_ending_at(header, SETTLE_SHARE * hold - 1e-12))
    assert tables["cell_rise"][0, 0] > 0


def test_edge_just_past_the_window_refused(header):
    hold = point_timing(header, *LIGHTEST).hold
    with pytest.raises(ArcError, match=r"A->SUM \(B=0 CIN=1, negative_unate\) point 0,0: .* past 80% of the "
                                        r"settling window"):
        arc_tables(lone_point_arc(), header, kit.FRESH, result_ending_at(header, SETTLE_SHARE * hold + 1e-12))
