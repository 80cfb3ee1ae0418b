# -----------------------------------------------------------------------------
# test_lvf_cost.py
# LVF cost tables remade from the committed records
# -----------------------------------------------------------------------------
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ROOT / "tools" / "lvf_cost"
RECORDS = TOOLS / "records"
REPORT = ROOT / "reports" / "lvf_cost.md"
NAMES = ("coarse", "middle", "rows", "sens")


def run(script, *arguments):
    return subprocess.run([sys.executable, str(TOOLS / script), *map(str, arguments)], capture_output=True,
                          text=True, timeout=120)


def tables(lines):
    found, table = [], []
    for line in lines + [""]:
        if line.startswith("|"):
            table.append(line)
        elif table:
            found.append(table)
            table = []
    return found


@pytest.fixture(scope="module")
def analysed(tmp_path_factory):
    out = tmp_path_factory.mktemp("lvf_cost")
    done = run("analyse.py", "--out", out)
    assert done.returncode == 0, done.stderr
    return done.stdout, out


@pytest.fixture
def records(tmp_path):
    folder = tmp_path / "records"
    folder.mkdir()
    for name in NAMES:
        shutil.copy(RECORDS / f"{name}.json", folder)
    return folder


def edit(folder, name, change):
    path = folder / f"{name}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def refused(folder, message):
    done = run("analyse.py", "--records", folder, "--out", folder)
    assert done.returncode == 1
    assert message in done.stderr
    assert "Traceback" not in done.stderr
    assert done.stdout == ""
    assert not (folder / "figures.json").exists()


# -- Committed records ---------------------------------------------------------

def test_report_figures(analysed):
    lines = analysed[0].splitlines()
    assert "all cells, weighted by transients: 6 by 6 424 ms, 3 by 3 369 ms" in lines
    assert "| Monte Carlo, 6 by 6 | 619 200 | 75.4 | 9.9 |" in lines
    assert "| Whole run, midpoints of the middle-row pick | 1 014 682 | 121.4 | 16.0 |" in lines


def test_tables_as_in_report(analysed):
    printed = tables(analysed[0].splitlines())
    report = tables(REPORT.read_text().splitlines())
    assert len(printed) == 5

    # the table of how each part is reckoned is text, and the only one not printed
    assert [table for table in report if table not in printed] == [
        table for table in report if table[0].startswith("| Part | Cases and points")]


def test_figures_remade(analysed):
    assert (analysed[1] / "figures.json").read_bytes() == (RECORDS / "figures.json").read_bytes()


def test_deck_order(analysed, records, tmp_path):
    # the costliest and cheapest rows, starts and step counts are picked whatever order the decks ran in
    for name in NAMES:
        edit(records, name, lambda data: data.update(decks=data["decks"][::-1]))
    edit(records, "sens", lambda data: data.update(states=data["states"][::-1]))
    done = run("analyse.py", "--records", records, "--out", tmp_path)
    assert done.returncode == 0, done.stderr
    assert tables(done.stdout.splitlines()) == tables(analysed[0].splitlines())


# -- Missing and garbled records -----------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_missing_record(records, name):
    (records / f"{name}.json").unlink()
    refused(records, f"{name}.json: record missing")


def test_truncated_record(records):
    text = (records / "middle.json").read_text()
    (records / "middle.json").write_text(text[:len(text) // 2])
    refused(records, "middle.json: not a JSON record")


def test_deck_without_cpu(records):
    edit(records, "rows", lambda data: data["decks"][7].pop("cpu_seconds"))
    refused(records, "rows.json: deck 7 has no cpu_seconds")


def test_deck_with_text_cpu(records):
    edit(records, "coarse", lambda data: data["decks"][0].update(cpu_seconds="12.5"))
    refused(records, "coarse.json: deck 0: cpu_seconds is '12.5'")


def test_one_sample_deck_lost(records):
    edit(records, "rows", lambda data: data.update(decks=[deck for deck in data["decks"][:-1]]))
    refused(records, "has no mc1 deck")


def test_state_lost_from_sensitivity(records):
    edit(records, "sens", lambda data: data.update(states=data["states"][1:]))
    refused(records, "sens.json: inv_1 state 0 missing")


def test_records_swapped(records):
    shutil.copy(records / "coarse.json", records / "rows.json")
    refused(records, "rows.json: mode is 'coarse', not 'rows'")


def test_tables_without_figures(tmp_path):
    done = run("tables.py", tmp_path / "figures.json")
    assert done.returncode == 1
    assert "figures.json: figures missing" in done.stderr
    assert "Traceback" not in done.stderr
