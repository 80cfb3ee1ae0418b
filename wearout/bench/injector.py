# -----------------------------------------------------------------------------
# injector.py
# Injector DC check run as a signoff bench
# -----------------------------------------------------------------------------
from wearout import card as ageing
from wearout import kit
from wearout.bench.common import DEFAULT_CARD, BenchError, decide, signoff_inputs
from wearout.calibrate import (HAND_DVTH, calibrate, dc_check, error_ratios, geometry_of, measured_shift,
                               measured_shifts, worst, zero_shift_error)
from wearout.inject import read_requests
from wearout.netlist import read_cell
from wearout.pool import Pool
from wearout.stress import device_spec


def aged_specs(cell):
    """The wo_ devices of an aged netlist with their knobs."""
    specs = {}
    for device in cell.devices:
        if device.model in kit.AGED_DEVICES.values():
            try:
                if not {"dvth", "dmu"} <= {key.lower() for key in device.params}:
                    raise KeyError
                specs[device.name] = device_spec(device)
            except (KeyError, ValueError):
                raise BenchError(f"{cell.name}: aged device {device.name} lacks readable dvth and dmu") from None
    return specs


def aged_figures(cell, requests, specs, extracted):
    if sorted(requests) != sorted(specs):
        raise BenchError(f"{cell.name}: requests name {sorted(requests)}, aged devices are {sorted(specs)}")
    fresh = [device.name for device in cell.devices if device.name not in specs]
    if fresh:
        raise BenchError(f"{cell.name}: devices {', '.join(fresh)} are not aged beside aged ones")
    measured = measured_shifts(specs, extracted)
    ratios = [error_ratios(requests[name], measured[name]) for name in specs]
    return {"dc_aged_dvth_worst": max(ratio[0] for ratio in ratios),
            "dc_aged_mu_worst": max(ratio[1] for ratio in ratios)}


def injector_cases(cell, netlist, header, card, vdd, pool):
    lifetime = kit.AGED.lifetime_years * 365.25 * 86400
    geometries = sorted({geometry_of(device) for device in cell.devices}, key=lambda item: item.label)
    nfets = [geometry for geometry in geometries if geometry.type == "nfet"]
    hand = nfets[0].spec(dvth=HAND_DVTH) if nfets else None
    requests = read_requests(netlist)
    specs = aged_specs(cell)
    if bool(requests) != bool(specs):
        raise BenchError(f"{cell.name}: aged devices and request lines must come together")

    extra = list(specs.values()) + ([hand] if hand else [])
    calibrations, extracted = calibrate(geometries, card, header, pool, vdd, lifetime, extra)
    rows = dc_check(calibrations, card, header, pool, vdd, lifetime)

    def check():
        figures = {}
        for device_type in sorted({geometry.type for geometry in geometries}):
            figures[f"dc_{device_type}_dvth_worst"] = worst(rows, "dvth_ratio", device_type)
            figures[f"dc_{device_type}_mu_worst"] = worst(rows, "mobility_ratio", device_type)
        return figures

    def hand_check():
        if hand is None:
            raise BenchError(f"{cell.name} holds no nfet for the hand check")
        return {"dc_hand_nfet_dvth_mv": measured_shift(extracted[nfets[0].spec()], extracted[hand])[0] * 1e3}

    groups = [
        ("calibration check", check),
        ("zero shift", lambda: {"dc_zero_worst_rel": zero_shift_error(geometries, header, pool, vdd)}),
        ("hand check", hand_check),
    ]
    if specs:
        groups.append(("aged devices", lambda: aged_figures(cell, requests, specs, extracted)))
    return groups


# -- Entry ---------------------------------------------------------------------

def run():
    netlist, header, vdd, workdir = signoff_inputs()
    cell = read_cell(netlist)
    card = ageing.load_card(DEFAULT_CARD)
    return decide(injector_cases(cell, netlist, header, card, vdd, Pool(workdir)))
