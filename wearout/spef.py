# -----------------------------------------------------------------------------
# spef.py
# Lumped wire capacitance of a design as SPEF
# -----------------------------------------------------------------------------
import time
from importlib import metadata
from pathlib import Path

from wearout.design import DesignError

# Wire model: one lumped capacitance per net, WIRE_BASE_FF plus WIRE_PIN_FF for
# every fan-out pin (each cell input and each output port that the net drives).
# Every pin of a net is tied to the node that carries it through 0 ohm, so that
# OpenSTA annotates each load pin and adds no wire delay.
WIRE_BASE_FF = 0.5
WIRE_PIN_FF = 0.8

DIVIDER = "/"
DELIMITER = ":"


def wire_capacitance(connectivity, net):
    """Capacitance of one net under the wire model, in farads."""
    if net not in connectivity.loads:
        raise DesignError(f"net {net} is not in the design")
    return (WIRE_BASE_FF + WIRE_PIN_FF * len(connectivity.loads[net])) * 1e-15


def _node(end):
    kind, name = end
    return name if kind == "port" else f"{kind}{DELIMITER}{name}"


def _connection(end, direction):
    kind, name = end
    if kind == "port":
        return f"*P {name} {direction}"
    return f"*I {kind}{DELIMITER}{name} {direction}"


def spef_text(design, connectivity, program="wearout spef"):
    """SPEF of every net of a design, capacitance in fF and resistance in ohm."""
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design.top}"',
        f'*DATE "{time.strftime("%a %b %d %H:%M:%S %Y", time.gmtime())}"',
        '*VENDOR "wearout-corners"',
        f'*PROGRAM "{program}"',
        f'*VERSION "{metadata.version("wearout-corners")}"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"',
        f"*DIVIDER {DIVIDER}",
        f"*DELIMITER {DELIMITER}",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
    ]
    lines += [f"{name} I" for name in design.inputs] + [f"{name} O" for name in design.outputs]
    for net in design.nets:
        capacitance = wire_capacitance(connectivity, net) * 1e15
        driver = connectivity.driver[net]
        loads = connectivity.loads[net]
        ends = [driver] + loads
        lines += ["", f"*D_NET {net} {capacitance:.6g}", "*CONN",
                  _connection(driver, "I" if driver[0] == "port" else "O")]
        lines += [_connection(load, "O" if load[0] == "port" else "I") for load in loads]
        lines += ["*CAP", f"1 {net}{DELIMITER}1 {capacitance:.6g}", "*RES"]
        lines += [f"{index} {_node(end)} {net}{DELIMITER}1 0" for index, end in enumerate(ends, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def write_spef(design, connectivity, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spef_text(design, connectivity))
    return path
