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
from wearout.sdf import (IoPath, Lookup, SdfError, allowance, check_sdf, compare_iopath, liberty_arc, read_back,
                         read_sdf, write_sdf)

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "liberty" / "sdf_inv.lib"
DESIGN = CASES / "verilog" / "inv_chain.v"
SPEF = CASES / "spef" / "inv_chain.spef"
SDF = CASES / "sdf"
TOP = "inv_chain"
PS = 1e-12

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
                        r"table, 8 of 8 arcs annotated on read-back, wrote build/sdf/sdf_inv\.sdf\n",
                        capsys.readouterr().out)
    assert (tmp_path / "build" / "sdf" / "sdf_inv.sdf").stat().st_size > 0

    assert main(["sdf", str(LIBERTY), str(CASES / "liberty" / "nokit.lib")] + arguments) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("sdf_inv: u1 ") and lines[1].startswith("nokit: failed, Liberty ")
