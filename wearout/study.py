# -----------------------------------------------------------------------------
# study.py
# S0V1 stress sequence and the bench's stress voltages
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from wearout import card as ageing

S0V1_PROFILE = Path("models/activity/s0v1.toml")

# S0V1 of the Inverter stress study, section III.C: seconds per phase of one
# iteration, and the state that each device holds through each phase
S0V1_PHASES = {"low": 300.0, "inversion": 30.0, "high": 300.0}
S0V1_STATES = {
    ("low", "nfet"): "off",       ("low", "pfet"): "bti",
    ("inversion", "nfet"): "hci", ("inversion", "pfet"): "hci",
    ("high", "nfet"): "bti",      ("high", "pfet"): "off",
}
S0V1_SECONDS = sum(S0V1_PHASES.values())

ITERATIONS   = 10
LOWEST_V     = 2.0
VOLTAGE_STEP = 0.01
VOLTAGES     = 4

# Most mobility loss the bench asks of a device after its last iteration.
# One sequence at 2.8 V asks the nfet for 1.26, which no device can have.
LOSS_CAP = 0.20


class StudyError(ValueError):
    pass


def sequence_request(card, device, voltage, iterations):
    """dVth and mobility loss of a device after S0V1 iterations at a voltage, each phase at full stress."""
    seconds = {state: 0.0 for state in ageing.AGEING_STATES}
    for (phase, device_type), state in S0V1_STATES.items():
        if device_type == device:
            seconds[state] += S0V1_PHASES[phase] * iterations
    return tuple(sum(ageing.direct_shift(card.law(state, device, quantity), voltage, time)
                     for state, time in seconds.items())
                 for quantity in ageing.QUANTITIES)


def stress_voltages(card):
    """Four voltages from LOWEST_V up to the highest 10 mV step whose largest loss stays within LOSS_CAP."""
    def loss(voltage):
        return max(sequence_request(card, device, voltage, ITERATIONS)[1] for device in ageing.DEVICES)

    if loss(LOWEST_V) > LOSS_CAP:
        raise StudyError(f"card {card.name}: S0V1 at {LOWEST_V:g} V already asks for a mobility loss of "
                         f"{loss(LOWEST_V):.3g} after {ITERATIONS} iterations, above {LOSS_CAP:g}")
    steps = 0
    while loss(LOWEST_V + (steps + 1) * VOLTAGE_STEP) <= LOSS_CAP:
        steps += 1
        if steps > 1000:
            raise StudyError(f"card {card.name}: mobility loss stays within {LOSS_CAP:g} up to "
                             f"{LOWEST_V + steps * VOLTAGE_STEP:g} V, so the card ages too little to study")
    top = round(LOWEST_V + steps * VOLTAGE_STEP, 6)
    if top <= LOWEST_V:
        raise StudyError(f"card {card.name}: no stress range above {LOWEST_V:g} V keeps the mobility loss "
                         f"within {LOSS_CAP:g}")
    return tuple(float(voltage) for voltage in np.linspace(LOWEST_V, top, VOLTAGES))
