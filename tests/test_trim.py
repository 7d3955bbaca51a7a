import math
import random
from pathlib import Path

import pytest

from almo.bands import read_tuning, tuning_frequency
from almo.trim import DIVIDE, REFCLK, WINDOW, TrimError, count_frequency, trim


class Vco:
    """Synthetic VCO: code c spans bottom(c) to bottom(c) + span over VCTRL 0.5 to 1.3 V.

    shape "linear", "concave" (gain falls toward 1.3 V, 75% of the band below
    0.9 V) or "convex" (gain falls toward 0.5 V, 25% below 0.9 V).
    """

    def __init__(self, shape="linear", top=2.65e9, step=0.10e9, span=0.15e9, dead=()):
        self.shape = shape
        self.top = top
        self.step = step
        self.span = span
        self.dead = set(dead)
        self.calls = []

    def __call__(self, code, vctrl):
        assert 0.5 - 1e-12 <= vctrl <= 1.3 + 1e-12
        self.calls.append((code, round(vctrl, 9)))
        if code in self.dead:
            return None
        x = (vctrl - 0.5) / 0.8
        share = {"linear": x, "concave": x * (2 - x), "convex": x * x}[self.shape]
        return self.top - code * self.step + self.span * share


def check_runs(vco, result):
    assert result.runs == len(vco.calls) == len(result.history)
    assert len(set(vco.calls)) == len(vco.calls)


def test_direct():
    # code 3 at 0.9 V: 2.35 + 0.075 = 2.425 GHz (25 MHz off), code 4 2.325 GHz (75 MHz off)
    # 2.40 GHz needs x = 1/3, VCTRL = 0.5 + 0.8 / 3 = 0.7667 V
    vco = Vco("linear")
    result = trim(vco)
    assert (result.code, result.branch) == (3, "direct")
    assert result.vctrl == pytest.approx(0.5 + 0.8 / 3, abs=0.01)
    assert abs(result.frequency - 2.40e9) <= 1e6
    check_runs(vco, result)
    assert result.runs <= 6


def test_neighbour_when_secant_leaves_high():
    # code 4 at 0.9 V: 2.25 + 0.1125 = 2.3625 GHz (47.5 MHz off), code 3 2.4625 (52.5 MHz off)
    # code 4 ends at 2.40 GHz < 2.41, so code 3: x (2 - x) = 0.4, x = 0.2254, VCTRL = 0.680 V
    vco = Vco("concave")
    result = trim(vco, target=2.41e9)
    assert (result.code, result.branch) == (3, "neighbour")
    assert result.vctrl == pytest.approx(0.680, abs=0.01)
    assert abs(result.frequency - 2.41e9) <= 1e6
    assert result.history[3][0] == 4
    check_runs(vco, result)
    assert result.runs <= 10


def test_neighbour_when_secant_leaves_low():
    # code 3 at 0.9 V: 2.35 + 0.0375 = 2.3875 GHz (47.5 MHz off), code 4 2.2875 (52.5 MHz off)
    # code 3 starts at 2.35 GHz > 2.34, so code 4: x^2 = 0.6, x = 0.7746, VCTRL = 1.120 V
    vco = Vco("convex")
    result = trim(vco, target=2.34e9)
    assert (result.code, result.branch) == (4, "neighbour")
    assert result.vctrl == pytest.approx(1.120, abs=0.01)
    assert abs(result.frequency - 2.34e9) <= 1e6
    check_runs(vco, result)
    assert result.runs <= 10


def test_hit_at_start():
    vco = Vco("linear", top=2.325e9)
    result = trim(vco)
    assert (result.code, result.vctrl, result.branch) == (0, 0.9, "direct")
    assert result.runs <= 4


def test_above_every_band():
    vco = Vco("linear")
    with pytest.raises(TrimError, match="above the range.*best code 0 at 1.1000 V"):
        trim(vco, target=3.0e9)


def test_below_every_band():
    vco = Vco("linear")
    with pytest.raises(TrimError, match="below the range.*best code 7 at 0.7000 V"):
        trim(vco, target=1.5e9)


def test_gap_between_bands():
    # bands 0.10 GHz wide, 0.15 GHz apart: code 2 spans 2.35 to 2.45, code 3 2.20 to 2.30
    vco = Vco("linear", top=2.65e9, step=0.15e9, span=0.10e9)
    with pytest.raises(TrimError, match="no code reaches"):
        trim(vco, target=2.325e9)


def test_run_budget():
    vco = Vco("concave")
    with pytest.raises(TrimError, match="4 runs spent"):
        trim(vco, target=2.41e9, max_runs=4)
    assert len(vco.calls) == 4


def test_dead_codes():
    vco = Vco("linear", dead={6, 7})
    result = trim(vco)
    assert (result.code, result.branch) == (3, "direct")

    vco = Vco("linear", dead=range(8))
    with pytest.raises(TrimError, match="no code oscillates"):
        trim(vco)



@pytest.mark.parametrize("shape", ["linear", "concave", "convex"])
def test_every_target_in_coverage(shape):
    # bands overlap by a third, so every target from 2.00 to 2.78 GHz has a code
    for step in range(40):
        target = 2.00e9 + step * 0.02e9
        vco = Vco(shape)
        result = trim(vco, target=target)
        check_runs(vco, result)
        assert result.runs <= 10
        assert abs(result.frequency - target) <= 1e6
        assert abs(vco(result.code, result.vctrl) - target) <= 1e6


def whole_counts(measure):
    def read(code, vctrl):
        frequency = measure(code, vctrl)
        return None if frequency is None else count_frequency(math.floor(frequency / count_frequency(1)))
    return read


def test_equal_readings_inside_the_band():
    # 2.764 GHz is 1105.6 counts, and code 0 reads 1105 at both 1.100 and 1.108 V
    vco = Vco("linear")
    result = trim(whole_counts(vco), target=2.764e9, tolerance=count_frequency(0.5))
    assert (result.code, result.branch) == (0, "direct")
    assert abs(result.frequency - 2.764e9) <= count_frequency(0.5)
    assert 0 <= vco(result.code, result.vctrl) - result.frequency < count_frequency(1)
    readings = [point[2] for point in result.history if point[0] == 0]
    assert any(first == second for first, second in zip(readings, readings[1:]))


def test_equal_readings_at_the_range_end():
    # code 1 flattens at 2.395 GHz from 1.1 V, so it reads the same at 1.1667 and 1.3 V; code 0 holds the target
    def plateau(code, vctrl):
        if code == 1:
            return min(2.38e9 + 0.075e9 * (vctrl - 0.9), 2.395e9)
        return 2.45e9 - 0.1e9 * code + 0.2e9 * (vctrl - 0.9)

    result = trim(plateau)
    assert (result.code, result.branch) == (0, "neighbour")
    assert [(code, round(vctrl, 4)) for code, vctrl, _ in result.history[3:7]] == [
        (1, 1.1), (1, 1.1667), (1, 1.3), (0, 0.7)]
    assert abs(result.frequency - 2.40e9) <= 1e6


# counter readings of the extracted macro's tuning curves


CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss_cold_lv", "ss_hot_hv", "ff_cold_lv")
TRIMS = 300


class PhasedCounter:
    """Whole-count readings of a tuning table, with the window's phase drawn anew for each reading.

    A tester's REFCLK runs asynchronous to the VCO, so each window opens at a random point of a DIVOUT
    cycle and COUNT is floor(cycles + phase), within one count of the ideal.
    """

    def __init__(self, path, seed):
        self.points, self.bands = read_tuning(path)
        self.random = random.Random(seed)

    def frequency(self, code, vctrl):
        return tuning_frequency(self.points, self.bands[code], vctrl)

    def cycles(self, code, vctrl):
        return self.frequency(code, vctrl) / DIVIDE * WINDOW / REFCLK

    def __call__(self, code, vctrl):
        return count_frequency(math.floor(self.cycles(code, vctrl) + self.random.random()))


def nearest_code(counter, target=2.40e9):
    # the code nearest the target at 0.9 V among those that reach it inside 0.5 to 1.3 V
    reaching = [code for code in range(8)
                if counter.frequency(code, 0.5) < target < counter.frequency(code, 1.3)]
    distances = sorted((abs(counter.frequency(code, 0.9) - target), code) for code in reaching)
    assert distances, "no code reaches the target"
    if len(distances) > 1:
        assert distances[1][0] - distances[0][0] > 2 * count_frequency(1), "two codes nearly as near"
    return distances[0][1]


@pytest.mark.parametrize("corner", CORNERS)
def test_trims_with_asynchronous_windows(corner):
    table = CASES / f"tuning_{corner}.txt"
    counter = PhasedCounter(table, seed=CORNERS.index(corner) + 1)
    nearest = nearest_code(counter)
    failed, elsewhere = [], []
    for number in range(TRIMS):
        try:
            result = trim(counter, tolerance=count_frequency(0.5))
        except TrimError as error:
            failed.append(f"trim {number}: {error}")
            continue
        assert abs(counter.cycles(result.code, result.vctrl) - 960) < 1
        assert 0.5 <= result.vctrl <= 1.3 and result.runs <= 12
        if result.code != nearest:
            elsewhere.append(f"trim {number}: code {result.code} at {result.vctrl:.4f} V")
    print(f"{corner}: {len(failed)} of {TRIMS} trims ended without a code, {len(elsewhere)} off code {nearest}")
    assert not failed, "\n".join(failed)
    assert not elsewhere, "\n".join(elsewhere)
