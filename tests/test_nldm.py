# -----------------------------------------------------------------------------
# test_nldm.py
# Arc timing, decks, tables and one inv_1 run
# -----------------------------------------------------------------------------
import functools
import re
from pathlib import Path

import pytest

from wearout import kit, nldm
from wearout.liberty import read_header
from wearout.logic import SideState
from wearout.nldm import Arc, ArcError, Grid, arc_deck, arc_tables, point_timing
from wearout.pool import Pool
from wearout.spice import END_MARK, Deck, Result, SpiceError

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "tests" / "cases" / "liberty"
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
INVERTER = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def header_20_80():
    return read_header(LIBERTY / "header_20_80.lib")


@pytest.fixture(scope="module")
def header_10_90():
    return read_header(LIBERTY / "header_10_90.lib")


@pytest.fixture
def fresh_models(monkeypatch):
    """Kit devices only: the fresh netlists name no wo_ device, so no aged device file is included."""
    monkeypatch.setattr(kit, "header", functools.partial(kit.header, aged_devices=None))


def inverter_arc(slews, loads):
    return Arc(INVERTER, "Y", "A", SideState((), "negative_unate"), Grid(tuple(slews), tuple(loads)))


# -- Point timing ----------------------------------------------------------------

def test_point_timing_by_hand(header_20_80):
    timing = point_timing(header_20_80, 0.1, 0.01)

    # 0.1 ns over 60 % of the swing
    swing = 1e-9 / 6
    assert timing.swing_rise == pytest.approx(swing, rel=1e-12)
    assert timing.swing_fall == pytest.approx(swing, rel=1e-12)
    assert timing.start == pytest.approx(0.1 * swing, rel=1e-12)

    # 0.167 + 1.5 + 0.05 = 1.72 ns of settling with the present constants
    hold = swing + nldm.SETTLE_RESISTANCE * (10e-15 + nldm.SETTLE_SELF_LOAD) + nldm.SETTLE_FLOOR
    assert timing.hold == pytest.approx(hold, rel=1e-12)
    assert timing.stop("rise") == pytest.approx(0.1 * swing + swing + hold, rel=1e-12)
    assert timing.stop("fall") == pytest.approx(0.1 * swing + swing + hold, rel=1e-12)
    step = max(nldm.RAMP_SHARE * swing, nldm.STEP_RESISTANCE * (10e-15 + nldm.SELF_LOAD)) / nldm.STEP_FRACTION
    assert timing.step == pytest.approx(step, rel=1e-12)


def test_point_timing_derated(header_10_90):
    timing = point_timing(header_10_90, 0.8, 0.0)

    # 0.8 ns derated by 0.5 over 80 % of the swing, and the start floor of 10 ps
    assert timing.swing_rise == pytest.approx(0.5e-9, rel=1e-12)
    assert timing.start == pytest.approx(0.05e-9, rel=1e-12)
    assert point_timing(header_10_90, 0.08, 0.0).start == pytest.approx(10e-12, rel=1e-12)


# -- Deck text -----------------------------------------------------------------

def meas_lines(text):
    return {line.split()[2]: line for line in text.splitlines() if line.startswith("meas tran ")}


def test_negative_unate_deck(header_20_80):
    arc = Arc("sky130_fd_sc_hd__a21oi_1", "Y", "A1", SideState((("A2", 1), ("B1", 0)), "negative_unate"),
              Grid((0.05, 0.2), (0.001, 0.01)))
    deck = arc_deck(arc, header_20_80, kit.FRESH, EXTRACTED / "sky130_fd_sc_hd__a21oi_1.spice",
                    capacitance_point=(0.05, 0.001))
    lines = deck.text.splitlines()

    # four grid points and the charge, one transient per edge
    assert sum(line.startswith("tran ") for line in lines) == 10
    assert sum(line.startswith("alter cload = ") for line in lines) == 5
    assert "alter cload = 1e-15" in lines and "alter cload = 1e-14" in lines
    assert "xdut A1 A2 B1 VGND VGND VPWR VPWR Y sky130_fd_sc_hd__a21oi_1" in lines
    assert "vside_A2 A2 0 1.8" in lines
    assert "vside_B1 B1 0 0" in lines

    measures = meas_lines(deck.text)
    points = ("0_0", "0_1", "1_0", "1_1")
    assert deck.measures == tuple(f"{kind}_{point}" for point in points
                                  for kind in ("cell_fall", "fall_transition", "cell_rise", "rise_transition")) + \
        ("charge_rise", "charge_fall")
    assert set(measures) == set(deck.measures)

    # input rise gives the output fall, at 50 % in and out and 80 % to 20 % of 1.8 V
    assert measures["cell_fall_1_0"].endswith("trig v(a1) val=0.9 rise=1 targ v(y) val=0.9 fall=1")
    assert measures["fall_transition_1_0"].endswith("trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1")
    assert measures["cell_rise_0_1"].endswith("trig v(a1) val=0.9 fall=1 targ v(y) val=0.9 rise=1")
    assert measures["rise_transition_0_1"].endswith("trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1")
    assert "integ i(vin)" in measures["charge_rise"]


def test_positive_unate_deck(header_10_90):
    arc = Arc("sky130_fd_sc_hd__fa_1", "COUT", "A", SideState((("B", 1), ("CIN", 0)), "positive_unate"),
              Grid((0.08,), (0.002,)))
    deck = arc_deck(arc, header_10_90, kit.FRESH, EXTRACTED / "sky130_fd_sc_hd__fa_1.spice")
    lines = deck.text.splitlines()

    assert sum(line.startswith("tran ") for line in lines) == 2
    assert "xdut A B CIN VGND VGND VPWR VPWR COUT SUM sky130_fd_sc_hd__fa_1" in lines
    assert "vside_B B 0 1.8" in lines and "vside_CIN CIN 0 0" in lines

    # 10 % and 90 % of 1.8 V
    measures = meas_lines(deck.text)
    assert deck.measures == ("cell_rise_0_0", "rise_transition_0_0", "cell_fall_0_0", "fall_transition_0_0")
    assert measures["cell_rise_0_0"].endswith("trig v(a) val=0.9 rise=1 targ v(cout) val=0.9 rise=1")
    assert measures["rise_transition_0_0"].endswith("trig v(cout) val=0.18 rise=1 targ v(cout) val=1.62 rise=1")
    assert measures["cell_fall_0_0"].endswith("trig v(a) val=0.9 fall=1 targ v(cout) val=0.9 fall=1")
    assert measures["fall_transition_0_0"].endswith("trig v(cout) val=1.62 fall=1 targ v(cout) val=0.18 fall=1")

    # ramp of 0.08 ns derated by 0.5 over 80 %: 50 ps, from 10 ps
    ramp = next(line for line in lines if line.startswith("alter @vin[pwl]"))
    assert ramp.startswith("alter @vin[pwl] = [ 0 0 1e-11 0 2.25e-11 0.45 3.5e-11 0.9 4.75e-11 1.35 6e-11 1.8 ")


# -- Tables from measures ----------------------------------------------------------

# Inverter point at 0.08 ns and 0.01 pF under the 10/90 header, derate 0.5
MEASURES = {
    "cell_fall_0_0":       25e-12,
    "fall_transition_0_0": 40e-12,
    "cell_rise_0_0":       31e-12,
    "rise_transition_0_0": 48e-12,
}


def tables_of(header, measures):
    return arc_tables(inverter_arc([0.08], [0.01]), header, kit.FRESH, Result(measures=dict(measures)))


def test_tables_in_library_units(header_10_90):
    tables = tables_of(header_10_90, MEASURES)
    assert set(tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert tables["cell_fall"][0, 0] == pytest.approx(0.025, rel=1e-12)
    assert tables["cell_rise"][0, 0] == pytest.approx(0.031, rel=1e-12)

    # measured between 10 % and 90 %, divided by the derate of 0.5
    assert tables["fall_transition"][0, 0] == pytest.approx(0.080, rel=1e-12)
    assert tables["rise_transition"][0, 0] == pytest.approx(0.096, rel=1e-12)


def test_settling_window(header_10_90):
    # the rise edge ends 48 ps / 0.8 = 60 ps after its 50 % point
    window = nldm.SETTLE_SHARE * point_timing(header_10_90, 0.08, 0.01).hold
    inside = tables_of(header_10_90, {**MEASURES, "cell_rise_0_0": window - 60e-12 - 10e-12})
    assert inside["cell_rise"][0, 0] == pytest.approx((window - 70e-12) * 1e9, rel=1e-12)

    message = (f"tt_025C_1v80 {INVERTER} A->Y (no side pins, negative_unate) point 0,0: the output edge ends "
               f"{(window + 10e-12) * 1e12:.0f} ps after the input, past 80% of the settling window")
    with pytest.raises(ArcError, match=re.escape(message)):
        tables_of(header_10_90, {**MEASURES, "cell_rise_0_0": window - 60e-12 + 10e-12})


@pytest.mark.parametrize("slew", [0.0, -3e-12])
def test_non_positive_slew_raises(header_10_90, slew):
    with pytest.raises(ArcError, match=re.escape(f"point 0,0: fall_transition {slew:g} s is not positive")):
        tables_of(header_10_90, {**MEASURES, "fall_transition_0_0": slew})


def test_missing_measure_raises(header_10_90):
    measures = {name: value for name, value in MEASURES.items() if name != "rise_transition_0_0"}
    message = f"tt_025C_1v80 {INVERTER} A->Y (no side pins, negative_unate) point 0,0: no measure rise_transition_0_0"
    with pytest.raises(ArcError, match=re.escape(message)):
        tables_of(header_10_90, measures)


# -- inv_1 in ngspice ------------------------------------------------------------

def plain_deck(netlist):
    """One transient of inv_1: 0.01 ns at 20/80 is a 16.67 ps ramp from 10 ps, into 0.5 fF."""
    text = f"""* inv_1 fall delay, plain testbench
.lib {kit.combined_lib()} tt
.temp 25
.include {netlist}
vpwr vpwr 0 1.8
vgnd vgnd 0 0
xinv a vgnd vgnd vpwr vpwr y {INVERTER}
va a 0 pwl(0 0 10p 0 26.6666667p 1.8)
cload y 0 0.5f
.control
tran 0.05p 120p 0 0.05p
meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo {END_MARK}
.endc
.end
"""
    return Deck("plain inv_1", text, measures=("fall_delay",))


def test_inverter_fall_delay_matches_plain_deck(tmp_path, fresh_models):
    header = read_header()
    netlist = EXTRACTED / f"{INVERTER}.spice"
    arc = inverter_arc([0.01], [0.0005])
    pool = Pool(tmp_path / "pool", workers=2, cache=False)
    ours, plain = pool.run([arc_deck(arc, header, kit.FRESH, netlist), plain_deck(netlist)])

    tables = arc_tables(arc, header, kit.FRESH, ours)
    assert tables["cell_fall"][0, 0] * 1e-9 == pytest.approx(plain.measures["fall_delay"], abs=0.5e-12)
    assert 0 < plain.measures["fall_delay"] < 50e-12


def test_edge_that_never_settles_raises(tmp_path, fresh_models, monkeypatch):
    # no settling time beyond the ramp itself, against 50 fF
    monkeypatch.setattr(nldm, "SETTLE_RESISTANCE", 0.0)
    monkeypatch.setattr(nldm, "SETTLE_FLOOR", 0.0)
    deck = arc_deck(inverter_arc([0.01], [0.05]), read_header(), kit.FRESH, EXTRACTED / f"{INVERTER}.spice")

    with pytest.raises(SpiceError) as failed:
        Pool(tmp_path / "pool", workers=1, cache=False).run_one(deck)
    message = str(failed.value)
    assert f"arc tt_025C_1v80 {INVERTER} A->Y (no side pins, negative_unate)" in message
    assert "meas tran fall_transition_0_0 " in message and "failed!" in message
