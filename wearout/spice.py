# -----------------------------------------------------------------------------
# spice.py
# ngspice batch runs, deck templates and result parsing
# -----------------------------------------------------------------------------
import hashlib
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

DECK_DIR = Path(__file__).resolve().parent.parent / "decks"
END_MARK = "wearout_done"
RAW_FILE = "out.raw"
SPICEINIT = "set num_threads=1\n"

# bumped whenever parsing or the stored values change, so that no old entry is reused
CACHE_FORMAT = "4"

_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\bfailed!|simulation\(s\) aborted|timestep too small"
                         r"|singular matrix", re.IGNORECASE)
_VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
_INCLUDE_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"?)([^\s\"]+)\2(\s+\S+)?", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    measures: tuple = ()
    raw: bool = False


@dataclass
class Result:
    measures: dict = field(default_factory=dict)
    vectors: dict = field(default_factory=dict)
    printed: dict = field(default_factory=dict)     # every finite value, by lower-case name
    cpu_seconds: float = 0.0                        # ngspice's own, none for a cached run
    cached: bool = False
    first_cpu_seconds: float | None = None          # a cached run's CPU when it was made, None if unrecorded

    @property
    def spent_cpu_seconds(self):
        """ngspice CPU of the run that made this result, here or when its cache entry was written."""
        return self.first_cpu_seconds if self.cached else self.cpu_seconds


# -- Templates -----------------------------------------------------------------

def render(template_name, **values):
    """Fill a deck template from decks/; every ${name} must be given."""
    path = DECK_DIR / template_name
    try:
        return Template(path.read_text()).substitute(values)
    except KeyError as missing:
        raise SpiceError(f"deck template {template_name} needs a value for {missing}") from None
    except FileNotFoundError:
        raise SpiceError(f"deck template {path} not found") from None


# -- Cache key -----------------------------------------------------------------

def _file_digest(path):
    # hashed on every call: a copy that keeps size and time must still miss
    return hashlib.sha256(path.read_bytes()).hexdigest()


def included_files(text, base=None, _seen=None):
    """Every file that a deck includes, followed through nested includes."""
    seen = [] if _seen is None else _seen
    for line in text.splitlines():
        match = _INCLUDE_LINE.match(line)
        if not match:
            continue
        keyword, target, section = match.group(1).lower(), match.group(3), match.group(4)

        # a one-word .lib opens a section of the file that holds it
        if keyword == "lib" and section is None:
            continue
        path = Path(target)
        if not path.is_absolute():
            if base is None:
                raise SpiceError(f"deck includes {target} by a relative path")
            path = base / path
        path = path.resolve()
        if not path.is_file():
            raise SpiceError(f"included file {path} not found")
        if path in seen:
            continue
        seen.append(path)
        included_files(path.read_text(errors="replace"), path.parent, seen)
    return seen


def _portable(text):
    """Text with the project's own folder taken out of its paths.

    signoff builds a planted fault in a copy of the project, so the same
    decks name another folder there; the key holds every included file's
    content, so the copy may share the cache where the content is the same."""
    root = str(Path.cwd().resolve()) + os.sep
    return text.replace(root, "<project>" + os.sep)


def cache_key(deck):
    digest = hashlib.sha256(CACHE_FORMAT.encode() + b"\0" + _portable(deck.text).encode())
    for path in included_files(deck.text):
        digest.update(_portable(str(path)).encode())
        digest.update(_file_digest(path).encode())
    return digest.hexdigest()


# -- Output parsing ------------------------------------------------------------

def parse_values(output):
    values = {}
    for line in output.splitlines():
        match = _VALUE_LINE.match(line)
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values


def read_raw(path):
    """Read a real-valued binary raw file into a dict of vectors."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    names, count_vars, count_points, flags = [], None, None, ""
    in_vars = False
    for line in header:
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip()
        elif line.startswith("No. Variables:"):
            count_vars = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            count_points = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            name = line.split()[1].lower()

            # ngspice writes a saved device vector @m...[id] as i(@m...[id])
            if name.startswith("i(@") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
    if "complex" in flags:
        raise SpiceError(f"{path} holds complex data")
    if count_vars is None or count_points is None or len(names) != count_vars:
        raise SpiceError(f"{path} has a garbled header")
    payload = data[marker + len(b"Binary:\n"):]
    if len(payload) % 8:
        raise SpiceError(f"{path} ends inside a value")
    body = np.frombuffer(payload, dtype="<f8")
    if body.size != count_vars * count_points:
        raise SpiceError(f"{path} holds {body.size} values, not {count_vars} x {count_points}")
    table = body.reshape(count_points, count_vars)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# -- Batch run -----------------------------------------------------------------

def prepare_run_dir(run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    # ngspice's start-up asks OpenMP for every core, and OMP_NUM_THREADS alone
    # does not stop it, so each run folder carries its own .spiceinit
    init = run_dir / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)
    return run_dir


def run_deck(deck, run_dir):
    """Run one deck in batch mode; any error, a missing value or no end mark raises."""
    if END_MARK not in deck.text:
        raise SpiceError(f"{deck.name}: the deck never prints {END_MARK}, so a cut-off run would pass")
    run_dir = prepare_run_dir(run_dir)
    deck_path = run_dir / "deck.sp"
    raw_path = run_dir / RAW_FILE
    deck_path.write_text(deck.text)
    raw_path.unlink(missing_ok=True)

    env = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             errors="replace")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = process.stdout
    (run_dir / "deck.log").write_text(output)

    errors = [line.strip() for line in output.splitlines() if _ERROR_LINE.search(line)]
    if process.returncode != 0 or errors:
        lines = output.strip().splitlines()
        message = "; ".join(errors[:6]) or (lines[-1] if lines else "no output")
        raise SpiceError(f"{deck.name}: ngspice exit {process.returncode}: {message}")
    if not any(line.strip() == END_MARK for line in output.splitlines()):
        raise SpiceError(f"{deck.name}: ngspice stopped before {END_MARK}")

    values = parse_values(output)
    result = Result(printed={name: value for name, value in values.items() if np.isfinite(value)},
                    cpu_seconds=cpu_seconds)
    for name in deck.measures:
        key = name.lower()
        if key not in values:
            raise SpiceError(f"{deck.name}: no value for measurement {name}")
        if not np.isfinite(values[key]):
            raise SpiceError(f"{deck.name}: measurement {name} is {values[key]}")
        result.measures[name] = values[key]
    if deck.raw:
        if not raw_path.is_file():
            raise SpiceError(f"{deck.name}: ngspice wrote no {RAW_FILE}")
        result.vectors = read_raw(raw_path)
    return result
