import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import array_weights  # noqa: E402
from barley.spectrum import RecordError  # noqa: E402

UNIT = 1e-3


def plates(stage, up, down, start=0.9, attenuation_n=1.0):
    """The top plates before each move and after the last, for halves that
    move up[bit] (pb and na) and down[bit] (pa and nb) units, top n's moves
    scaled by attenuation_n."""
    p, n = start, start
    values = {f"s{stage}p_0": p, f"s{stage}n_0": n}
    for move, (direction, bit) in enumerate(array_weights.ORDER, start=1):
        if direction == "up":
            p, n = p + up[bit] * UNIT, n - up[bit] * UNIT * attenuation_n
        else:
            p, n = p - down[bit] * UNIT, n + down[bit] * UNIT * attenuation_n
        values[f"s{stage}p_{move}"], values[f"s{stage}n_{move}"] = p, n
    return values


def ideal(stage):
    return dict(zip(range(5, -1, -1), array_weights.IDEAL[stage]))


@pytest.mark.parametrize("stage", [1, 2])
def test_ideal_arrays_read_their_weights(stage):
    found, offset, total = array_weights.weights(plates(stage, ideal(stage), ideal(stage)), stage)
    assert found == pytest.approx(array_weights.IDEAL[stage], abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)
    # both halves of every bit on each side
    expected = 2 * sum(array_weights.IDEAL[stage]) * UNIT
    assert total["p"] == pytest.approx(expected, rel=1e-9)
    assert total["n"] == pytest.approx(expected, rel=1e-9)


def test_each_side_is_scaled_by_its_own_sum():
    # top n attenuated by 10 % against top p: the weights stay, the sums do not
    found, offset, total = array_weights.weights(plates(1, ideal(1), ideal(1), attenuation_n=0.9), 1)
    assert found == pytest.approx(array_weights.IDEAL[1], abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert total["n"] == pytest.approx(0.9 * total["p"], rel=1e-9)


def test_a_large_bit_is_read_against_the_span():
    # stage-2 bit 2 is 4.63 units in all four halves: each side sums 2 * 63.63,
    # so it reads 63 * 4.63 / 63.63 and every other bit 63 / 63.63 of its ideal
    weights = ideal(2)
    weights[2] = 4.63
    found, offset, _ = array_weights.weights(plates(2, weights, weights), 2)
    scale = 63 / 63.63
    assert found == pytest.approx([32 * scale, 16 * scale, 8 * scale, 4.63 * scale, 2 * scale, 1 * scale], abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert array_weights.largest_error(found, 2) == pytest.approx(4.63 * scale - 4, abs=1e-9)


def test_up_and_down_halves_that_differ_leave_an_offset():
    # bit 0 moves 1.2 units up and 0.8 down: it reads 1.0, and 0.2 LSB of offset
    up, down = ideal(2), ideal(2)
    up[0], down[0] = 1.2, 0.8
    found, offset, _ = array_weights.weights(plates(2, up, down), 2)
    assert found == pytest.approx(array_weights.IDEAL[2], abs=1e-9)
    assert offset == pytest.approx(0.2, abs=1e-9)
    found, offset, _ = array_weights.weights(plates(2, down, up), 2)
    assert offset == pytest.approx(-0.2, abs=1e-9)


@pytest.mark.parametrize("found, expected", [
    ([32.3, 16, 8, 4, 2, 0.5], 0.5),
    ([31.5, 16, 8, 4, 2, 1.3], 0.5),
    ([32.5, 16, 8, 4, 2, 0.7], 0.5),
    ([32.3, 16, 8, 4, 2, 1.5], 0.5),
])
def test_largest_error_is_the_largest_magnitude_in_either_order(found, expected):
    assert array_weights.largest_error(found, 2) == pytest.approx(expected, abs=1e-12)


def test_largest_error_needs_every_bit():
    with pytest.raises(RecordError):
        array_weights.largest_error([32, 16, 8, 4, 2], 2)


@pytest.mark.parametrize("step", [0.0, -1.0, float("nan")])
def test_a_half_that_does_not_move_its_way_fails(step):
    up = ideal(1)
    up[3] = step
    with pytest.raises(RecordError):
        array_weights.weights(plates(1, up, ideal(1)), 1)
