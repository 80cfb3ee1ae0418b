# -----------------------------------------------------------------------------
# test_liberty.py
# Shipped cells, Liberty headers and written libraries
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from wearout import kit
from wearout.kit import KitError
from wearout.liberty import (LibertyError, Pin, cell_group, cell_pins, read_cell, read_header, read_library,
                             shipped_liberty)

LIBERTY = Path(__file__).resolve().parent / "cases" / "liberty"
HEADER_20_80 = LIBERTY / "header_20_80.lib"
HEADER_10_90 = LIBERTY / "header_10_90.lib"

FULL_ADDER = {
    "A":    Pin("A",    "input",  None),
    "B":    Pin("B",    "input",  None),
    "CIN":  Pin("CIN",  "input",  None),
    "COUT": Pin("COUT", "output", "(A&B) | (A&CIN) | (B&CIN)"),
    "SUM":  Pin("SUM",  "output", "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"),
}
INVERTER = {
    "A": Pin("A", "input",  None),
    "Y": Pin("Y", "output", "(!A)"),
}


def area(group):
    return float(re.search(r"^\s*area\s*:\s*([\d.]+)\s*;", group, re.M).group(1))


# -- Pins ---------------------------------------------------------------------

def test_full_adder_pins():
    assert cell_pins("sky130_fd_sc_hd__fa_1") == FULL_ADDER


def test_inverter_pins():
    assert cell_pins("sky130_fd_sc_hd__inv_1") == INVERTER


def test_unknown_cell_raises():
    with pytest.raises(LibertyError, match="nokit_inv_1 not found"):
        cell_pins("nokit_inv_1")


def test_empty_pdk_root_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not found"):
        cell_pins("sky130_fd_sc_hd__inv_1")


# -- Cell groups --------------------------------------------------------------

def test_prefix_name_finds_own_group():
    short = cell_group("sky130_fd_sc_hd__inv_1")
    long = cell_group("sky130_fd_sc_hd__inv_12")
    assert short.startswith('cell ("sky130_fd_sc_hd__inv_1")')
    assert long.startswith('cell ("sky130_fd_sc_hd__inv_12")')
    assert "inv_12" not in short
    assert (area(short), area(long)) == (3.7536, 16.2656)
    assert short.endswith("}") and long.endswith("}")

    with pytest.raises(LibertyError):
        cell_group("sky130_fd_sc_hd__inv")


def test_prefix_name_ahead_of_own_group(tmp_path, monkeypatch):
    short = cell_group("sky130_fd_sc_hd__inv_1")
    long = cell_group("sky130_fd_sc_hd__inv_12")

    # inv_1 comes first in the shipped file and is moved behind inv_12 here
    library = tmp_path / kit.KIT / "libs.ref" / kit.LIBRARY / "lib" / f"{kit.LIBRARY}__tt_025C_1v80.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (reordered) {\n" + long + "\n" + short + "\n}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cell_group("sky130_fd_sc_hd__inv_1") == short
    assert cell_pins("sky130_fd_sc_hd__inv_1") == INVERTER


# -- Headers ------------------------------------------------------------------

def edited(tmp_path, name, old, new, source=HEADER_20_80):
    """A copy of a case file with one change, under its own path for the read cache."""
    text = source.read_text()
    assert old in text
    path = tmp_path / f"{name}.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_header_20_80():
    header = read_header(HEADER_20_80)
    assert header.name == "wearout_test_header_20_80"
    assert header.thresholds == {
        "input_threshold_pct_rise":      50.0, "input_threshold_pct_fall":      50.0,
        "output_threshold_pct_rise":     50.0, "output_threshold_pct_fall":     50.0,
        "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    }
    assert header.slew_derate == 1.0
    assert header.units == {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
                            "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1nW"}
    assert header.capacitive_load_unit == (1.0, "pf")
    assert (header.time_scale, header.capacitance_scale) == (1e-9, 1e-12)
    assert header.operating == {"voltage": 1.8, "process": 1.0, "temperature": 25.0}
    assert header.voltage_maps == (("VPWR", 1.8), ("VGND", 0.0))
    assert header.templates["del_1_2_3"].indices == ((1.0, 2.0), (1.0, 2.0, 3.0))
    assert header.driver_waveform == ("waveform_2_3", (0.06, 0.6), (0.0, 0.5, 1.0),
                                      ((0.0, 0.05, 0.1), (0.0, 0.5, 1.0)), "ramp")

    # 0.6 ns between 20 % and 80 % is 60 % of the swing
    for edge in ("rise", "fall"):
        assert header.swing_time(0.6, edge) == pytest.approx(1.0, rel=1e-12)


def test_header_10_90_derated():
    header = read_header(HEADER_10_90)
    assert header.slew_derate == 0.5
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 10.0
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 90.0

    # derated to 0.4 ns over 80 % of the swing
    for edge in ("rise", "fall"):
        assert header.swing_time(0.8, edge) == pytest.approx(0.5, rel=1e-12)


def test_picosecond_femtofarad_units(tmp_path):
    path = edited(tmp_path, "ps_ff", 'time_unit                     : "1ns"', 'time_unit : "1ps"')
    path.write_text(path.read_text().replace('(1.0, "pf")', '(1.0, "ff")'))
    header = read_header(path)
    assert (header.time_scale, header.capacitance_scale) == (1e-12, 1e-15)


@pytest.mark.parametrize("name, old, new, message", [
    ("no_threshold", "    output_threshold_pct_fall     : 50.0;\n", "",
     "has no output_threshold_pct_fall"),
    ("slew_order", "slew_upper_threshold_pct_fall : 80.0", "slew_upper_threshold_pct_fall : 15.0",
     "slew thresholds of the fall edge, 20.0 and 15.0, are out of order"),
    ("zero_derate", "slew_derate_from_library      : 1.0", "slew_derate_from_library : 0.0",
     "slew_derate_from_library 0.0 is not positive"),
    ("volt_time", 'time_unit                     : "1ns"', 'time_unit : "1V"',
     "unit 1V is not a plain unit of s"),
    ("bent_ramp", '"0.0, 0.05, 0.1"', '"0.0, 0.04, 0.1"',
     "driver waveform at slew 0.06 reaches 0.5 at 0.04"),
    ("two_conditions", '    voltage_map ("VPWR", 1.8);',
     '    operating_conditions ("slow") {\n        voltage : 1.6;\n        process : 1.0;\n'
     '        temperature : 100.0;\n    }\n    voltage_map ("VPWR", 1.8);',
     "holds 2 operating_conditions groups, expected one"),
])
def test_bad_header_raises(tmp_path, name, old, new, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        read_header(edited(tmp_path, name, old, new))


def test_ramp_must_fit_both_edges(tmp_path):
    path = edited(tmp_path, "fall_10_90", "slew_lower_threshold_pct_fall : 20.0",
                  "slew_lower_threshold_pct_fall : 10.0")
    path.write_text(path.read_text().replace("slew_upper_threshold_pct_fall : 80.0",
                                             "slew_upper_threshold_pct_fall : 90.0"))

    # the one waveform is a ramp over 20/80, but the decks would ramp the fall edge over 10/90
    with pytest.raises(LibertyError, match="over the fall slew thresholds"):
        read_header(path)


# -- Shipped cells ---------------------------------------------------------------

def test_a21oi_timing_groups():
    cell = read_cell("sky130_fd_sc_hd__a21oi_1")
    assert cell.inputs == ("A1", "A2", "B1")
    assert cell.outputs == ("Y",)
    assert [(group.pin, group.related_pin, group.timing_sense, group.timing_type, group.when)
            for group in cell.timing] == [
        ("Y", "A1", "negative_unate", "combinational", None),
        ("Y", "A2", "negative_unate", "combinational", None),
        ("Y", "B1", "negative_unate", "combinational", None),
    ]
    for group in cell.timing:
        assert set(group.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
        assert {(len(table.index_1), len(table.index_2)) for table in group.tables.values()} == {(7, 7)}
    assert [name for name, _ in cell.pg_pins] == ["VGND", "VNB", "VPB", "VPWR"]


# -- Written libraries -----------------------------------------------------------

LVF = LIBERTY / "lvf_nand2.lib"
NAND2 = "sky130_fd_sc_hd__nand2_1"
INV_1 = "sky130_fd_sc_hd__inv_1"
NLDM_SLEWS, NLDM_LOADS = (0.01, 1.5), (0.0005, 0.01, 0.18)
OCV_SLEWS, OCV_LOADS   = (0.01, 0.2, 1.5), (0.0005, 0.18)
TEMPLATE_SLEWS, TEMPLATE_LOADS = (1.0, 2.0), (1.0, 2.0, 3.0)

# every table of lvf_nand2.lib by (related pin, when, kind): index_1, index_2, values, sigma_type
LVF_TABLES = {
    ("A", None, "cell_rise"):       (NLDM_SLEWS, NLDM_LOADS, [[0.111, 0.112, 0.113], [0.121, 0.122, 0.123]], None),
    ("A", None, "cell_fall"):       (NLDM_SLEWS, NLDM_LOADS, [[0.211, 0.212, 0.213], [-0.221, 0.222, 0.223]], None),
    ("A", None, "rise_transition"): (NLDM_SLEWS, NLDM_LOADS, [[0.311, 0.312, 0.313], [0.321, 0.322, 0.323]], None),
    ("A", None, "fall_transition"): (NLDM_SLEWS, NLDM_LOADS, [[0.411, 0.412, 0.413], [0.421, 0.422, 0.423]], None),
    ("A", None, "ocv_sigma_cell_rise"):
        (OCV_SLEWS, OCV_LOADS, [[0.511, 0.512], [0.521, 0.522], [0.531, 0.532]], "early_and_late"),
    ("A", None, "ocv_sigma_cell_fall"):
        (OCV_SLEWS, OCV_LOADS, [[0.611, 0.612], [0.621, 0.622], [0.631, 0.632]], "early_and_late"),
    ("A", None, "ocv_sigma_rise_transition"):
        (OCV_SLEWS, OCV_LOADS, [[0.711, 0.712], [0.721, 0.722], [0.731, 0.732]], "early_and_late"),
    ("A", None, "ocv_sigma_fall_transition"):
        (OCV_SLEWS, OCV_LOADS, [[0.811, 0.812], [0.821, 0.822], [0.831, 0.832]], "early_and_late"),
    ("A", "B", "cell_rise"):        (NLDM_SLEWS, NLDM_LOADS, [[0.911, 0.912, 0.913], [0.921, 0.922, 0.923]], None),
    ("A", "B", "cell_fall"):
        (TEMPLATE_SLEWS, TEMPLATE_LOADS, [[1.011, 1.012, 1.013], [1.021, 1.022, 1.023]], None),
    ("A", "B", "ocv_sigma_cell_rise"):
        (OCV_SLEWS, OCV_LOADS, [[1.111, 1.112], [1.121, 1.122], [1.131, 1.132]], "late"),
    ("B", None, "cell_rise"):       (NLDM_SLEWS, NLDM_LOADS, [[1.211, 1.212, 1.213], [1.221, 1.222, 1.223]], None),
}


def table_contents(library, cell=NAND2):
    return {(group.related_pin, group.when, kind): (table.index_1, table.index_2, table.values.tolist(),
                                                    table.sigma_type)
            for group in library.cell(cell).groups for kind, table in group.tables.items()}


def test_written_library_read_back_exactly():
    library = read_library(LVF)
    assert library.path == LVF
    assert library.name == "wearout_test_lvf"
    assert library.comment == ("Hand-written test library for the written-Liberty reader: every value in it is "
                               "made up.")
    assert (library.time_scale, library.capacitance_scale) == (1e-9, 1e-12)
    assert library.thresholds == {
        "input_threshold_pct_rise":      50.0, "input_threshold_pct_fall":      50.0,
        "output_threshold_pct_rise":     50.0, "output_threshold_pct_fall":     50.0,
        "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    }
    assert list(library.cells) == [INV_1, NAND2]
    assert [(group.pin, group.related_pin, group.timing_sense, group.timing_type, group.when, group.sdf_cond)
            for group in library.cell(NAND2).groups] == [
        ("Y", "A", "negative_unate", "combinational", None, None),
        ("Y", "A", "negative_unate", "combinational", "B", "B == 1'b1"),
        ("Y", "B", "negative_unate", "combinational", None, None),
    ]
    assert table_contents(library) == LVF_TABLES
    assert all(table.kind == kind and table.values.shape == (len(table.index_1), len(table.index_2))
               for group in library.cell(NAND2).groups for kind, table in group.tables.items())

    # every entry differs, so that a swapped row, column or table shows
    entries = [value for _, _, rows, _ in LVF_TABLES.values() for row in rows for value in row]
    assert len(set(entries)) == len(entries)


def test_one_cell_cut_out_reads_the_same():
    whole, cut = read_library(LVF), read_library(LVF, cells=[NAND2])
    assert list(cut.cells) == [NAND2]
    assert table_contents(cut) == table_contents(whole)
    assert (cut.name, cut.comment, cut.time_scale, cut.thresholds) == (whole.name, whole.comment, whole.time_scale,
                                                                       whole.thresholds)
    with pytest.raises(LibertyError, match=f"cell {INV_1} not found among the cells read from .*lvf_nand2.lib"):
        cut.cell(INV_1)


def test_group_by_pins_and_when():
    cell = read_library(LVF).cell(NAND2)
    assert cell.group("Y", "A").when is None
    assert cell.group("Y", "A", when="B").sdf_cond == "B == 1'b1"
    assert set(cell.group("Y", "B").tables) == {"cell_rise"}
    with pytest.raises(LibertyError, match=r"lvf_nand2.lib: cell .*nand2_1 B->Y has 0 when A timing groups"):
        cell.group("Y", "B", when="A")
    with pytest.raises(LibertyError, match="A->Z has 0 default timing groups"):
        cell.group("Z", "A")


def test_table_entry_at_grid_points():
    group = read_library(LVF).cell(NAND2).group("Y", "A")
    assert group.tables["cell_fall"].at(1.5, 0.0005) == -0.221
    assert group.tables["cell_rise"].at(0.01, 0.18) == 0.113
    assert group.tables["ocv_sigma_cell_rise"].at(0.2, 0.18) == 0.522
    assert group.tables["ocv_sigma_fall_transition"].at(1.5, 0.0005) == 0.831

    # index points match within 1e-5 of their value
    assert group.tables["cell_rise"].at(1.5 * (1 + 0.9e-5), 0.01 * (1 - 0.9e-5)) == 0.122


@pytest.mark.parametrize("kind, slew, load, message", [
    ("cell_rise", 0.2, 0.01, r"A->Y cell_rise index_1 holds 0.2 0 times, expected once"),
    ("cell_rise", 1.5, 0.1, r"A->Y cell_rise index_2 holds 0.1 0 times, expected once"),
    ("ocv_sigma_cell_rise", 1.0, 0.0005, r"A->Y ocv_sigma_cell_rise index_1 holds 1 0 times"),
    ("ocv_sigma_cell_rise", 0.2, 0.01, r"A->Y ocv_sigma_cell_rise index_2 holds 0.01 0 times"),
    ("cell_rise", 1.5 * (1 + 1.1e-5), 0.01, r"index_1 holds 1.50002 0 times"),
    ("cell_rise", 1.5, 0.01 * (1 - 1.1e-5), r"index_2 holds 0.00999989 0 times"),
])
def test_table_entry_off_the_grid_raises(kind, slew, load, message):
    table = read_library(LVF).cell(NAND2).group("Y", "A").tables[kind]
    with pytest.raises(LibertyError, match=message):
        table.at(slew, load)


def test_aged_arc_and_sdf_cases_read():
    arc = read_library(LIBERTY / "aged_arc_inv_1.lib", cells=[INV_1]).cell(INV_1).group("Y", "A")
    assert arc.tables["cell_fall"].at(1.5, 0.0005) == -0.0168
    assert arc.tables["cell_rise"].at(1.5, 0.0005) == 0.3199
    sdf = read_library(LIBERTY / "sdf_inv.lib")
    assert (sdf.time_scale, sdf.capacitance_scale) == (1e-12, 1e-15)
    assert sdf.cell(INV_1).group("Y", "A").tables["cell_fall"].values.tolist() == [
        [12.0, 24.0, 66.0], [20.0, 33.0, 78.0], [45.0, 60.0, 105.0]]


def test_comment_naming_a_cell_is_no_cell(tmp_path):
    path = edited(tmp_path, "commented", "    cell (\"sky130_fd_sc_hd__nand2_1\") {",
                  "    /* cell (\"sky130_fd_sc_hd__nand2_1\") { } was cut here */\n"
                  "    cell (\"sky130_fd_sc_hd__nand2_1\") {", source=LVF)
    assert table_contents(read_library(path, cells=[NAND2])) == LVF_TABLES


def test_file_without_opening_comment(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text(LVF.read_text().split("\n", 1)[1])
    assert read_library(path).comment == ""


def test_shipped_cell_read_with_values():
    library = read_library(shipped_liberty(), cells=["sky130_fd_sc_hd__a21oi_1"])
    groups = library.cell("sky130_fd_sc_hd__a21oi_1").groups
    shipped = read_cell("sky130_fd_sc_hd__a21oi_1").timing
    assert [(group.related_pin, group.when) for group in groups] == [(group.related_pin, group.when)
                                                                      for group in shipped]
    for group, other in zip(groups, shipped):
        assert set(group.tables) == set(other.tables)
        for kind, table in group.tables.items():
            assert (table.index_1, table.index_2) == (other.tables[kind].index_1, other.tables[kind].index_2)
            assert table.values.shape == (7, 7)


# one edit of lvf_nand2.lib each
FIRST_ROW   = '                    values ("0.111, 0.112, 0.113", \\\n'
OCV_SIGMA   = '                    sigma_type : "early_and_late";\n                    index_1 ("0.01, 0.2, 1.5");'
FALL_INDEX  = '                cell_fall ("del_1_2_3") {\n                    index_1 ("0.01, 1.5");'


@pytest.mark.parametrize("name, old, new, message", [
    ("garbled_row", '"0.121, 0.122, 0.123"', '"0.121, O.122, 0.123"',
     "A->Y cell_rise values: 0.121, O.122, 0.123 is not a list of numbers"),
    ("infinite", '"0.121, 0.122, 0.123"', '"0.121, inf, 0.123"',
     "A->Y cell_rise values: 0.121, inf, 0.123 holds a value that is not finite"),
    ("short_row", '"0.121, 0.122, 0.123"', '"0.121, 0.122"',
     "A->Y cell_rise: values are not 2 by 3"),
    ("extra_row", FIRST_ROW, FIRST_ROW + '                            "0.131, 0.132, 0.133", \\\n',
     "A->Y cell_rise: values are not 2 by 3"),
    ("ocv_transposed", '"0.0005, 0.18");\n                    values ("0.511',
     '"0.0005, 0.01, 0.18");\n                    values ("0.511', "A->Y ocv_sigma_cell_rise: values are not 3 by 3"),
    ("no_sigma_type", OCV_SIGMA, '                    index_1 ("0.01, 0.2, 1.5");',
     "A->Y ocv_sigma_cell_rise: no sigma_type"),
    ("bad_sigma_type", 'sigma_type : "late";', 'sigma_type : "nominal";',
     "A->Y ocv_sigma_cell_rise: sigma_type nominal is none of early, late, early_and_late"),
    ("two_tables", FALL_INDEX, FALL_INDEX.replace("cell_fall", "cell_rise"), "A->Y: 2 cell_rise tables, expected one"),
    ("no_template_index", '        index_1 ("1.0, 2.0");\n', "", "A->Y cell_fall: no index_1 in the table or its template"),
    ("no_template", 'cell_fall ("del_1_2_3") {\n                    values', 'cell_fall ("del_2_3") {\n'
     '                    values', "A->Y cell_fall: template 'del_2_3' not found"),
    ("index_order", '"0.01, 0.2, 1.5"', '"0.01, 1.5, 0.2"', "ocv_sigma_cell_rise: index_1 (0.01, 1.5, 0.2) is not "
     "increasing"),
    ("template_axes", 'variable_2 : "total_output_net_capacitance";\n        index_1 ("1.0, 2.0");',
     'variable_2 : "related_out_total_output_net_capacitance";\n        index_1 ("1.0, 2.0");',
     "template del_1_2_3 has variables"),
    ("no_related_pin", '                related_pin : "B";\n', "", "nand2_1 pin Y: a timing group has no related_pin"),
    ("no_timing_sense", 'related_pin : "B";\n                timing_sense : "negative_unate";', 'related_pin : "B";',
     "B->Y: no timing_sense"),
    ("no_threshold", "    output_threshold_pct_fall     : 50.0;\n", "", "has no output_threshold_pct_fall"),
    ("bad_threshold", "output_threshold_pct_fall     : 50.0", "output_threshold_pct_fall : x50",
     "output_threshold_pct_fall: x50 is not a list of numbers"),
    ("no_time_unit", '    time_unit                     : "1ns";\n', "", "has no time_unit"),
    ("volt_time_unit", 'time_unit                     : "1ns"', 'time_unit : "1V"',
     "time_unit: unit 1V is not a plain unit of s"),
    ("no_load_unit", '    capacitive_load_unit (1.0, "pf");\n', "", "has no capacitive_load_unit"),
    ("ohm_load_unit", 'capacitive_load_unit (1.0, "pf")', 'capacitive_load_unit (1.0, "kohm")',
     "is not a number and a farad unit"),
    ("unclosed", "    }\n}\n", "    }\n", "does not parse"),
    ("template_twice", '    lu_table_template ("del_1_3_2") {', '    lu_table_template ("del_1_2_3") {',
     "holds template del_1_2_3 twice"),
    ("sigma_type_twice", OCV_SIGMA, '                    sigma_type : "early";\n' + OCV_SIGMA,
     "A->Y ocv_sigma_cell_rise: 2 sigma_type attributes, expected one"),
    ("split_index", 'index_1 ("0.01, 0.2, 1.5")', 'index_1 ("0.01", "0.2", "1.5")',
     "A->Y ocv_sigma_cell_rise: index_1 is not one quoted list"),
])
@pytest.mark.parametrize("cells", [None, [NAND2]])
def test_bad_written_library_raises(tmp_path, name, old, new, message, cells):
    path = edited(tmp_path, name, old, new, source=LVF)
    with pytest.raises(LibertyError, match=re.escape(message)) as caught:
        read_library(path, cells=cells)
    assert str(path) in str(caught.value)


def test_written_library_missing_or_cut_short(tmp_path):
    with pytest.raises(LibertyError, match=r"Liberty .*nokit.lib not found"):
        read_library(LIBERTY / "nokit.lib")
    with pytest.raises(LibertyError, match=f"cell {INV_1} not found in .*buf_only.lib"):
        read_library(LIBERTY / "buf_only.lib", cells=[INV_1])
    with pytest.raises(LibertyError, match="garbled.lib does not parse"):
        read_library(LIBERTY / "garbled.lib")
    with pytest.raises(LibertyError, match="is not closed in"):
        read_library(LIBERTY / "garbled.lib", cells=["sky130_fd_sc_hd__nand2_1"])
    with pytest.raises(LibertyError, match="aged_arc_garbled.lib: cell sky130_fd_sc_hd__inv_1 A->Y cell_fall values: "
                                           "-0.0168, 1.97OO is not a list of numbers"):
        read_library(LIBERTY / "aged_arc_garbled.lib")


def test_cell_twice_raises(tmp_path):
    text = LVF.read_text()
    start = text.index('    cell ("sky130_fd_sc_hd__inv_1")')
    end = text.index('    cell ("sky130_fd_sc_hd__nand2_1")')
    path = tmp_path / "twice.lib"
    path.write_text(text[:end] + text[start:end] + text[end:])
    for cells in (None, [INV_1]):
        with pytest.raises(LibertyError, match=f"twice.lib holds cell {INV_1}"):
            read_library(path, cells=cells)
