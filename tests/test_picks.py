import numpy as np
import pytest

from barley.codes import RecordError, worst_error
from barley.spectrum import coherent_tone, sfdr_db


@pytest.mark.parametrize("measured, expected", [
    ([34, 512, 989], [32, 512, 992]),
    ([989, 512, 34], [992, 512, 32]),
    ([35, 512, 990], [32, 512, 992]),
    ([990, 512, 35], [992, 512, 32]),
])
def test_worst_error_is_measured_against_each_level(measured, expected):
    # errors of +2 and -3 LSB, or +3 and -2, in either order
    assert worst_error(measured, expected) == 3.0


@pytest.mark.parametrize("measured", [[34.0, np.nan, 990.0], []])
def test_worst_error_of_a_garbled_record_fails(measured):
    with pytest.raises(RecordError):
        worst_error(measured, [32.0, 512.0, 992.0][:len(measured)])


def spurs(low, high):
    """A 400-code tone in bin 9 of 64, with spurs of the given amplitudes in bins 3 and 13."""
    return (coherent_tone(64, 9, 400.0, 512.0) + coherent_tone(64, 3, low, 0.0, phase=0.3)
            + coherent_tone(64, 13, high, 0.0, phase=1.1))


@pytest.mark.parametrize("low, high", [(40.0, 4.0), (4.0, 40.0)])
def test_sfdr_takes_the_larger_spur_below_or_above_the_signal(low, high):
    assert sfdr_db(spurs(low, high), 9) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("codes, signal_bin", [
    (np.zeros(64), 9),
    (512.0 + np.tile([100.0, 0.0, -100.0, 0.0], 16), 16),
    (coherent_tone(64, 9, 400.0, 512.0) * np.r_[np.ones(63), np.nan], 9),
    (spurs(40.0, 4.0), 33),
    (spurs(40.0, 4.0), 0),
    (np.ones(7), 1),
], ids=["quiet", "tone alone", "nan", "bin above", "dc bin", "short"])
def test_sfdr_of_a_garbled_record_fails(codes, signal_bin):
    with pytest.raises(RecordError):
        sfdr_db(codes, signal_bin)
