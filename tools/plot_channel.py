#!/usr/bin/env python3
"""Plot the insertion loss of benches/channel.sp from an ngspice AC run."""

import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from geoflash import channel  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "benches" / "channel.sp")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "img" / "channel_loss.png")
    args = parser.parse_args(argv)

    step, points = 25e6, 800
    with tempfile.TemporaryDirectory() as folder:
        frequency, response, _ = channel.ac_sweep(args.netlist, folder, step, points)
    spice = -20 * np.log10(np.abs(2 * response))
    formula = channel.loss_db(channel.design(channel.load_parameters()).abcd(frequency))
    at_nyquist = float(np.interp(4e9, frequency, spice))

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(frequency / 1e9, -spice, label="ngspice AC, generated ladder")
    axis.plot(frequency / 1e9, -formula, "--", label="continuous RLGC line")
    axis.plot([4], [-at_nyquist], "o", color="black")
    axis.annotate(f"{at_nyquist:.2f} dB at 4 GHz", (4, -at_nyquist), textcoords="offset points",
                  xytext=(8, 6))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB), 50 ohm")
    axis.set_xlim(0, frequency[-1] / 1e9)
    axis.grid(True, alpha=0.4)
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title("Channel model loss: ngspice AC of benches/channel.sp\n"
                   "(tools/plot_channel.py)", fontsize=9)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}, {at_nyquist:.3f} dB at 4 GHz")


if __name__ == "__main__":
    main()
