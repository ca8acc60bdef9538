"""Spectrum figures of a coherently sampled code record."""

import numpy as np


class RecordError(ValueError):
    """A record that cannot give a figure."""


def _record(codes):
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise RecordError(f"a spectrum needs a flat record of 8 or more codes, not {values.shape}")
    if not np.all(np.isfinite(values)):
        raise RecordError("the record holds a value that is not a number")
    return values


def power_spectrum(codes):
    """One-sided power of each bin, DC removed, with no window (coherent record)."""
    values = _record(codes)
    return np.abs(np.fft.rfft(values - values.mean())) ** 2


def sndr_db(codes, signal_bin):
    """Signal to noise and distortion: the signal bin against every other bin but DC."""
    power = power_spectrum(codes)
    if not 0 < signal_bin < power.size:
        raise RecordError(f"signal bin {signal_bin} is outside 1 to {power.size - 1}")
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise RecordError("the record holds no signal")
    if rest <= 0:
        raise RecordError("the record holds no noise, so it is not a converter's output")
    return 10 * np.log10(signal / rest)


def sfdr_db(codes, signal_bin):
    """Signal against the largest other bin but DC."""
    power = power_spectrum(codes)
    if not 0 < signal_bin < power.size:
        raise RecordError(f"signal bin {signal_bin} is outside 1 to {power.size - 1}")
    others = np.delete(power[1:], signal_bin - 1)
    if power[signal_bin] <= 0:
        raise RecordError("the record holds no signal")
    if others.max() <= 0:
        raise RecordError("the record holds nothing beside the signal, so it is not a converter's output")
    return 10 * np.log10(power[signal_bin] / others.max())


def coherent_tone(points, cycles, amplitude, offset, phase=0.0):
    """Samples of a sine of the given cycles in the record, for benches and tests."""
    index = np.arange(points)
    return offset + amplitude * np.sin(2 * np.pi * cycles * index / points + phase)
