# -----------------------------------------------------------------------------
# test_sdf.py
# SDF write, read-back and IOPATH check
# -----------------------------------------------------------------------------
import os
import re
import stat
from dataclasses import replace
from pathlib import Path

import pytest

from wearout.cli import main
from wearout.liberty import LibertyError
from wearout.sdf import (EdgeDelays, IoPath, Lookup, SdfError, allowance, check_sdf, compare_iopath, compare_states,
                         dcalc_lookups, edge_delays, liberty_arc, liberty_arcs, order_conditioned, read_back, read_sdf,
                         sdf_levels, when_levels, write_sdf)

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "liberty" / "sdf_inv.lib"
DESIGN = CASES / "verilog" / "inv_chain.v"
SPEF = CASES / "spef" / "inv_chain.spef"
SDF = CASES / "sdf"
TOP = "inv_chain"
PS = 1e-12
ROOT = Path(__file__).resolve().parents[1]
A21OI_LIBERTY = CASES / "liberty" / "sdf_a21oi.lib"
A21OI_DESIGN = ROOT / "designs" / "sdf_a21oi.v"
A21OI_TOP = "sdf_a21oi"
A21OI_SDF = SDF / "a21oi_default_last.sdf"
B1_Y = ("u_a21oi", "B1", "Y")

# Hand lookups of sdf_a21oi.lib at slew 0.2 ns, load 0.01 pF: u = 1/2 in 0.1..0.3, v = 1/3 in 0.005..0.02.
# State A1 = A2 = 0, rise: (0.20 + 0.24) / 2 = 0.22 and (0.26 + 0.33) / 2 = 0.295, 0.22 + 0.075 / 3 = 0.245 ns;
# fall: (0.08 + 0.10) / 2 = 0.09 and (0.11 + 0.17) / 2 = 0.14, 0.09 + 0.05 / 3 = 0.1066667 ns.
# The default group, as the state A1 = 1 A2 = 0: rise 0.32 + 0.075 / 3 = 0.345 ns, fall 0.10 + 0.05 / 3 = 0.1166667 ns.
FAST = frozenset({("A1", 0), ("A2", 0)})
HAND_FAST = {"rise": 245.0 * PS, "fall": 106.6666667 * PS}
HAND_SLOW = {"rise": 345.0 * PS, "fall": 116.6666667 * PS}

# Hand lookups of sdf_inv.lib: slew 100 ps, rise load 6 fF (two rise pin caps), fall load 4 fF.
# Rise, slew in 50..250 at u = 1/4, load in 5..20 at v = 1/15:
#   0.75 * 14/15 * 52 + 0.25 * 14/15 * 95 + 0.75 / 15 * 125 + 0.25 / 15 * 170 = 67.65 ps
# Fall, load in 1..5 at v = 3/4:
#   0.75 * 0.25 * 20 + 0.25 * 0.25 * 45 + 0.75 * 0.75 * 33 + 0.25 * 0.75 * 60 = 36.375 ps
HAND_RISE = 67.65 * PS
HAND_FALL = 36.375 * PS


def lookups(rise=(100.0, 6.0), fall=(100.0, 4.0)):
    return {(side, edge): Lookup(side, edge, *point, 0.0)
            for side in ("min", "max") for edge, point in (("rise", rise), ("fall", fall))}


def iopath(rise, fall):
    return IoPath("A", "Y", None, (rise, None, rise), (fall, None, fall))


# -- Table lookup --------------------------------------------------------------

def test_hand_bilinear_point():
    arc = liberty_arc(LIBERTY)
    assert (arc.related_pin, arc.pin, arc.time_scale, arc.capacitance_scale) == ("A", "Y", 1e-12, 1e-15)
    assert arc.table_value("rise", 100.0, 6.0) == pytest.approx(HAND_RISE, abs=1e-18)
    assert arc.table_value("fall", 100.0, 4.0) == pytest.approx(HAND_FALL, abs=1e-18)


def test_whole_path_meets_hand_value(tmp_path):
    result = check_sdf(LIBERTY, DESIGN, TOP, tmp_path / "inv_chain.sdf", tmp_path, 0.1, 0.005)
    assert result.instance == "u1"
    assert (result.read_back.annotated, result.read_back.not_annotated) == (8, 0)

    # OpenSTA keeps the slew in single precision, 99.999992 ps
    for item in result.comparisons:
        hand = HAND_RISE if item.edge == "rise" else HAND_FALL
        assert item.table == pytest.approx(hand, abs=1e-5 * PS)
        assert item.sdf == pytest.approx(hand, abs=1e-4 * PS)


def test_whole_path_with_spef(tmp_path):
    result = check_sdf(LIBERTY, DESIGN, TOP, tmp_path / "inv_chain.sdf", tmp_path, 0.1, 0.005, spef=SPEF)
    assert result.lookups[("max", "rise")].load > 6.0
    assert result.lookups[("max", "rise")].slew > 100.0
    assert all(item.error <= item.allowed for item in result.comparisons)
    assert result.comparisons[0].table > HAND_RISE


# -- Bound and swap ------------------------------------------------------------

def test_bound_in_percent():
    arc = liberty_arc(LIBERTY)
    assert allowance(HAND_RISE) == pytest.approx(0.005 * HAND_RISE)
    assert compare_iopath(arc, lookups(), iopath(HAND_RISE * 1.00499, HAND_FALL))
    with pytest.raises(SdfError, match=r"u1 A->Y: IOPATH misses .* max rise SDF 67\.9\d+ ps, table 67\.6500 ps"):
        compare_iopath(arc, lookups(), iopath(HAND_RISE * 1.00501, HAND_FALL), "u1")


def test_bound_in_picoseconds():
    arc = liberty_arc(LIBERTY)
    corner = lookups(rise=(10.0, 1.0), fall=(10.0, 1.0))
    assert arc.table_value("fall", 10.0, 1.0) == pytest.approx(12 * PS)
    assert allowance(12 * PS) == pytest.approx(0.1 * PS)
    assert compare_iopath(arc, corner, iopath(20 * PS, 12.099 * PS))
    with pytest.raises(SdfError, match=r"min fall SDF 12\.1010 ps, table 12\.0000 ps"):
        compare_iopath(arc, corner, iopath(20 * PS, 12.101 * PS))


def test_swapped_rise_and_fall_fail():
    arc = liberty_arc(LIBERTY)
    assert abs(HAND_RISE - HAND_FALL) > 50 * allowance(HAND_RISE)
    with pytest.raises(SdfError, match="max rise SDF 36.3750 ps, table 67.6500 ps; max fall SDF 67.6500 ps"):
        compare_iopath(arc, lookups(), iopath(HAND_FALL, HAND_RISE))


def test_point_that_cannot_show_a_swap_fails():
    arc = liberty_arc(LIBERTY)
    close = lookups(rise=(10.0, 1.0), fall=(50.0, 1.0))
    with pytest.raises(SdfError, match=r"differ by 0\.000 ps, not more than 1\.000 ps, so a swap could not be seen"):
        compare_iopath(arc, close, iopath(20 * PS, 20 * PS))


def test_missing_triple_side_fails():
    arc = liberty_arc(LIBERTY)
    with pytest.raises(SdfError, match="the SDF has no max rise delay"):
        compare_iopath(arc, lookups(), IoPath("A", "Y", None, (HAND_RISE, None, None), (HAND_FALL,) * 3))


# -- SDF reader ----------------------------------------------------------------

def test_timescale_and_triple_forms():
    sdf = read_sdf(SDF / "forms.sdf")
    assert sdf.timescale == pytest.approx(100 * PS)
    single = sdf.iopath("single", "A", "Y")
    assert single.rise == pytest.approx((50 * PS,) * 3) and single.fall == pytest.approx((25 * PS,) * 3)
    triple = sdf.iopath("top/triple", "A", "Y")
    assert triple.rise[1] is None and triple.rise[0] == pytest.approx(10 * PS)
    assert triple.fall == pytest.approx((20 * PS, 25 * PS, 35 * PS))
    assert sdf.iopath("conditioned", "B1", "Y").rise[2] == pytest.approx(100 * PS)
    assert sdf.repeated() == {("conditioned", "A1", "Y"): 2}
    with pytest.raises(SdfError, match="2 IOPATH A1 Y entries of conditioned"):
        sdf.iopath("conditioned", "A1", "Y")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("(DELAYFILE (CELL (CELLTYPE \"x\") (INSTANCE u1)", "2 groups are not closed, the file is cut off"),
    ("(DELAYFILE))", "line 1: unmatched"),
    ("(DELAYFILE (TIMESCALE 2ns) (CELL (CELLTYPE \"x\") (INSTANCE u1)))", "TIMESCALE 2ns"),
    ("(DELAYFILE (CELL (CELLTYPE \"x\") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH A Y (1:2))))))", "neither a single"),
    ("(DELAYFILE (CELL (CELLTYPE \"x\") (INSTANCE u1) (DELAY (INCREMENT (IOPATH A Y (1))))))", "INCREMENT delays"),
])
def test_unreadable_sdf_fails(tmp_path, text, message):
    path = tmp_path / "nokit.sdf"
    path.write_text(text)
    with pytest.raises(SdfError, match=message):
        read_sdf(path)


# -- Read-back -----------------------------------------------------------------

def test_hand_sdf_reads_back(tmp_path):
    result = read_back(LIBERTY, DESIGN, TOP, SDF / "inv_chain.sdf", tmp_path)
    assert (result.annotated, result.not_annotated) == (8, 0)


@pytest.mark.parametrize("name, message", [
    ("cut_off", r"read.log: Error: \d+ .*cut_off.sdf line \d+, syntax error"),
    ("unknown_pin", r"read.log: Warning \d+: .*instance u2 port B not found"),
    ("unknown_instance", r"read.log: Warning \d+: .*instance u4 not found"),
    ("missing_cell", "1 of 8 arcs are not annotated"),
])
def test_garbled_sdf_fails(tmp_path, name, message):
    with pytest.raises(SdfError, match=message):
        read_back(LIBERTY, DESIGN, TOP, SDF / f"{name}.sdf", tmp_path)


def test_missing_and_empty_sdf_fail(tmp_path):
    with pytest.raises(SdfError, match="SDF .*nokit.sdf not found"):
        read_back(LIBERTY, DESIGN, TOP, tmp_path / "nokit.sdf", tmp_path)
    (tmp_path / "empty.sdf").write_text("")
    with pytest.raises(SdfError, match="SDF .*empty.sdf is empty"):
        read_back(LIBERTY, DESIGN, TOP, tmp_path / "empty.sdf", tmp_path)


# -- Runs of a stand-in sta ----------------------------------------------------

def stand_in(directory, body):
    """A shell script named sta, first on PATH."""
    script = directory / "sta"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return f"{directory}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("body, message", [
    ("echo 'wearout sdf: end'", "sta wrote no SDF"),
    ("touch {sdf}; echo 'wearout sdf: end'", "sta wrote an empty SDF"),
    ("echo 'some report' > {sdf}", "sta stopped before wearout sdf: end, log .*write.log"),
    ("echo 'wearout sdf: end'; exit 3", "sta exit status 3, log .*write.log"),
    ("echo 'Warning 1: made up'; echo 'wearout sdf: end'", "write.log: Warning 1: made up"),
])
def test_failed_write_session(tmp_path, monkeypatch, body, message):
    sdf = tmp_path / "out.sdf"
    monkeypatch.setenv("PATH", stand_in(tmp_path, body.format(sdf=sdf)))
    with pytest.raises(SdfError, match=message):
        write_sdf(LIBERTY, DESIGN, TOP, sdf, tmp_path / "work", 0.1, 0.005)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SdfError, match="sta not found on PATH"):
        check_sdf(LIBERTY, DESIGN, TOP, tmp_path / "out.sdf", tmp_path, 0.1, 0.005)
    with pytest.raises(SdfError, match="sta not found on PATH"):
        read_back(LIBERTY, DESIGN, TOP, SDF / "inv_chain.sdf", tmp_path)


@pytest.mark.parametrize("liberty, design, spef, message", [
    (CASES / "liberty" / "nokit.lib", DESIGN, None, "Liberty .*nokit.lib not found"),
    (CASES / "liberty" / "buf_only.lib", DESIGN, None, "cell sky130_fd_sc_hd__inv_1 not found"),
    (LIBERTY, CASES / "verilog" / "nokit.v", None, "design .*nokit.v not found"),
    (LIBERTY, DESIGN, CASES / "spef" / "nokit.spef", "SPEF .*nokit.spef not found"),
])
def test_missing_inputs_fail(tmp_path, liberty, design, spef, message):
    with pytest.raises((LibertyError, SdfError), match=message):
        check_sdf(liberty, design, TOP, tmp_path / "out.sdf", tmp_path, 0.1, 0.005, spef=spef)


@pytest.mark.parametrize("old, new, message", [
    ('                cell_fall ("delay_3x3") {', '                cell_fall_copy ("delay_3x3") {',
     "A->Y has no cell_fall table"),
    ("            timing () {", '            timing () {\n                related_pin : "A";\n'
     '                timing_sense : "negative_unate";\n            }\n            timing () {',
     "has 2 timing groups without when, expected one"),
])
def test_liberty_without_one_default_arc_fails(tmp_path, old, new, message):
    text = LIBERTY.read_text()
    assert text.count(old) == 1
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match=message):
        liberty_arc(path)


def test_design_without_the_cell_fails(tmp_path):
    with pytest.raises(SdfError, match="write.log: Error: .*no instance of sky130_fd_sc_hd__inv_2"):
        write_sdf(LIBERTY, DESIGN, TOP, tmp_path / "out.sdf", tmp_path, 0.1, 0.005,
                  arc=replace(liberty_arc(LIBERTY), cell="sky130_fd_sc_hd__inv_2"), cell="sky130_fd_sc_hd__inv_2")


# -- Command line --------------------------------------------------------------

def test_sdf_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    arguments = ["--design", str(DESIGN), "--top", TOP, "--spef", str(SPEF), "--slew", "0.1", "--load", "0.005"]
    assert main(["sdf", str(LIBERTY)] + arguments) == 0
    assert re.fullmatch(r"sdf_inv: u1 A->Y max rise \d+\.\d{3} ps, fall \d+\.\d{3} ps, within 0\.\d{4} ps of the "
                        r"table, 8 of 8 arcs annotated on read-back, 0 arc sets of 0 conditioned pin pairs read back "
                        r"with their own entries, wrote build/sdf/sdf_inv\.sdf\n", capsys.readouterr().out)
    assert (tmp_path / "build" / "sdf" / "sdf_inv.sdf").stat().st_size > 0

    conditioned = ["--design", str(CASES / "verilog" / "sdf_a21oi_inv.v"), "--top", "sdf_a21oi_inv", "--slew", "0.2",
                   "--load", "0.01"]
    assert main(["sdf", str(A21OI_LIBERTY)] + conditioned) == 0
    assert ", 13 of 13 arcs annotated on read-back, 4 arc sets of 1 conditioned pin pairs read back with their own " \
        "entries, wrote build/sdf/sdf_a21oi.sdf\n" in capsys.readouterr().out

    # a second default group of B1, of the other sense, as a non-unate arc is written
    text = A21OI_LIBERTY.read_text()
    default = text.index('related_pin  : "B1";')
    start = text.rindex("            timing () {", 0, default)
    end = text.index("\n            }\n", default) + len("\n            }\n")
    group = text[start:end].replace("negative_unate", "positive_unate")
    (tmp_path / "twice").mkdir()
    twice = tmp_path / "twice" / "sdf_a21oi.lib"
    twice.write_text(text[:end] + group + text[end:])
    assert main(["sdf", str(twice)] + conditioned) == 0
    assert capsys.readouterr().out.endswith(
        ", 3 arc sets of 1 conditioned pin pairs read back with their own entries, wrote build/sdf/sdf_a21oi.sdf, "
        "u_a21oi B1->Y written 2 times without COND (its default arc sets not compared)\n")

    assert main(["sdf", str(LIBERTY), str(CASES / "liberty" / "nokit.lib")] + arguments) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("sdf_inv: u1 ") and lines[1].startswith("nokit: failed, Liberty ")


# -- Order of conditioned entries ----------------------------------------------

def test_entry_without_cond_moves_ahead_of_its_cond_entries(tmp_path):
    path = tmp_path / "a21oi.sdf"
    path.write_text(A21OI_SDF.read_text())
    assert order_conditioned(path) == 1
    lines = path.read_text().splitlines()
    b1 = [index for index, line in enumerate(lines) if "IOPATH B1 Y" in line]
    assert lines[b1[0]] == "    (IOPATH B1 Y (0.345000::0.345000) (0.116667::0.116667))"
    assert lines[b1[0] + 1] == "    (COND A1 == 1'b1 && A2 == 1'b0"
    assert [lines[index].split("(IOPATH")[1] for index in b1[1:]] == \
        [" B1 Y (0.345000::0.345000) (0.116667::0.116667)))", " B1 Y (0.295000::0.295000) (0.111667::0.111667)))",
         " B1 Y (0.245000::0.245000) (0.106667::0.106667)))"]
    assert sorted(lines) == sorted(A21OI_SDF.read_text().splitlines())
    assert order_conditioned(path) == 0


def test_entries_in_order_are_left_alone(tmp_path):
    path = tmp_path / "forms.sdf"
    path.write_text((SDF / "forms.sdf").read_text())
    assert order_conditioned(path) == 0
    assert path.read_text() == (SDF / "forms.sdf").read_text()


def test_cond_entries_split_by_another_pair(tmp_path):
    path = tmp_path / "split.sdf"
    path.write_text('(DELAYFILE (CELL (CELLTYPE "c") (INSTANCE u1) (DELAY (ABSOLUTE\n'
                    '  (COND A1 == 1\'b0 (IOPATH B1 Y (1) (2)))\n  (IOPATH A1 Y (3) (4))\n'
                    '  (COND A1 == 1\'b1 (IOPATH B1 Y (5) (6)))\n  (IOPATH B1 Y (7) (8))\n))))\n')
    assert order_conditioned(path) == 1
    assert [line.strip()[:20] for line in path.read_text().splitlines()[1:5]] == \
        ["(IOPATH B1 Y (7) (8)", "(COND A1 == 1'b0 (IO", "(IOPATH A1 Y (3) (4)", "(COND A1 == 1'b1 (IO"]


@pytest.mark.parametrize("name, message", [("cut_off", "the file is cut off"), ("nokit", "not found")])
def test_ordering_a_garbled_sdf_fails(tmp_path, name, message):
    path = tmp_path / f"{name}.sdf"
    if (SDF / f"{name}.sdf").is_file():
        path.write_text((SDF / f"{name}.sdf").read_text())
    with pytest.raises(SdfError, match=message):
        order_conditioned(path)


# -- Conditions ----------------------------------------------------------------

@pytest.mark.parametrize("text, levels", [
    ("A1 == 1'b0 && A2 == 1'b1", {("A1", 0), ("A2", 1)}),
    ("!A1&!A2", {("A1", 0), ("A2", 0)}),
    ("~A1 && A2 === 1'B1", {("A1", 0), ("A2", 1)}),
    ("B", {("B", 1)}),
])
def test_sdf_conditions(text, levels):
    assert sdf_levels(text) == frozenset(levels)


@pytest.mark.parametrize("text, levels", [
    ("!A1&A2", {("A1", 0), ("A2", 1)}),
    ("!A1*!A2", {("A1", 0), ("A2", 0)}),
    ("A1' & A2", {("A1", 0), ("A2", 1)}),
])
def test_liberty_and_sta_conditions(text, levels):
    assert when_levels(text) == frozenset(levels)


@pytest.mark.parametrize("reader, text, message", [
    (sdf_levels, "A1 == 1'b0 || A2 == 1'b0", "not a product of pin levels"),
    (sdf_levels, "A1 == 1'b0 && A1 == 1'b1", "holds pin A1 at both levels"),
    (sdf_levels, "", "not a product of pin levels"),
    (when_levels, "(A1&A2)", "not a product of pin levels"),
    (when_levels, "A1+A2", "not a product of pin levels"),
    (when_levels, "!!A1", "not a product of pin levels"),
    (when_levels, "A1&!A1", "holds pin A1 at both levels"),
])
def test_other_conditions_fail(reader, text, message):
    with pytest.raises(SdfError, match=message):
        reader(text)


# -- report_edges and report_dcalc ---------------------------------------------

EDGES_TEXT = """B1 -> Y combinational
  Condition: !A1*!A2
  ^ -> v 0.106667000:0.107000000
  v -> ^ 0.245000000:0.246000000
B1 -> Y combinational
  ^ -> v 0.116667000:0.116667000
  v -> ^ 0.345000000:0.345000000
"""


def test_report_edges_read():
    found = edge_delays(EDGES_TEXT.splitlines(), "B1", "Y", "log")
    assert [item.cond for item in found] == ["!A1*!A2", None]
    assert found[0].rise == pytest.approx((245.0 * PS, 246.0 * PS)) and found[0].fall[1] == pytest.approx(107.0 * PS)
    assert found[1].fall == pytest.approx((116.667 * PS,) * 2)


@pytest.mark.parametrize("old, new, message", [
    ("  v -> ^ 0.245000000:0.246000000\n", "", "shows output edges \\['fall'\\], not both"),
    ("  ^ -> v 0.116667000:0.116667000", "  Disabled by constant", "has an unread line 'Disabled by constant'"),
    ("0.345000000:0.345000000", "0.345000000", "has an unread line"),
    ("B1 -> Y combinational\n  ^", "A1 -> Y combinational\n  ^", "shows 'A1 -> Y combinational', not a"),
    ("  v -> ^ 0.245000000", "  ^ -> v 0.245000000", "shows two fall arcs in one set"),
    (EDGES_TEXT, "", "shows no arc set of B1->Y"),
])
def test_garbled_report_edges_fails(old, new, message):
    assert old in EDGES_TEXT
    with pytest.raises(SdfError, match=message):
        edge_delays(EDGES_TEXT.replace(old, new, 1).splitlines(), "B1", "Y", "log")


DCALC_TEXT = """B1 ^ -> Y v
------- input_net_transition = {slew}
|       total_output_net_capacitance = 0.010000
Delay = 0.112442
B1 v -> Y ^
------- input_net_transition = 0.200000
|       total_output_net_capacitance = 0.010000
Delay = 0.313666
"""


def test_arc_sets_of_one_pair_share_the_lookup_point():
    text = (DCALC_TEXT.format(slew="0.200000") * 2).splitlines()
    found = dcalc_lookups(text, "min", "B1", "Y", "log")
    assert (found["fall"].slew, found["fall"].load, found["fall"].delay) == (0.2, 0.01, 0.112442)
    with pytest.raises(SdfError, match=r"fall looks its arc sets up at two points, 0.2, 0.01 and 0.3, 0.01"):
        dcalc_lookups((DCALC_TEXT.format(slew="0.200000") + DCALC_TEXT.format(slew="0.300000")).splitlines(),
                      "min", "B1", "Y", "log")


# -- Conditioned states after read-back ----------------------------------------

def test_liberty_states_with_hand_values():
    arcs = liberty_arcs(A21OI_LIBERTY, "sky130_fd_sc_hd__a21oi_1", "B1", "Y")
    assert set(arcs) == {None, FAST, frozenset({("A1", 0), ("A2", 1)}), frozenset({("A1", 1), ("A2", 0)})}
    for edge in ("rise", "fall"):
        assert arcs[FAST].table_value(edge, 0.2, 0.01) == pytest.approx(HAND_FAST[edge], abs=1e-6 * PS)
        assert arcs[None].table_value(edge, 0.2, 0.01) == pytest.approx(HAND_SLOW[edge], abs=1e-6 * PS)
    assert arcs[FAST].when == "!A1&!A2" and arcs[None].when is None


@pytest.mark.parametrize("old, new, message", [
    ('when         : "!A1&A2";', 'when         : "A2&!A1";', "has two timing groups when !A1&A2"),
    ('when         : "!A1&A2";', 'when         : "!A1|A2";', "not a product of pin levels"),
])
def test_garbled_liberty_states_fail(tmp_path, old, new, message):
    text = A21OI_LIBERTY.read_text().replace('when         : "!A1&!A2";', 'when         : "!A1&A2";', 1)
    assert text.count(old) == 2
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises((LibertyError, SdfError), match=message):
        liberty_arcs(path, "sky130_fd_sc_hd__a21oi_1", "B1", "Y")


def test_pin_pair_without_groups_fails():
    with pytest.raises(LibertyError, match="has no timing group Y->Y"):
        liberty_arcs(A21OI_LIBERTY, "sky130_fd_sc_hd__a21oi_1", "Y", "Y")


def test_states_read_back_in_the_order_sta_writes_fail(tmp_path):
    back = read_back(A21OI_LIBERTY, A21OI_DESIGN, A21OI_TOP, A21OI_SDF, tmp_path, [B1_Y])
    assert (back.annotated, back.not_annotated) == (10, 0)
    assert all(item.rise == pytest.approx((HAND_SLOW["rise"],) * 2, abs=1e-3 * PS) for item in back.edges[B1_Y])
    with pytest.raises(SdfError, match=r"on read-back 8 of 16 delays of conditioned pin pairs are not their own "
                                       r"entry's, by 100\.000 ps at worst: u_a21oi B1->Y !A1\*!A2 \w+ rise read back "
                                       r"345\.000 ps, own entry 245\.000 ps; .*; and 5 more"):
        compare_states(read_sdf(A21OI_SDF), back.edges)


def test_states_read_back_after_ordering_hold(tmp_path):
    path = tmp_path / "ordered.sdf"
    path.write_text(A21OI_SDF.read_text())
    order_conditioned(path)
    back = read_back(A21OI_LIBERTY, A21OI_DESIGN, A21OI_TOP, path, tmp_path, [B1_Y])
    states = compare_states(read_sdf(path), back.edges)
    assert len(states) == 16 and max(item.error for item in states) < 1e-3 * PS
    fast = [item for item in states if item.state == "!A1*!A2"]
    assert sorted((item.side, item.edge, round(item.annotated / PS, 3)) for item in fast) == \
        [("max", "fall", 106.667), ("max", "rise", 245.0), ("min", "fall", 106.667), ("min", "rise", 245.0)]


def edges_of(shift_fast=0.0, shift_default=0.0):
    """Arc sets as sta would read the ordered case SDF back, with shifts in seconds."""
    sdf = read_sdf(A21OI_SDF)
    found = []
    for entry in sdf.entries(*B1_Y):
        shift = shift_default if entry.cond is None else shift_fast if "A1 == 1'b0 && A2 == 1'b0" in entry.cond else 0
        cond = None if entry.cond is None else "*".join(("!" if level == 0 else "") + pin
                                                        for pin, level in sorted(sdf_levels(entry.cond)))
        found.append(EdgeDelays(cond, (entry.rise[0] + shift, entry.rise[2] + shift), (entry.fall[0], entry.fall[2])))
    return sdf, {B1_Y: tuple(found)}


def test_read_back_bound_just_past_and_within():
    sdf, edges = edges_of(shift_fast=0.00099 * PS, shift_default=-0.00099 * PS)
    assert len(compare_states(sdf, edges)) == 16
    for shift in ({"shift_fast": 0.00101 * PS}, {"shift_default": -0.00101 * PS}):
        sdf, edges = edges_of(**shift)
        with pytest.raises(SdfError, match=r"2 of 16 delays .* by 0\.001 ps at worst"):
            compare_states(sdf, edges)


def test_worst_read_back_miss_named_first_in_both_orders():
    for fast, default, first in ((2 * PS, 1 * PS, r"!A1\*!A2"), (1 * PS, 2 * PS, "default")):
        sdf, edges = edges_of(shift_fast=fast, shift_default=default)
        with pytest.raises(SdfError, match=rf"by 2\.000 ps at worst: u_a21oi B1->Y {first} min rise"):
            compare_states(sdf, edges)


def test_state_without_an_entry_of_its_own_fails(tmp_path):
    text = A21OI_SDF.read_text()
    cut = "    (COND A1 == 1'b0 && A2 == 1'b0\n     (IOPATH B1 Y (0.245000::0.245000) (0.106667::0.106667)))\n"
    assert cut in text
    path = tmp_path / "cut.sdf"
    path.write_text(text.replace(cut, ""))
    _, edges = edges_of()
    with pytest.raises(SdfError, match=r"has no COND entry of the state !A1\*!A2, so its arc set reads another"):
        compare_states(read_sdf(path), edges)
    default = "    (IOPATH B1 Y (0.345000::0.345000) (0.116667::0.116667))\n"
    path.write_text(text.replace(default, ""))
    with pytest.raises(SdfError, match="has no entry without COND for its default arc set"):
        compare_states(read_sdf(path), edges)


def test_default_sets_of_a_pair_written_twice_without_cond_are_not_compared(tmp_path):
    # as the two senses of a non-unate arc are written: neither entry is the default sets' own
    default = "    (IOPATH B1 Y (0.345000::0.345000) (0.116667::0.116667))\n"
    other = "    (IOPATH B1 Y (0.100000::0.100000) (0.200000::0.200000))\n"
    path = tmp_path / "twice.sdf"
    path.write_text(A21OI_SDF.read_text().replace(default, default + other))
    _, edges = edges_of()
    states = compare_states(read_sdf(path), edges)
    assert len(states) == 12 and "default" not in {item.state for item in states}
    assert read_sdf(path).repeated() == {B1_Y: 2}
    _, edges = edges_of(shift_fast=0.00101 * PS)
    with pytest.raises(SdfError, match="2 of 12 delays"):
        compare_states(read_sdf(path), edges)


def test_check_holds_every_conditioned_pair_of_a_design(tmp_path, monkeypatch):
    arguments = (A21OI_LIBERTY, CASES / "verilog" / "sdf_a21oi_inv.v", "sdf_a21oi_inv", tmp_path / "a.sdf", tmp_path,
                 0.2, 0.01)
    result = check_sdf(*arguments)
    assert sorted((item.instance, item.state) for item in result.states[::4]) == \
        [("u_a21oi", "!A1*!A2"), ("u_a21oi", "!A1*A2"), ("u_a21oi", "A1*!A2"), ("u_a21oi", "default")]
    assert max(item.error for item in result.states) < 1e-3 * PS
    # y carries 0.01 pF and the inverter's 0.0024 pF: v = 0.0074 / 0.015, 0.22 + 0.075 * v = 0.257 ns
    fast = next(item for item in result.states if item.state == "!A1*!A2" and item.edge == "rise")
    assert fast.annotated == pytest.approx(257.0 * PS, abs=1e-3 * PS)

    # the SDF as sta writes it, not reordered
    monkeypatch.setattr("wearout.sdf.order_conditioned", lambda path: 0)
    with pytest.raises(SdfError, match=r"8 of 16 delays of conditioned pin pairs are not their own entry's, by "
                                       r"100\.000 ps at worst"):
        check_sdf(*arguments)
