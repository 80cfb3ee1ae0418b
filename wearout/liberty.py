# -----------------------------------------------------------------------------
# liberty.py
# Readers of the shipped and the written Liberty
# -----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from wearout import kit


class LibertyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None


def shipped_liberty(corner="tt_025C_1v80"):
    path = kit.pdk_root() / "libs.ref" / kit.LIBRARY / "lib" / f"{kit.LIBRARY}__{corner}.lib"
    if not path.is_file():
        raise LibertyError(f"shipped Liberty {path} not found")
    return path


@lru_cache(maxsize=4)
def _text(path):
    return path.read_text()


def _cell_opening(cell):
    return re.compile(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell))


def cut_cell(text, cell, where):
    """The text of one cell group of a Liberty text, so that a large library is not parsed whole."""
    match = _cell_opening(cell).search(text)
    if not match:
        raise LibertyError(f"cell {cell} not found in {where}")
    depth, position = 1, match.end()
    while depth and position < len(text):
        brace = re.compile(r"[{}]").search(text, position)
        if brace is None:
            break
        depth += 1 if brace.group() == "{" else -1
        position = brace.end()
    if depth:
        raise LibertyError(f"cell {cell} is not closed in {where}")
    return text[match.start():position]


def cell_group(cell, corner="tt_025C_1v80"):
    return cut_cell(_text(shipped_liberty(corner)), cell, f"the shipped {corner} Liberty")


def _unquote(value):
    return str(value).strip().strip('"')


def cell_pins(cell, corner="tt_025C_1v80"):
    library = parse_liberty("library (cut) {\n" + cell_group(cell, corner) + "\n}\n")
    groups = library.get_groups("cell")
    if len(groups) != 1:
        raise LibertyError(f"cell {cell}: expected one cell group, found {len(groups)}")
    pins = {}
    for group in groups[0].get_groups("pin"):
        name = _unquote(group.args[0])
        direction = group.get("direction")
        if direction is None:
            raise LibertyError(f"cell {cell}: pin {name} has no direction")
        function = group.get("function")
        pins[name] = Pin(name, _unquote(direction), _unquote(function) if function is not None else None)
    if not pins:
        raise LibertyError(f"cell {cell} has no pins")
    return pins


# -- Library header ------------------------------------------------------------

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_UNIT = re.compile(r"^\s*1\s*(f|p|n|u|m|k)?(s|v|a|w|ohm)\s*$", re.IGNORECASE)
_PREFIX = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


@dataclass(frozen=True)
class Template:
    name: str
    variables: tuple
    indices: tuple


@dataclass(frozen=True)
class Header:
    name: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate: float
    operating: dict
    voltage_maps: tuple
    templates: dict
    driver_waveform: tuple
    attributes: dict
    time_scale: float
    capacitance_scale: float

    def swing_time(self, slew, edge):
        """Full swing of the library's ramp for a table slew, in the library's time unit."""
        lower = self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = self.thresholds[f"slew_upper_threshold_pct_{edge}"]
        return slew * self.slew_derate * 100.0 / (upper - lower)


def unit_scale(text, base):
    match = _UNIT.match(str(text))
    if not match or match.group(2).lower() != base:
        raise LibertyError(f"unit {text} is not a plain unit of {base}")
    return _PREFIX[match.group(1).lower() if match.group(1) else None]


def capacitance_unit_scale(value, unit):
    match = re.fullmatch(r"(f|p|n|u)f", unit.lower())
    if not match:
        raise LibertyError(f"capacitive_load_unit {unit} is not a farad unit")
    return value * _PREFIX[match.group(1)]


def _number_list(text, what):
    try:
        return tuple(float(value) for value in _unquote(text).split(","))
    except ValueError:
        raise LibertyError(f"{what}: {_unquote(text)} is not a list of numbers") from None


def _attribute(group, name, where):
    value = group.get(name)
    if value is None:
        raise LibertyError(f"{where} has no {name}")
    return value


def _float(group, name, where):
    value = _attribute(group, name, where)
    try:
        return float(_unquote(value))
    except ValueError:
        raise LibertyError(f"{where}: {name} {value} is not a number") from None


def _driver_waveform(library, thresholds, derate):
    """The normalised driver waveform, which must be the plain ramp of the slew thresholds."""
    groups = library.get_groups("normalized_driver_waveform")
    if len(groups) != 1:
        raise LibertyError(f"header holds {len(groups)} normalized_driver_waveform groups, expected one")
    group = groups[0]
    slews = _number_list(_attribute(group, "index_1", "driver waveform")[0], "driver waveform index_1")
    levels = _number_list(_attribute(group, "index_2", "driver waveform")[0], "driver waveform index_2")
    rows = [_number_list(row, "driver waveform values") for row in _attribute(group, "values", "driver waveform")]
    if len(rows) != len(slews) or any(len(row) != len(levels) for row in rows):
        raise LibertyError("driver waveform values do not match its indices")

    # The one waveform drives both edges, so it must fit the fall thresholds as well.
    for edge in ("rise", "fall"):
        upper, lower = thresholds[f"slew_upper_threshold_pct_{edge}"], thresholds[f"slew_lower_threshold_pct_{edge}"]
        span = (upper - lower) / 100.0
        for slew, row in zip(slews, rows):
            for level, time in zip(levels, row):
                expected = level * slew * derate / span
                if abs(time - expected) > 1e-6 * max(1.0, slew):
                    raise LibertyError(f"driver waveform at slew {slew} reaches {level} at {time}, not at "
                                       f"{expected:.9g} of a straight ramp over the {edge} slew thresholds")
    name = _unquote(group.get("driver_waveform_name") or "")
    return (_unquote(group.args[0]), slews, levels, tuple(rows), name)


def read_header(path=None):
    """Units, thresholds, conditions, maps, templates and driver waveform of a Liberty file."""
    path = shipped_liberty() if path is None else path
    text = _text(path)
    cut = re.search(r"\bcell\s*\(", text)
    try:
        library = parse_liberty((text[:cut.start()] if cut else text.rsplit("}", 1)[0]) + "\n}\n")
    except Exception as error:
        raise LibertyError(f"{path}: the header does not parse: {error}") from None
    where = f"{path} header"
    thresholds = {name: _float(library, name, where) for name in THRESHOLDS}
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if not 0 <= lower < upper <= 100:
            raise LibertyError(f"{where}: slew thresholds of the {edge} edge, {lower} and {upper}, are out of order")
    derate = _float(library, "slew_derate_from_library", where)
    if not derate > 0:
        raise LibertyError(f"{where}: slew_derate_from_library {derate} is not positive")
    units = {name: _unquote(_attribute(library, name, where)) for name in UNITS}
    capacitance = _attribute(library, "capacitive_load_unit", where)
    capacitance = (float(capacitance[0]), _unquote(capacitance[1]))
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise LibertyError(f"{where} holds {len(conditions)} operating_conditions groups, expected one")
    operating = {name: _float(conditions[0], name, where) for name in ("voltage", "process", "temperature")}
    templates = {}
    for group in library.get_groups("lu_table_template"):
        variables = tuple(_unquote(group.get(f"variable_{axis}")) for axis in (1, 2, 3)
                          if group.get(f"variable_{axis}") is not None)
        indices = tuple(_number_list(group.get(f"index_{axis}")[0], f"template index_{axis}")
                        for axis in range(1, len(variables) + 1) if group.get(f"index_{axis}") is not None)
        templates[_unquote(group.args[0])] = Template(_unquote(group.args[0]), variables, indices)
    maps = tuple((_unquote(value[0]), float(value[1])) for value in library.get_attributes("voltage_map"))
    header = Header(
        name=_unquote(library.args[0]), units=units,
        capacitive_load_unit=capacitance,
        thresholds=thresholds, slew_derate=derate, operating=operating, voltage_maps=maps, templates=templates,
        driver_waveform=_driver_waveform(library, thresholds, derate),
        attributes={name: _unquote(_attribute(library, name, where))
                    for name in ("delay_model", "nom_voltage", "nom_temperature", "nom_process")},
        time_scale=unit_scale(units["time_unit"], "s"), capacitance_scale=capacitance_unit_scale(*capacitance))
    return header


# -- Cells and timing groups -----------------------------------------------------

@dataclass(frozen=True)
class Table:
    template: str
    index_1: tuple
    index_2: tuple


@dataclass(frozen=True)
class TimingGroup:
    pin: str
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str | None
    tables: dict


@dataclass(frozen=True)
class CellPin:
    name: str
    direction: str
    function: str | None
    attributes: dict


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    attributes: dict
    pg_pins: tuple
    pins: tuple
    timing: tuple

    @property
    def inputs(self):
        return tuple(pin.name for pin in self.pins if pin.direction == "input")

    @property
    def outputs(self):
        return tuple(pin.name for pin in self.pins if pin.direction == "output")

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise LibertyError(f"cell {self.name} has no pin {name}")


PIN_ATTRIBUTES = ("related_power_pin", "related_ground_pin", "power_down_function", "clock")
PG_ATTRIBUTES = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")


def _strings(group, names):
    return {name: _unquote(group.get(name)) for name in names if group.get(name) is not None}


def _timing_group(cell, pin, group):
    where = f"cell {cell} pin {pin}"
    related = group.get("related_pin")
    if related is None:
        raise LibertyError(f"{where}: a timing group has no related_pin")
    tables = {}
    for kind in TABLE_KINDS:
        found = group.get_groups(kind)
        if len(found) != 1:
            raise LibertyError(f"{where} related pin {_unquote(related)}: {len(found)} {kind} tables, expected one")
        table = found[0]
        tables[kind] = Table(_unquote(table.args[0]),
                             _number_list(_attribute(table, "index_1", where)[0], f"{where} {kind} index_1"),
                             _number_list(_attribute(table, "index_2", where)[0], f"{where} {kind} index_2"))
    when = group.get("when")
    return TimingGroup(pin, _unquote(related), _unquote(_attribute(group, "timing_sense", where)),
                       _unquote(group.get("timing_type") or "combinational"),
                       _unquote(when) if when is not None else None, tables)


def read_cell(cell, corner="tt_025C_1v80"):
    """Area, pins, pg_pins and timing groups of one shipped cell; its table values are not read."""
    try:
        library = parse_liberty("library (cut) {\n" + cell_group(cell, corner) + "\n}\n")
    except LibertyError:
        raise
    except Exception as error:
        raise LibertyError(f"cell {cell} does not parse: {error}") from None
    group = library.get_groups("cell")[0]
    pins, timing = [], []
    for pin in group.get_groups("pin"):
        name = _unquote(pin.args[0])
        function = pin.get("function")
        pins.append(CellPin(name, _unquote(_attribute(pin, "direction", f"cell {cell} pin {name}")),
                            _unquote(function) if function is not None else None, _strings(pin, PIN_ATTRIBUTES)))
        timing += [_timing_group(cell, name, timing_group) for timing_group in pin.get_groups("timing")]
    pg_pins = tuple((_unquote(pg.args[0]), _strings(pg, PG_ATTRIBUTES)) for pg in group.get_groups("pg_pin"))
    if not pins or not pg_pins:
        raise LibertyError(f"cell {cell} has no pins or no pg_pins")
    return Cell(cell, _float(group, "area", f"cell {cell}"),
                _strings(group, ("cell_footprint", "driver_waveform_rise", "driver_waveform_fall")),
                pg_pins, tuple(pins), tuple(timing))


# -- Written libraries -----------------------------------------------------------

LVF_KINDS = ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition")
SIGMA_TYPES = ("early", "late", "early_and_late")
TABLE_AXES = ("input_net_transition", "total_output_net_capacitance")
INDEX_TOLERANCE = 1e-5
_COMMENT = re.compile(r"/\*.*?\*/", re.S)
_OPENING_COMMENT = re.compile(r"\s*/\*(.*?)\*/", re.S)
_ANY_CELL = re.compile(r"\bcell\s*\(")


@dataclass(frozen=True)
class LibraryTable:
    kind: str
    index_1: tuple              # input_net_transition, library units
    index_2: tuple              # total_output_net_capacitance, library units
    values: np.ndarray          # library time unit, read-only
    sigma_type: str | None      # None for an NLDM table
    where: str = field(default="", compare=False, repr=False)

    def at(self, slew, load):
        """Entry at an exact grid point, each index matched once within INDEX_TOLERANCE."""
        row = _grid_position(self.index_1, slew, f"{self.where} index_1")
        column = _grid_position(self.index_2, load, f"{self.where} index_2")
        return float(self.values[row, column])


@dataclass(frozen=True)
class LibraryGroup:
    pin: str
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str | None
    sdf_cond: str | None
    tables: dict                # kind -> LibraryTable, the kinds present


@dataclass(frozen=True)
class LibraryCell:
    name: str
    groups: tuple               # in file order
    where: str = field(default="", compare=False, repr=False)

    def group(self, pin, related_pin, when=None):
        """The one group of an output, related pin and when; None is the default group."""
        found = [group for group in self.groups
                 if (group.pin, group.related_pin, group.when) == (pin, related_pin, when)]
        if len(found) != 1:
            label = "default" if when is None else f"when {when}"
            raise LibertyError(f"{self.where}: cell {self.name} {related_pin}->{pin} has {len(found)} {label} "
                               f"timing groups, expected one")
        return found[0]


@dataclass(frozen=True)
class Library:
    path: Path
    name: str
    comment: str                # the opening /* */ comment, '' if none
    time_scale: float           # seconds per time unit
    capacitance_scale: float    # farads per capacitive_load_unit
    thresholds: dict
    cells: dict                 # name -> LibraryCell

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"cell {name} not found among the cells read from {self.path}")
        return self.cells[name]


def _grid_position(points, wanted, where):
    found = [position for position, point in enumerate(points)
             if math.isclose(point, wanted, rel_tol=INDEX_TOLERANCE)]
    if len(found) != 1:
        raise LibertyError(f"{where} holds {wanted:g} {len(found)} times, expected once")
    return found[0]


def _once(group, name, where):
    """An attribute given at most once, None if absent."""
    found = group.get_attributes(name)
    if len(found) > 1:
        raise LibertyError(f"{where}: {len(found)} {name} attributes, expected one")
    return found[0] if found else None


def _finite_list(text, where):
    values = _number_list(text, where)
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{where}: {_unquote(text)} holds a value that is not finite")
    return values


def _index(table, template, axis, where):
    source = _once(table, axis, where)
    if source is None:
        source = _once(template, axis, where)
    if source is None:
        raise LibertyError(f"{where}: no {axis} in the table or its template")
    if len(source) != 1:
        raise LibertyError(f"{where}: {axis} is not one quoted list")
    points = _finite_list(source[0], f"{where} {axis}")
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise LibertyError(f"{where}: {axis} {points} is not increasing")
    return points


def _library_table(group, kind, templates, where):
    name = _unquote(group.args[0]) if group.args else ""
    template = templates.get(name)
    if template is None:
        raise LibertyError(f"{where}: template {name!r} not found")
    variables = tuple(_unquote(_once(template, f"variable_{axis}", where) or "") for axis in (1, 2, 3))
    if variables != TABLE_AXES + ("",):
        raise LibertyError(f"{where}: template {name} has variables {variables}, not {TABLE_AXES}")
    index_1 = _index(group, template, "index_1", where)
    index_2 = _index(group, template, "index_2", where)

    rows = _once(group, "values", where)
    if rows is None:
        raise LibertyError(f"{where}: no values")
    rows = [_finite_list(row, f"{where} values") for row in rows]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{where}: values are not {len(index_1)} by {len(index_2)}")
    values = np.array(rows, dtype=float)
    values.flags.writeable = False

    sigma_type = None
    if kind in LVF_KINDS:
        sigma_type = _once(group, "sigma_type", where)
        if sigma_type is None:
            raise LibertyError(f"{where}: no sigma_type")
        sigma_type = _unquote(sigma_type)
        if sigma_type not in SIGMA_TYPES:
            raise LibertyError(f"{where}: sigma_type {sigma_type} is none of {', '.join(SIGMA_TYPES)}")
    return LibraryTable(kind, index_1, index_2, values, sigma_type, where)


def _library_group(timing, cell, pin, templates, path):
    related = _once(timing, "related_pin", f"{path}: cell {cell} pin {pin}")
    if related is None:
        raise LibertyError(f"{path}: cell {cell} pin {pin}: a timing group has no related_pin")
    related = _unquote(related)
    where = f"{path}: cell {cell} {related}->{pin}"
    tables = {}
    for kind in TABLE_KINDS + LVF_KINDS:
        found = timing.get_groups(kind)
        if len(found) > 1:
            raise LibertyError(f"{where}: {len(found)} {kind} tables, expected one")
        if found:
            tables[kind] = _library_table(found[0], kind, templates, f"{where} {kind}")
    sense = _once(timing, "timing_sense", where)
    if sense is None:
        raise LibertyError(f"{where}: no timing_sense")
    timing_type, when, sdf_cond = (_once(timing, name, where) for name in ("timing_type", "when", "sdf_cond"))
    return LibraryGroup(pin, related, _unquote(sense),
                        "combinational" if timing_type is None else _unquote(timing_type),
                        None if when is None else _unquote(when),
                        None if sdf_cond is None else _unquote(sdf_cond), tables)


def _library_cell(group, path, templates):
    name = _unquote(group.args[0])
    groups = []
    for pin in group.get_groups("pin"):
        pin_name = _unquote(pin.args[0])
        groups += [_library_group(timing, name, pin_name, templates, path) for timing in pin.get_groups("timing")]
    return LibraryCell(name, tuple(groups), str(path))


def _library_header(library, where):
    """Time scale, capacitance scale and the eight thresholds of a library group."""
    found = {}
    for name in ("time_unit", "capacitive_load_unit") + THRESHOLDS:
        found[name] = _once(library, name, where)
        if found[name] is None:
            raise LibertyError(f"{where} has no {name}")
    try:
        time_scale = unit_scale(_unquote(found["time_unit"]), "s")
    except LibertyError as error:
        raise LibertyError(f"{where}: time_unit: {error}") from None
    capacitance = found["capacitive_load_unit"]
    try:
        capacitance_scale = capacitance_unit_scale(float(capacitance[0]), _unquote(capacitance[1]))
    except (LibertyError, ValueError, TypeError, IndexError):
        raise LibertyError(f"{where}: capacitive_load_unit {capacitance} is not a number and a farad unit") from None
    thresholds = {}
    for name in THRESHOLDS:
        values = _finite_list(found[name], f"{where} {name}")
        if len(values) != 1:
            raise LibertyError(f"{where}: {name} {found[name]} is not one number")
        thresholds[name] = values[0]
    return time_scale, capacitance_scale, thresholds


def read_library(path, cells=None):
    """A written Liberty with its table values; with cells, only those cell groups are cut out and parsed."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"Liberty {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"Liberty {path} cannot be read: {error}") from None
    opening = _OPENING_COMMENT.match(text)
    comment = opening.group(1).strip() if opening else ""

    # Comments are blanked before any cut, so that a cell named in one is not taken for a group.
    plain = _COMMENT.sub(lambda match: " " * len(match.group()), text)
    if cells is not None:
        names = list(dict.fromkeys(cells))
        for name in names:
            count = len(_cell_opening(name).findall(plain))
            if count > 1:
                raise LibertyError(f"{path} holds cell {name} {count} times, expected once")
        groups = [cut_cell(plain, name, str(path)) for name in names]

        # The rest of the file is not parsed, so its braces are at least counted.
        opened, closed = plain.count("{"), plain.count("}")
        if opened != closed:
            raise LibertyError(f"{path} does not parse: {opened} opening and {closed} closing braces")
        first = _ANY_CELL.search(plain)
        header = plain[:first.start()] if first else plain.rsplit("}", 1)[0]
        plain = header + "\n".join(groups) + "\n}\n"
    try:
        library = parse_liberty(plain)
    except Exception as error:
        raise LibertyError(f"{path} does not parse: {error}") from None
    if library.group_name != "library" or not library.args:
        raise LibertyError(f"{path} is not one library group")

    time_scale, capacitance_scale, thresholds = _library_header(library, str(path))
    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = _unquote(group.args[0]) if group.args else ""
        if name in templates:
            raise LibertyError(f"{path} holds template {name} twice")
        templates[name] = group
    read = {}
    for group in library.get_groups("cell"):
        cell = _library_cell(group, path, templates)
        if cell.name in read:
            raise LibertyError(f"{path} holds cell {cell.name} twice")
        read[cell.name] = cell
    return Library(path, _unquote(library.args[0]), comment, time_scale, capacitance_scale, thresholds, read)
