# -----------------------------------------------------------------------------
# common.py
# Bench errors, signoff inputs and figure collection
# -----------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from wearout.calibrate import CalibrationError

DEFAULT_CARD = Path("models/ageing/sky130_default.toml")


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; this command runs under signoff")
    return value


def decide(groups):
    """Figures of every group that can be decided, and why the others cannot."""
    figures, notes = {}, []
    for label, compute in groups:
        try:
            values = compute()
        except (BenchError, CalibrationError) as error:
            notes.append(f"{label} left out: {error}")
            continue
        for name, value in values.items():
            if np.isfinite(value):
                figures[name] = value
            else:
                notes.append(f"{name} left out: it is {value}")
    return figures, notes


def signoff_inputs():
    netlist = Path(environment("SIGNOFF_NETLIST"))
    header = f".include {Path(environment('SIGNOFF_HEADER')).resolve()}\n"
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    return netlist, header, vdd, Path(environment("SIGNOFF_DIR"))


def signoff_corner(vdd=None):
    """The corner signoff runs the bench at, held to the supply it hands over where one is given."""
    from wearout import kit
    try:
        corner = kit.corner(environment("SIGNOFF_CORNER"))
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    if vdd is not None and not np.isclose(vdd, corner.vdd, rtol=1e-6, atol=0.0):
        raise BenchError(f"SIGNOFF_VDD {vdd:g} V differs from the {corner.vdd:g} V of corner {corner.name}")
    return corner
