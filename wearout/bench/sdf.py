# -----------------------------------------------------------------------------
# sdf.py
# Every state of a21oi_1 B1 to Y after an SDF read-back, against its own table
# -----------------------------------------------------------------------------
# The SDF of one a21oi_1 whose pins are ports is written as `wearout sdf`
# writes it and read back into a fresh sta session. Each arc set of B1 to Y,
# the three when-conditioned states and the default, must then hold the delay
# of its own Liberty table at the slew and load that sta looked it up at.
from pathlib import Path

from wearout import kit
from wearout.bench.common import BenchError, environment, signoff_corner
from wearout.library import LIBERTY_DIR, liberty_path
from wearout.liberty import LibertyError
from wearout.netlist import read_cell
from wearout.sdf import EDGES, SIDES, SdfError, allowance, liberty_arcs, read_back, when_levels, write_sdf

DESIGN     = Path("designs/sdf_a21oi.v")
TOP        = "sdf_a21oi"
INSTANCE   = "u_a21oi"
CELL       = kit.cell_name("a21oi_1")
PIN_FROM   = "B1"
PIN_TO     = "Y"
SLEW_NS    = 0.2
LOAD_PF    = 0.01
FAST_STATE = frozenset({("A1", 0), ("A2", 0)})


def state_label(levels):
    """Figure label of a state: a1_0_a2_0, or default."""
    if levels is None:
        return "default"
    return "_".join(f"{pin.lower()}_{level}" for pin, level in sorted(levels))


def state_figures(arcs, lookups, edges):
    """Figures of every arc set read back against the table of its own timing group.

    arcs are the Liberty groups of the pin pair by pin levels (None: default), lookups sta's
    (side, edge) points in the Liberty's units, edges the EdgeDelays of the read-back."""
    figures, seen = {}, set()
    for delays in edges:
        levels = None if delays.cond is None else when_levels(delays.cond)
        if levels not in arcs:
            raise BenchError(f"sta reads an arc set {delays.cond or 'default'} that the Liberty has no group of")
        if levels in seen:
            raise BenchError(f"sta reads the arc set {delays.cond or 'default'} twice")
        seen.add(levels)
        label, ratio = state_label(levels), 0.0
        for edge in EDGES:
            for side, index in zip(SIDES, (0, 1)):
                lookup = lookups.get((side, edge))
                if lookup is None:
                    raise BenchError(f"no {side} {edge} lookup of sta")
                table = arcs[levels].table_value(edge, lookup.slew, lookup.load)
                annotated = getattr(delays, edge)[index]
                ratio = max(ratio, abs(annotated - table) / allowance(table))
                if levels == FAST_STATE:
                    figures[f"sdf_{label}_{side}_{edge}_ps"] = annotated * 1e12
                    figures[f"sdf_{label}_{side}_{edge}_table_ps"] = table * 1e12
        figures[f"sdf_{label}_error_ratio"] = ratio
    missing = [state_label(levels) for levels in arcs if levels not in seen]
    if missing:
        raise BenchError(f"sta reads no arc set of the groups {', '.join(missing)}")
    if FAST_STATE not in seen:
        raise BenchError(f"the Liberty has no group of the state {state_label(FAST_STATE)}")
    figures["sdf_states_error_ratio"] = max(figures[f"sdf_{state_label(levels)}_error_ratio"] for levels in seen)
    return figures


def run():
    corner = signoff_corner()
    workdir = Path(environment("SIGNOFF_DIR"))
    liberty = liberty_path(corner)

    # the cell that signoff hands over must be the one whose states are read back
    cell = read_cell(Path(environment("SIGNOFF_NETLIST")))
    if cell.name != CELL:
        raise BenchError(f"the sdf bench reads back {CELL}, not {cell.name}")
    try:
        arcs = liberty_arcs(liberty, CELL, PIN_FROM, PIN_TO)
        if None not in arcs:
            raise BenchError(f"{liberty}: {CELL} {PIN_FROM}->{PIN_TO} has no default timing group")
        written = write_sdf(liberty, DESIGN, TOP, workdir / f"{TOP}.sdf", workdir, SLEW_NS, LOAD_PF, cell=CELL,
                            instance=INSTANCE, arc=arcs[None])
        back = read_back(liberty, DESIGN, TOP, written.sdf, workdir, [(INSTANCE, PIN_FROM, PIN_TO)])
        figures = state_figures(arcs, written.lookups, back.edges[(INSTANCE, PIN_FROM, PIN_TO)])
    except (LibertyError, SdfError) as error:
        raise BenchError(str(error)) from None
    point = written.lookups[("max", "rise")]
    note = (f"{CELL} {PIN_FROM}->{PIN_TO} at {corner.name}, slew {point.slew:g} and load {point.load:g} in the "
            f"Liberty's units, {len(back.edges[(INSTANCE, PIN_FROM, PIN_TO)])} arc sets read back from {written.sdf}")
    return figures, [note]
