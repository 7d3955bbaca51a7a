"""Leeson estimate of the VCO phase noise.

ngspice has no periodic noise analysis, so the phase noise is estimated from
the tank (Rp, Q from an .ac), the swing from a transient and the device noise
from .noise at the operating point. The estimate leaves out flicker
up-conversion, the varactor diode's series loss and the pair's loss in the
tank .ac.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def noise_factor(gamma_pair, gamma_tail, i_tail, rp, v0, gm_tail):
    """Noise factor F of a differential LC oscillator for the Leeson estimate.

    F = 1 + 4 gamma I Rp / (pi V0) + gamma_tail (4/9) gm_tail Rp, from Rael and
    Abidi, Physical processes of phase noise in differential LC oscillators.
    """
    _positive(i_tail=i_tail, rp=rp, v0=v0)
    _non_negative(gamma_pair=gamma_pair, gamma_tail=gamma_tail, gm_tail=gm_tail)
    return 1 + 4 * gamma_pair * i_tail * rp / (math.pi * v0) + gamma_tail * (4 / 9) * gm_tail * rp


def leeson_dbc_hz(f0, fm, rp, q, v0, F, temperature_k):
    """Leeson estimate of the tank and device term in dBc/Hz at offset fm.

    10 log10[(4 F k T Rp / V0^2) (f0 / (2 Q fm))^2], V0 the differential peak.
    """
    _positive(f0=f0, fm=fm, rp=rp, q=q, v0=v0, temperature_k=temperature_k)
    if F < 1:
        raise ValueError(f"noise factor {F} is below 1")
    return 10 * math.log10(4 * F * BOLTZMANN * temperature_k * rp / v0 ** 2 * (f0 / (2 * q * fm)) ** 2)


def fm_dbc_hz(kv_hz_per_v, vn_v2_per_hz_list, fm):
    """Varactor bias noise converted to phase noise, in dBc/Hz at offset fm.

    Each anode steers half the tank, so each contributes Kv^2 vn^2 / (4 fm^2).
    """
    _positive(fm=fm)
    densities = np.asarray(vn_v2_per_hz_list, dtype=float)
    if densities.size == 0 or np.any(densities < 0) or not np.all(np.isfinite(densities)):
        raise ValueError(f"noise densities {vn_v2_per_hz_list!r} must be finite and not negative")
    total = float(np.sum(kv_hz_per_v ** 2 * densities / (4 * fm ** 2)))
    if total <= 0:
        raise ValueError("FM term is zero: no tuning gain or no noise")
    return 10 * math.log10(total)


def total_dbc_hz(leeson, fm):
    """Power sum of the Leeson term and the FM term, both in dBc/Hz."""
    return 10 * math.log10(10 ** (leeson / 10) + 10 ** (fm / 10))


def tank_from_impedance(freq, zmag):
    """Peak frequency, Rp and Q of the tank from |Z| of an .ac sweep.

    The peak is refined by a parabola through its three nearest points, the
    -3 dB points by linear interpolation.
    """
    freq = np.asarray(freq, dtype=float)
    zmag = np.asarray(zmag, dtype=float)
    if freq.shape != zmag.shape or freq.ndim != 1 or freq.size < 3:
        raise ValueError("freq and zmag must be equal 1-D sweeps of three or more points")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(zmag)):
        raise ValueError("freq must increase and zmag must be finite")

    # peak
    top = int(np.argmax(zmag))
    if top == 0 or top == freq.size - 1:
        raise ValueError(f"impedance peak at the sweep edge ({freq[top]:.6g} Hz)")
    a, b, c = np.polyfit(freq[top - 1:top + 2] - freq[top], zmag[top - 1:top + 2], 2)
    if a < 0:
        f_peak = freq[top] - b / (2 * a)
        rp = c - b ** 2 / (4 * a)
    else:
        f_peak, rp = freq[top], zmag[top]

    # half-power points
    level = rp / math.sqrt(2)
    lower = np.nonzero(zmag[:top] < level)[0]
    upper = np.nonzero(zmag[top:] < level)[0]
    if lower.size == 0 or upper.size == 0:
        raise ValueError("a -3 dB point of the tank lies outside the sweep")
    i = lower[-1]
    f_low = np.interp(level, zmag[i:i + 2], freq[i:i + 2])
    j = top + upper[0]
    f_high = np.interp(level, zmag[j - 1:j + 1][::-1], freq[j - 1:j + 1][::-1])
    return float(f_peak), float(rp), float(f_peak / (f_high - f_low))


def _positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"{name} = {value} must be positive")


def _non_negative(**values):
    for name, value in values.items():
        if not value >= 0:
            raise ValueError(f"{name} = {value} must not be negative")
