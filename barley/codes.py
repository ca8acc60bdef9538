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


def fractional_codes(codes, residues, steps):
    """Codes read to a fraction of an LSB, whole numbers at code centres.

    residues is the stage-2 top-plate differential left after the last move and
    steps the move of the 32-unit capacitor (dV32), so one LSB is steps / 32.
    Stage 2 sets a bit, and raises top2p, when it finds top2p below top2n, so a
    negative residue means an input above the point the moves reached. That
    point is half an LSB above the code with bit 0 cleared, because bit 0 is the
    last comparison and makes no move.
    """
    codes = np.asarray(codes)
    residues = np.asarray(residues, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if codes.size == 0 or not codes.shape == residues.shape == steps.shape:
        raise RecordError(f"{codes.size} codes, {residues.size} residues and {steps.size} steps")
    if not np.issubdtype(codes.dtype, np.integer):
        raise RecordError("a code is not a whole number")
    if np.any((codes <= 0) | (codes >= 2 ** BITS - 1)):
        raise RecordError("a clipped code has no fraction")
    if not np.all(np.isfinite(residues)) or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise RecordError("a residue or step is not a number, or a step is not positive")
    return codes - (codes & 1) + 0.5 - 32 * residues / steps


def worst_shift(shifts):
    """The shift of largest magnitude, as a magnitude."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.size == 0 or not np.all(np.isfinite(shifts)):
        raise RecordError("the shifts are missing or not numbers")
    return float(np.max(np.abs(shifts)))
