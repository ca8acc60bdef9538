"""Trimmed interstage gain on the residue path: the code nearest G = 8 and what it leaves.

With --supply-step the trimmed code is run twice more as the same single-code
run, at vdd and at vdd 50 mV lower, warm-up included, and the gain's change
between those two runs is printed.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402

SUPPLY_STEP = 0.05


def supply_change(corner, code, levels):
    """The gain at this code from the same single-code run at vdd and at SUPPLY_STEP lower, its change
    in %, and the frames run. Both runs warm up the same way, so the change is not that between a
    frame of the trim search and a fresh run."""
    corners = {"trim_supply_nominal": corner,
               "trim_supply_low": dataclasses.replace(corner, vdd=corner.vdd - SUPPLY_STEP)}
    decks = {name: residue.two_sign_deck(each, [code], levels,
                                         f"trim: residue path at code {code}, vdd {each.vdd:.3f} V, both signs")
             for name, each in corners.items()}
    logs = bench.run(decks, corner.folder)
    nominal, low = (residue.two_sign_gains(logs[name], 1)[0][0] for name in decks)
    return nominal, low, 100 * abs(low / nominal - 1), residue.frame_count(list(decks.values()))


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
