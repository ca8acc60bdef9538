"""Trimmed interstage gain on the residue path: the code nearest G = 8 and what it leaves."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402


def main():
    corner = bench.corner_from_environment()
    loop = reference.settle(corner, corner.folder)
    code, found, figures, frames = residue.trim_search(corner, corner.folder, loop)
    for key in sorted(found):
        print(f"gain_code{key} = {found[key]:.4f}")
    print(f"best_code = {code}")
    print(f"best_error_pct = {abs(found[code] / 8 - 1) * 100:.3f}")
    for name in ("settle_lsb", "settle2_lsb", "hold_lsb"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"frames = {frames}")


if __name__ == "__main__":
    main()
