"""Trimmed interstage gain on the residue path: the code nearest G = 8 and what it leaves.

With --supply-step the trimmed code is run again with vdd 50 mV lower, warm-up
included, and the gain's change is printed.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402

SUPPLY_STEP = 0.05


def supply_change(corner, code, gain, levels):
    """The gain at this code with vdd SUPPLY_STEP lower, and its change from gain in %, with the frames run."""
    low = dataclasses.replace(corner, vdd=corner.vdd - SUPPLY_STEP)
    text = residue.two_sign_deck(low, [code], levels, f"trim: residue path at code {code}, vdd {low.vdd:.3f} V, both signs")
    log = bench.run({"trim_supply": text}, corner.folder)["trim_supply"]
    measured, _ = residue.two_sign_gains(log, 1)
    return measured[0], 100 * abs(measured[0] / gain - 1), residue.frame_count([text])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--supply-step", action="store_true")
    args = parser.parse_args()

    corner = bench.corner_from_environment()
    loop = reference.settle(corner, corner.folder)
    code, found, figures, frames = residue.trim_search(corner, corner.folder, loop)
    for key in sorted(found):
        print(f"gain_code{key} = {found[key]:.4f}")
    print(f"best_code = {code}")
    print(f"best_error_pct = {abs(found[code] / 8 - 1) * 100:.3f}")
    for name in ("settle_lsb", "settle2_lsb", "hold_lsb"):
        print(f"{name} = {figures[name]:.4f}")

    if args.supply_step:
        low_gain, change, extra = supply_change(corner, code, found[code], loop)
        print(f"gain_low_supply = {low_gain:.4f}")
        print(f"supply_step_pct = {change:.3f}")
        frames += extra
    print(f"frames = {frames}")


if __name__ == "__main__":
    main()
