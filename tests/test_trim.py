import pytest

from almo.trim import TrimError, trim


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
