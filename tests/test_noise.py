import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noise  # noqa: E402
from barley.spectrum import RecordError  # noqa: E402

# 1 MHz steps to 40 GHz; the sinc^2 tail left beyond is 1e-4 of the white figure
FREQUENCY = np.arange(0.0, 40e9 + 1.0, 1e6)
WHITE = np.full(FREQUENCY.shape, 10e-9)


def test_white_density_over_the_window_is_density_over_root_2t():
    # (10 nV)^2 / (2 * 12.5 ns) = 4e-9 V^2, 63.25 uV
    assert noise.window_noise(FREQUENCY, WHITE, 12.5e-9) == pytest.approx(63.246e-6, rel=1e-3)


def test_noise_far_below_the_window_keeps_its_whole_power():
    # 10 nV/rtHz over 1 MHz is 10 uV; sinc^2 takes under 0.02 % of it there
    frequency = np.linspace(0.0, 1e6, 1001)
    assert noise.window_noise(frequency, np.full(frequency.shape, 10e-9), 12.5e-9) == pytest.approx(10e-6, rel=1e-3)


def test_figures_of_a_known_amplifier():
    # gm t / C = 320 uS * 12.5 ns / 1 pF = 4, at 300 K:
    # kT/C of both sides sqrt(2 * 4.1419e-21 / 1e-12) = 91.02 uV at the outputs, 22.75 uV at the input
    found = noise.figures(FREQUENCY, WHITE, 320e-6, 300.0, window=12.5e-9, farad=1e-12)
    assert found["window"] == pytest.approx(63.246e-6, rel=1e-3)
    assert found["ktc"] == pytest.approx(22.754e-6, rel=1e-4)
    # sqrt(63.25^2 + 22.75^2)
    assert found["input"] == pytest.approx(67.214e-6, rel=1e-3)
    assert found["white"] == pytest.approx(63.246e-6, rel=1e-4)
    # gamma = (10 nV)^2 * 320 uS / (8 kT); textbook = sqrt(4 kT (2/3) / (gm t))
    assert found["gamma"] == pytest.approx(0.96573, rel=1e-4)
    assert found["textbook"] == pytest.approx(52.548e-6, rel=1e-4)


def test_ktc_at_the_design_gain():
    # 27 C, 0.916 pF a side, voltage gain 3.50: sqrt(2 kT / C) / 3.5 = 27.18 uV
    found = noise.figures(FREQUENCY, WHITE, noise.GM_TARGET, 300.15)
    assert found["ktc"] == pytest.approx(27.178e-6, rel=1e-4)


def test_the_white_figure_is_read_at_100_mhz():
    # a flicker term (10 nV/rtHz at 1 MHz) on the white floor leaves 1 % more at 100 MHz
    frequency = FREQUENCY[1:]
    density = 10e-9 * np.sqrt(1 + 1e6 / frequency)
    found = noise.figures(frequency, density, 320e-6, 300.0, window=12.5e-9, farad=1e-12)
    assert found["white"] == pytest.approx(63.246e-6 * np.sqrt(1.01), rel=1e-4)


@pytest.mark.parametrize("gm", [0.0, -320e-6, float("nan")])
def test_a_collapsed_gm_fails(gm):
    with pytest.raises(RecordError):
        noise.figures(FREQUENCY, WHITE, gm, 300.0)


def test_a_garbled_spectrum_fails():
    density = WHITE.copy()
    density[500] = np.nan
    with pytest.raises(RecordError):
        noise.window_noise(FREQUENCY, density)
    with pytest.raises(RecordError):
        noise.window_noise(FREQUENCY, WHITE[:-1])
    with pytest.raises(RecordError):
        noise.window_noise(FREQUENCY[::-1], WHITE)
    with pytest.raises(RecordError):
        noise.window_noise(FREQUENCY[:1], WHITE[:1])
