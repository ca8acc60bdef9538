"""Supply rejection at mid-scale: a 50 mV, 2.5 MHz square wave on vdd against a quiet run."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, codes, converter, residue  # noqa: E402

RIPPLE, RIPPLE_PERIOD, EDGE = 0.05, 400e-9, 1e-9
RUNS, PER_RUN, QUIET = 2, 8, 4


def ripple(corner, offset, stop):
    """vdd and vdd - 50 mV in turn, each for half a ripple period. offset is the
    run's start in the record's own time, so the phase carries on from run to run."""
    half = RIPPLE_PERIOD / 2
    level = lambda index: corner.vdd - RIPPLE * (index % 2)
    index = math.floor(offset / half)
    points = [(0.0, level(index))]
    while (time := (index + 1) * half - offset) < stop:
        points += [(time, level(index)), (time + EDGE, level(index + 1))]
        index += 1
    return points


def main():
    corner = bench.corner_from_environment()
    folder = corner.folder
    loop = reference.settle(corner, folder)
    code, _ = residue.predicted_code(corner, folder, loop, both_signs=True)
    mid = [0.5 * bench.LSB]

    decks = {}
    conversions = converter.FILL + PER_RUN
    for run in range(RUNS):
        offset = (run * PER_RUN - converter.FILL) * bench.CONVERSION
        decks[f"psrr{run}"] = converter.deck(corner, conversions, converter.level_inputs(mid), code, loop, f"psrr{run}",
                                             f"psrr run {run}", ripple(corner, offset, converter.stop_time(conversions)))
    quiet = converter.FILL + QUIET
    decks["quiet"] = converter.deck(corner, quiet, converter.level_inputs(mid), code, loop, "quiet", "psrr quiet run")
    bench.run(decks, folder)

    disturbed = []
    for run in range(RUNS):
        disturbed += list(converter.record_codes(folder, f"psrr{run}", corner, conversions)[1])
    calm = converter.record_codes(folder, "quiet", corner, quiet)[1]
    print(f"quiet_mean = {calm.mean():.3f}")
    print(f"ripple_mean = {sum(disturbed) / len(disturbed):.3f}")
    print(f"code_shift_lsb = {codes.mean_shift(calm, disturbed):.3f}")


if __name__ == "__main__":
    main()
