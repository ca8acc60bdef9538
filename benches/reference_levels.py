"""Settled levels of the current DAC's reference loop at this corner, for barley/reference.py."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402

SETTLE = 3e-6


def deck(corner):
    at = lambda phase: residue.edge(phase, corner)
    windows = []
    conversion = 0
    while at(bench.PHASES * conversion + 16) < SETTLE:
        windows.append((at(bench.PHASES * conversion + 13), at(bench.PHASES * conversion + 16)))
        conversion += 1
    return "\n".join([
        "current DAC reference levels",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        bench.supplies(corner),
        bench.clock(corner),
        bench.pulse_source("en", "en", windows, corner),
        bench.code_sources(32, corner, "code"),
        "xdac clk code5 code4 code3 code2 code1 code0 en tail vdd 0 current_dac",
        "* residue amplifier's common source, estimated",
        "vtail tail_s 0 0.6",
        "rtail tail_s tail 2k",
        reference.initial_conditions("xdac", "tt"),
        f".tran {bench.TSTEP} {SETTLE:.3e}",
        *(f".meas tran {node} avg v(xdac.{node}) from={SETTLE - 200e-9:.3e} to={SETTLE:.3e}" for node in reference.NODES),
        ".end", ""])


def main():
    corner = bench.corner_from_environment()
    log = bench.run({"levels": deck(corner)}, corner.folder)["levels"]
    values = bench.measures(log, list(reference.NODES))
    values["loop_p"] -= corner.vdd
    for node in reference.NODES:
        print(f"{node} = {values[node]:.4f}")


if __name__ == "__main__":
    main()
