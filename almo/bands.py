import math
from pathlib import Path


def overlap_pct(bands):
    """Least overlap of adjacent codes' ranges, in percent of the smaller range.

    bands[code] = (f at VCTRL 0.5 V, f at VCTRL 1.3 V) in Hz, code 0 the highest
    band. A gap between two codes gives a negative value.
    """
    bands = _checked(bands)
    if len(bands) < 2:
        raise ValueError(f"{len(bands)} band(s), overlap needs two or more")
    for code, (low, high) in enumerate(bands):
        if high <= low:
            raise ValueError(f"code {code}: {high:.6g} Hz at the top of VCTRL is not above {low:.6g} Hz")
    for code in range(1, len(bands)):
        if sum(bands[code]) >= sum(bands[code - 1]):
            raise ValueError(f"code {code} is not below code {code - 1}: bands must fall as the code rises")

    worst = math.inf
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        smaller = min(high_a - low_a, high_b - low_b)
        worst = min(worst, 100 * shared / smaller)
    return worst


def coverage(bands):
    """Lowest and highest frequency reached over all codes."""
    values = [value for band in _checked(bands) for value in band]
    if not values:
        raise ValueError("no bands")
    return min(values), max(values)


def codes_oscillating(results):
    """Count of codes that oscillated at both ends of VCTRL."""
    return sum(1 for low, high in results if low is not None and high is not None)


def detector_error_pct(vpeak_off, vpeak, swing, trim_index):
    """Worst detector error in percent of the swing after a one-point trim.

    The trim takes the offset from the reading with EN low and the scale from
    code trim_index.
    """
    if len(vpeak) != len(swing) or len(vpeak) == 0:
        raise ValueError(f"{len(vpeak)} detector readings for {len(swing)} swings")
    rise = vpeak[trim_index] - vpeak_off
    if rise <= 0:
        raise ValueError(f"detector reading {vpeak[trim_index]} V does not rise above {vpeak_off} V with EN low")
    if min(swing) <= 0:
        raise ValueError("swing must be positive")
    scale = swing[trim_index] / rise
    return max(abs(scale * (reading - vpeak_off) - actual) / actual * 100
               for reading, actual in zip(vpeak, swing))


def read_tuning(path):
    """Fitted points of the model's parameter file: ((v0, v1, v2), {code: (f0, f1, f2)}), in V and Hz."""
    points, bands = None, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "points" and len(fields) == 4:
                points = tuple(float(value) for value in fields[1:])
            elif fields[0] == "band" and len(fields) == 6:
                bands[int(fields[1])] = tuple(float(value) for value in fields[2:5])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a points or band line: {line.strip()}") from None
    if points is None or sorted(bands) != list(range(8)):
        raise ValueError(f"{path}: not the points and all eight codes")
    return points, bands


def tuning_frequency(points, frequencies, vctrl):
    """The model's quadratic through three fitted points, f0 + d01 (V - v0) + c (V - v0)(V - v1)."""
    (v0, v1, v2), (f0, f1, f2) = points, frequencies
    d01 = (f1 - f0) / (v1 - v0)
    curve = ((f2 - f1) / (v2 - v1) - d01) / (v2 - v0)
    return f0 + d01 * (vctrl - v0) + curve * (vctrl - v0) * (vctrl - v1)


def _checked(bands):
    checked = []
    for code, band in enumerate(bands):
        try:
            low, high = (float(value) for value in band)
        except (TypeError, ValueError):
            raise ValueError(f"code {code}: {band!r} is not a pair of frequencies") from None
        if not (math.isfinite(low) and math.isfinite(high)):
            raise ValueError(f"code {code}: {band!r} is not finite")
        checked.append((low, high))
    return checked
