import numpy as np
import pytest

from barley.residue import RecordError, best_code, gains, slope_gains, stage2_results


def log(v2, step=0.16, s1_move=0.36, s1_left=0.0, hold=(0.0, 0.0)):
    """An ngspice log of the residue path's measures: V2 after each integration,
    the stage-2 32-unit step and the stage-1 MSB move."""
    lines = [f"v2_{index} = {value:.6e}" for index, value in enumerate(v2)]
    lines += [f"step_before = {0.1:.6e}", f"step_decide = {0.1 + step:.6e}", f"step_after = {0.1 + step:.6e}",
              f"s1_before = {0.0:.6e}", f"s1_decide = {s1_move - s1_left:.6e}", f"s1_settled = {s1_move:.6e}",
              f"hold_start = {hold[0]:.6e}", f"hold_end = {hold[1]:.6e}"]
    return "\n".join(lines) + "\n"


def test_gain_is_sixteen_times_v2_over_the_step():
    gain, figures = gains(log([0.08, 0.04]), 2)
    assert gain == pytest.approx([8.0, 4.0])
    assert figures["settle_lsb"] == pytest.approx(0.0)


def test_stage2_result_has_the_residue_sign_and_twice_the_gain():
    # -16 LSB at G = 8 reads D2s = -16; a residue of the other sign turns V2 over
    found = stage2_results(log([0.08, -0.08, 0.12]), 3)
    assert found == pytest.approx([-16.0, 16.0, -24.0])


def test_settling_left_is_read_against_the_move():
    _, figures = gains(log([0.08], s1_move=0.4, s1_left=0.004), 1)
    assert figures["settle_lsb"] == pytest.approx(2.56)


def test_a_stage2_array_that_did_not_move_fails():
    with pytest.raises(RecordError):
        gains(log([0.08], step=0.0), 1)


def test_a_missing_integration_fails():
    with pytest.raises(RecordError):
        gains(log([0.08]), 2)


def test_a_garbled_measure_fails():
    with pytest.raises(RecordError):
        gains(log([0.08]).replace("v2_0 = 8.000000e-02", "v2_0 = failed"), 1)


@pytest.mark.parametrize("order", [1, -1])
def test_best_code_is_nearest_eight_in_either_order(order):
    pairs = [(10, 7.7), (11, 8.05), (12, 8.3)][::order]
    code, error = best_code(dict(pairs))
    assert code == 11
    assert error == pytest.approx(0.625)


def test_slope_gain_cancels_an_offset():
    # G = 8 and 10 with an offset of +3 LSB on D2s: -16 + 3, +16 + 3, then -20 + 3, +20 + 3
    assert slope_gains([-13.0, 19.0, -17.0, 23.0]) == pytest.approx([8.0, 10.0])


def test_slope_gain_needs_pairs():
    with pytest.raises(RecordError):
        slope_gains([-16.0, 16.0, -16.0])
