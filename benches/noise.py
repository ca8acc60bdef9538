"""Residue amplifier input-referred noise, an estimate from .noise over the integration window.

While it integrates the amplifier has no DC path at its outputs, so .op would
collapse the tail current. Both drains are held at the middle of the output
window by 0 V sources, their noise current is referred to the input by the
pair's gm, weighted by sinc^2(pi f t) over the 12.5 ns window, and the
precharge kT/C on the outputs is added, referred through the voltage gain.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, codes  # noqa: E402
from barley.spectrum import RecordError  # noqa: E402

WINDOW = 12.5e-9
# Output capacitance a side (integration MIM, stage-2 array, junctions and
# wire) and the voltage gain that gives G = 8 with the arrays' attenuations.
OUTPUT_FARAD = 0.916e-12
VOLTAGE_GAIN = 3.50
GM_TARGET = VOLTAGE_GAIN * OUTPUT_FARAD / WINDOW
BOLTZMANN = 1.380649e-23
# white-noise reading
WHITE_HZ = 100e6


def deck(corner, name, tail):
    return f"""residue amplifier noise, tail {tail * 1e6:.2f} uA
.include "{corner.header}"
.include "{corner.netlist}"
.param vcm={{vdd-0.425}} vmid={{vdd-0.3}}
vsupply vdd_s 0 {{vdd}}
rsupply vdd_s vdd 1

* integrating: steer high, precharge off
vsteer steer 0 {{vdd}}
vpre pre_b 0 {{vdd}}

* inputs at the stage-1 top-plate level; inp carries the test signal
vsig inp 0 dc {{vcm}} ac 1
vbalance inn 0 {{vcm}}

* drains held at the middle of the window, and their current sensed
vhold_p outp 0 {{vmid}}
vhold_n outn 0 {{vmid}}
hsense_p sense_a 0 vhold_p 1
hsense_n sense sense_a vhold_n -1

* Tail current from a bench mirror. Its noise is common to both halves and
* cancels in the differential output, so the current DAC is left out here.
itail vdd ref {tail:.6e}
xdiode ref ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror tail ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xamp inp inn outp outn tail pre_b steer vdd 0 residue_amp

.control
op
ac lin 1 1k 1k
let gm_s = abs(v(sense))
print gm_s
noise v(sense) vsig dec 20 1k 20G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {name}.txt inoise_spectrum
.endc
.end
"""


def window_noise(frequency, density, window=WINDOW):
    """Input noise in V rms over the integration window: the density (V/rtHz)
    squared, weighted by sinc^2(pi f t) and integrated by trapezoids."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise RecordError(f"{frequency.size} frequencies against {density.size} noise densities")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise RecordError("the noise spectrum holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0):
        raise RecordError("the noise spectrum's frequencies do not rise")
    weighted = density ** 2 * np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(weighted, frequency)))


def figures(frequency, density, gm, kelvin, window=WINDOW, farad=OUTPUT_FARAD):
    """Input-referred figures in volts rms (gamma bare): the window's noise, the
    precharge kT/C of both outputs referred through the voltage gain gm t / C,
    their sum, the white density over the window, and its gamma."""
    if not gm > 0 or not math.isfinite(gm):
        raise RecordError(f"the pair's gm reads {gm:.4g} S")
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    found = {"window": window_noise(frequency, density, window)}
    found["ktc"] = (2 * BOLTZMANN * kelvin / farad) ** 0.5 / (gm * window / farad)
    found["input"] = (found["window"] ** 2 + found["ktc"] ** 2) ** 0.5

    white_v2 = density[np.argmin(abs(frequency - WHITE_HZ))] ** 2
    found["white"] = (white_v2 / (2 * window)) ** 0.5
    found["gamma"] = white_v2 * gm / (8 * BOLTZMANN * kelvin)
    found["textbook"] = (4 * BOLTZMANN * kelvin * (2 / 3) / (gm * window)) ** 0.5
    return found


def main():
    corner = bench.corner_from_environment()

    # tail current for the target gm: a secant search on log(gm) against log(I)
    tails, gms = [], []
    tail = 54e-6
    for attempt in range(4):
        name = f"noise{attempt}"
        log = bench.run({name: deck(corner, name, tail)}, corner.folder)[name]
        values = bench.measures(log, ["gm_s"])
        tails.append(tail)
        gms.append(values["gm_s"])
        if abs(values["gm_s"] / GM_TARGET - 1) < 0.005:
            break
        if len(tails) < 2:
            tail *= (GM_TARGET / values["gm_s"]) ** 1.25
        else:
            slope = math.log(gms[-1] / gms[-2]) / math.log(tails[-1] / tails[-2])
            tail *= (GM_TARGET / gms[-1]) ** (1 / slope)

    gm = values["gm_s"]
    spectrum = codes.read_table(corner.folder / f"{name}.txt")
    if not {"frequency", "inoise_spectrum"} <= set(spectrum):
        raise RecordError(f"{name}.txt holds {', '.join(spectrum)}, not frequency and inoise_spectrum")
    found = figures(spectrum["frequency"], spectrum["inoise_spectrum"], gm, corner.temp + 273.15)
    print(f"tail_ua = {tails[-1] * 1e6:.2f}")
    print(f"gm_us = {gm * 1e6:.2f}")
    for figure in ("window", "ktc", "white", "textbook"):
        print(f"{figure}_uv = {found[figure] * 1e6:.2f}")
    print(f"gamma = {found['gamma']:.3f}")
    print(f"input_uv = {found['input'] * 1e6:.2f}")


if __name__ == "__main__":
    main()
