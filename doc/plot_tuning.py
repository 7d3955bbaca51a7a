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

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from almo.bands import read_tuning, tuning_frequency  # noqa: E402

CORNERS = [("tt", "tt"), ("ss_hot_hv", "slow: ss, 85 C, 1.98 V"), ("ff_cold_lv", "fast: ff, -40 C, 1.62 V")]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/almo/spec")
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.6), dpi=100, sharey=True)
    vctrl = np.linspace(0.5, 1.3, 81)
    for axis, (corner, title) in zip(axes, CORNERS):
        points, bands = read_tuning(folder / "model" / corner / "almo_params.txt")
        with open(folder / "model" / corner / "model_points.csv") as table:
            rows = list(csv.DictReader(table))
        for code in range(8):
            axis.plot(vctrl, tuning_frequency(points, bands[code], vctrl) / 1e9, color=f"C{code}", linewidth=1,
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
