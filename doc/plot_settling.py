"""Frequency error against time of the settling run, written to doc/settling.png.

Usage: python3 doc/plot_settling.py [CSV], where CSV is the settling bench's settling.csv
(build/signoff/settling/spec/settling/ss_hot_hv/settling.csv after `make settling`).
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TOLERANCE_PCT = 0.1
GOAL_US = 5


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/settling/spec/settling/ss_hot_hv/settling.csv")
    parts = {}
    origins = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            origins.setdefault((row["part"], row["code"]), float(row["start_s"]) * 1e6)
            error = float(row["error"])
            if error != error:
                continue
            centre = 0.5 * (float(row["start_s"]) + float(row["stop_s"])) * 1e6
            parts.setdefault((row["part"], row["code"]), []).append((centre, abs(error) * 100))
    if len(parts) != 2:
        raise SystemExit(f"{path}: {len(parts)} parts, expected EN and the band change")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    labels = {"enable": "after EN, code {code}", "band": "after the change to code {code}"}
    for index, ((part, code), points) in enumerate(parts.items()):
        times, errors = zip(*points)
        axis.semilogy(times, errors, color=f"C{index}", linewidth=1, label=labels[part].format(code=code))
        # the goal: 5 us after the event that starts the part
        axis.axvline(origins[part, code] + GOAL_US, color=f"C{index}", linestyle=":", linewidth=1)
    axis.axhline(TOLERANCE_PCT, color="0.4", linestyle="--", linewidth=1, label="0.1%")
    axis.set_xlabel("time from EN, us")
    axis.set_ylabel("|f / f settled - 1|, %")
    axis.set_xlim(0, None)
    axis.set_ylim(1e-4, 10)
    axis.grid(True, which="both", color="0.9", linewidth=0.5)
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title("ss_hot_hv, VCTRL 0.5 V, 20 ns windows; dotted: 5 us after EN and after the change", fontsize=9)
    figure.tight_layout()
    output = Path(__file__).resolve().parent / "settling.png"
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
