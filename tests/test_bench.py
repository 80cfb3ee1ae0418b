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
from wearout import kit
from wearout.bench import injector
from wearout.bench.common import BenchError, decide
from wearout.bench.injector import drawn_cases, injector_cases, reach_figures, recorded_calibrations, with_drawn
from wearout.calibrate import (Calibration, CalibrationError, Geometry, calibrate, drawn_reach, geometry_of,
                               save_calibrations)
from wearout.card import AGEING_STATES, QUANTITIES, TEN_YEARS, equivalent_time, load_card
from wearout.inject import write_aged_netlist, write_device_models
from wearout.netlist import read_cell
from wearout.pool import Pool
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


# -- Injector ------------------------------------------------------------------

INV_NFET = Geometry("nfet", 0.65, 0.15)
INV_PFET = Geometry("pfet", 1.0, 0.15)

# ranges of a job whose inv_1 pfet asks 27.5 mV
RANGES   = {"nfet": (0.031, 0.20), "pfet": (0.0471, 0.20)}
REQUESTS = {"X0": (0.0100, 0.0440), "X1": (0.0275, 0.0280)}
MATRICES = {INV_NFET: ((0.86, 0.03), (-0.10, 0.80)), INV_PFET: ((0.87, 0.02), (-0.08, 0.85))}


def job_record(tmp_path, calibrations=None, card_name="sky130_default"):
    calibrations = calibrations or {geometry: Calibration(geometry, RANGES[geometry.type], matrix)
                                    for geometry, matrix in MATRICES.items()}
    return save_calibrations(tmp_path / "calibration.json", calibrations, RANGES, card_name, VDD, TEN_YEARS)


def aged_inverter(tmp_path, calibrations=None):
    """inv_1 with knobs from the calibrations, or of the requests themselves, and its request lines."""
    cell = read_cell(fixture("inv_1"))
    knobs = {device.name: calibrations[geometry_of(device)].knobs(*REQUESTS[device.name]) if calibrations
             else REQUESTS[device.name] for device in cell.devices}
    return write_aged_netlist(cell, knobs, tmp_path / "aged_inv_1.sp", "aged by hand for the injector tests",
                              requests=REQUESTS)


def test_drawn_cases_by_hand(tmp_path):
    card = load_card(CARD)
    calibrations, _ = recorded_calibrations(job_record(tmp_path), [INV_NFET, INV_PFET], card, VDD, TEN_YEARS)
    cases = drawn_cases(read_cell(aged_inverter(tmp_path)), REQUESTS, calibrations, card)
    assert [case.name for case in cases] == ["X0", "X0", "X1", "X1"]
    assert [case.calibration.geometry for case in cases] == [INV_NFET, INV_NFET, INV_PFET, INV_PFET]
    assert [case.requested[1] for case in cases] == [0.0440, 0.0440, 0.0280, 0.0280]

    # pfet: 27.5 mV and 6 sigmas of sqrt(2 x 0.194 mV x 27.5 mV) = 3.27 mV either side
    assert cases[2].requested[0] == pytest.approx(0.0275 - 6 * 0.00327, rel=5e-3)
    assert cases[3].requested[0] == pytest.approx(0.0275 + 6 * 0.00327, rel=5e-3)


def test_drawn_cases_need_request_and_calibration(tmp_path):
    card = load_card(CARD)
    cell = read_cell(aged_inverter(tmp_path))
    calibrations = {geometry: Calibration(geometry, RANGES[geometry.type], matrix)
                    for geometry, matrix in MATRICES.items()}
    with pytest.raises(BenchError, match="aged device X1 has no request line"):
        drawn_cases(cell, {"X0": REQUESTS["X0"]}, calibrations, card)
    with pytest.raises(BenchError, match="no recorded calibration of pfet 1/0.15 for X1"):
        drawn_cases(cell, REQUESTS, {INV_NFET: calibrations[INV_NFET]}, card)


def test_reach_figures(tmp_path):
    card = load_card(CARD)
    figures = reach_figures(read_cell(aged_inverter(tmp_path)), REQUESTS, card, RANGES)
    assert figures["dc_aged_reach_X1_mv"] == pytest.approx(47.1, rel=5e-3)
    assert figures["dc_aged_floor_X1_mv"] == pytest.approx(drawn_reach(card, "pfet", 1.0, 0.15, 0.0275)[0] * 1e3)
    assert figures["dc_aged_reach_X0_mv"] > 10.0 > figures["dc_aged_floor_X0_mv"]
    assert figures["dc_recorded_pfet_dvth_mv"] == pytest.approx(47.1, rel=1e-12)
    assert figures["dc_recorded_nfet_loss_pct"] == pytest.approx(20.0, rel=1e-12)


def test_drawn_rows_raise_the_aged_figures_in_either_order():
    netlist = {"dc_aged_dvth_worst": 0.4, "dc_aged_mu_worst": 0.7}
    rows = [{"type": "pfet", "dvth_ratio": 0.9, "mobility_ratio": 0.1},
            {"type": "nfet", "dvth_ratio": 0.2, "mobility_ratio": 0.3}]
    for order in (rows, rows[::-1]):
        assert with_drawn(netlist, order) == {"dc_aged_dvth_worst": 0.9, "dc_aged_mu_worst": 0.7}
    with pytest.raises(CalibrationError, match="to take the worst dvth_ratio"):
        with_drawn(netlist, [])


def test_record_of_another_job(tmp_path):
    card = load_card(CARD)
    with pytest.raises(BenchError, match="no calibration record was given"):
        recorded_calibrations(None, [INV_NFET], card, VDD, TEN_YEARS)
    only_nfet = {INV_NFET: Calibration(INV_NFET, RANGES["nfet"], MATRICES[INV_NFET])}
    with pytest.raises(BenchError, match="no calibration of pfet 1/0.15"):
        recorded_calibrations(job_record(tmp_path, only_nfet), [INV_NFET, INV_PFET], card, VDD, TEN_YEARS)
    with pytest.raises(CalibrationError, match="card is other_card, expected sky130_default"):
        recorded_calibrations(job_record(tmp_path, card_name="other_card"), [INV_NFET], card, VDD, TEN_YEARS)


@pytest.mark.parametrize("record", ["missing", "garbled", None])
def test_injector_fails_without_its_record(tmp_path, record):
    netlist = aged_inverter(tmp_path)
    path = {"missing": tmp_path / "none.json", "garbled": job_record(tmp_path), None: None}[record]
    if record == "garbled":
        path.write_text(path.read_text().replace('"lifetime_s"', '"lifetime"'))
    error = BenchError if record is None else CalibrationError
    with pytest.raises(error):
        injector_cases(read_cell(netlist), netlist, "", load_card(CARD), VDD, None, path)


def test_injector_run_reads_the_corner_record(signoff_environment, tmp_path):
    netlist = aged_inverter(tmp_path)
    missing = tmp_path / "none.json"
    signoff_environment.setenv("SIGNOFF_NETLIST", str(netlist))
    signoff_environment.setattr(injector, "calibration_path", lambda corner: missing)
    signoff_environment.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(BenchError, match="corner nokit_corner is neither a base corner"):
        injector.run()
    signoff_environment.setenv("SIGNOFF_CORNER", kit.AGED.name)
    with pytest.raises(CalibrationError, match=f"{missing}: cannot read the calibration record"):
        injector.run()


def test_injector_checks_the_recorded_range(tmp_path):
    # one job calibration at the record's range, then the bench on its aged inv_1
    card = load_card(CARD)
    header = kit.header(kit.AGED, aged_devices=write_device_models(tmp_path / "ageing_devices.spice"))
    pool = Pool(tmp_path / "runs", workers=2)
    calibrations, _ = calibrate([INV_NFET, INV_PFET], card, header, pool, VDD, TEN_YEARS, ranges=RANGES)
    record = job_record(tmp_path, calibrations)
    netlist = aged_inverter(tmp_path, calibrations)

    figures, notes = decide(injector_cases(read_cell(netlist), netlist, header, card, VDD, pool, record))
    assert notes == []
    for name in ("dc_nfet_dvth_worst", "dc_pfet_mu_worst", "dc_aged_dvth_worst", "dc_aged_mu_worst",
                 "dc_aged_reach_X1_mv", "dc_recorded_pfet_dvth_mv"):
        assert np.isfinite(figures[name]), name
    assert figures["dc_aged_reach_X1_mv"] == pytest.approx(47.1, rel=5e-3)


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
