import math
from pathlib import Path

import numpy as np
import pytest

from almo import ngspice
from almo.phasenoise import tank_from_impedance
from almo.waveform import (WaveformError, amplitude, envelope_drift, frequency, read_wrdata,
                           require_span, startup_time)

CASES = Path(__file__).parent / "cases"
TANK = ["v(tankp)", "v(tankn)"]


def differential_sine(f, peak, step, stop=20e-9, common=1.8, phase=0.3):
    time = np.arange(0, stop + step / 2, step)
    half = 0.5 * peak * np.sin(2 * math.pi * f * time + phase)
    return time, common + half, common - half


# frequency and amplitude of known sines

@pytest.mark.parametrize("f", [2.4e9, 2.0e9])
@pytest.mark.parametrize("step", [1e-12, 5e-12])
def test_known_sine(f, step):
    time, vp, vn = differential_sine(f, 0.8, step)
    assert frequency(time, vp, vn, 4e-9, 20e-9) == pytest.approx(f, rel=5e-4)
    assert amplitude(time, vp, vn, 4e-9, 20e-9) == pytest.approx(0.8, rel=0.01)


@pytest.mark.parametrize("f", [2.4e9, 2.0e9])
def test_swapped_tank_nodes(f):
    time, vp, vn = differential_sine(f, 0.8, 5e-12)
    assert frequency(time, vn, vp, 4e-9, 20e-9) == pytest.approx(f, rel=5e-4)
    assert amplitude(time, vn, vp, 4e-9, 20e-9) == pytest.approx(0.8, rel=0.01)


def test_no_half_or_double_frequency():
    time, vp, vn = differential_sine(2.4e9, 0.8, 5e-12)

    # the pair's common mode runs at twice the tank frequency
    common_mode = 0.15 * np.sin(2 * math.pi * 4.8e9 * time)
    measured = frequency(time, vp + common_mode, vn + common_mode, 4e-9, 20e-9)
    assert measured == pytest.approx(2.4e9, rel=5e-4)
    assert abs(measured - 1.2e9) > 1e9 and abs(measured - 4.8e9) > 2e9


def test_second_harmonic_distortion():
    time, vp, vn = differential_sine(2.4e9, 0.8, 5e-12)
    distortion = 0.1 * np.sin(2 * math.pi * 4.8e9 * time)
    assert frequency(time, vp + distortion, vn, 4e-9, 20e-9) == pytest.approx(2.4e9, rel=5e-4)


def test_uneven_time_steps():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(1e-12, 5e-12, 8000))
    half = 0.4 * np.sin(2 * math.pi * 2.4e9 * time)
    assert frequency(time, 1.8 + half, 1.8 - half, 4e-9, 20e-9) == pytest.approx(2.4e9, rel=5e-4)
    assert amplitude(time, 1.8 + half, 1.8 - half, 4e-9, 20e-9) == pytest.approx(0.8, rel=0.01)


def test_amplitude_is_differential_peak_not_peak_to_peak():
    time, vp, vn = differential_sine(2.4e9, 1.2, 5e-12)
    assert amplitude(time, vp, vn, 4e-9, 20e-9) == pytest.approx(1.2, rel=0.01)
    assert amplitude(time, vp, np.full_like(vp, 1.8), 4e-9, 20e-9) == pytest.approx(0.6, rel=0.01)


def test_no_oscillation():
    time = np.arange(0, 20e-9, 5e-12)
    decaying = 0.2 * np.exp(-time / 0.5e-9) * np.sin(2 * math.pi * 2.4e9 * time)
    with pytest.raises(WaveformError, match="no oscillation"):
        frequency(time, 1.8 + decaying, 1.8 - decaying, 4e-9, 20e-9 - 5e-12)
    with pytest.raises(WaveformError, match="no oscillation"):
        amplitude(time, 1.8 + decaying, 1.8 - decaying, 4e-9, 20e-9 - 5e-12)
    with pytest.raises(WaveformError, match="no oscillation"):
        amplitude(time, np.full_like(time, 1.8), np.full_like(time, 1.8), 4e-9, 19e-9)


def test_window_outside_record():
    time, vp, vn = differential_sine(2.4e9, 0.8, 5e-12, stop=12e-9)
    with pytest.raises(WaveformError, match="ends at"):
        frequency(time, vp, vn, 4e-9, 16e-9)
    with pytest.raises(WaveformError):
        amplitude(time, vp, vn, 8e-9, 4e-9)


def test_envelope_drift():
    time, vp, vn = differential_sine(2.4e9, 0.8, 5e-12)
    assert abs(envelope_drift(time, vp, vn, 4e-9, 20e-9)) < 1e-3

    # 1.5% per ns growth, window centres 8 ns apart
    growth = np.exp(0.015e9 * (time - 12e-9))
    drift = envelope_drift(time, 1.8 + (vp - 1.8) * growth, 1.8 + (vn - 1.8) * growth, 4e-9, 20e-9)
    assert drift == pytest.approx(math.exp(0.015 * 8) - 1, rel=0.05)
    drift = envelope_drift(time, 1.8 + (vp - 1.8) / growth, 1.8 + (vn - 1.8) / growth, 4e-9, 20e-9)
    assert drift == pytest.approx(math.exp(-0.015 * 8) - 1, rel=0.05)


# start-up against a logistic envelope

def growing_sine(t_middle, tau, final=0.8, f=2.4e9, step=2e-12, stop=200e-9):
    time = np.arange(0, stop, step)
    envelope = final / (1 + np.exp(-(time - t_middle) / tau))
    half = 0.5 * envelope * np.sin(2 * math.pi * f * time)
    return time, 1.8 + half, 1.8 - half


def test_startup_time():
    # the envelope reaches 90% at t_middle + tau ln 9 = 100 + 2 x 2.197 = 104.39 ns
    # A cycle counts from its later extreme, up to 1.25 periods after the envelope.
    period = 1 / 2.4e9
    time, vp, vn = growing_sine(100e-9, 2e-9)
    expected = 100e-9 + 2e-9 * math.log(9) - 50e-9
    measured = startup_time(time, vp, vn, 50e-9, 0.8)
    assert expected <= measured <= expected + 1.25 * period

    # half of final at t_middle
    measured = startup_time(time, vp, vn, 50e-9, 0.8, share=0.5)
    assert 50e-9 <= measured <= 50e-9 + 1.25 * period


def test_startup_time_scales_with_envelope():
    slow = startup_time(*growing_sine(100e-9, 4e-9), 50e-9, 0.8)
    fast = startup_time(*growing_sine(100e-9, 2e-9), 50e-9, 0.8)
    assert slow - fast == pytest.approx(2e-9 * math.log(9), abs=0.5e-9)


def test_startup_never_reaches():
    time, vp, vn = growing_sine(100e-9, 2e-9, final=0.5)
    with pytest.raises(WaveformError, match="no cycle"):
        startup_time(time, vp, vn, 50e-9, 0.8)


# wrdata files

def test_read_good_file():
    data = read_wrdata(CASES / "wrdata_good.txt", TANK)
    assert set(data) == {"time", "v(tankp)", "v(tankn)"}
    assert len(data["time"]) == 801
    assert data["time"][-1] == pytest.approx(4e-9)
    assert frequency(data["time"], data["v(tankp)"], data["v(tankn)"], 0.5e-9, 4e-9) == pytest.approx(
        2.4e9, rel=5e-4)
    assert amplitude(data["time"], data["v(tankp)"], data["v(tankn)"], 0.5e-9, 4e-9) == pytest.approx(
        0.8, rel=0.01)


@pytest.mark.parametrize("name, message", [
    ("wrdata_truncated.txt", "truncated"),
    ("wrdata_cut_field.txt", "truncated"),
    ("wrdata_short_row.txt", "line 201 has 2 fields"),
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_backwards.txt", "does not increase"),
    ("wrdata_missing.txt", "no such file"),
])
def test_bad_files(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, TANK)


def test_ac_file():
    data = read_wrdata(CASES / "wrdata_ac.txt", ["mag(v(tankp,tankn))"])
    assert list(data) == ["frequency", "mag(v(tankp,tankn))"]
    f_peak, rp, q = tank_from_impedance(data["frequency"], data["mag(v(tankp,tankn))"])
    assert f_peak == pytest.approx(2.4e9, rel=1e-3)
    assert rp == pytest.approx(265, rel=2e-3)
    assert q == pytest.approx(265 / (2 * math.pi * 2.4e9 * 2e-9), rel=5e-3)


def test_complex_column():
    with pytest.raises(WaveformError, match="twice"):
        read_wrdata(CASES / "wrdata_complex.txt", ["v(tankp,tankn)"])


def test_missing_column():
    with pytest.raises(WaveformError, match="not in header"):
        read_wrdata(CASES / "wrdata_good.txt", ["v(tankp)", "v(lop)"])


def test_require_span():
    data = read_wrdata(CASES / "wrdata_good.txt", TANK)
    require_span(data["time"], 4e-9)
    with pytest.raises(WaveformError):
        require_span(data["time"], 4.1e-9)


def test_real_ngspice_file(tmp_path):
    ngspice.run(CASES / "sine_wrdata.sp", tmp_path, timeout_s=60)
    data = read_wrdata(tmp_path / "sine.txt", TANK)
    require_span(data["time"], 10e-9)
    assert frequency(data["time"], data["v(tankp)"], data["v(tankn)"], 2e-9, 10e-9) == pytest.approx(
        2.4e9, rel=5e-4)
    assert amplitude(data["time"], data["v(tankp)"], data["v(tankn)"], 2e-9, 10e-9) == pytest.approx(
        0.8, rel=0.01)
