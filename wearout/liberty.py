# -----------------------------------------------------------------------------
# liberty.py
# Reads cells of the shipped Liberty
# -----------------------------------------------------------------------------
import re
from dataclasses import dataclass
from functools import lru_cache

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


def cut_cell(text, cell, where):
    """The text of one cell group of a Liberty text, so that a large library is not parsed whole."""
    match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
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
        return tuple(float(value) for value in str(text).strip().strip('"').split(","))
    except ValueError:
        raise LibertyError(f"{what}: {text} is not a list of numbers") from None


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
