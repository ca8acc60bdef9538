"""Interstage gain seen by the codes at all 64 current-DAC codes, on the residue path."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402

RUNS = 4


def main():
    corner = bench.corner_from_environment()
    folder = corner.folder
    loop = reference.settle(corner, folder)

    # every code at -16 and then +16 LSB, so an offset does not read as gain
    per_run = 64 // RUNS
    decks = {f"gain{run}": residue.two_sign_deck(corner, list(range(run * per_run, (run + 1) * per_run)), loop,
                                                 f"gain: residue path at codes {run * per_run} to {(run + 1) * per_run - 1}, both signs")
             for run in range(RUNS)}
    logs = bench.run(decks, folder)

    found, figures = {}, []
    for run in range(RUNS):
        values, extra = residue.two_sign_gains(logs[f"gain{run}"], per_run)
        found.update(zip(range(run * per_run, (run + 1) * per_run), values))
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


if __name__ == "__main__":
    main()
