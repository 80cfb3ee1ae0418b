# -----------------------------------------------------------------------------
# test_aged_arc.py
# Aged arc bench: hand shifts, figure and refusals
# -----------------------------------------------------------------------------
import shutil
import tomllib
from pathlib import Path

import pytest

from wearout import cli, kit
from wearout.bench import aged_arc
from wearout.bench.aged_arc import error_ratio, hand_shift, read_written, table_entry, worst_ratio
from wearout.bench.common import BenchError
from wearout.card import TEN_YEARS, load_card
from wearout.inject import read_requests, write_device_models
from wearout.netlist import read_cell as read_cell_netlist
from wearout.pool import Pool
from wearout.profile import SECONDS_PER_YEAR, corner_label, load_profile
from wearout.provenance import claim, corner_record
from wearout.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CARD = ROOT / "models" / "ageing" / "sky130_default.toml"
CASES = ROOT / "tests" / "cases" / "liberty"
INVERTER = ROOT / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__inv_1.spice"
INV_1 = "sky130_fd_sc_hd__inv_1"
PS = 1e-12


# -- Hand shifts ---------------------------------------------------------------

def card_law(mechanism, device, quantity):
    with CARD.open("rb") as stream:
        entries = tomllib.load(stream)["law"]
    law, = [entry for entry in entries
            if (entry["mechanism"], entry["device"], entry["quantity"]) == (mechanism, device, quantity)]
    return law


def on_card(mechanism, device, quantity, share):
    """Shift after a share of ten years at 1.8 V, the ten-year value scaled by the time exponent alone."""
    law = card_law(mechanism, device, quantity)
    return law["C"] * 1.8 ** law["m"] * TEN_YEARS ** law["n"] * share ** law["n"]


@pytest.mark.parametrize("device, bti", [("nfet", "PBTI"), ("pfet", "NBTI")])
def test_hand_shift_at_ten_years(device, bti):
    expected = tuple(on_card(bti, device, quantity, 0.5) + on_card("OFF", device, quantity, 0.5)
                     for quantity in ("vth", "mu"))
    shift = hand_shift(load_card(CARD).laws, device, 0.5, 1.8, TEN_YEARS)
    assert shift == pytest.approx(expected, rel=1e-12)


def test_hand_shift_values():
    laws = load_card(CARD).laws
    assert hand_shift(laws, "nfet", 0.5, 1.8, TEN_YEARS)[0] == pytest.approx(8.521e-3, abs=1e-6)
    assert hand_shift(laws, "pfet", 0.5, 1.8, TEN_YEARS)[0] == pytest.approx(27.594e-3, abs=1e-6)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_hand_shift_at_zero(device):
    assert hand_shift(load_card(CARD).laws, device, 0.5, 1.8, 0.0) == (0.0, 0.0)


def test_input_always_high():
    laws = load_card(CARD).laws
    assert hand_shift(laws, "nfet", 1.0, 1.8, TEN_YEARS)[0] == pytest.approx(on_card("PBTI", "nfet", "vth", 1.0))
    assert hand_shift(laws, "pfet", 1.0, 1.8, TEN_YEARS)[0] == pytest.approx(on_card("OFF", "pfet", "vth", 1.0))


# -- Figure --------------------------------------------------------------------

@pytest.mark.parametrize("table, simulated, ratio", [
    (105.1, 100.0, 1.02),     # 5% over 2 ps
    (104.9, 100.0, 0.98),
    (12.1, 10.0, 1.05),       # 2 ps over 5%
    (11.9, 10.0, 0.95),
    (-7.9, -10.0, 1.05),      # negative delay of a slow input edge
])
def test_ratio_just_past_and_within(table, simulated, ratio):
    assert error_ratio(table * PS, simulated * PS) == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("order", [("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")])
def test_worst_edge_in_either_order(order):
    pairs = {"cell_rise": (300.0 * PS, 320.0 * PS), "cell_fall": (18.0 * PS, -17.0 * PS)}
    assert worst_ratio({kind: pairs[kind] for kind in order}) == pytest.approx(17.5, rel=1e-9)


def test_no_edge_or_no_number_refused():
    with pytest.raises(BenchError, match="no edge"):
        worst_ratio({})
    with pytest.raises(BenchError, match="not finite"):
        error_ratio(float("nan"), 1e-10)


# -- Written Liberty -----------------------------------------------------------

def entry(path, cell=INV_1, kind="cell_fall", slew=1.5, load=0.0005):
    return table_entry(read_written(path, cell), cell, "Y", "A", kind, slew, load)


def test_entry_at_slowest_lightest():
    assert entry(CASES / "aged_arc_inv_1.lib") == pytest.approx(-16.8 * PS)
    assert entry(CASES / "aged_arc_inv_1.lib", kind="cell_rise") == pytest.approx(319.9 * PS)


def test_missing_liberty_refused(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        read_written(tmp_path / "wearout_hd__tt_025C_1v80_10y.lib", INV_1)


def test_missing_cell_refused():
    with pytest.raises(BenchError, match="cell sky130_fd_sc_hd__inv_2 not found"):
        entry(CASES / "aged_arc_inv_1.lib", cell="sky130_fd_sc_hd__inv_2")


def test_missing_entry_refused():
    with pytest.raises(BenchError, match="index_1 holds 1.2 0 times"):
        entry(CASES / "aged_arc_inv_1.lib", slew=1.2)


def test_garbled_table_refused():
    with pytest.raises(BenchError, match="not a list of numbers"):
        entry(CASES / "aged_arc_garbled.lib")


@pytest.mark.parametrize("related, kind, load, message", [
    ("A", "cell_fall", 0.1, "cell_fall index_2 holds 0.1 0 times, expected once"),
    ("A", "ocv_sigma_cell_fall", 0.0005, "A->Y has no ocv_sigma_cell_fall table"),
    ("B", "cell_fall", 0.0005, "B->Y has 0 default timing groups, expected one"),
])
def test_missing_group_or_table_refused(related, kind, load, message):
    library = read_written(CASES / "aged_arc_inv_1.lib", INV_1)
    with pytest.raises(BenchError, match=message):
        table_entry(library, INV_1, "Y", related, kind, 1.5, load)


# -- Corner record -------------------------------------------------------------

RAISED = ROOT / "tests" / "cases" / "profiles" / "raised_supply.toml"


def recorded_corner(build, profile_path):
    profile = load_profile(profile_path)
    corner = kit.aged_corner(profile.lifetime_s, corner_label(profile))
    claim(build / corner.name, corner_record(corner, profile, load_card(CARD), CARD, corner.vdd))
    return corner


def test_hand_shift_under_the_recorded_profile(tmp_path):
    corner = recorded_corner(tmp_path, RAISED)
    card, profile = aged_arc.corner_inputs(corner, tmp_path)
    assert (profile.name, profile.supply_v) == ("raised", 1.98)

    # NBTI 30 mV x 1.1^6.2 x 0.5^0.2 plus OFF-state 2 mV x 1.1^17.3 x 0.5^0.437, by hand
    dvth, _ = hand_shift(card.laws, "pfet", 0.5, profile.supply_v, corner.lifetime_years * SECONDS_PER_YEAR)
    assert dvth == pytest.approx(47.157e-3 + 7.684e-3, rel=1e-3)


def test_fresh_corner_takes_the_defaults(tmp_path):
    _, profile = aged_arc.corner_inputs(kit.FRESH, tmp_path)
    assert profile.name == "default"


def test_corner_record_missing_or_changed(tmp_path):
    with pytest.raises(BenchError, match="corner.json not found"):
        aged_arc.corner_inputs(kit.AGED, tmp_path)
    profile = tmp_path / "raised.toml"
    shutil.copy(RAISED, profile)
    corner = recorded_corner(tmp_path, profile)
    profile.write_text(profile.read_text().replace("1.98", "1.97"))
    with pytest.raises(BenchError, match="raised.toml has changed since it aged tt_025C_1v80_10y_raised"):
        aged_arc.corner_inputs(corner, tmp_path)


# -- Exit status ---------------------------------------------------------------

@pytest.fixture
def bench_run(monkeypatch, tmp_path):
    """The bench at the fresh corner, run from a folder of its own."""
    project = tmp_path / "project"
    for folder in ("models/ageing", "models/activity"):
        (project / folder).mkdir(parents=True)
    shutil.copy(CARD, project / "models/ageing")
    shutil.copy(ROOT / "models/activity/default.toml", project / "models/activity")
    values = {"SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_NETLIST": str(INVERTER),
              "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_VDD": "1.8",
              "SIGNOFF_DIR": str(tmp_path / "bench")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(project)
    return project


def test_missing_liberty_exits_non_zero(bench_run, capsys):
    assert cli.main(["bench", "aged_arc"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "wearout_hd__tt_025C_1v80.lib not found" in err


def test_failed_simulation_exits_non_zero(bench_run, monkeypatch, capsys):
    (bench_run / "build/liberty").mkdir(parents=True)
    shutil.copy(CASES / "aged_arc_inv_1.lib", bench_run / "build/liberty/wearout_hd__tt_025C_1v80.lib")

    def failed(self, deck):
        raise SpiceError(f"{deck.name}: ngspice exit 1: timestep too small")

    monkeypatch.setattr(aged_arc.Pool, "run_one", failed)
    assert cli.main(["bench", "aged_arc"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "timestep too small" in err


# -- Hand-aged copy ------------------------------------------------------------

def test_hand_copy_reaches_past_the_card_range(tmp_path, monkeypatch):
    # 60 mV on the pfet lies beyond the card's 37 mV, as a wrong law lookup in the
    # product makes the card's range fall short of the bench's own hand shifts
    cell = read_cell_netlist(INVERTER)
    shifts = {device.name: (0.0085, 0.043) if device.type == "nfet" else (0.060, 0.028) for device in cell.devices}
    models = write_device_models(tmp_path / "ageing_devices.spice")
    header = kit.header
    monkeypatch.setattr(kit, "header", lambda corner: header(corner, aged_devices=models))
    netlist = aged_arc.aged_copy(cell, shifts, kit.AGED, tmp_path, Pool(tmp_path / "pool", workers=1),
                                 load_card(CARD))
    requests = read_requests(netlist)
    assert sorted(requests) == sorted(shifts)
    for name, shift in shifts.items():
        assert requests[name] == pytest.approx(shift, rel=1e-6)
