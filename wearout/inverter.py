# -----------------------------------------------------------------------------
# inverter.py
# Inversion voltage and peak current of inverter variants
# -----------------------------------------------------------------------------
from dataclasses import dataclass, field, replace

import numpy as np

from wearout import card as ageing
from wearout import kit, study
from wearout.calibrate import calibrate, checked_range, geometry_of, refuse_unchecked
from wearout.fit import FitError, fit_power_law
from wearout.inject import aged_lines
from wearout.profile import load_profile
from wearout.spice import Deck, render
from wearout.stress import classify_many

VTC_STEP      = 0.5e-3
FEEDBACK_OHMS = 1e6

# inverter ports and the deck nodes they meet; wells sit on their rails
PORTS = {"A": "in", "Y": "out", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}


class InverterError(RuntimeError):
    pass


@dataclass(frozen=True)
class Operating:
    vinv: float     # V, where VOUT equals VIN
    idc:  float     # A, supply current there


# -- Variants ------------------------------------------------------------------

def variant_lines(cell, knobs, name):
    """The cell as subckt name, every device aged by its (dvth, dmu) knobs."""
    if set(cell.ports) != set(PORTS):
        raise InverterError(f"{cell.name}: ports {' '.join(cell.ports)} are not those of an inverter "
                            f"({' '.join(PORTS)})")
    lines = aged_lines(cell, knobs)
    head, tail = lines[0].split(), lines[-1].split()
    if head[:2] != [".subckt", cell.name] or tail[:1] != [".ends"]:
        raise InverterError(f"{cell.name}: subckt lines {lines[0]!r} and {lines[-1]!r} cannot be renamed")
    lines[0] = " ".join([".subckt", name, *head[2:]])
    lines[-1] = f".ends {name}"
    return lines


def _instance(cell, label, name, nodes):
    return f"x{label} " + " ".join(nodes[PORTS[port]] for port in cell.ports) + f" {name}"


# -- DC transfer ---------------------------------------------------------------

def vtc_deck(cell, variants, header, vdd, name="inverter vtc"):
    """One DC sweep of the input across every variant; variants is a list of knob tables."""
    if not variants:
        raise InverterError("no inverter variant to sweep")
    subckts, instances, vectors = [], [], ["v(in)"]
    for index, knobs in enumerate(variants):
        subckts += variant_lines(cell, knobs, f"inverter_{index}")
        nodes = {"in": "in", "out": f"out_{index}", "0": "0", "vdd": f"vdd_{index}"}
        instances.append(f"vdd_{index} vdd_{index} 0 {vdd!r}")
        instances.append(_instance(cell, index, f"inverter_{index}", nodes))
        vectors += [f"v(out_{index})", f"i(vdd_{index})"]
    text = render("inverter_vtc.sp", header=header, subckts="\n".join(subckts), instances="\n".join(instances),
                  vdd=repr(float(vdd)), step=repr(VTC_STEP), vectors=" ".join(vectors))
    return Deck(name, text, raw=True)


def crossing(vin, vout, current, label):
    """VINV and supply current where VOUT falls through VIN, interpolated between sweep points."""
    vin, vout, current = (np.asarray(values, dtype=float) for values in (vin, vout, current))
    if not (vin.shape == vout.shape == current.shape and vin.size >= 2):
        raise InverterError(f"{label}: sweep vectors differ in length or hold fewer than two points")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout)) and np.all(np.isfinite(current))):
        raise InverterError(f"{label}: sweep holds a value that is not finite")
    if np.any(np.diff(vin) <= 0):
        raise InverterError(f"{label}: input does not rise monotonically")
    gap = vout - vin
    falls = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    rises = np.nonzero((gap[:-1] <= 0) & (gap[1:] > 0))[0]
    if falls.size != 1 or rises.size:
        raise InverterError(f"{label}: VOUT crosses VIN {falls.size} times downwards and {rises.size} times "
                            f"upwards, an inverter crosses once")
    index = int(falls[0])
    share = gap[index] / (gap[index] - gap[index + 1])
    return Operating(float(vin[index] + share * (vin[index + 1] - vin[index])),
                     float(current[index] + share * (current[index + 1] - current[index])))


def vtc_points(result, count):
    """Operating point of each variant of a vtc_deck run."""
    vectors = result.vectors
    vin = vectors.get("v(in)", vectors.get("v-sweep"))
    if vin is None:
        raise InverterError("sweep holds no input vector")
    points = []
    for index in range(count):
        try:
            vout, current = vectors[f"v(out_{index})"], vectors[f"i(vdd_{index})"]
        except KeyError as missing:
            raise InverterError(f"sweep lacks vector {missing}") from None
        points.append(crossing(vin, vout, -current, f"inverter variant {index}"))
    return points


# -- Self-biased inverter ------------------------------------------------------

def self_bias_deck(cell, knobs, header, vdd, name="inverter self-bias"):
    """Operating point of one variant with its output fed back to its input, and each device's gm."""
    nodes = {"in": "in", "out": "out", "0": "0", "vdd": "vdd"}
    lets, names = [], []
    for device in cell.devices:
        label = f"gm_{device.name.lower()}"
        lets.append(f"let {label} = @m.xinverter.{device.name.lower()}.{kit.internal_device(device.model)}[gm]")
        names.append(label)
    text = render("inverter_self_bias.sp", header=header,
                  subckt="\n".join(variant_lines(cell, knobs, "inverter_0")),
                  instance=_instance(cell, "inverter", "inverter_0", nodes), vdd=repr(float(vdd)),
                  ohms=repr(FEEDBACK_OHMS), transconductances="\n".join(lets), names=" ".join(names))
    return Deck(name, text, measures=("vinv", "idc", *names))


def self_bias_point(result, cell):
    """Operating point and the transconductance of each device by name."""
    measures = result.measures
    gm = {device.name: measures[f"gm_{device.name.lower()}"] for device in cell.devices}
    if not all(value > 0 for value in gm.values()):
        raise InverterError(f"{cell.name}: a device has no transconductance at the inversion point ({gm})")
    return Operating(measures["vinv"], measures["idc"]), gm


# -- Stress study --------------------------------------------------------------

# Equal mobility loss of both devices for the knob separation, assumed: of the
# size that ten years of S0V1 at 1.8 V asks for (6.0% nfet, 3.5% pfet).
MOBILITY_ONLY = 0.05

# bound of the extrapolation: 10% of the direct shift or 1 mV, whichever is larger
EXTRAPOLATION_SHARE = 0.10
EXTRAPOLATION_FLOOR = 1e-3


@dataclass
class Study:
    voltages:   tuple
    iterations: tuple
    fresh:      Operating = None
    self_bias:  Operating = None
    gm:         dict = field(default_factory=dict)
    requests:   dict = field(default_factory=dict)    # label -> device -> (dVth, mobility loss)
    points:     dict = field(default_factory=dict)    # label -> Operating
    fits:       dict = field(default_factory=dict)    # label -> PowerLawFit or FitError
    fit_data:   dict = field(default_factory=dict)    # label -> (voltage, time, value) arrays
    notes:      list = field(default_factory=list)

    def shift(self, label, quantity="vinv"):
        """Change of VINV or IDC of one variant from the fresh inverter."""
        return getattr(self.points[label], quantity) - getattr(self.fresh, quantity)


def _devices_by_type(cell):
    found = {}
    for device in cell.devices:
        if device.type in found:
            raise InverterError(f"{cell.name}: more than one {device.type}, the bench needs an inverter")
        found[device.type] = device
    if set(found) != set(ageing.DEVICES):
        raise InverterError(f"{cell.name}: the bench needs one nfet and one pfet")
    return found


def mapped_request(row, card, device_type, vdd, iterations):
    """Shift after iterations of a booked sequence, through the equivalent times at vdd."""
    times = {(state, quantity): iterations * row[f"{state}_{quantity}_eq_s"]
             for state in ageing.AGEING_STATES for quantity in ageing.QUANTITIES}
    return ageing.device_shift_parts(card, device_type, times, vdd)


def direct_request(row, card, device_type, voltage, iterations):
    """Shift after iterations of a booked sequence, as C V^m T^n at the stress voltage."""
    return {state: tuple(ageing.direct_shift(card.law(state, device_type, quantity), voltage,
                                             iterations * row[f"{state}_s"])
                         for quantity in ageing.QUANTITIES)
            for state in ageing.AGEING_STATES}


def _total(parts):
    return tuple(sum(part[index] for part in parts.values()) for index in range(2))


def run_study(cell, header, card, vdd, pool):
    """Every simulation of the inverter bench; what cannot be decided is kept as a note or a FitError."""
    devices = _devices_by_type(cell)
    voltages = study.stress_voltages(card)
    iterations = tuple(range(1, study.ITERATIONS + 1))
    result = Study(voltages, iterations)
    limits = {device_type: checked_range(card, device_type, vdd, ageing.TEN_YEARS) for device_type in devices}
    geometries = {device.name: geometry_of(device) for device in cell.devices}
    calibrations, _ = calibrate(sorted(set(geometries.values()), key=lambda item: item.label), card, header,
                                pool, vdd, ageing.TEN_YEARS)

    # stress durations of one iteration at each supply
    base = load_profile(study.S0V1_PROFILE)
    supplies = (*voltages, vdd)
    booked = classify_many(cell, [replace(base, name=f"s0v1 {supply:.4g} V", supply_v=supply) for supply in supplies],
                           header, card, vdd, pool)
    rows = {supply: {row.device: row._asdict() for row in run.total.itertuples(index=False)}
            for supply, run in zip(supplies, booked)}

    def request(label, parts_of_device):
        table = {}
        for name, parts in parts_of_device.items():
            device = cell.device(name)
            refuse_unchecked(f"{name} ({label})", device.type, parts, limits[device.type])
            table[name] = _total(parts)
        result.requests[label] = table

    # stressed points, through the mapping and directly
    for voltage in voltages:
        for count in iterations:
            request(f"mapped {voltage:.4f} {count}",
                    {name: mapped_request(row, card, cell.device(name).type, vdd, count)
                     for name, row in rows[voltage].items()})
            request(f"direct {voltage:.4f} {count}",
                    {name: direct_request(row, card, cell.device(name).type, voltage, count)
                     for name, row in rows[voltage].items()})

    # ten years of S0V1 at the corner supply, which no fit sees
    ten_years = ageing.TEN_YEARS / study.S0V1_SECONDS
    request("ten years", {name: mapped_request(row, card, cell.device(name).type, vdd, ten_years)
                          for name, row in rows[vdd].items()})

    # per-device power laws of the stressed points, extrapolated
    stress_v = np.array([voltage for voltage in voltages for _ in iterations])
    stress_t = np.array([count * study.S0V1_SECONDS for _ in voltages for count in iterations])
    extrapolated = {}
    for name in rows[vdd]:
        values = []
        for index, quantity in enumerate(ageing.QUANTITIES):
            data = [result.requests[f"mapped {voltage:.4f} {count}"][name][index]
                    for voltage in voltages for count in iterations]
            label = f"{name} {quantity}"
            result.fit_data[label] = (stress_v, stress_t, np.array(data))
            try:
                law = fit_power_law(stress_v, stress_t, data, label)
            except FitError as error:
                result.fits[label] = error
                break
            result.fits[label] = law
            values.append(law.predict(vdd, ageing.TEN_YEARS))
        else:
            extrapolated[name] = tuple(values)
    if len(extrapolated) == len(rows[vdd]):
        result.requests["ten years, per-device laws"] = extrapolated
    else:
        result.notes.append("a per-device power law could not be fitted, so its extrapolation is not simulated")

    # one knob at a time
    direct = result.requests["ten years"]
    nfet, pfet = devices["nfet"].name, devices["pfet"].name
    result.requests["pfet dVth alone"] = {nfet: (0.0, 0.0), pfet: (direct[pfet][0], 0.0)}
    result.requests["nfet dVth alone"] = {nfet: (direct[nfet][0], 0.0), pfet: (0.0, 0.0)}
    result.requests["mobility alone"] = {nfet: (0.0, MOBILITY_ONLY), pfet: (0.0, MOBILITY_ONLY)}
    result.requests["ten years, thresholds alone"] = {name: (shift[0], 0.0) for name, shift in direct.items()}
    result.requests["fresh"] = {name: (0.0, 0.0) for name in geometries}

    # every variant in one sweep, the fresh one also self-biased
    labels = list(result.requests)
    variants = [{name: calibrations[geometries[name]].knobs(*shift) for name, shift in result.requests[label].items()}
                for label in labels]
    sweep, bias = pool.run([vtc_deck(cell, variants, header, vdd),
                            self_bias_deck(cell, zero_knobs(cell), header, vdd)])
    result.points = dict(zip(labels, vtc_points(sweep, len(labels))))
    result.fresh = result.points["fresh"]
    result.self_bias, result.gm = self_bias_point(bias, cell)

    # single power law of the VINV and IDC shifts
    for quantity in ("vinv", "idc"):
        data = [result.shift(f"mapped {voltage:.4f} {count}", quantity) for voltage in voltages for count in iterations]
        if quantity == "idc":
            data = [value / result.fresh.idc for value in data]
        result.fit_data[quantity] = (stress_v, stress_t, np.array(data))
        try:
            result.fits[quantity] = fit_power_law(stress_v, stress_t, data, f"d{quantity.upper()}")
        except FitError as error:
            result.fits[quantity] = error
    return result


def zero_knobs(cell):
    return {device.name: (0.0, 0.0) for device in cell.devices}


# -- Figures -------------------------------------------------------------------

def hand_vinv_shift(gm, requests, cell):
    """dVINV = (gm_n dVth_n - gm_p dVth_p) / (gm_n + gm_p), transconductances at VINV."""
    devices = _devices_by_type(cell)
    gm_n, gm_p = gm[devices["nfet"].name], gm[devices["pfet"].name]
    dvth_n, dvth_p = requests[devices["nfet"].name][0], requests[devices["pfet"].name][0]
    return (gm_n * dvth_n - gm_p * dvth_p) / (gm_n + gm_p)


def extrapolation_ratio(predicted, direct):
    """Error of an extrapolated VINV shift over its bound."""
    return abs(predicted - direct) / max(EXTRAPOLATION_SHARE * abs(direct), EXTRAPOLATION_FLOOR)
