"""Band coverage of the whole macro: every code at both ends of VCTRL, one corner.

Run by signoff as a command bench; prints its figures as 'name = number'.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from almo import bands, macro  # noqa: E402

CODES = range(8)
ENDS = (0.5, 1.3)
TARGET = 2.40e9


def main():
    kit = macro.Kit.from_environment()

    # frequency runs with settled anodes and detector
    runs = {}
    for code in CODES:
        for vctrl in ENDS:
            run = macro.settled(kit, f"code{code}_{vctrl:.1f}v", code, vctrl, detector=True)
            runs[code, vctrl] = run
            if run.oscillating:
                print(f"code {code} at {vctrl:.1f} V: {run.frequency / 1e9:.4f} GHz, {run.amplitude:.3f} V peak, "
                      f"anodes {run.anode_mean:.3f} V from {run.anode_start:.3f} V, vpeak {run.vpeak:.3f} V, "
                      f"{run.supply * 1e3:.2f} mA")
            else:
                print(f"code {code} at {vctrl:.1f} V: no oscillation ({run.reason})")

    # detector offset with the macro off, from the operating point, since a kicked tank would charge the hold
    off = macro.measure(kit, "enable_low", 7, 0.9, kit.vdd / 3, enable=False)
    if off.oscillating:
        raise macro.MacroError(f"the tank oscillates with EN low ({off.frequency / 1e9:.4f} GHz)")
    offset = macro.operating_point(kit, "op_enable_low", 7, 0.9, {"vpeak": "v(vpeak)"}, enable=False)["vpeak"]
    print(f"EN low: vpeak {offset:.3f} V, {off.supply * 1e6:.1f} uA")

    # loop gain at the lowest band, where the tank loss is highest
    pair = macro.device("xalmo.xcore.xpair.xm1")
    point = macro.operating_point(kit, "op_code7", 7, 0.5, {"gm": f"{pair}[gm]", "current": f"{pair}[id]"},
                                  schematic=True)
    f_tank, rp, q = macro.tank_impedance(kit, "tank_code7", 7, 0.5)
    print(f"code 7 at 0.5 V: pair gm {point['gm'] * 1e3:.2f} mS at {point['current'] * 1e3:.3f} mA a side "
          f"(schematic operating point), tank {f_tank / 1e9:.4f} GHz, Rp {rp:.1f} ohm, Q {q:.2f}")

    # figures
    working = [code for code in CODES if runs[code, ENDS[0]].oscillating and runs[code, ENDS[1]].oscillating]
    print(f"codes_oscillating = {len(working)}")
    print(f"pair_gm_ms = {point['gm'] * 1e3:.4g}")
    print(f"tank_rp_ohm = {rp:.4g}")
    print(f"loop_gain = {point['gm'] / 2 * rp:.4g}")
    settled = [run for run in runs.values() if run.oscillating]
    print(f"anode_residual_mv = {max(abs(run.anode_residual) for run in settled) * 1e3:.3g}")
    print(f"anode_shift_v = {max(abs(run.anode_start - kit.vdd / 3) for run in settled):.3g}")
    print(f"switch_peak_v = {max(runs[0, vctrl].switch_peak for vctrl in ENDS):.4g}")
    if len(working) == len(CODES):
        ranges = [(runs[code, ENDS[0]].frequency, runs[code, ENDS[1]].frequency) for code in CODES]
        low, high = bands.coverage(ranges)
        print(f"f_low_ghz = {low / 1e9:.5g}")
        print(f"f_high_ghz = {high / 1e9:.5g}")
        print(f"overlap_pct = {bands.overlap_pct(ranges):.4g}")

        # one-point detector trim at the run nearest the LO frequency
        order = [runs[code, vctrl] for code in CODES for vctrl in ENDS]
        nearest = min(range(len(order)), key=lambda index: abs(order[index].frequency - TARGET))
        error = bands.detector_error_pct(offset, [run.vpeak for run in order],
                                         [run.amplitude for run in order], nearest)
        print(f"detector_error_pct = {error:.4g}")
    else:
        print(f"codes {sorted(set(CODES) - set(working))} do not oscillate: no coverage, overlap or detector figure")


if __name__ == "__main__":
    macro.command(main, "bands")
