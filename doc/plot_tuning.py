"""Tuning curves of every band from the model bench, written to doc/tuning.png.

Usage: python3 doc/plot_tuning.py [RUN_FOLDER], where RUN_FOLDER holds model/CORNER/almo_params.txt and
model_points.csv (build/signoff/almo/spec after `signoff run signoff/almo.toml`). Lines are the model's
quadratics, dots the settled transistor runs (filled: fitted, open: the unfitted check point).
"""

import csv
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = [("tt", "tt"), ("ss_hot_hv", "slow: ss, 85 C, 1.98 V"), ("ff_cold_lv", "fast: ff, -40 C, 1.62 V")]


def parameters(path):
    points, bands = None, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "points":
            points = [float(value) for value in fields[1:4]]
        elif fields[0] == "band":
            bands[int(fields[1])] = [float(value) for value in fields[2:5]]
    if points is None or sorted(bands) != list(range(8)):
        raise SystemExit(f"{path}: not a whole parameter file")
    return points, bands


def quadratic(points, frequencies, vctrl):
    (v0, v1, v2), (f0, f1, f2) = points, frequencies
    d01 = (f1 - f0) / (v1 - v0)
    curve = ((f2 - f1) / (v2 - v1) - d01) / (v2 - v0)
    return f0 + d01 * (vctrl - v0) + curve * (vctrl - v0) * (vctrl - v1)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/almo/spec")
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.6), dpi=100, sharey=True)
    vctrl = np.linspace(0.5, 1.3, 81)
    for axis, (corner, title) in zip(axes, CORNERS):
        points, bands = parameters(folder / "model" / corner / "almo_params.txt")
        with open(folder / "model" / corner / "model_points.csv") as table:
            rows = list(csv.DictReader(table))
        for code in range(8):
            axis.plot(vctrl, quadratic(points, bands[code], vctrl) / 1e9, color=f"C{code}", linewidth=1,
                      label=f"code {code}")
            for row in rows:
                if int(row["code"]) == code:
                    fitted = row["fitted"] == "yes"
                    axis.plot(float(row["vctrl_v"]), float(row["transistor_hz"]) / 1e9, "o", markersize=3,
                              color=f"C{code}", fillstyle="full" if fitted else "none")
        axis.axhline(2.40, color="0.5", linewidth=0.6, linestyle="--")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("VCTRL, V")
    axes[0].set_ylabel("tank frequency, GHz")
    axes[0].legend(fontsize=6, ncol=2)
    figure.suptitle("Tuning curves: model bench, extracted core leaves", fontsize=10)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("tuning.png"))


if __name__ == "__main__":
    main()
