import types

import numpy as np
import pytest

from barley import converter
from barley.codes import RecordError, fractional_codes, worst_shift

STEP = 0.16
VDD = 1.8


def stage2(value):
    """Ideal stage 2 with the circuit's polarities on an input value LSB above
    its midpoint, on code 512's lower edge: the code and the residue left."""
    unit = STEP / 32
    top = -value * unit
    bits = 0
    for weight in (32, 16, 8, 4, 2, 1):
        up = top < 0
        top += unit * weight * (1 if up else -1)
        bits = 2 * bits + up
    return 448 + 2 * bits + (top < 0), top


@pytest.mark.parametrize("value", [0.3, 0.75, -0.2, -2.6, 5.45])
def test_a_fractional_code_follows_the_input(value):
    code, residue = stage2(value)
    assert fractional_codes([code], [residue], [STEP])[0] == pytest.approx(511.5 + value, abs=1e-9)


@pytest.mark.parametrize("shifts", [[0.2, -0.9, 0.6], [0.6, -0.9, 0.2]])
def test_the_worst_shift_is_the_largest_magnitude_in_either_order(shifts):
    assert worst_shift(shifts) == pytest.approx(0.9)


@pytest.mark.parametrize("codes, residues, steps", [
    ([512, 513], [0.001], [STEP, STEP]),
    ([512], [np.nan], [STEP]),
    ([512], [0.001], [0.0]),
    ([1023], [0.001], [STEP]),
    ([512.0], [0.001], [STEP]),
    ([], [], []),
])
def test_a_missing_or_garbled_reading_fails(codes, residues, steps):
    with pytest.raises(RecordError):
        fractional_codes(codes, residues, steps)


@pytest.mark.parametrize("shifts", [[], [0.2, np.nan]])
def test_missing_shifts_fail(shifts):
    with pytest.raises(RecordError):
        worst_shift(shifts)


def write_record(path, values, top2=True):
    """A converter record of len(values) samples after the fill, each resolved
    by an ideal stage 2 in the next conversion and strobed at 8.0 after it."""
    conversions = converter.FILL + len(values)
    time = np.arange(0, converter.stop_time(conversions), 20e-12)
    valid = np.zeros_like(time)
    code = np.zeros((10, time.size))
    top = np.zeros_like(time)
    # valid j carries the sample of conversion j - 1, so one sample comes before the fill
    samples = [(512, 0.0)] * (converter.FILL + 1) + [stage2(value) for value in values]
    for sample, (found, residue) in enumerate(samples, start=-1):
        at = lambda phase: converter.edge(sample + 1, phase)
        top[(time >= at(0)) & (time < at(1.2))] = 0.07
        top[(time >= at(1.2)) & (time < at(6.2))] = 0.07 - STEP
        top[(time >= at(6.2)) & (time < at(7.2))] = residue
        valid[(time >= at(8)) & (time < at(9))] = VDD
        for bit in range(10):
            code[bit, time >= at(8)] = VDD * ((found >> bit) & 1)
    names = ["time", "v(valid)", *(f"v(code{bit})" for bit in range(10))]
    columns = [time, valid, *code]
    if top2:
        names += [f"v({node})" for node in converter.TOP2]
        columns += [top / 2, -top / 2]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return conversions


def test_a_record_reads_each_sample_from_the_next_conversion(tmp_path):
    conversions = write_record(tmp_path / "run.txt", [0.3, -0.45])
    corner = types.SimpleNamespace(vdd=VDD)
    _, fractions = converter.record_fractions(tmp_path, "run", corner, conversions)
    assert fractions == pytest.approx([511.8, 511.05], abs=1e-9)


def test_a_record_without_the_stage2_plates_fails(tmp_path):
    conversions = write_record(tmp_path / "run.txt", [0.3], top2=False)
    with pytest.raises(RecordError):
        converter.record_fractions(tmp_path, "run", types.SimpleNamespace(vdd=VDD), conversions)
