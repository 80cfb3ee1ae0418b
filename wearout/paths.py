# -----------------------------------------------------------------------------
# paths.py
# Timed paths in OpenSTA against ngspice
# -----------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wearout import kit
from wearout.design import cell_logic, connect, read_design, sensitise
from wearout.liberty import read_header
from wearout.netlist import read_cell as read_netlist
from wearout.nldm import RAMP_SEGMENTS
from wearout.spef import wire_capacitance, write_spef
from wearout.spice import Deck, render
from wearout.sta import read_paths, run_sta, setup_text

# Each path is within SHARE of its ngspice delay.
SHARE = 0.10

# Settling window after the input edge: the swing, a floor and the larger of a
# time per stage and a multiple of the STA delay, which fa_1 stages need. An
# end edge that does not end within SETTLE_SHARE of it is an error.
STAGE_WINDOW = 200e-12
STA_WINDOW = 2.0
SETTLE_FLOOR = 500e-12
SETTLE_SHARE = 0.8

# Against steps of 0.25 ps, a cap of 2 ps moved no path delay by more than
# 0.04 ps. The transient runs a little past the window, because a measure at
# its very last point is out of interval.
MAX_STEP = 2e-12
FINAL_MARGIN = 10e-12

POWER = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
SET_KEYS = {"verilog", "top", "liberty", "netlist", "slew_ns", "load_pf", "path"}
PATH_KEYS = {"name", "from", "to", "through"}


class PathError(RuntimeError):
    pass


# -- Path sets -----------------------------------------------------------------

@dataclass(frozen=True)
class PathSpec:
    name: str
    start: str
    end: str
    through: tuple = ()


@dataclass(frozen=True)
class PathSet:
    verilog: Path
    top: str
    liberty: str                # pattern with {corner}
    netlist: str                # pattern with {corner} and {cell}
    slew_ns: float
    load_pf: float
    paths: tuple

    def liberty_of(self, corner):
        return Path(self.liberty.format(corner=corner.name))

    def netlist_of(self, corner, cell):
        return Path(self.netlist.format(corner=corner.name, cell=cell))


def load_path_set(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PathError(f"path set {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path}: {error}") from None
    unknown = sorted(set(data) - SET_KEYS)
    missing = sorted(SET_KEYS - set(data))
    if unknown or missing:
        raise PathError(f"{path}: unknown keys {unknown}, missing keys {missing}")
    paths = []
    for entry in data["path"]:
        wrong = sorted(set(entry) - PATH_KEYS) + sorted({"name", "from", "to"} - set(entry))
        if wrong:
            raise PathError(f"{path}: a path has unknown or missing keys {wrong}")
        paths.append(PathSpec(entry["name"], entry["from"], entry["to"], tuple(entry.get("through", ()))))
    names = [spec.name for spec in paths]
    if not paths or len(set(names)) != len(names):
        raise PathError(f"{path}: paths must be given, each under its own name")
    slew, load = float(data["slew_ns"]), float(data["load_pf"])
    if not (slew > 0 and load >= 0):
        raise PathError(f"{path}: slew_ns {slew} must be positive and load_pf {load} not negative")
    return PathSet(Path(data["verilog"]), data["top"], data["liberty"], data["netlist"], slew, load, tuple(paths))


# -- ngspice deck --------------------------------------------------------------

def node(net):
    return f"n_{net}"


@dataclass(frozen=True)
class EdgeTiming:
    start: float
    swing: float
    hold: float

    @property
    def stop(self):
        return self.start + self.swing + self.hold


def edge_timing(header, slew_ns, edge, stages, expected):
    """Input ramp and window of one edge; expected is the STA delay of the path in seconds."""
    swing = header.swing_time(slew_ns * 1e-9 / header.time_scale, edge) * header.time_scale
    hold = swing + SETTLE_FLOOR + max(STAGE_WINDOW * stages, STA_WINDOW * expected)
    return EdgeTiming(max(10e-12, 0.1 * swing), swing, hold)


def _levels(header, vdd, path, edge):
    out_edge = path.end_edge(edge)
    upper = header.thresholds[f"slew_upper_threshold_pct_{out_edge}"] / 100 * vdd
    lower = header.thresholds[f"slew_lower_threshold_pct_{out_edge}"] / 100 * vdd
    return (header.thresholds[f"input_threshold_pct_{edge}"] / 100 * vdd,
            header.thresholds[f"output_threshold_pct_{out_edge}"] / 100 * vdd,
            (lower, upper) if out_edge == "rise" else (upper, lower))


def path_deck(design, connectivity, path, header, corner, netlists, slew_ns, load_pf, expected, models=None):
    """Every cell of the design, the path's start driven by the library ramp, both edges measured at its end.

    expected maps each start edge to the STA delay, which sizes the window.
    """
    vdd = corner.vdd
    models = kit.header(corner) if models is None else models
    ports = {}
    for cell in design.cell_names:
        netlist = Path(netlists[cell])
        if not netlist.is_file():
            raise PathError(f"netlist {netlist} of {cell} not found")
        ports[cell] = read_netlist(netlist, cell).ports

    cells = []
    for instance in design.instances:
        pins = dict(instance.pins)
        nodes = []
        for port in ports[instance.cell]:
            if port in POWER:
                nodes.append(POWER[port])
            elif port in pins:
                nodes.append(node(pins[port]))
            else:
                raise PathError(f"instance {instance.name}: netlist port {port} of {instance.cell} is not connected")
        cells.append(f"x{instance.name} {' '.join(nodes)} {instance.cell}")
    capacitors = [f"cw_{net} {node(net)} 0 {wire_capacitance(connectivity, net):.6g}" for net in design.nets]
    capacitors += [f"cl_{name} {node(name)} 0 {load_pf * 1e-12:.6g}" for name in design.outputs]
    held = [f"v_{port} {node(port)} 0 {vdd * level:g}" for port, level in path.case]

    lines, measures = [], []
    for edge, low, high in (("rise", 0.0, vdd), ("fall", vdd, 0.0)):
        timing = edge_timing(header, slew_ns, edge, len(path.stages), expected[edge])
        out_edge = path.end_edge(edge)
        threshold_in, threshold_out, (first, second) = _levels(header, vdd, path, edge)
        wave = [(0.0, low)] + [(timing.start + timing.swing * step / RAMP_SEGMENTS,
                                low + (high - low) * step / RAMP_SEGMENTS) for step in range(RAMP_SEGMENTS + 1)]
        start, end = node(path.start), node(path.end)
        block = [
            f"meas tran delay_{edge} trig v({start}) val={threshold_in:.6g} {edge}=1 "
            f"targ v({end}) val={threshold_out:.6g} {out_edge}=1",
            f"meas tran slew_{edge} trig v({end}) val={first:.6g} {out_edge}=1 "
            f"targ v({end}) val={second:.6g} {out_edge}=1",
            f"meas tran final_{edge} find v({end}) at={timing.stop:.9g}",
        ]
        lines += ["alter @vstart[pwl] = [ " + " ".join(f"{t:.9g} {v:.9g}" for t, v in wave) + " ]",
                  f"tran {MAX_STEP:.9g} {timing.stop + FINAL_MARGIN:.9g} 0 {MAX_STEP:.9g}"] + block + ["destroy all"]
        measures += [line.split()[2] for line in block]
    netlist_lines = "\n".join(f".include {Path(netlists[cell]).resolve()}" for cell in design.cell_names)
    text = render("path.sp", models=models, netlists=netlist_lines, vdd=f"{vdd:g}", cells="\n".join(cells),
                  capacitors="\n".join(capacitors), start=node(path.start), held="\n".join(held) or "* none",
                  edges="\n".join(lines))
    return Deck(f"path {corner.name} {design.top} {path.name}", text, measures=tuple(measures))


def spice_delays(path, header, corner, slew_ns, expected, result):
    """Delay of both start edges in seconds; the end must settle at its rail inside the window."""
    delays = {}
    for edge in ("rise", "fall"):
        timing = edge_timing(header, slew_ns, edge, len(path.stages), expected[edge])
        out_edge = path.end_edge(edge)
        where = f"{corner.name} path {path.name}, {edge} at {path.start}"
        names = [f"{kind}_{edge}" for kind in ("delay", "slew", "final")]
        missing = [name for name in names if name not in result.measures]
        if missing:
            raise PathError(f"{where}: no measure {', '.join(missing)}")
        delay, slew, final = (result.measures[name] for name in names)
        if not (delay > 0 and slew > 0):
            raise PathError(f"{where}: delay {delay:g} s or slew {slew:g} s is not positive")
        span = (header.thresholds[f"slew_upper_threshold_pct_{out_edge}"]
                - header.thresholds[f"slew_lower_threshold_pct_{out_edge}"]) / 100.0
        if delay + slew / span > SETTLE_SHARE * timing.hold:
            raise PathError(f"{where}: the end edge ends {(delay + slew / span) * 1e12:.0f} ps after the input, "
                            f"past {SETTLE_SHARE:.0%} of the window of {timing.hold * 1e12:.0f} ps")
        target = corner.vdd if out_edge == "rise" else 0.0
        if abs(final - target) > 0.1 * corner.vdd:
            raise PathError(f"{where}: {path.end} ends at {final:.3f} V, not within 10% of {target:g} V")
        delays[edge] = delay
    return delays


# -- Comparison ----------------------------------------------------------------

def error_ratio(sta, spice):
    """Difference of the STA delay from ngspice over SHARE of the ngspice delay."""
    if not (math.isfinite(sta) and math.isfinite(spice)):
        raise PathError(f"STA {sta!r} s or ngspice {spice!r} s is not finite")
    if not spice > 0:
        raise PathError(f"ngspice delay {spice!r} s is not positive")
    return abs(sta - spice) / (SHARE * spice)


def worst(pairs):
    """Label and ratio of the worst of a mapping of label to (sta, spice)."""
    if not pairs:
        raise PathError("no path to compare")
    ratios = {label: error_ratio(*pair) for label, pair in pairs.items()}
    label = max(ratios, key=ratios.get)
    return label, ratios[label]


# -- Both tools ----------------------------------------------------------------

@dataclass(frozen=True)
class PathTiming:
    name: str
    edge: str
    end_edge: str
    stages: int
    sta: float                  # max path, seconds
    sta_min: float              # min path, seconds
    spice: float                # seconds

    @property
    def ratio(self):
        return error_ratio(self.sta, self.spice)


def time_paths(path_set, corner, work_dir, pool, models=None, netlists=None):
    """Sensitises every path of a set, then times it in OpenSTA on the corner's Liberty and in ngspice.

    netlists maps a cell to a netlist file that stands in for the set's own.
    """
    work_dir = Path(work_dir)
    liberty = path_set.liberty_of(corner)
    if not liberty.is_file():
        raise PathError(f"Liberty {liberty} not found; write the {corner.name} library first")
    header = read_header(liberty)
    design = read_design(path_set.verilog, path_set.top)
    cells = cell_logic(design.cell_names)
    connectivity = connect(design, cells)
    paths = [sensitise(design, cells, connectivity, spec.name, spec.start, spec.end, spec.through)
             for spec in path_set.paths]

    # OpenSTA
    spef = write_spef(design, connectivity, work_dir / f"{design.top}.spef")
    output = run_sta(setup_text(liberty, path_set.verilog, design.top, spef, path_set.slew_ns, path_set.load_pf,
                                paths), work_dir / "sta")
    timed = read_paths(output, paths)

    # ngspice
    netlists = {cell: path_set.netlist_of(corner, cell) for cell in design.cell_names} | (netlists or {})
    expected = {path.name: {edge: timed[(path.name, edge)].arrival for edge in ("rise", "fall")} for path in paths}
    decks = [path_deck(design, connectivity, path, header, corner, netlists, path_set.slew_ns, path_set.load_pf,
                       expected[path.name], models) for path in paths]
    results = pool.run(decks)

    timings = []
    for path, result in zip(paths, results):
        delays = spice_delays(path, header, corner, path_set.slew_ns, expected[path.name], result)
        for edge in ("rise", "fall"):
            found = timed[(path.name, edge)]
            timings.append(PathTiming(path.name, edge, path.end_edge(edge), len(path.stages), found.arrival,
                                      found.early, delays[edge]))
    return timings
