"""Whole-converter runs: adc_core with its sequencer, from reset, a record of codes."""

import numpy as np

from . import bench, codes, reference
from .spectrum import RecordError

START = 1e-9
RESET = 5e-9
FILL = 2
COMMON = 0.9
# stage-2 top plates, saved by decks that read codes to a fraction of an LSB
TOP2 = ("xadc.xanalog.top2p", "xadc.xanalog.top2n")


def edge(conversion, phase):
    """Clock edge p.0 of a conversion; conversion 0 starts at the first edge after reset."""
    return START + (bench.PHASES * conversion + phase) * bench.PERIOD


def sample_time(conversion):
    return edge(conversion, 6.5)


def stop_time(conversions):
    """Long enough for the code of the last sample, out at 8.0 of the next conversion."""
    return edge(conversions, 8) + 6e-9


def sine_inputs(amplitude, cycles, points, first, phase=0.3):
    """A differential sine whose value at conversion m's sampling instant is
    sample first + m of a coherent record of the given points and cycles."""
    frequency = cycles / points / bench.CONVERSION
    degrees = np.degrees(phase + 2 * np.pi * cycles * first / points - 2 * np.pi * frequency * sample_time(0))
    return (f"vinp vinp_s 0 sin({COMMON} {amplitude / 2:.6g} {frequency:.8g} 0 0 {degrees:.6f})\nrinp vinp_s vinp 50\n"
            f"vinn vinn_s 0 sin({COMMON} {-amplitude / 2:.6g} {frequency:.8g} 0 0 {degrees:.6f})\nrinn vinn_s vinn 50\n")


def centre_level(code):
    """The differential input at the centre of a code."""
    return (code - 511.5) * bench.LSB


def level_inputs(levels):
    """Differential DC levels, one a conversion, each moved one period after the
    previous sampling instant with a 1 ns edge.

    The input must hold until the sampling segments open, 0.5 period after the
    sampling instant plus the logic delay. A step before that pushes the
    floating top plates above vdd, and the reset PFETs leak their charge.
    """
    points_p, points_n = [], []
    for conversion, level in enumerate(levels):
        when = sample_time(conversion - 1) + bench.PERIOD if conversion else 0.0
        for points, sign in ((points_p, 1), (points_n, -1)):
            value = COMMON + sign * level / 2
            if points:
                points.append((when, points[-1][1]))
            points.append((when + 1e-9 if conversion else 0.0, value))
    return bench.pwl_source("inp", "vinp", points_p) + bench.pwl_source("inn", "vinn", points_n)


def deck(corner, conversions, inputs, code, levels, name, title, supply_points=None, probes=()):
    text = [bench.deck_head(corner, title, klu=True), bench.supplies(corner, supply_points), bench.clock(corner, START), inputs]
    text.append(bench.pwl_source("rst_n", "rst_n", [(0, 0), (RESET, 0), (RESET + 100e-12, corner.vdd)]))
    text.append(bench.level_source("cal_en", "cal_en", 0))
    text.append(bench.code_sources(code, corner))
    outputs = " ".join(f"code{bit}" for bit in range(9, -1, -1))
    cal = " ".join(f"cal_code{bit}" for bit in range(5, -1, -1))
    inits = " ".join(f"cal_init{bit}" for bit in range(5, -1, -1))
    text.append(f"xadc vinp vinn vref clk rst_n cal_en {inits} {outputs} valid {cal} vdd 0 adc_core")
    text.append(reference.initial_conditions("xadc.xanalog.xdac", levels))
    text.append("* next stage on the outputs")
    text += [f"cload{name} {name} 0 5f" for name in ["valid", *outputs.split(), *cal.split()]]
    stop = stop_time(conversions)
    saved = " ".join(["v(valid)", *(f"v(code{bit})" for bit in range(10)), "i(vsupply)", "i(vreference)",
                      *(f"v({node})" for node in probes)])
    text += [f".tran {bench.TSTEP} {stop:.5e}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {name}.txt {saved}", ".endc", ".end", ""]
    return "\n".join(text)


def record_codes(folder, name, corner, conversions):
    """The codes of samples FILL .. conversions - 1, in order."""
    table = codes.read_table(folder / f"{name}.txt")
    _, found = codes.strobed_codes(table, corner.vdd, 3e-9)
    # valid number j carries the sample of conversion j - 1
    wanted = found[FILL + 1:conversions + 1]
    if len(wanted) != conversions - FILL:
        raise RecordError(f"{name}: {len(found)} codes strobed, {conversions + 1} expected")
    return table, wanted


def record_fractions(folder, name, corner, conversions):
    """Codes and fractional codes of samples FILL .. conversions - 1, from a run
    whose deck saved TOP2.

    Stage 2 resolves conversion m's sample during conversion m + 1. Its
    differential is read 50 ps before the comparisons at 0.5 and 1.5, which
    bracket the 32-unit capacitor's move, and before the last one at 6.5, where
    only the residue of the last move is left.
    """
    table, found = record_codes(folder, name, corner, conversions)
    time = codes._column(table, "time")
    top_p, top_n = (codes._column(table, node) for node in TOP2)
    following = np.arange(FILL, conversions) + 1

    def differential(phase):
        moment = edge(following, phase) - 50e-12
        return np.interp(moment, time, top_p) - np.interp(moment, time, top_n)

    moved = np.abs(differential(1.5) - differential(0.5))
    return found, codes.fractional_codes(found, differential(6.5), moved)


def analog_power(table, corner, first, last):
    """Mean power from vdd and vref over whole conversions first .. last - 1."""
    start, stop = edge(first, 0), edge(last, 0)
    return (bench.average_power(table, "vsupply", corner.vdd, start, stop)
            + bench.average_power(table, "vreference", corner.vref, start, stop))
