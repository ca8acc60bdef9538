"""Largest stage-1 top-plate voltage over conversions at the overrange level
(0.5 V a side) of alternating sign, and the tracking error after each step."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, reference, residue  # noqa: E402

# Overrange of alternating sign (0.5 V a side, 1.0 V differential), the largest
# input the overrange rows drive. The low side's top plate then settles at vdd
# itself after the initial state. Every sample starts from a conversion that
# left the bottom plates of its high side at ground. The first frame starts
# from the array's initial state and is not judged.
SIGNS = [1, -1, 1]
LEVEL = 0.5
CODE = 32
HALVES = ["xb5.xpa", "xb5.xpb", "xb4.xpa", "xb0.xpb"]


def inputs(corner):
    """Each frame's level, moved at 7.5 of the frame before with a 1 ns edge."""
    points = {1: [(0.0, 0.9 + LEVEL * SIGNS[0])], -1: [(0.0, 0.9 - LEVEL * SIGNS[0])]}
    for frame, sign in enumerate(SIGNS[1:], start=1):
        when = bench.edge(bench.PHASES * (frame - 1) + 7.5, corner)
        for side in (1, -1):
            points[side] += [(when, points[side][-1][1]), (when + 1e-9, 0.9 + LEVEL * side * sign)]
    return bench.pwl_source("inp", "vinp", points[1]) + bench.pwl_source("inn", "vinn", points[-1])


def deck(corner, loop):
    at = lambda number: bench.edge(number, corner)
    origins = [bench.PHASES * frame for frame in range(len(SIGNS) + 1)]
    busy = origins[:-1]
    text = [bench.deck_head(corner, "topplate: stage-1 top plates at overrange of alternating sign", klu=True),
            bench.supplies(corner), bench.clock(corner, bench.START), inputs(corner)]

    # stage 1: sample, then every decision the way the clipped input takes it
    text.append(bench.pulse_source("rst_top", "rst_top", [(at(o + 0.5), at(o + 6.5)) for o in origins], corner))
    text.append(bench.pulse_source("track", "track", [(at(o + 1), at(o + 7)) for o in origins], corner))
    for flip in bench.BUS_FLIPS1:
        side = 1 if flip.startswith("up") else -1
        phase = 8 + 5 - int(flip[-1])
        windows = [(at(o + phase), at(o + 17)) for o, sign in zip(busy, SIGNS) if sign == side]
        text.append(bench.pulse_source(flip, flip, windows, corner))
    text.append(bench.level_source("en1", "en1", 0))
    text.append(bench.level_source("en2", "en2", 0))

    # amplifier and stage 2 as in the converter, the stage-2 array held at its initial state
    text.append(residue.amplifier_controls(busy, corner))
    for flip in bench.BUS_FLIPS2:
        text.append(bench.level_source(flip, flip, 0))
    text.append(bench.code_sources(CODE, corner, prefix="cal_code"))

    text.append(residue.core())
    text.append(reference.initial_conditions("xcore.xdac", loop))

    judged = at(origins[1])
    stop = at(origins[-1] + 1)
    # The peaks last about 100 ps, so the step is finer than the other benches' 100 ps.
    lines = [f".tran 20p {stop:.4e}"]
    for side in "pn":
        lines.append(f".meas tran top_{side} max v(xcore.top1{side}) from={judged:.4e} to={stop:.4e}")

    # Sampled value: each half's bottom plate against its source at the sampling
    # instant. The step before it is 2.0 V differential, larger than full scale.
    for frame in range(1, len(SIGNS)):
        when = at(origins[frame] + 6.5) - 50e-12
        for index, half in enumerate(HALVES):
            pair = half.replace(".xp", ".xn")
            error = (f"par('(v(xcore.xcdac1.{half}.bottom)-v(vinp_s))"
                     f"-(v(xcore.xcdac1.{pair}.bottom)-v(vinn_s))')")
            lines.append(f".meas tran track_{frame}_{index} find {error} at={when:.4e}")
    return "\n".join(text + lines + [".end", ""])


def main():
    corner = bench.corner_from_environment()
    loop = reference.settle(corner, corner.folder)
    logs = bench.run({"topplate": deck(corner, loop)}, corner.folder, workers=1)
    names = ["top_p", "top_n"] + [f"track_{frame}_{index}" for frame in range(1, len(SIGNS)) for index in range(len(HALVES))]
    values = bench.measures(logs["topplate"], names)
    print(f"top_p_max_v = {values['top_p']:.4f}")
    print(f"top_n_max_v = {values['top_n']:.4f}")
    print(f"topplate_max_v = {max(values['top_p'], values['top_n']):.4f}")
    print(f"track_error_lsb = {max(abs(value) for name, value in values.items() if name.startswith('track')) / bench.LSB:.4f}")
    print(f"cpu_s = {bench.cpu_seconds(logs['topplate']):.1f}")
    # the frames and the period after them, a part frame counting whole
    print(f"frames = {len(SIGNS) + 1}")


if __name__ == "__main__":
    main()
