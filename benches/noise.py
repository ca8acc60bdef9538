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

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench  # noqa: E402

WINDOW = 12.5e-9
# Output capacitance a side (integration MIM, stage-2 array, junctions and
# wire) and the voltage gain that gives G = 8 with the arrays' attenuations.
OUTPUT_FARAD = 0.916e-12
VOLTAGE_GAIN = 3.50
GM_TARGET = VOLTAGE_GAIN * OUTPUT_FARAD / WINDOW


def deck(corner, tail):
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
let x = pi*frequency*{WINDOW}
let weighted = inoise_spectrum^2*(sin(x)/x)^2
let total = integ(weighted)
let window_v = sqrt(total[length(total) - 1])
let white_v2 = inoise_spectrum[100]^2
let white_hz = frequency[100]
print window_v white_v2 white_hz
.endc
.end
"""


def main():
    corner = bench.corner_from_environment()
    kelvin = corner.temp + 273.15
    boltzmann = 1.380649e-23

    # tail current for the target gm: a secant search on log(gm) against log(I)
    tails, gms = [], []
    tail = 54e-6
    for attempt in range(4):
        name = f"noise{attempt}"
        log = bench.run({name: deck(corner, tail)}, corner.folder)[name]
        values = bench.measures(log, ["gm_s", "window_v", "white_v2", "white_hz"])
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
    window = values["window_v"]
    ktc = (2 * boltzmann * kelvin / OUTPUT_FARAD) ** 0.5 / (gm * WINDOW / OUTPUT_FARAD)
    total = (window ** 2 + ktc ** 2) ** 0.5
    white = (values["white_v2"] / (2 * WINDOW)) ** 0.5
    gamma = values["white_v2"] * gm / (8 * boltzmann * kelvin)
    textbook = (4 * boltzmann * kelvin * (2 / 3) / (gm * WINDOW)) ** 0.5
    print(f"tail_ua = {tails[-1] * 1e6:.2f}")
    print(f"gm_us = {gm * 1e6:.2f}")
    print(f"window_uv = {window * 1e6:.2f}")
    print(f"ktc_uv = {ktc * 1e6:.2f}")
    print(f"white_uv = {white * 1e6:.2f}")
    print(f"textbook_uv = {textbook * 1e6:.2f}")
    print(f"gamma = {gamma:.3f}")
    print(f"input_uv = {total * 1e6:.2f}")


if __name__ == "__main__":
    main()
