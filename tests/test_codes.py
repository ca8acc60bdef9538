import numpy as np
import pytest

from barley.codes import RecordError, read_table, strobed_codes, worst_error

VDD = 1.8


def record(codes, period=100e-9, step=0.5e-9, garble=None):
    """valid rises at each period's 8 ns and falls 6.25 ns later; the code moves with it."""
    time = np.arange(0, period * (len(codes) + 1), step)
    table = {"time": time, "valid": np.zeros_like(time)}
    for bit in range(10):
        table[f"code{bit}"] = np.zeros_like(time)
    for index, code in enumerate(codes):
        start = index * period + 8e-9
        table["valid"][(time >= start) & (time < start + 6.25e-9)] = VDD
        for bit in range(10):
            table[f"code{bit}"][time >= start] = VDD * ((code >> bit) & 1)
    if garble is not None:
        table["code3"][time >= garble] = VDD / 2
    return table


def test_codes_are_read_after_each_rising_edge_of_valid():
    times, codes = strobed_codes(record([5, 1023, 512, 0]), VDD, 3e-9)
    assert list(codes) == [5, 1023, 512, 0]
    assert times[1] == pytest.approx(108e-9, abs=1e-9)


def test_a_bit_between_rails_fails():
    with pytest.raises(RecordError):
        strobed_codes(record([5, 7], garble=105e-9), VDD, 3e-9)


def test_a_missing_bit_fails():
    table = record([5])
    del table["code9"]
    with pytest.raises(RecordError):
        strobed_codes(table, VDD, 3e-9)


def test_table_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("time v(valid)\n0 0\n1e-9 1.8\n")
    table = read_table(path)
    assert list(table["v(valid)"]) == [0, 1.8]


@pytest.mark.parametrize("text", ["", "time v(valid)\n0 x\n", "time v(valid)\n0 1 2\n"])
def test_a_garbled_table_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(RecordError):
        read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("measured", [[1.0, -5.0, 2.0], [-5.0, 2.0, 1.0]])
def test_worst_error_takes_the_largest_magnitude_in_either_order(measured):
    assert worst_error(measured, [0.0, 0.0, 0.0]) == 5.0


def test_worst_error_needs_paired_levels():
    with pytest.raises(RecordError):
        worst_error([1.0, 2.0], [1.0])
