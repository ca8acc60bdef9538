"""Settled levels of the current DAC's constant-gm loop, found in each bench's own run.

The loop's resistor is a switched capacitor, which is open at DC, so an
operating point cannot find the loop's bias. Each bench that needs the loop
first runs the DAC alone from a supply ramp at the sequencer's enable timing,
and starts its own runs from the levels that run settles to.
"""

from . import bench

NODES = ("loop_n", "loop_p", "sc_node", "bias")
RAMP = 1e-6
SETTLE = 3e-6
AVERAGE = 200e-9


def deck(corner, code=32):
    windows = []
    conversion = 0
    while bench.edge(bench.PHASES * conversion + 16, corner) < SETTLE:
        windows.append((bench.edge(bench.PHASES * conversion + 13, corner), bench.edge(bench.PHASES * conversion + 16, corner)))
        conversion += 1
    return "\n".join([
        "current DAC reference levels from a supply ramp",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        bench.supplies(corner, [(0.0, 0.0), (RAMP, corner.vdd)]),
        bench.clock(corner, bench.START),
        bench.pulse_source("en", "en", windows, corner),
        bench.code_sources(code, corner, "code"),
        "xdac clk code5 code4 code3 code2 code1 code0 en tail vdd 0 current_dac",
        "* amplifier's common source, estimated",
        "vtail tail_s 0 0.6",
        "rtail tail_s tail 2k",
        f".tran {bench.TSTEP} {SETTLE:.3e}",
        *(f".meas tran {node} avg v(xdac.{node}) from={SETTLE - AVERAGE:.3e} to={SETTLE:.3e}" for node in NODES),
        ".end", ""])


def settle(corner, folder):
    """Run the DAC alone at this corner and return its loop's settled levels."""
    log = bench.run({"reference": deck(corner)}, folder)["reference"]
    return bench.measures(log, list(NODES))


def initial_conditions(instance, levels):
    """An .ic line that starts the loop of the current DAC at this instance path at its levels."""
    return ".ic " + " ".join(f"v({instance}.{node})={levels[node]:.4f}" for node in NODES)
