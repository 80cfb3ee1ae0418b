# -----------------------------------------------------------------------------
# kit.py
# Process kit paths, device types and corners
# -----------------------------------------------------------------------------
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"

# -- Device types --------------------------------------------------------------

KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8_hvt": "pfet",
}
AGED_DEVICES = {
    "sky130_fd_pr__nfet_01v8": "wo_nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt": "wo_pfet_01v8_hvt",
}
DEVICE_TYPES = {**KIT_DEVICES, **{aged: KIT_DEVICES[kit] for kit, aged in AGED_DEVICES.items()}}

RAILS = ("VPWR", "VGND")
WELLS = {"VPB": "VPWR", "VNB": "VGND"}


class KitError(RuntimeError):
    pass


def internal_device(model):
    """Name of the BSIM4 instance inside a kit or wo_ device subcircuit."""
    kit_model = next((kit for kit, aged in AGED_DEVICES.items() if aged == model), model)
    if kit_model not in KIT_DEVICES:
        raise KitError(f"device model {model} has no known inner instance")
    return "m" + kit_model


def device_type(model):
    try:
        return DEVICE_TYPES[model]
    except KeyError:
        raise KitError(f"device model {model} is not one of {', '.join(DEVICE_TYPES)}") from None


# -- Paths ---------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under {root}")
    return path


def combined_lib():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def models_fet():
    return pdk_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"


def cell_name(short):
    return short if short.startswith(LIBRARY + "__") else f"{LIBRARY}__{short}"


def schematic_netlist():
    return pdk_root() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"


def kit_cells():
    """Names of the library's cells, from the .subckt lines of the kit's own netlist."""
    path = schematic_netlist()
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise KitError(f"{path} not found, so the kit's cells are unknown") from None
    names = {fields[1] for fields in (line.split() for line in text.splitlines())
             if len(fields) > 1 and fields[0].lower() == ".subckt"}
    if not names:
        raise KitError(f"{path} holds no .subckt line, so the kit's cells are unknown")
    return names


def kit_cell_names(shorts):
    """Full names of the given cells, each of which must be a cell of the kit."""
    names = [cell_name(short) for short in shorts]
    known = kit_cells()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise KitError(f"the kit {KIT} has no cell {', '.join(unknown)} (no .subckt in {schematic_netlist()})")
    return names


# -- Corners -------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lifetime_years: float


SECONDS_PER_YEAR = 365.25 * 86400
PROFILE_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_-]*")
AGED_NAME = re.compile(r"(?P<base>[A-Za-z0-9]+_[0-9]+C_[0-9]+v[0-9]+)_(?P<years>[0-9]+(?:p[0-9]+)?)y"
                       r"(?:_(?P<profile>" + PROFILE_NAME.pattern + r"))?")


def lifetime_label(years):
    """Lifetime as a corner writes it: 10 years is 10y, 2.5 years 2p5y."""
    if not (years > 0 and years < 1000):
        raise KitError(f"lifetime {years!r} years cannot name a corner")
    text = f"{years:.6g}"
    if "e" in text:
        raise KitError(f"lifetime {years!r} years cannot name a corner")
    return text.replace(".", "p") + "y"


def aged_corner(lifetime_s, profile_name=None, base=None):
    """The aged corner of a lifetime, named by its base corner, its lifetime and, where given, its profile."""
    base = FRESH if base is None else base
    years = round(lifetime_s / SECONDS_PER_YEAR, 6)
    name = f"{base.name}_{lifetime_label(years)}"
    if profile_name is not None:
        if not PROFILE_NAME.fullmatch(profile_name):
            raise KitError(f"profile name {profile_name!r} cannot name a corner; use letters, digits, - and _")
        name += f"_{profile_name}"
    return Corner(name, base.process, base.vdd, base.temp, years)


def corner(name):
    """The corner of a name: a base corner, or an aged one named as aged_corner names it."""
    if name in BASES:
        return BASES[name]
    match = AGED_NAME.fullmatch(name)
    if match is None or match["base"] not in BASES:
        raise KitError(f"corner {name} is neither a base corner ({', '.join(BASES)}) nor an aged one "
                       f"(such as {AGED.name} or {FRESH.name}_5y_mine)")
    years = float(match["years"].replace("p", "."))
    return aged_corner(years * SECONDS_PER_YEAR, match["profile"], BASES[match["base"]])


FRESH = Corner("tt_025C_1v80", "tt", 1.8, 25.0, 0.0)
BASES = {FRESH.name: FRESH}
AGED = aged_corner(10 * SECONDS_PER_YEAR)
CORNERS = {corner.name: corner for corner in (FRESH, AGED)}

AGED_DEVICE_FILE = Path("build/models/ageing_devices.spice")


def header(corner, aged_devices=AGED_DEVICE_FILE):
    """Model lines for the project's own decks at a corner."""
    lines = [f".lib {combined_lib()} {corner.process}"]
    if aged_devices is not None:
        lines.append(f".include {Path(aged_devices).resolve()}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
