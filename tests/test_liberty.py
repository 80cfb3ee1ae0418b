# -----------------------------------------------------------------------------
# test_liberty.py
# Pins and cell groups of the shipped Liberty
# -----------------------------------------------------------------------------
import re

import pytest

from wearout import kit
from wearout.kit import KitError
from wearout.liberty import LibertyError, Pin, cell_group, cell_pins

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
