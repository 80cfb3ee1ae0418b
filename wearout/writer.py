# -----------------------------------------------------------------------------
# writer.py
# Liberty text of one characterised corner
# -----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field

import numpy as np

from wearout.liberty import TABLE_KINDS, LibertyError
from wearout.lvf import SIGMA_KINDS, SIGMA_TYPE

INDENT = "    "


@dataclass(frozen=True)
class WrittenGroup:
    pin: str
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str | None
    index_1: tuple
    index_2: tuple
    tables: dict
    sigma: dict = field(default_factory=dict)   # NLDM kind -> (index_1, index_2, sigma) on the LVF grid


@dataclass(frozen=True)
class WrittenCell:
    cell: object                # liberty.Cell, read from the shipped Liberty
    capacitance: dict           # input pin -> (rise, fall)
    groups: tuple
    states: tuple = ()          # labels of the side states simulated
    lvf: object = None          # library.LvfOutcome where the cell has LVF


# Ten significant digits, as in the shipped Liberty, so that a seven-digit
# shipped index point is written as it was simulated.
def _number(value):
    if not np.isfinite(value):
        raise LibertyError(f"{value} is not a finite number")
    text = f"{value:.10g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def _list(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _quote(text):
    return f'"{text}"'


def sdf_condition(when):
    """The SDF COND of a when that is a conjunction of pin levels (A1&!A2 gives A1 == 1'b1 && A2 == 1'b0).

    Without it OpenSTA writes every conditioned copy of an arc as the same
    IOPATH, and a reader keeps the last one for every state."""
    terms = []
    for literal in when.split("&"):
        literal = literal.strip()
        name = literal.lstrip("!").strip()
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or literal.count("!") > 1:
            raise LibertyError(f"when {when!r} is not a conjunction of pin levels")
        terms.append(f"{name} == 1'b{0 if literal.startswith('!') else 1}")
    return " && ".join(terms)


def template_name(rows, columns):
    return f"del_1_{rows}_{columns}"


class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append(INDENT * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


# -- Header --------------------------------------------------------------------

def _template(out, name, second, rows, columns):
    out.open(f'lu_table_template ("{name}")')
    out.attribute("variable_1", '"input_net_transition"')
    out.attribute("variable_2", f'"{second}"')
    out.line(f'index_1 ({_list(range(1, rows + 1))});')
    out.line(f'index_2 ({_list(range(1, columns + 1))});')
    out.close()


def _header(out, header, corner, templates):
    out.line('technology ("cmos");')
    out.attribute("delay_model", _quote(header.attributes["delay_model"]))
    for name, value in header.units.items():
        out.attribute(name, _quote(value))
    value, unit = header.capacitive_load_unit
    out.line(f'capacitive_load_unit ({_number(value)}, "{unit}");')
    for name, value in header.thresholds.items():
        out.attribute(name, _number(value))
    out.attribute("slew_derate_from_library", _number(header.slew_derate))
    out.attribute("nom_process", _number(1.0))
    out.attribute("nom_temperature", _number(corner.temp))
    out.attribute("nom_voltage", _number(corner.vdd))
    out.attribute("default_operating_conditions", _quote(corner.name))
    out.open(f'operating_conditions ("{corner.name}")')
    out.attribute("process", _number(1.0))
    out.attribute("temperature", _number(corner.temp))
    out.attribute("voltage", _number(corner.vdd))
    out.attribute("tree_type", '"balanced_tree"')
    out.close()
    for name, level in header.voltage_maps:
        scaled = corner.vdd if level == header.operating["voltage"] else level
        if level not in (0.0, header.operating["voltage"]):
            raise LibertyError(f"voltage map {name} at {level} V is neither ground nor the supply")
        out.line(f'voltage_map ("{name}", {_number(scaled)});')
    for rows, columns in sorted(templates):
        _template(out, template_name(rows, columns), "total_output_net_capacitance", rows, columns)
    name, slews, levels, rows, waveform = header.driver_waveform
    _template(out, name, "normalized_voltage", len(slews), len(levels))
    out.open(f'normalized_driver_waveform ("{name}")')
    out.line(f'index_1 ({_list(slews)});')
    out.line(f'index_2 ({_list(levels)});')
    if waveform:
        out.attribute("driver_waveform_name", _quote(waveform))
    out.line("values (" + ", \\\n".join(_list(row) for row in rows) + ");")
    out.close()


# -- Cells ---------------------------------------------------------------------

def _values(out, kind, index_1, index_2, values, where, sigma_type=None):
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"{kind} of {where} is {values.shape}, not {len(index_1)} by {len(index_2)}")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{kind} of {where} holds a value that is not finite")
    out.open(f'{kind} ("{template_name(*values.shape)}")')
    if sigma_type is not None:
        out.attribute("sigma_type", _quote(sigma_type))
    out.line(f'index_1 ({_list(index_1)});')
    out.line(f'index_2 ({_list(index_2)});')
    out.line("values (" + ", \\\n".join(_list(row) for row in values) + ");")
    out.close()


def _table(out, kind, group):
    _values(out, kind, group.index_1, group.index_2, group.tables[kind], f"{group.related_pin}->{group.pin}")


def _sigma(out, kind, group):
    index_1, index_2, values = group.sigma[kind]
    if np.any(np.asarray(values, dtype=float) < 0):
        raise LibertyError(f"{SIGMA_KINDS[kind]} of {group.related_pin}->{group.pin} holds a negative sigma")
    _values(out, SIGMA_KINDS[kind], index_1, index_2, values, f"{group.related_pin}->{group.pin}", SIGMA_TYPE)


def _cell(out, written):
    cell = written.cell
    out.open(f'cell ("{cell.name}")')
    out.attribute("area", _number(cell.area))
    for name, value in cell.attributes.items():
        out.attribute(name, _quote(value))
    for name, attributes in cell.pg_pins:
        out.open(f'pg_pin ("{name}")')
        for key, value in attributes.items():
            out.attribute(key, value if key == "physical_connection" else _quote(value))
        out.close()
    for pin in cell.pins:
        out.open(f'pin ("{pin.name}")')
        out.attribute("direction", _quote(pin.direction))
        for key, value in pin.attributes.items():
            out.attribute(key, _quote(value))
        groups = [group for group in written.groups if group.pin == pin.name]
        if pin.direction == "input":
            if pin.name not in written.capacitance:
                raise LibertyError(f"cell {cell.name} input {pin.name} has no measured capacitance")
            rise, fall = written.capacitance[pin.name]
            if not (np.isfinite(rise) and np.isfinite(fall)):
                raise LibertyError(f"cell {cell.name} input {pin.name}: capacitance {rise:g}, {fall:g} is not finite")
            out.attribute("capacitance", _number((rise + fall) / 2))
            out.attribute("rise_capacitance", _number(rise))
            out.attribute("fall_capacitance", _number(fall))
            slews = [group.index_1[-1] for group in written.groups if group.related_pin == pin.name]
            if slews:
                out.attribute("max_transition", _number(min(slews)))
        if pin.function is not None:
            out.attribute("function", _quote(pin.function))
        if groups:
            out.attribute("max_capacitance", _number(min(group.index_2[-1] for group in groups)))
        for group in groups:
            out.open("timing ()")
            out.attribute("related_pin", _quote(group.related_pin))
            out.attribute("timing_sense", _quote(group.timing_sense))
            out.attribute("timing_type", _quote(group.timing_type))
            if group.when is not None:
                out.attribute("when", _quote(group.when))
                out.attribute("sdf_cond", _quote(sdf_condition(group.when)))
            for kind in TABLE_KINDS:
                _table(out, kind, group)
            unknown = sorted(set(group.sigma) - set(TABLE_KINDS))
            if unknown:
                raise LibertyError(f"{group.related_pin}->{group.pin}: no LVF table kind for {unknown}")
            for kind in TABLE_KINDS:
                if kind in group.sigma:
                    _sigma(out, kind, group)
            out.close()
        out.close()
    out.close()


def liberty_text(header, corner, library_name, cells, note):
    """The whole Liberty file of one corner; note is the generator line at its top, or a list of lines."""
    if not cells:
        raise LibertyError(f"library {library_name} has no cells")
    templates = {(len(group.index_1), len(group.index_2)) for cell in cells for group in cell.groups}
    templates |= {(len(index_1), len(index_2)) for cell in cells for group in cell.groups
                  for index_1, index_2, _ in group.sigma.values()}
    out = _Text()
    for line in [note] if isinstance(note, str) else note:
        if "*/" in line or "\n" in line:
            raise LibertyError(f"header comment {line!r} would break the Liberty comment")
        out.line(f"/* {line} */")
    out.open(f'library ("{library_name}")')
    _header(out, header, corner, templates)
    for cell in cells:
        _cell(out, cell)
    out.close()
    return "\n".join(out.lines) + "\n"
