# -----------------------------------------------------------------------------
# card.py
# Ageing model card and stress time mapping
# -----------------------------------------------------------------------------
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# -- Names --------------------------------------------------------------------

MECHANISMS = ("NBTI", "PBTI", "HCI", "OFF")
DEVICES = ("nfet", "pfet")
QUANTITIES = ("vth", "mu")
AGEING_STATES = ("bti", "hci", "off")

MECHANISM_OF_STATE = {
    "bti": {"nfet": "PBTI", "pfet": "NBTI"},
    "hci": {"nfet": "HCI", "pfet": "HCI"},
    "off": {"nfet": "OFF", "pfet": "OFF"},
}

REQUIRED_LAWS = tuple(
    (MECHANISM_OF_STATE[state][device], device, quantity)
    for state in AGEING_STATES
    for device in DEVICES
    for quantity in QUANTITIES
)

TEN_YEARS = 315_576_000.0
V_DOMINANCE = 1.8

N_MIN = 0.05
N_MAX = 1.0
M_MIN = 1.0

LAW_KEYS = ("mechanism", "device", "quantity", "C", "m", "n", "source")
CLASSIFIER_KEYS = ("v_bti_max", "v_off_min", "i_hci_min")
DEFECT_KEYS = ("eta_ref", "tox_ref", "area_ref", "tox")
TOP_KEYS = ("name", "classifier", "defects", "law")

CITATION = re.compile(r"^[^,]+, (section|Table) \S+")
ASSUMED = re.compile(r"^assumed: *\S")


class CardError(ValueError):
    pass


# -- Card ---------------------------------------------------------------------


@dataclass(frozen=True)
class PowerLaw:
    C: float
    m: float
    n: float
    source: str


@dataclass(frozen=True)
class Card:
    name: str
    laws: dict[tuple[str, str, str], PowerLaw]
    v_bti_max: float
    v_off_min: float
    i_hci_min: float
    eta_ref: float
    tox_ref: float
    area_ref: float
    tox: dict[str, float]

    def law(self, state: str, device: str, quantity: str) -> PowerLaw:
        if state not in MECHANISM_OF_STATE:
            raise CardError(f"unknown ageing state {state!r}, expected bti, hci or off")
        if device not in DEVICES:
            raise CardError(f"unknown device type {device!r}, expected nfet or pfet")
        if quantity not in QUANTITIES:
            raise CardError(f"unknown quantity {quantity!r}, expected vth or mu")
        return self.laws[(MECHANISM_OF_STATE[state][device], device, quantity)]


# -- Loader -------------------------------------------------------------------


def _check_keys(table, allowed, where):
    if not isinstance(table, dict):
        raise CardError(f"{where}: expected a table")
    unknown = [key for key in table if key not in allowed]
    if unknown:
        raise CardError(f"{where}: unknown key {', '.join(unknown)}")
    missing = [key for key in allowed if key not in table]
    if missing:
        raise CardError(f"{where}: lacks {', '.join(missing)}")


def _number(table, key, where):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CardError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise CardError(f"{where}: {key} = {value!r} is not finite")
    return float(value)


def _positive(table, key, where):
    value = _number(table, key, where)
    if value <= 0:
        raise CardError(f"{where}: {key} = {table[key]!r} must be above 0")
    return value


def _text(table, key, where):
    value = table[key]
    if not isinstance(value, str):
        raise CardError(f"{where}: {key} = {value!r} is not a string")
    return value


def _read_law(entry, index):
    where = f"law {index + 1}"
    if not isinstance(entry, dict):
        raise CardError(f"{where}: expected a table")
    for key in ("mechanism", "device", "quantity"):
        if key not in entry:
            raise CardError(f"{where}: lacks {key}")
        _text(entry, key, where)

    mechanism, device, quantity = entry["mechanism"], entry["device"], entry["quantity"]
    where = f"{mechanism}/{device}/{quantity}"
    if mechanism not in MECHANISMS:
        raise CardError(f"{where}: unknown mechanism, expected one of {', '.join(MECHANISMS)}")
    if device not in DEVICES:
        raise CardError(f"{where}: unknown device type, expected nfet or pfet")
    if quantity not in QUANTITIES:
        raise CardError(f"{where}: unknown quantity, expected vth or mu")
    if (mechanism, device, quantity) not in REQUIRED_LAWS:
        raise CardError(f"{where}: {mechanism} does not act on the {device}")
    _check_keys(entry, LAW_KEYS, where)

    coefficient = _positive(entry, "C", where)
    m = _number(entry, "m", where)
    n = _number(entry, "n", where)
    if m < M_MIN:
        raise CardError(f"{where}: m = {entry['m']!r} lies below {M_MIN:g}")
    if not N_MIN <= n <= N_MAX:
        raise CardError(f"{where}: n = {entry['n']!r} lies outside {N_MIN:g} to {N_MAX:g}")

    source = _text(entry, "source", where).strip()
    if not source:
        raise CardError(f"{where}: source is empty")
    if not (CITATION.match(source) or ASSUMED.match(source)):
        raise CardError(
            f"{where}: source {source!r} is neither a citation (Title, section) "
            "nor starts with 'assumed:' and a reason"
        )
    return (mechanism, device, quantity), PowerLaw(coefficient, m, n, source)


def load_card(path) -> Card:
    path = Path(path)
    try:
        with path.open("rb") as stream:
            document = tomllib.load(stream)
    except OSError as error:
        raise CardError(f"{path}: cannot read card ({error.strerror or error})") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CardError(f"{path}: not valid TOML ({error})") from error

    # top level
    _check_keys(document, TOP_KEYS, str(path))
    name = _text(document, "name", "card").strip()
    if not name:
        raise CardError("card: name is empty")

    # classifier thresholds
    classifier = document["classifier"]
    _check_keys(classifier, CLASSIFIER_KEYS, "classifier")
    thresholds = {key: _positive(classifier, key, "classifier") for key in CLASSIFIER_KEYS}

    # defect reference
    defects = document["defects"]
    _check_keys(defects, DEFECT_KEYS, "defects")
    reference = {key: _positive(defects, key, "defects") for key in DEFECT_KEYS if key != "tox"}
    _check_keys(defects["tox"], DEVICES, "defects.tox")
    tox = {device: _positive(defects["tox"], device, "defects.tox") for device in DEVICES}

    # power laws
    entries = document["law"]
    if not isinstance(entries, list):
        raise CardError("law: expected an array of tables ([[law]])")
    laws = {}
    for index, entry in enumerate(entries):
        key, law = _read_law(entry, index)
        if key in laws:
            raise CardError(f"{'/'.join(key)}: duplicate entry")
        laws[key] = law
    missing = ["/".join(key) for key in REQUIRED_LAWS if key not in laws]
    if missing:
        raise CardError(f"card lacks law {', '.join(missing)}")

    # NBTI above PBTI
    nbti = direct_shift(laws[("NBTI", "pfet", "vth")], V_DOMINANCE, TEN_YEARS)
    pbti = direct_shift(laws[("PBTI", "nfet", "vth")], V_DOMINANCE, TEN_YEARS)
    if not nbti > pbti:
        raise CardError(
            f"NBTI/pfet/vth: ten-year shift at {V_DOMINANCE:g} V ({nbti:.4g} V) "
            f"must exceed that of PBTI/nfet/vth ({pbti:.4g} V)"
        )

    return Card(name=name, laws=laws, tox=tox, **thresholds, **reference)


# -- Time mapping -------------------------------------------------------------


def _scalar(value):
    value = np.asarray(value)
    return float(value) if value.ndim == 0 else value


def _check_exponents(m, n):
    if not (np.isfinite(m) and np.isfinite(n) and m > 0 and n > 0):
        raise ValueError(f"exponents m = {m!r}, n = {n!r} must be finite and above 0")


def acceleration(m, n):
    """Exponent of the voltage ratio in TN = T * (VN / V)**(m / n)."""
    _check_exponents(m, n)
    return m / n


def log_equivalent_time(log_t, v_stress, v_ref, m, n):
    _check_exponents(m, n)
    v_stress = np.asarray(v_stress, dtype=float)
    v_ref = np.asarray(v_ref, dtype=float)
    if np.any(np.isnan(v_stress)) or np.any(v_stress < 0):
        raise ValueError("stress voltage must be 0 or above")
    if np.any(~(v_ref > 0)):
        raise ValueError("reference voltage must be above 0")

    # Work in logs, because m / n reaches 1.5e5 and the plain power of a
    # ratio above 1 overflows.
    with np.errstate(divide="ignore"):
        log_ratio = np.log(v_stress) - np.log(v_ref)
    return _scalar(np.asarray(log_t, dtype=float) + acceleration(m, n) * log_ratio)


def equivalent_time(t, v_stress, v_ref, m, n):
    t = np.asarray(t, dtype=float)
    if np.any(np.isnan(t)) or np.any(t < 0):
        raise ValueError("stress time must be 0 or above")
    with np.errstate(divide="ignore"):
        log_t = np.log(t)
    log_time = np.asarray(log_equivalent_time(log_t, v_stress, v_ref, m, n))
    if np.any(log_time > math.log(np.finfo(float).max)):
        raise OverflowError("equivalent time exceeds the float range, use log_equivalent_time")
    return _scalar(np.exp(log_time))


def sum_equivalent_time(dt, ratio, m, n, scale=1.0):
    """Equivalent time at the reference of samples at ratio times the stress supply.

    scale is the stress supply over the reference voltage. The ratio is
    clipped to 0 to 1 of the stress supply, the scale is not.
    """
    _check_exponents(m, n)
    if not (np.isfinite(scale) and scale > 0):
        raise ValueError(f"supply scale {scale!r} must be finite and above 0")
    dt = np.asarray(dt, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if dt.shape != ratio.shape:
        raise ValueError(f"dt and ratio differ in shape ({dt.shape} and {ratio.shape})")
    if np.any(np.isnan(dt)) or np.any(np.isnan(ratio)):
        raise ValueError("dt or ratio holds NaN")
    if np.any(~np.isfinite(dt)) or np.any(dt < 0):
        raise ValueError("dt must be finite and 0 or above")

    # Clip to 1, so an overshoot above the rail never counts as more than
    # the rail itself.
    with np.errstate(divide="ignore"):
        log_factor = acceleration(m, n) * (np.log(np.clip(ratio, 0.0, 1.0)) + math.log(scale))
    live = (dt > 0) & np.isfinite(log_factor)
    if not np.any(live):
        return 0.0

    # Shift by the largest log factor as in logsumexp. Keep dt as a linear
    # weight and skip the final log, so a sample at full stress and unit scale
    # returns its dt exactly.
    peak = log_factor[live].max()
    return float(np.exp(peak) * np.sum(dt[live] * np.exp(log_factor[live] - peak)))


# -- Shifts -------------------------------------------------------------------


def shift(law: PowerLaw, v_ref, t_eq):
    t_eq = np.asarray(t_eq, dtype=float)
    if np.any(np.isnan(t_eq)) or np.any(t_eq < 0):
        raise ValueError("equivalent time must be 0 or above")
    if not v_ref > 0:
        raise ValueError(f"reference voltage {v_ref!r} must be above 0")
    with np.errstate(divide="ignore"):
        log_shift = math.log(law.C) + law.m * math.log(v_ref) + law.n * np.log(t_eq)
    return _scalar(np.exp(log_shift))


def direct_shift(law: PowerLaw, v, t):
    return law.C * v**law.m * t**law.n


def device_shift_parts(card, device, eq_times, v_ref) -> dict:
    """(dVth, mobility loss) of each ageing state from its equivalent times at the reference."""
    if device not in DEVICES:
        raise CardError(f"unknown device type {device!r}, expected nfet or pfet")
    for key in eq_times:
        if not (isinstance(key, tuple) and len(key) == 2
                and key[0] in AGEING_STATES and key[1] in QUANTITIES):
            raise CardError(f"unknown equivalent time key {key!r}, expected (state, quantity)")
    return {state: tuple(float(shift(card.law(state, device, quantity), v_ref, eq_times.get((state, quantity), 0.0)))
                         for quantity in QUANTITIES)
            for state in AGEING_STATES}


def device_shift(card, device, eq_times, v_ref) -> tuple[float, float]:
    parts = device_shift_parts(card, device, eq_times, v_ref)
    return sum(part[0] for part in parts.values()), sum(part[1] for part in parts.values())


def largest_shift(card, device, quantity, v_ref, lifetime):
    """Most the card can give one device: every mechanism at full stress for the whole lifetime."""
    return sum(float(shift(card.law(state, device, quantity), v_ref, lifetime)) for state in AGEING_STATES)


# -- Defect-centric spread ----------------------------------------------------


def eta(card, device, w_um, l_um) -> float:
    if device not in card.tox:
        raise CardError(f"unknown device type {device!r}, expected nfet or pfet")
    if not (w_um > 0 and l_um > 0):
        raise ValueError(f"device size W = {w_um!r} um, L = {l_um!r} um must be above 0")
    area = w_um * 1e-6 * l_um * 1e-6
    return card.eta_ref * (card.tox[device] / card.tox_ref) * (card.area_ref / area)


def defect_mean_sigma(mean_shift, eta_value) -> tuple[float, float]:
    # Returns (mean defect count Nt, sigma of the shift in volts).
    if not eta_value > 0:
        raise ValueError(f"eta = {eta_value!r} must be above 0")
    if not mean_shift >= 0:
        raise ValueError(f"mean shift = {mean_shift!r} must be 0 or above")
    return mean_shift / eta_value, math.sqrt(2.0 * eta_value * mean_shift)
