# -----------------------------------------------------------------------------
# recovery.py
# Exponent recovery from synthetic stress data
# -----------------------------------------------------------------------------
import numpy as np

from wearout.fit import fit_power_law

TEN_YEARS = 315_576_000.0
V_USE     = 1.8

# -- Synthetic stress data ----------------------------------------------------

# (m, n, ten-year shift at 1.8 V)
SETS = {
    "hci":  (9.0,  0.29,  0.020),     # Hot-carrier ageing of nano-devices, section III.D
    "nbti": (6.2,  0.20,  0.030),     # NBTI law of the default card
    "off":  (17.3, 0.437, 0.008),     # Inverter stress study, Table 1
}

# The bench grid is four voltages and 1 to 10 S0V1 iterations of 630 s. The log grid keeps the voltages and
# spreads ten times over three decades, so that n rests on a wider time span.
VOLTAGES = np.linspace(2.0, 2.4, 4)
GRIDS = {
    "bench": 630.0 * np.arange(1, 11),
    "log":   np.geomspace(630.0, 630_000.0, 10),
}

# Gaussian relative noise of 3 %, one seed per case so that no two cases share a draw
NOISE = 0.03
SEEDS = {
    ("hci", "bench"):  1,
    ("hci", "log"):    2,
    ("nbti", "bench"): 3,
    ("nbti", "log"):   4,
    ("off", "bench"):  5,
    ("off", "log"):    6,
}

M_TOLERANCE = 0.05
N_TOLERANCE = 0.05
C_TOLERANCE = 0.20


def law_c(m, n, target):
    return target / (V_USE ** m * TEN_YEARS ** n)


def stress_points(times, voltages=VOLTAGES):
    voltage, time = np.meshgrid(voltages, times, indexing="ij")
    return voltage.ravel(), time.ravel()


def clean_data(name, times, voltages=VOLTAGES):
    m, n, target = SETS[name]
    voltage, time = stress_points(times, voltages)
    return voltage, time, law_c(m, n, target) * voltage ** m * time ** n


def noisy_data(name, grid):
    voltage, time, value = clean_data(name, GRIDS[grid])
    rng = np.random.default_rng(SEEDS[(name, grid)])
    return voltage, time, value * (1.0 + NOISE * rng.standard_normal(value.size))


def recovery(name, grid):
    """Fit of one noisy case and its relative errors of C, m and n."""
    m, n, target = SETS[name]
    result = fit_power_law(*noisy_data(name, grid), label=f"{name} {grid}")
    errors = {"C": result.A / law_c(m, n, target) - 1.0, "m": result.m / m - 1.0, "n": result.n / n - 1.0}
    return result, errors


def recovery_rows():
    """Every case with its fit, relative errors and whether it meets the tolerances."""
    rows = []
    for name, grid in SEEDS:
        result, errors = recovery(name, grid)
        met = abs(errors["m"]) < M_TOLERANCE and abs(errors["n"]) < N_TOLERANCE and abs(errors["C"]) < C_TOLERANCE
        rows.append({"set": name, "grid": grid, "seed": SEEDS[(name, grid)], "fit": result, "errors": errors,
                     "met": met})
    return rows
