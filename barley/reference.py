"""Starting levels of the current DAC's constant-gm loop for the converter benches.

The loop's resistor is a switched capacitor, which is open at DC, so an
operating point cannot find the loop's bias. The converter benches start the
loop at its settled levels with .ic, taken for each corner from a 3 us run of
the block at the sequencer's timing (benches/reference_levels.py), so it
needs no settling time of its own. The start-up from a supply ramp is the
startup bench's job.
"""

NODES = ("loop_n", "loop_p", "sc_node", "bias")

# Copied from the output of `make levels` (benches/reference_levels.py); volts,
# loop_p below vdd. benches/startup.sp starts its held copy at the tt levels.
LEVELS = {
    "tt": {"loop_n": 0.6762, "loop_p": -1.0798, "sc_node": 0.0944, "bias": 0.6504},
    "ss_cold": {"loop_n": 0.7537, "loop_p": -1.2067, "sc_node": 0.0851, "bias": 0.7252},
    "ff_hot": {"loop_n": 0.5790, "loop_p": -0.8944, "sc_node": 0.1030, "bias": 0.5575},
}


def initial_conditions(instance, corner):
    """An .ic line for the loop of the current DAC at this instance path."""
    if corner not in LEVELS:
        raise KeyError(f"no reference levels for corner {corner}; run benches/reference_levels.py there")
    levels = LEVELS[corner]
    values = {node: f"{{vdd{levels[node]:+.4f}}}" if node == "loop_p" else f"{levels[node]:.4f}" for node in NODES}
    return ".ic " + " ".join(f"v({instance}.{node})={value}" for node, value in values.items())
