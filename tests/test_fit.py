# -----------------------------------------------------------------------------
# test_fit.py
# Power-law fit limits and exponent recovery
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from wearout import fit as fit_module
from wearout.fit import FitError, PowerLawFit, extrapolate, fit_power_law
from wearout.recovery import (C_TOLERANCE, GRIDS, M_TOLERANCE, N_TOLERANCE, SEEDS, SETS, TEN_YEARS, V_USE,
                              clean_data, law_c, noisy_data, recovery, recovery_rows)

# -- Exponent recovery ---------------------------------------------------------

RECOVERY_CASES = [pytest.param(name, grid, id=f"{name}-{grid}") for name, grid in SEEDS]


@pytest.mark.parametrize("name, grid", RECOVERY_CASES)
def test_recovery(name, grid):
    result, errors = recovery(name, grid)
    print(f"{name} {grid}: C {result.A:.4e} ({100 * errors['C']:+.1f} %), m {result.m:.3f} "
          f"({100 * errors['m']:+.2f} %), n {result.n:.4f} ({100 * errors['n']:+.2f} %)")
    assert abs(errors["m"]) < M_TOLERANCE
    assert abs(errors["n"]) < N_TOLERANCE
    assert abs(errors["C"]) < C_TOLERANCE


# -- Hand values ---------------------------------------------------------------

@pytest.mark.parametrize("name", SETS)
def test_noise_free_recovered(name):
    m, n, target = SETS[name]
    result = fit_power_law(*clean_data(name, GRIDS["bench"]), label=name)
    assert result.A == pytest.approx(law_c(m, n, target), rel=1e-6)
    assert result.m == pytest.approx(m, rel=1e-6)
    assert result.n == pytest.approx(n, rel=1e-6)
    assert result.points == 40


def test_extrapolation_by_hand():
    result = fit_power_law(*clean_data("hci", GRIDS["bench"]), label="hci")

    # C was set for 20 mV at 1.8 V and ten years
    assert extrapolate(result, V_USE, TEN_YEARS) == pytest.approx(0.020, rel=1e-6)

    # 2.0**9 = 512 and (1e4)**0.29 = 10**1.16
    hand = law_c(9.0, 0.29, 0.020) * 512.0 * 10.0 ** 1.16
    assert extrapolate(result, 2.0, 1e4) == pytest.approx(hand, rel=1e-6)


def test_predict_by_hand():
    law = PowerLawFit("hand", A=1e-3, m=2.0, n=0.5, A_error=0.0, m_error=0.0, n_error=0.0, points=4)

    # 1e-3 * 3**2 * 100**0.5 = 0.09, and 17.3 with m and n swapped
    assert law.predict(3.0, 100.0) == pytest.approx(0.09, rel=1e-12)
    assert isinstance(law.predict(3.0, 100.0), float)
    assert law.predict(np.array([3.0, 1.0]), np.array([100.0, 4.0])) == pytest.approx([0.09, 0.002], rel=1e-12)


def test_all_negative_fitted_with_negative_a():
    m, n, target = SETS["nbti"]
    voltage, time, value = clean_data("nbti", GRIDS["bench"])
    result = fit_power_law(voltage, time, -value, label="negative")
    assert result.A == pytest.approx(-law_c(m, n, target), rel=1e-6)
    assert result.m == pytest.approx(m, rel=1e-6)
    assert result.n == pytest.approx(n, rel=1e-6)
    assert extrapolate(result, V_USE, TEN_YEARS) == pytest.approx(-target, rel=1e-6)


def test_standard_errors_reported():
    result, _ = recovery("hci", "bench")
    assert 0 < result.m_error < 1.0
    assert 0 < result.n_error < 0.1
    assert 0 < result.A_error


# -- Limits --------------------------------------------------------------------

def corner_data(count):
    voltage, time, value = clean_data("hci", [630.0, 6300.0], voltages=[2.0, 2.4])
    return voltage[:count], time[:count], value[:count]


def test_four_points_pass():
    result = fit_power_law(*corner_data(4), label="four")
    assert result.points == 4
    assert result.m == pytest.approx(9.0, rel=1e-6)
    assert result.n == pytest.approx(0.29, rel=1e-6)


def test_three_points_fail():
    with pytest.raises(FitError, match=r"^three: 3 points"):
        fit_power_law(*corner_data(3), label="three")


def test_two_voltages_pass():
    result = fit_power_law(*clean_data("hci", GRIDS["bench"], voltages=[2.0, 2.4]), label="two")
    assert result.m == pytest.approx(9.0, rel=1e-6)


def test_one_voltage_fails():
    with pytest.raises(FitError, match=r"^one: 1 distinct voltage, m needs"):
        fit_power_law(*clean_data("hci", GRIDS["bench"], voltages=[2.2]), label="one")


def test_two_times_pass():
    result = fit_power_law(*clean_data("hci", [630.0, 6300.0]), label="two")
    assert result.n == pytest.approx(0.29, rel=1e-6)


def test_one_time_fails():
    with pytest.raises(FitError, match=r"^one: 1 distinct time, n needs"):
        fit_power_law(*clean_data("hci", [630.0]), label="one")


def test_voltage_and_time_together_fail():
    voltage = np.array([2.0, 2.4, 2.0, 2.4])
    time = np.array([630.0, 6300.0, 630.0, 6300.0])
    with pytest.raises(FitError, match=r"^together: voltage and time move together"):
        fit_power_law(voltage, time, 1e-7 * voltage ** 9 * time ** 0.29, label="together")


# -- Missing and garbled input -------------------------------------------------

def test_unequal_lengths_fail():
    voltage, time, value = clean_data("hci", GRIDS["bench"])
    with pytest.raises(FitError, match=r"^short: voltage, time and value have shapes"):
        fit_power_law(voltage, time, value[:-1], label="short")


def test_two_dimensional_input_fails():
    voltage, time, value = clean_data("hci", GRIDS["bench"])
    with pytest.raises(FitError, match=r"^grid: voltage, time and value have shapes"):
        fit_power_law(voltage.reshape(4, 10), time.reshape(4, 10), value.reshape(4, 10), label="grid")


def test_text_fails():
    voltage, time, value = clean_data("hci", GRIDS["bench"])
    with pytest.raises(FitError, match=r"^text: value is not numeric"):
        fit_power_law(voltage, time, ["n/a"] * value.size, label="text")


@pytest.mark.parametrize("column", [0, 1, 2])
@pytest.mark.parametrize("bad", [np.nan, np.inf, None])
def test_not_finite_fails(column, bad):
    columns = [list(values) for values in clean_data("hci", GRIDS["bench"])]
    columns[column][7] = bad
    with pytest.raises(FitError, match=r"^hole: \w+ has 1 of 40 points not finite"):
        fit_power_law(*columns, label="hole")


def test_zero_value_fails():
    voltage, time, value = clean_data("hci", GRIDS["bench"])
    value[3] = 0.0
    with pytest.raises(FitError, match=r"^zero: value has 1 of 40 points at 0"):
        fit_power_law(voltage, time, value, label="zero")


@pytest.mark.parametrize("column, stress", [(1, -630.0), (1, 0.0), (0, -2.0), (0, 0.0)])
def test_stress_at_or_below_zero_fails(column, stress):
    columns = list(clean_data("hci", GRIDS["bench"]))
    columns[column][5] = stress
    with pytest.raises(FitError, match=r"^stress: (voltage|time) has 1 of 40 points at or below 0"):
        fit_power_law(*columns, label="stress")


@pytest.mark.parametrize("first", [1.0, -1.0], ids=["positive-then-negative", "negative-then-positive"])
def test_sign_change_fails(first):
    voltage, time, value = clean_data("hci", GRIDS["bench"])
    signs = np.where(time < 630.0 * 4, first, -first)
    positive, negative = np.count_nonzero(signs > 0), np.count_nonzero(signs < 0)
    with pytest.raises(FitError, match=rf"^vinv: the value changes sign inside the stress range "
                                       rf"\({positive} positive, {negative} negative points\)"):
        fit_power_law(voltage, time, signs * value, label="vinv")


@pytest.mark.parametrize("voltage, time", [(0.0, TEN_YEARS), (V_USE, -1.0), (np.nan, TEN_YEARS)])
def test_predict_outside_fails(voltage, time):
    result = fit_power_law(*clean_data("hci", GRIDS["bench"]), label="hci")
    with pytest.raises(FitError, match=r"^hci: cannot predict"):
        extrapolate(result, voltage, time)


# -- lmfit outcome -------------------------------------------------------------

def spoiled_minimize(monkeypatch, **fields):
    minimize = fit_module.lmfit.minimize

    def spoiled(*args, **kwargs):
        result = minimize(*args, **kwargs)
        for key, value in fields.items():
            setattr(result, key, value)
        return result

    monkeypatch.setattr(fit_module.lmfit, "minimize", spoiled)


def test_not_converged_fails(monkeypatch):
    spoiled_minimize(monkeypatch, success=False, message="stopped")
    with pytest.raises(FitError, match=r"^hci: lmfit did not converge \(stopped\)"):
        fit_power_law(*noisy_data("hci", "bench"), label="hci")


def test_missing_standard_errors_fail(monkeypatch):
    spoiled_minimize(monkeypatch, errorbars=False)
    with pytest.raises(FitError, match=r"^hci: lmfit could not estimate the standard errors"):
        fit_power_law(*noisy_data("hci", "bench"), label="hci")



def test_recovery_rows_cover_every_case():
    rows = recovery_rows()
    assert [(row["set"], row["grid"]) for row in rows] == list(SEEDS)
    assert all(row["met"] for row in rows)
