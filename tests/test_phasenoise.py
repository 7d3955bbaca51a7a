import math

import numpy as np
import pytest

from almo.phasenoise import fm_dbc_hz, leeson_dbc_hz, noise_factor, tank_from_impedance, total_dbc_hz

# Leeson term by hand, F = 3, T = 300 K, Rp = 265 ohm, V0 = 0.84 V, f0 = 2.4 GHz, Q = 8, fm = 1 MHz:
# 4 F k T Rp = 4 x 3 x 1.380649e-23 x 300 x 265 = 1.31714e-17
# / V0^2 = 1.31714e-17 / 0.7056 = 1.86669e-17
# (f0 / (2 Q fm))^2 = (2.4e9 / 1.6e7)^2 = 150^2 = 22500
# 10 log10(1.86669e-17 x 22500) = 10 log10(4.20006e-13) = -123.767 dBc/Hz
LEESON = dict(f0=2.4e9, fm=1e6, rp=265.0, q=8.0, v0=0.84, F=3.0, temperature_k=300.0)


def test_leeson_by_hand():
    assert leeson_dbc_hz(**LEESON) == pytest.approx(-123.767, abs=0.005)


@pytest.mark.parametrize("name, factor, change_db", [
    ("rp", 2, 3.010), ("rp", 0.5, -3.010),
    ("v0", 2, -6.021), ("v0", 0.5, 6.021),
    ("q", 2, -6.021), ("fm", 2, -6.021), ("f0", 2, 6.021),
    ("F", 2, 3.010), ("temperature_k", 2, 3.010),
])
def test_leeson_scaling(name, factor, change_db):
    changed = dict(LEESON, **{name: LEESON[name] * factor})
    assert leeson_dbc_hz(**changed) - leeson_dbc_hz(**LEESON) == pytest.approx(change_db, abs=0.005)
    assert abs(leeson_dbc_hz(**changed) - (-123.767)) > 2.9


def test_leeson_bad_input():
    with pytest.raises(ValueError):
        leeson_dbc_hz(**dict(LEESON, v0=0))
    with pytest.raises(ValueError):
        leeson_dbc_hz(**dict(LEESON, F=0.5))


def test_noise_factor_by_hand():
    # gamma pair 1.2, gamma tail 0.8, I 5 mA, Rp 265 ohm, V0 0.84 V, gm tail 30 mS
    # pair: 4 x 1.2 x 5e-3 x 265 / (pi x 0.84) = 6.36 / 2.63894 = 2.41006
    # tail: 0.8 x 4/9 x 0.03 x 265 = 2.82667
    # F = 1 + 2.41006 + 2.82667 = 6.23673
    assert noise_factor(1.2, 0.8, 5e-3, 265.0, 0.84, 0.03) == pytest.approx(6.23673, abs=1e-4)

    # gammas swapped: 1 + 4 x 0.8 x 5e-3 x 265 / (pi x 0.84) + 1.2 x 4/9 x 0.03 x 265 = 6.84671
    assert noise_factor(0.8, 1.2, 5e-3, 265.0, 0.84, 0.03) == pytest.approx(6.84671, abs=1e-4)


def test_noise_factor_without_devices():
    assert noise_factor(0, 0, 5e-3, 265.0, 0.84, 0.03) == 1


def test_fm_term_by_hand():
    # Kv 200 MHz/V, 1e-17 V^2/Hz on each anode, fm 1 MHz:
    # each anode 4e16 x 1e-17 / (4 x 1e12) = 1e-13, both 2e-13, 10 log10(2e-13) = -126.990 dBc/Hz
    assert fm_dbc_hz(200e6, [1e-17, 1e-17], 1e6) == pytest.approx(-126.990, abs=0.005)
    assert fm_dbc_hz(200e6, [1e-17], 1e6) == pytest.approx(-130.000, abs=0.005)
    assert fm_dbc_hz(400e6, [1e-17, 1e-17], 1e6) == pytest.approx(-120.969, abs=0.005)
    assert fm_dbc_hz(200e6, [1e-17, 1e-17], 2e6) == pytest.approx(-133.010, abs=0.005)


def test_fm_term_bad_input():
    with pytest.raises(ValueError):
        fm_dbc_hz(200e6, [], 1e6)
    with pytest.raises(ValueError):
        fm_dbc_hz(200e6, [-1e-17], 1e6)
    with pytest.raises(ValueError):
        fm_dbc_hz(0, [1e-17], 1e6)


def test_total():
    # 10 log10(1e-12 + 2e-13) = -119.208 dBc/Hz
    assert total_dbc_hz(-120.0, -126.990) == pytest.approx(-119.208, abs=0.005)
    assert total_dbc_hz(-126.990, -120.0) == pytest.approx(-119.208, abs=0.005)
    assert total_dbc_hz(-120.0, -120.0) == pytest.approx(-116.990, abs=0.005)


# tank from a parallel RLC sweep: peak at 1 / (2 pi sqrt(LC)), |Z| = R, bandwidth f0 / Q exactly

def rlc(r, inductance, f0, freq):
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * inductance)
    w = 2 * math.pi * freq
    return np.abs(1 / (1 / r + 1j * (w * capacitance - 1 / (w * inductance))))


@pytest.mark.parametrize("freq", [np.linspace(1.5e9, 3.5e9, 2001), np.logspace(9, 10, 1000)])
def test_tank_from_impedance(freq):
    # Q = R / (2 pi f0 L) = 265 / (2 pi x 2.4e9 x 2e-9) = 8.787
    f_peak, rp, q = tank_from_impedance(freq, rlc(265.0, 2e-9, 2.4e9, freq))
    assert f_peak == pytest.approx(2.4e9, rel=1e-3)
    assert rp == pytest.approx(265.0, rel=2e-3)
    assert q == pytest.approx(265.0 / (2 * math.pi * 2.4e9 * 2e-9), rel=5e-3)


def test_tank_edges():
    freq = np.linspace(2.0e9, 2.6e9, 601)
    with pytest.raises(ValueError, match="edge"):
        tank_from_impedance(freq, rlc(265.0, 2e-9, 2.7e9, freq))
    freq = np.linspace(2.3e9, 2.5e9, 201)
    with pytest.raises(ValueError, match="-3 dB"):
        tank_from_impedance(freq, rlc(265.0, 2e-9, 2.4e9, freq))
    with pytest.raises(ValueError):
        tank_from_impedance(freq[:-1], rlc(265.0, 2e-9, 2.4e9, freq))
