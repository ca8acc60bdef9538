"""Whole converter at this corner: 8 DC levels on code centres, one conversion each."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, codes, converter, residue  # noqa: E402

# -0.75 V to +0.75 V, with 511 and 512 beside the major transition
CENTRES = [32, 192, 352, 511, 512, 672, 832, 992]
RUNS = 1


def main():
    corner = bench.corner_from_environment()
    folder = corner.folder
    loop = reference.settle(corner, folder)
    code, _, _, probe = residue.probe_run(corner, folder, loop, "trim")

    per_run = len(CENTRES) // RUNS
    conversions = converter.FILL + per_run
    decks = {}
    for run in range(RUNS):
        centres = CENTRES[run * per_run:(run + 1) * per_run]
        levels = [converter.centre_level(centres[0])] * converter.FILL + [converter.centre_level(centre) for centre in centres]
        decks[f"dc{run}"] = converter.deck(corner, conversions, converter.level_inputs(levels), code, loop, f"dc{run}",
                                           f"dc run {run}: codes {centres}")
    logs = bench.run(decks, folder)

    measured = []
    for run in range(RUNS):
        _, found = converter.record_codes(folder, f"dc{run}", corner, conversions)
        measured += list(found)
    for centre, value in zip(CENTRES, measured):
        print(f"code_{centre} = {value}")
    print(f"trim_code = {code}")
    print(f"conversion_s = {max(bench.cpu_seconds(log) for log in logs.values()) / conversions:.1f}")
    print(f"max_error_lsb = {codes.worst_error(measured, CENTRES):.3f}")
    print(f"conversions = {RUNS * conversions}")
    print(f"frames = {residue.frame_count([probe])}")


if __name__ == "__main__":
    main()
