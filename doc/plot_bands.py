"""Band ranges at each corner from the bands bench logs, written to doc/bands.png.

Usage: python3 doc/plot_bands.py [RUN_FOLDER], where RUN_FOLDER holds bands/CORNER/command.log
(build/signoff/almo/spec after `signoff run signoff/almo.toml`).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold_lv", "ss_hot_hv", "ff_cold_lv"]
LINE = re.compile(r"^code (\d) at (0\.5|1\.3) V: ([\d.]+) GHz")


def ranges(log):
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line)
        if match:
            found[int(match[1]), float(match[2])] = float(match[3])
    if len(found) != 16:
        raise SystemExit(f"{log}: {len(found)} of 16 band ends")
    return [(found[code, 0.5], found[code, 1.3]) for code in range(8)]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/almo/spec")
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for offset, corner in enumerate(CORNERS):
        for code, (low, high) in enumerate(ranges(folder / "bands" / corner / "command.log")):
            x = code + (offset - 1.5) * 0.18
            axis.plot([x, x], [low, high], color=f"C{offset}", linewidth=4, label=corner if code == 0 else None)
    axis.axhspan(2.16, 2.64, color="0.9", zorder=0, label="2.16 to 2.64 GHz")
    axis.set_xlabel("band code")
    axis.set_ylabel("GHz, VCTRL 0.5 to 1.3 V")
    axis.set_title("Band ranges, extracted core leaves, bands bench at each corner")
    axis.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("bands.png"))


if __name__ == "__main__":
    main()
