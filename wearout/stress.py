# -----------------------------------------------------------------------------
# stress.py
# Per-device stress-state classifier
# -----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
import pandas as pd

from wearout import card as ageing
from wearout import kit
from wearout.extract import DeviceSpec, measure
from wearout.liberty import cell_pins
from wearout.netlist import stages as find_stages
from wearout.profile import stimulus as make_stimulus
from wearout.spice import Deck, render

STATES = ("bti", "hci", "drive", "off", "idle")
PWL_PAIRS_PER_LINE = 4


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
    pairs = [f"{time:.6g} {value:.6g}" for time, value in points]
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
            inputs.append(_pwl(f"vin_{pin}", pin, points))
    loads = [f"cload_{pin} {pin} 0 {farads:.6g}" for pin, farads in stim.loads.items() if farads > 0]

    vectors = [f"v({net})" for net in _device_nets(cell)] + [channel_current(device) for device in cell.devices]
    text = render("classify.sp", header=header, supply=f"{stim.supply:.6g}", cell="\n".join(body),
                  inputs="\n".join(inputs), loads="\n".join(loads) or "* none",
                  step=f"{stim.step:.6g}", stop=f"{stim.stop:.6g}", max_step=f"{10 * stim.step:.6g}",
                  vectors=" ".join(vectors))
    return Deck(name, text, raw=True)


# -- Threshold voltages --------------------------------------------------------

def device_spec(device):
    knobs = {key: float(device.params[key]) for key in ("dvth", "dmu") if key in device.params}
    return DeviceSpec(device.model, device.w, device.l, **knobs)


def threshold_voltages(cell, header, pool, vmax):
    specs = {device.name: device_spec(device) for device in cell.devices}
    extracted = measure(list(specs.values()), header, pool, vmax)
    return {name: extracted[spec].vth for name, spec in specs.items()}


# -- Classification ------------------------------------------------------------

def _vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        raise ClassifyError(f"transient lacks vector {name}")
    return vectors[key]


def _rail_current(device, rail, vectors):
    """Channel current leaving VPWR or entering VGND through a device on that rail."""
    other = device.source if device.drain == rail else device.drain
    magnitude = np.abs(_vector(vectors, channel_current(device)))
    difference = _vector(vectors, f"v({rail})") - _vector(vectors, f"v({_net(other)})")
    return magnitude * np.sign(difference if rail == "VPWR" else -difference)


def stage_crowbar(cell, stages, vectors, samples):
    """Smaller of each stage's pull-up and pull-down network currents."""
    crowbar = {}
    for stage in stages:
        if not (stage.pull_up and stage.pull_down):
            crowbar[stage.index] = np.zeros(samples)
            continue
        pull_up = sum(_rail_current(cell.device(name), "VPWR", vectors) for name in stage.pull_up)
        pull_down = sum(_rail_current(cell.device(name), "VGND", vectors) for name in stage.pull_down)
        crowbar[stage.index] = np.minimum(pull_up, pull_down)
    return crowbar


def device_states(device, vectors, vth, crowbar, card):
    """State index (into STATES) of every sample, and the stress ratio of BTI and OFF samples."""
    drain = _vector(vectors, f"v({_net(device.drain)})")
    gate = _vector(vectors, f"v({_net(device.gate)})")
    source = _vector(vectors, f"v({_net(device.source)})")

    # drain and source by potential, never by netlist order
    if device.type == "nfet":
        gate_drive = gate - np.minimum(drain, source)
    else:
        gate_drive = np.maximum(drain, source) - gate
    drain_source = np.abs(drain - source)
    conducting = gate_drive > vth

    state = np.full(drain.shape, STATES.index("idle"))
    state[~conducting & (drain_source >= card.v_off_min)] = STATES.index("off")
    linear = conducting & (drain_source <= card.v_bti_max)
    state[linear] = STATES.index("bti")
    saturated = conducting & ~linear
    state[saturated & (crowbar > card.i_hci_min)] = STATES.index("hci")
    state[saturated & ~(crowbar > card.i_hci_min)] = STATES.index("drive")
    return state, gate_drive, drain_source


def _table(cell, stage_of, states, ratios, weight, mask, card):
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
                row[f"{label}_{quantity}_eq_s"] = ageing.sum_equivalent_time(weight[selected], ratio, law.m, law.n)
        rows.append(row)
    return _with_fractions(pd.DataFrame(rows))


def _with_fractions(table):
    total = table[[f"{label}_s" for label in STATES]].sum(axis=1)
    for label in STATES:
        table[f"{label}_fraction"] = np.where(total > 0, table[f"{label}_s"] / total.where(total > 0, 1.0), 0.0)
    return table


def classify_many(cell, profiles, header, card, vdd_ref, pool, pins=None):
    """Classify one cell under several profiles, all transients in one pool run."""
    pins = pins if pins is not None else cell_pins(cell.name)
    inputs = [pin for pin, info in pins.items() if info.direction == "input"]
    outputs = [pin for pin, info in pins.items() if info.direction == "output"]
    missing = [pin for pin in inputs + outputs if pin not in cell.ports]
    if missing:
        raise ClassifyError(f"{cell.name}: pins {', '.join(missing)} are not ports of the netlist")

    stages = find_stages(cell)
    stage_of = {device: stage.index for stage in stages for device in stage.devices}
    stimuli = [make_stimulus(profile, inputs, outputs, vdd_ref) for profile in profiles]
    vth = threshold_voltages(cell, header, pool, vmax=max([vdd_ref] + [stim.supply for stim in stimuli]))
    decks = [classify_deck(cell, stim, header, f"classify {cell.name} {profile.name}")
             for profile, stim in zip(profiles, stimuli)]
    return [_classify_run(cell, stages, stage_of, stim, result.vectors, vth, card, vdd_ref)
            for stim, result in zip(stimuli, pool.run(decks))]


def classify(cell, profile, header, card, vdd_ref, pool, pins=None):
    return classify_many(cell, [profile], header, card, vdd_ref, pool, pins)[0]


def _classify_run(cell, stages, stage_of, stim, vectors, vth, card, vdd_ref):
    time = _vector(vectors, "time")
    expected = np.arange(time.size) * stim.step
    if time.size < 2 or np.max(np.abs(time - expected)) > 1e-3 * stim.step:
        raise ClassifyError(f"{cell.name}: transient samples are not on the {stim.step:g} s grid")

    crowbar = stage_crowbar(cell, stages, vectors, time.size)
    states, ratios = {}, {}
    for device in cell.devices:
        state, gate_drive, drain_source = device_states(device, vectors, vth[device.name],
                                                        crowbar[stage_of[device.name]], card)
        states[device.name] = state
        ratios[device.name] = {"bti": gate_drive / vdd_ref, "off": drain_source / vdd_ref}

    # samples join a segment by index, so that float times on a boundary never
    # move a sample from one segment to the next
    index = np.arange(time.size)
    segments = {}
    for segment in stim.segments:
        mask = (index >= round(segment.start / stim.step)) & (index < round(segment.stop / stim.step))
        if not mask.any():
            raise ClassifyError(f"{cell.name}: segment {segment.name} holds no sample")
        weight = np.full(time.size, stim.step * segment.scale)
        segments[segment.name] = _table(cell, stage_of, states, ratios, weight, mask, card)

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
    """Per-device dVth and mobility loss from the equivalent times."""
    rows = []
    for row in table.itertuples(index=False):
        times = {(state, quantity): getattr(row, f"{state}_{quantity}_eq_s")
                 for state in ageing.AGEING_STATES for quantity in ageing.QUANTITIES}
        dvth, dmu = ageing.device_shift(card, row.type, times, vdd_ref)
        rows.append({"device": row.device, "dvth": dvth, "dmu": dmu})
    return pd.DataFrame(rows)
