"""Interstage gain seen by the codes at all 64 current-DAC codes, on the residue path (make gain-curve)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402

# Two runs of 32 codes, the second from code 63 down. A run's first code reads a
# little low while the loop settles from the reference run's levels: with runs
# that all counted upwards, code 32 read 0.2 % low at tt and 0.85 % at ss_cold
# with four warm-up frames (extracted, design runs), a false dip at the MSB
# change. Both runs now start at an end of the range and meet, settled, between
# codes 31 and 32.
RUNS = [list(range(0, 32)), list(range(63, 31, -1))]


def main():
    corner = bench.corner_from_environment()
    folder = corner.folder
    loop = reference.settle(corner, folder)

    # every code at -16 and then +16 LSB, so an offset does not read as gain
    decks = {f"curve{run}": residue.two_sign_deck(corner, codes, loop,
                                                  f"gain curve: residue path at codes {codes[0]} to {codes[-1]}, both signs")
             for run, codes in enumerate(RUNS)}
    logs = bench.run(decks, folder)

    found = {}
    for run, codes in enumerate(RUNS):
        found.update(zip(codes, residue.two_sign_gains(logs[f"curve{run}"], len(codes))[0]))
    (folder / "gain_curve.txt").write_text("".join(f"{key} {found[key]:.5f}\n" for key in sorted(found)))
    code, error = residue.best_code(found)
    print(f"best_code = {code}")
    print(f"best_error_pct = {error:.3f}")
    print(f"gain_code0 = {found[0]:.4f}")
    print(f"gain_code32 = {found[32]:.4f}")
    print(f"gain_code63 = {found[63]:.4f}")
    print(f"max_step_pct = {max(abs(found[key + 1] / found[key] - 1) * 100 for key in range(63)):.3f}")
    print(f"frames = {residue.frame_count(decks.values())}")
    print(f"cpu_s = {sum(bench.cpu_seconds(log) for log in logs.values()):.0f}")


if __name__ == "__main__":
    main()
