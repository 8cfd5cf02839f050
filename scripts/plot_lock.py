#!/usr/bin/env python3
# Lock transient plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loopmeasure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the filter voltage and phase error of a loop run.")
    parser.add_argument("file", help="wrdata file of the loop bench")
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # read the run
    print(f"plot_lock: reading {args.file}")
    waves = loopmeasure.read_wrdata(args.file, loopmeasure.VECTORS)
    t = waves["t"]
    instants, errors = loopmeasure.phase_errors(t, waves["sclk"], waves["vring"], args.vddd)

    # draw filter voltage and phase error
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    step = max(1, len(t) // 20000)
    top.plot(t[::step] * 1e9, waves["vctrl"][::step], lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(instants * 1e9, errors * 1e12, ".", ms=3)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    top.set_title(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"plot_lock: wrote {args.out}")


if __name__ == "__main__":
    main()
