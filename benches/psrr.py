"""Supply rejection at mid-scale: a 50 mV, 2.5 MHz square wave on vdd, its edges at three phases of a conversion."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, codes, converter, residue  # noqa: E402

RIPPLE, RIPPLE_PERIOD, EDGE = 0.05, 400e-9, 1e-9
RECORD, QUIET = 16, 4
MID = 512

# The ripple period is four conversions, so its edges fall at one phase of every
# second conversion, and each record centres them on one event. The sampling
# instant and the middle of the integration follow the clock by the logic delay
# of the sequencer's flip-flops. The stage-1 MSB decision, the only one near its
# threshold at mid-scale, starts on the clock's falling edge.
EVENTS = {"sampling": (6.5, True), "decision": (7.5, False), "integration": (15.0, True)}


def ripple(corner, first, stop):
    """vdd, then down by 50 mV and back every half period, with 1 ns edges centred on first + k half periods."""
    half = RIPPLE_PERIOD / 2
    points = [(0.0, corner.vdd)]
    for index in range(math.ceil((stop - first) / half)):
        centre = first + index * half
        level = corner.vdd - RIPPLE * ((index + 1) % 2)
        points += [(centre - EDGE / 2, points[-1][1]), (centre + EDGE / 2, level)]
    return points


def main():
    corner = bench.corner_from_environment()
    folder = corner.folder
    loop = reference.settle(corner, folder)
    code, _, _, probe = residue.probe_run(corner, folder, loop, "trim")
    inputs = converter.level_inputs([converter.centre_level(MID)])

    # one run a record, each with its own fill
    lengths = {"quiet": converter.FILL + QUIET}
    decks = {"quiet": converter.deck(corner, lengths["quiet"], inputs, code, loop, "quiet", "psrr: quiet supply",
                                     probes=converter.TOP2)}
    for name, (phase, delayed) in EVENTS.items():
        lengths[name] = converter.FILL + RECORD
        first = converter.edge(0, phase) + (corner.logic_delay if delayed else 0)
        supply = ripple(corner, first, converter.stop_time(lengths[name]))
        decks[name] = converter.deck(corner, lengths[name], inputs, code, loop, name,
                                     f"psrr: ripple edges centred on phase {phase} ({name})", supply, probes=converter.TOP2)
    logs = bench.run(decks, folder)

    read = {name: converter.record_fractions(folder, name, corner, count) for name, count in lengths.items()}
    quiet_codes, quiet = read["quiet"]
    print(f"trim_code = {code}")
    print(f"quiet_code = {quiet.mean():.4f}")
    print(f"quiet_spread_lsb = {np.ptp(quiet):.4f}")

    # The integer codes are judged as well, because the fractional reading takes
    # the residue as it stands and cannot see a stage-2 decision that the ripple
    # turned over.
    shifts = []
    for name in EVENTS:
        found, fractions = read[name]
        shifts += [fractions.mean() - quiet.mean(), found.mean() - quiet_codes.mean()]
        print(f"{name}_shift_lsb = {shifts[-2]:.4f}")
        print(f"{name}_integer_shift_lsb = {shifts[-1]:.4f}")

    seconds = [bench.cpu_seconds(logs[name]) for name in lengths]
    print(f"conversions = {sum(lengths.values())}")
    print(f"frames = {residue.frame_count([probe])}")
    print(f"cpu_s = {sum(seconds):.0f}")
    print(f"conversion_s = {max(second / lengths[name] for second, name in zip(seconds, lengths)):.1f}")
    print(f"code_shift_lsb = {codes.worst_shift(shifts):.4f}")


if __name__ == "__main__":
    main()
