from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class NoOscillation(WaveformError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, the scale included
    ('time' for a transient, 'frequency' for an .ac).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    # ngspice ends every row with a newline, so a missing one marks a cut last row
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line has no line end (truncated file)")

    # header
    header = [name.lower() for name in lines[0].split()]
    scale = header[0]
    if _is_number(scale):
        raise WaveformError(f"{path}: no vector names in the first line (wr_vecnames not set)")
    wanted = [scale] + [name.lower() for name in names if name.lower() != scale]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveformError(f"{path}: columns {missing} not in header {header}")
    repeated = [name for name in wanted if header.count(name) > 1]
    if repeated:
        raise WaveformError(
            f"{path}: columns {repeated} appear twice (a complex vector, or wr_singlescale not set)")

    # rows
    rows = [line.split() for line in lines[1:]]
    if not rows:
        raise WaveformError(f"{path}: header but no data")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(
                f"{path}: line {number} has {len(row)} fields, header has {len(header)} (truncated file)")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for field in row:
                if not _is_number(field):
                    raise WaveformError(f"{path}: line {number}: '{field}' is not a number") from None
        raise
    if not np.all(np.isfinite(table)):
        number = int(np.nonzero(~np.all(np.isfinite(table), axis=1))[0][0]) + 2
        raise WaveformError(f"{path}: line {number}: value is not finite")

    axis = table[:, 0]
    if np.any(np.diff(axis) <= 0):
        number = int(np.nonzero(np.diff(axis) <= 0)[0][0]) + 3
        raise WaveformError(f"{path}: line {number}: {scale} does not increase")
    return {name: table[:, header.index(name)].copy() for name in wanted}


def require_span(time, stop):
    """Fail when the record ends before stop (a run cut short)."""
    time = np.asarray(time, dtype=float)
    if time.size == 0:
        raise WaveformError("empty record")
    # wrdata prints 9 significant digits, so allow for rounding of the last point
    if time[-1] < stop * (1 - 1e-7):
        raise WaveformError(f"record ends at {time[-1]:.6g} s, before {stop:.6g} s")


def frequency(time, vp, vn, start, stop, min_amplitude=0.01):
    """Frequency in Hz of vp - vn from its rising zero crossings in [start, stop].

    A cycle below min_amplitude (differential peak, V) means no oscillation,
    because a dead tank still rings down through zero.
    """
    crossings, _ = _cycles(time, vp, vn, start, stop, min_amplitude)
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def crossings(time, vp, vn, start, stop, min_amplitude=0.01):
    """Rising zero crossings of vp - vn in [start, stop], in s."""
    found, _ = _cycles(time, vp, vn, start, stop, min_amplitude)
    return found


def amplitude(time, vp, vn, start, stop, min_amplitude=0.01):
    """Differential peak amplitude in V, the mean over whole cycles in [start, stop]."""
    _, peaks = _cycles(time, vp, vn, start, stop, min_amplitude)
    return float(np.mean(peaks))


def envelope_drift(time, vp, vn, start, stop, min_amplitude=0.01):
    """Relative change of amplitude from the first to the second half of [start, stop]."""
    crossings, peaks = _cycles(time, vp, vn, start, stop, min_amplitude)
    centres = 0.5 * (crossings[:-1] + crossings[1:])
    middle = 0.5 * (start + stop)
    first = peaks[centres < middle]
    second = peaks[centres >= middle]
    if first.size == 0 or second.size == 0:
        raise WaveformError("too few cycles in each half of the window")
    return float((np.mean(second) - np.mean(first)) / np.mean(first))


def startup_time(time, vp, vn, t_enable, final_amplitude, share=0.9):
    """Time in s from t_enable until a cycle's differential peak reaches share x final.

    The cycle counts from the later of its maximum and minimum, the instant its
    swing has been shown.
    """
    if final_amplitude <= 0 or not 0 < share <= 1:
        raise WaveformError(f"final amplitude {final_amplitude} or share {share} out of range")
    time, difference = _differential(time, vp, vn)
    crossings, indices = _rising(time, difference)
    keep = crossings >= t_enable
    indices = indices[keep]
    threshold = share * final_amplitude

    for first, last in zip(indices[:-1], indices[1:]):
        cycle = difference[first + 1:last + 1]
        if (cycle.max() - cycle.min()) / 2 >= threshold:
            reached = first + 1 + max(int(np.argmax(cycle)), int(np.argmin(cycle)))
            return float(time[reached] - t_enable)
    raise WaveformError(f"no cycle after {t_enable:.4g} s reaches {threshold:.4g} V")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _differential(time, vp, vn):
    time = np.asarray(time, dtype=float)
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if not time.shape == vp.shape == vn.shape or time.ndim != 1:
        raise WaveformError(f"time, vp and vn differ in shape: {time.shape}, {vp.shape}, {vn.shape}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError("time must have two or more strictly increasing points")
    return time, vp - vn


def _rising(time, difference):
    indices = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    before = difference[indices]
    after = difference[indices + 1]
    crossings = time[indices] - before * (time[indices + 1] - time[indices]) / (after - before)
    return crossings, indices


def _cycles(time, vp, vn, start, stop, min_amplitude):
    if not start < stop:
        raise WaveformError(f"empty window {start:.6g} to {stop:.6g} s")
    time, difference = _differential(time, vp, vn)
    require_span(time, stop)
    if start < time[0]:
        raise WaveformError(f"window start {start:.6g} s is before the record")
    crossings, indices = _rising(time, difference)
    keep = (crossings >= start) & (crossings <= stop)
    if np.count_nonzero(keep) < 4:
        raise NoOscillation(
            f"{np.count_nonzero(keep)} rising crossings in {start:.6g} to {stop:.6g} s, no oscillation")
    crossings = crossings[keep]
    indices = indices[keep]

    peaks = np.array([(difference[first + 1:last + 1].max() - difference[first + 1:last + 1].min()) / 2
                      for first, last in zip(indices[:-1], indices[1:])])
    if peaks.min() < min_amplitude:
        raise NoOscillation(
            f"a cycle of {peaks.min():.3g} V peak in {start:.6g} to {stop:.6g} s, no oscillation")
    return crossings, peaks
