# -----------------------------------------------------------------------------
# test_bench.py
# Classifier bench figures from synthetic tables
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from wearout.bench.classifier import (
    PARTIAL_STATES,
    _drive_share,
    edge_figures,
    output_stage,
    overshoot_figures,
    partial_figures,
    rail_devices,
    s0v1_figures,
    stack_devices,
)
from wearout.bench.classifier import run as run_classifier
from wearout.bench.common import BenchError
from wearout.card import AGEING_STATES, QUANTITIES, TEN_YEARS, equivalent_time, load_card
from wearout.netlist import read_cell
from wearout.stress import STATES, Classification

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
CARD = ROOT / "models" / "ageing" / "sky130_default.toml"

VDD = 1.8
ENVIRONMENT = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR")


def fixture(short):
    return EXTRACTED / f"sky130_fd_sc_hd__{short}.spice"


# -- Synthetic tables ----------------------------------------------------------

def full_rail(state, seconds):
    """Seconds in one state, with the equivalent times of a full-rail stress."""
    booked = {state: seconds}
    if state in AGEING_STATES:
        booked.update({f"{state}_{quantity}": seconds for quantity in QUANTITIES})
    return booked


def table(*rows):
    entries = []
    for device, device_type, booked in rows:
        entry = {"device": device, "type": device_type, "w": 1.0, "l": 0.15, "stage": 0}
        entry.update({f"{label}_s": float(booked.get(label, 0.0)) for label in STATES})
        busy = sum(entry[f"{label}_s"] for label in STATES)
        entry.update({f"{label}_fraction": entry[f"{label}_s"] / busy if busy else 0.0 for label in STATES})
        entry.update({f"{state}_{quantity}_eq_s": float(booked.get(f"{state}_{quantity}", 0.0))
                      for state in AGEING_STATES for quantity in QUANTITIES})
        entries.append(entry)
    return pd.DataFrame(entries)


def inverter(nfet, pfet):
    return table(("X0", "nfet", nfet), ("X1", "pfet", pfet))


def summed(*books):
    total = {}
    for booked in books:
        for key, value in booked.items():
            total[key] = total.get(key, 0.0) + value
    return total


def classification(segments, total=None, vectors=None):
    total = total if total is not None else next(iter(segments.values()))
    return Classification("sky130_fd_sc_hd__inv_1", VDD, segments, total, vectors or {}, {})


# -- S0V1 ----------------------------------------------------------------------

S0V1 = {
    "low": (300.0, "off", "bti"),
    "inversion": (30.0, "hci", "hci"),
    "high": (300.0, "bti", "off"),
}


def s0v1_result(nfet_low="off"):
    books = {}
    for phase, (seconds, nfet_state, pfet_state) in S0V1.items():
        if phase == "low":
            nfet_state = nfet_low
        books[phase] = (full_rail(nfet_state, seconds), full_rail(pfet_state, seconds))
    segments = {phase: inverter(*pair) for phase, pair in books.items()}
    nfet_total = summed(*(nfet for nfet, _ in books.values()))
    pfet_total = summed(*(pfet for _, pfet in books.values()))
    return classification(segments, inverter(nfet_total, pfet_total))


def test_s0v1_perfect():
    figures = s0v1_figures(s0v1_result())
    assert len(figures) == 16
    assert {name: float(value) for name, value in figures.items()} == {name: 1.0 for name in figures}
    assert "case_b_pfet_hci_share" in figures and "s0v1_pfet_off_eq_ratio" in figures


def test_s0v1_off_booked_as_hci():
    figures = s0v1_figures(s0v1_result(nfet_low="hci"))
    assert figures["case_a_nfet_off_share"] == 0.0
    assert figures["s0v1_nfet_off_ratio"] == 0.0
    assert figures["s0v1_nfet_hci_ratio"] == pytest.approx(11.0, rel=1e-12)


# -- Edges and overshoot -------------------------------------------------------

def edge_result(rise_nfet, fall_pfet, output=(0.0, 1.8)):
    segments = {
        "rise": inverter(rise_nfet, full_rail("bti", 5e-9)),
        "fall": inverter(full_rail("bti", 5e-9), fall_pfet),
    }
    return classification(segments, vectors={"v(y)": np.array(output)})


def test_edge_and_overshoot_figures():
    busy = {"drive": 3e-12, "hci": 1e-12, "off": 4e-9, "off_vth": 2e-9, "off_mu": 1e-9}
    result = edge_result(busy, busy, output=(-0.02, 0.9, 1.85))

    edges = edge_figures("fast_edge", result)
    assert edges["fast_edge_nfet_hci_ps"] == pytest.approx(1.0, rel=1e-12)
    assert edges["fast_edge_pfet_drive_share"] == pytest.approx(0.75, rel=1e-12)

    overshoot = overshoot_figures(result, VDD)
    assert overshoot["overshoot_mv"] == pytest.approx(50.0, rel=1e-9)
    assert overshoot["undershoot_mv"] == pytest.approx(20.0, rel=1e-9)
    assert overshoot["overshoot_nfet_off_gain"] == pytest.approx(0.5, rel=1e-12)


def test_drive_share_needs_large_vds():
    row = table(("X0", "nfet", full_rail("bti", 5e-9))).iloc[0]
    with pytest.raises(BenchError, match="the nfet never conducts with a large VDS"):
        _drive_share(row, "the nfet")

    idle = edge_result(full_rail("off", 5e-9), {"drive": 1e-12})
    with pytest.raises(BenchError, match="the nfet on the rising input never conducts"):
        edge_figures("slow_edge", idle)


def test_edge_figures_need_the_device():
    pfets = table(("X1", "pfet", {"drive": 1e-12}), ("X2", "pfet", {"drive": 1e-12}))
    result = classification({"rise": pfets, "fall": pfets}, vectors={"v(y)": np.zeros(2)})
    with pytest.raises(BenchError, match="expected one nfet device, found 0"):
        edge_figures("fast_edge", result)
    with pytest.raises(BenchError, match="expected one nfet device, found 0"):
        overshoot_figures(result, VDD)


def test_overshoot_needs_off_time():
    never_off = edge_result({"drive": 1e-12}, {"drive": 1e-12, "off": 1e-9})
    with pytest.raises(BenchError, match="the nfet is never off during its edge"):
        overshoot_figures(never_off, VDD)


# -- Partial supply ------------------------------------------------------------

def partial_result(card, supply, mu_from_vth=False, drop=None):
    """Ten years per phase at the supply, booked as the classifier maps it to VDD."""
    phases = {}
    for phase, device_type, state in PARTIAL_STATES:
        booked = {} if (phase, device_type) == drop else {state: TEN_YEARS}
        for quantity in QUANTITIES:
            law = card.law(state, device_type, "vth" if mu_from_vth else quantity)
            if booked:
                booked[f"{state}_{quantity}"] = equivalent_time(TEN_YEARS, supply, VDD, law.m, law.n)
        phases.setdefault(phase, {})[device_type] = booked
    return classification({phase: inverter(books["nfet"], books["pfet"]) for phase, books in phases.items()})


@pytest.mark.parametrize("supply", [1.62, 1.98])
def test_partial_ratios(supply):
    card = load_card(CARD)
    figures = partial_figures("partial", partial_result(card, supply), card, supply, VDD)
    assert len(figures) == 12
    for name, value in figures.items():
        assert value == pytest.approx(1.0, rel=1e-9), name

    # mu booked with the vth time
    crossed = partial_figures("partial", partial_result(card, supply, mu_from_vth=True), card, supply, VDD)
    for name, value in crossed.items():
        if name.endswith("_mu_ratio"):
            assert abs(value - 1.0) > 0.01, name
        else:
            assert value == pytest.approx(1.0, rel=1e-9), name

    # time booked at the reference supply, as before the stress supply counted
    flat = partial_figures("partial", partial_result(card, VDD), card, supply, VDD)
    assert all(abs(value - 1.0) > 0.01 for value in flat.values())


def test_partial_needs_every_state():
    card = load_card(CARD)
    with pytest.raises(BenchError, match="partial: the pfet books no hci time in phase inversion"):
        partial_figures("partial", partial_result(card, 1.98, drop=("inversion", "pfet")), card, 1.98, VDD)


# -- nand3b_4 helpers ----------------------------------------------------------

def test_stack_devices():
    cell = read_cell(fixture("nand3b_4"))
    assert sorted(stack_devices(cell, "B")) == ["X11", "X12", "X4", "X7"]
    assert sorted(rail_devices(cell, "C")) == ["X0", "X16", "X17", "X23"]
    with pytest.raises(BenchError, match="no nfet gated by C inside the stack"):
        stack_devices(cell, "C")
    with pytest.raises(BenchError, match="no nfet gated by B on VGND"):
        rail_devices(cell, "B")


# -- fa_1 helpers --------------------------------------------------------------

def test_output_stage():
    cell = read_cell(fixture("fa_1"))
    carry, total = output_stage(cell, "COUT"), output_stage(cell, "SUM")
    assert (carry.pull_up, carry.pull_down) == (("X25",), ("X27",))
    assert (total.pull_up, total.pull_down) == (("X23",), ("X10",))
    with pytest.raises(BenchError, match="output CIN lies in 0 stages"):
        output_stage(cell, "CIN")


# -- Environment ---------------------------------------------------------------

@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    values = {
        "SIGNOFF_NETLIST": str(fixture("clkinv_8")),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_DIR": str(tmp_path / "bench"),
    }
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return monkeypatch


@pytest.mark.parametrize("name", ENVIRONMENT)
def test_bench_names_unset_variable(signoff_environment, name):
    signoff_environment.delenv(name)
    with pytest.raises(BenchError, match=f"{name} is not set"):
        run_classifier()


def test_bench_empty_variable(signoff_environment):
    signoff_environment.setenv("SIGNOFF_DIR", "")
    with pytest.raises(BenchError, match="SIGNOFF_DIR is not set"):
        run_classifier()


def test_bench_cell_without_cases(signoff_environment, tmp_path):
    with pytest.raises(BenchError, match="no classifier cases for sky130_fd_sc_hd__clkinv_8"):
        run_classifier()
    assert not (tmp_path / "bench").exists()


def test_bench_garbled_supply(signoff_environment):
    signoff_environment.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        run_classifier()
