# -----------------------------------------------------------------------------
# extract.py
# Threshold voltage and transconductance from gate sweeps
# -----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from wearout import kit
from wearout.spice import Deck, render

VDS_LINEAR = 0.05
SWEEP_STEP = 1e-3
CC_CURRENT_PER_SQUARE = 100e-9


class ExtractError(RuntimeError):
    pass


@dataclass(frozen=True)
class DeviceSpec:
    model: str
    w: float
    l: float
    dvth: float = 0.0
    dmu: float = 0.0
    vsb: float = 0.0

    @property
    def type(self):
        return kit.device_type(self.model)

    @property
    def label(self):
        text = f"{self.model} {self.w:g}/{self.l:g}"
        if self.dvth or self.dmu:
            text += f" dvth={self.dvth:g} dmu={self.dmu:g}"
        if self.vsb:
            text += f" vsb={self.vsb:g}"
        return text


@dataclass(frozen=True)
class Extraction:
    vth: float        # linear extrapolation at peak gm, magnitude
    vth_cc: float     # constant current, 100 nA * W/L, magnitude
    gm_peak: float    # S
    vgs_peak: float


# -- Extraction ----------------------------------------------------------------

def extract(vgs, current, w, l, vds=VDS_LINEAR, label="device"):
    """VTH by extrapolating the linear-region current at its peak transconductance."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.size < 5 or vgs.shape != current.shape:
        raise ExtractError(f"{label}: sweep has {vgs.size} points against {current.size} currents")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ExtractError(f"{label}: sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise ExtractError(f"{label}: gate voltage does not rise monotonically")

    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))

    # a peak on the sweep's last points means the range ended before mobility degradation
    if peak < 2 or peak >= vgs.size - 2 or gm[peak] <= 0:
        raise ExtractError(f"{label}: transconductance has no peak inside 0 to {vgs[-1]:g} V")
    vth = vgs[peak] - current[peak] / gm[peak] - vds / 2

    target = CC_CURRENT_PER_SQUARE * w / l
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise ExtractError(f"{label}: current never crosses {target:.3g} A inside the sweep")
    upper = above[0]
    lower = upper - 1
    if current[lower] <= 0:
        raise ExtractError(f"{label}: zero current just below the {target:.3g} A crossing")
    fraction = (np.log(target) - np.log(current[lower])) / (np.log(current[upper]) - np.log(current[lower]))
    vth_cc = vgs[lower] + fraction * (vgs[upper] - vgs[lower])
    return Extraction(vth=float(vth), vth_cc=float(vth_cc), gm_peak=float(gm[peak]),
                      vgs_peak=float(vgs[peak]))


# -- Sweep deck ----------------------------------------------------------------

def sweep_deck(specs, header, vmax, vds=VDS_LINEAR, step=SWEEP_STEP, name="vth_sweep"):
    lines, vectors = [], []
    for index, spec in enumerate(specs):
        gate = "gate" if spec.type == "nfet" else "gate_p"
        drain_bias = vds if spec.type == "nfet" else -vds
        knobs = f" dvth={spec.dvth:.9g} dmu={spec.dmu:.9g}" if spec.model in kit.AGED_DEVICES.values() else ""
        if (spec.dvth or spec.dmu) and not knobs:
            raise ExtractError(f"{spec.label}: a kit device takes no shift")
        if spec.vsb < 0:
            raise ExtractError(f"{spec.label}: source-bulk bias must be 0 or above")
        size = f"{spec.model} w={spec.w:g} l={spec.l:g}{knobs}"
        if spec.vsb == 0:
            lines.append(f"vdrain{index} drain{index} 0 {drain_bias:g}")
            lines.append(f"xdut{index} drain{index} {gate} 0 0 {size}")
        else:
            # source lifted off the grounded bulk, gate and drain riding on the source
            sign = 1 if spec.type == "nfet" else -1
            lines.append(f"vsource{index} source{index} 0 {sign * spec.vsb:g}")
            lines.append(f"egate{index} gate{index} source{index} gate 0 {sign}")
            lines.append(f"vdrain{index} drain{index} source{index} {drain_bias:g}")
            lines.append(f"xdut{index} drain{index} gate{index} source{index} 0 {size}")
        vectors.append(f"i(vdrain{index})")
    text = render("vth_sweep.sp", header=header, devices="\n".join(lines), vmax=f"{vmax:g}",
                  step=f"{step:g}", vectors=" ".join(vectors))
    return Deck(name, text, raw=True)


def sweep_results(specs, result, vds=VDS_LINEAR):
    """Extraction of every spec from the run of sweep_deck(specs)."""
    vgs = result.vectors["v(v-sweep)"] if "v(v-sweep)" in result.vectors else result.vectors["v-sweep"]
    return {spec: extract(vgs, result.vectors[f"i(vdrain{index})"], spec.w, spec.l, vds, spec.label)
            for index, spec in enumerate(specs)}


def measure(specs, header, pool, vmax, vds=VDS_LINEAR):
    """Extract every device of specs from one sweep deck."""
    specs = list(dict.fromkeys(specs))
    return sweep_results(specs, pool.run_one(sweep_deck(specs, header, vmax, vds)), vds)
