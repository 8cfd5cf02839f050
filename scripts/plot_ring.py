#!/usr/bin/env python3
"""Ring tuning plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

BANDS = 32
SPAN = (0.4, 1.6)


def read_log(path):
    """Return the band ends (code, vctrl, GHz) and the tuning curve of one ring bench log."""
    ends = np.full((BANDS, 2), np.nan)
    curve = []
    with open(path) as log:
        for line in log:
            words = line.split()
            if len(words) < 4 or words[1] in ("code", "vctrl"):
                continue
            if words[0] == "band_table":
                code, vctrl, freq = int(words[1]), float(words[2]), float(words[3])
                ends[code, 0 if vctrl < 1.0 else 1] = freq
            elif words[0] == "tune_table":
                curve.append((float(words[1]), float(words[2])))
    if np.isnan(ends).any():
        raise ValueError(f"{path}: the band table is incomplete")
    return ends, np.array(curve)


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: plot_ring.py OUT.png CORNER=RUN.LOG [CORNER=RUN.LOG ...]")
    out = argv[1]
    runs = []
    for item in argv[2:]:
        corner, _, path = item.partition("=")
        if not path:
            sys.exit(f"plot_ring: expected CORNER=RUN.LOG, got {item}")
        print(f"plot_ring: reading {corner} from {path}")
        try:
            ends, curve = read_log(path)
        except (OSError, ValueError) as err:
            sys.exit(f"plot_ring: {err}")
        runs.append((corner, ends, curve))

    # Draw one panel per corner
    figure, axes = plt.subplots(1, len(runs), figsize=(4.5 * len(runs), 5), sharey=True, squeeze=False)
    for axis, (corner, ends, curve) in zip(axes[0], runs):
        for code in range(BANDS):
            axis.plot(SPAN, ends[code], color=plt.cm.viridis(code / (BANDS - 1)), lw=1, marker=".")
        if len(curve):
            axis.plot(curve[:, 0], curve[:, 1], color="k", lw=1.5, marker="o", ms=3, label="band holding 3.0375 GHz")
            axis.legend(loc="upper left", fontsize=8)
        axis.axhspan(2.5, 3.5, color="0.9", zorder=0)
        axis.set_title(f"{corner} (schematic)")
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (GHz)")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"plot_ring: wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
