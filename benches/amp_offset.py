"""Residue amplifier input offset, with the current DAC at code 32 and the stage-2 array as its load."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402
from barley.spectrum import RecordError  # noqa: E402

CODE = 32
STEP = 8 * bench.LSB
# Input differential of each frame: a warm-up, zero, +8 and -8 LSB for the gain, and zero
# again. The two zero frames must agree, or the current DAC's loop had not settled.
FRAMES = [0.0, 0.0, STEP, -STEP, 0.0]


def deck(corner, levels):
    at = lambda number: residue.edge(number, corner)
    common = corner.vdd - 0.43
    text = [
        "residue amplifier offset at code 32",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        bench.supplies(corner),
        bench.clock(corner, residue.START),
    ]

    # inputs change at 1.0 of each frame, while the amplifier holds
    for name, sign in (("inp", 1), ("inn", -1)):
        points = [(0.0, common)]
        for frame, differential in enumerate(FRAMES):
            when = at(bench.PHASES * frame + 1)
            points += [(when, points[-1][1]), (when + 100e-12, common + sign * differential / 2)]
        text.append(bench.pwl_source(name, name, points))

    # precharge, tail on, integration, stage-2 reset, as the sequencer drives them
    origins = [bench.PHASES * frame for frame in range(len(FRAMES))]
    text.append(residue.amplifier_controls(origins, corner))
    for flip in bench.BUS_FLIPS2:
        text.append(bench.level_source(flip, flip, 0))
    text.append(bench.code_sources(CODE, corner, "code"))

    flips = " ".join(bench.BUS_FLIPS2)
    text += [
        "xamp inp inn top2p top2n tail pre_b steer vdd 0 residue_amp",
        "xdac clk code5 code4 code3 code2 code1 code0 dac_en tail vdd 0 current_dac",
        f"xcdac2 top2p top2n vref rst2 {flips} vdd 0 cdac2",
        reference.initial_conditions("xdac", levels),
        f".tran {bench.TSTEP} {at(bench.PHASES * len(FRAMES) + 1):.4e}",
    ]
    for frame in range(1, len(FRAMES)):
        text.append(f".meas tran out{frame} find par('v(top2p)-v(top2n)') at={at(bench.PHASES * (frame + 1) + 0.5):.4e}")
    text.append(f".meas tran common find par('v(top2p)+v(top2n)') at={at(bench.PHASES * 2 + 0.5):.4e}")
    return "\n".join(text + [".end", ""])


def gain_offset(values):
    """Voltage gain from the +8 and -8 LSB frames, and the input offset (signed)
    and drift (V) from the two zero frames."""
    gain = (values["out2"] - values["out3"]) / (2 * STEP)
    if not gain > 0:
        raise RecordError(f"the amplifier's gain reads {gain:.4g}")
    offset = (values["out1"] + values["out4"]) / 2 / gain
    drift = abs(values["out4"] - values["out1"]) / gain
    return gain, offset, drift


def main():
    corner = bench.corner_from_environment()
    levels = reference.settle(corner, corner.folder)
    log = bench.run({"offset": deck(corner, levels)}, corner.folder)["offset"]
    values = bench.measures(log, [f"out{frame}" for frame in range(1, len(FRAMES))] + ["common"])
    gain, offset, drift = gain_offset(values)
    print(f"voltage_gain = {gain:.4f}")
    print(f"output_drop_mv = {(corner.vdd - values['common'] / 2) * 1e3:.2f}")
    print(f"drift_lsb = {drift / bench.LSB:.4f}")
    print(f"offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"offset_lsb = {abs(offset) / bench.LSB:.4f}")
    # amplifier, DAC and stage-2 array only, counted as residue-path frames all the same
    print(f"frames = {len(FRAMES) + 1}")


if __name__ == "__main__":
    main()
