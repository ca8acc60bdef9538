"""Interstage gain seen by the codes at all 64 current-DAC codes, on the residue path,
and the amplifier's transfer at the best of them: D2s against the residue, both
signs, out to 48 LSB."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402

# Two runs of 32 codes, the second from code 63 down. A run's first code reads a
# little low while the loop settles from the reference run's levels: with runs
# that all counted upwards, code 32 read 0.2 % low at tt and 0.85 % at ss_cold
# (extracted, design runs), a false dip at the MSB change. Both runs now start
# at an end of the range and meet, settled, between codes 31 and 32. Four
# warm-up frames, not the residue path's eight, keep CI short: codes 0 to 3 and
# 63 then read up to 0.8 % low (ss_cold, design run), while the best code lies
# between 8 and 33 at every corner.
RUNS = [list(range(0, 32)), list(range(63, 31, -1))]
WARMUP = 4

# transfer: residues in LSB, and the stage-1 residue's normal range where the
# straight line is fitted
RESIDUES = [-48, -32, -16, -4, 0, 4, 16, 32, 48]
LINEAR = 16


def label(value):
    return f"{'m' if value < 0 else 'p'}{abs(value)}"


def transfer(corner, folder, loop, code):
    """D2s at each residue at this code, and the figures of its straight line."""
    deck = residue.deck(corner, [code] * len(RESIDUES), loop, residues=RESIDUES,
                        title=f"transfer: residue path at code {code}, residues {RESIDUES[0]} to {RESIDUES[-1]} LSB")
    log = bench.run({"transfer": deck}, folder)["transfer"]
    found = residue.stage2_results(log, len(RESIDUES))
    residues = np.array(RESIDUES, dtype=float)
    inner = np.abs(residues) <= LINEAR
    slope, intercept = np.polyfit(residues[inner], found[inner], 1)
    deviation = found - (slope * residues + intercept)
    (folder / "transfer.txt").write_text("".join(f"{r:d} {d:.4f}\n" for r, d in zip(RESIDUES, found)))
    for value, result in zip(RESIDUES, found):
        print(f"d2s_{label(value)} = {result:.4f}")
    print(f"transfer_gain = {8 * slope:.4f}")
    print(f"offset_lsb = {abs(intercept / slope):.4f}")
    print(f"compression_pct = {100 * max(abs(deviation[i] / found[i]) for i in range(len(RESIDUES)) if RESIDUES[i]):.3f}")


def main():
    corner = bench.corner_from_environment()
    folder = corner.folder
    loop = reference.settle(corner, folder)

    # every code at -16 and then +16 LSB, so an offset does not read as gain
    decks = {f"gain{run}": residue.two_sign_deck(corner, codes, loop,
                                                 f"gain: residue path at codes {codes[0]} to {codes[-1]}, both signs",
                                                 warmup=WARMUP)
             for run, codes in enumerate(RUNS)}
    logs = bench.run(decks, folder)

    found, figures = {}, []
    for run, codes in enumerate(RUNS):
        values, extra = residue.two_sign_gains(logs[f"gain{run}"], len(codes))
        found.update(zip(codes, values))
        figures.append(extra)
    code, error = residue.best_code(found)
    (folder / "gain_curve.txt").write_text("".join(f"{key} {found[key]:.5f}\n" for key in sorted(found)))
    print(f"best_code = {code}")
    print(f"best_error_pct = {error:.3f}")
    print(f"mid_code_error_pct = {abs(found[32] / 8 - 1) * 100:.3f}")
    print(f"gain_code0 = {found[0]:.4f}")
    print(f"gain_code63 = {found[63]:.4f}")
    steps = [abs(found[key + 1] / found[key] - 1) * 100 for key in range(63)]
    print(f"max_step_pct = {max(steps):.3f}")
    print(f"hold_lsb = {max(extra['hold_lsb'] for extra in figures):.6f}")
    print(f"settle_lsb = {max(extra['settle_lsb'] for extra in figures):.3f}")
    print(f"settle2_lsb = {max(extra['settle2_lsb'] for extra in figures):.3f}")
    print(f"alpha1 = {figures[0]['alpha1']:.4f}")
    transfer(corner, folder, loop, code)


if __name__ == "__main__":
    main()
