import numpy as np
import pytest

from barley.residue import (PROBE, RecordError, best_code, code_from_probe, frame_count, gains, slope_gains,
                            stage2_results, transfer_figures)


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


def gains_on_line(codes, first, slope):
    return [first + slope * code for code in codes]


@pytest.mark.parametrize("target, expected", [(0, 0), (2, 2), (61, 61), (63, 63)])
def test_prediction_finds_a_code_at_either_end(target, expected):
    # a straight gain law through 8 at the target code, 0.6 % of 8 a code
    slope = 0.048
    measured = gains_on_line(PROBE, 8 - slope * target, slope)
    assert code_from_probe(PROBE, measured) == expected


def test_prediction_past_the_range_clips_to_its_end():
    assert code_from_probe(PROBE, [9.0, 9.5, 10.0]) == 0
    assert code_from_probe(PROBE, [6.0, 6.5, 7.0]) == 63


def test_prediction_follows_the_curve_not_the_chord():
    # G = 6 + 2 sqrt(code / 14): 8 at code 14, where the chord through the probe would say 17
    measured = [6 + 2 * (code / 14) ** 0.5 for code in PROBE]
    assert code_from_probe(PROBE, measured) in (13, 14, 15)


@pytest.mark.parametrize("measured", [[8.4, 8.0, 7.6], [7.0, float("nan"), 9.0], [7.0, 8.0]])
def test_prediction_needs_three_rising_gains(measured):
    with pytest.raises(RecordError):
        code_from_probe(PROBE, measured)


RESIDUES = [-48, -32, -16, -4, 0, 4, 16, 32, 48]


def test_transfer_of_a_straight_line_reads_its_gain_and_offset():
    # D2s = 2 r + 3: G = 16, offset 1.5 LSB at the input, no compression
    found = [2 * r + 3 for r in RESIDUES]
    line = transfer_figures(RESIDUES, found)
    assert line["transfer_gain"] == pytest.approx(16.0)
    assert line["offset_lsb"] == pytest.approx(1.5)
    assert line["compression_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_compression_is_the_largest_departure_at_either_end(order):
    # 3 % short at one end and 1 % at the other, in either order; the departure is
    # taken in % of the result itself, 3 / 97
    found = [2.0 * r for r in RESIDUES]
    found[0] *= 0.97 if order == 1 else 0.99
    found[-1] *= 0.99 if order == 1 else 0.97
    assert transfer_figures(RESIDUES, found)["compression_pct"] == pytest.approx(300 / 97, rel=1e-6)


def test_transfer_that_falls_with_the_residue_fails():
    with pytest.raises(RecordError):
        transfer_figures(RESIDUES, [-2.0 * r for r in RESIDUES])


def test_transfer_with_a_missing_result_fails():
    with pytest.raises(RecordError):
        transfer_figures(RESIDUES, [2.0 * r for r in RESIDUES[:-1]])


def test_frames_are_counted_from_each_deck():
    decks = ["title\n* residue-path frames: 15\n.end\n", "title\n* residue-path frames: 24\n.end\n"]
    assert frame_count(decks) == 39


def test_a_deck_without_its_frames_fails_the_count():
    with pytest.raises(RecordError):
        frame_count(["title\n.end\n"])
