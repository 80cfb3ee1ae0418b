# -----------------------------------------------------------------------------
# calibrate.py
# Shift knob calibration and injector DC check
# -----------------------------------------------------------------------------
from dataclasses import dataclass, replace

import numpy as np

from wearout import card as ageing
from wearout import kit, study
from wearout.extract import VDS_LINEAR, DeviceSpec, measure, sweep_deck

DVTH_FLOOR = 1e-3
DVTH_SHARE = 0.03
MOBILITY_SHARE = 0.05
CONDITION_LIMIT = 1e3
HAND_DVTH = 0.020


class CalibrationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Geometry:
    type: str
    w: float
    l: float

    @property
    def label(self):
        return f"{self.type} {self.w:g}/{self.l:g}"

    def spec(self, dvth=0.0, dmu=0.0):
        return DeviceSpec(aged_model(self.type), self.w, self.l, dvth, dmu)

    def kit_spec(self):
        return DeviceSpec(next(model for model, kind in kit.KIT_DEVICES.items() if kind == self.type),
                          self.w, self.l)


# Every device geometry of inv_1, a21oi_1, mux2i_1, xnor2_1, fa_1, nand3b_4 and clkinv_8
CALIBRATED = (Geometry("nfet", 0.65, 0.15), Geometry("nfet", 0.42, 0.15), Geometry("nfet", 0.52, 0.15),
              Geometry("pfet", 1.0, 0.15), Geometry("pfet", 0.42, 0.15), Geometry("pfet", 0.79, 0.15))


def aged_model(device_type):
    return next(aged for model, aged in kit.AGED_DEVICES.items() if kit.KIT_DEVICES[model] == device_type)


def geometry_of(device):
    geometry = Geometry(device.type, device.w, device.l)
    if geometry not in CALIBRATED:
        raise CalibrationError(f"device {device.name} ({geometry.label}) lies outside the calibrated set "
                               f"{', '.join(item.label for item in CALIBRATED)}")
    return geometry


# -- Measured shift ------------------------------------------------------------

def measured_shift(base, shifted):
    """Threshold shift and mobility loss as the DC method measures them."""
    return shifted.vth - base.vth, 1.0 - shifted.gm_peak / base.gm_peak


def base_spec(spec):
    return replace(spec, dvth=0.0, dmu=0.0)


def with_bases(specs):
    """Specs together with each one's own geometry at zero shift."""
    return list(specs) + [base_spec(spec) for spec in specs]


def measured_shifts(specs, extracted):
    """Measured shift of every named spec against its zero-shift base."""
    return {name: measured_shift(extracted[base_spec(spec)], extracted[spec]) for name, spec in specs.items()}


# -- Calibration ---------------------------------------------------------------

@dataclass(frozen=True)
class Calibration:
    geometry: Geometry
    steps: tuple        # (dvth, dmu) knob steps of the two fitting sweeps
    matrix: tuple       # measured (dVth, loss) per unit of (dvth, dmu), row-major 2 by 2

    def predict(self, dvth, dmu):
        return tuple(np.asarray(self.matrix) @ np.array([dvth, dmu]))

    def knobs(self, dvth, mobility_loss):
        """Instance parameters that give the requested measured shift."""
        return tuple(float(value) for value in np.linalg.solve(np.asarray(self.matrix),
                                                               np.array([dvth, mobility_loss])))


def fit(geometry, base, threshold_run, mobility_run, steps):
    """2 by 2 linear calibration from a base sweep and one sweep per knob."""
    dvth_step, dmu_step = steps
    if not (dvth_step > 0 and dmu_step > 0):
        raise CalibrationError(f"{geometry.label}: knob steps {steps} must both be above 0")
    first = np.array(measured_shift(base, threshold_run)) / dvth_step
    second = np.array(measured_shift(base, mobility_run)) / dmu_step
    matrix = np.column_stack([first, second])
    if not np.all(np.isfinite(matrix)):
        raise CalibrationError(f"{geometry.label}: calibration holds a value that is not finite")

    # columns of volts and fractions compared by direction only
    lengths = np.linalg.norm(matrix, axis=0)
    if not np.all(lengths > 0):
        raise CalibrationError(f"{geometry.label}: calibration is singular, a knob moves nothing")
    condition = np.linalg.cond(matrix / lengths)
    if not condition < CONDITION_LIMIT:
        raise CalibrationError(f"{geometry.label}: calibration is singular (condition {condition:.3g})")
    return Calibration(geometry, (dvth_step, dmu_step), tuple(map(tuple, matrix)))


def largest_request(card, device_type, vdd, lifetime):
    return (ageing.largest_shift(card, device_type, "vth", vdd, lifetime),
            ageing.largest_shift(card, device_type, "mu", vdd, lifetime))


def checked_range(card, device_type, vdd, lifetime):
    """Largest dVth and mobility loss that the DC check covers.

    dVth reaches the larger of the card's over the lifetime and the inverter
    bench's after its last S0V1 iteration at its highest stress voltage. The
    mobility loss reaches the bench's cap, which its stress voltages are chosen
    to stay within, so that the booked request, a little above the hand value,
    is covered too.
    """
    card_dvth, card_loss = largest_request(card, device_type, vdd, lifetime)
    bench_dvth = study.sequence_request(card, device_type, max(study.stress_voltages(card)), study.ITERATIONS)[0]
    return max(card_dvth, bench_dvth), max(card_loss, study.LOSS_CAP)


def refuse_unchecked(device, device_type, parts, limits):
    """Refuse a request beyond the DC-checked range, naming the mechanism that gives most of it.

    parts holds (dVth, mobility loss) per ageing state, limits the checked range of the device type.
    """
    for index, quantity in enumerate(("dVth", "mobility loss")):
        total = sum(part[index] for part in parts.values())
        if total > limits[index]:
            state = max(parts, key=lambda key: parts[key][index])
            mechanism = ageing.MECHANISM_OF_STATE[state][device_type]
            raise CalibrationError(f"device {device}: requested {quantity} {total:.6g} lies beyond the "
                                   f"{limits[index]:.6g} that the DC check covers; {mechanism} gives "
                                   f"{parts[state][index]:.6g} of it")


def calibration_specs(geometry, steps):
    return [geometry.spec(), geometry.spec(dvth=steps[0]), geometry.spec(dmu=steps[1])]


def calibrate(geometries, card, header, pool, vdd, lifetime, extra=()):
    """Fit every geometry from one deck; extra specs ride along and are returned too."""
    steps = {geometry: checked_range(card, geometry.type, vdd, lifetime) for geometry in geometries}
    specs = [spec for geometry in geometries for spec in calibration_specs(geometry, steps[geometry])]
    extracted = measure(specs + list(extra), header, pool, vdd)
    calibrations = {}
    for geometry in geometries:
        base, threshold_run, mobility_run = (extracted[spec] for spec in calibration_specs(geometry, steps[geometry]))
        calibrations[geometry] = fit(geometry, base, threshold_run, mobility_run, steps[geometry])
    return calibrations, extracted


# -- DC check ------------------------------------------------------------------

def error_ratios(requested, measured):
    """Error over its bound: 1 mV or 3% for dVth, 5% of the requested mobility loss."""
    dvth_bound = max(DVTH_FLOOR, DVTH_SHARE * abs(requested[0]))
    if not requested[1] > 0:
        raise CalibrationError(f"request {requested} has no mobility loss to hold 5% of")
    return (abs(measured[0] - requested[0]) / dvth_bound,
            abs(measured[1] - requested[1]) / (MOBILITY_SHARE * requested[1]))


def check_requests(card, device_type, vdd, lifetime):
    """Combined requests up to the checked range."""
    dvth, loss = checked_range(card, device_type, vdd, lifetime)
    return [(dvth * a, loss * b) for a in (1 / 3, 1.0) for b in (1 / 3, 1.0)]


def dc_check(calibrations, card, header, pool, vdd, lifetime):
    """Rows of requested, knob and measured shifts for every geometry and request."""
    plan = []
    for geometry, calibration in calibrations.items():
        for requested in check_requests(card, geometry.type, vdd, lifetime):
            knobs = calibration.knobs(*requested)
            plan.append((geometry, requested, knobs, geometry.spec(*knobs)))
    specs = [geometry.spec() for geometry in calibrations] + [spec for *_, spec in plan]
    extracted = measure(specs, header, pool, vdd)

    rows = []
    for geometry, requested, knobs, spec in plan:
        measured = measured_shift(extracted[geometry.spec()], extracted[spec])
        dvth_ratio, mobility_ratio = error_ratios(requested, measured)
        rows.append({"geometry": geometry.label, "type": geometry.type,
                     "requested_dvth": requested[0], "requested_loss": requested[1],
                     "dvth": knobs[0], "dmu": knobs[1],
                     "measured_dvth": measured[0], "measured_loss": measured[1],
                     "dvth_ratio": dvth_ratio, "mobility_ratio": mobility_ratio})
    return rows


def zero_shift_error(geometries, header, pool, vdd, vds=VDS_LINEAR):
    """Largest relative difference between kit and zero-shift aged sweeps, in decks of one structure."""
    kit_specs = [geometry.kit_spec() for geometry in geometries]
    aged_specs = [geometry.spec() for geometry in geometries]
    kit_run, aged_run = pool.run([sweep_deck(kit_specs, header, vdd, vds, name="zero shift, kit"),
                                  sweep_deck(aged_specs, header, vdd, vds, name="zero shift, aged")])
    worst = 0.0
    for index in range(len(geometries)):
        fresh = kit_run.vectors[f"i(vdrain{index})"]
        aged = aged_run.vectors[f"i(vdrain{index})"]
        if not np.any(fresh):
            raise CalibrationError(f"{geometries[index].label}: kit sweep carries no current")
        scale = np.where(fresh != 0, np.abs(fresh), 1.0)
        worst = max(worst, float(np.max(np.abs(aged - fresh) / scale)))
    return worst


def worst(rows, key, device_type=None):
    values = [row[key] for row in rows if device_type is None or row["type"] == device_type]
    if not values:
        raise CalibrationError(f"no {device_type or ''} rows to take the worst {key} of")
    if not all(np.isfinite(values)):
        raise CalibrationError(f"a {key} of the DC check is not finite")
    return max(values)
