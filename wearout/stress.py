# -----------------------------------------------------------------------------
# stress.py
# Per-device stress-state classifier
# -----------------------------------------------------------------------------
import math
from dataclasses import dataclass, replace

import numpy as np
import pandas as pd

from wearout import card as ageing
from wearout import kit
from wearout.extract import DeviceSpec, sweep_deck, sweep_results
from wearout.liberty import cell_pins
from wearout.netlist import spice_value, stages as find_stages
from wearout.profile import stimulus as make_stimulus
from wearout.spice import Deck, render

STATES = ("bti", "hci", "drive", "off", "idle")
PWL_PAIRS_PER_LINE = 4

# An ideal source into pure gate capacitance stalled fa_1 on breakpoints
# (timestep too small on the source branch), so inputs drive through 1 ohm.
SOURCE_OHMS = 1.0

# Twenty simulator steps per input edge at least: at five, a 0.1 ns edge
# booked 12 ps of HCI on inv_1 that a finer step does not show.
STEPS_PER_EDGE = 20

# The step cap is scaled by an irrational factor, so that no corner at a round
# time lies a whole number of capped steps after another. On such a lattice a
# run of 1118 capped steps ended 4e-21 s short of an input corner on nand3b_4,
# and ngspice stopped with a time step too small.
STEP_CAP_SCALE = math.sqrt(0.8)


class ClassifyError(RuntimeError):
    pass


@dataclass
class Classification:
    cell: str
    vdd_ref: float
    segments: dict
    total: pd.DataFrame
    vectors: dict
    vth: dict


# -- Deck ----------------------------------------------------------------------

def _pwl(name, node, points):
    # Full precision: six digits quantised a 32 us window to 100 ps and put every
    # corner on a 1 ps lattice, on which capped steps could land a rounding error
    # short of a corner and stall ngspice.
    pairs = [f"{float(time)!r} {float(value)!r}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), PWL_PAIRS_PER_LINE):
        lines.append("+ " + " ".join(pairs[start:start + PWL_PAIRS_PER_LINE]))
    lines.append("+ )")
    return "\n".join(lines)


def _net(net):
    return kit.WELLS.get(net, net)


def _device_nets(cell):
    nets = []
    for device in cell.devices:
        for net in (device.drain, device.gate, device.source):
            if _net(net) not in nets:
                nets.append(_net(net))
    return nets


def channel_current(device):
    """Vector of the device's channel current, which holds no gate displacement current."""
    return f"@m.x{device.name}.{kit.internal_device(device.model)}[id]".lower()


def max_step(stim):
    return min(10 * stim.step, stim.edge / STEPS_PER_EDGE) * STEP_CAP_SCALE


def classify_deck(cell, stim, header, name):
    body = []
    for device in cell.devices:
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        body.append(f"x{device.name} {_net(device.drain)} {_net(device.gate)} {_net(device.source)} "
                    f"{_net(device.bulk)} {device.model} {params}")
    for capacitor_name, first, second, farads in cell.capacitors:
        body.append(f"c{capacitor_name} {_net(first)} {_net(second)} {farads:.6g}")

    inputs = []
    for pin, points in stim.drive.items():
        if pin in stim.select:
            followed, selection = stim.select[pin]
            inputs.append(_pwl(f"vdrive_{pin}", f"wo_drive_{pin}", points))
            inputs.append(_pwl(f"vselect_{pin}", f"wo_select_{pin}", selection))
            inputs.append(f"bfollow_{pin} {pin} 0 v = v(wo_select_{pin}) * v({followed})"
                          f" + (1 - v(wo_select_{pin})) * v(wo_drive_{pin})")
        else:
            inputs.append(_pwl(f"vin_{pin}", f"wo_in_{pin}", points))
            inputs.append(f"rin_{pin} wo_in_{pin} {pin} {SOURCE_OHMS:g}")
    loads = [f"cload_{pin} {pin} 0 {farads:.6g}" for pin, farads in stim.loads.items() if farads > 0]

    vectors = [f"v({net})" for net in _device_nets(cell)] + [channel_current(device) for device in cell.devices]
    text = render("classify.sp", header=header, supply=f"{stim.supply:.6g}", cell="\n".join(body),
                  inputs="\n".join(inputs), loads="\n".join(loads) or "* none",
                  step=repr(float(stim.step)), stop=repr(float(stim.stop)), max_step=repr(float(max_step(stim))),
                  vectors=" ".join(vectors))
    return Deck(name, text, raw=True)


# -- Threshold voltages --------------------------------------------------------

def device_spec(device):
    """The lone-device spec of a netlist device, with its shift knobs where it has them."""
    params = {key.lower(): value for key, value in device.params.items()}
    knobs = {key: spice_value(params[key], f"{device.name} {key}") for key in ("dvth", "dmu") if key in params}
    return DeviceSpec(device.model, device.w, device.l, **knobs)


# Source-bulk biases at which VTH is measured; stacked devices sit up to
# about 1.1 V above their bulk, and VTH is held beyond the last point.
VSB_GRID = (0.0, 0.4, 0.8, 1.2)


def _biased_specs(cells):
    return [{device.name: [replace(device_spec(device), vsb=vsb) for vsb in VSB_GRID] for device in cell.devices}
            for cell in cells]


def _threshold_table(biased, extracted):
    return [{name: (np.array(VSB_GRID), np.array([extracted[spec].vth for spec in row])) for name, row in rows.items()}
            for rows in biased]


# -- Classification ------------------------------------------------------------

def _vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        raise ClassifyError(f"transient lacks vector {name}")
    return vectors[key]


def device_crowbar(cell, stages, vectors, samples):
    """Widest VPWR-to-VGND path of channel current through each device.

    Each device passes current only from its higher to its lower terminal, up
    to its own channel current, so a device that only charges or discharges a
    node of its stage lies on no path and has no crowbar. Devices in parallel
    (fingers, or the A1 and A2 pfets of a21oi_1) join one edge, so that their
    currents add.
    """
    crowbar = {}
    for stage in stages:
        nets = ["VPWR", "VGND", *stage.nets]
        position = {net: index for index, net in enumerate(nets)}
        volts = [_vector(vectors, f"v({net})") for net in nets]

        # parallel devices joined, capacity per direction
        edges = {}
        for name in stage.devices:
            device = cell.device(name)
            pair = tuple(sorted((position[_net(device.drain)], position[_net(device.source)])))
            current = np.abs(_vector(vectors, channel_current(device)))
            low, high = pair
            names, forward, backward = edges.get(pair, ([], np.zeros(samples), np.zeros(samples)))
            edges[pair] = (names + [name], forward + np.where(volts[low] > volts[high], current, 0.0),
                           backward + np.where(volts[high] > volts[low], current, 0.0))

        # widest path from VPWR and to VGND; paths never pass through a rail
        supply, ground = 0, 1
        from_supply = np.zeros((len(nets), samples))
        to_ground = np.zeros((len(nets), samples))
        from_supply[supply] = np.inf
        to_ground[ground] = np.inf
        for _ in nets:
            for (first, second), (_names, forward, backward) in edges.items():
                for start_net, end_net, capacity in ((first, second, forward), (second, first, backward)):
                    if start_net != ground and end_net != supply:
                        np.maximum(from_supply[end_net], np.minimum(from_supply[start_net], capacity),
                                   out=from_supply[end_net])
                        np.maximum(to_ground[start_net], np.minimum(capacity, to_ground[end_net]),
                                   out=to_ground[start_net])

        for (first, second), (names, forward, backward) in edges.items():
            width = np.maximum(
                np.minimum(np.minimum(from_supply[first], forward), to_ground[second]),
                np.minimum(np.minimum(from_supply[second], backward), to_ground[first]))
            for name in names:
                crowbar[name] = width
    return crowbar


def device_states(device, vectors, vth, crowbar, card):
    """State index (into STATES) of every sample, and the stress ratio of BTI and OFF samples."""
    drain = _vector(vectors, f"v({_net(device.drain)})")
    gate = _vector(vectors, f"v({_net(device.gate)})")
    source = _vector(vectors, f"v({_net(device.source)})")

    # drain and source by potential, never by netlist order
    if device.type == "nfet":
        low = np.minimum(drain, source)
        gate_drive = gate - low
        source_bulk = low - _vector(vectors, f"v({_net(device.bulk)})")
    else:
        high = np.maximum(drain, source)
        gate_drive = high - gate
        source_bulk = _vector(vectors, f"v({_net(device.bulk)})") - high
    drain_source = np.abs(drain - source)
    if isinstance(vth, tuple):
        grid, values = vth
        vth = np.interp(np.clip(source_bulk, 0.0, None), grid, values)
    conducting = gate_drive > vth

    state = np.full(drain.shape, STATES.index("idle"))
    state[~conducting & (drain_source >= card.v_off_min)] = STATES.index("off")
    # linear below the saturation voltage: a stacked device with its gate high
    # sees gate stress, not hot carriers, at 0.1 to 0.14 V of VDS
    linear = conducting & (drain_source <= np.maximum(card.v_bti_max, gate_drive - vth))
    state[linear] = STATES.index("bti")
    saturated = conducting & ~linear
    state[saturated & (crowbar > card.i_hci_min)] = STATES.index("hci")
    state[saturated & ~(crowbar > card.i_hci_min)] = STATES.index("drive")
    return state, gate_drive, drain_source


def _table(cell, stage_of, states, ratios, weight, mask, card, scale):
    rows = []
    for device in cell.devices:
        state = states[device.name]
        row = {"device": device.name, "type": device.type, "w": device.w, "l": device.l,
               "stage": stage_of[device.name]}
        for index, label in enumerate(STATES):
            row[f"{label}_s"] = float(weight[mask & (state == index)].sum())
        for label in ageing.AGEING_STATES:
            selected = mask & (state == STATES.index(label))
            ratio = np.ones(int(selected.sum())) if label == "hci" else ratios[device.name][label][selected]
            for quantity in ageing.QUANTITIES:
                law = card.law(label, device.type, quantity)
                row[f"{label}_{quantity}_eq_s"] = ageing.sum_equivalent_time(weight[selected], ratio, law.m, law.n,
                                                                             scale)
        rows.append(row)
    return _with_fractions(pd.DataFrame(rows))


def _with_fractions(table):
    total = table[[f"{label}_s" for label in STATES]].sum(axis=1)
    for label in STATES:
        table[f"{label}_fraction"] = np.where(total > 0, table[f"{label}_s"] / total.where(total > 0, 1.0), 0.0)
    return table


def _plan(cell, profiles, pins, vdd_ref):
    pins = pins if pins is not None else cell_pins(cell.name)
    inputs = [pin for pin, info in pins.items() if info.direction == "input"]
    outputs = [pin for pin, info in pins.items() if info.direction == "output"]
    missing = [pin for pin in inputs + outputs if pin not in cell.ports]
    if missing:
        raise ClassifyError(f"{cell.name}: pins {', '.join(missing)} are not ports of the netlist")
    stages = find_stages(cell)
    stage_of = {device: stage.index for stage in stages for device in stage.devices}
    stimuli = [make_stimulus(profile, inputs, outputs, vdd_ref) for profile in profiles]
    return stages, stage_of, stimuli


def _cost(cell, stim):
    return len(cell.devices) * stim.stop / max_step(stim)


def classify_cells(jobs, header, card, vdd_ref, pool):
    """Classify several cells, each under its own profiles, in one pool run.

    jobs holds (cell, profiles, pins) with pins None for the shipped Liberty's.
    The transients need no VTH, so the VTH sweep runs beside them, and the
    longest transients go first to keep every worker busy to the end.
    """
    plans = [_plan(cell, profiles, pins, vdd_ref) for cell, profiles, pins in jobs]
    vmax = max([vdd_ref] + [stim.supply for _, _, stimuli in plans for stim in stimuli])
    biased = _biased_specs([cell for cell, _, _ in jobs])
    specs = list(dict.fromkeys(spec for rows in biased for row in rows.values() for spec in row))
    runs = [(cell, stim, classify_deck(cell, stim, header, f"classify {cell.name} {profile.name}"))
            for (cell, profiles, _), (_, _, stimuli) in zip(jobs, plans)
            for profile, stim in zip(profiles, stimuli)]
    outcomes = pool.run([deck for _, _, deck in runs] + [sweep_deck(specs, header, vmax)],
                        costs=[_cost(cell, stim) for cell, stim, _ in runs] + [0.0])
    vth = _threshold_table(biased, sweep_results(specs, outcomes[-1]))
    vectors = iter(outcome.vectors for outcome in outcomes[:-1])
    return [[_classify_run(cell, stages, stage_of, stim, next(vectors), cell_vth, card, vdd_ref) for stim in stimuli]
            for (cell, _, _), (stages, stage_of, stimuli), cell_vth in zip(jobs, plans, vth)]


def classify_many(cell, profiles, header, card, vdd_ref, pool, pins=None):
    """Classify one cell under several profiles, all transients in one pool run."""
    return classify_cells([(cell, profiles, pins)], header, card, vdd_ref, pool)[0]


def classify(cell, profile, header, card, vdd_ref, pool, pins=None):
    return classify_many(cell, [profile], header, card, vdd_ref, pool, pins)[0]


def _classify_run(cell, stages, stage_of, stim, vectors, vth, card, vdd_ref):
    time = _vector(vectors, "time")
    expected = np.arange(time.size) * stim.step
    if time.size < 2 or np.max(np.abs(time - expected)) > 1e-3 * stim.step:
        raise ClassifyError(f"{cell.name}: transient samples are not on the {stim.step:g} s grid")

    crowbar = device_crowbar(cell, stages, vectors, time.size)
    states, ratios = {}, {}
    for device in cell.devices:
        state, gate_drive, drain_source = device_states(device, vectors, vth[device.name],
                                                        crowbar[device.name], card)
        states[device.name] = state
        ratios[device.name] = {"bti": gate_drive / stim.supply, "off": drain_source / stim.supply}

    # samples join a segment by index, so that float times on a boundary never
    # move a sample from one segment to the next
    index = np.arange(time.size)
    segments = {}
    for segment in stim.segments:
        mask = (index >= round(segment.start / stim.step)) & (index < round(segment.stop / stim.step))
        if not mask.any():
            raise ClassifyError(f"{cell.name}: segment {segment.name} holds no sample")
        weight = np.full(time.size, stim.step * segment.scale)
        segments[segment.name] = _table(cell, stage_of, states, ratios, weight, mask, card, stim.supply / vdd_ref)

    total = _total(list(segments.values()))
    return Classification(cell.name, vdd_ref, segments, total, vectors, vth)


def _total(tables):
    total = tables[0].copy()
    summed = [column for column in total.columns if column.endswith("_s")]
    for table in tables[1:]:
        total[summed] = total[summed].to_numpy() + table[summed].to_numpy()
    return _with_fractions(total)


# -- Shifts --------------------------------------------------------------------

def shifts(table, card, vdd_ref):
    """Per-device dVth and mobility loss from the equivalent times, with the part of each ageing state."""
    rows = []
    for row in table.itertuples(index=False):
        times = {(state, quantity): getattr(row, f"{state}_{quantity}_eq_s")
                 for state in ageing.AGEING_STATES for quantity in ageing.QUANTITIES}
        parts = ageing.device_shift_parts(card, row.type, times, vdd_ref)
        entry = {"device": row.device, "dvth": sum(part[0] for part in parts.values()),
                 "mobility_loss": sum(part[1] for part in parts.values())}
        for state, (dvth, loss) in parts.items():
            entry[f"{state}_dvth"], entry[f"{state}_loss"] = dvth, loss
        rows.append(entry)
    return pd.DataFrame(rows)
