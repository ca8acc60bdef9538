"""Simulator accuracy on the residue: the benches' settings against a 20 ps step and reltol 1e-4."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402

CODES = [32, 32]


def main():
    corner = bench.corner_from_environment()
    loop = reference.settle(corner, corner.folder)
    decks = {
        "usual": residue.deck(corner, CODES, loop, title=f"residue path, step {bench.TSTEP}, default reltol"),
        "fine": residue.deck(corner, CODES, loop, title="residue path, step 20p, reltol 1e-4", timestep="20p", options="reltol=1e-4"),
    }
    logs = bench.run(decks, corner.folder)
    found = {name: residue.gains(logs[name], len(CODES)) for name in decks}
    for name, (gain, figures) in found.items():
        print(f"{name}_gain = {gain[-1]:.5f}")
        print(f"{name}_settle_lsb = {figures['settle_lsb']:.4f}")
        print(f"{name}_cpu_s = {bench.cpu_seconds(logs[name]):.1f}")
    print(f"gain_difference_pct = {abs(found['usual'][0][-1] / found['fine'][0][-1] - 1) * 100:.4f}")
    print(f"settle_difference_lsb = {abs(found['usual'][1]['settle_lsb'] - found['fine'][1]['settle_lsb']):.4f}")


if __name__ == "__main__":
    main()
