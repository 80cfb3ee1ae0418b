# -----------------------------------------------------------------------------
# test_kit_median.py
# Kit median report from hand-written signoff output
# -----------------------------------------------------------------------------
import hashlib
import json
import shutil
from pathlib import Path

import pytest

from wearout.report import ReportError, kit_median_report, library_run, read_reference, read_signoff, spread, split_by

CASES = Path(__file__).parent / "cases" / "kit_median"
INV = "sky130_fd_sc_hd__inv_1"
A21OI = "sky130_fd_sc_hd__a21oi_1"
STEPS = (("Netlists", "`wearout job inv_1 a21oi_1`"),)

# Errors in percent, worked out by hand from reference.csv:
#   inv_1    10, 5, 2            median 5, worst 10
#   a21oi_1  20, 4c, 8, 3c       median (4 + 8) / 2 = 6, worst 20; defaults 20, 8, median 14
#   pooled   2 3 4 5 8 10 20     median 5; defaults 2 5 8 10 20, median 8


def reordered(tmp_path, order):
    lines = (CASES / "reference.csv").read_text().splitlines()
    path = tmp_path / "reference.csv"
    path.write_text("\n".join([lines[0]] + [lines[1:][index] for index in order]) + "\n")
    return path


def signed(**changes):
    base = {"corner": "tt_025C_1v80", "median": 5.0, "figure": "kit_median_error_tt_025C_1v80_extracted_pct", "bound": 10.0, "entries": 7,
            "status": "pass", "verdict": "PARTIAL", "version": "test", "notes": [], "inputs": {}}
    return base | changes


def signoff_folder(tmp_path, change=None):
    report = json.loads((CASES / "report.json").read_text())
    if change:
        change(report)
    (tmp_path / "report.json").write_text(json.dumps(report))
    return tmp_path


# -- Medians -------------------------------------------------------------------

def test_medians_odd_and_even():
    entries, constraints = read_reference(CASES / "reference.csv")
    cells = split_by(entries, lambda entry: entry.cell)
    assert constraints == 0
    assert (cells[INV].entries, cells[INV].median, cells[INV].worst) == (3, pytest.approx(5), pytest.approx(10))
    assert (cells[A21OI].entries, cells[A21OI].median, cells[A21OI].worst) == (4, pytest.approx(6), pytest.approx(20))
    assert spread(entries).median == pytest.approx(5)


def test_default_groups_only():
    entries, _ = read_reference(CASES / "reference.csv")
    defaults = [entry for entry in entries if not entry.conditioned]
    assert spread(defaults).entries == 5
    assert spread(defaults).median == pytest.approx(8)
    assert split_by(defaults, lambda entry: entry.cell)[A21OI].median == pytest.approx(14)


@pytest.mark.parametrize("order", [[6, 5, 4, 3, 2, 1, 0], [3, 0, 4, 1, 5, 2, 6]], ids=["reversed", "interleaved"])
def test_split_does_not_hang_on_row_order(tmp_path, order):
    given = split_by(read_reference(CASES / "reference.csv")[0], lambda entry: entry.cell)
    moved = split_by(read_reference(reordered(tmp_path, order))[0], lambda entry: entry.cell)
    assert list(moved) == list(given) == [A21OI, INV]
    assert moved == given


@pytest.mark.parametrize("order", [[6, 5, 4, 3, 2, 1, 0], [3, 0, 4, 1, 5, 2, 6]], ids=["reversed", "interleaved"])
def test_report_does_not_hang_on_row_order(tmp_path, order):
    texts = [kit_median_report(*read_reference(path), signed(), "lib", STEPS, "run")
             for path in (CASES / "reference.csv", reordered(tmp_path, order))]
    assert texts[0] == texts[1]


def test_constraint_rows_left_out_and_counted(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text((CASES / "reference.csv").read_text()
                    + f"{INV},A-Y,setup_rising,rise_constraint,0 0,50,10\n")
    entries, constraints = read_reference(path)
    assert (len(entries), constraints) == (7, 1)


# -- Refusals ------------------------------------------------------------------

def test_missing_csv_fails(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        read_reference(tmp_path / "reference.tt_025C_1v80.csv")


def test_garbled_number_fails():
    with pytest.raises(ReportError, match=r"line 3 own_ps: '9S' is not a number"):
        read_reference(CASES / "garbled.csv")


def test_short_row_fails():
    with pytest.raises(ReportError, match="line 3: 6 fields where the header has 7"):
        read_reference(CASES / "short_row.csv")


def test_missing_column_fails():
    with pytest.raises(ReportError, match="the header lacks kit_ps"):
        read_reference(CASES / "no_kit_column.csv")


def test_unknown_table_fails(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text((CASES / "reference.csv").read_text() + f"{INV},A-Y,combinational,cell_rose,0 0,1,1\n")
    with pytest.raises(ReportError, match="cell_rose"):
        read_reference(path)


# -- Signoff report ------------------------------------------------------------

def test_signoff_report_read():
    found = read_signoff(CASES, "tt_025C_1v80")
    assert (found["median"], found["bound"], found["entries"], found["status"]) == (5.0, 10.0, 7, "pass")


def test_missing_signoff_report_fails(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        read_signoff(tmp_path, "tt_025C_1v80")


@pytest.mark.parametrize("change, message", [
    (lambda report: report["checks"]["reference"].update(status="error"), "ended 'error'"),
    (lambda report: report["figures"].clear(), "no figure"),
    (lambda report: report["checks"]["reference"]["items"].pop(), "no decided item"),
    (lambda report: report["checks"]["reference"]["items"][1].update(text="5 %"), "without its bound"),
], ids=["error", "no_figure", "no_item", "unread_text"])
def test_undecided_signoff_report_fails(tmp_path, change, message):
    with pytest.raises(ReportError, match=message):
        read_signoff(signoff_folder(tmp_path, change), "tt_025C_1v80")


def test_library_must_be_the_file_signoff_read(tmp_path):
    path = tmp_path / "study.lib"
    path.write_text("/* Generated by wearout library (wearout/writer.py) from the tt_025C_1v80 netlists, "
                    "run `wearout library inv_1` at commit abc1234, 2026-01-01 00:00 UTC */\nlibrary (x) { }\n")
    digest = {str(path): hashlib.sha256(path.read_bytes()).hexdigest()}
    assert library_run(path, digest) == ("`wearout library inv_1` at commit abc1234, 2026-01-01 00:00 UTC, "
                                         "from the tt_025C_1v80 netlists")
    shutil.copy(path, tmp_path / "copy.lib")
    path.write_text(path.read_text() + "\n")
    with pytest.raises(ReportError, match="has changed"):
        library_run(path, digest)
    with pytest.raises(ReportError, match="did not read"):
        library_run(tmp_path / "copy.lib", digest)


# -- Report --------------------------------------------------------------------

def test_report_within_bound():
    entries, constraints = read_reference(CASES / "reference.csv")
    text = kit_median_report(entries, constraints, signed(), "`wearout library inv_1`", STEPS, "`wearout kit-median`")
    assert text.startswith("<!-- Generated by wearout kit-median (wearout/report.py), run `wearout kit-median`")
    assert "| default groups only | 5 | 8.00 | 20.00 |" in text
    assert f"| {A21OI} | 4 | 57.1 | 6.00 | 20.00 | 2 | 14.00 |" in text
    assert f"| {A21OI} | A1-Y | cell_rise | 0 0 | 120 | 100 | 20.00 |\n| {INV} | A-Y | cell_rise |" in text
    assert "The slowest-state rule holds" in text
    assert "No cell's own median is over 10%." in text


def test_report_over_bound_lists_the_cells_that_miss():
    entries, constraints = read_reference(CASES / "reference.csv")
    text = kit_median_report(entries, constraints, signed(bound=4.5, status="fail"), "lib", STEPS, "run")
    assert "The slowest-state rule does not hold" in text
    assert f"over 4.5% are {A21OI} (6.00%), {INV} (5.00%)." in text


def test_report_within_bound_still_lists_a_cell_over_it():
    entries, constraints = read_reference(CASES / "reference.csv")
    text = kit_median_report(entries, constraints, signed(bound=5.5), "lib", STEPS, "run")
    assert "The slowest-state rule holds" in text
    assert f"over 5.5% are {A21OI} (6.00%)." in text


@pytest.mark.parametrize("changes, message", [
    ({"entries": 8}, "signoff counted 8"),
    ({"median": 5.5}, "signoff 5.5000%"),
], ids=["count", "median"])
def test_report_disagreeing_with_signoff_fails(changes, message):
    entries, constraints = read_reference(CASES / "reference.csv")
    with pytest.raises(ReportError, match=message):
        kit_median_report(entries, constraints, signed(**changes), "lib", STEPS, "run")
