# -----------------------------------------------------------------------------
# nldm.py
# Delay, slew and pin capacitance by transient
# -----------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wearout import kit
from wearout.liberty import LibertyError
from wearout.logic import side_states
from wearout.netlist import read_cell as read_netlist
from wearout.spice import Deck, render

# Step cap: a fraction of the faster of the output's two limits, the input ramp
# near the switching point (about 5% of its swing) and an RC of 2 kohm into the
# load. A cap of a twentieth of the ramp alone put 150 ps of error on inv_1's
# slowest, lightest point, whose output switches well inside the input ramp.
STEP_FRACTION = 25
RAMP_SHARE = 0.05
STEP_RESISTANCE = 2e3
SELF_LOAD = 1e-15

# Settling window after each edge, from a pull resistance no cell here exceeds
# and a floor for the inner stages of multi-stage cells, whose delay the load
# does not set (fa_1's SUM ends about 630 ps after its input at the lightest
# shipped point). A measured edge that does not end well inside it is an error.
SETTLE_RESISTANCE = 100e3
SETTLE_SELF_LOAD = 5e-15
SETTLE_FLOOR = 500e-12
SETTLE_SHARE = 0.8

# Ramp corners at every quarter of the swing, so that the simulator restarts
# small steps across the edge.
RAMP_SEGMENTS = 4

EDGE_KINDS = {
    ("positive_unate", "rise"): ("cell_rise", "rise_transition"),
    ("positive_unate", "fall"): ("cell_fall", "fall_transition"),
    ("negative_unate", "rise"): ("cell_fall", "fall_transition"),
    ("negative_unate", "fall"): ("cell_rise", "rise_transition"),
}


class ArcError(RuntimeError):
    pass


# -- Arcs and states -----------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple

    def points(self):
        return [(i, j) for i in range(len(self.slews)) for j in range(len(self.loads))]


@dataclass(frozen=True)
class Arc:
    """One output, related pin and side state of a cell, on one grid."""
    cell: str
    output: str
    related: str
    state: object
    grid: Grid

    @property
    def label(self):
        levels = " ".join(f"{pin}={level}" for pin, level in self.state.levels) or "no side pins"
        return f"{self.cell} {self.related}->{self.output} ({levels}, {self.state.sense})"


def group_states(cell, group):
    """Sensitising side states of a timing group, from its output's function."""
    function = cell.pin(group.pin).function
    if function is None:
        raise LibertyError(f"cell {cell.name} pin {group.pin} has timing but no function")
    states = side_states(function, group.related_pin, group.timing_sense, cell.inputs)
    if group.when is not None:
        from wearout.logic import when_allows
        states = [state for state in states if when_allows(group.when, state)]
        if not states:
            raise LibertyError(f"cell {cell.name} {group.related_pin}->{group.pin}: no side state meets "
                               f"when {group.when}")
    return states


def cell_arcs(cell, grids):
    """Every distinct arc of a cell's timing groups; grids map (output, related pin) to a Grid."""
    arcs = {}
    for group in cell.timing:
        if group.timing_type != "combinational":
            raise LibertyError(f"cell {cell.name}: timing_type {group.timing_type} is not characterised")
        grid = grids[(group.pin, group.related_pin)]
        for state in group_states(cell, group):
            arc = Arc(cell.name, group.pin, group.related_pin, state, grid)
            arcs[(group.pin, group.related_pin, state.levels, state.sense)] = arc
    return list(arcs.values())


# -- Deck ----------------------------------------------------------------------

def _seconds(value):
    return f"{value:.9g}"


def _ramp(start, swing, low, high):
    return [(start + swing * step / RAMP_SEGMENTS, low + (high - low) * step / RAMP_SEGMENTS)
            for step in range(RAMP_SEGMENTS + 1)]


@dataclass(frozen=True)
class PointTiming:
    start: float
    swing_rise: float
    swing_fall: float
    hold: float
    step: float

    def swing(self, edge):
        return self.swing_rise if edge == "rise" else self.swing_fall

    def stop(self, edge):
        return self.start + self.swing(edge) + self.hold


def point_timing(header, slew, load):
    """Edge times of one grid point in seconds; each input edge starts at start from a settled state."""
    swing_rise = header.swing_time(slew, "rise") * header.time_scale
    swing_fall = header.swing_time(slew, "fall") * header.time_scale
    capacitance = load * header.capacitance_scale
    swing = max(swing_rise, swing_fall)
    start = max(10e-12, 0.1 * swing)
    hold = swing + SETTLE_RESISTANCE * (capacitance + SETTLE_SELF_LOAD) + SETTLE_FLOOR
    step = max(RAMP_SHARE * min(swing_rise, swing_fall), STEP_RESISTANCE * (capacitance + SELF_LOAD)) / STEP_FRACTION
    return PointTiming(start, swing_rise, swing_fall, hold, step)


def _crossings(arc, header, vdd, edge):
    """Threshold crossings of one input edge as (tag, node, volts, direction): the input, the output at its
    delay threshold, and the output at the first and second slew thresholds it passes."""
    kinds = EDGE_KINDS[(arc.state.sense, edge)]
    out_edge = "rise" if kinds[0] == "cell_rise" else "fall"
    lower = header.thresholds[f"slew_lower_threshold_pct_{out_edge}"] / 100 * vdd
    upper = header.thresholds[f"slew_upper_threshold_pct_{out_edge}"] / 100 * vdd
    first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
    related, output = arc.related.lower(), arc.output.lower()
    return [("in", related, header.thresholds[f"input_threshold_pct_{edge}"] / 100 * vdd, edge),
            ("out", output, header.thresholds[f"output_threshold_pct_{out_edge}"] / 100 * vdd, out_edge),
            ("first", output, first, out_edge),
            ("second", output, second, out_edge)]


def _fine_measures(arc, header, vdd, name, edge, prefix):
    """meas lines that time each crossing to well below a femtosecond, and the names they print.

    ngspice prints a measure with seven digits, 1 fs on a 3 ns delay, which
    is above the noise floor that a sigma of a few femtoseconds allows. Each
    crossing is therefore found coarsely, printed as a reference, and timed
    again from that reference, so that only a small offset is printed."""
    lines, names = [], []
    for tag, node, volts, direction in _crossings(arc, header, vdd, edge):
        label = f"{prefix}x_{name}_{edge}_{tag}"
        lines += [f"meas tran {label}_c when v({node})={volts:.6g} {direction}=1",
                  f"echo {label}_r = $&{label}_c",
                  f"meas tran {label}_f trig at=$&{label}_c targ v({node}) val={volts:.6g} {direction}=1"]
        names += [f"{label}_r", f"{label}_f"]
    return lines, names


def _measures(arc, header, vdd, name, edge, prefix=""):
    """meas lines of one input edge, delay and slew of the output edge it causes, and their names."""
    delay_kind, slew_kind = EDGE_KINDS[(arc.state.sense, edge)]
    (_, related, threshold_in, _), (_, output, threshold_out, out_edge), (_, _, first, _), (_, _, second, _) = \
        _crossings(arc, header, vdd, edge)
    lines = [
        f"meas tran {prefix}{delay_kind}_{name} trig v({related}) val={threshold_in:.6g} {edge}=1 "
        f"targ v({output}) val={threshold_out:.6g} {out_edge}=1",
        f"meas tran {prefix}{slew_kind}_{name} trig v({output}) val={first:.6g} {out_edge}=1 "
        f"targ v({output}) val={second:.6g} {out_edge}=1",
    ]
    return lines, [f"{prefix}{delay_kind}_{name}", f"{prefix}{slew_kind}_{name}"]


def connections(netlist, cell):
    """Ports of the cell's subckt line, wells tied to their rails."""
    rails = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
    return " ".join(rails.get(port, port) for port in read_netlist(netlist, cell).ports)


def side_sources(arc, vdd):
    return "\n".join(f"vside_{pin} {pin} 0 {vdd * level:g}" for pin, level in arc.state.levels) or "* none"


def point_lines(arc, header, vdd, points, prefix="", fine=False):
    """Control lines and measure names of the given (name, slew, load) points, each edge its own transient.

    The point named charge measures the related pin's charge in place of delay and slew. With fine, every
    crossing is timed from a printed reference near it."""
    lines, measures = [], []

    # Each edge is its own transient from the operating point, because an
    # inner node of a stack that the previous edge left floating (a21oi_1's
    # pfet stack under aged devices) kept its charge and moved the next delay
    # by 2.4%.
    for name, slew, load in points:
        timing = point_timing(header, slew, load)
        lines.append(f"alter cload = {load * header.capacitance_scale:.9g}")
        for edge, low, high in (("rise", 0.0, vdd), ("fall", vdd, 0.0)):
            wave = [(0.0, low)] + _ramp(timing.start, timing.swing(edge), low, high)
            lines += ["alter @vin[pwl] = [ " + " ".join(f"{_seconds(t)} {v:.9g}" for t, v in wave) + " ]",
                      f"tran {_seconds(timing.step)} {_seconds(timing.stop(edge))} 0 {_seconds(timing.step)}"]
            if name == "charge":
                block = [f"meas tran {prefix}charge_{edge} integ i(vin) from={_seconds(timing.start)} "
                         f"to={_seconds(timing.stop(edge))}"]
                names = [f"{prefix}charge_{edge}"]
            elif fine:
                block, names = _fine_measures(arc, header, vdd, name, edge, prefix)
            else:
                block, names = _measures(arc, header, vdd, name, edge, prefix)
            lines += block
            measures += names
            lines.append("destroy all")
    return lines, measures


def arc_deck(arc, header, corner, netlist, capacitance_point=None, only=None):
    """One deck holding every grid point of an arc (or the (i, j) points in only), and the related pin's
    charge when asked."""
    netlist = Path(netlist).resolve()
    vdd = corner.vdd
    points = [(f"{i}_{j}", arc.grid.slews[i], arc.grid.loads[j]) for i, j in arc.grid.points()
              if only is None or (i, j) in only]
    if capacitance_point is not None:
        points.append(("charge",) + tuple(capacitance_point))
    lines, measures = point_lines(arc, header, vdd, points)
    text = render("arc.sp", models=kit.header(corner), netlist=netlist,
                  connections=connections(netlist, arc.cell), cell=arc.cell, related=arc.related,
                  side=side_sources(arc, vdd), output=arc.output, vdd=f"{vdd:g}", points="\n".join(lines))
    return Deck(f"arc {corner.name} {arc.label}", text, measures=tuple(measures))


# -- Results -------------------------------------------------------------------

def arc_tables(arc, header, corner, result):
    """Tables of one arc in library units, by Liberty kind; the settling window is checked."""
    shape = (len(arc.grid.slews), len(arc.grid.loads))
    tables = {kind: np.empty(shape) for edge in ("rise", "fall") for kind in EDGE_KINDS[(arc.state.sense, edge)]}
    for (i, j), values in point_values(arc, header, corner, result, arc.grid.points()).items():
        for kind, value in values.items():
            tables[kind][i, j] = value
    return tables


def _fine_timing(arc, result, prefix, name, edge, where):
    """Delay and slew in seconds from the crossings of _fine_measures."""
    times = {}
    for tag in ("in", "out", "first", "second"):
        label = f"{prefix}x_{name}_{edge}_{tag}"
        missing = [part for part in (f"{label}_r", f"{label}_f") if part not in result.measures]
        if missing:
            raise ArcError(f"{where}: no measure {', '.join(missing)}")
        times[tag] = result.measures[f"{label}_r"] + result.measures[f"{label}_f"]
    return times["out"] - times["in"], times["second"] - times["first"]


def point_values(arc, header, corner, result, points, prefix="", fine=False):
    """Delay and slew of the given (i, j) points of an arc in library units, by Liberty kind."""
    values = {}
    for i, j in points:
        timing = point_timing(header, arc.grid.slews[i], arc.grid.loads[j])
        where = f"{corner.name} {arc.label}{' case ' + prefix.rstrip('_') if prefix else ''} point {i},{j}"
        values[(i, j)] = {}
        for edge in ("rise", "fall"):
            delay_kind, slew_kind = EDGE_KINDS[(arc.state.sense, edge)]
            if fine:
                delay, slew = _fine_timing(arc, result, prefix, f"{i}_{j}", edge, f"{where} {edge}")
            else:
                names = (f"{prefix}{delay_kind}_{i}_{j}", f"{prefix}{slew_kind}_{i}_{j}")
                missing = [name for name in names if name not in result.measures]
                if missing:
                    raise ArcError(f"{where}: no measure {', '.join(missing)}")
                delay, slew = (result.measures[name] for name in names)
            if not slew > 0:
                raise ArcError(f"{where}: {slew_kind} {slew:g} s is not positive")
            span = (header.thresholds[f"slew_upper_threshold_pct_{delay_kind[5:]}"]
                    - header.thresholds[f"slew_lower_threshold_pct_{delay_kind[5:]}"]) / 100.0
            if delay + slew / span > SETTLE_SHARE * timing.hold:
                raise ArcError(f"{where}: the output edge ends "
                               f"{(delay + slew / span) * 1e12:.0f} ps after the input, past "
                               f"{SETTLE_SHARE:.0%} of the settling window of {timing.hold * 1e12:.0f} ps")
            values[(i, j)][delay_kind] = delay / header.time_scale
            values[(i, j)][slew_kind] = slew / header.slew_derate / header.time_scale
    return values


def pin_capacitance(header, corner, result):
    """Rise and fall capacitance of the driven pin, as charge over swing, in library units."""
    rise = -result.measures["charge_rise"] / corner.vdd / header.capacitance_scale
    fall = result.measures["charge_fall"] / corner.vdd / header.capacitance_scale
    for name, value in (("rise", rise), ("fall", fall)):
        if not value > 0:
            raise ArcError(f"{corner.name}: {name} charge gives a capacitance of {value:g}, not positive")
    return rise, fall
