import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import amp_offset  # noqa: E402
from barley.spectrum import RecordError  # noqa: E402

STEP = 12.5e-3


def frames(gain, offset, drift):
    """Outputs of the four measured frames (zero, +8 LSB, -8 LSB, zero) of a
    linear amplifier whose offset moves by drift from the first zero frame to
    the second."""
    return {"out1": gain * (offset - drift / 2), "out2": gain * (offset + STEP),
            "out3": gain * (offset - STEP), "out4": gain * (offset + drift / 2)}


def test_the_frames_are_8_lsb_apart():
    assert amp_offset.STEP == pytest.approx(STEP, rel=1e-12)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_gain_offset_and_drift_of_a_known_amplifier(offset):
    gain, found, drift = amp_offset.gain_offset(frames(3.5, offset, 0.4e-3))
    assert gain == pytest.approx(3.5, rel=1e-9)
    assert found == pytest.approx(offset, rel=1e-9)
    assert drift == pytest.approx(0.4e-3, rel=1e-9)


def test_drift_is_a_magnitude():
    _, found, drift = amp_offset.gain_offset(frames(3.5, 2e-3, -0.4e-3))
    assert found == pytest.approx(2e-3, rel=1e-9)
    assert drift == pytest.approx(0.4e-3, rel=1e-9)


@pytest.mark.parametrize("gain", [-3.5, 0.0, float("nan")])
def test_an_inverted_or_dead_amplifier_fails(gain):
    with pytest.raises(RecordError):
        amp_offset.gain_offset(frames(gain, 2e-3, 0.0))
