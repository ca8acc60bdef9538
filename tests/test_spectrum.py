import numpy as np
import pytest

from barley.spectrum import RecordError, coherent_tone, sfdr_db, sndr_db


def two_tones(signal, spur):
    return coherent_tone(64, 5, signal, 512.0) + coherent_tone(64, 9, spur, 0.0, phase=0.3)


def test_sndr_of_two_tones_is_their_amplitude_ratio():
    assert sndr_db(two_tones(400.0, 4.0), 5) == pytest.approx(40.0, abs=1e-9)


def test_sndr_falls_6_db_when_the_spur_doubles():
    assert sndr_db(two_tones(400.0, 8.0), 5) == pytest.approx(40.0 - 20 * np.log10(2), abs=1e-9)


def test_sfdr_names_the_largest_other_bin():
    codes = two_tones(400.0, 4.0) + coherent_tone(64, 13, 40.0, 0.0)
    assert sfdr_db(codes, 5) == pytest.approx(20.0, abs=1e-9)


def test_ideal_quantizer_is_near_the_textbook_figure():
    codes = np.floor(coherent_tone(4096, 1021, 511.5 * 10 ** (-0.5 / 20), 512.0))
    assert sndr_db(codes, 1021) == pytest.approx(61.96 - 0.5, abs=0.5)


@pytest.mark.parametrize("codes", [[1.0, 2.0, 3.0], [[1.0] * 8, [2.0] * 8], [1.0] * 7 + [np.nan]])
def test_a_garbled_record_fails(codes):
    with pytest.raises(RecordError):
        sndr_db(codes, 1)


def test_a_signal_bin_outside_the_record_fails():
    with pytest.raises(RecordError):
        sndr_db(two_tones(400.0, 4.0), 40)


def test_a_record_with_no_noise_fails():
    with pytest.raises(RecordError):
        sndr_db(np.zeros(32), 5)
