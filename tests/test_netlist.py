# -----------------------------------------------------------------------------
# test_netlist.py
# Cell netlist reader and stage finder
# -----------------------------------------------------------------------------
from pathlib import Path

import pytest

from wearout.netlist import NetlistError, read_cell, stages

TESTS = Path(__file__).resolve().parent
EXTRACTED = TESTS / "fixtures" / "extracted"
CASES = TESTS / "cases" / "netlists"


def fixture(short):
    return EXTRACTED / f"sky130_fd_sc_hd__{short}.spice"


def stage_sets(cell):
    return {frozenset(stage.devices): stage for stage in stages(cell)}


def names(*numbers):
    return frozenset(f"X{number}" for number in numbers)


# -- Reader --------------------------------------------------------------------

def test_reads_inverter():
    cell = read_cell(fixture("inv_1"))
    assert cell.name == "sky130_fd_sc_hd__inv_1"
    assert cell.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [device.name for device in cell.devices] == ["X0", "X1"]
    assert len(cell.capacitors) == 15
    assert cell.capacitors[0] == ("Cw0", "A", "VGND", 4.768e-17)

    nfet = cell.device("X0")
    assert (nfet.drain, nfet.gate, nfet.source, nfet.bulk) == ("Y", "A", "VGND", "VNB")
    assert (nfet.model, nfet.type, nfet.w, nfet.l) == ("sky130_fd_pr__nfet_01v8", "nfet", 0.65, 0.15)
    assert list(nfet.params) == ["ad", "pd", "as", "ps", "w", "l"]
    assert nfet.params["ad"] == "0.169"
    assert cell.device("X1").type == "pfet"

    assert cell.nets == {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}
    assert cell.lines == fixture("inv_1").read_text().splitlines()[1:]
    with pytest.raises(NetlistError, match="X7"):
        cell.device("X7")


def test_reads_every_fixture():
    for path in sorted(EXTRACTED.glob("*.spice")):
        cell = read_cell(path)
        assert cell.name == path.stem
        assert cell.lines[0].startswith(".subckt") and cell.lines[-1].startswith(".ends")


def test_follows_quoted_absolute_include(tmp_path):
    bench = tmp_path / "cells.spice"
    bench.write_text(f'* cells for one bench\n.include "{fixture("a21oi_1")}"\n')
    cell = read_cell(bench)
    assert cell.name == "sky130_fd_sc_hd__a21oi_1"
    assert cell.source == bench
    assert len(cell.devices) == 6


def test_relative_include_and_continuation(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "two.spice").write_text((CASES / "two_cells.spice").read_text())
    bench = tmp_path / "bench.spice"
    bench.write_text("* bench\n.include cells/two.spice\n")
    cell = read_cell(bench, "second_inv")
    assert cell.device("X1").w == 1.0
    assert cell.device("X1").params == {"w": "1", "l": "0.15"}


@pytest.mark.parametrize("case, name, message", [
    ("no_transistor", None, r"no transistor in subckt capacitors_only"),
    ("garbled_line", None, r"garbled_line\.spice:4: cannot read 'Y A VPWR"),
    ("unknown_model", None, r"unknown_model\.spice:3: device model nokit_nfet"),
    ("unterminated", None, r"unterminated\.spice:2: subckt open_inv is never closed"),
    ("missing_w", None, r"missing_w\.spice:4: transistor X1 has no w"),
    ("few_nodes", None, r"few_nodes\.spice:3: transistor X0 has 3 nodes"),
    ("no_subckt", None, r"no \.subckt in .*no_subckt\.spice"),
    ("two_cells", None, r"2 subckts \(first_inv, second_inv\)"),
    ("two_cells", "third_inv", r"no subckt third_inv"),
    ("ends_mismatch", None, r"ends_mismatch\.spice:5: \.ends right_inv closes subckt left_inv"),
])
def test_bad_netlists(case, name, message):
    with pytest.raises(NetlistError, match=message):
        read_cell(CASES / f"{case}.spice", name)


def test_size_with_unit_suffix(tmp_path):
    text = fixture("inv_1").read_text().replace("w=0.65 l=0.15", "w=0.65u l=0.15")
    (tmp_path / "inv.spice").write_text(text)
    with pytest.raises(NetlistError, match=r"inv\.spice:3: X0 w is '0\.65u', expected a plain number"):
        read_cell(tmp_path / "inv.spice")


def test_missing_files(tmp_path):
    with pytest.raises(NetlistError, match="absent.spice not found"):
        read_cell(tmp_path / "absent.spice")

    bench = tmp_path / "cells.spice"
    bench.write_text('* bench\n.include "gone.spice"\n')
    with pytest.raises(NetlistError, match=r"cells\.spice:2: included file .*gone\.spice not found"):
        read_cell(bench)


# -- Stages --------------------------------------------------------------------

def test_inverter_stage():
    (stage,) = stages(read_cell(fixture("inv_1")))
    assert stage.devices == ("X0", "X1")
    assert stage.nets == ("Y",)
    assert (stage.pull_up, stage.pull_down) == (("X1",), ("X0",))


def test_full_adder_stages():
    found = stage_sets(read_cell(fixture("fa_1")))
    carry = names(0, 1, 5, 7, 9, 11, 13, 14, 21, 22)
    total = names(2, 3, 4, 6, 8, 12, 15, 16, 17, 18, 19, 20, 24, 26)
    carry_out = names(25, 27)
    sum_out = names(10, 23)
    assert set(found) == {carry, total, carry_out, sum_out}

    assert "a_76_199" in found[carry].nets
    assert set(found[carry].pull_up) == {"X5", "X7", "X14"}
    assert set(found[carry].pull_down) == {"X1", "X11", "X22"}

    assert "a_995_47" in found[total].nets
    assert set(found[total].pull_up) == {"X2", "X4", "X15", "X20"}
    assert set(found[total].pull_down) == {"X12", "X16", "X17", "X18"}

    inverters = ((carry_out, "COUT", "X25", "X27"), (sum_out, "SUM", "X23", "X10"))
    for stage, output, pull_up, pull_down in inverters:
        assert found[stage].nets == (output,)
        assert (found[stage].pull_up, found[stage].pull_down) == ((pull_up,), (pull_down,))
    assert sorted(stage.index for stage in found.values()) == [0, 1, 2, 3]


def test_clock_inverter_is_one_stage():
    (stage,) = stages(read_cell(fixture("clkinv_8")))
    assert len(stage.devices) == 20
    assert stage.pull_up == ("X1", "X4", "X5", "X6", "X8", "X10", "X11", "X13", "X14", "X16", "X17",
                             "X18")
    assert stage.pull_down == ("X0", "X2", "X3", "X7", "X9", "X12", "X15", "X19")


def test_a21oi_stage():
    (stage,) = stages(read_cell(fixture("a21oi_1")))
    assert stage.devices == ("X0", "X1", "X2", "X3", "X4", "X5")
    assert stage.nets == ("Y", "a_113_297", "a_199_47")
    assert stage.pull_up == ("X1", "X3")
    assert stage.pull_down == ("X2", "X5")
