"""Fit of the real-number model at one corner, its error at unfitted points, and the band trim on it.

Run by signoff as a command bench; prints its figures as 'name = number'.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from almo import macro, trim  # noqa: E402

CODES = range(8)
FIT = (0.5, 0.9, 1.3)
TARGET = 2.40e9


def check_point(code):
    return 0.7 if code % 2 == 0 else 1.1


def main():
    kit = macro.Kit.from_environment()

    # fit runs, each code from its lowest point up, seeded with the anodes of the point below
    runs = {}
    for code in CODES:
        start = None
        for vctrl in sorted(FIT + (check_point(code),)):
            run = macro.settled(kit, f"code{code}_{vctrl:.1f}v", code, vctrl, start=start)
            if not run.oscillating:
                raise macro.MacroError(f"code {code} at {vctrl:.1f} V does not oscillate ({run.reason})")
            runs[code, vctrl] = run
            start = run.anode_start + run.anode_residual
            print(f"code {code} at {vctrl:.1f} V: {run.frequency / 1e9:.5f} GHz, {run.amplitude:.3f} V peak, "
                  f"anodes from {run.anode_start:.3f} V")

    # parameter file for the model
    params = kit.workdir / "almo_params.txt"
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    lines = [f"# model parameters at {corner}, written by benches/model.py from settled runs of the macro",
             "points " + " ".join(f"{vctrl:.3f}" for vctrl in FIT)]
    for code in CODES:
        frequencies = " ".join(f"{runs[code, vctrl].frequency:.9e}" for vctrl in FIT)
        swing = sum(runs[code, vctrl].amplitude for vctrl in FIT) / len(FIT)
        lines.append(f"band {code} {frequencies} {swing:.5f}")
    params.write_text("\n".join(lines) + "\n")

    # model against transistors at the unfitted points
    counter = trim.ModelCounter(params, kit.workdir / "model")
    errors = []
    table = ["code,vctrl_v,transistor_hz,model_hz,fitted,swing_v"]
    for code in CODES:
        vctrl = check_point(code)
        reading = counter.read(code, vctrl)
        actual = runs[code, vctrl].frequency
        error = (reading["frequency"] - actual) / actual * 100
        divout = (reading["divout_frequency"] * trim.DIVIDE - reading["frequency"]) / reading["frequency"] * 100
        if abs(divout) > 0.01:
            raise macro.MacroError(f"model DIVOUT x 16 is {divout:+.4f}% off its tank frequency at code {code}")
        errors.append(abs(error))
        print(f"code {code} at {vctrl:.1f} V: transistors {actual / 1e9:.5f} GHz, model {reading['frequency'] / 1e9:.5f} "
              f"GHz, error {error:+.3f}%, model gain {reading['gain'] / 1e6:.1f} MHz/V")
    for (code, vctrl), run in sorted(runs.items()):
        fitted = "yes" if vctrl in FIT else "no"
        table.append(f"{code},{vctrl:.3f},{run.frequency:.9e},{counter.read(code, vctrl)['frequency']:.9e},"
                     f"{fitted},{run.amplitude:.5f}")
    (kit.workdir / "model_points.csv").write_text("\n".join(table) + "\n")

    # band trim on the model through the counter, then the transistors at the trimmed point
    result = trim.trim(counter, target=TARGET, tolerance=trim.count_frequency(0.5))
    print(f"trim on the model: code {result.code} at {result.vctrl:.4f} V, count "
          f"{round(result.frequency / trim.count_frequency(1))}, {result.runs} counter windows of "
          f"{trim.WINDOW / trim.REFCLK * 1e6:.1f} us")
    check = macro.settled(kit, "trimmed", result.code, result.vctrl)
    if not check.oscillating:
        raise macro.MacroError(f"the macro does not oscillate at the trimmed point ({check.reason})")
    offset = check.frequency - TARGET
    print(f"transistors at the trimmed point: {check.frequency / 1e9:.5f} GHz")

    # figures
    print(f"error_pct = {max(errors):.4g}")
    print(f"trim_code = {result.code}")
    print(f"trim_vctrl_v = {result.vctrl:.5g}")
    print(f"trim_windows = {result.runs}")
    print(f"trim_error_counts = {offset / trim.count_frequency(1):.4g}")
    print(f"trim_error_pct = {offset / TARGET * 100:.4g}")


if __name__ == "__main__":
    macro.command(main, "model")
