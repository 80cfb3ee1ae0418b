# -----------------------------------------------------------------------------
# sdf.py
# SDF written by OpenSTA, read back and checked
# -----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from wearout import kit
from wearout.grids import bilinear
from wearout.liberty import LibertyError, read_library
from wearout.sta import StaError, run_session

SCRIPT      = Path(__file__).resolve().parents[1] / "sta" / "sdf.tcl"
WRITE_FILE  = "write.tcl"
READ_FILE   = "read.tcl"
WRITE_LOG   = "write.log"
READ_LOG    = "read.log"
END_MARK    = "wearout sdf: end"
INVERTER    = kit.cell_name("inv_1")

BOUND_PCT   = 0.5
BOUND_PS    = 0.1
SWAP_FACTOR = 10.0
SHOWN       = 3                 # misses named in a message, worst first
READBACK_PS = 0.001             # read-back against the file's own entry: SDF digits and sta's single precision

SIDES = ("min", "max")
EDGES = ("rise", "fall")
TABLE_OF_EDGE = {"rise": "cell_rise", "fall": "cell_fall"}
AXES = ("input_net_transition", "total_output_net_capacitance")

_NAME = re.compile(r"[A-Za-z_][\w$]*")
_INSTANCE = re.compile(r"[A-Za-z_][\w$/.\[\]]*")
_UNQUOTABLE = re.compile(r"[{}\\\n\r]")
_TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class SdfError(RuntimeError):
    pass


# -- SDF reader ----------------------------------------------------------------

@dataclass(frozen=True)
class IoPath:
    input: str
    output: str
    cond: str | None
    rise: tuple                 # (min, typ, max) in seconds, None where empty
    fall: tuple


@dataclass(frozen=True)
class SdfCell:
    celltype: str
    instance: str
    iopaths: tuple


@dataclass(frozen=True)
class SdfFile:
    path: Path
    design: str
    timescale: float
    cells: tuple

    def iopath(self, instance, input, output):
        """The one unconditioned IOPATH of a pin pair of an instance."""
        found = [path for path in self.entries(instance, input, output) if path.cond is None]
        if len(found) != 1:
            raise SdfError(f"{self.path}: {len(found)} IOPATH {input} {output} entries of {instance}, expected one")
        return found[0]

    def entries(self, instance, input, output):
        """Every IOPATH of a pin pair of an instance, in file order, with or without COND."""
        cells = [cell for cell in self.cells if cell.instance == instance]
        if len(cells) != 1:
            raise SdfError(f"{self.path}: {len(cells)} CELL entries of instance {instance}, expected one")
        return [path for path in cells[0].iopaths if path.input == input and path.output == output]

    def conditioned(self):
        """Instance and pin pair of every IOPATH written under a COND, in file order."""
        pairs = {}
        for cell in self.cells:
            for path in cell.iopaths:
                if path.cond is not None:
                    pairs[(cell.instance, path.input, path.output)] = None
        return list(pairs)

    def repeated(self):
        """Pin pairs of an instance written more than once without COND, with their count."""
        counts = {}
        for cell in self.cells:
            for path in cell.iopaths:
                if path.cond is None:
                    key = (cell.instance, path.input, path.output)
                    counts[key] = counts.get(key, 0) + 1
        return {key: count for key, count in counts.items() if count > 1}


_TOKEN = re.compile(r'\s+|//[^\n]*|/\*.*?\*/|(\()|(\))|("(?:[^"\\]|\\.)*")|((?:[^\s()"\\]|\\.)+)', re.S)


@dataclass
class _Group:
    start: int                  # character span of the group, its parentheses included
    end: int = -1
    items: list = field(default_factory=list)     # atoms as str, inner groups as _Group

    @property
    def head(self):
        return self.items[0] if self.items and isinstance(self.items[0], str) else None

    def lists(self):
        return [item.lists() if isinstance(item, _Group) else item for item in self.items]


def _groups(text, path):
    """Every parenthesised group of the SDF text with its span, under one outermost group."""
    stack, position = [_Group(0)], 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            line = text.count("\n", 0, position) + 1
            raise SdfError(f"{path} line {line}: unreadable text {text[position:position + 20]!r}")
        opening, closing, quoted, atom = match.groups()
        if opening:
            stack.append(_Group(match.start()))
        elif closing:
            if len(stack) == 1:
                raise SdfError(f"{path} line {text.count(chr(10), 0, position) + 1}: unmatched ')'")
            done = stack.pop()
            done.end = match.end()
            stack[-1].items.append(done)
        elif quoted or atom:
            stack[-1].items.append(quoted or atom)
        position = match.end()
    if len(stack) != 1:
        raise SdfError(f"{path}: {len(stack) - 1} groups are not closed, the file is cut off")
    return stack[0]


def _tree(text, path):
    """Nested lists of the parenthesised SDF text."""
    top = _groups(text, path).lists()
    if len(top) != 1 or not isinstance(top[0], list) or top[0][:1] != ["DELAYFILE"]:
        raise SdfError(f"{path}: not one DELAYFILE group")
    return top[0]


def _timescale(items, path):
    """Seconds per SDF time unit; an SDF without TIMESCALE counts in ns."""
    if not items:
        return 1e-9
    text = "".join(items)
    match = re.fullmatch(r"(1|10|100)(?:\.0*)?(s|ms|us|ns|ps|fs)", text)
    if not match:
        raise SdfError(f"{path}: TIMESCALE {text} is not 1, 10 or 100 of s, ms, us, ns, ps or fs")
    return int(match.group(1)) * _TIME_UNITS[match.group(2)]


def _triple(item, scale, where):
    """One rvalue, single or min:typ:max, in seconds."""
    if not isinstance(item, list) or any(isinstance(part, list) for part in item):
        raise SdfError(f"{where}: {item!r} is not a delay value")
    text = "".join(item)
    parts = text.split(":") if text else ["", "", ""]
    if len(parts) == 1:
        parts = parts * 3
    if len(parts) != 3:
        raise SdfError(f"{where}: {text!r} is neither a single value nor min:typ:max")
    try:
        return tuple(float(part) * scale if part else None for part in parts)
    except ValueError:
        raise SdfError(f"{where}: {text!r} is not a number") from None


def _port(item):
    return " ".join(item) if isinstance(item, list) else item


def _iopath(item, cond, scale, where):
    if len(item) < 4:
        raise SdfError(f"{where}: IOPATH {item[1:]!r} has no delay value")
    values = [_triple(value, scale, where) for value in item[3:]]
    rise = values[0]
    fall = values[1] if len(values) > 1 else values[0]
    return IoPath(_port(item[1]), _port(item[2]), cond, rise, fall)


def _delays(items, scale, where):
    paths = []
    for group in items:
        if not isinstance(group, list) or not group:
            raise SdfError(f"{where}: {group!r} is not a DELAY entry")
        if group[0] != "ABSOLUTE":
            raise SdfError(f"{where}: {group[0]} delays are not read, only ABSOLUTE")
        for entry in group[1:]:
            if not isinstance(entry, list) or not entry:
                raise SdfError(f"{where}: {entry!r} is not a delay entry")
            if entry[0] == "IOPATH":
                paths.append(_iopath(entry, None, scale, where))
            elif entry[0] == "COND":
                inner = entry[-1]
                if not (isinstance(inner, list) and inner[:1] == ["IOPATH"]):
                    raise SdfError(f"{where}: COND without an IOPATH")
                paths.append(_iopath(inner, " ".join(str(part) for part in entry[1:-1]), scale, where))
            elif entry[0] != "INTERCONNECT":
                raise SdfError(f"{where}: {entry[0]} entries are not read")
    return paths


def read_sdf(path):
    """Cells and IOPATH entries of an SDF file, with delays in seconds."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SdfError(f"SDF {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SdfError(f"SDF {path} cannot be read: {error}") from None
    if not text.strip():
        raise SdfError(f"SDF {path} is empty")
    tree = _tree(text, path)
    heads = {item[0]: item[1:] for item in tree[1:] if isinstance(item, list) and item and item[0] != "CELL"}
    scale = _timescale(heads.get("TIMESCALE"), path)
    design = heads.get("DESIGN", [""])[0].strip('"') if heads.get("DESIGN") else ""
    cells = []
    for item in tree[1:]:
        if not (isinstance(item, list) and item[:1] == ["CELL"]):
            continue
        fields = {entry[0]: entry[1:] for entry in item[1:] if isinstance(entry, list) and entry}
        if "CELLTYPE" not in fields or "INSTANCE" not in fields:
            raise SdfError(f"{path}: a CELL has no CELLTYPE or INSTANCE")
        celltype = fields["CELLTYPE"][0].strip('"') if fields["CELLTYPE"] else ""
        instance = "".join(fields["INSTANCE"])
        where = f"{path} instance {instance or design}"
        paths = []
        for entry in item[1:]:
            if isinstance(entry, list) and entry[:1] == ["DELAY"]:
                paths += _delays(entry[1:], scale, where)
        cells.append(SdfCell(celltype, instance, tuple(paths)))
    if not cells:
        raise SdfError(f"{path} holds no CELL")
    return SdfFile(path, design, scale, tuple(cells))


# -- Order of conditioned entries ----------------------------------------------
# OpenSTA 3.1 write_sdf writes the arc sets of a pin pair in the reverse of
# their Liberty order, so with the default group first, as the Liberty writer
# puts it, the IOPATH without COND comes after the pair's COND entries. A
# reader applies an IOPATH without COND to every arc set of its pin pair,
# conditioned or not, and a later entry overrides an earlier one (OpenSTA's
# read_sdf does both), so each state would read the default group's delay.
# Ahead of the COND entries, the entry without COND sets every arc set first
# and each COND entry then sets its own state, whatever order sta chose.

def _pair(entry):
    """(input, output, conditioned) of an IOPATH or COND entry, named as read_sdf names its ports, None for any
    other entry."""
    items = entry.lists()
    if items[:1] == ["IOPATH"] and len(items) >= 3:
        return _port(items[1]), _port(items[2]), False
    if items[:1] == ["COND"] and isinstance(items[-1], list) and items[-1][:1] == ["IOPATH"] and len(items[-1]) >= 3:
        return _port(items[-1][1]), _port(items[-1][2]), True
    return None


def _reordered(text, block):
    """The text of one ABSOLUTE block with each entry without COND of a conditioned pair ahead of its COND
    entries, and the count of entries moved."""
    entries = [item for item in block.items if isinstance(item, _Group)]
    if not entries:
        return text[block.start:block.end], 0

    # each entry keeps the blank text before it, so the file's layout stays
    first = text.index("ABSOLUTE", block.start) + len("ABSOLUTE")
    chunks, previous = [], first
    for entry in entries:
        chunks.append((_pair(entry), text[previous:entry.end]))
        previous = entry.end
    ordered, moved = [], 0
    for pair, chunk in chunks:
        if pair is not None and not pair[2]:
            conditioned = [index for index, (other, _) in enumerate(ordered)
                           if other is not None and other[2] and other[:2] == pair[:2]]
            if conditioned:
                ordered.insert(conditioned[0], (pair, chunk))
                moved += 1
                continue
        ordered.append((pair, chunk))
    body = "".join(chunk for _, chunk in ordered)
    return text[block.start:first] + body + text[previous:block.end], moved


def order_conditioned(path):
    """Moves each IOPATH without COND of a conditioned pin pair ahead of that pair's COND entries, in place;
    returns the count of entries moved."""
    path = Path(path)
    before = read_sdf(path)
    text = path.read_text()
    blocks = []

    def collect(group):
        for item in group.items:
            if isinstance(item, _Group):
                if item.head == "ABSOLUTE":
                    blocks.append(item)
                else:
                    collect(item)

    collect(_groups(text, path))
    pieces, position, moved = [], 0, 0
    for block in blocks:
        block_text, count = _reordered(text, block)
        pieces += [text[position:block.start], block_text]
        position, moved = block.end, moved + count
    if not moved:
        return 0
    path.write_text("".join(pieces) + text[position:])

    # the same entries, cell by cell, only in another order
    after = read_sdf(path)
    if [sorted(map(repr, cell.iopaths)) for cell in before.cells] != \
            [sorted(map(repr, cell.iopaths)) for cell in after.cells]:
        raise SdfError(f"{path}: reordering the conditioned entries changed the entries themselves")
    return moved


# -- Conditions ----------------------------------------------------------------
# A state is compared as the set of its pin levels, so that an SDF COND
# (A1 == 1'b0 && A2 == 1'b1), a Liberty when (!A1&A2) and the condition sta
# prints (!A1*A2) name the same state. Only a product of pin levels is read.

_PIN = re.compile(r"[A-Za-z_][\w$\[\]]*")
_SDF_LEVEL = re.compile(r"^([A-Za-z_][\w$\[\]]*)\s*===?\s*1'[bB]([01])$")


def _levels(pairs, text):
    levels = {}
    for pin, level in pairs:
        if levels.get(pin, level) != level:
            raise SdfError(f"condition {text!r} holds pin {pin} at both levels")
        levels[pin] = level
    if not levels:
        raise SdfError(f"condition {text!r} names no pin")
    return frozenset(levels.items())


def sdf_levels(text):
    """Pin levels of an SDF COND expression that is a product of pin levels."""
    pairs = []
    for term in (part.strip() for part in re.split(r"&&?", text)):
        level = _SDF_LEVEL.match(term)
        if level:
            pairs.append((level.group(1), int(level.group(2))))
        elif term[:1] in "!~" and _PIN.fullmatch(term[1:].strip()):
            pairs.append((term[1:].strip(), 0))
        elif _PIN.fullmatch(term):
            pairs.append((term, 1))
        else:
            raise SdfError(f"SDF condition {text!r} is not a product of pin levels at {term!r}")
    return _levels(pairs, text)


def when_levels(text):
    """Pin levels of a Liberty when, or of the condition sta prints, that is a product of pin levels."""
    pairs = []
    for term in (part.strip() for part in re.split(r"[&*]", text)):
        negated = term.startswith("!") or term.endswith("'")
        name = term.lstrip("!").rstrip("'").strip()
        if not _PIN.fullmatch(name) or term.count("!") + term.count("'") > 1:
            raise SdfError(f"condition {text!r} is not a product of pin levels at {term!r}")
        pairs.append((name, 0 if negated else 1))
    return _levels(pairs, text)


# -- Liberty tables ------------------------------------------------------------

@dataclass(frozen=True)
class LibertyArc:
    liberty: Path
    cell: str
    related_pin: str
    pin: str
    time_scale: float           # seconds per Liberty time unit
    capacitance_scale: float    # farads per Liberty capacitance unit
    tables: dict                # cell_rise and cell_fall, LibraryTable
    when: str | None = None

    def table_value(self, edge, slew, load):
        """Delay in seconds of one output edge, with slew and load in the Liberty's units."""
        table = self.tables[TABLE_OF_EDGE[edge]]
        return bilinear(table.index_1, table.index_2, table.values, slew, load) * self.time_scale


def liberty_arc(liberty, cell=INVERTER):
    """cell_rise and cell_fall of a cell's one unconditioned timing group in a Liberty file."""
    library = read_library(liberty, cells=[cell])
    defaults = [group for group in library.cell(cell).groups if group.when is None]
    if len(defaults) != 1:
        raise LibertyError(f"{library.path}: cell {cell} has {len(defaults)} timing groups without when, "
                           f"expected one")
    return _arc(library, cell, defaults[0])


def liberty_arcs(liberty, cell, related_pin, pin):
    """cell_rise and cell_fall of every timing group of a pin pair, by the pin levels of its when (None: default)."""
    library = read_library(liberty, cells=[cell])
    arcs = {}
    for group in library.cell(cell).groups:
        if (group.related_pin, group.pin) != (related_pin, pin):
            continue
        key = None if group.when is None else when_levels(group.when)
        if key in arcs:
            raise LibertyError(f"{library.path}: cell {cell} {related_pin}->{pin} has two timing groups "
                               f"{'without when' if key is None else 'when ' + group.when}")
        arcs[key] = _arc(library, cell, group)
    if not arcs:
        raise LibertyError(f"{library.path}: cell {cell} has no timing group {related_pin}->{pin}")
    return arcs


def _arc(library, cell, group):
    for kind in TABLE_OF_EDGE.values():
        if kind not in group.tables:
            raise LibertyError(f"{library.path}: cell {cell} {group.related_pin}->{group.pin} has no {kind} table")
    return LibertyArc(library.path, cell, group.related_pin, group.pin, library.time_scale,
                      library.capacitance_scale, {kind: group.tables[kind] for kind in TABLE_OF_EDGE.values()},
                      group.when)


# -- OpenSTA sessions ----------------------------------------------------------

@dataclass(frozen=True)
class Lookup:
    side: str
    edge: str                   # output edge
    slew: float                 # Liberty units, as OpenSTA looked the table up
    load: float
    delay: float


@dataclass(frozen=True)
class Written:
    sdf: Path
    log: Path
    instance: str
    lookups: dict               # (side, edge) -> Lookup


@dataclass(frozen=True)
class EdgeDelays:
    cond: str | None            # as sta prints the when of the arc set; None for the default set
    rise: tuple                 # output rise (min, max) in seconds
    fall: tuple


@dataclass(frozen=True)
class ReadBack:
    log: Path
    annotated: int
    not_annotated: int
    edges: dict = field(default_factory=dict)   # (instance, from, to) -> EdgeDelays of each arc set


def _quoted(path):
    text = str(path)
    if _UNQUOTABLE.search(text):
        raise SdfError(f"path {text!r} cannot be quoted in a Tcl script")
    return "{" + text + "}"


def _number(value, name, positive):
    value = float(value)
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise SdfError(f"{name} {value!r} is not a {'positive' if positive else 'non-negative'} number")
    return f"{value:.12g}"


def _run(script, log, work_dir, what):
    """One sta session; its log must have no warning or error and must reach the end mark."""
    if not SCRIPT.is_file():
        raise SdfError(f"Tcl script {SCRIPT} not found")
    try:
        return run_session(script, work_dir, log, END_MARK, what=what)
    except StaError as error:
        raise SdfError(str(error)) from None


def _section(text, start, log):
    lines = text.splitlines()
    if start not in lines:
        raise SdfError(f"sta log {log} has no section {start!r}")
    body = lines[lines.index(start) + 1:]
    end = next((index for index, line in enumerate(body) if line.startswith("wearout ")), len(body))
    return body[:end]


_ARC_LINE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_VALUE = re.compile(r"^[\s|-]*(\w[\w ]*?) = (-?[\d.]+(?:e[-+]?\d+)?)$")


def dcalc_lookups(lines, side, related, pin, log):
    """Slew, load and delay of each output edge from one report_dcalc of an arc.

    The arc sets of a conditioned pin pair are looked up at one slew and load; the delay kept is the first set's."""
    found, edge, values = {}, None, {}

    def close():
        if edge is None:
            return
        missing = [name for name in AXES + ("Delay",) if name not in values]
        if missing:
            raise SdfError(f"sta log {log}: report_dcalc {side} of {related}->{pin} {edge} has no "
                           f"{', '.join(missing)}")
        lookup = Lookup(side, edge, values[AXES[0]], values[AXES[1]], values["Delay"])
        if edge in found and (found[edge].slew, found[edge].load) != (lookup.slew, lookup.load):
            raise SdfError(f"sta log {log}: report_dcalc {side} of {related}->{pin} {edge} looks its arc sets up at "
                           f"two points, {found[edge].slew:g}, {found[edge].load:g} and {lookup.slew:g}, "
                           f"{lookup.load:g}")
        found.setdefault(edge, lookup)

    for line in lines:
        arc = _ARC_LINE.match(line.strip())
        if arc:
            close()
            if (arc.group(1), arc.group(3)) != (related, pin):
                raise SdfError(f"sta log {log}: report_dcalc shows {line.strip()}, not {related}->{pin}")
            edge, values = ("rise" if arc.group(4) == "^" else "fall"), {}
            continue
        value = _VALUE.match(line)
        if edge is not None and value and value.group(1) not in values:
            values[value.group(1)] = float(value.group(2))
    close()
    if set(found) != set(EDGES):
        raise SdfError(f"sta log {log}: report_dcalc {side} of {related}->{pin} shows {sorted(found)}, "
                       f"not both edges")
    return found


def write_sdf(liberty, design, top, sdf, work_dir, slew, load, spef=None, cell=INVERTER, instance=None, arc=None):
    """Writes the SDF of a design with OpenSTA and reports the lookups of one instance of cell.

    slew is the input transition in ns and load the output load in pF."""
    liberty, design, sdf, work_dir = (Path(path).resolve() for path in (liberty, design, sdf, work_dir))
    arc = liberty_arc(liberty, cell) if arc is None else arc
    for path, what in ((design, "design"), (Path(spef).resolve() if spef else None, "SPEF")):
        if path is not None and not path.is_file():
            raise SdfError(f"{what} {path} not found")
    if not _NAME.fullmatch(top):
        raise SdfError(f"top module name {top!r} is not a plain Verilog name")
    if instance is not None and not _INSTANCE.fullmatch(instance):
        raise SdfError(f"instance name {instance!r} is not a plain hierarchical name")
    arguments = [_quoted(liberty), _quoted(design), top, _quoted(Path(spef).resolve()) if spef else "{}",
                 _number(slew, "slew", True), _number(load, "load", False), _quoted(sdf), cell, arc.related_pin, arc.pin,
                 instance or "{}"]

    # script, with the SDF of an earlier run removed
    work_dir.mkdir(parents=True, exist_ok=True)
    sdf.parent.mkdir(parents=True, exist_ok=True)
    sdf.unlink(missing_ok=True)
    script, log = work_dir / WRITE_FILE, work_dir / WRITE_LOG
    script.write_text(f"source {_quoted(SCRIPT)}\nwearout_sdf_write {' '.join(arguments)}\n")

    text = _run(script, log, work_dir, f"{liberty.name}: SDF write")
    if not sdf.is_file() or sdf.stat().st_size == 0:
        raise SdfError(f"{liberty.name}: sta wrote {'an empty' if sdf.is_file() else 'no'} SDF {sdf}")
    order_conditioned(sdf)
    names = [line.split(": ", 1)[1] for line in text.splitlines() if line.startswith("wearout instance: ")]
    if len(names) != 1:
        raise SdfError(f"sta log {log} names {len(names)} chosen instances, expected one")
    lookups = {}
    for side in SIDES:
        for edge, lookup in dcalc_lookups(_section(text, f"wearout dcalc: {side}", log), side, arc.related_pin,
                                          arc.pin, log).items():
            lookups[(side, edge)] = lookup
    return Written(sdf, log, names[0], lookups)


_TOTAL_LINE = re.compile(r"^\s*(\d+)\s+(\d+)\s+(\d+)\s*$")
_EDGE_HEAD = re.compile(r"^(\S+) -> (\S+) (\S+)$")
_EDGE_ARC = re.compile(r"^\s+([\^v]) -> ([\^v]) (-?[\d.]+(?:e[-+]?\d+)?):(-?[\d.]+(?:e[-+]?\d+)?)$")


def edge_delays(lines, pin_from, pin_to, log):
    """Arc sets of one report_edges of a pin pair, with the delays in ns that sta holds."""
    found, current = [], None

    def close():
        if current is None:
            return
        if set(current["delays"]) != set(EDGES):
            raise SdfError(f"sta log {log}: report_edges of {pin_from}->{pin_to} shows output edges "
                           f"{sorted(current['delays'])}, not both")
        found.append(EdgeDelays(current["cond"], current["delays"]["rise"], current["delays"]["fall"]))

    for line in lines:
        if not line.strip():
            continue
        head = _EDGE_HEAD.match(line)
        if head:
            close()
            if (head.group(1), head.group(2)) != (pin_from, pin_to) or head.group(3) != "combinational":
                raise SdfError(f"sta log {log}: report_edges shows {line.strip()!r}, not a combinational "
                               f"{pin_from} -> {pin_to}")
            current = {"cond": None, "delays": {}}
            continue
        if current is not None and line.startswith("  Condition: ") and current["cond"] is None \
                and not current["delays"]:
            current["cond"] = line.split(": ", 1)[1].strip()
            continue
        arc = _EDGE_ARC.match(line)
        if current is not None and arc:
            edge = "rise" if arc.group(2) == "^" else "fall"
            if edge in current["delays"]:
                raise SdfError(f"sta log {log}: report_edges of {pin_from}->{pin_to} shows two {edge} arcs in one set")
            current["delays"][edge] = (float(arc.group(3)) * 1e-9, float(arc.group(4)) * 1e-9)
            continue
        raise SdfError(f"sta log {log}: report_edges of {pin_from}->{pin_to} has an unread line {line.strip()!r}")
    close()
    if not found:
        raise SdfError(f"sta log {log}: report_edges shows no arc set of {pin_from}->{pin_to}")
    return tuple(found)


def read_back(liberty, design, top, sdf, work_dir, pairs=()):
    """Reads the Liberty, the design and an SDF into a fresh sta session; every arc must be annotated.

    pairs are (instance, from, to) whose annotated arc sets sta reports."""
    liberty, design, sdf, work_dir = (Path(path).resolve() for path in (liberty, design, sdf, work_dir))
    for path, what in ((liberty, "Liberty"), (design, "design"), (sdf, "SDF")):
        if not path.is_file():
            raise SdfError(f"{what} {path} not found")
    if sdf.stat().st_size == 0:
        raise SdfError(f"SDF {sdf} is empty")
    if not _NAME.fullmatch(top):
        raise SdfError(f"top module name {top!r} is not a plain Verilog name")
    pairs = list(dict.fromkeys(tuple(pair) for pair in pairs))
    for instance, pin_from, pin_to in pairs:
        if not (_INSTANCE.fullmatch(instance) and _NAME.fullmatch(pin_from) and _NAME.fullmatch(pin_to)):
            raise SdfError(f"pin pair {instance} {pin_from} {pin_to} is not a plain instance and two pin names")
    listed = " ".join("{" + " ".join(pair) + "}" for pair in pairs)
    work_dir.mkdir(parents=True, exist_ok=True)
    script, log = work_dir / READ_FILE, work_dir / READ_LOG
    script.write_text(f"source {_quoted(SCRIPT)}\n"
                      f"wearout_sdf_read {_quoted(liberty)} {_quoted(design)} {top} {_quoted(sdf)} {{{listed}}}\n")

    text = _run(script, log, work_dir, f"{sdf.name}: SDF read-back")
    totals = [_TOTAL_LINE.match(line) for line in _section(text, "wearout annotation:", log)]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise SdfError(f"sta log {log}: report_annotated_delay has {len(totals)} total lines, expected one")
    total, annotated, missing = (int(value) for value in totals[0].groups())
    if total != annotated + missing or total == 0:
        raise SdfError(f"sta log {log}: report_annotated_delay totals {total}, {annotated}, {missing} do not add up")
    if missing:
        raise SdfError(f"{sdf.name}: {missing} of {total} arcs are not annotated (log {log})")
    edges = {pair: edge_delays(_section(text, f"wearout edges: {' '.join(pair)}", log), pair[1], pair[2], log)
             for pair in pairs}
    return ReadBack(log, annotated, missing, edges)


# -- IOPATH against the table --------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    side: str
    edge: str
    sdf: float                  # seconds
    table: float
    allowed: float

    @property
    def error(self):
        return abs(self.sdf - self.table)


def allowance(table):
    return max(BOUND_PCT / 100 * abs(table), BOUND_PS * 1e-12)


def compare_iopath(arc, lookups, iopath, instance=""):
    """Each edge and side of an IOPATH against the Liberty table at OpenSTA's slew and load."""
    label = f"{instance} {arc.related_pin}->{arc.pin}".strip()
    comparisons = []
    for side, position in (("min", 0), ("max", 2)):
        tables = {}
        for edge in EDGES:
            value = getattr(iopath, edge)[position]
            if value is None:
                raise SdfError(f"{label}: the SDF has no {side} {edge} delay")
            lookup = lookups.get((side, edge))
            if lookup is None:
                raise SdfError(f"{label}: no {side} {edge} lookup of OpenSTA")
            tables[edge] = arc.table_value(edge, lookup.slew, lookup.load)
            comparisons.append(Comparison(side, edge, value, tables[edge], allowance(tables[edge])))

        # A swapped rise and fall shows only where the two differ well beyond the bound.
        apart = abs(tables["rise"] - tables["fall"])
        needed = SWAP_FACTOR * max(allowance(value) for value in tables.values())
        if apart <= needed:
            raise SdfError(f"{label}: {side} rise and fall tables differ by {apart * 1e12:.3f} ps, not more than "
                           f"{needed * 1e12:.3f} ps, so a swap could not be seen at this slew and load")

    missed = [item for item in comparisons if item.error > item.allowed]
    if missed:
        listed = "; ".join(f"{item.side} {item.edge} SDF {item.sdf * 1e12:.4f} ps, table {item.table * 1e12:.4f} ps"
                           for item in missed)
        raise SdfError(f"{label}: IOPATH misses the Liberty table by more than {BOUND_PCT:g}% or {BOUND_PS:g} ps: "
                       f"{listed}")
    return comparisons


# -- Conditioned states after read-back ----------------------------------------

@dataclass(frozen=True)
class StateComparison:
    instance: str
    input: str
    output: str
    state: str                  # the condition sta prints, or 'default'
    side: str
    edge: str
    annotated: float            # seconds, as sta holds it after read-back
    entry: float                # the SDF entry meant for this arc set

    @property
    def error(self):
        return abs(self.annotated - self.entry)


def compare_states(parsed, edges):
    """Each arc set of a conditioned pin pair, as read back, against the SDF entry meant for it.

    A conditioned set must take the COND entry of its own pin levels, the default set the entry
    without COND; a set without an entry of its own fails. Where a pin pair is written more than once
    without COND, as the two senses of a non-unate arc are, no entry is its default sets' own, and
    those sets are not compared; SdfFile.repeated names such pairs."""
    comparisons, missed = [], []
    for (instance, pin_from, pin_to), found in edges.items():
        label = f"{instance} {pin_from}->{pin_to}"
        entries = parsed.entries(instance, pin_from, pin_to)
        conditioned = {}
        for entry in entries:
            if entry.cond is not None:
                key = sdf_levels(entry.cond)
                if key in conditioned:
                    raise SdfError(f"{parsed.path}: {label} has two COND entries of {entry.cond}")
                conditioned[key] = entry
        plain = [entry for entry in entries if entry.cond is None]
        for delays in found:
            if delays.cond is None:
                if len(plain) > 1:
                    continue
                if not plain:
                    raise SdfError(f"{parsed.path}: {label} has no entry without COND for its default arc set")
                entry, state = plain[0], "default"
            else:
                entry, state = conditioned.get(when_levels(delays.cond)), delays.cond
                if entry is None:
                    raise SdfError(f"{parsed.path}: {label} has no COND entry of the state {delays.cond}, "
                                   f"so its arc set reads another state's delay")
            for edge in EDGES:
                for side, (position, index) in zip(SIDES, ((0, 0), (2, 1))):
                    value = getattr(entry, edge)[position]
                    if value is None:
                        raise SdfError(f"{parsed.path}: {label} {state} has no {side} {edge} delay")
                    item = StateComparison(instance, pin_from, pin_to, state, side, edge,
                                           getattr(delays, edge)[index], value)
                    comparisons.append(item)
                    if item.error > READBACK_PS * 1e-12:
                        missed.append(item)
    if missed:
        worst = sorted(missed, key=lambda item: -item.error)
        listed = "; ".join(f"{item.instance} {item.input}->{item.output} {item.state} {item.side} {item.edge} read "
                           f"back {item.annotated * 1e12:.3f} ps, own entry {item.entry * 1e12:.3f} ps"
                           for item in worst[:SHOWN])
        more = f"; and {len(worst) - SHOWN} more" if len(worst) > SHOWN else ""
        raise SdfError(f"{parsed.path}: on read-back {len(missed)} of {len(comparisons)} delays of conditioned pin "
                       f"pairs are not their own entry's, by {worst[0].error * 1e12:.3f} ps at worst: {listed}{more}")
    return tuple(comparisons)


# -- Whole check ---------------------------------------------------------------

@dataclass(frozen=True)
class SdfCheck:
    liberty: Path
    sdf: Path
    instance: str
    arc: LibertyArc
    lookups: dict
    comparisons: tuple
    read_back: ReadBack
    repeated: dict
    states: tuple               # StateComparison of every arc set of a conditioned pin pair


def check_sdf(liberty, design, top, sdf, work_dir, slew, load, spef=None, cell=INVERTER, instance=None):
    """SDF of a design on one Liberty: written, read back, one IOPATH held to the Liberty table, and
    every arc set of a conditioned pin pair held to its own entry after read-back."""
    arc = liberty_arc(liberty, cell)
    written = write_sdf(liberty, design, top, sdf, work_dir, slew, load, spef, cell, instance, arc)
    parsed = read_sdf(written.sdf)
    back = read_back(liberty, design, top, written.sdf, work_dir, parsed.conditioned())
    states = compare_states(parsed, back.edges)
    iopath = parsed.iopath(written.instance, arc.related_pin, arc.pin)
    comparisons = compare_iopath(arc, written.lookups, iopath, written.instance)
    return SdfCheck(Path(liberty), written.sdf, written.instance, arc, written.lookups, tuple(comparisons), back,
                    parsed.repeated(), states)
