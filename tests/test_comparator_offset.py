import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import comparator_offset as comparator  # noqa: E402
from barley import bench  # noqa: E402
from barley.spectrum import RecordError  # noqa: E402

CORNER = SimpleNamespace(vdd=1.8)


def up_and_down(centre, trip_up, trip_down):
    """The fine ramp, 41 levels at 0.1 mV up and the same down, decided by a
    comparator that goes high above trip_up on the way up and stays high down
    to trip_down (both relative to centre)."""
    up = np.array(comparator.ramp(centre, *comparator.FINE))
    down = up[::-1]
    found = np.concatenate([up > centre + trip_up, down > centre + trip_down])
    return found, np.concatenate([up, down])


@pytest.mark.parametrize("centre", [3e-3, -3e-3])
@pytest.mark.parametrize("trip_up, trip_down", [(0.35e-3, -0.15e-3), (-0.15e-3, 0.35e-3)])
def test_offset_is_the_mean_of_the_thresholds_up_and_down(centre, trip_up, trip_down):
    # thresholds halfway between the 0.1 mV levels: +0.35 and -0.15 mV, in either order
    offset, hysteresis = comparator.hysteresis_offset(*up_and_down(centre, trip_up, trip_down))
    assert offset == pytest.approx(centre + 0.1e-3, abs=1e-9)
    assert hysteresis == pytest.approx(0.5e-3, abs=1e-9)


@pytest.mark.parametrize("found, expected", [
    ([False, False, False, True, True, True], 2.5e-3),
    ([False, True, False, False, True, True], 2.0e-3),
], ids=["clean", "noisy"])
def test_threshold_lies_between_the_last_low_and_the_first_high(found, expected):
    # noisy: first high at 1 mV, last low at 3 mV
    inputs = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-3
    assert comparator.threshold(np.array(found), inputs) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("found", [[True, True, True], [False, False, False], [True, False, False]])
def test_a_ramp_that_does_not_cross_fails(found):
    with pytest.raises(RecordError):
        comparator.threshold(np.array(found), np.array([-1e-3, 0.0, 1e-3]))


def test_a_ramp_without_its_way_down_fails():
    found, inputs = up_and_down(0.0, 0.35e-3, -0.15e-3)
    with pytest.raises(RecordError):
        comparator.hysteresis_offset(found[:-1], inputs[:-1])
    with pytest.raises(RecordError):
        comparator.hysteresis_offset(found[:comparator.FINE[1]], inputs[:comparator.FINE[1]])


def record(delays, vdd=CORNER.vdd):
    """The speed run: inputs alternating -1 and +1 mV, the clock falling at each
    decision (100 ps edges), and outp moving delays[n] after it (40 ps edges),
    low for even decisions and high for odd."""
    count = len(delays)
    time = np.arange(0.0, comparator.decision_time(count) + bench.PERIOD, 1e-12)
    clock, outp, differential = [(0.0, vdd)], [(0.0, vdd)], [(0.0, -1e-3)]
    for number, delay in enumerate(delays):
        fall = comparator.decision_time(number)
        clock += [(fall - 50e-12, vdd), (fall + 50e-12, 0.0),
                  (fall + bench.PERIOD / 2 - 50e-12, 0.0), (fall + bench.PERIOD / 2 + 50e-12, vdd)]
        outp += [(fall + delay - 20e-12, outp[-1][1]), (fall + delay + 20e-12, vdd * (number % 2))]
        change = fall - bench.PERIOD / 4
        differential += [(change, differential[-1][1]), (change + 100e-12, 1e-3 if number % 2 else -1e-3)]
    table = {"time": time}
    table["v(clk)"] = np.interp(time, *zip(*clock))
    table["v(outp)"] = np.interp(time, *zip(*outp))
    table["v(outn)"] = vdd - table["v(outp)"]
    table["v(inp)"] = 1.37 + np.interp(time, *zip(*differential)) / 2
    table["v(inn)"] = 1.37 - np.interp(time, *zip(*differential)) / 2
    return table


DELAYS = [0.40e-9, 0.52e-9, 0.61e-9, 0.84e-9, 0.47e-9, 0.39e-9, 0.58e-9, 0.45e-9]


@pytest.mark.parametrize("delays", [DELAYS, DELAYS[:1] + DELAYS[:0:-1]], ids=["slowest fourth", "slowest fifth"])
def test_decision_time_is_the_slowest_decision(delays):
    table = record(delays)
    found, inputs = comparator.decisions(table, CORNER, len(delays))
    assert list(found) == [False, True] * 4
    assert inputs == pytest.approx([-1e-3, 1e-3] * 4, abs=1e-9)
    assert comparator.slowest_decision(table, CORNER, found) == pytest.approx(0.84e-9, abs=1e-15)


def test_the_first_decision_is_not_timed():
    table = record([1.5e-9] + DELAYS[1:])
    found, _ = comparator.decisions(table, CORNER, len(DELAYS))
    assert comparator.slowest_decision(table, CORNER, found) == pytest.approx(0.84e-9, abs=1e-15)


def test_a_decision_that_does_not_move_outp_fails():
    table = record(DELAYS)
    found, _ = comparator.decisions(table, CORNER, len(DELAYS))
    found[5] = not found[5]
    with pytest.raises(RecordError):
        comparator.slowest_decision(table, CORNER, found)


def test_an_unresolved_decision_fails():
    table = record(DELAYS)
    table["v(outn)"] = table["v(outp)"].copy()
    with pytest.raises(RecordError):
        comparator.decisions(table, CORNER, len(DELAYS))
