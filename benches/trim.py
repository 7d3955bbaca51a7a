"""Trim to 2.40 GHz at one corner, then swing, supply current and the phase-noise estimate there.

Run by signoff as a command bench; prints its figures as 'name = number'.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from almo import macro, phasenoise, trim  # noqa: E402

TARGET = 2.40e9
OFFSET = 1e6


def main():
    kit = macro.Kit.from_environment()
    runs = {}

    def measure(code, vctrl):
        run = macro.settled(kit, f"code{code}_{vctrl:.4f}v", code, vctrl)
        runs[code, round(vctrl, 9)] = run
        state = f"{run.frequency / 1e9:.5f} GHz" if run.oscillating else "no oscillation"
        print(f"code {code} at {vctrl:.4f} V: {state}")
        return run.frequency if run.oscillating else None

    result = trim.trim(measure, target=TARGET)
    run = runs[result.code, round(result.vctrl, 9)]
    print(f"trimmed: code {result.code} at {result.vctrl:.4f} V, {result.frequency / 1e9:.5f} GHz, "
          f"{result.runs} runs, {result.branch} code")

    # tuning gain from the two points of the trimmed code nearest the trim point
    points = [point for point in result.history if point[0] == result.code and point[2] is not None]
    if len(points) < 2:
        # a first run already on target leaves one point, so take a second 50 mV toward mid-range
        step = 0.05 if result.vctrl < 0.9 + 1e-9 else -0.05
        frequency = measure(result.code, result.vctrl + step)
        if frequency is None:
            raise macro.MacroError(f"code {result.code} stops at {result.vctrl + step:.4f} V, no tuning gain")
        points.append((result.code, result.vctrl + step, frequency))
    points = sorted(points, key=lambda point: abs(point[1] - result.vctrl))[:2]
    (_, v1, f1), (_, v2, f2) = points
    gain = (f1 - f2) / (v1 - v2)

    # branch currents at the trim point
    pair = macro.device("xalmo.xcore.xpair.xm1")
    tail = macro.device("xalmo.xcore.xmirror.xtail")
    point = macro.operating_point(kit, "op_trim", result.code, result.vctrl, {
        "gm_pair": f"{pair}[gm]", "id_pair": f"{pair}[id]", "gm_tail": f"{tail}[gm]", "id_tail": f"{tail}[id]",
        "gate": "v(tankp)", "tail": "v(xalmo.xcore.tail)", "nbias": "v(xalmo.nbias)"}, schematic=True)
    print(f"supply {run.supply * 1e3:.3f} mA while oscillating: tank and tail {run.tank_current * 1e3:.3f} mA, "
          f"reference 0.200 mA, buffer, divider, detector and bias {(run.supply - run.tank_current - 200e-6) * 1e3:.3f} mA")
    print(f"schematic operating point: tail {point['id_tail'] * 1e3:.3f} mA, pair gm {point['gm_pair'] * 1e3:.2f} mS "
          f"a side, tail gm {point['gm_tail'] * 1e3:.2f} mS")

    # phase noise, Leeson estimate
    f_tank, rp, q = macro.tank_impedance(kit, "tank_trim", result.code, result.vctrl)
    gamma_pair, _ = macro.drain_gamma(kit, "gamma_pair", "pair", "xm1", point["gate"], point["gate"],
                                      point["tail"])
    gamma_tail, _ = macro.drain_gamma(kit, "gamma_tail", "mirror", "xtail", point["nbias"], point["tail"], 0.0)
    factor = phasenoise.noise_factor(gamma_pair, gamma_tail, point["id_tail"], rp, run.amplitude, point["gm_tail"])
    temperature = kit.temp + 273.15
    leeson = phasenoise.leeson_dbc_hz(result.frequency, OFFSET, rp, q, run.amplitude, factor, temperature)
    densities = macro.anode_noise(kit, "anode_noise", result.code, result.vctrl, OFFSET)
    fm = phasenoise.fm_dbc_hz(gain, densities, OFFSET)
    total = phasenoise.total_dbc_hz(leeson, fm)
    print(f"tank {f_tank / 1e9:.4f} GHz with the tail off, Rp {rp:.1f} ohm, Q {q:.2f}; gamma pair {gamma_pair:.3f}, "
          f"tail {gamma_tail:.3f}; noise factor {factor:.3f}; Kv {gain / 1e6:.1f} MHz/V; anode noise "
          f"{densities[0] ** 0.5 * 1e9:.2f} and {densities[1] ** 0.5 * 1e9:.2f} nV/rtHz at 1 MHz")
    print("phase noise is a Leeson estimate: no flicker up-conversion, no diode series loss, no pair loss in the tank")

    # figures
    print(f"vctrl_v = {result.vctrl:.5g}")
    print(f"swing_v = {run.amplitude:.4g}")
    print(f"supply_ma = {run.supply * 1e3:.4g}")
    print(f"pn_leeson_dbc_hz = {leeson:.4g}")
    print(f"pn_fm_dbc_hz = {fm:.4g}")
    print(f"pn_dbc_hz = {total:.4g}")


if __name__ == "__main__":
    macro.command(main, "trim")
