# -----------------------------------------------------------------------------
# inverter.py
# Inverter bench run as a signoff bench
# -----------------------------------------------------------------------------
from wearout import card as ageing
from wearout import kit
from wearout.bench.common import DEFAULT_CARD, BenchError, decide, signoff_inputs
from wearout.fit import FitError
from wearout.inject import unaged_cell
from wearout.inverter import extrapolation_ratio, hand_vinv_shift, run_study
from wearout.netlist import read_cell
from wearout.pool import Pool


def second_method(result):
    return {"vinv_methods_mv": abs(result.fresh.vinv - result.self_bias.vinv) * 1e3,
            "idc_methods_pct": abs(result.fresh.idc - result.self_bias.idc) / result.self_bias.idc * 100}


def single_knobs(cell, result):
    figures = {}
    for device_type in ("pfet", "nfet"):
        label = f"{device_type} dVth alone"
        hand = hand_vinv_shift(result.gm, result.requests[label], cell)
        if hand == 0:
            raise BenchError(f"the hand estimate of {label} is zero")
        figures[f"knob_{device_type}_ratio"] = result.shift(label) / hand

    vinv = abs(result.shift("mobility alone")) / result.fresh.vinv
    idc = abs(result.shift("mobility alone", "idc")) / result.fresh.idc
    if vinv == 0:
        raise BenchError("an equal mobility loss left VINV exactly where it was, so no ratio can be taken")
    figures["mobility_separation"] = idc / vinv
    return figures


def direct_shifts(result):
    pairs = [(label, label.replace("mapped", "direct", 1)) for label in result.points if label.startswith("mapped ")]
    if not pairs:
        raise BenchError("the study holds no stressed point")
    return {"direct_vinv_worst_mv": max(abs(result.points[mapped].vinv - result.points[direct].vinv)
                                        for mapped, direct in pairs) * 1e3}


def single_law(result, vdd):
    fit = result.fits["vinv"]
    if isinstance(fit, FitError):
        raise BenchError(f"single power law of dVINV not fitted: {fit}")
    return {"extrapolation_single_ratio": extrapolation_ratio(fit.predict(vdd, ageing.TEN_YEARS),
                                                              result.shift("ten years"))}


def device_laws(result):
    label = "ten years, per-device laws"
    if label not in result.points:
        raise BenchError("; ".join(result.notes) or "the per-device laws were not simulated")
    return {"extrapolation_device_ratio": extrapolation_ratio(result.shift(label), result.shift("ten years"))}


def groups(cell, result, vdd):
    return [
        ("second method", lambda: second_method(result)),
        ("single knobs", lambda: single_knobs(cell, result)),
        ("direct shifts", lambda: direct_shifts(result)),
        ("single power law", lambda: single_law(result, vdd)),
        ("per-device power laws", lambda: device_laws(result)),
    ]


# -- Entry ---------------------------------------------------------------------

def run():
    """The bench ages the fresh inverter itself, so an aged netlist loses its knobs first."""
    netlist, header, vdd, workdir = signoff_inputs()
    cell = read_cell(netlist)
    if any(device.model in kit.AGED_DEVICES.values() for device in cell.devices):
        cell = unaged_cell(cell, workdir / "unaged.spice")
    card = ageing.load_card(DEFAULT_CARD)
    result = run_study(cell, header, card, vdd, Pool(workdir))
    figures, notes = decide(groups(cell, result, vdd))
    return figures, notes + result.notes
