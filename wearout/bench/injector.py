# -----------------------------------------------------------------------------
# injector.py
# Injector DC check run as a signoff bench
# -----------------------------------------------------------------------------
from wearout import card as ageing
from wearout import kit
from wearout.bench.common import DEFAULT_CARD, BenchError, decide, signoff_corner, signoff_inputs
from wearout.calibrate import (HAND_DVTH, CheckCase, calibrate, calibration_path, checked_range, dc_check,
                               drawn_reach, error_ratios, geometry_of, load_calibrations, measured_shift,
                               measured_shifts, range_cases, worst, zero_shift_error)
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


def recorded_calibrations(record, geometries, card, vdd, lifetime):
    """The job's calibrations of the cell's geometries and its checked ranges."""
    if record is None:
        raise BenchError("the cell holds aged devices, but no calibration record was given to check them with")
    calibrations, ranges = load_calibrations(record, card.name, vdd, lifetime)
    missing = [geometry.label for geometry in geometries if geometry not in calibrations]
    if missing:
        raise BenchError(f"{record}: no calibration of {', '.join(missing)}")
    return {geometry: calibrations[geometry] for geometry in geometries}, ranges


def drawn_cases(cell, requests, calibrations, card):
    """Both drawn ends of every aged device's dVth, each with the device's requested mobility loss."""
    cases = []
    for device in cell.devices:
        if device.name not in requests:
            raise BenchError(f"{cell.name}: aged device {device.name} has no request line")
        geometry = geometry_of(device)
        if geometry not in calibrations:
            raise BenchError(f"{cell.name}: no recorded calibration of {geometry.label} for {device.name}")
        dvth, loss = requests[device.name]
        cases += [CheckCase(device.name, calibrations[geometry], (end, loss))
                  for end in drawn_reach(card, geometry.type, geometry.w, geometry.l, dvth)]
    return cases


def with_drawn(figures, rows):
    """Aged device figures raised to the worst of the drawn ends' rows."""
    return {**figures,
            "dc_aged_dvth_worst": max(figures["dc_aged_dvth_worst"], worst(rows, "dvth_ratio")),
            "dc_aged_mu_worst": max(figures["dc_aged_mu_worst"], worst(rows, "mobility_ratio"))}


def reach_figures(cell, requests, card, ranges):
    """Drawn ends of each aged device and the recorded range of each type, for the report."""
    figures = {}
    for device in cell.devices:
        low, high = drawn_reach(card, device.type, device.w, device.l, requests[device.name][0])
        figures[f"dc_aged_floor_{device.name}_mv"] = low * 1e3
        figures[f"dc_aged_reach_{device.name}_mv"] = high * 1e3
    for device_type, (dvth, loss) in sorted(ranges.items()):
        figures[f"dc_recorded_{device_type}_dvth_mv"] = dvth * 1e3
        figures[f"dc_recorded_{device_type}_loss_pct"] = loss * 100
    return figures


def injector_cases(cell, netlist, header, card, vdd, pool, record=None, lifetime=kit.AGED.lifetime_years *
                   kit.SECONDS_PER_YEAR):
    geometries = sorted({geometry_of(device) for device in cell.devices}, key=lambda item: item.label)
    device_types = sorted({geometry.type for geometry in geometries})
    nfets = [geometry for geometry in geometries if geometry.type == "nfet"]
    hand = nfets[0].spec(dvth=HAND_DVTH) if nfets else None
    requests = read_requests(netlist)
    specs = aged_specs(cell)
    if bool(requests) != bool(specs):
        raise BenchError(f"{cell.name}: aged devices and request lines must come together")

    # the job's record, where the netlist holds aged devices
    recorded, ranges, drawn = {}, {}, []
    if specs:
        recorded, ranges = recorded_calibrations(record, geometries, card, vdd, lifetime)
        drawn = drawn_cases(cell, requests, recorded, card)

    # own calibration, then every check request in one deck
    extra = list(specs.values()) + ([hand] if hand else [])
    calibrations, extracted = calibrate(geometries, card, header, pool, vdd, lifetime, extra)
    own = {device_type: checked_range(card, device_type, vdd, lifetime) for device_type in device_types}
    cases = range_cases(calibrations, own) + range_cases(recorded, ranges)
    rows = dc_check(cases + drawn, header, pool, vdd)
    range_rows, drawn_rows = rows[:len(cases)], rows[len(cases):]

    def check():
        figures = {}
        for device_type in device_types:
            figures[f"dc_{device_type}_dvth_worst"] = worst(range_rows, "dvth_ratio", device_type)
            figures[f"dc_{device_type}_mu_worst"] = worst(range_rows, "mobility_ratio", device_type)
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
        groups.append(("aged devices", lambda: with_drawn(aged_figures(cell, requests, specs, extracted),
                                                          drawn_rows)))
        groups.append(("drawn reach", lambda: reach_figures(cell, requests, card, ranges)))
    return groups


# -- Entry ---------------------------------------------------------------------

def run():
    netlist, header, vdd, workdir = signoff_inputs()
    corner = signoff_corner()
    cell = read_cell(netlist)
    card = ageing.load_card(DEFAULT_CARD)
    record = calibration_path(corner)

    # a fresh corner checks the range of the default lifetime
    aged = corner if corner.lifetime_years > 0 else kit.AGED
    return decide(injector_cases(cell, netlist, header, card, vdd, Pool(workdir), record,
                                 aged.lifetime_years * kit.SECONDS_PER_YEAR))
