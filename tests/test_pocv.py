# -----------------------------------------------------------------------------
# test_pocv.py
# OpenSTA POCV on four aged inv_1
# -----------------------------------------------------------------------------
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from wearout.grids import bilinear
from wearout.liberty import read_library
from wearout.sta import StaError, run_session

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "cases" / "sta" / "pocv_chain.tcl"
AGED = ROOT / "liberty" / "wearout_hd__tt_025C_1v80_10y.lib"
INV_1 = "sky130_fd_sc_hd__inv_1"
DONE = "wearout_pocv_done"
PATHS = (("rise", "max"), ("fall", "max"), ("rise", "min"), ("fall", "min"))
STAGES = ("u_1", "u_2", "u_3", "u_4")
EDGES = {"^": "rise", "v": "fall"}
PRINTED_NS = 0.5e-7             # half the last digit of -digits 7
SCALE = 100


class PocvReportError(RuntimeError):
    pass


# -- Report --------------------------------------------------------------------

@dataclass
class Stage:
    input_slew: float
    edge: str                   # output edge
    load: float
    driver_slew: float
    sigma: float | None


@dataclass
class TimedPath:
    stages: dict                # instance -> Stage
    arrival: float


@dataclass
class Report:
    mode: str
    quantile: float
    paths: dict                 # (edge, min_max) -> TimedPath


_NUMBER = r"-?\d+\.\d+"
_MODE = re.compile(rf"^wearout_pocv mode (\w+) quantile ({_NUMBER})$")
_BLOCK = re.compile(r"^wearout_pocv path (rise|fall) (max|min)$")
_SIGMA = re.compile(rf"^({_NUMBER})\s+sigma$")
_ARRIVAL = re.compile(rf"^({_NUMBER})\s+data arrival time$")
_PIN = re.compile(rf"^((?:{_NUMBER}\s+)+)([\^v])\s+(\S+) \((.+)\)$")
_FIXED = re.compile(r"^(Startpoint: a \(input port\)|Endpoint: y \(output port\)|Path Group: unconstrained"
                    r"|Path Type: (max|min)|Cap\s+Slew\s+Delay\s+Variation\s+Time\s+Description|-+"
                    r"|\(Path is unconstrained\)|wearout_pocv_done)$")


def _path(lines, edge, min_max):
    rows, sigma, arrival = {}, None, None
    for line in lines:
        text = line.strip()
        fixed, pin = _FIXED.match(text), _PIN.match(text)
        if not text or (fixed and fixed.group(2) in (None, min_max)):
            continue
        if match := _SIGMA.match(text):
            if sigma is not None:
                raise PocvReportError(f"{edge} {min_max}: two sigma rows without a pin between them")
            sigma = float(match.group(1))
        elif match := _ARRIVAL.match(text):
            if arrival is not None:
                raise PocvReportError(f"{edge} {min_max}: two arrivals")
            arrival = float(match.group(1))
        elif pin:
            numbers = [float(word) for word in pin.group(1).split()]
            rows[pin.group(3)] = (numbers, pin.group(2), sigma)
            sigma = None
        elif text.endswith("input external delay"):
            continue
        else:
            raise PocvReportError(f"{edge} {min_max}: line {text!r} is not read")

    stages = {}
    for instance in STAGES:
        load_pin, driver = rows.get(f"{instance}/A"), rows.get(f"{instance}/Y")
        if load_pin is None or driver is None or len(load_pin[0]) != 3 or len(driver[0]) != 4:
            raise PocvReportError(f"{edge} {min_max}: {instance} lacks its input or output row")
        load, driver_slew = driver[0][0], driver[0][1]
        stages[instance] = Stage(load_pin[0][0], EDGES[driver[1]], load, driver_slew, driver[2])
    if rows.get("a", (None, None))[1] != {"rise": "^", "fall": "v"}[edge]:
        raise PocvReportError(f"{edge} {min_max}: the path does not start with a {edge} at a")
    if arrival is None:
        raise PocvReportError(f"{edge} {min_max}: no data arrival time")
    return TimedPath(stages, arrival)


def read_report(text):
    lines = text.splitlines()
    modes = [match for line in lines if (match := _MODE.match(line.strip()))]
    if len(modes) != 1:
        raise PocvReportError(f"{len(modes)} mode lines, expected one")
    starts = [(number, match.groups()) for number, line in enumerate(lines)
              if (match := _BLOCK.match(line.strip()))]
    if [key for _, key in starts] != list(PATHS):
        raise PocvReportError(f"paths {[key for _, key in starts]} reported, expected {list(PATHS)}")
    ends = [number for number, _ in starts[1:]] + [len(lines)]
    paths = {key: _path(lines[start + 1:end], *key) for (start, key), end in zip(starts, ends)}

    sigmas = [stage.sigma is not None for path in paths.values() for stage in path.stages.values()]
    if modes[0].group(1) == "scalar" and any(sigmas):
        raise PocvReportError("scalar mode printed a sigma")
    if modes[0].group(1) != "scalar" and not all(sigmas):
        raise PocvReportError(f"{sigmas.count(False)} stages without a sigma")
    return Report(modes[0].group(1), float(modes[0].group(2)), paths)


# -- Runs ----------------------------------------------------------------------

def chain_text(work, **settings):
    env = {key: value for key, value in os.environ.items() if not key.startswith("WEAROUT_POCV_")}
    env.update({f"WEAROUT_POCV_{key.upper()}": str(value) for key, value in settings.items()})
    work.mkdir(parents=True, exist_ok=True)
    return run_session(SCRIPT, work, work / "sta.log", DONE, env, "pocv chain")


@pytest.fixture(scope="module")
def reports(tmp_path_factory):
    work = tmp_path_factory.mktemp("pocv")
    texts = {"scalar": chain_text(work / "scalar"), "normal": chain_text(work / "normal", mode="normal")}
    return texts, {name: read_report(text) for name, text in texts.items()}


def sigma_table(library, edge, kind="cell"):
    name = f"ocv_sigma_cell_{edge}" if kind == "cell" else f"ocv_sigma_{edge}_transition"
    return library.cell(INV_1).group("Y", "A").tables[name]


def root_sum_square(path):
    return math.sqrt(sum(stage.sigma ** 2 for stage in path.stages.values()))


def allowance(quantile, count=len(STAGES)):
    return (quantile * math.sqrt(count) + 2) * PRINTED_NS


# -- Arrivals ------------------------------------------------------------------

def test_scalar_is_the_default(reports):
    _, read = reports
    assert (read["scalar"].mode, read["scalar"].quantile) == ("scalar", 3.0)
    assert (read["normal"].mode, read["normal"].quantile) == ("normal", 3.0)


@pytest.mark.parametrize("key", PATHS)
def test_normal_arrival_moves_by_three_root_sum_squares(reports, key):
    _, read = reports
    sign = 1 if key[1] == "max" else -1
    moved = read["normal"].paths[key].arrival - read["scalar"].paths[key].arrival
    assert moved == pytest.approx(sign * 3 * root_sum_square(read["normal"].paths[key]), abs=allowance(3))


@pytest.mark.parametrize("quantile", [1, 4.5])
def test_quantile_scales_the_move(reports, tmp_path, quantile):
    _, read = reports
    report = read_report(chain_text(tmp_path, mode="normal", quantile=quantile))
    assert report.quantile == quantile
    for key in PATHS:
        sign = 1 if key[1] == "max" else -1
        moved = report.paths[key].arrival - read["scalar"].paths[key].arrival
        assert moved == pytest.approx(sign * quantile * root_sum_square(report.paths[key]),
                                      abs=allowance(quantile))


# -- Stage sigma against the written table -------------------------------------

@pytest.mark.parametrize("key", PATHS)
def test_stage_sigma_is_the_table_at_mean_slew_and_load(reports, key):
    _, read = reports
    library = read_library(AGED, [INV_1])
    for stage in read["normal"].paths[key].stages.values():
        table = sigma_table(library, stage.edge)
        assert table.sigma_type == "early_and_late"
        expected = bilinear(table.index_1, table.index_2, table.values, stage.input_slew, stage.load)
        assert stage.sigma == pytest.approx(expected, abs=2 * PRINTED_NS)


def scaled_transition_copy(path):
    """The aged sample with both transition sigma tables multiplied by SCALE."""
    def scaled(match):
        values = re.sub(r"-?[\d.]+(?:e-?\d+)?", lambda number: repr(SCALE * float(number.group())), match.group(2))
        return match.group(1) + values
    text = AGED.read_text()
    copy, count = re.subn(r'(ocv_sigma_(?:rise|fall)_transition \("del_1_\d+_\d+"\) \{.*?values \()(.*?\))',
                          scaled, text, flags=re.S)
    assert count == 2
    path.write_text(copy)
    return path


def test_transition_sigma_stays_out_of_the_arrival(reports, tmp_path):
    _, read = reports
    copy = scaled_transition_copy(tmp_path / "transition_scaled.lib")
    original, scaled = read_library(AGED, [INV_1]), read_library(copy, [INV_1])
    for edge in ("rise", "fall"):
        assert np.allclose(sigma_table(scaled, edge, "transition").values,
                           SCALE * sigma_table(original, edge, "transition").values, rtol=1e-12)

    report = read_report(chain_text(tmp_path / "sta", mode="normal", liberty=copy))
    for key in PATHS:
        assert report.paths[key].arrival == read["normal"].paths[key].arrival
        for instance, stage in report.paths[key].stages.items():
            mean = read["scalar"].paths[key].stages[instance]
            assert (stage.sigma, stage.input_slew) == (read["normal"].paths[key].stages[instance].sigma,
                                                      mean.input_slew)

            # Only the output row's slew carries the scaled sigma. The load printed to
            # 0.1 aF moves the scaled table by up to 1 fs, hence the relative bound.
            table = sigma_table(scaled, stage.edge, "transition")
            sigma = bilinear(table.index_1, table.index_2, table.values, stage.input_slew, stage.load)
            sign = 1 if key[1] == "max" else -1
            assert stage.driver_slew - mean.driver_slew == pytest.approx(sign * 3 * sigma, rel=1e-4)


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(StaError, match="sta set POCV mode scalar when norma was asked for"):
        chain_text(tmp_path, mode="norma")


# -- Garbled reports -----------------------------------------------------------

@pytest.mark.parametrize("garble", [
    lambda text: re.sub(r"(\d\.\d{5})\d(\d\s+sigma\n)", r"\1x\2", text, count=1),
    lambda text: re.sub(r".*data arrival time\n", "", text, count=1),
    lambda text: re.sub(r".*sigma\n", "", text, count=1),
    lambda text: text.split("wearout_pocv path fall min")[0],
    lambda text: re.sub(r"wearout_pocv mode .*\n", "", text),
    lambda text: text.replace("u_3/Y", "u_3/Z", 1),
    lambda text: text.replace("sigma\n", "sigma\nsigma\n", 1),
], ids=["letter_in_sigma", "no_arrival", "no_sigma", "cut_short", "no_mode", "renamed_pin", "stray_line"])
def test_garbled_report_fails(reports, garble):
    texts, _ = reports
    assert re.search(r"\d\.\d{7}\s+sigma\n", texts["normal"])
    with pytest.raises(PocvReportError):
        read_report(garble(texts["normal"]))


def test_sigma_in_a_scalar_report_fails(reports):
    texts, _ = reports
    with pytest.raises(PocvReportError, match="scalar mode printed a sigma"):
        read_report(texts["normal"].replace("mode normal", "mode scalar"))
