"""Starting levels of the current DAC's constant-gm loop for the converter benches.

The loop's resistor is a switched capacitor, which is open at DC, so an
operating point cannot find the loop's bias. The converter benches start the
loop near its bias with .ic and let it settle before the first integration
they use. The start-up from a supply ramp is the startup bench's job.
"""

START = {"loop_n": "0.7", "loop_p": "{vdd-1}", "sc_node": "0.07", "bias": "0.63"}


def initial_conditions(instance):
    """An .ic line for the loop of the current DAC at this instance path."""
    return ".ic " + " ".join(f"v({instance}.{node})={value}" for node, value in START.items())
