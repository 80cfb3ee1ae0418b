# -----------------------------------------------------------------------------
# test_liberty.py
# Shipped cells and hand-written Liberty headers
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from wearout import kit
from wearout.kit import KitError
from wearout.liberty import LibertyError, Pin, cell_group, cell_pins, read_cell, read_header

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
    """A copy of a case header with one change, under its own path for the read cache."""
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
