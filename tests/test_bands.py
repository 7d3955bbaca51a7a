from pathlib import Path

import pytest

from almo.bands import (codes_oscillating, coverage, detector_error_pct, overlap_pct, read_tuning,
                        tuning_frequency)

CASES = Path(__file__).parent / "cases"
GHZ = 1e9


def ghz(pairs):
    return [(low * GHZ, high * GHZ) for low, high in pairs]


# overlap, worst pair first and last

def test_overlap_worst_at_first_pair():
    # code 0-1: 2.70 - 2.64 = 0.06 of the smaller range 0.16 -> 37.5%
    # code 1-2: 2.60 - 2.50 = 0.10 of the smaller range 0.16 -> 62.5%
    bands = ghz([(2.64, 2.80), (2.50, 2.70), (2.44, 2.60)])
    assert overlap_pct(bands) == pytest.approx(100 * 0.06 / 0.16, rel=1e-9)


def test_overlap_worst_at_last_pair():
    # code 0-1: 2.70 - 2.60 = 0.10 of 0.20 -> 50%
    # code 1-2: 2.55 - 2.50 = 0.05 of the smaller range 0.15 -> 33.3%
    bands = ghz([(2.60, 2.80), (2.50, 2.70), (2.40, 2.55)])
    assert overlap_pct(bands) == pytest.approx(100 / 3, rel=1e-9)


def test_overlap_of_smaller_band():
    # 2.70 - 2.60 = 0.10 shared, bands of 0.20 and 0.40: 50%, not 25%
    assert overlap_pct(ghz([(2.60, 2.80), (2.30, 2.70)])) == pytest.approx(50.0, rel=1e-9)


def test_gap_is_negative():
    # 2.58 - 2.60 = -0.02 of 0.20 -> -10%
    bands = ghz([(2.60, 2.80), (2.38, 2.58), (2.20, 2.40)])
    assert overlap_pct(bands) == pytest.approx(-10.0, rel=1e-9)


def test_overlap_bad_input():
    with pytest.raises(ValueError):
        overlap_pct(ghz([(2.6, 2.8)]))
    with pytest.raises(ValueError):
        overlap_pct(ghz([(2.6, 2.8), (2.6, 2.5)]))
    with pytest.raises(ValueError):
        overlap_pct(ghz([(2.6, 2.8), (2.6, 2.6)]))
    with pytest.raises(ValueError):
        overlap_pct([(2.6e9, 2.8e9), (None, 2.7e9)])
    with pytest.raises(ValueError, match="fall"):
        overlap_pct(ghz([(2.4, 2.6), (2.5, 2.7)]))


# coverage

def test_coverage_picks_extremes_anywhere():
    assert coverage(ghz([(2.60, 2.80), (2.50, 2.70), (2.20, 2.40)])) == (2.20 * GHZ, 2.80 * GHZ)
    assert coverage(ghz([(2.50, 2.70), (2.60, 2.90), (2.20, 2.40), (2.30, 2.45)])) == (2.20 * GHZ, 2.90 * GHZ)
    assert coverage(ghz([(2.50, 2.70), (2.10, 2.40), (2.30, 2.75)])) == (2.10 * GHZ, 2.75 * GHZ)


def test_coverage_bad_input():
    with pytest.raises(ValueError):
        coverage([])
    with pytest.raises(ValueError):
        coverage([(2.6e9, None)])


def test_codes_oscillating():
    results = [(2.6e9, 2.8e9), (None, 2.7e9), (2.4e9, None), (None, None), (2.2e9, 2.4e9)]
    assert codes_oscillating(results) == 2
    assert codes_oscillating([]) == 0


# detector one-point trim

def test_detector_error():
    # offset 1.00 V, trimmed at index 1: scale = 0.8 / (1.40 - 1.00) = 2
    # estimates 2 x 0.35 = 0.70 (actual 0.60, 16.7%), 0.80 (0%), 2 x 0.50 = 1.00 (actual 1.10, 9.1%)
    vpeak = [1.35, 1.40, 1.50]
    swing = [0.60, 0.80, 1.10]
    assert detector_error_pct(1.00, vpeak, swing, 1) == pytest.approx(100 / 6, rel=1e-9)

    # worst at the last entry when trimmed at index 0: scale 0.6 / 0.35
    # 0.8 -> 0.6857 (14.3%), 1.1 -> 0.8571 (22.1%)
    assert detector_error_pct(1.00, vpeak, swing, 0) == pytest.approx(
        100 * (1.1 - 0.6 / 0.35 * 0.5) / 1.1, rel=1e-9)


def test_detector_exact():
    vpeak = [1.2 + 0.5 * s for s in (0.6, 0.8, 1.0)]
    assert detector_error_pct(1.2, vpeak, [0.6, 0.8, 1.0], 2) == pytest.approx(0, abs=1e-9)


def test_detector_bad_input():
    with pytest.raises(ValueError):
        detector_error_pct(1.5, [1.4, 1.45], [0.6, 0.8], 0)
    with pytest.raises(ValueError):
        detector_error_pct(1.0, [1.4], [0.6, 0.8], 0)


# the model's parameter files


def test_read_tuning():
    points, bands = read_tuning(CASES / "tuning_tt.txt")
    assert points == (0.5, 0.9, 1.3)
    assert sorted(bands) == list(range(8))
    assert bands[3] == (2.249262362e9, 2.361468972e9, 2.431546946e9)


def test_read_tuning_fails_on_a_missing_code():
    with pytest.raises(ValueError, match="all eight codes"):
        read_tuning(CASES / "model_params_short.txt")


def test_read_tuning_fails_on_a_garbled_line(tmp_path):
    lines = (CASES / "model_params.txt").read_text().splitlines()
    lines[5] = lines[5].replace("2.48e9", "2.48x9")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 6"):
        read_tuning(garbled)


def test_tuning_frequency():
    points = (0.5, 0.9, 1.3)
    frequencies = (2.17e9, 2.27e9, 2.35e9)
    for vctrl, frequency in zip(points, frequencies):
        assert tuning_frequency(points, frequencies, vctrl) == pytest.approx(frequency, rel=1e-12)
    # d01 250 MHz/V, c -62.5 MHz/V^2: 2.17 + 0.05 + 0.0025 GHz at 0.7 V
    assert tuning_frequency(points, frequencies, 0.7) == pytest.approx(2.2225e9, rel=1e-12)
