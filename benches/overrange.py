"""Whole converter driven 25% past full scale: the codes clip with no wrap, and the next conversion is right."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, codes, converter, reference, residue  # noqa: E402

MID = 512
# +-1.0 V differential against the 1.6 Vpp full scale, each followed by mid-scale
SEQUENCE = [1.0, converter.centre_level(MID), -1.0, converter.centre_level(MID)]
EXPECTED = [1023, MID, 0, MID]
NAMES = ["over", "after_over", "under", "after_under"]


def main():
    corner = bench.corner_from_environment()
    folder = corner.folder
    loop = reference.settle(corner, folder)
    code, _, _, probe = residue.probe_run(corner, folder, loop, "trim")

    conversions = converter.FILL + len(SEQUENCE)
    levels = [converter.centre_level(MID)] * converter.FILL + SEQUENCE
    deck = converter.deck(corner, conversions, converter.level_inputs(levels), code, loop, "overrange",
                          "overrange: +1.0 V, mid-scale, -1.0 V, mid-scale")
    bench.run({"overrange": deck}, folder)
    _, found = converter.record_codes(folder, "overrange", corner, conversions)

    for name, value in zip(NAMES, found):
        print(f"code_{name} = {value}")
    print(f"trim_code = {code}")
    print(f"clip_error_codes = {codes.worst_error(found[0::2], EXPECTED[0::2]):.0f}")
    print(f"recovery_error_lsb = {codes.worst_error(found[1::2], EXPECTED[1::2]):.3f}")
    print(f"conversions = {conversions}")
    print(f"frames = {residue.frame_count([probe])}")


if __name__ == "__main__":
    main()
