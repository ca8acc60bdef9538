"""Input offset of one comparator, and its decision time and energy for 1 mV beyond the offset."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from barley import bench, codes  # noqa: E402
from barley.spectrum import RecordError  # noqa: E402

START = 2e-9
# coarse ramp: -64 to +64 mV at 2 mV a decision; fine: 4 mV at 0.1 mV, up and down
COARSE = (64e-3, 65)
FINE = (2e-3, 41)
DECISIONS = 8


def common_mode(corner):
    """The stage-1 top plates after the array's initial state: vdd less about 0.43 V."""
    return corner.vdd - 0.43


def decision_time(number):
    """Falling clock edge that starts decision number (evaluate while the clock is low)."""
    return START + (number + 0.5) * bench.PERIOD


def deck(corner, name, levels):
    """The comparator deciding once a period on a list of differential levels,
    each applied a quarter period before its decision."""
    cm = common_mode(corner)
    points = {"p": [(0.0, cm + levels[0] / 2)], "n": [(0.0, cm - levels[0] / 2)]}
    for number, level in enumerate(levels[1:], start=1):
        when = decision_time(number) - bench.PERIOD / 4
        for side, sign in (("p", 1), ("n", -1)):
            points[side] += [(when, points[side][-1][1]), (when + 100e-12, cm + sign * level / 2)]
    stop = decision_time(len(levels)) + bench.PERIOD / 4
    # supply charge over whole periods, from decision 1 to the last
    first, last = decision_time(1) - bench.PERIOD / 2, decision_time(len(levels) - 1) + bench.PERIOD / 2
    return "\n".join([
        f"{name}: comparator at {cm:.3f} V common mode",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        bench.supplies(corner),
        bench.clock(corner, START),
        bench.pwl_source("en", "en", [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, corner.vdd)]),
        "* inputs through 100 ohm onto the stage-1 top plates' capacitance",
        bench.pwl_source("inp", "inp", points["p"], impedance=100),
        bench.pwl_source("inn", "inn", points["n"], impedance=100),
        "xtop_p inp 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=26",
        "xtop_n inn 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=26",
        "xcmp inp inn clk en outp outn vdd 0 comparator",
        "* sequencer input and wiring",
        "cload_p outp 0 7f",
        "cload_n outn 0 5f",
        "* The largest step does not divide the clock period. At 10 ps the time step",
        "* collapsed at clock edges at ss_cold.",
        f".tran 9p {stop:.4e}",
        f".meas tran supply_charge integ i(vsupply) from={first:.4e} to={last:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt v(clk) v(outp) v(outn) v(inp) v(inn)",
        ".endc",
        ".end",
        ""])


def crossings(time, value, level, rising):
    sign = 1 if rising else -1
    above = sign * (value - level) > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def decisions(table, corner, count):
    """Each decision (True for outp high) read just before the next decision
    starts, and the differential input at its falling clock edge."""
    time = table["time"]
    found, inputs = [], []
    for number in range(count):
        start = decision_time(number)
        read = start + bench.PERIOD - 0.2e-9
        high, low = np.interp(read, time, table["v(outp)"]), np.interp(read, time, table["v(outn)"])
        if abs(high - low) < corner.vdd / 2:
            raise RecordError(f"decision {number} is not resolved ({high:.3f} V and {low:.3f} V)")
        found.append(high > low)
        inputs.append(np.interp(start, time, table["v(inp)"]) - np.interp(start, time, table["v(inn)"]))
    return np.array(found), np.array(inputs)


def threshold(found, inputs):
    """The input between the last low and the first high decision of a ramp."""
    if found[0] or not found[-1]:
        raise RecordError(f"the ramp from {inputs[0] * 1e3:.2f} to {inputs[-1] * 1e3:.2f} mV does not cross the offset")
    first_high = int(np.argmax(found))
    last_low = len(found) - 1 - int(np.argmax(~found[::-1]))
    return (inputs[first_high] + inputs[last_low]) / 2


def hysteresis_offset(found, inputs):
    """Offset and hysteresis from a ramp up followed by the same ramp down: the
    mean of the two thresholds, and their difference."""
    if len(found) != len(inputs) or len(found) % 2:
        raise RecordError(f"{len(found)} decisions and {len(inputs)} inputs are not a ramp up and down")
    half = len(found) // 2
    rising = threshold(found[:half], inputs[:half])
    falling = threshold(found[half:][::-1], inputs[half:][::-1])
    return (rising + falling) / 2, abs(rising - falling)


def slowest_decision(table, corner, found):
    """The longest delay from a falling clock edge to outp crossing mid-supply,
    over every decision but the first."""
    if len(found) < 2:
        raise RecordError(f"{len(found)} decisions hold no timed one")
    time = table["time"]
    falls = crossings(time, table["v(clk)"], corner.vdd / 2, rising=False)
    if not len(falls):
        raise RecordError("the clock never falls")
    delays = []
    for number in range(1, len(found)):
        start = falls[np.argmin(abs(falls - decision_time(number)))]
        moved = crossings(time, table["v(outp)"], corner.vdd / 2, rising=bool(found[number]))
        moved = moved[(moved > start) & (moved < start + bench.PERIOD)]
        if not len(moved):
            raise RecordError(f"outp did not move in decision {number}")
        delays.append(moved[0] - start)
    return max(delays)


def ramp(centre, span, count):
    return list(centre + np.linspace(-span, span, count))


def main():
    corner = bench.corner_from_environment()
    folder = corner.folder

    bench.run({"coarse": deck(corner, "coarse", ramp(0.0, *COARSE))}, folder, workers=1)
    found, inputs = decisions(codes.read_table(folder / "coarse.txt"), corner, COARSE[1])
    coarse = threshold(found, inputs)

    # fine ramp up, then the same ramp down
    up = ramp(coarse, *FINE)
    bench.run({"fine": deck(corner, "fine", up + up[::-1])}, folder, workers=1)
    found, inputs = decisions(codes.read_table(folder / "fine.txt"), corner, 2 * FINE[1])
    offset, hysteresis = hysteresis_offset(found, inputs)

    # 1 mV either side of the offset, alternating so that every decision moves the outputs
    levels = [offset + (1e-3 if number % 2 else -1e-3) for number in range(DECISIONS)]
    logs = bench.run({"speed": deck(corner, "speed", levels)}, folder, workers=1)
    energy = -corner.vdd * bench.measures(logs["speed"], ["supply_charge"])["supply_charge"] / (DECISIONS - 1)
    if energy <= 0:
        raise RecordError("the supply delivered no charge over the decisions")
    table = codes.read_table(folder / "speed.txt")
    found, _ = decisions(table, corner, DECISIONS)
    if not all(found[1::2]) or any(found[0::2]):
        raise RecordError("a decision 1 mV beyond the offset went the wrong way")
    decision = slowest_decision(table, corner, found)

    print(f"offset_signed_mv = {offset * 1e3:.3f}")
    print(f"offset_mv = {abs(offset) * 1e3:.3f}")
    print(f"hysteresis_mv = {hysteresis * 1e3:.3f}")
    print(f"decision_ns = {decision * 1e9:.3f}")
    print(f"energy_fj = {energy * 1e15:.1f}")


if __name__ == "__main__":
    main()
