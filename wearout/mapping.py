# -----------------------------------------------------------------------------
# mapping.py
# Yosys mapping of a design onto one Liberty
# -----------------------------------------------------------------------------
import json
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from string import Template

YOSYS        = "yosys"
TIMEOUT_S    = 300
SCRIPT_FILE  = "mapping.ys"
LOG_FILE     = "mapping.log"
NETLIST_FILE = "mapping.json"

# The merged SCL cache is off. Yosys 0.69 reuses it for a Liberty rewritten in place
# with the same size and modification time, and maps with the old file's functions.
SCRIPT = Template("""\
libcache -scl -disable
read_verilog "${design}"
synth -top ${top}
abc -liberty "${liberty}"
opt_clean
stat -liberty "${liberty}"
write_json "${netlist}"
""")

_COMMENT = re.compile(r"/\*.*?\*/", re.S)
_CELL_GROUP = re.compile(r'\bcell\s*\(\s*"?([^"\s()]+)"?\s*\)\s*\{')

# ABC prints its reasons outside the Yosys log, so both streams are read together
_PROBLEM_LINE = re.compile(r"^ERROR:|ABC failed with status|\bcannot\b", re.IGNORECASE)
_END_LINE = re.compile(r"^End of script\.", re.MULTILINE)


class MappingError(RuntimeError):
    pass


@dataclass(frozen=True)
class MappingResult:
    liberty: Path
    top: str
    cells: dict                     # instances per cell type of the mapped top module
    library_cells: frozenset
    returncode: int = 0
    problems: tuple = ()            # error lines of the Yosys and ABC output
    log: Path | None = None
    netlist: Path | None = None


# -- Library -------------------------------------------------------------------

def library_cells(liberty):
    """Names of the cell groups of a Liberty file."""
    path = Path(liberty)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MappingError(f"Liberty {path} not found") from None
    except OSError as error:
        raise MappingError(f"Liberty {path} cannot be read: {error}") from None
    names = frozenset(_CELL_GROUP.findall(_COMMENT.sub(" ", text)))
    if not names:
        raise MappingError(f"Liberty {path} holds no cell group")
    return names


# -- Netlist -------------------------------------------------------------------

def top_cells(netlist, top):
    """Instance count per cell type of one module of a Yosys JSON netlist."""
    try:
        data = json.loads(Path(netlist).read_text())
    except FileNotFoundError:
        raise MappingError(f"Yosys wrote no netlist {netlist}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MappingError(f"netlist {netlist} cannot be read: {error}") from None
    try:
        cells = data["modules"][top]["cells"]
        return dict(Counter(cell["type"] for cell in cells.values()))
    except (KeyError, TypeError, AttributeError):
        raise MappingError(f"netlist {netlist} holds no readable module {top}") from None


# -- Mapping -------------------------------------------------------------------

def map_design(liberty, design, top, work_dir):
    """Maps a design onto one Liberty with Yosys and abc. The result must pass check_mapping before use."""
    liberty, design, work_dir = Path(liberty).resolve(), Path(design).resolve(), Path(work_dir).resolve()
    if not design.is_file():
        raise MappingError(f"design {design} not found")
    library = library_cells(liberty)
    yosys = shutil.which(YOSYS)
    if yosys is None:
        raise MappingError(f"{YOSYS} not found on PATH")

    # script
    work_dir.mkdir(parents=True, exist_ok=True)
    script, log, netlist = work_dir / SCRIPT_FILE, work_dir / LOG_FILE, work_dir / NETLIST_FILE
    for path in (liberty, design, netlist):
        if '"' in str(path) or "\n" in str(path):
            raise MappingError(f"path {path!r} cannot be quoted in a Yosys script")
    if not re.fullmatch(r"[A-Za-z_][\w$]*", top):
        raise MappingError(f"top module name {top!r} is not a plain Verilog name")
    script.write_text(SCRIPT.substitute(design=design, top=top, liberty=liberty, netlist=netlist))

    # the netlist of an earlier run must never be read as this run's
    netlist.unlink(missing_ok=True)

    # run
    try:
        run = subprocess.run([yosys, "-s", str(script)], cwd=work_dir, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, errors="replace", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{liberty}: Yosys did not finish within {TIMEOUT_S} s") from None
    except OSError as error:
        raise MappingError(f"{yosys} cannot be run: {error}") from None
    log.write_text(run.stdout)

    problems = tuple(line.strip() for line in run.stdout.splitlines() if _PROBLEM_LINE.search(line))
    if run.returncode or problems:
        return MappingResult(liberty, top, {}, library, run.returncode, problems, log)
    if not _END_LINE.search(run.stdout):
        raise MappingError(f"{liberty}: Yosys log {log} has no end of script")
    return MappingResult(liberty, top, top_cells(netlist, top), library, 0, (), log, netlist)


def check_mapping(result, library_cells):
    """Refuses a failed run, an empty netlist and every instance of a cell outside the library."""
    if result.returncode or result.problems:
        reasons = "; ".join(result.problems) or "no error line in the output"
        raise MappingError(f"{result.liberty}: mapping failed, Yosys exit status {result.returncode}: {reasons}")
    library = {library_cells} if isinstance(library_cells, str) else set(library_cells)
    if not library:
        raise MappingError(f"{result.liberty}: no library cells to check against")
    if sum(result.cells.values()) <= 0:
        raise MappingError(f"{result.liberty}: mapped {result.top} holds no cell")
    foreign = sorted(cell for cell, count in result.cells.items() if count and cell not in library)
    if foreign:
        listed = ", ".join(f"{cell} ({result.cells[cell]})" for cell in foreign)
        raise MappingError(f"{result.liberty}: mapped {result.top} holds cells that are not in the library: {listed}")
    return result.cells
