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
from wearout.nldm import Arc, ArcError, Grid, arc_deck, arc_tables, point_lines, point_timing, point_values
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


def test_one_point_deck_by_hand(header_20_80):
    netlist = EXTRACTED / f"{INVERTER}.spice"
    deck = arc_deck(inverter_arc([0.1], [0.01]), header_20_80, kit.FRESH, netlist, capacitance_point=(0.1, 0.01))
    assert deck.measures == ("cell_fall_0_0", "fall_transition_0_0", "cell_rise_0_0", "rise_transition_0_0",
                             "charge_rise", "charge_fall")

    # 0.1 ns at 20/80 is a ramp of 1/6 ns from 1/60 ns, quarter by quarter; the
    # transient stops after 1/60 + 1/6 + (1/6 + 100 kohm x 15 fF + 0.5) ns = 2.35 ns,
    # in steps of 2 kohm x 11 fF / 25 = 0.88 ps. The arc_deck of commit 5e623ad,
    # before point_lines was split out of it, gave the same text for this point
    # when the two were run side by side once.
    rise = ("alter @vin[pwl] = [ 0 0 1.66666667e-11 0 5.83333333e-11 0.45 1e-10 0.9 1.41666667e-10 1.35 "
            "1.83333333e-10 1.8 ]")
    fall = ("alter @vin[pwl] = [ 0 1.8 1.66666667e-11 1.8 5.83333333e-11 1.35 1e-10 0.9 1.41666667e-10 0.45 "
            "1.83333333e-10 0 ]")
    transient = "tran 8.8e-13 2.35e-09 0 8.8e-13"
    expected = f"""
.include {netlist.resolve()}

* supplies
vpwr VPWR 0 1.8
vgnd VGND 0 0

* cell
xdut A VGND VGND VPWR VPWR Y {INVERTER}

* related pin, held side pins
vin A 0 pwl(0 0 1 0)
* none

* load
cload Y 0 1f

.control
alter cload = 1e-14
{rise}
{transient}
meas tran cell_fall_0_0 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran fall_transition_0_0 trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
destroy all
{fall}
{transient}
meas tran cell_rise_0_0 trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran rise_transition_0_0 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
destroy all
alter cload = 1e-14
{rise}
{transient}
meas tran charge_rise integ i(vin) from=1.66666667e-11 to=2.35e-09
destroy all
{fall}
{transient}
meas tran charge_fall integ i(vin) from=1.66666667e-11 to=2.35e-09
destroy all
echo wearout_done
.endc
.end
"""
    models = kit.header(kit.FRESH)
    assert deck.text.startswith("* Delay and slew of one timing arc in one side state\n")
    assert deck.text.count(models) == 1
    assert deck.text.split(models, 1)[1] == expected


def test_fine_lines_of_a_positive_arc(header_10_90):
    arc = Arc("sky130_fd_sc_hd__fa_1", "COUT", "A", SideState((("B", 1), ("CIN", 0)), "positive_unate"),
              Grid((0.08,), (0.002,)))
    lines, names = point_lines(arc, header_10_90, 1.8, [("0_0", 0.08, 0.002)], prefix="s001_", fine=True)

    # every crossing of both edges, a reference and an offset each
    assert names == [f"s001_x_0_0_{edge}_{tag}_{part}" for edge in ("rise", "fall")
                     for tag in ("in", "out", "first", "second") for part in ("r", "f")]
    assert sum(line.startswith("tran ") for line in lines) == 2

    # input rise, output rise: 10 % then 90 % of 1.8 V
    measures = [line for line in lines if line.startswith(("meas ", "echo "))]
    assert measures[:6] == [
        "meas tran s001_x_0_0_rise_in_c when v(a)=0.9 rise=1",
        "echo s001_x_0_0_rise_in_r = $&s001_x_0_0_rise_in_c",
        "meas tran s001_x_0_0_rise_in_f trig at=$&s001_x_0_0_rise_in_c targ v(a) val=0.9 rise=1",
        "meas tran s001_x_0_0_rise_out_c when v(cout)=0.9 rise=1",
        "echo s001_x_0_0_rise_out_r = $&s001_x_0_0_rise_out_c",
        "meas tran s001_x_0_0_rise_out_f trig at=$&s001_x_0_0_rise_out_c targ v(cout) val=0.9 rise=1",
    ]
    assert "meas tran s001_x_0_0_rise_first_c when v(cout)=0.18 rise=1" in measures
    assert "meas tran s001_x_0_0_rise_second_c when v(cout)=1.62 rise=1" in measures
    assert "meas tran s001_x_0_0_fall_first_c when v(cout)=1.62 fall=1" in measures
    assert "meas tran s001_x_0_0_fall_second_c when v(cout)=0.18 fall=1" in measures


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


# -- Fine timing -----------------------------------------------------------------

# Crossings of case s007 at the inverter point of 0.08 ns and 0.01 pF (10/90,
# derate 0.5), each a printed reference and an offset, in seconds
FINE = {
    # input rise, output fall: in 10.00025 ps, out 35.0004 ps, 90 % at 24.9999 ps, 10 % at 65.0003 ps
    "s007_x_0_0_rise_in_r":     1.0e-11, "s007_x_0_0_rise_in_f":     2.5e-16,
    "s007_x_0_0_rise_out_r":    3.5e-11, "s007_x_0_0_rise_out_f":    4.0e-16,
    "s007_x_0_0_rise_first_r":  2.5e-11, "s007_x_0_0_rise_first_f": -1.0e-16,
    "s007_x_0_0_rise_second_r": 6.5e-11, "s007_x_0_0_rise_second_f": 3.0e-16,
    # input fall, output rise: in 10.0001 ps, out 41.0002 ps, 10 % at 29 ps, 90 % at 77.0005 ps
    "s007_x_0_0_fall_in_r":     1.0e-11, "s007_x_0_0_fall_in_f":     1.0e-16,
    "s007_x_0_0_fall_out_r":    4.1e-11, "s007_x_0_0_fall_out_f":    2.0e-16,
    "s007_x_0_0_fall_first_r":  2.9e-11, "s007_x_0_0_fall_first_f":  0.0,
    "s007_x_0_0_fall_second_r": 7.7e-11, "s007_x_0_0_fall_second_f": 5.0e-16,
}


def fine_values(header, measures):
    arc = inverter_arc([0.08], [0.01])
    return point_values(arc, header, kit.AGED, Result(measures=dict(measures)), [(0, 0)], prefix="s007_",
                        fine=True)[(0, 0)]


def test_fine_timing_by_hand(header_10_90):
    values = fine_values(header_10_90, FINE)

    # output fall: 35.0004 - 10.00025 ps, and (65.0003 - 24.9999) ps / 0.5
    assert values["cell_fall"] == pytest.approx(0.02500015, rel=1e-9)
    assert values["fall_transition"] == pytest.approx(0.0800008, rel=1e-9)

    # output rise: 41.0002 - 10.0001 ps, and (77.0005 - 29) ps / 0.5
    assert values["cell_rise"] == pytest.approx(0.0310001, rel=1e-9)
    assert values["rise_transition"] == pytest.approx(0.096001, rel=1e-9)

    arc = inverter_arc([0.08], [0.01])
    delay, slew = nldm._fine_timing(arc, Result(measures=dict(FINE)), "s007_", "0_0", "rise", "here")
    assert (delay, slew) == (pytest.approx(2.500015e-11, rel=1e-9), pytest.approx(4.00004e-11, rel=1e-9))


@pytest.mark.parametrize("name, edge", [("s007_x_0_0_fall_second_r", "fall"), ("s007_x_0_0_rise_in_f", "rise")])
def test_fine_measure_missing_raises(header_10_90, name, edge):
    measures = {key: value for key, value in FINE.items() if key != name}
    message = (f"tt_025C_1v80_10y {INVERTER} A->Y (no side pins, negative_unate) case s007 point 0,0 {edge}: "
               f"no measure {name}")
    with pytest.raises(ArcError, match=re.escape(message)):
        fine_values(header_10_90, measures)


def test_fine_slew_of_wrong_order_raises(header_10_90):
    # the 90 % crossing at 69.9999 ps, after the 10 % one at 65.0003 ps, on a falling output
    measures = {**FINE, "s007_x_0_0_rise_first_r": 7.0e-11}
    with pytest.raises(ArcError, match="case s007 point 0,0: fall_transition -4.9996e-12 s is not positive"):
        fine_values(header_10_90, measures)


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
