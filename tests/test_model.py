import shutil
from pathlib import Path

import pytest

from almo.bands import tuning_frequency
from almo.trim import ModelCounter, TrimError, count_frequency, trim

CASES = Path(__file__).parent / "cases"
PARAMS = CASES / "model_params.txt"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is needed")


def test_count_formula():
    # 960 counts of a 6.4 us window are 2.40 GHz, 2.5 MHz a count
    assert count_frequency(960) == pytest.approx(2.40e9, rel=1e-12)
    assert count_frequency(1) == pytest.approx(2.5e6, rel=1e-12)


@pytest.mark.parametrize("vctrl", [0.5, 0.9, 1.3])
def test_model_through_fitted_points(tmp_path, vctrl):
    counter = ModelCounter(PARAMS, tmp_path)
    reading = counter.read(3, vctrl)
    expected = {0.5: 2.31e9, 0.9: 2.41e9, 1.3: 2.49e9}[vctrl]
    assert reading["frequency"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("vctrl", [0.7, 1.1])
def test_model_between_points(tmp_path, vctrl):
    counter = ModelCounter(PARAMS, tmp_path)
    reading = counter.read(5, vctrl)
    expected = tuning_frequency((0.5, 0.9, 1.3), (2.17e9, 2.27e9, 2.35e9), vctrl)
    assert reading["frequency"] == pytest.approx(expected, rel=1e-9)
    # gain d01 + c (2V - v0 - v1), with d01 = 250 MHz/V and c = -62.5 MHz/V^2
    assert reading["gain"] == pytest.approx(2.5e8 - 6.25e7 * (2 * vctrl - 1.4), rel=1e-9)
    assert reading["swing"] == pytest.approx(0.75, rel=1e-9)


def test_divider_output_is_a_sixteenth(tmp_path):
    counter = ModelCounter(PARAMS, tmp_path)
    reading = counter.read(0, 1.3)
    assert reading["divout_frequency"] * 16 == pytest.approx(reading["frequency"], rel=1e-5)


def test_count_within_one_of_ideal(tmp_path):
    counter = ModelCounter(PARAMS, tmp_path)
    reading = counter.read(2, 1.0)
    ideal = reading["frequency"] / 16 * 160 / 25e6
    assert abs(reading["count"] - ideal) <= 1


def test_trim_on_the_model(tmp_path):
    # 2.40 GHz lies on code 3 near 0.86 V and on code 2 near 0.68 V; the binary search at 0.9 V lands on code 3
    counter = ModelCounter(PARAMS, tmp_path)
    result = trim(counter, tolerance=count_frequency(0.5))
    assert result.code == 3
    assert 0.8 < result.vctrl < 0.9
    assert result.frequency == count_frequency(960)
    assert counter.read(result.code, result.vctrl)["frequency"] == pytest.approx(2.40e9, abs=count_frequency(1))


def test_missing_code_fails(tmp_path):
    counter = ModelCounter(CASES / "model_params_short.txt", tmp_path)
    with pytest.raises(TrimError, match="failed"):
        counter.read(0, 0.9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError, match="no model parameters"):
        ModelCounter(tmp_path / "absent.txt", tmp_path)
