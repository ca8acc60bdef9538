"""Bit weights of both arrays, from each half's step at the top plates."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402
from barley.spectrum import RecordError  # noqa: E402

IDEAL = {1: [256, 128, 64, 32, 16, 16], 2: [32, 16, 8, 4, 2, 1]}
# Stage 1 is scaled by the input that the same array samples (the bits add up
# to half the full scale). Stage 2 is scaled to its span of 63 LSB, because
# the gain calibration sets its scale against stage 1.
SPAN = {1: 512, 2: 63}
# units of each side that the halves hold (stage 2 has a fixed dummy unit)
UNITS = {1: 1.0, 2: 128 / 126}
CODE = 32
# Each flip gets two periods to settle. Stage 1 moves first; then the
# amplifier integrates the zero residue, which brings the stage-2 top plates
# down from vdd so that their moves stay below it.
FIRST = {1: 8, 2: 37}
ORDER = [("up", bit) for bit in range(5, -1, -1)] + [("dn", bit) for bit in range(5, -1, -1)]


def read_times(stage, corner):
    """Just before each move of the stage, and after its last one."""
    return [bench.edge(FIRST[stage] + 2 * move, corner) - 50e-12 for move in range(len(ORDER) + 1)]


def deck(corner, loop):
    at = lambda number: bench.edge(number, corner)
    text = [bench.deck_head(corner, "array_weights: one flip at a time on both arrays", klu=True),
            bench.supplies(corner), bench.clock(corner, bench.START),
            bench.level_source("inp", "vinp", 0.9), bench.level_source("inn", "vinn", 0.9)]

    text.append(bench.pulse_source("rst_top", "rst_top", [(at(0.5), at(6.5))], corner))
    text.append(bench.pulse_source("track", "track", [(at(1), at(7))], corner))
    text.append(bench.level_source("en1", "en1", 0))
    text.append(bench.level_source("en2", "en2", 0))
    end = at(FIRST[2] + 2 * len(ORDER) + 1)
    for stage in (1, 2):
        for move, (direction, bit) in enumerate(ORDER):
            flip = f"{direction}{stage}_{bit}"
            text.append(bench.pulse_source(flip, flip, [(at(FIRST[stage] + 2 * move), end)], corner))

    # zero residue through the amplifier, stage-2 array held until it is done
    integrate = FIRST[2] - 3
    text.append(bench.pwl_source("pre_b", "pre_b", [(0.0, 0.0), (at(integrate - 0.5), 0.0),
                                                    (at(integrate - 0.5) + 100e-12, corner.vdd)]))
    text.append(bench.pulse_source("dac_en", "dac_en", [(at(integrate - 1), at(integrate + 2))], corner))
    text.append(bench.pulse_source("steer", "steer", [(at(integrate), at(integrate + 2))], corner))
    text.append(bench.pwl_source("rst2", "rst2", [(0.0, corner.vdd), (at(integrate + 2), corner.vdd),
                                                  (at(integrate + 2) + 100e-12, 0.0)]))
    text.append(bench.code_sources(CODE, corner, prefix="cal_code"))

    text.append(residue.core())
    text.append(reference.initial_conditions("xcore.xdac", loop))

    # The steps must be read to a few microvolts, so the run converges far
    # tighter than the other benches. Against reltol 1e-6 and a 20 ps step the
    # weights move by under 0.002 LSB.
    lines = [".options reltol=1e-5 vntol=1e-7 abstol=1e-13", f".tran 50p {end:.4e}"]
    for stage in (1, 2):
        for index, when in enumerate(read_times(stage, corner)):
            for side in "pn":
                lines.append(f".meas tran s{stage}{side}_{index} find v(xcore.top{stage}{side}) at={when:.4e}")
    return "\n".join(text + lines + [".end", ""])


def weights(values, stage):
    """Each bit's weight in LSB, the constant that the up and down moves leave
    between them (it adds to the offset, not to the DNL), and each side's sum
    of steps in volts."""
    halves = {}
    for move, (direction, bit) in enumerate(ORDER):
        step_p = values[f"s{stage}p_{move + 1}"] - values[f"s{stage}p_{move}"]
        step_n = values[f"s{stage}n_{move + 1}"] - values[f"s{stage}n_{move}"]
        # up raises top p through half pb and lowers top n through half na; dn the reverse
        if direction == "up":
            halves[("p", "b", bit)], halves[("n", "a", bit)] = step_p, -step_n
        else:
            halves[("p", "a", bit)], halves[("n", "b", bit)] = -step_p, step_n
    if not all(math.isfinite(step) and step > 0 for step in halves.values()):
        raise RecordError(f"a stage-{stage} half moved the wrong way or not at all")
    total = {side: sum(step for key, step in halves.items() if key[0] == side) for side in "pn"}
    share = {key: step / total[key[0]] for key, step in halves.items()}
    up = [SPAN[stage] * (share[("p", "b", bit)] + share[("n", "a", bit)]) for bit in range(5, -1, -1)]
    down = [SPAN[stage] * (share[("p", "a", bit)] + share[("n", "b", bit)]) for bit in range(5, -1, -1)]
    found = [(rise + fall) / 2 for rise, fall in zip(up, down)]
    offset = sum(rise - fall for rise, fall in zip(up, down)) / 2
    return found, offset, total


def largest_error(found, stage):
    """The largest |weight - ideal| of a stage, in LSB."""
    if len(found) != len(IDEAL[stage]):
        raise RecordError(f"{len(found)} stage-{stage} weights against {len(IDEAL[stage])} bits")
    return max(abs(weight - ideal) for weight, ideal in zip(found, IDEAL[stage]))


def main():
    corner = bench.corner_from_environment()
    loop = reference.settle(corner, corner.folder)
    logs = bench.run({"array_weights": deck(corner, loop)}, corner.folder, workers=1)
    names = [f"s{stage}{side}_{index}" for stage in (1, 2) for side in "pn" for index in range(len(ORDER) + 1)]
    values = bench.measures(logs["array_weights"], names)

    rows = []
    for stage in (1, 2):
        found, offset, total = weights(values, stage)
        for bit, weight in zip(range(5, -1, -1), found):
            print(f"weight{stage}_{bit} = {weight:.4f}")
            rows.append(f"{stage} {bit} {weight:.5f}\n")
        print(f"stage{stage}_offset_lsb = {abs(offset):.4f}")
        print(f"stage{stage}_error_lsb = {largest_error(found, stage):.4f}")
        print(f"alpha{stage} = {UNITS[stage] * (total['p'] + total['n']) / 2 / corner.vref:.4f}")
    (corner.folder / "weights.txt").write_text("# stage bit weight_lsb\n" + "".join(rows))
    print(f"cpu_s = {bench.cpu_seconds(logs['array_weights']):.1f}")
    # the run's periods in frames, a part frame counting whole
    periods = FIRST[2] + 2 * len(ORDER) + 1
    print(f"frames = {-(-periods // bench.PHASES)}")


if __name__ == "__main__":
    main()
