#!/usr/bin/env python3
"""Eye of the ADC input from a lane run folder: python3 tools/plot_eye.py RUN_DIR OUT.png"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 125e-12


def main(run_dir, target):
    run_dir = pathlib.Path(run_dir)
    data = np.loadtxt(run_dir / "waves.txt")
    report = (run_dir / "lane_report.txt").read_text()
    start = float(re.search(r"window start ([0-9.e+-]+)", report).group(1))
    corner = run_dir.name
    t, v = data[:, 0], data[:, 1] * 1e3
    keep = t >= start
    t, v = t[keep], v[keep]

    grid = np.arange(t[0], t[-1], 0.5e-12)
    wave = np.interp(grid, t, v)
    per = int(round(2 * UI / 0.5e-12))
    count = len(wave) // per
    traces = wave[: count * per].reshape(count, per)
    axis = np.arange(per) * 0.5

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for trace in traces:
        ax.plot(axis, trace, color="tab:blue", linewidth=0.5, alpha=0.35)
    ax.axhline(150, color="grey", linestyle=":", linewidth=0.8)
    ax.axhline(-150, color="grey", linestyle=":", linewidth=0.8)
    ax.set_xlabel("time in two UI (ps)")
    ax.set_ylabel("ADC input, differential (mV)")
    ax.set_title(f"ADC input eye, {corner}, schematic lane ({count} traces)", fontsize=9)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_eye.py RUN_DIR OUT.png")
    main(sys.argv[1], sys.argv[2])
