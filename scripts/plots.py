#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  -  LNA curves for the documentation
# ------------------------------------------------------------------------------
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="S11 and NF of the LNA against frequency")
    parser.add_argument("touchstone")
    parser.add_argument("noise")
    parser.add_argument("output")
    parser.add_argument("--label", default="schematic, tt")
    args = parser.parse_args()

    network = skrf.Network(args.touchstone)
    freq, inoise = measure.read_wrdata(args.noise, 1)
    nf = measure.noise_figure_db(inoise)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    top.plot(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, 0, 0])))
    top.axhline(-6, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("S11 (dB)")
    top.set_title(f"LNA after calibration ({args.label})")
    bottom.plot(freq / 1e9, nf)
    bottom.axhline(6, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("NF (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
