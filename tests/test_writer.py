# -----------------------------------------------------------------------------
# test_writer.py
# Liberty text of hand-made cells, read back
# -----------------------------------------------------------------------------
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from wearout import kit
from wearout.liberty import LVF_KINDS, Cell, CellPin, LibertyError, read_header, read_library
from wearout.writer import WrittenCell, WrittenGroup, liberty_text, sdf_condition

HEADER = Path(__file__).resolve().parent / "cases" / "liberty" / "header_20_80.lib"
LIBRARY = "wearout_test_written"
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

PG_PINS = (
    ("VGND", {"pg_type": "primary_ground", "voltage_name": "VGND"}),
    ("VPWR", {"pg_type": "primary_power",  "voltage_name": "VPWR"}),
)
RAILS = {"related_power_pin": "VPWR", "related_ground_pin": "VGND"}

# Index points with seven significant digits, as many shipped grids have
SLEWS = (0.01, 0.1234567)
LOADS = (0.0005, 0.0131415, 0.1611428)


def tables(base):
    """Four 2 by 3 tables whose twenty-four entries all differ."""
    return {kind: base + 0.1 * number + np.array([[0.011, 0.023, 0.0471], [0.0152, 0.0294, 0.05832]])
            for number, kind in enumerate(KINDS)}


def inverter():
    cell = Cell("nokit_inv_1", 3.7536, {"cell_footprint": "nokit_inv"}, PG_PINS, (
        CellPin("A", "input",  None,   RAILS),
        CellPin("Y", "output", "(!A)", RAILS),
    ), ())
    group = WrittenGroup("Y", "A", "negative_unate", "combinational", None, SLEWS, LOADS, tables(0.0))
    return WrittenCell(cell, {"A": (0.0017512, 0.0016438)}, (group,))


def multiplexer():
    cell = Cell("nokit_mux2_1", 11.2608, {"cell_footprint": "nokit_mux2"}, PG_PINS, (
        CellPin("A0", "input",  None,                    RAILS),
        CellPin("A1", "input",  None,                    RAILS),
        CellPin("S",  "input",  None,                    RAILS),
        CellPin("X",  "output", "(A0&!S) | (A1&S)",      RAILS),
    ), ())
    default = WrittenGroup("X", "A0", "positive_unate", "combinational", None, SLEWS, LOADS, tables(1.0))
    conditioned = WrittenGroup("X", "A0", "positive_unate", "combinational", "A1&!S", SLEWS, LOADS, tables(2.0))
    capacitance = {"A0": (0.0021, 0.0022), "A1": (0.0023, 0.0024), "S": (0.0035, 0.0037)}
    return WrittenCell(cell, capacitance, (default, conditioned))


@pytest.fixture(scope="module")
def header():
    return read_header(HEADER)


def written(header, cells):
    return liberty_text(header, kit.FRESH, LIBRARY, cells, "written by test_writer.py")


def attribute(group, name):
    return str(group[name]).strip('"')


def numbers(text):
    return [float(value) for value in str(text).strip('"').split(",")]


# -- Read back -----------------------------------------------------------------

def test_read_back(header):
    cells = [inverter(), multiplexer()]
    library = parse_liberty(written(header, cells))
    assert str(library.args[0]).strip('"') == LIBRARY

    # header
    assert float(library["slew_derate_from_library"]) == 1.0
    assert float(library["slew_upper_threshold_pct_fall"]) == 80.0
    assert attribute(library, "time_unit") == "1ns"
    conditions = library.get_group("operating_conditions")
    assert str(conditions.args[0]).strip('"') == kit.FRESH.name
    assert float(conditions["voltage"]) == 1.8

    assert [str(group.args[0]).strip('"') for group in library.get_groups("cell")] == ["nokit_inv_1", "nokit_mux2_1"]
    for source in cells:
        cell = library.get_group("cell", source.cell.name)
        assert float(cell["area"]) == source.cell.area
        assert attribute(cell, "cell_footprint") == source.cell.attributes["cell_footprint"]

        # power pins
        pg_pins = {str(pg.args[0]).strip('"'): {key: attribute(pg, key) for key in ("pg_type", "voltage_name")}
                   for pg in cell.get_groups("pg_pin")}
        assert pg_pins == dict(PG_PINS)

        # signal pins
        for pin in source.cell.pins:
            group = cell.get_group("pin", pin.name)
            assert attribute(group, "direction") == pin.direction
            assert attribute(group, "related_power_pin") == "VPWR"
            if pin.direction == "input":
                rise, fall = source.capacitance[pin.name]
                assert float(group["rise_capacitance"]) == rise
                assert float(group["fall_capacitance"]) == fall
                assert float(group["capacitance"]) == pytest.approx((rise + fall) / 2, rel=1e-9)
                assert group.get("function") is None
            else:
                assert attribute(group, "function") == pin.function
                assert float(group["max_capacitance"]) == LOADS[-1]

        # timing groups, in the written order
        timing = [(pin, group) for pin in source.cell.outputs
                  for group in cell.get_group("pin", pin).get_groups("timing")]
        assert len(timing) == len(source.groups)
        for (pin, group), expected in zip(timing, source.groups):
            assert pin == expected.pin
            assert attribute(group, "related_pin") == expected.related_pin
            assert attribute(group, "timing_sense") == expected.timing_sense
            assert attribute(group, "timing_type") == expected.timing_type
            assert (attribute(group, "when") if group.get("when") is not None else None) == expected.when
            for kind in KINDS:
                table = group.get_group(kind)
                assert str(table.args[0]).strip('"') == "del_1_2_3"
                assert tuple(numbers(table["index_1"][0])) == SLEWS
                assert tuple(numbers(table["index_2"][0])) == LOADS
                values = np.array([numbers(row) for row in table["values"]])
                np.testing.assert_allclose(values, expected.tables[kind], rtol=1e-9, atol=0)


def test_conditioned_group_kept_apart(header):
    library = parse_liberty(written(header, [multiplexer()]))
    groups = library.get_group("cell", "nokit_mux2_1").get_group("pin", "X").get_groups("timing")
    whens = [attribute(group, "when") if group.get("when") is not None else None for group in groups]
    assert whens == [None, "A1&!S"]
    first = [numbers(row) for row in groups[0].get_group("cell_rise")["values"]]
    second = [numbers(row) for row in groups[1].get_group("cell_rise")["values"]]
    assert first[0][0] == pytest.approx(1.011, rel=1e-12)
    assert second[0][0] == pytest.approx(2.011, rel=1e-12)


def test_header_round_trip(header, tmp_path):
    path = tmp_path / "round_trip.lib"
    path.write_text(written(header, [inverter()]))
    again = read_header(path)
    assert again.name == LIBRARY
    for name in ("units", "capacitive_load_unit", "thresholds", "slew_derate", "operating", "voltage_maps",
                 "driver_waveform", "time_scale", "capacitance_scale"):
        assert getattr(again, name) == getattr(header, name), name
    assert again.templates["del_1_2_3"].indices == ((1.0, 2.0), (1.0, 2.0, 3.0))


def test_shipped_header_round_trip(tmp_path):
    # the shipped waveform has seven-digit slews, which must still read as a straight ramp
    shipped = read_header()
    path = tmp_path / "shipped_round_trip.lib"
    path.write_text(written(shipped, [inverter()]))
    again = read_header(path)
    assert again.driver_waveform == shipped.driver_waveform
    assert again.thresholds == shipped.thresholds


# -- Refusals ------------------------------------------------------------------

def with_table(cell, kind, values):
    group = cell.groups[0]
    return replace(cell, groups=(replace(group, tables={**group.tables, kind: values}),) + cell.groups[1:])


def test_wrong_shape_raises(header):
    square = np.array([[0.1, 0.2], [0.3, 0.4]])
    with pytest.raises(LibertyError, match=re.escape("cell_fall of A->Y is (2, 2), not 2 by 3")):
        written(header, [with_table(inverter(), "cell_fall", square)])


def test_not_a_number_raises(header):
    values = tables(0.0)["rise_transition"].copy()
    values[1, 2] = np.nan
    with pytest.raises(LibertyError, match="rise_transition of A->Y holds a value that is not finite"):
        written(header, [with_table(inverter(), "rise_transition", values)])


def test_input_without_capacitance_raises(header):
    cell = multiplexer()
    cell = replace(cell, capacitance={pin: value for pin, value in cell.capacitance.items() if pin != "S"})
    with pytest.raises(LibertyError, match="cell nokit_mux2_1 input S has no measured capacitance"):
        written(header, [cell])


def test_not_finite_capacitance_raises(header):
    cell = replace(inverter(), capacitance={"A": (0.0017512, np.inf)})
    with pytest.raises(LibertyError, match="cell nokit_inv_1 input A: capacitance 0.0017512, inf is not finite"):
        written(header, [cell])


def test_no_cells_raises(header):
    with pytest.raises(LibertyError, match=f"library {LIBRARY} has no cells"):
        written(header, [])


# -- LVF tables ----------------------------------------------------------------

LVF_LOADS = (LOADS[0], LOADS[2])


# Sigma of the four kinds on the 2 by 2 LVF grid in ns, all sixteen entries apart
SIGMA = {
    "cell_rise":       [[0.00111, 0.00123], [0.00137, 0.00141]],
    "cell_fall":       [[0.00211, 0.00223], [0.00237, 0.00241]],
    "rise_transition": [[0.00311, 0.00323], [0.00337, 0.00341]],
    "fall_transition": [[0.00411, 0.00423], [0.00437, 0.00441]],
}


def sigma_tables():
    return {kind: (SLEWS, LVF_LOADS, np.array(values)) for kind, values in SIGMA.items()}


def with_sigma(cell, sigma):
    group = cell.groups[0]
    return replace(cell, groups=(replace(group, sigma=sigma),) + cell.groups[1:])


def test_sigma_tables_written_and_read_back(header, tmp_path):
    cell = with_sigma(inverter(), sigma_tables())
    text = written(header, [cell])
    assert 'lu_table_template ("del_1_2_2")' in text and 'lu_table_template ("del_1_2_3")' in text

    # the four sigma tables follow the NLDM ones, each with its sigma_type
    openings = [line.strip().split(" (")[0] for line in text.splitlines()
                if '("del_1_' in line and "lu_table_template" not in line]
    assert openings == list(KINDS) + list(LVF_KINDS)
    lines = text.splitlines()
    for kind in LVF_KINDS:
        start = next(index for index, line in enumerate(lines) if line.strip().startswith(f"{kind} ("))
        assert lines[start].strip() == f'{kind} ("del_1_2_2") {{'
        assert lines[start + 1].strip() == 'sigma_type : "early_and_late";'

    path = tmp_path / "lvf.lib"
    path.write_text(text)
    group = read_library(path).cell("nokit_inv_1").group("Y", "A")
    for kind, lvf_kind in zip(KINDS, LVF_KINDS):
        table = group.tables[lvf_kind]
        assert table.sigma_type == "early_and_late"
        assert (table.index_1, table.index_2) == (SLEWS, LVF_LOADS)
        np.testing.assert_array_equal(table.values, np.array(SIGMA[kind]))
        assert group.tables[kind].sigma_type is None
        assert (group.tables[kind].index_1, group.tables[kind].index_2) == (SLEWS, LOADS)
    assert group.tables["ocv_sigma_cell_fall"].at(0.1234567, 0.1611428) == pytest.approx(0.00241, rel=1e-12)


def test_group_without_sigma_writes_none(header):
    text = written(header, [inverter(), with_sigma(multiplexer(), {})])
    assert "ocv_sigma" not in text and "sigma_type" not in text
    assert "del_1_2_2" not in text


def test_some_kinds_only(header, tmp_path):
    sigma = {kind: value for kind, value in sigma_tables().items() if kind != "fall_transition"}
    path = tmp_path / "three.lib"
    path.write_text(written(header, [with_sigma(inverter(), sigma)]))
    tables = read_library(path).cell("nokit_inv_1").group("Y", "A").tables
    assert sorted(kind for kind in tables if kind.startswith("ocv_")) == sorted(LVF_KINDS[:3])


def sigma_with(kind, values):
    return {**sigma_tables(), kind: (SLEWS, LVF_LOADS, values)}


@pytest.mark.parametrize("sigma, message", [
    (sigma_with("cell_fall", np.array([[0.001, 0.002], [-1e-9, 0.003]])),
     "ocv_sigma_cell_fall of A->Y holds a negative sigma"),
    (sigma_with("rise_transition", np.full((2, 3), 0.001)),
     "ocv_sigma_rise_transition of A->Y is (2, 3), not 2 by 2"),
    (sigma_with("cell_rise", np.array([[0.001, np.nan], [0.002, 0.003]])),
     "ocv_sigma_cell_rise of A->Y holds a value that is not finite"),
    (sigma_with("fall_transition", np.array([[0.001, np.inf], [0.002, 0.003]])),
     "ocv_sigma_fall_transition of A->Y holds a value that is not finite"),
    ({**sigma_tables(), "ocv_sigma_cell_rise": sigma_tables()["cell_rise"]},
     "A->Y: no LVF table kind for ['ocv_sigma_cell_rise']"),
])
def test_bad_sigma_refused(header, sigma, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        written(header, [with_sigma(inverter(), sigma)])


def test_zero_sigma_written(header, tmp_path):
    path = tmp_path / "zero.lib"
    path.write_text(written(header, [with_sigma(inverter(), sigma_with("cell_rise", np.zeros((2, 2))))]))
    table = read_library(path).cell("nokit_inv_1").group("Y", "A").tables["ocv_sigma_cell_rise"]
    np.testing.assert_array_equal(table.values, np.zeros((2, 2)))


# -- OpenSTA -------------------------------------------------------------------

@pytest.mark.parametrize("sigma", [False, True], ids=["nldm", "lvf"])
def test_sta_reads_clean(header, tmp_path, sigma):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta (OpenSTA) is not on PATH, so the written Liberty cannot be checked")
    path = tmp_path / f"{LIBRARY}.lib"
    first = with_sigma(inverter(), sigma_tables()) if sigma else inverter()
    path.write_text(written(header, [first, multiplexer()]))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"puts \"cells [llength [get_lib_cells {LIBRARY}/*]]\"\n")

    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
    complaints = [line for line in run.stdout.splitlines() if re.match(r"\s*(Warning|Error)", line)]
    assert run.returncode == 0, run.stdout
    assert complaints == []
    assert "cells 2" in run.stdout.splitlines()


# -- SDF conditions --------------------------------------------------------------

def test_sdf_condition_of_each_level():
    assert sdf_condition("!A1&A2") == "A1 == 1'b0 && A2 == 1'b1"
    assert sdf_condition("A1 & !S") == "A1 == 1'b1 && S == 1'b0"


@pytest.mark.parametrize("when", ["A|B", "!(A&B)", "!!A", "A&", ""])
def test_sdf_condition_refuses_other_forms(when):
    with pytest.raises(LibertyError, match="not a conjunction of pin levels"):
        sdf_condition(when)


def test_conditioned_group_carries_its_sdf_cond(header):
    library = parse_liberty(written(header, [multiplexer()]))
    groups = library.get_groups("cell")[0].get_groups("pin")[3].get_groups("timing")
    assert [str(group.get("sdf_cond")).strip('"') if group.get("sdf_cond") else None for group in groups] == \
        [None, "A1 == 1'b1 && S == 1'b0"]
