# -----------------------------------------------------------------------------
# calibrate.py
# Shift knob calibration and injector DC check
# -----------------------------------------------------------------------------
import json
import math
import os
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from wearout import card as ageing
from wearout import kit, study
from wearout.extract import VDS_LINEAR, DeviceSpec, measure, sweep_deck

DVTH_FLOOR      = 1e-3
DVTH_SHARE      = 0.03
MOBILITY_SHARE  = 0.05
CONDITION_LIMIT = 1e3
HAND_DVTH       = 0.020

# Each device's draws are checked out to six closed-form sigmas either side of its mean
SIGMAS = 6

# A record may miss the corner's lifetime by the second that the job lets a profile miss it
LIFETIME_MATCH_S = 1.0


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

# Points of the fitting sweeps, as shares of the (dvth, dmu) knob steps
SWEEP_SHARES = ((1 / 3, 0.0), (1.0, 0.0), (0.0, 1 / 3), (0.0, 1.0), (1.0, 1.0))
NEWTON_STEPS = 20

# Knobs are trusted this far past the fitted sweeps, as shares of the steps; an
# in-range pfet request needs up to 1.17 of the dvth step, and a small loss beside
# a large nfet shift a dmu of -0.18 of its step.
KNOB_REACH = (-0.3, 1.3)
NO_CURVATURE = ((0.0, 0.0, 0.0), (0.0, 0.0, 0.0))


def _terms(dvth, dmu):
    return np.array([dvth * dvth, dmu * dmu, dvth * dmu])


@dataclass(frozen=True)
class Calibration:
    """Measured (dVth, loss) of a knob pair: a linear part and a quadratic one.

    The DC method's mobility loss bends with both knobs (a pfet 1/0.15 loses
    0.148, 0.266 and 0.397% of peak gm at 14, 28 and 56 mV of dvth alone), so a
    plane fitted at the checked range missed small loss requests beside a large
    shift by 9% of their 5% bound."""
    geometry: Geometry
    steps: tuple        # (dvth, dmu) knob steps of the fitting sweeps
    matrix: tuple       # measured (dVth, loss) per unit of (dvth, dmu), row-major 2 by 2
    curvature: tuple = NO_CURVATURE   # per measured quantity, coefficients of dvth^2, dmu^2 and dvth dmu

    def predict(self, dvth, dmu):
        return tuple(np.asarray(self.matrix) @ np.array([dvth, dmu])
                     + np.asarray(self.curvature) @ _terms(dvth, dmu))

    def knobs(self, dvth, mobility_loss):
        """Instance parameters that give the requested measured shift, by Newton steps from the linear part."""
        matrix, curvature = np.asarray(self.matrix), np.asarray(self.curvature)
        request = np.array([dvth, mobility_loss], dtype=float)
        try:
            knobs = np.linalg.solve(matrix, request)
            for _ in range(NEWTON_STEPS + 1):
                residual = np.array(self.predict(*knobs)) - request
                if np.all(np.abs(residual) <= 1e-12 + 1e-10 * np.abs(request)):
                    break
                first, second = knobs
                jacobian = matrix + curvature @ np.array([[2 * first, 0.0], [0.0, 2 * second], [second, first]])
                knobs = knobs - np.linalg.solve(jacobian, residual)
            else:
                raise CalibrationError(f"{self.geometry.label}: no knobs give dVth {dvth:g} and loss "
                                       f"{mobility_loss:g} after {NEWTON_STEPS} Newton steps")
        except np.linalg.LinAlgError:
            raise CalibrationError(f"{self.geometry.label}: the calibration is singular at dVth {dvth:g} and "
                                   f"loss {mobility_loss:g}") from None
        shares = knobs / np.asarray(self.steps)
        if not np.all((shares >= KNOB_REACH[0]) & (shares <= KNOB_REACH[1])):
            raise CalibrationError(f"{self.geometry.label}: dVth {dvth:g} and loss {mobility_loss:g} need knobs "
                                   f"{knobs[0]:.6g} and {knobs[1]:.6g}, outside {KNOB_REACH[0]:g} to "
                                   f"{KNOB_REACH[1]:g} of the fitted steps {self.steps}")
        return tuple(float(value) for value in knobs)


def sweep_knobs(steps):
    return [(share_dvth * steps[0], share_dmu * steps[1]) for share_dvth, share_dmu in SWEEP_SHARES]


def fit(geometry, base, runs, steps):
    """Calibration from a base sweep and one sweep at each knob pair of sweep_knobs(steps).

    Five sweeps give each measured quantity's five coefficients exactly."""
    dvth_step, dmu_step = steps
    if not (dvth_step > 0 and dmu_step > 0):
        raise CalibrationError(f"{geometry.label}: knob steps {steps} must both be above 0")
    points = sweep_knobs(steps)
    if len(runs) != len(points):
        raise CalibrationError(f"{geometry.label}: {len(runs)} sweeps for {len(points)} knob pairs")
    design = np.array([[first, second, *_terms(first, second)] for first, second in points])
    measured = np.array([measured_shift(base, run) for run in runs])
    coefficients = np.linalg.solve(design, measured)
    if not np.all(np.isfinite(coefficients)):
        raise CalibrationError(f"{geometry.label}: calibration holds a value that is not finite")
    matrix = coefficients[:2].T
    refuse_singular(matrix, geometry.label)
    return Calibration(geometry, (dvth_step, dmu_step), tuple(map(tuple, matrix.tolist())),
                       tuple(map(tuple, coefficients[2:].T.tolist())))


def refuse_singular(matrix, label):
    # columns of volts and fractions compared by direction only
    matrix = np.asarray(matrix, dtype=float)
    lengths = np.linalg.norm(matrix, axis=0)
    if not np.all(lengths > 0):
        raise CalibrationError(f"{label}: calibration is singular, a knob moves nothing")
    condition = np.linalg.cond(matrix / lengths)
    if not condition < CONDITION_LIMIT:
        raise CalibrationError(f"{label}: calibration is singular (condition {condition:.3g})")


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


def drawn_reach(card, device_type, w_um, l_um, mean):
    """Lowest and highest threshold shift of the defect-centric draws around a device's mean.

    The ends lie SIGMAS closed-form sigmas, sqrt(2 eta mean), either side of
    the mean, and the lower end stops at 0.
    """
    if not math.isfinite(mean):
        raise CalibrationError(f"{device_type} {w_um:g}/{l_um:g}: mean shift {mean!r} V is not finite")
    try:
        _, sigma = ageing.defect_mean_sigma(mean, ageing.eta(card, device_type, w_um, l_um))
    except ValueError as error:
        raise CalibrationError(f"{device_type} {w_um:g}/{l_um:g} at a mean shift of {mean!r} V has no drawn "
                               f"reach: {error}") from None
    return max(0.0, mean - SIGMAS * sigma), mean + SIGMAS * sigma


def checked_ranges(card, vdd, lifetime, requests=()):
    """Checked range of each device type, widened to cover the job's requests.

    requests holds a (geometry, (dVth, mobility loss)) pair per device. The
    dVth range reaches every device's mean plus SIGMAS sigmas, the mobility
    loss range every requested loss, and neither falls below checked_range.
    """
    ranges = {device_type: checked_range(card, device_type, vdd, lifetime) for device_type in ageing.DEVICES}
    for geometry, (dvth, loss) in requests:
        if geometry.type not in ranges:
            raise CalibrationError(f"{geometry.label}: unknown device type, expected nfet or pfet")
        if not math.isfinite(loss):
            raise CalibrationError(f"{geometry.label}: requested mobility loss {loss!r} is not finite")
        reach = drawn_reach(card, geometry.type, geometry.w, geometry.l, dvth)[1]
        largest_dvth, largest_loss = ranges[geometry.type]
        ranges[geometry.type] = (max(largest_dvth, reach), max(largest_loss, loss))
    return ranges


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
    return [geometry.spec()] + [geometry.spec(dvth=dvth, dmu=dmu) for dvth, dmu in sweep_knobs(steps)]


def calibrate(geometries, card, header, pool, vdd, lifetime, extra=(), ranges=None):
    """Fit every geometry from one deck; extra specs ride along and are returned too.

    The knob steps are the checked range of each geometry's type, or its entry
    in ranges where ranges is given.
    """
    if ranges is None:
        steps = {geometry: checked_range(card, geometry.type, vdd, lifetime) for geometry in geometries}
    else:
        missing = sorted({geometry.type for geometry in geometries} - set(ranges))
        if missing:
            raise CalibrationError(f"no checked range given for {', '.join(missing)}")
        steps = {geometry: tuple(ranges[geometry.type]) for geometry in geometries}
    specs = [spec for geometry in geometries for spec in calibration_specs(geometry, steps[geometry])]
    extracted = measure(specs + list(extra), header, pool, vdd)
    calibrations = {}
    for geometry in geometries:
        base, *runs = (extracted[spec] for spec in calibration_specs(geometry, steps[geometry]))
        calibrations[geometry] = fit(geometry, base, runs, steps[geometry])
    return calibrations, extracted


# -- Calibration record --------------------------------------------------------

RECORD_KEYS      = ("card", "vdd", "lifetime_s", "ranges", "calibrations")
CALIBRATION_KEYS = ("type", "w", "l", "steps", "matrix", "curvature")


def calibration_path(corner):
    return Path("build") / corner.name / "calibration.json"


def save_calibrations(path, calibrations, ranges, card_name, vdd, lifetime):
    """Write the calibrations and checked ranges a job used, with the card, supply and lifetime of its run."""
    record = {
        "card": card_name,
        "vdd": vdd,
        "lifetime_s": lifetime,
        "ranges": {device_type: [float(value) for value in limits] for device_type, limits in ranges.items()},
        "calibrations": [{"type": geometry.type, "w": geometry.w, "l": geometry.l,
                          "steps": [float(value) for value in calibration.steps],
                          "matrix": [[float(value) for value in row] for row in calibration.matrix],
                          "curvature": [[float(value) for value in row] for row in calibration.curvature]}
                         for geometry, calibration in calibrations.items()],
    }
    path = Path(path)
    try:
        text = json.dumps(record, indent=1, allow_nan=False)
    except ValueError:
        raise CalibrationError(f"{path}: the calibration record holds a value that is not finite") from None

    # Write a neighbour and rename it, so that a reader never finds half a record.
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text + "\n")
    os.replace(partial, path)
    load_calibrations(path)
    return path


def _record_number(value, path, key, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CalibrationError(f"{path}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise CalibrationError(f"{path}: {key} = {value!r} is not finite")
    if positive and not value > 0:
        raise CalibrationError(f"{path}: {key} = {value!r} must be above 0")
    return float(value)


def _record_numbers(value, path, key, count, positive=True):
    if not isinstance(value, list) or len(value) != count:
        raise CalibrationError(f"{path}: {key} is not a list of {count} numbers")
    return tuple(_record_number(item, path, f"{key}[{index}]", positive) for index, item in enumerate(value))


def _record_table(value, path, key, keys):
    if not isinstance(value, dict):
        raise CalibrationError(f"{path}: {key} is not a table")
    missing = [name for name in keys if name not in value]
    unknown = [name for name in value if name not in keys]
    if missing or unknown:
        names = ", ".join([f"lacks {key}.{name}" for name in missing] + [f"unknown {key}.{name}" for name in unknown])
        raise CalibrationError(f"{path}: {names}")
    return value


def load_calibrations(path, card_name=None, vdd=None, lifetime=None):
    """Calibrations per geometry and checked range per device type from a job's record.

    Where card_name, vdd or lifetime is given, a record made for another
    card, supply or lifetime is refused.
    """
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise CalibrationError(f"{path}: cannot read the calibration record ({error.strerror or error})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CalibrationError(f"{path}: the calibration record is not valid JSON ({error})") from None
    _record_table(record, path, "record", RECORD_KEYS)

    # what it was made for
    if not isinstance(record["card"], str) or not record["card"].strip():
        raise CalibrationError(f"{path}: card = {record['card']!r} is not a card name")
    made_vdd = _record_number(record["vdd"], path, "vdd")
    made_lifetime = _record_number(record["lifetime_s"], path, "lifetime_s")
    if card_name is not None and record["card"] != card_name:
        raise CalibrationError(f"{path}: card is {record['card']}, expected {card_name}")
    if vdd is not None and not math.isclose(made_vdd, vdd, rel_tol=1e-9):
        raise CalibrationError(f"{path}: vdd is {made_vdd:g} V, expected {vdd:g} V")
    if lifetime is not None and not abs(made_lifetime - lifetime) <= LIFETIME_MATCH_S:
        raise CalibrationError(f"{path}: lifetime_s is {made_lifetime:.10g} s, expected {lifetime:.10g} s")

    # checked ranges
    if not isinstance(record["ranges"], dict) or not record["ranges"]:
        raise CalibrationError(f"{path}: ranges is not a table of device types")
    ranges = {}
    for device_type, limits in record["ranges"].items():
        if device_type not in ageing.DEVICES:
            raise CalibrationError(f"{path}: ranges.{device_type} is no device type, expected nfet or pfet")
        ranges[device_type] = _record_numbers(limits, path, f"ranges.{device_type}", 2)

    # calibrations
    if not isinstance(record["calibrations"], list) or not record["calibrations"]:
        raise CalibrationError(f"{path}: calibrations is not a list of calibrations")
    calibrations = {}
    for index, entry in enumerate(record["calibrations"]):
        key = f"calibrations[{index}]"
        _record_table(entry, path, key, CALIBRATION_KEYS)
        if entry["type"] not in ranges:
            raise CalibrationError(f"{path}: {key}.type = {entry['type']!r} has no entry in ranges")
        geometry = Geometry(entry["type"], _record_number(entry["w"], path, f"{key}.w"),
                            _record_number(entry["l"], path, f"{key}.l"))
        if geometry in calibrations:
            raise CalibrationError(f"{path}: {key} repeats {geometry.label}")
        steps = _record_numbers(entry["steps"], path, f"{key}.steps", 2)
        if not isinstance(entry["matrix"], list) or len(entry["matrix"]) != 2:
            raise CalibrationError(f"{path}: {key}.matrix is not a 2 by 2 table")
        matrix = tuple(_record_numbers(row, path, f"{key}.matrix[{row_index}]", 2, positive=False)
                       for row_index, row in enumerate(entry["matrix"]))
        refuse_singular(matrix, f"{path}: {key}.matrix of {geometry.label}")
        if not isinstance(entry["curvature"], list) or len(entry["curvature"]) != 2:
            raise CalibrationError(f"{path}: {key}.curvature is not a 2 by 3 table")
        curvature = tuple(_record_numbers(row, path, f"{key}.curvature[{row_index}]", 3, positive=False)
                          for row_index, row in enumerate(entry["curvature"]))
        calibrations[geometry] = Calibration(geometry, steps, matrix, curvature)
    return calibrations, ranges


# -- DC check ------------------------------------------------------------------

def error_ratios(requested, measured):
    """Error over its bound: 1 mV or 3% for dVth, 5% of the requested mobility loss."""
    dvth_bound = max(DVTH_FLOOR, DVTH_SHARE * abs(requested[0]))
    if not requested[1] > 0:
        raise CalibrationError(f"request {requested} has no mobility loss to hold 5% of")
    return (abs(measured[0] - requested[0]) / dvth_bound,
            abs(measured[1] - requested[1]) / (MOBILITY_SHARE * requested[1]))


def range_requests(limits):
    """Combined requests at a third and the whole of a (dVth, mobility loss) range."""
    dvth, loss = limits
    return [(dvth * a, loss * b) for a in (1 / 3, 1.0) for b in (1 / 3, 1.0)]


def check_requests(card, device_type, vdd, lifetime):
    """Combined requests up to the checked range."""
    return range_requests(checked_range(card, device_type, vdd, lifetime))


@dataclass(frozen=True)
class CheckCase:
    name: str                   # geometry label, or the device a drawn end stands for
    calibration: Calibration
    requested: tuple            # (dVth, mobility loss)


def range_cases(calibrations, ranges):
    """Cases of every calibration over the range of its device type."""
    cases = []
    for geometry, calibration in calibrations.items():
        if geometry.type not in ranges:
            raise CalibrationError(f"{geometry.label}: no checked range for {geometry.type}")
        cases += [CheckCase(geometry.label, calibration, requested)
                  for requested in range_requests(ranges[geometry.type])]
    return cases


def dc_check(cases, header, pool, vdd):
    """Rows of requested, knob and measured shifts, every case in one deck with its geometry at zero shift."""
    plan = []
    for case in cases:
        geometry = case.calibration.geometry
        knobs = case.calibration.knobs(*case.requested)
        plan.append((case, geometry, knobs, geometry.spec(*knobs)))
    specs = [geometry.spec() for _, geometry, _, _ in plan] + [spec for *_, spec in plan]
    extracted = measure(specs, header, pool, vdd)

    rows = []
    for case, geometry, knobs, spec in plan:
        measured = measured_shift(extracted[geometry.spec()], extracted[spec])
        dvth_ratio, mobility_ratio = error_ratios(case.requested, measured)
        rows.append({"name": case.name, "geometry": geometry.label, "type": geometry.type,
                     "requested_dvth": case.requested[0], "requested_loss": case.requested[1],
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
