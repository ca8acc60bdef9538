"""Settled levels of the current DAC's constant-gm loop, found in each bench's own run.

The loop's resistor is a switched capacitor, which is open at DC, so an
operating point cannot find the loop's bias. Each bench that needs the loop
first runs the DAC from a supply ramp at the sequencer's enable timing, clocked
through the core's clock buffer, into the residue amplifier with its precharge
and steering and the stage-2 arrays' capacitance on its outputs, and starts its
own runs from the levels that run settles to. The loop's nodes are averaged
over the last 200 ns. The bias line is read one period after the enable falls,
because a run starts with the DAC off and the line relaxes from there as it
does after each window.
"""

from . import bench

NODES = ("loop_n", "loop_p", "sc_node", "bias")
RAMP = 1e-6
SETTLE = 3e-6
AVERAGE = 200e-9


def deck(corner, code=32):
    windows, precharge, steer = [], [], []
    conversion = 0
    at = lambda phase: bench.edge(bench.PHASES * conversion + phase, corner)
    while at(16) < SETTLE:
        windows.append((at(13), at(16)))
        precharge.append((at(7.5), at(13.5)))
        steer.append((at(14), at(16)))
        conversion += 1
    # the last whole conversion: its enable falls at phase 16, the bias is read at phase 17
    conversion -= 1
    bias_at = at(17)
    # the stage-1 top plates after the array's initial state, 0.5 alpha1 below vdd
    top = corner.vdd - 0.47
    return "\n".join([
        "current DAC reference levels from a supply ramp",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        ".include adc_core.sp",
        bench.supplies(corner, [(0.0, 0.0), (RAMP, corner.vdd)]),
        bench.clock(corner, bench.START),
        "* the core's clock buffer and its line's estimated wiring: without them the loop",
        "* settled 0.5 % higher in current than inside the core (tt, extracted, design run)",
        "xclock clk clk_int vdd 0 clock_buffer",
        "cwclk clk_int 0 40f",
        bench.pulse_source("en", "en", windows, corner),
        bench.pwl_source("pre_b", "pre_b", bench.inverted_points(precharge, corner)),
        bench.pulse_source("steer", "steer", steer, corner),
        bench.code_sources(code, corner, "code"),
        "xdac clk_int code5 code4 code3 code2 code1 code0 en tail vdd 0 current_dac",
        "* the amplifier on the stage-1 top plates' level after the moves, its outputs on the",
        "* stage-2 arrays' capacitance",
        bench.pwl_source("top", "top", [(0.0, 0.0), (RAMP, top)], impedance=100),
        "xamp top top outp outn tail pre_b steer vdd 0 residue_amp",
        "xstage2_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13",
        "xstage2_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=13 l=13",
        f".tran {bench.TSTEP} {SETTLE:.3e}",
        *(f".meas tran {node} avg v(xdac.{node}) from={SETTLE - AVERAGE:.3e} to={SETTLE:.3e}" for node in NODES
          if node != "bias"),
        f".meas tran bias find v(xdac.bias) at={bias_at:.4e}",
        ".end", ""])


def settle(corner, folder):
    """Run the DAC into the amplifier at this corner and return its loop's settled levels."""
    log = bench.run({"reference": deck(corner)}, folder)["reference"]
    return bench.measures(log, list(NODES))


def initial_conditions(instance, levels):
    """An .ic line that starts the loop of the current DAC at this instance path at its levels."""
    return ".ic " + " ".join(f"v({instance}.{node})={levels[node]:.4f}" for node in NODES)
