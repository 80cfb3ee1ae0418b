# -----------------------------------------------------------------------------
# netlist.py
# Cell netlist reader and channel-connected stages
# -----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from wearout.kit import RAILS, KitError, device_type

NODE_COUNT  = 4
MULTIPLIERS = ("nf", "m", "mult")

# ngspice scale suffixes, case-insensitive
SCALES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "mil": 25.4e-6,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}

# ngspice skips any letters after the scale, so 47.68fF, 1milx and 1q all read
# without a warning (as 4.768e-14, 2.54e-5 and 1). Such words are refused here,
# because a unit after the number cannot be told from a typo.
_MANTISSA = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"
_PLAIN = re.compile(rf"^{_MANTISSA}$", re.IGNORECASE)
_NUMBER = re.compile(rf"^({_MANTISSA})(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)
_EQUALS = re.compile(r"\s*=\s*")

# ngspice ends a line at ';' or '//' anywhere and at '$' after a blank
_INLINE_COMMENT = re.compile(r"\s\$|;|//")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    params: dict
    type: str


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    capacitors: list
    lines: list
    source: Path

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"cell {self.name} has no device {name}")

    @property
    def nets(self):
        nets = set()
        for device in self.devices:
            nets.update((device.drain, device.gate, device.source, device.bulk))
        for _, node1, node2, _ in self.capacitors:
            nets.update((node1, node2))
        return nets


@dataclass(frozen=True)
class Stage:
    index: int
    devices: tuple
    nets: tuple
    pull_up: tuple
    pull_down: tuple


@dataclass(frozen=True)
class _Line:
    path: Path
    number: int
    text: str

    @property
    def where(self):
        return f"{self.path}:{self.number}"


# -- Physical lines ------------------------------------------------------------

def _keyword(line):
    return line.text.split(None, 1)[0].lower() if line.text.strip() else ""


def _include_target(line):
    words = line.text.split(None, 1)
    if len(words) < 2:
        raise NetlistError(f"{line.where}: include without a file name")
    target = words[1].strip()
    if target[:1] in "\"'":
        quote = target[0]
        end = target.find(quote, 1)
        if end < 0:
            raise NetlistError(f"{line.where}: unclosed quote in {line.text.strip()}")
        target = target[1:end]
    else:
        target = target.split()[0]
    path = Path(target)
    if not path.is_absolute():
        path = line.path.parent / path
    return path.resolve()


def _read_lines(path, seen=(), origin=None):
    """Every line of a file, with .include lines replaced by the file they name."""
    path = Path(path).resolve()
    if not path.is_file():
        where = f"{origin.where}: included file" if origin else "netlist"
        raise NetlistError(f"{where} {path} not found")
    if path in seen:
        raise NetlistError(f"{origin.where}: include loop through {path}")
    lines = []
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = _Line(path, number, text)
        if _keyword(line) in (".include", ".inc"):
            lines += _read_lines(_include_target(line), (*seen, path), line)
        else:
            lines.append(line)
    return lines


def physical_lines(path):
    """Text of every line of a netlist, includes followed."""
    return [line.text for line in _read_lines(path)]


# -- Subcircuit blocks ---------------------------------------------------------

def _is_comment(text):
    stripped = text.strip()
    return not stripped or stripped.startswith("*")


def _blocks(lines, path):
    """Split the lines into subckt blocks, each from .subckt to .ends."""
    blocks, current = [], None
    for line in lines:
        keyword = _keyword(line)
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{line.where}: .subckt inside subckt {current[0].text.split()[1]}"
                                   f" opened at {current[0].where}")
            words = line.text.split()
            if len(words) < 2:
                raise NetlistError(f"{line.where}: .subckt without a name")
            current = [line]
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{line.where}: .ends outside a subckt")
            current.append(line)
            blocks.append(current)
            current = None
        elif current is not None:
            current.append(line)
    if current is not None:
        raise NetlistError(f"{current[0].where}: subckt {current[0].text.split()[1]} is never "
                           f"closed by .ends in {path}")
    return blocks


def _select(blocks, path, name):
    names = [block[0].text.split()[1] for block in blocks]
    if not blocks:
        raise NetlistError(f"no .subckt in {path}")
    if name is None:
        if len(blocks) > 1:
            raise NetlistError(f"{path} holds {len(blocks)} subckts ({', '.join(names)}), "
                               f"so the cell name must be given")
        return blocks[0]
    chosen = [block for block, found in zip(blocks, names) if found.lower() == name.lower()]
    if not chosen:
        raise NetlistError(f"no subckt {name} in {path} (found {', '.join(names)})")
    if len(chosen) > 1:
        raise NetlistError(f"subckt {name} is defined {len(chosen)} times in {path}")
    return chosen[0]


# -- Element lines -------------------------------------------------------------

def split_comment(text):
    """A physical line cut into its words and its inline comment, as ngspice cuts it."""
    match = _INLINE_COMMENT.search(text)
    if match is None:
        return text, ""
    return text[:match.start()], text[match.start():]


def element_spans(texts, where):
    """Each element as the indices of the lines that carry its words, and those words joined."""
    spans = []
    for index, text in enumerate(texts):
        if _is_comment(text):
            continue
        words = split_comment(text)[0].strip()
        if not words:
            continue
        if words.startswith("+"):
            if not spans:
                raise NetlistError(f"{where(index)}: continuation line with nothing to continue")
            words = words[1:].strip()
            if words:
                indices, joined = spans[-1]
                spans[-1] = ([*indices, index], f"{joined} {words}")
        else:
            spans.append(([index], words))
    return spans


def _logical_lines(block):
    """Joined element lines of a block, each with the line it starts on."""
    body = block[1:-1]
    spans = element_spans([line.text for line in body], lambda index: body[index].where)
    return [(body[indices[0]], words) for indices, words in spans]


def spice_value(text, what):
    """A number with at most one scale suffix, read as ngspice reads it."""
    match = _NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read {what} value {text!r}, expected a number "
                           f"with at most one scale suffix ({' '.join(SCALES)})")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def _number(text, what, line):
    try:
        return spice_value(text, what)
    except NetlistError as error:
        raise NetlistError(f"{line.where}: {error}") from None


def _microns(text, what, line):
    """Plain numbers only, because a unit suffix would turn microns into metres."""
    value = float(text) if _PLAIN.match(text) else math.nan
    if not math.isfinite(value) or value <= 0:
        raise NetlistError(f"{line.where}: {what} is {text!r}, expected a plain number in um")
    return value


def _transistor(line, text):
    words = _EQUALS.sub("=", text).split()
    positional = [word for word in words if "=" not in word]
    keyed = words[len(positional):]
    if any("=" not in word for word in keyed) or words[:len(positional)] != positional:
        raise NetlistError(f"{line.where}: cannot read transistor line {text!r}")
    if len(positional) < NODE_COUNT + 2:
        raise NetlistError(f"{line.where}: transistor {words[0]} has {len(positional) - 2} nodes, "
                           f"needs {NODE_COUNT} and a model")
    if len(positional) > NODE_COUNT + 2:
        raise NetlistError(f"{line.where}: transistor {words[0]} has {len(positional) - 2} nodes, "
                           f"expected {NODE_COUNT}")
    name, drain, gate, source, bulk, model = positional
    try:
        kind = device_type(model)
    except KitError as error:
        raise NetlistError(f"{line.where}: {error}") from None

    params = {}
    for word in keyed:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"{line.where}: cannot read parameter {word!r} of {name}")
        if key.lower() in (known.lower() for known in params):
            raise NetlistError(f"{line.where}: parameter {key} of {name} is given twice")
        params[key] = value
    lowered = {key.lower(): value for key, value in params.items()}

    # one device of the drawn size only
    for key in MULTIPLIERS:
        if key in lowered and _number(lowered[key], f"{name} {key}", line) != 1:
            raise NetlistError(f"{line.where}: transistor {name} has {key}={lowered[key]}, but only 1 "
                               f"is supported, as VTH and the calibration assume one device of the drawn size")

    sizes = {}
    for size in ("w", "l"):
        if size not in lowered:
            raise NetlistError(f"{line.where}: transistor {name} has no {size}")
        sizes[size] = _microns(lowered[size], f"{name} {size}", line)
    return Device(name, model, drain, gate, source, bulk, sizes["w"], sizes["l"], params, kind)


def _capacitor(line, text):
    words = text.split()
    if len(words) != 4:
        raise NetlistError(f"{line.where}: cannot read capacitor line {text!r}")
    name, node1, node2, value = words
    return (name, node1, node2, _number(value, f"{name} capacitance", line))


# -- Reader --------------------------------------------------------------------

def read_cell(path, name=None):
    path = Path(path)
    block = _select(_blocks(_read_lines(path), path), path, name)
    head, tail = block[0], block[-1]

    head_words = _EQUALS.sub("=", split_comment(head.text)[0]).split()
    cell_name = head_words[1]
    ports = []
    for word in head_words[2:]:
        if "=" in word:
            break
        ports.append(word)
    end_words = split_comment(tail.text)[0].split()
    if len(end_words) > 1 and end_words[1].lower() != cell_name.lower():
        raise NetlistError(f"{tail.where}: .ends {end_words[1]} closes subckt {cell_name}")

    devices, capacitors, names = [], [], {}
    for line, text in _logical_lines(block):
        element = text.split()[0]
        letter = element[0].upper()
        if letter == "X":
            devices.append(_transistor(line, text))
        elif letter == "C":
            capacitors.append(_capacitor(line, text))
        else:
            raise NetlistError(f"{line.where}: cannot read {text!r} in subckt {cell_name}, "
                               f"only transistors (X) and capacitors (C) are expected")
        if element in names:
            raise NetlistError(f"{line.where}: element {element} repeats {names[element]}")
        names[element] = line.where

    if not devices:
        raise NetlistError(f"no transistor in subckt {cell_name} ({head.where})")
    return Cell(cell_name, ports, devices, capacitors, [line.text for line in block], path)


# -- Stages --------------------------------------------------------------------

def _touches(device, rail):
    return rail in (device.drain, device.source)


def stages(cell, rails=RAILS):
    """Channel-connected stages; gates and rails never join two devices."""
    supply, ground = rails[0], rails[1]
    parent = list(range(len(cell.devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # join devices through shared channel nets
    owner = {}
    for index, device in enumerate(cell.devices):
        for net in (device.drain, device.source):
            if net in rails:
                continue
            if net in owner:
                parent[root(index)] = root(owner[net])
            else:
                owner[net] = index

    # number stages by their first device
    groups = {}
    for index in range(len(cell.devices)):
        groups.setdefault(root(index), []).append(cell.devices[index])

    result = []
    for number, members in enumerate(groups.values()):
        nets = {net for device in members for net in (device.drain, device.source)
                if net not in rails}
        result.append(Stage(
            index=number,
            devices=tuple(device.name for device in members),
            nets=tuple(sorted(nets)),
            pull_up=tuple(device.name for device in members if _touches(device, supply)),
            pull_down=tuple(device.name for device in members if _touches(device, ground)),
        ))
    return result
