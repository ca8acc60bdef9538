"""Residue amplifier transfer at the trimmed code: D2s against the residue, both signs, out to 48 LSB."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402

RESIDUES = [-48, -32, -16, -4, 0, 4, 16, 32, 48]
# the stage-1 residue's normal range, where the straight line is fitted
LINEAR = 16


def label(value):
    return f"{'m' if value < 0 else 'p'}{abs(value)}"


def main():
    corner = bench.corner_from_environment()
    folder = corner.folder
    loop = reference.settle(corner, folder)
    code, _ = residue.predicted_code(corner, folder, loop, both_signs=True)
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
    print(f"trim_code = {code}")
    print(f"gain = {8 * slope:.4f}")
    print(f"offset_lsb = {abs(intercept / slope):.4f}")
    print(f"compression_pct = {100 * max(abs(deviation[i] / found[i]) for i in range(len(RESIDUES)) if RESIDUES[i]):.3f}")


if __name__ == "__main__":
    main()
