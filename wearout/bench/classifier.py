# -----------------------------------------------------------------------------
# classifier.py
# Classifier cases run as signoff benches
# -----------------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

from wearout import card as ageing
from wearout import kit
from wearout.bench.common import DEFAULT_CARD, BenchError, decide, signoff_inputs
from wearout.netlist import read_cell, stages
from wearout.pool import Pool
from wearout.profile import load_profile
from wearout.stress import classify_many
from wearout.study import S0V1_PHASES, S0V1_PROFILE, S0V1_STATES

CASES = Path("tests/cases/classifier")

def _row(table, device_type=None, device=None):
    rows = table[table["type"] == device_type] if device is None else table[table["device"] == device]
    if len(rows) != 1:
        raise BenchError(f"expected one {device or device_type} device, found {len(rows)}")
    return rows.iloc[0]


def _drive_share(row, what):
    busy = row["drive_s"] + row["hci_s"]
    if not busy > 0:
        raise BenchError(f"{what} never conducts with a large VDS, so the case tells nothing")
    return row["drive_s"] / busy


# -- inv_1 cases ---------------------------------------------------------------

def s0v1_figures(result):
    figures = {}
    case_of = {"low": "a", "inversion": "b", "high": "c"}
    for (phase, device_type), state in S0V1_STATES.items():
        row = _row(result.segments[phase], device_type)
        figures[f"case_{case_of[phase]}_{device_type}_{state}_share"] = row[f"{state}_fraction"]

    # hand calculation: each device spends each phase in one state at full rail voltage
    total = result.total
    for device_type in ("nfet", "pfet"):
        row = _row(total, device_type)
        for phase, seconds in S0V1_PHASES.items():
            state = S0V1_STATES[(phase, device_type)]
            figures[f"s0v1_{device_type}_{state}_ratio"] = row[f"{state}_s"] / seconds
            if state != "hci":
                figures[f"s0v1_{device_type}_{state}_eq_ratio"] = row[f"{state}_vth_eq_s"] / seconds
    return figures


def edge_figures(prefix, result, shares=True):
    """HCI time of the device that turns on at each edge, and its share of drive."""
    rise = _row(result.segments["rise"], "nfet")
    fall = _row(result.segments["fall"], "pfet")
    figures = {f"{prefix}_nfet_hci_ps": rise["hci_s"] * 1e12, f"{prefix}_pfet_hci_ps": fall["hci_s"] * 1e12}
    if shares:
        figures[f"{prefix}_nfet_drive_share"] = _drive_share(rise, "the nfet on the rising input")
        figures[f"{prefix}_pfet_drive_share"] = _drive_share(fall, "the pfet on the falling input")
    return figures


def overshoot_figures(result, supply):
    output = result.vectors["v(y)"]
    rise = _row(result.segments["rise"], "nfet")
    fall = _row(result.segments["fall"], "pfet")
    for row, what in ((rise, "nfet"), (fall, "pfet")):
        if not row["off_s"] > 0:
            raise BenchError(f"the {what} is never off during its edge")
    return {
        "overshoot_mv": (output.max() - supply) * 1e3,
        "undershoot_mv": -output.min() * 1e3,
        "overshoot_nfet_off_gain": rise["off_vth_eq_s"] / rise["off_s"],
        "overshoot_pfet_off_gain": fall["off_vth_eq_s"] / fall["off_s"],
    }


# phase, device type and the state that the device holds through it
PARTIAL_STATES = (("low", "nfet", "off"), ("low", "pfet", "bti"), ("inversion", "nfet", "hci"),
                  ("inversion", "pfet", "hci"), ("high", "nfet", "bti"), ("high", "pfet", "off"))


def partial_figures(prefix, result, card, supply, vdd_ref):
    """Shifts through the time mapping against the power law at the stress supply, per exponent pair."""
    figures = {}
    for phase, device_type, state in PARTIAL_STATES:
        row = _row(result.segments[phase], device_type)
        if not row[f"{state}_s"] > 0:
            raise BenchError(f"{prefix}: the {device_type} books no {state} time in phase {phase}")
        for quantity in ageing.QUANTITIES:
            law = card.law(state, device_type, quantity)
            mapped = ageing.shift(law, vdd_ref, row[f"{state}_{quantity}_eq_s"])
            direct = ageing.direct_shift(law, supply, row[f"{state}_s"])
            figures[f"{prefix}_{device_type}_{state}_{quantity}_ratio"] = mapped / direct
    return figures


def step_figures(coarse, fine):
    """Change of each device's HCI time when the step is halved, in percent of the finer run's."""
    def hci(result, device):
        return sum(_row(result.segments[phase], device=device)["hci_s"] for phase in ("rise", "fall"))

    devices = list(coarse.total["device"])
    booked = max(hci(fine, device) for device in devices)
    if not booked > 0:
        raise BenchError("the slow edge books no HCI, so halving the step tells nothing")
    change = max(abs(hci(coarse, device) - hci(fine, device)) for device in devices)
    return {"slow_edge_step_change_pct": change / booked * 100}


def inv1_cases(cell, header, card, vdd, pool):
    names = ("fast_edge", "slow_edge", "overshoot", "partial_1v62", "partial_1v98")
    profiles = {"s0v1": load_profile(S0V1_PROFILE), **{name: load_profile(CASES / f"{name}.toml") for name in names}}
    profiles["slow_edge_half_step"] = replace(profiles["slow_edge"], step_s=profiles["slow_edge"].step_s / 2)
    results = dict(zip(profiles, classify_many(cell, list(profiles.values()), header, card, vdd, pool)))
    return [
        ("step halving", lambda: step_figures(results["slow_edge"], results["slow_edge_half_step"])),
        ("cases A, B, C and S0V1", lambda: s0v1_figures(results["s0v1"])),
        ("fast edge", lambda: edge_figures("fast_edge", results["fast_edge"])),
        ("slow edge", lambda: edge_figures("slow_edge", results["slow_edge"], shares=False)),
        ("overshoot", lambda: overshoot_figures(results["overshoot"], vdd)),
        ("stress at 1.62 V", lambda: partial_figures("partial_1v62", results["partial_1v62"], card,
                                                     profiles["partial_1v62"].supply_v, vdd)),
        ("stress at 1.98 V", lambda: partial_figures("partial_1v98", results["partial_1v98"], card,
                                                     profiles["partial_1v98"].supply_v, vdd)),
    ]


# -- fa_1 case -----------------------------------------------------------------

def output_stage(cell, output):
    found = [stage for stage in stages(cell) if output in stage.nets]
    if len(found) != 1:
        raise BenchError(f"{cell.name}: output {output} lies in {len(found)} stages")
    return found[0]


def fa1_cases(cell, header, card, vdd, pool):
    result = classify_many(cell, [load_profile(CASES / "fa1_a_fall.toml")], header, card, vdd, pool)[0]

    def figures():
        after = result.segments["after"]
        carry, total = output_stage(cell, "COUT"), output_stage(cell, "SUM")
        if len(carry.pull_down) != 1 or len(total.pull_up) != 1:
            raise BenchError(f"{cell.name}: output inverters are not single devices")
        return {
            "fa1_cout_nfet_drive_share": _drive_share(_row(after, device=carry.pull_down[0]), "the COUT nfet"),
            "fa1_sum_pfet_drive_share": _drive_share(_row(after, device=total.pull_up[0]), "the SUM pfet"),
        }
    return [("fa_1 output stages", figures)]


# -- Charge sharing ------------------------------------------------------------

def drive_share(result, phase):
    """Drive over drive plus HCI, summed over every device of the cell."""
    table = result.segments[phase]
    busy = float(table["drive_s"].sum() + table["hci_s"].sum())
    if not busy > 0:
        raise BenchError(f"no device of {result.cell} conducts with a large VDS in phase {phase}")
    return float(table["drive_s"].sum()) / busy


def sharing_cases(profile_name, figure):
    """A transition whose inner nodes only share charge, so its stage has no crowbar."""
    def cases(cell, header, card, vdd, pool):
        result = classify_many(cell, [load_profile(CASES / f"{profile_name}.toml")], header, card, vdd, pool)[0]
        return [(profile_name, lambda: {figure: drive_share(result, "after")})]
    return cases


# -- nand3b_4 stack -------------------------------------------------------------

def stack_devices(cell, gate, outputs=("Y",)):
    """nfets gated by one pin whose channel touches neither a rail nor an output."""
    found = [device.name for device in cell.devices
             if device.type == "nfet" and device.gate == gate
             and not {device.drain, device.source} & {*kit.RAILS, *outputs}]
    if not found:
        raise BenchError(f"{cell.name}: no nfet gated by {gate} inside the stack")
    return found


def rail_devices(cell, gate):
    """nfets gated by one pin with a terminal on VGND."""
    found = [device.name for device in cell.devices
             if device.type == "nfet" and device.gate == gate and "VGND" in (device.drain, device.source)]
    if not found:
        raise BenchError(f"{cell.name}: no nfet gated by {gate} on VGND")
    return found


def nand3b4_cases(cell, header, card, vdd, pool):
    names = ("nand3b4_b_fall", "nand3b4_b_high", "nand3b4_c_high")
    results = dict(zip(names, classify_many(cell, [load_profile(CASES / f"{name}.toml") for name in names],
                                            header, card, vdd, pool)))

    def middle():
        window = results["nand3b4_b_high"].segments["window"]
        return {"nand3b4_middle_hci_fraction": max(_row(window, device=name)["hci_fraction"]
                                                   for name in stack_devices(cell, "B"))}

    def bottom():
        window = results["nand3b4_c_high"].segments["window"]
        return {"nand3b4_bottom_bti_share": min(_row(window, device=name)["bti_fraction"]
                                                for name in rail_devices(cell, "C"))}

    return [
        ("nand3b4_b_fall", lambda: {"nand3b4_drive_share": drive_share(results["nand3b4_b_fall"], "after")}),
        ("stack with B high", middle),
        ("stack with C high", bottom),
    ]


CELL_CASES = {
    kit.cell_name("inv_1"): inv1_cases,
    kit.cell_name("fa_1"): fa1_cases,
    kit.cell_name("a21oi_1"): sharing_cases("a21oi1_b1_rise", "a21oi1_drive_share"),
    kit.cell_name("mux2i_1"): sharing_cases("mux2i1_s_fall", "mux2i1_drive_share"),
    kit.cell_name("nand3b_4"): nand3b4_cases,
}


# -- Entry ---------------------------------------------------------------------

def run():
    """Runs the cell's cases; a figure left out leaves its spec row without a value, which fails."""
    netlist, header, vdd, workdir = signoff_inputs()
    cell = read_cell(netlist)
    if cell.name not in CELL_CASES:
        raise BenchError(f"no classifier cases for {cell.name}")
    card = ageing.load_card(DEFAULT_CARD)
    return decide(CELL_CASES[cell.name](cell, header, card, vdd, Pool(workdir)))
