"""Whole converter at this corner: a 32-point coherent sine at 15/32 fs, -0.5 dBFS."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, converter, residue, spectrum  # noqa: E402

POINTS, CYCLES, RUNS = 32, 15, 4
AMPLITUDE = 0.8 * 10 ** (-0.5 / 20)


def main():
    corner = bench.corner_from_environment()
    folder = corner.folder
    loop = reference.settle(corner, folder)
    code, _, _, probe = residue.probe_run(corner, folder, loop, "trim")

    # four runs of 8 samples, each with its own fill
    per_run = POINTS // RUNS
    conversions = converter.FILL + per_run
    decks = {}
    for run in range(RUNS):
        inputs = converter.sine_inputs(AMPLITUDE, CYCLES, POINTS, run * per_run - converter.FILL)
        decks[f"sine{run}"] = converter.deck(corner, conversions, inputs, code, loop, f"sine{run}",
                                             f"sine run {run}: samples {run * per_run} to {run * per_run + per_run - 1}")
    logs = bench.run(decks, folder)

    record, power = [], []
    for run in range(RUNS):
        table, found = converter.record_codes(folder, f"sine{run}", corner, conversions)
        record += list(found)
        power.append(converter.analog_power(table, corner, converter.FILL, conversions))
    seconds = max(bench.cpu_seconds(log) for log in logs.values())

    print(f"trim_code = {code}")
    print(f"sndr_db = {spectrum.sndr_db(record, CYCLES):.3f}")
    print(f"sfdr_db = {spectrum.sfdr_db(record, CYCLES):.3f}")
    print(f"analog_power_uw = {sum(power) / len(power) * 1e6:.2f}")
    print(f"conversion_s = {seconds / conversions:.1f}")
    print(f"conversions = {RUNS * conversions}")
    print(f"frames = {residue.frame_count([probe])}")
    (folder / "codes.txt").write_text("\n".join(str(value) for value in record) + "\n")


if __name__ == "__main__":
    main()
