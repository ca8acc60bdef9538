"""Trimmed interstage gain on the residue path: the code nearest G = 8 and what it leaves.

With --supply-step the trimmed code is run twice more in the same deck, at vdd
and at vdd 50 mV lower, warm-up included, and the gain's change between those
two runs is printed.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402

SUPPLY_STEP = 0.05


def supply_change(corner, code, levels):
    """The gain at this code in two runs of the same deck, at vdd and SUPPLY_STEP lower, and its change
    in %, with the frames run. Both runs warm up the same way, so the change is not that between a
    frame of the trim search and a fresh run."""
    low = dataclasses.replace(corner, vdd=corner.vdd - SUPPLY_STEP)
    decks = {"trim_supply_nominal": residue.two_sign_deck(corner, [code], levels,
                                                          f"trim: residue path at code {code}, vdd {corner.vdd:.3f} V, both signs"),
             "trim_supply_low": residue.two_sign_deck(low, [code], levels,
                                                      f"trim: residue path at code {code}, vdd {low.vdd:.3f} V, both signs")}
    logs = bench.run(decks, corner.folder)
    nominal, _ = residue.two_sign_gains(logs["trim_supply_nominal"], 1)
    lowered, _ = residue.two_sign_gains(logs["trim_supply_low"], 1)
    return nominal[0], lowered[0], 100 * abs(lowered[0] / nominal[0] - 1), residue.frame_count(list(decks.values()))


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
        nominal_gain, low_gain, change, extra = supply_change(corner, code, loop)
        print(f"gain_nominal_supply = {nominal_gain:.4f}")
        print(f"gain_low_supply = {low_gain:.4f}")
        print(f"supply_step_pct = {change:.3f}")
        frames += extra
    print(f"frames = {frames}")


if __name__ == "__main__":
    main()
