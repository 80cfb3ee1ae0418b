# -----------------------------------------------------------------------------
# test_study.py
# S0V1 requests and the bench's stress voltages
# -----------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from wearout.card import PowerLaw, load_card
from wearout.study import (ITERATIONS, LOSS_CAP, StudyError, sequence_request, stress_voltages)

ROOT = Path(__file__).resolve().parents[1]
CARD = ROOT / "models" / "ageing" / "sky130_default.toml"


@pytest.fixture(scope="module")
def card():
    return load_card(CARD)


def test_sequence_request_by_hand(card):
    # nfet after 10 iterations at 2.4 V: 3000 s of PBTI and OFF-state stress, 300 s of HCI
    hand = (1.56535e-6 * 2.4 ** 6.2 * 3000 ** 0.2 + 3.4581e-7 * 2.4 ** 9 * 300 ** 0.29
            + 5.92608e-11 * 2.4 ** 17.3 * 3000 ** 0.437)
    dvth, loss = sequence_request(card, "nfet", 2.4, 10)
    assert dvth == pytest.approx(hand, rel=1e-5)
    assert dvth == pytest.approx(0.013956, rel=1e-4)
    assert loss == pytest.approx(0.19750, rel=1e-4)

    # the pfet books the same seconds, with its own laws
    assert sequence_request(card, "pfet", 2.4, 10) == pytest.approx((0.020721, 0.071375), rel=1e-4)


def test_default_stress_voltages(card):
    voltages = stress_voltages(card)
    assert voltages == pytest.approx((2.0, 2.4 - 0.8 / 3, 2.4 - 0.4 / 3, 2.4), rel=1e-12)

    # 2.4 V keeps the nfet within the cap, 2.41 V would not
    assert sequence_request(card, "nfet", 2.40, ITERATIONS)[1] <= LOSS_CAP
    assert sequence_request(card, "nfet", 2.41, ITERATIONS)[1] > LOSS_CAP


def scaled_card(card, factor):
    laws = {key: dataclasses.replace(law, C=law.C * factor) if key[2] == "mu" else law
            for key, law in card.laws.items()}
    return dataclasses.replace(card, laws=laws)


def test_card_too_strong_for_any_range(card):
    with pytest.raises(StudyError, match="already asks for a mobility loss"):
        stress_voltages(scaled_card(card, 30.0))


def test_card_too_weak_to_study(card):
    weak = dataclasses.replace(card, laws={key: PowerLaw(law.C * 1e-30, law.m, law.n, law.source)
                                           for key, law in card.laws.items()})
    with pytest.raises(StudyError, match="ages too little to study"):
        stress_voltages(weak)
