# -----------------------------------------------------------------------------
# netlist.py
# Cell netlist reader and channel-connected stages
# -----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from wearout.kit import RAILS, KitError, device_type

NODE_COUNT = 4

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                     re.IGNORECASE)
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
_EQUALS = re.compile(r"\s*=\s*")
_INLINE_COMMENT = re.compile(r"(\s\$|;).*$")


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

def _logical_lines(block):
    """Join continuation lines and drop comments; each result keeps its first line."""
    joined = []
    for line in block[1:-1]:
        if _is_comment(line.text):
            continue
        text = _INLINE_COMMENT.sub("", line.text).strip()
        if not text:
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{line.where}: continuation line with nothing to continue")
            first, previous = joined[-1]
            joined[-1] = (first, f"{previous} {text[1:].strip()}")
        else:
            joined.append((line, text))
    return joined


def _number(text, what, line):
    match = _NUMBER.match(text)
    if not match:
        raise NetlistError(f"{line.where}: cannot read {what} value {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2) and match.group(2).lower()]


def _microns(text, what, line):
    """Plain numbers only, because a unit suffix would turn microns into metres."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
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
        if key in params:
            raise NetlistError(f"{line.where}: parameter {key} of {name} is given twice")
        params[key] = value
    lowered = {key.lower(): value for key, value in params.items()}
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

    head_words = _EQUALS.sub("=", head.text).split()
    cell_name = head_words[1]
    ports = []
    for word in head_words[2:]:
        if "=" in word:
            break
        ports.append(word)
    end_words = tail.text.split()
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
