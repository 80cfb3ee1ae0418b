# -----------------------------------------------------------------------------
# fit.py
# Power-law fit of stress data and its extrapolation
# -----------------------------------------------------------------------------
from dataclasses import dataclass

import lmfit
import numpy as np

MIN_POINTS = 4
MIN_LEVELS = 2


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class PowerLawFit:
    """value = A * V**m * t**n; A is negative when the data are all negative."""
    label:   str
    A:       float
    m:       float
    n:       float
    A_error: float     # standard errors from lmfit
    m_error: float
    n_error: float
    points:  int

    def predict(self, voltage, time):
        voltage = _array(voltage, "voltage", self.label)
        time = _array(time, "time", self.label)
        for name, values in (("voltage", voltage), ("time", time)):
            if not np.all(np.isfinite(values) & (values > 0)):
                raise FitError(f"{self.label}: cannot predict at a {name} that is not finite and above 0")
        value = self.A * voltage ** self.m * time ** self.n
        return float(value) if value.ndim == 0 else value


def extrapolate(fit, voltage, time):
    """Fitted value at a stress voltage (V) and time (s) outside the data."""
    return fit.predict(voltage, time)


# -- Input checks --------------------------------------------------------------

def _array(values, name, label):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{label}: {name} is not numeric ({error})") from error


def _checked(voltage, time, value, label):
    voltage, time, value = (_array(values, name, label)
                            for values, name in ((voltage, "voltage"), (time, "time"), (value, "value")))

    # shape and count
    shapes = [values.shape for values in (voltage, time, value)]
    if any(len(shape) != 1 for shape in shapes) or len(set(shapes)) != 1:
        raise FitError(f"{label}: voltage, time and value have shapes {shapes}; they must be equal and 1-D")
    if value.size < MIN_POINTS:
        raise FitError(f"{label}: {value.size} points, a fit of A, m and n needs at least {MIN_POINTS}")

    # finite and positive stress
    for name, values in (("voltage", voltage), ("time", time), ("value", value)):
        if not np.all(np.isfinite(values)):
            raise FitError(f"{label}: {name} has {np.count_nonzero(~np.isfinite(values))} of {values.size} points "
                           "not finite")
    for name, values in (("voltage", voltage), ("time", time)):
        if not np.all(values > 0):
            raise FitError(f"{label}: {name} has {np.count_nonzero(values <= 0)} of {values.size} points "
                           "at or below 0")

    # one sign
    if np.any(value == 0):
        raise FitError(f"{label}: value has {np.count_nonzero(value == 0)} of {value.size} points at 0, "
                       "which no power law reaches")
    positive, negative = np.count_nonzero(value > 0), np.count_nonzero(value < 0)
    if positive and negative:
        raise FitError(f"{label}: the value changes sign inside the stress range ({positive} positive, "
                       f"{negative} negative points); one power law cannot fit it")

    # exponents determined
    for name, values, exponent in (("voltage", voltage, "m"), ("time", time, "n")):
        levels = np.unique(values).size
        if levels < MIN_LEVELS:
            raise FitError(f"{label}: {levels} distinct {name}, {exponent} needs at least {MIN_LEVELS}")
    return voltage, time, value


# -- Fit -----------------------------------------------------------------------

def fit_power_law(voltage, time, value, label):
    """Fit value = A * V**m * t**n to stress data, V in volts and t in seconds; all-negative data give A < 0."""
    voltage, time, value = _checked(voltage, time, value, label)
    polarity = float(np.sign(value[0]))
    magnitude = np.abs(value)

    # log-space start
    design = np.column_stack([np.ones(value.size), np.log(voltage), np.log(time)])
    if np.linalg.matrix_rank(design) < 3:
        raise FitError(f"{label}: voltage and time move together, so m and n cannot be told apart")
    (log_a, m, n), *_ = np.linalg.lstsq(design, np.log(magnitude), rcond=None)

    # Fit log|A| and derive A, because A runs from 1e-11 to 1e-5 and is badly scaled against m and n.
    parameters = lmfit.Parameters()
    parameters.add("log_a",    value=log_a)
    parameters.add("m",        value=m)
    parameters.add("n",        value=n)
    parameters.add("polarity", value=polarity, vary=False)
    parameters.add("A",        expr="polarity * exp(log_a)")

    # Residuals are relative to each point, because the data span decades and absolute residuals would let the
    # largest shifts set the fit alone.
    def residual(trial):
        model = np.exp(trial["log_a"].value + trial["m"].value * np.log(voltage) + trial["n"].value * np.log(time))
        return model / magnitude - 1.0

    result = lmfit.minimize(residual, parameters)
    if not result.success:
        raise FitError(f"{label}: lmfit did not converge ({result.message})")
    fitted = result.params
    errors = [fitted[name].stderr for name in ("A", "m", "n")]
    if not result.errorbars or any(error is None or not np.isfinite(error) for error in errors):
        raise FitError(f"{label}: lmfit could not estimate the standard errors of A, m and n")
    return PowerLawFit(label, float(fitted["A"].value), float(fitted["m"].value), float(fitted["n"].value),
                       *(float(error) for error in errors), value.size)
