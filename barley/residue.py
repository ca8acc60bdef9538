"""The residue path alone: stage-1 array, residue amplifier, current DAC and
stage-2 array, driven by the bench in place of the sequencer, with the
sequencer's own timing.

Each conversion frame samples an input and makes six stage-1 moves that add
up to zero, so the integration sees the input itself as its residue: -16 LSB
unless a bench asks for others. The interstage gain seen by the codes is then
G = 16 * V2 / dV32, where V2 is the stage-2 top-plate differential after an
integration and dV32 the step of the stage-2 32-unit capacitor, and the
stage-2 result is D2s = 32 * V2 / dV32 LSB. The drawn amplifier and mismatch
add an offset, so benches that judge the gain integrate each code at -16 and
+16 LSB and take the slope. The first WARMUP frames warm the current DAC up to
its periodic state and are not used.
"""

import numpy as np

from . import bench, reference
from .spectrum import RecordError

START = bench.START
GAIN_RESIDUE = -16
# The DAC's bias line and loop settle over several frames from the reference
# run's levels, so the first frames of a run only warm them up. With four, the
# codes of the trim search drifted by up to 0.8 % over a run under mismatch (one
# seed trimmed 0.87 % off against 0.40 % with eight; trim bench, tt, extracted).
WARMUP = 8
# stage-1 moves: (phase, flip); up5 then dn4 .. dn0 sum to zero
MOVES = [(8, "up1_5"), (9, "dn1_4"), (10, "dn1_3"), (11, "dn1_2"), (12, "dn1_1"), (13, "dn1_0")]


# Each deck states its frames, warm-up and last frame included, so that a bench
# can report the residue-path frames it simulated.
FRAMES_MARK = "* residue-path frames:"

edge = bench.edge


def frame_count(decks):
    """Residue-path frames in these deck texts, from the line that each states them on."""
    total = 0
    for text in decks:
        lines = [line for line in text.splitlines() if line.startswith(FRAMES_MARK)]
        if len(lines) != 1:
            raise RecordError("a residue-path deck does not state its frames once")
        total += int(lines[0][len(FRAMES_MARK):])
    return total


def deck(corner, codes, levels, title="residue path", timestep=bench.TSTEP, options="", residues=None,
         warmup=WARMUP):
    """One run: the warm-up frames, one frame per current-DAC code, and a last
    frame for the hold figure and the stage-2 step. residues gives each code
    frame's residue in LSB; the warm-up and last frames repeat its ends."""
    frames = len(codes) + warmup
    last = bench.PHASES * frames
    at = lambda number: edge(number, corner)
    text = [bench.deck_head(corner, title, klu=True), f"{FRAMES_MARK} {frames + 1}",
            bench.supplies(corner), bench.clock(corner, START)]

    # input of each frame, changed at its phase 0 while the segments are open
    residues = list(residues) if residues is not None else [GAIN_RESIDUE] * len(codes)
    if len(residues) != len(codes):
        raise ValueError(f"{len(residues)} residues for {len(codes)} codes")
    plan = [residues[0]] * warmup + residues + [residues[-1]]
    for name, node, sign in (("inp", "vinp", 1), ("inn", "vinn", -1)):
        points = [(0.0, 0.9 + sign * plan[0] * bench.LSB / 2)]
        for frame, residue in enumerate(plan[1:], start=1):
            when = START + bench.PHASES * frame * bench.PERIOD
            points += [(when, points[-1][1]), (when + 1e-9, 0.9 + sign * residue * bench.LSB / 2)]
        text.append(bench.pwl_source(name, node, points))

    # stage 1: sample, then the six moves, in every frame
    origins = [bench.PHASES * frame for frame in range(frames + 1)]
    text.append(bench.pulse_source("rst_top", "rst_top", [(at(o + 0.5), at(o + 6.5)) for o in origins], corner))
    text.append(bench.pulse_source("track", "track", [(at(o + 1), at(o + 7)) for o in origins], corner))
    moved = {flip: phase for phase, flip in MOVES}
    for flip in bench.BUS_FLIPS1:
        windows = [(at(o + moved[flip]), at(o + 17)) for o in origins[:-1]] if flip in moved else []
        text.append(bench.pulse_source(flip, flip, windows, corner))
    text.append(bench.level_source("en1", "en1", 0))
    text.append(bench.level_source("en2", "en2", 0))

    # amplifier: precharge, tail on, integration
    busy = origins[:-1]
    text.append(amplifier_controls(busy, corner))

    # stage-2 step: the 32-unit capacitor in the last frame
    for flip in bench.BUS_FLIPS2:
        windows = [(at(last + 7), at(last + 9))] if flip == "up2_5" else []
        text.append(bench.pulse_source(flip, flip, windows, corner))

    # current-DAC code of each frame, changed at 1.0 while the DAC is off
    plan = [codes[0]] * warmup + list(codes)
    for bit in range(6):
        points = [(0.0, corner.vdd * ((plan[0] >> bit) & 1))]
        for frame, code in enumerate(plan[1:], start=1):
            when = at(bench.PHASES * frame + 1)
            points += [(when, points[-1][1]), (when + 100e-12, corner.vdd * ((code >> bit) & 1))]
        text.append(bench.pwl_source(f"code{bit}", f"cal_code{bit}", points))

    text.append(core())
    text.append(reference.initial_conditions("xcore.xdac", levels))
    stop = at(last + 8.8)
    lines = [f".options {options}"] * bool(options) + [f".tran {timestep} {stop:.4e}"]
    diff = "par('v(xcore.top2p)-v(xcore.top2n)')"
    for index in range(len(codes)):
        lines.append(f".meas tran v2_{index} find {diff} at={at(bench.PHASES * (index + warmup + 1) + 0.5):.4e}")
    lines.append(f".meas tran hold_start find {diff} at={at(last + 1):.4e}")
    lines.append(f".meas tran hold_end find {diff} at={at(last + 6.5):.4e}")
    lines.append(f".meas tran step_before find {diff} at={at(last + 6.9):.4e}")
    lines.append(f".meas tran step_decide find {diff} at={START + (last + 7.5) * bench.PERIOD:.4e}")
    lines.append(f".meas tran step_after find {diff} at={at(last + 8.6):.4e}")
    stage1 = "par('v(xcore.top1p)-v(xcore.top1n)')"
    first = bench.PHASES * warmup
    lines.append(f".meas tran s1_before find {stage1} at={at(first + 8) - 50e-12:.4e}")
    lines.append(f".meas tran s1_decide find {stage1} at={START + (first + 8.5) * bench.PERIOD:.4e}")
    lines.append(f".meas tran s1_settled find {stage1} at={at(first + 9) - 50e-12:.4e}")
    return "\n".join(text + lines + [".end", ""])


def amplifier_controls(origins, corner):
    """Precharge, tail on, integration and stage-2 reset in each frame that starts at these edges."""
    at = lambda number: edge(number, corner)
    return "".join([
        bench.pwl_source("pre_b", "pre_b", bench.inverted_points([(at(o + 7.5), at(o + 13.5)) for o in origins], corner)),
        bench.pulse_source("dac_en", "dac_en", [(at(o + 13), at(o + 16)) for o in origins], corner),
        bench.pulse_source("steer", "steer", [(at(o + 14), at(o + 16)) for o in origins], corner),
        bench.pulse_source("rst2", "rst2", [(at(o + 7), at(o + 14)) for o in origins], corner)])


def core():
    """The analog core with the bench's controls in place of the sequencer."""
    flips1 = " ".join(bench.BUS_FLIPS1)
    flips2 = " ".join(bench.BUS_FLIPS2)
    codes = " ".join(f"cal_code{bit}" for bit in range(5, -1, -1))
    return (f"xcore vinp vinn vref clk clk_int track rst_top en1 {flips1} pre_b dac_en steer en2 rst2 {flips2} "
            f"{codes} cmp1 cmp2 vdd 0 adc_analog\n"
            "* sequencer inputs, as loads\ncclk_load clk_int 0 2f\ncmp1_load cmp1 0 2f\ncmp2_load cmp2 0 2f\n")


def gains(log, count):
    """G for each integration of a run, and the run's other figures."""
    names = [f"v2_{index}" for index in range(count)] + ["step_before", "step_decide", "step_after", "s1_before", "s1_decide", "s1_settled"]
    names += ["hold_start", "hold_end"]
    values = bench.measures(log, names)
    step = values["step_after"] - values["step_before"]
    if step <= 0:
        raise RecordError(f"the stage-2 step reads {step:.4g} V, so the array did not move")
    gain = np.array([16 * values[f"v2_{index}"] / step for index in range(count)])
    moved = values["s1_settled"] - values["s1_before"]
    if moved <= 0:
        raise RecordError("the stage-1 MSB move did not raise the top-plate differential")
    figures = {
        "settle_lsb": abs(256 * (values["s1_settled"] - values["s1_decide"]) / moved),
        "alpha1": moved / (256 * bench.LSB),
        "settle2_lsb": abs(32 * (values["step_after"] - values["step_decide"]) / step),
    }
    # in stage-2 LSB, the step being 32 of them
    figures["hold_lsb"] = abs(values["hold_end"] - values["hold_start"]) / step * 32
    return gain, figures


def best_code(gain_by_code):
    """The code whose gain is nearest 8, with its error in %."""
    codes = sorted(gain_by_code)
    errors = [abs(gain_by_code[code] / 8 - 1) for code in codes]
    index = int(np.argmin(errors))
    return codes[index], 100 * errors[index]


def two_sign_deck(corner, codes, levels, title, warmup=WARMUP):
    """A residue-path run that integrates every code at -16 and then +16 LSB."""
    doubled = [code for code in codes for _ in (0, 1)]
    return deck(corner, doubled, levels, title=title, residues=[GAIN_RESIDUE, -GAIN_RESIDUE] * len(codes),
                warmup=warmup)


def two_sign_gains(log, count):
    """G at each of count codes of a two_sign_deck run as the slope between its
    residues, so an offset does not read as gain, with the run's other figures."""
    _, figures = gains(log, 2 * count)
    return slope_gains(stage2_results(log, 2 * count)), figures


def probe_run(corner, folder, levels, label):
    """The probe codes at both residue signs. Returns the predicted code, the
    gains by code, the run's figures and its deck."""
    text = two_sign_deck(corner, PROBE, levels, f"{label}: residue path at codes 8, 32, 56, both signs")
    log = bench.run({f"{label}_probe": text}, folder)[f"{label}_probe"]
    measured, figures = two_sign_gains(log, len(PROBE))
    return code_from_probe(PROBE, measured), dict(zip(PROBE, measured)), figures, text


def slope_gains(results):
    """G from D2s at -16 and then +16 LSB for each code, in turn."""
    results = np.asarray(results, dtype=float)
    if results.size % 2:
        raise RecordError(f"{results.size} integrations do not pair into -16 and +16 LSB")
    return (results[1::2] - results[0::2]) * 8 / (-2 * GAIN_RESIDUE)


PROBE = [8, 32, 56]


def code_from_probe(probe, measured):
    """The code whose gain on a parabola through the probe codes' gains is nearest 8."""
    measured = np.asarray(measured, dtype=float)
    if len(probe) != 3 or measured.shape != (3,) or not np.all(np.isfinite(measured)):
        raise RecordError(f"a prediction needs three gains, not {measured}")
    if not measured[0] < measured[1] < measured[2]:
        raise RecordError("the gain does not rise with the code: " + ", ".join(f"{g:.3f} at {c}" for c, g in zip(probe, measured)))
    curve = np.polyval(np.polyfit(probe, measured, 2), np.arange(64))
    return int(np.argmin(np.abs(curve - 8)))


def transfer_figures(residues, found, linear=16):
    """The straight line of D2s against the residue through the residues within
    +-linear LSB: the gain it gives, its offset referred to the residue in LSB,
    and the largest departure from it in % of D2s over the nonzero residues."""
    residues = np.asarray(residues, dtype=float)
    found = np.asarray(found, dtype=float)
    inner = np.abs(residues) <= linear
    if residues.shape != found.shape or inner.sum() < 2 or not np.all(np.isfinite(found)):
        raise RecordError(f"{found.size} results against {residues.size} residues, {inner.sum()} of them inside +-{linear}")
    slope, intercept = np.polyfit(residues[inner], found[inner], 1)
    if slope <= 0:
        raise RecordError(f"D2s falls with the residue (slope {slope:.4g})")
    deviation = found - (slope * residues + intercept)
    outer = residues != 0
    return {"transfer_gain": 8 * slope, "offset_lsb": abs(intercept / slope),
            "compression_pct": 100 * float(np.max(np.abs(deviation[outer] / found[outer])))}


def trim_search(corner, folder, levels, label="trim"):
    """The code nearest G = 8: the predicted code and its neighbours, measured
    at both residue signs. Returns (code, gains by code, the second run's
    settling and hold figures, the frames run)."""
    guess, found, _, probe = probe_run(corner, folder, levels, label)
    near = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 63]
    text = two_sign_deck(corner, near, levels, f"{label}: residue path near code {guess}, both signs")
    log = bench.run({f"{label}_near": text}, folder)[f"{label}_near"]
    measured, figures = two_sign_gains(log, len(near))
    found.update(zip(near, measured))
    return best_code(found)[0], found, figures, frame_count([probe, text])


def stage2_results(log, count):
    """D2s in LSB for each integration of a run, with the sign of its residue.

    gains() reads G = 16 V2 / dV32 for the -16 LSB residue, and D2s is
    32 V2 / dV32 with the opposite sign, so D2s = -2 G.
    """
    gain, _ = gains(log, count)
    return -2 * gain
