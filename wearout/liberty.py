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


def cell_group(cell, corner="tt_025C_1v80"):
    """The text of one cell group, cut out so that the 13 MB library is not parsed whole."""
    text = _text(shipped_liberty(corner))
    match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not match:
        raise LibertyError(f"cell {cell} not found in the shipped {corner} Liberty")
    depth, position = 1, match.end()
    while depth and position < len(text):
        brace = re.compile(r"[{}]").search(text, position)
        if brace is None:
            break
        depth += 1 if brace.group() == "{" else -1
        position = brace.end()
    if depth:
        raise LibertyError(f"cell {cell} is not closed in the shipped {corner} Liberty")
    return text[match.start():position]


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
