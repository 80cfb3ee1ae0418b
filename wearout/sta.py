# -----------------------------------------------------------------------------
# sta.py
# OpenSTA runs of sensitised paths
# -----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

STA = "sta"
SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "paths.tcl"
TIMEOUT_S = 300
END_MARK = "wearout_sta_done"
SETUP_FILE = "paths_setup.tcl"
LOG_FILE = "sta.log"

_PROBLEM_LINE = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
_ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
_EDGES = {"^": "rise", "v": "fall"}


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class StaPath:
    name: str
    edge: str                   # edge of the start input
    arrival: float              # max path, seconds
    early: float                # min path, seconds
    end_edge: str
    pins: tuple


# -- Setup ---------------------------------------------------------------------

def _braced(text):
    text = str(text)
    if any(mark in text for mark in "{}\\\n"):
        raise StaError(f"{text!r} cannot be written as a braced Tcl word")
    return "{" + text + "}"


def setup_text(liberty, verilog, top, spef, slew_ns, load_pf, paths):
    """Tcl setup of sta/paths.tcl; paths are SensitisedPath objects."""
    lines = [f"set {name} {_braced(Path(value).resolve())}"
             for name, value in (("liberty", liberty), ("verilog", verilog), ("spef", spef))]
    lines += [f"set top {_braced(top)}", f"set input_slew {slew_ns!r}", f"set output_load {load_pf!r}",
              "set paths {"]
    for path in paths:
        cases = " ".join(f"{port} {level}" for port, level in path.case)
        sides = " ".join(f"{stage.instance} {pin} {stage.output_pin}" for stage in path.stages
                         for pin in stage.side_pins)
        lines.append(f"    {{{path.name} {path.start} {path.end} {{{cases}}} {{{sides}}}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


# -- Run -----------------------------------------------------------------------

def run_session(script, work_dir, log, end_mark, env=None, what="sta"):
    """One sta session in batch mode; a warning or error line, a non-zero exit, a time-out or a log
    without the end mark fails."""
    executable = shutil.which(STA)
    if executable is None:
        raise StaError(f"{STA} not found on PATH")
    if not Path(script).is_file():
        raise StaError(f"STA script {script} not found")
    log = Path(log)
    log.unlink(missing_ok=True)
    try:
        run = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(Path(script).resolve())],
                             cwd=work_dir, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, text=True, errors="replace", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StaError(f"{what}: sta did not finish within {TIMEOUT_S} s") from None
    except OSError as error:
        raise StaError(f"{executable} cannot be run: {error}") from None
    log.write_text(run.stdout)
    problems = [line.strip() for line in run.stdout.splitlines() if _PROBLEM_LINE.search(line)]
    if problems:
        raise StaError(f"{what}: sta log {log}: " + "; ".join(problems[:6]))
    if run.returncode:
        raise StaError(f"{what}: sta exit status {run.returncode}, log {log}")
    if not any(line.strip() == end_mark for line in run.stdout.splitlines()):
        raise StaError(f"{what}: sta stopped before {end_mark}, log {log}")
    return run.stdout


def run_sta(setup, work_dir, script=SCRIPT):
    """Runs sta/paths.tcl on a setup text."""
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    setup_path = work_dir / SETUP_FILE
    setup_path.write_text(setup)
    env = dict(os.environ, WEAROUT_PATHS_SETUP=str(setup_path.resolve()))
    return run_session(script, work_dir, work_dir / LOG_FILE, END_MARK, env)


# -- Report --------------------------------------------------------------------

def _check_annotation(output):
    counts = {}
    for line in output.splitlines():
        match = _ANNOTATION.match(line.strip())
        if match:
            counts[match.group(2)] = int(match.group(1))
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise StaError(f"sta printed no count of {kind} drivers")
        if counts[kind]:
            raise StaError(f"sta found {counts[kind]} {kind} drivers, so the SPEF does not cover the design")


def read_paths(output, paths):
    """One StaPath per path and start edge; min and max must run through the sensitised pins."""
    _check_annotation(output)
    counts, arrivals, pins = {}, {}, {}
    for line in output.splitlines():
        words = line.split()
        if not words or not words[0].startswith("wearout_") or words[0] == END_MARK:
            continue
        kind = words[0]
        if len(words) < 4:
            raise StaError(f"sta line {line!r} is cut short")
        key = tuple(words[1:4])
        if kind == "wearout_count":
            if len(words) != 5 or not words[4].isdigit():
                raise StaError(f"sta line {line!r} is not a count")
            counts[key] = int(words[4])
        elif kind == "wearout_arrival":
            if len(words) != 6 or words[5] not in _EDGES:
                raise StaError(f"sta line {line!r} is not an arrival and an edge")
            try:
                arrivals[key] = (float(words[4]), _EDGES[words[5]])
            except ValueError:
                raise StaError(f"sta line {line!r}: {words[4]} is not a number") from None
        elif kind == "wearout_pins":
            pins[key] = tuple(words[4:])
        else:
            raise StaError(f"sta line {line!r} is not read")

    found = {}
    for path in paths:
        for edge in ("rise", "fall"):
            where = f"path {path.name}, {edge} at {path.start}"
            for min_max in ("max", "min"):
                key = (path.name, edge, min_max)
                if counts.get(key) != 1 or key not in arrivals or key not in pins:
                    raise StaError(f"{where}: sta reported {counts.get(key, 'no')} {min_max} paths, expected one")
            (late, end_edge), (early, early_edge) = (arrivals[(path.name, edge, min_max)] for min_max in ("max", "min"))
            for value in (late, early):
                if not (math.isfinite(value) and value > 0):
                    raise StaError(f"{where}: sta arrival {value!r} s is not a positive number")
            for min_max, found_edge in (("max", end_edge), ("min", early_edge)):
                if found_edge != path.end_edge(edge):
                    raise StaError(f"{where}: sta gives a {found_edge} at {path.end} on the {min_max} path, the logic "
                                   f"a {path.end_edge(edge)}")
                timed = pins[(path.name, edge, min_max)]
                if timed != path.pins:
                    raise StaError(f"{where}: sta timed {' '.join(timed)} as the {min_max} path, not the sensitised "
                                   f"{' '.join(path.pins)}")
            found[(path.name, edge)] = StaPath(path.name, edge, late, early, end_edge, path.pins)
    return found
