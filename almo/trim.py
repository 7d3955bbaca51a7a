import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# tester's counter settings for the trim: 160 cycles of 25 MHz, 6.4 us, 2.5 MHz a count
REFCLK = 25e6
WINDOW = 160
DIVIDE = 16


class TrimError(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    vctrl: float
    frequency: float
    runs: int
    branch: str
    history: list = field(default_factory=list)


class _Probe:
    """measure() behind a cache and a run budget, with the history of runs."""

    def __init__(self, measure, max_runs, target):
        self.measure = measure
        self.max_runs = max_runs
        self.target = target
        self.cache = {}
        self.history = []

    def __call__(self, code, vctrl):
        key = (code, round(vctrl, 9))
        if key in self.cache:
            return self.cache[key]
        if len(self.history) >= self.max_runs:
            raise TrimError(f"{self.max_runs} runs spent before reaching the target, {self.best()}")
        frequency = self.measure(code, vctrl)
        if frequency is not None:
            frequency = float(frequency)
            if not math.isfinite(frequency) or frequency <= 0:
                raise TrimError(f"code {code} at {vctrl:.4f} V: measured {frequency} Hz")
        self.cache[key] = frequency
        self.history.append((code, vctrl, frequency))
        return frequency

    def best(self):
        points = [point for point in self.history if point[2] is not None]
        if not points:
            return "no run oscillated"
        code, vctrl, frequency = min(points, key=lambda point: abs(point[2] - self.target))
        return f"best code {code} at {vctrl:.4f} V gives {frequency / 1e9:.6f} GHz"


def trim(measure, codes=range(8), target=2.40e9, vstart=0.9, vlow=0.5, vhigh=1.3,
         tolerance=1e6, max_runs=12):
    """Find a band code and a control voltage that put the tank at target.

    measure(code, vctrl) returns the tank frequency in Hz, or None when the run
    did not oscillate. The frequency falls as the code rises and rises with
    vctrl. Raises TrimError when no code reaches the target inside
    [vlow, vhigh] or max_runs is spent.
    """
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to trim over")
    if not vlow <= vstart <= vhigh:
        raise ValueError(f"start {vstart} V is outside {vlow} to {vhigh} V")
    probe = _Probe(measure, max_runs, target)

    # binary search for the codes around the target at vstart
    # A code that does not oscillate is taken to lie below the target, because the
    # lowest bands have the smallest tank resistance and so the least loop gain.
    above, below = -1, len(codes)
    while below - above > 1:
        middle = (above + below) // 2
        frequency = probe(codes[middle], vstart)
        if frequency is not None and frequency >= target:
            above = middle
        else:
            below = middle
    candidates = [index for index in (above, below)
                  if 0 <= index < len(codes) and probe(codes[index], vstart) is not None]
    if not candidates:
        raise TrimError(f"no code oscillates at {vstart} V, {probe.best()}")
    first = min(candidates, key=lambda index: abs(probe(codes[index], vstart) - target))

    # secant on vctrl, then a neighbouring code once per direction
    index = first
    visited = {first}
    moved = set()
    while True:
        outcome = _secant(probe, codes[index], target, vstart, vlow, vhigh, tolerance)
        if isinstance(outcome, tuple):
            vctrl, frequency = outcome
            return TrimResult(codes[index], vctrl, frequency, len(probe.history),
                              "direct" if index == first else "neighbour", list(probe.history))

        # above vhigh the band is too low, so go one code up in frequency
        direction = -1 if outcome == "high" else 1
        if direction in moved or index + direction in visited or not 0 <= index + direction < len(codes):
            raise TrimError(
                f"no code reaches {target / 1e9:.6f} GHz inside {vlow} to {vhigh} V "
                f"(code {codes[index]} needs VCTRL {'above' if outcome == 'high' else 'below'} the range), "
                f"{probe.best()}")
        moved.add(direction)
        index += direction
        visited.add(index)


def _secant(probe, code, target, vstart, vlow, vhigh, tolerance):
    """Secant on vctrl for one code.

    Returns (vctrl, frequency) on a hit, or "high" or "low" when the target
    needs a vctrl above or below the range.
    """
    v0 = vstart
    f0 = probe(code, v0)
    if f0 is None:
        raise TrimError(f"code {code} does not oscillate at {vstart} V, {probe.best()}")
    if abs(f0 - target) <= tolerance:
        return v0, f0

    # second point 0.2 V toward the target
    rising = f0 < target
    v1 = min(max(v0 + (0.2 if rising else -0.2), vlow), vhigh)
    if v1 == v0:
        return "high" if rising else "low"
    f1 = probe(code, v1)

    # nearest readings below and above the target
    below = (v0, f0) if rising else None
    above = None if rising else (v0, f0)

    for _ in range(probe.max_runs):
        if f1 is None:
            return "high" if v1 > v0 else "low"
        if abs(f1 - target) <= tolerance:
            return v1, f1
        if f1 < target:
            below = max(below or (v1, f1), (v1, f1))
        else:
            above = min(above or (v1, f1), (v1, f1))

        if below and above:
            # secant between the bracket's ends, because readings a count apart give a slope that can
            # leave the bracket or land on a point already read
            (v0, f0), (v1, f1) = below, above
        elif f1 == f0:
            # near the target a step is about one count, so equal readings say nothing of the slope. double
            # the step toward the target, and take equal readings for the band's end only at the range's end
            v2 = min(max(v1 + math.copysign(2 * abs(v1 - v0), target - f1), vlow), vhigh)
            if v2 == v1:
                return "high" if f1 < target else "low"
            v0, f0 = v1, f1
            v1, f1 = v2, probe(code, v2)
            continue

        slope = (f1 - f0) / (v1 - v0)
        if slope <= 0:
            raise TrimError(f"code {code}: frequency does not rise with VCTRL between "
                            f"{v0:.4f} and {v1:.4f} V, {probe.best()}")
        v2 = v1 + (target - f1) / slope
        if v2 > vhigh:
            return "high"
        if v2 < vlow:
            return "low"
        v0, f0 = v1, f1
        v1, f1 = v2, probe(code, v2)
    raise TrimError(f"code {code}: secant did not converge, {probe.best()}")


def count_frequency(count, window=WINDOW, refclk=REFCLK):
    """Tank frequency from a counter reading, f = 16 COUNT f_REFCLK / WINDOW."""
    return DIVIDE * count * refclk / window


class ModelCounter:
    """Counter readings of the real-number model in Icarus, as the tester takes them.

    The model (model/almo_vco.sv) reads its parameters from params, and
    model/almo_tester.sv runs one window of the counter at a code and control
    voltage. Calling the object returns the frequency from COUNT.
    """

    SOURCES = ("model/almo_vco.sv", "model/almo_tester.sv", "rtl/almo_counter.sv")
    NAMES = ("band", "vctrl", "window", "refclk_mhz", "count", "frequency", "swing", "gain", "divout_frequency")

    def __init__(self, params, workdir, window=WINDOW, refclk=REFCLK):
        self.params = Path(params).resolve()
        self.workdir = Path(workdir)
        self.window = window
        self.refclk = refclk
        self.readings = []
        if not self.params.is_file():
            raise TrimError(f"{self.params}: no model parameters")
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.program = self.workdir / "almo_tester.vvp"
        command = ["iverilog", "-g2012", "-o", str(self.program)] + [str(ROOT / source) for source in self.SOURCES]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise TrimError(f"iverilog failed: {done.stderr.strip()}")

    def read(self, code, vctrl):
        command = ["vvp", "-n", str(self.program), f"+almo_params={self.params}", f"+band={code}",
                   f"+vctrl={vctrl:.6f}", f"+window={self.window}", f"+refclk_mhz={self.refclk / 1e6:.6f}"]
        done = subprocess.run(command, capture_output=True, text=True, cwd=self.workdir)
        if done.returncode != 0:
            raise TrimError(f"model run at code {code}, {vctrl:.4f} V failed: {done.stdout.strip()} "
                            f"{done.stderr.strip()}")
        values = {}
        for name in self.NAMES:
            found = re.findall(rf"^{name} = (\S+)$", done.stdout, re.MULTILINE)
            if len(found) != 1:
                raise TrimError(f"model run at code {code}, {vctrl:.4f} V printed no single {name}")
            values[name] = float(found[0])
        if not values["frequency"] > 0:
            raise TrimError(f"model run at code {code}, {vctrl:.4f} V printed no frequency")
        self.readings.append(values)
        return values

    def __call__(self, code, vctrl):
        count = self.read(code, vctrl)["count"]
        return count_frequency(count, self.window, self.refclk) if count > 0 else None
