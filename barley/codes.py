"""Reading output codes from a transient record, and code statistics."""

import numpy as np

from .spectrum import RecordError

BITS = 10


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if not names or not rows:
        raise RecordError(f"{path} holds no table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise RecordError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RecordError(f"{path} has rows that do not match its {len(names)} columns")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def _column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise RecordError(f"the record has no column {name}")


def strobed_codes(table, vdd, settle):
    """The code at each rising edge of valid, read settle seconds after the edge.

    Every bit must be within a fifth of vdd of a rail there, so a bit that is
    still moving or was never driven fails the record instead of reading as 0.
    """
    time = _column(table, "time")
    valid = _column(table, "valid")
    high = valid > vdd / 2
    edges = np.flatnonzero(~high[:-1] & high[1:]) + 1
    codes, times = [], []
    for edge in edges:
        moment = time[edge] + settle
        if moment > time[-1]:
            break
        code = 0
        for bit in range(BITS):
            level = np.interp(moment, time, _column(table, f"code{bit}"))
            if vdd * 0.2 < level < vdd * 0.8:
                raise RecordError(f"code bit {bit} is at {level:.3f} V at {moment * 1e9:.2f} ns, not at a rail")
            code |= int(level > vdd / 2) << bit
        codes.append(code)
        times.append(time[edge])
    return np.array(times), np.array(codes, dtype=int)


def worst_error(measured, expected):
    """The largest |measured - expected| over paired levels."""
    measured = np.asarray(measured, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if measured.shape != expected.shape or measured.size == 0:
        raise RecordError(f"{measured.size} measured levels against {expected.size} expected")
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(expected)):
        raise RecordError("a level is not a number")
    return float(np.max(np.abs(measured - expected)))


def mean_shift(quiet, disturbed):
    """|mean(disturbed) - mean(quiet)|."""
    quiet = np.asarray(quiet, dtype=float)
    disturbed = np.asarray(disturbed, dtype=float)
    if quiet.size == 0 or disturbed.size == 0:
        raise RecordError("a shift needs codes in both records")
    return float(abs(disturbed.mean() - quiet.mean()))
