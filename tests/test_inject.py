# -----------------------------------------------------------------------------
# test_inject.py
# Aged device models and aged cell netlists
# -----------------------------------------------------------------------------
import dataclasses
import math
import re
from pathlib import Path
from string import Template

import numpy as np
import pytest

import wearout.inject
from wearout import kit
from wearout.bench import aged_specs
from wearout.calibrate import CALIBRATED, zero_shift_error
from wearout.extract import DeviceSpec
from wearout.inject import (
    InjectError,
    aged_lines,
    check_knobs,
    knob_parameters,
    parametrised_cell,
    write_aged_netlist,
    write_device_models,
    write_fresh_netlist,
)
from wearout.netlist import read_cell
from wearout.pool import Pool
from wearout.spice import Deck

TESTS = Path(__file__).resolve().parent
EXTRACTED = TESTS / "fixtures" / "extracted"
CASES = TESTS / "cases" / "netlists"
DECKS = TESTS / "cases" / "decks"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NOTE = "aged by wearout from tests, card sky130_default, profile default; generated, do not edit"

# drain biases and cell sizes (w, l in um)
VDS_LOW = 0.05
VDS_HIGH = 1.8
SIZES = {NFET: [(0.65, 0.15), (0.42, 0.15)], PFET: [(1.0, 0.15), (0.42, 0.15)]}
KNOBS = {"slow": (0.03, 0.0), "fast": (-0.03, 0.0), "mobility": (0.0, 0.1)}


def fixture(short):
    return EXTRACTED / f"sky130_fd_sc_hd__{short}.spice"


# -- Generator -----------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_lines():
    return kit.models_fet().read_text().split("\n")


@pytest.fixture(scope="module")
def aged_models(tmp_path_factory):
    return write_device_models(tmp_path_factory.mktemp("models") / "ageing_devices.spice")


def nfet_bounds(lines):
    start = lines.index(f".subckt  {NFET}  d g s b  mult=1")
    return start, lines.index(f".ends {NFET}", start)


def nfet_delvto(lines):
    start, end = nfet_bounds(lines)
    (index,) = [i for i in range(start, end) if lines[i].startswith("+ delvto = {")]
    return index


def test_generator_on_kit(aged_models):
    text = aged_models.read_text()
    lines = text.split("\n")
    assert all(line.startswith("* ") for line in lines[:3])
    assert "do not edit" in lines[1] and str(kit.models_fet()) in lines[2]
    assert [line for line in lines if line.startswith(".subckt")] == [
        ".subckt  wo_nfet_01v8  d g s b  mult=1 dvth=0 dmu=0",
        ".subckt  wo_pfet_01v8_hvt  d g s b  mult=1 dvth=0 dmu=0",
    ]
    ends = [line for line in lines if line.startswith(".ends")]
    assert ends == [".ends wo_nfet_01v8", ".ends wo_pfet_01v8_hvt"]

    delvto = [index for index, line in enumerate(lines) if line.startswith("+ delvto")]
    assert lines[delvto[0]].endswith(") + dvth}") and lines[delvto[1]].endswith(") - dvth}")
    assert [lines[index + 1] for index in delvto] == ["+ mulu0 = {1 - dmu}"] * 2
    assert NFET not in [line.split()[1] for line in lines if line.startswith((".subckt", ".ends"))]


def delvto_twice(lines):
    index = nfet_delvto(lines)
    return lines[:index + 1] + lines[index:]


def delvto_missing(lines):
    index = nfet_delvto(lines)
    return lines[:index] + lines[index + 1:]


def subckt_missing(lines):
    start, end = nfet_bounds(lines)
    return lines[:start] + lines[end + 1:]


def subckt_twice(lines):
    start, end = nfet_bounds(lines)
    return lines + lines[start:end + 1]


def mulu0_present(lines):
    index = nfet_delvto(lines)
    return lines[:index + 1] + ["+ mulu0 = 1"] + lines[index + 1:]


@pytest.mark.parametrize("edit, message", [
    (delvto_twice, r'delvto = \{" line found 2 times'),
    (delvto_missing, r'delvto = \{" line not found'),
    (subckt_missing, r"\.subckt line not found"),
    (subckt_twice, r"\.subckt line found 2 times"),
    (mulu0_present, r"active mulu0 line already present"),
])
def test_generator_refuses_edited_kit(tmp_path, kit_lines, edit, message):
    source = tmp_path / "models_fet.spice"
    source.write_text("\n".join(edit(kit_lines)))
    out = tmp_path / "out" / "ageing_devices.spice"
    with pytest.raises(InjectError, match=rf"subckt {NFET}, .*{message}"):
        write_device_models(out, source)
    assert not out.parent.exists()


# -- Device currents -----------------------------------------------------------

def device_deck(aged_models):
    """Kit and aged devices side by side, each with its own drain source."""
    lines = ["* wearout kit and aged device currents", kit.header(kit.FRESH, aged_devices=aged_models),
             "vg g 0 0", "egp gp 0 g 0 -1"]
    currents = {}

    def place(label, model, w, l, vds, knobs=""):
        kind = kit.device_type(model)
        aged = kit.AGED_DEVICES.get(model, model)
        gate, drain = ("g", vds) if kind == "nfet" else ("gp", -vds)
        lines.append(f"vd_{label} d_{label} 0 {drain}")
        lines.append(f"x_{label} d_{label} {gate} 0 0 {aged} w={w} l={l}{knobs}")
        currents[label] = f"i(vd_{label})"

    for model, sizes in SIZES.items():
        for size, (w, l) in enumerate(sizes):
            for vds in (VDS_LOW, VDS_HIGH):
                for aged in (False, True):
                    name = kit.AGED_DEVICES[model] if aged else model
                    place(f"{name}_{size}_{vds:g}", name, w, l, vds)
        w, l = sizes[0]
        for knob, (dvth, dmu) in KNOBS.items():
            place(f"{knob}_{kit.KIT_DEVICES[model]}", kit.AGED_DEVICES[model], w, l, VDS_LOW,
                  f" dvth={dvth:g} dmu={dmu:g}")

    lines += [".control", "dc vg -0.2 1.8 0.01", "set filetype=binary",
              "write out.raw v(g) " + " ".join(currents.values()), "echo wearout_done", ".endc", ".end"]
    return Deck("device_currents", "\n".join(lines) + "\n", raw=True), currents


@pytest.fixture(scope="module")
def device_currents(aged_models, tmp_path_factory):
    deck, currents = device_deck(aged_models)
    result = Pool(tmp_path_factory.mktemp("pool"), workers=1).run_one(deck)
    sweep = result.vectors["v(g)"]
    return sweep, {label: np.abs(result.vectors[vector]) for label, vector in currents.items()}


@pytest.mark.parametrize("vds", [VDS_LOW, VDS_HIGH])
def test_zero_shift_matches_kit(aged_models, tmp_path, vds):
    header = kit.header(kit.FRESH, aged_devices=aged_models)
    assert zero_shift_error(list(CALIBRATED), header, Pool(tmp_path, cache=False), 1.8, vds) <= 1e-9


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_knobs_move_current_the_right_way(device_currents, kind):
    sweep, currents = device_currents
    model = next(name for name, device in kit.KIT_DEVICES.items() if device == kind)
    fresh = currents[f"{model}_0_{VDS_LOW:g}"]
    mid = int(np.argmin(np.abs(sweep - 0.9)))
    top = int(np.argmin(np.abs(sweep - 1.8)))

    # dvth of 30 mV moves the mid-gate current by far more than 1 %
    assert currents[f"slow_{kind}"][mid] < 0.99 * fresh[mid]
    assert currents[f"fast_{kind}"][mid] > 1.01 * fresh[mid]
    assert currents[f"mobility_{kind}"][top] < 0.99 * fresh[top]


# -- Cell netlists -------------------------------------------------------------

def test_aged_netlist_keeps_everything_but_transistors(tmp_path):
    cell = read_cell(fixture("fa_1"))
    shifts = {device.name: (0.0123456789 * index, 0.001 * index)
              for index, device in enumerate(cell.devices)}
    out = write_aged_netlist(cell, shifts, tmp_path / "aged" / "fa_1.spice", NOTE)

    written = out.read_text().splitlines()
    assert written[0] == f"* sky130_fd_sc_hd__fa_1, {NOTE}"
    assert len(written) == len(cell.lines) + 1
    transistors = {device.name for device in cell.devices}
    for before, after in zip(cell.lines, written[1:]):
        if before.split()[0] not in transistors:
            assert after == before
            continue
        kit_model = next(word for word in before.split() if word in kit.AGED_DEVICES)
        name = before.split()[0]
        dvth, dmu = shifts[name]
        assert after == (before.replace(kit_model, kit.AGED_DEVICES[kit_model])
                         + f" dvth={dvth:.6g} dmu={dmu:.6g}")
    assert written[3].endswith(" dvth=0.0123457 dmu=0.001")

    aged = read_cell(out)
    assert (aged.name, aged.ports, aged.capacitors) == (cell.name, cell.ports, cell.capacitors)
    assert {device.model for device in aged.devices} == set(kit.AGED_DEVICES.values())
    with pytest.raises(InjectError, match="not a fresh kit device"):
        aged_lines(aged, {device.name: (0.0, 0.0) for device in aged.devices})


def test_fresh_netlist(tmp_path):
    cell = read_cell(fixture("inv_1"))
    note = "fresh copy by wearout; do not edit"
    out = write_fresh_netlist(cell, tmp_path / "fresh" / "inv_1.spice", note)
    assert out.read_text().splitlines() == [f"* sky130_fd_sc_hd__inv_1, {note}", *cell.lines]
    with pytest.raises(InjectError, match="one non-empty line"):
        write_fresh_netlist(cell, tmp_path / "bad.spice", "two\nlines")


@pytest.mark.parametrize("change, message", [
    ({"X0": None}, r"no shift for X0"),
    ({"X9": (0.0, 0.0)}, r"no device X9"),
    ({"X1": (math.nan, 0.0)}, r"shift of X1 is not finite"),
    ({"X1": (0.0, math.inf)}, r"shift of X1 is not finite"),
    ({"X1": (0.0, 1.0)}, r"dmu of X1 is 1.0, it must stay below 1"),
])
def test_writer_refuses_bad_shifts(tmp_path, change, message):
    cell = read_cell(fixture("inv_1"))
    shifts = {"X0": (0.01, 0.02), "X1": (0.01, 0.02), **change}
    shifts = {name: shift for name, shift in shifts.items() if shift is not None}
    out = tmp_path / "aged.spice"
    with pytest.raises(InjectError, match=message):
        write_aged_netlist(cell, shifts, out, NOTE)
    assert not out.exists()


def test_writer_limits(tmp_path):
    cell = read_cell(fixture("inv_1"))
    lines = aged_lines(cell, {"X0": (0.0, 0.999), "X1": (-0.01, -0.5)})
    assert lines[1].endswith(" wo_nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15"
                             " dvth=0 dmu=0.999")
    assert lines[2].endswith(" dvth=-0.01 dmu=-0.5")

    doubled = dataclasses.replace(cell, lines=[*cell.lines[:2], *cell.lines[1:]])
    with pytest.raises(InjectError, match="line of device X0 found 2 times"):
        aged_lines(doubled, {"X0": (0.0, 0.0), "X1": (0.0, 0.0)})


# -- Inline comments -----------------------------------------------------------

COMMENTED_SHIFTS = {"X0": (0.03, 0.05), "X1": (0.03, 0.05)}


@pytest.mark.parametrize("mark", ["$ ", "$", ";", "//"])
def test_knobs_ahead_of_inline_comments(tmp_path, mark):
    text = (CASES / "commented_inv.spice").read_text().replace("$ as drawn", f"{mark}as drawn")
    (tmp_path / "commented_inv.spice").write_text(text)
    cell = read_cell(tmp_path / "commented_inv.spice")
    out = write_aged_netlist(cell, COMMENTED_SHIFTS, tmp_path / "aged.spice", NOTE)
    written = out.read_text().splitlines()[1:]
    assert written[1] == ("X0 Y A VGND VNB wo_nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15"
                          " dvth=0.03 dmu=0.05 $ pull-down")
    assert written[2] == "X1 Y A VPWR VPB wo_pfet_01v8_hvt ad=0.26 pd=2.52 ; pull-up"
    assert written[4] == f"+ as=0.26 ps=2.52 w=1 l=0.15 dvth=0.03 dmu=0.05 {mark}as drawn"
    assert written[5] == "+ $ nothing more"

    # read back as the injector bench reads it
    assert aged_specs(read_cell(out)) == {
        "X0": DeviceSpec("wo_nfet_01v8", 0.65, 0.15, 0.03, 0.05),
        "X1": DeviceSpec("wo_pfet_01v8_hvt", 1.0, 0.15, 0.03, 0.05),
    }


def test_model_named_in_comment_kept(tmp_path):
    text = (CASES / "commented_inv.spice").read_text().replace("$ pull-down", f"$ pull-down {NFET}")
    (tmp_path / "commented_inv.spice").write_text(text)
    lines = aged_lines(read_cell(tmp_path / "commented_inv.spice"), COMMENTED_SHIFTS)
    assert lines[1].endswith(f" wo_nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15"
                             f" dvth=0.03 dmu=0.05 $ pull-down {NFET}")


def test_check_knobs_refuses_knobs_in_comments():
    cell = read_cell(CASES / "commented_inv.spice")
    with pytest.raises(InjectError, match=r"X0 reads back from the aged netlist as wo_nfet_01v8 no dvth no dmu, "
                                          r"written as wo_nfet_01v8 dvth=0\.03 dmu=0\.05"):
        check_knobs(CASES / "knobs_in_comment.spice", cell, COMMENTED_SHIFTS)


@pytest.mark.parametrize("old, new, message", [
    ("l=0.15 dvth=0.03 dmu=0.05 $ pull-down", "l=0.15 dvth=0.0300001 dmu=0.05 $ pull-down",
     r"X0 reads back .* as wo_nfet_01v8 dvth=0\.0300001 dmu=0\.05,"),
    ("VPB wo_pfet_01v8_hvt", f"VPB {PFET}", rf"X1 reads back .* as {PFET} dvth=0\.03 dmu=0\.05,"),
    ("dvth=0.03 dmu=0.05 $ as drawn", "dvth=0.03 $ as drawn dmu=0.05", r"X1 reads back .* dvth=0\.03 no dmu,"),
], ids=["knob past the written digits", "model not swapped", "one knob in a comment"])
def test_check_knobs_refuses_edits(tmp_path, old, new, message):
    cell = read_cell(CASES / "commented_inv.spice")
    text = write_aged_netlist(cell, COMMENTED_SHIFTS, tmp_path / "aged.spice", NOTE).read_text()
    assert old in text
    edited = tmp_path / "edited.spice"
    edited.write_text(text.replace(old, new, 1))
    with pytest.raises(InjectError, match=message):
        check_knobs(edited, cell, COMMENTED_SHIFTS)


def test_writer_publishes_nothing_that_reads_back_fresh(tmp_path, monkeypatch):
    cell = read_cell(CASES / "commented_inv.spice")
    misplaced = read_cell(CASES / "knobs_in_comment.spice").lines
    monkeypatch.setattr(wearout.inject, "aged_lines", lambda cell, shifts: misplaced)
    with pytest.raises(InjectError, match="X0 reads back from the aged netlist as wo_nfet_01v8 no dvth"):
        write_aged_netlist(cell, COMMENTED_SHIFTS, tmp_path / "aged.spice", NOTE)
    assert not list(tmp_path.iterdir())


def test_check_knobs_needs_every_shift(tmp_path):
    cell = read_cell(CASES / "commented_inv.spice")
    out = write_aged_netlist(cell, COMMENTED_SHIFTS, tmp_path / "aged.spice", NOTE)
    check_knobs(out, cell, COMMENTED_SHIFTS)
    with pytest.raises(InjectError, match="no shift for X1"):
        check_knobs(out, cell, {"X0": COMMENTED_SHIFTS["X0"]})
    with pytest.raises(InjectError, match="X0 is a wo_nfet_01v8, not a fresh kit device"):
        check_knobs(out, read_cell(out), COMMENTED_SHIFTS)


# -- Knobs as parameters -------------------------------------------------------

def test_parametrised_cell_names_every_knob(tmp_path):
    cell = read_cell(fixture("fa_1"))
    shifts = {device.name: (0.0011 * (index + 1), 0.002 * index) for index, device in enumerate(cell.devices)}
    aged = read_cell(write_aged_netlist(cell, shifts, tmp_path / "aged.spice", NOTE))
    out = tmp_path / "fa_1.param.spice"
    parametrised = parametrised_cell(aged, out)

    written = out.read_text().splitlines()
    assert written[0] == f"* sky130_fd_sc_hd__fa_1, knobs as parameters, written by wearout from {aged.source}"
    assert len(written) == len(aged.lines) + 1
    for before, after in zip(aged.lines, written[1:]):
        name = before.split()[0]
        if name not in shifts:
            assert after == before
            continue
        dvth, dmu = shifts[name]
        knobs = f" dvth={dvth:.6g} dmu={dmu:.6g}"
        assert before.endswith(knobs)
        assert after == before.replace(knobs, f" dvth={{wo_dvth_{name.lower()}}} dmu={{wo_dmu_{name.lower()}}}")

    assert [device.model for device in parametrised.devices] == [device.model for device in aged.devices]
    assert parametrised.device("X12").params["dvth"] == "{wo_dvth_x12}"
    assert parametrised.device("X12").params["dmu"] == "{wo_dmu_x12}"


def test_parametrised_cell_keeps_comments(tmp_path):
    aged = write_aged_netlist(read_cell(CASES / "commented_inv.spice"), COMMENTED_SHIFTS, tmp_path / "aged.spice",
                              NOTE)
    parametrised_cell(read_cell(aged), tmp_path / "param.spice")
    assert (tmp_path / "param.spice").read_text().splitlines()[1:] == [
        ".subckt commented_inv A VGND VNB VPB VPWR Y",
        "X0 Y A VGND VNB wo_nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15 dvth={wo_dvth_x0} "
        "dmu={wo_dmu_x0} $ pull-down",
        "X1 Y A VPWR VPB wo_pfet_01v8_hvt ad=0.26 pd=2.52 ; pull-up",
        "* sizes on a continuation line",
        "+ as=0.26 ps=2.52 w=1 l=0.15 dvth={wo_dvth_x1} dmu={wo_dmu_x1} $ as drawn",
        "+ $ nothing more",
        "Cw0 A VGND 4.768e-17 ; input to ground",
        "Cw1 A Y 4.76e-17",
        ".ends commented_inv",
    ]


@pytest.mark.parametrize("old, new, message", [
    (" dmu=0.05 $ as drawn", " $ as drawn", "device X1 carries 1 of its two knobs"),
    (" dvth=0.03 dmu=0.05 $ pull-down", " $ pull-down", "device X0 carries 0 of its two knobs"),
], ids=["one knob", "no knob"])
def test_parametrised_cell_refuses_missing_knobs(tmp_path, old, new, message):
    text = write_aged_netlist(read_cell(CASES / "commented_inv.spice"), COMMENTED_SHIFTS, tmp_path / "aged.spice",
                              NOTE).read_text()
    assert old in text
    edited = tmp_path / "edited.spice"
    edited.write_text(text.replace(old, new, 1))
    out = tmp_path / "param.spice"
    with pytest.raises(InjectError, match=message):
        parametrised_cell(read_cell(edited), out)
    assert not out.exists()


def test_parametrised_cell_refuses_fresh_devices(tmp_path):
    out = tmp_path / "param.spice"
    with pytest.raises(InjectError, match="device X0 is a sky130_fd_pr__nfet_01v8, not an aged device"):
        parametrised_cell(read_cell(fixture("inv_1")), out)
    assert not out.exists()


def test_knob_parameters():
    assert knob_parameters("X12") == ("wo_dvth_x12", "wo_dmu_x12")
    assert knob_parameters("M_a1") == ("wo_dvth_m_a1", "wo_dmu_m_a1")


@pytest.mark.parametrize("name", ["X.1", "X-1", "X 1", "", "X1}"])
def test_knob_parameters_refuses_other_names(name):
    with pytest.raises(InjectError, match=re.escape(f"device name {name!r} cannot name a parameter")):
        knob_parameters(name)


def inverter_currents(netlist, header, pool):
    cell = read_cell(netlist)
    text = Template((DECKS / "inverter_currents.sp").read_text()).substitute(
        header=header, netlist=netlist, cell=cell.name)
    result = pool.run_one(Deck(f"inverter_currents {cell.name}", text, ("nfet_current", "pfet_current")))
    return np.array([result.measures["nfet_current"], result.measures["pfet_current"]])


def test_commented_netlist_simulates_aged(aged_models, tmp_path):
    header = kit.header(kit.FRESH, aged_devices=aged_models)
    pool = Pool(tmp_path / "pool", cache=False)
    commented = read_cell(CASES / "commented_inv.spice")
    fresh = write_fresh_netlist(commented, tmp_path / "fresh.spice", NOTE)
    aged = write_aged_netlist(commented, COMMENTED_SHIFTS, tmp_path / "aged.spice", NOTE)
    plain = write_aged_netlist(read_cell(fixture("inv_1")), COMMENTED_SHIFTS, tmp_path / "plain.spice", NOTE)

    fresh_currents = inverter_currents(fresh, header, pool)
    aged_currents = inverter_currents(aged, header, pool)
    assert np.all(fresh_currents > 1e-6)

    # both devices weakened, exactly as by the same knobs on the uncommented inv_1
    assert np.all(aged_currents < 0.97 * fresh_currents)
    assert aged_currents == pytest.approx(inverter_currents(plain, header, pool), rel=1e-9)
