# -----------------------------------------------------------------------------
# test_netlist.py
# Cell netlist reader and stage finder
# -----------------------------------------------------------------------------
from pathlib import Path
from string import Template

import pytest

from wearout import kit
from wearout.netlist import NetlistError, read_cell, stages
from wearout.pool import Pool
from wearout.spice import Deck

TESTS = Path(__file__).resolve().parent
EXTRACTED = TESTS / "fixtures" / "extracted"
CASES = TESTS / "cases" / "netlists"
DECKS = TESTS / "cases" / "decks"

# capacitances of scale_suffixes.spice as ngspice 45 prints them (F)
SCALED = {
    "Cw0":  4.768e-17,
    "Cw1":  1.3208e-7,
    "Cw2":  5.334e-11,
    "Cw3":  4.571e-17,
    "Cw4":  4.76e-17,
    "Cw5":  2.4421e-16,
    "Cw6":  1.319e-17,
    "Cw7":  3.401e-17,
    "Cw8":  9.986e-17,
    "Cw9":  3.3898e-16,
    "Cw10": 2.0582e-16,
    "Cw11": 9.61e-17,
    "Cw12": 6.649e-17,
    "Cw13": 1.774e-17,
    "Cw14": 1.2759e-16,
    "Cw15": 5e-17,
    "Cw16": 3e-17,
}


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
    ("unit_letters", None, r"unit_letters\.spice:5: cannot read Cw0 capacitance value '47\.68fF'"),
    ("multiplied", None, r"multiplied\.spice:3: transistor X0 has nf=2, but only 1 is supported"),
])
def test_bad_netlists(case, name, message):
    with pytest.raises(NetlistError, match=message):
        read_cell(CASES / f"{case}.spice", name)


def test_size_with_unit_suffix(tmp_path):
    text = fixture("inv_1").read_text().replace("w=0.65 l=0.15", "w=0.65u l=0.15")
    (tmp_path / "inv.spice").write_text(text)
    with pytest.raises(NetlistError, match=r"inv\.spice:3: X0 w is '0\.65u', expected a plain number"):
        read_cell(tmp_path / "inv.spice")


def edited_case(tmp_path, case, old, new):
    text = (CASES / f"{case}.spice").read_text()
    assert old in text
    path = tmp_path / f"{case}.spice"
    path.write_text(text.replace(old, new, 1))
    return path


# -- Numbers -------------------------------------------------------------------

def test_scale_suffixes():
    cell = read_cell(CASES / "scale_suffixes.spice")
    farads = {name: value for name, _, _, value in cell.capacitors}
    assert farads == pytest.approx(SCALED, rel=1e-12)


def test_scale_suffixes_match_ngspice(tmp_path):
    netlist = CASES / "scale_suffixes.spice"
    cell = read_cell(netlist)
    names = [name.lower() for name, *_ in cell.capacitors]
    prints = "\n".join(f"let {name} = @c.xcell.{name}[capacitance]\nprint {name}" for name in names)
    text = Template((DECKS / "cell_capacitances.sp").read_text()).substitute(
        header=kit.header(kit.FRESH, aged_devices=None), netlist=netlist, cell=cell.name, prints=prints)
    result = Pool(tmp_path, cache=False).run_one(Deck("cell_capacitances", text, tuple(names)))
    for name, _, _, value in cell.capacitors:
        assert value == pytest.approx(result.measures[name.lower()], rel=1e-9), name


@pytest.mark.parametrize("word", ["47.68fF", "4.7e-17q", "47.68x", "0.0052milF", "1e-22megohm", "47.68a2",
                                  "47.68e", "47.68 a"])
def test_letters_past_the_scale_refused(tmp_path, word):
    path = edited_case(tmp_path, "unit_letters", "47.68fF", word)
    with pytest.raises(NetlistError, match=r"unit_letters\.spice:5: cannot read "):
        read_cell(path)


# -- Inline comments -----------------------------------------------------------

@pytest.mark.parametrize("mark", ["$ ", "$", "\t$", ";", "//"])
def test_inline_comments(tmp_path, mark):
    text = (CASES / "commented_inv.spice").read_text().replace(" $ as drawn", f" {mark}as drawn w=9")
    (tmp_path / "commented_inv.spice").write_text(text)
    cell = read_cell(tmp_path / "commented_inv.spice")
    plain = read_cell(fixture("inv_1"))
    assert cell.ports == plain.ports
    for name in ("X0", "X1"):
        device, drawn = cell.device(name), plain.device(name)
        assert (device.drain, device.gate, device.source, device.bulk) == (drawn.drain, drawn.gate, drawn.source,
                                                                          drawn.bulk)
        assert (device.model, device.w, device.l, device.params) == (drawn.model, drawn.w, drawn.l, drawn.params)
    assert cell.capacitors == [("Cw0", "A", "VGND", 4.768e-17), ("Cw1", "A", "Y", 4.76e-17)]


# -- Device multipliers --------------------------------------------------------

@pytest.mark.parametrize("word", ["nf=1", "m=1.0", "MULT=1", "Nf=1e0"])
def test_multiplier_of_one_read(tmp_path, word):
    device = read_cell(edited_case(tmp_path, "multiplied", "nf=2", word)).device("X0")
    assert (device.w, device.l) == (0.65, 0.15)


@pytest.mark.parametrize("word, message", [
    ("m=2", r"transistor X0 has m=2, but only 1"),
    ("M=0.5", r"transistor X0 has m=0\.5, but only 1"),
    ("mult=2", r"transistor X0 has mult=2, but only 1"),
    ("nf=1.000001", r"transistor X0 has nf=1\.000001, but only 1"),
    ("m=1m", r"transistor X0 has m=1m, but only 1"),
    ("nf={2}", r"cannot read X0 nf value '\{2\}'"),
    ("nf=1 NF=1", r"parameter NF of X0 is given twice"),
])
def test_multiplier_refused(tmp_path, word, message):
    with pytest.raises(NetlistError, match=rf"multiplied\.spice:3: {message}"):
        read_cell(edited_case(tmp_path, "multiplied", "nf=2", word))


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
