# -----------------------------------------------------------------------------
# design.py
# Gate-level Verilog designs, logic and sensitised paths
# -----------------------------------------------------------------------------
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from wearout.liberty import LibertyError, read_cell
from wearout.logic import LogicError, parse


class DesignError(RuntimeError):
    pass


# Brute force over more side inputs than this would take minutes in Python.
MAX_FREE_INPUTS = 16

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
_COMMENTS = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_MODULE = re.compile(r"\bmodule\s+([A-Za-z_]\w*)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
_INSTANCE = re.compile(r"([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)\Z", re.S)
_CONNECTION = re.compile(r"\s*\.\s*([A-Za-z_]\w*)\s*\(\s*([^()]*?)\s*\)\s*\Z", re.S)
_DECLARATION = re.compile(r"(input|output|wire)\b\s*(?:wire\b)?\s*(.*)\Z", re.S)


# -- Design --------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple                 # (pin, net) in the order written

    def net(self, pin):
        for name, net in self.pins:
            if name == pin:
                return net
        raise DesignError(f"instance {self.name} has no connection to pin {pin}")


@dataclass(frozen=True)
class Design:
    top: str
    inputs: tuple
    outputs: tuple
    wires: tuple
    instances: tuple
    source: Path

    @property
    def nets(self):
        return self.inputs + self.outputs + self.wires

    @property
    def cell_names(self):
        return tuple(sorted({instance.cell for instance in self.instances}))

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise DesignError(f"{self.top} has no instance {name}")


def _names(text, where):
    names = [name.strip() for name in text.split(",")]
    for name in names:
        if "[" in name or ":" in name:
            raise DesignError(f"{where}: buses are not read ({name})")
        if not _NAME.match(name):
            raise DesignError(f"{where}: {name!r} is not a plain Verilog name")
    return names


def _declare(kind, text, where, declared):
    for name in _names(text, where):
        if name in declared and not (kind == "wire" and declared[name] in ("input", "output")):
            raise DesignError(f"{where}: {name} is declared twice")
        if kind != "wire" or name not in declared:
            declared[name] = kind


def read_design(path, top=None):
    """Ports, wires and named-pin instances of one structural module."""
    path = Path(path)
    try:
        text = _COMMENTS.sub(" ", path.read_text())
    except FileNotFoundError:
        raise DesignError(f"design {path} not found") from None
    modules = {match.group(1): match for match in _MODULE.finditer(text)}
    if not modules:
        raise DesignError(f"{path} holds no module")
    if top is None:
        if len(modules) != 1:
            raise DesignError(f"{path} holds {len(modules)} modules; name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise DesignError(f"{path} holds no module {top}")
    match = modules[top]
    where = f"{path} module {top}"

    # ports, both in the header and in the body
    declared, order = {}, []
    header = match.group(2).strip()
    if header:
        kind = None
        for item in header.split(","):
            item = item.strip()
            found = _DECLARATION.match(item)
            if found and found.group(1) in ("input", "output"):
                kind, item = found.group(1), found.group(2)
            if kind is not None:
                _declare(kind, item, where, declared)
            order += _names(item, where)

    instances = []
    for statement in match.group(3).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        found = _DECLARATION.match(statement)
        if found:
            _declare(found.group(1), found.group(2), where, declared)
            continue
        if statement.startswith(("assign", "always", "reg", "parameter", "localparam", "generate")):
            raise DesignError(f"{where}: only instances are read, not {statement.split()[0]}")
        instance = _INSTANCE.match(statement)
        if not instance:
            raise DesignError(f"{where}: statement {statement!r} is not read")
        cell, name, body = instance.groups()
        pins = []
        for item in body.split("),"):
            item = item.strip()
            if not item:
                continue
            connection = _CONNECTION.match(item if item.endswith(")") else item + ")")
            if not connection:
                raise DesignError(f"{where}: instance {name}: {item!r} is not a named pin connection")
            pin, net = connection.groups()
            if not _NAME.match(net):
                raise DesignError(f"{where}: instance {name} pin {pin}: {net!r} is not a plain net name")
            pins.append((pin, net))
        if len({pin for pin, _ in pins}) != len(pins):
            raise DesignError(f"{where}: instance {name} connects a pin twice")
        instances.append(Instance(name, cell, tuple(pins)))

    inputs = tuple(name for name in order if declared.get(name) == "input")
    outputs = tuple(name for name in order if declared.get(name) == "output")
    undeclared = [name for name in order if name not in declared]
    if undeclared:
        raise DesignError(f"{where}: ports {', '.join(undeclared)} have no direction")
    body_ports = [name for name, kind in declared.items() if kind in ("input", "output") and name not in order]
    if body_ports:
        raise DesignError(f"{where}: {', '.join(body_ports)} are declared but are not in the port list")
    wires = tuple(name for name, kind in declared.items() if kind == "wire")
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names):
        raise DesignError(f"{where}: an instance name is used twice")
    if not instances:
        raise DesignError(f"{where} holds no instance")

    # SPICE reads names without case, so no two may differ in case alone
    folded = [name.lower() for name in inputs + outputs + wires]
    if len(set(folded)) != len(folded):
        raise DesignError(f"{where}: two net names differ only in case")
    for instance in instances:
        for pin, net in instance.pins:
            if net not in declared:
                raise DesignError(f"{where}: instance {instance.name} pin {pin} uses the undeclared net {net}")
    return Design(top, inputs, outputs, wires, tuple(instances), path)


# -- Cells ---------------------------------------------------------------------

@dataclass(frozen=True)
class CellLogic:
    name: str
    inputs: tuple
    outputs: dict               # output pin -> expression


def cell_logic(cell_names):
    """Input pins and output functions of the cells, from their Liberty groups."""
    cells = {}
    for name in cell_names:
        try:
            cell = read_cell(name)
            outputs = {pin: parse(cell.pin(pin).function) for pin in cell.outputs}
        except (LibertyError, LogicError) as error:
            raise DesignError(f"cell {name}: {error}") from None
        if any(cell.pin(pin).function is None for pin in cell.outputs):
            raise DesignError(f"cell {name} has an output without a function")
        cells[name] = CellLogic(name, cell.inputs, outputs)
    return cells


# -- Connectivity --------------------------------------------------------------

@dataclass(frozen=True)
class Connectivity:
    driver: dict                # net -> ("port", name) or (instance, pin)
    loads: dict                 # net -> [(instance, pin), ...] and ("port", name) for outputs
    order: tuple                # instances, each after those that drive it


def connect(design, cells):
    """Drivers, loads and a topological order; every pin connected, one driver per net, no loop."""
    driver = {name: ("port", name) for name in design.inputs}
    loads = {net: [] for net in design.nets}
    for instance in design.instances:
        if instance.cell not in cells:
            raise DesignError(f"instance {instance.name}: cell {instance.cell} is not in the library")
        logic = cells[instance.cell]
        pins = dict(instance.pins)
        known = set(logic.inputs) | set(logic.outputs)
        strangers = sorted(set(pins) - known)
        if strangers:
            raise DesignError(f"instance {instance.name}: {instance.cell} has no pin {', '.join(strangers)}")
        missing = sorted(known - set(pins))
        if missing:
            raise DesignError(f"instance {instance.name}: pins {', '.join(missing)} are not connected")
        for pin in logic.outputs:
            net = pins[pin]
            if net in driver:
                raise DesignError(f"net {net} has two drivers, {_label(driver[net])} and {instance.name}/{pin}")
            driver[net] = (instance.name, pin)
        for pin in logic.inputs:
            loads[pins[pin]].append((instance.name, pin))
    for name in design.outputs:
        loads[name].append(("port", name))
    undriven = [net for net in design.nets if net not in driver and loads[net]]
    if undriven:
        raise DesignError(f"{design.top}: nets {', '.join(undriven)} have no driver")
    floating = [net for net in design.nets if not loads[net]]
    if floating:
        raise DesignError(f"{design.top}: nets {', '.join(floating)} drive nothing")

    # topological order
    ready = set(design.inputs)
    order, pending = [], list(design.instances)
    while pending:
        placed = [instance for instance in pending
                  if all(instance.net(pin) in ready for pin in cells[instance.cell].inputs)]
        if not placed:
            raise DesignError(f"{design.top}: instances {', '.join(i.name for i in pending)} form a loop "
                              f"or hang on an undriven net")
        for instance in placed:
            order.append(instance)
            ready.update(instance.net(pin) for pin in cells[instance.cell].outputs)
        done = {instance.name for instance in placed}
        pending = [instance for instance in pending if instance.name not in done]
    return Connectivity(driver, loads, tuple(order))


def _label(end):
    kind, name = end
    return name if kind == "port" else f"{kind}/{name}"


def evaluate(design, cells, connectivity, levels):
    """Level of every net for the given levels of all primary inputs."""
    missing = [name for name in design.inputs if name not in levels]
    if missing:
        raise DesignError(f"no level for inputs {', '.join(missing)}")
    values = {name: bool(levels[name]) for name in design.inputs}
    for instance in connectivity.order:
        logic = cells[instance.cell]
        pins = {pin: values[instance.net(pin)] for pin in logic.inputs}
        for pin, expression in logic.outputs.items():
            values[instance.net(pin)] = expression.evaluate(pins)
    return values


def input_cone(design, cells, connectivity, net):
    """Primary inputs on which a net depends through the instances."""
    instances = {instance.name: instance for instance in design.instances}
    cone, seen, stack = set(), set(), [net]
    while stack:
        current = stack.pop()
        if current in seen:
            continue
        seen.add(current)
        kind, pin = connectivity.driver[current]
        if kind == "port":
            cone.add(pin)
            continue
        instance = instances[kind]
        stack += [instance.net(name) for name in cells[instance.cell].inputs]
    return cone


# -- Sensitised paths ----------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_net: str
    output_net: str
    side_pins: tuple            # the other inputs, held constant


@dataclass(frozen=True)
class SensitisedPath:
    name: str
    start: str
    end: str
    case: tuple                 # (input, level) of every other primary input
    stages: tuple
    positive: bool              # the end moves with the start

    @property
    def pins(self):
        """Pin names in STA's order and spelling, start port first."""
        names = [self.start]
        for stage in self.stages:
            names += [f"{stage.instance}/{stage.input_pin}", f"{stage.instance}/{stage.output_pin}"]
        return tuple(names + [self.end])

    def end_edge(self, edge):
        return edge if self.positive else {"rise": "fall", "fall": "rise"}[edge]


def _trace(design, cells, connectivity, low, high, start, end):
    """Stages from start to end when exactly one input of each stage toggles, else None."""
    instances = {instance.name: instance for instance in design.instances}
    stages, net = [], end
    while net != start:
        kind, output_pin = connectivity.driver[net]
        if kind == "port":
            return None
        instance = instances[kind]
        toggled = [pin for pin in cells[instance.cell].inputs if low[instance.net(pin)] != high[instance.net(pin)]]
        if len(toggled) != 1:
            return None
        input_net = instance.net(toggled[0])
        side = tuple(pin for pin in cells[instance.cell].inputs if pin != toggled[0])
        stages.append(Stage(instance.name, instance.cell, toggled[0], output_pin, input_net, net, side))
        net = input_net
    return tuple(reversed(stages))


def sensitise(design, cells, connectivity, name, start, end, through=()):
    """The first case, in binary count order, that carries start to end along one path through every pin of through.

    Inputs outside the end's cone are held low. A case qualifies when the end
    toggles with the start and every stage back from the end has exactly one
    toggling input, so that every side input on the path is constant.
    """
    if start not in design.inputs:
        raise DesignError(f"path {name}: {start} is not a primary input of {design.top}")
    if end not in design.outputs:
        raise DesignError(f"path {name}: {end} is not a primary output of {design.top}")
    cone = input_cone(design, cells, connectivity, end)
    if start not in cone:
        raise DesignError(f"path {name}: {end} does not depend on {start}")
    free = [pin for pin in design.inputs if pin in cone and pin != start]
    if len(free) > MAX_FREE_INPUTS:
        raise DesignError(f"path {name}: {len(free)} side inputs in the cone of {end}, more than the "
                          f"{MAX_FREE_INPUTS} that are searched")
    held = {pin: 0 for pin in design.inputs if pin not in cone}
    for count in itertools.product((0, 1), repeat=len(free)):
        levels = {**held, **dict(zip(free, count))}
        low = evaluate(design, cells, connectivity, {**levels, start: 0})
        high = evaluate(design, cells, connectivity, {**levels, start: 1})
        if low[end] == high[end]:
            continue
        stages = _trace(design, cells, connectivity, low, high, start, end)
        if stages is None:
            continue
        path = SensitisedPath(name, start, end, tuple((pin, levels[pin]) for pin in design.inputs if pin != start),
                              stages, high[end])
        if all(pin in path.pins for pin in through):
            return path
    where = f" through {', '.join(through)}" if through else ""
    raise DesignError(f"path {name}: no level of {', '.join(free) or 'no side input'} carries {start} to {end} "
                      f"along a single path{where}")
