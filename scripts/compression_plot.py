#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# compression_plot.py  -  IF output against input power, transistors and model
# ------------------------------------------------------------------------------
import argparse
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

CURVE = re.compile(r"^curve (-?[0-9.]+) (-?[0-9.]+)$")


def transistor_points(folder, start, stop):
    """Available input power and IF output power of each compression run."""
    names = glob.glob(os.path.join(folder, "compression_*"))
    count = measure.read_figures(os.path.join(folder, "power_count.txt"), ["power_count"])["power_count"]
    if len(names) != count or count < 6:
        raise measure.MeasureError(f"{folder}: {len(names)} compression files, the deck ran {count:g}")
    points = []
    for name in names:
        pin = float(os.path.basename(name)[len("compression_"):])
        t, v_if = measure.read_wrdata(name, 1)
        amplitude = abs(measure.tone(t, v_if, 500e6, start, stop))
        points.append((pin, 10 * math.log10(amplitude ** 2 / 2 / 1e3 / 1e-3)))
    return sorted(points)


def model_points(log):
    points = []
    with open(log) as handle:
        for line in handle:
            match = CURVE.match(line.strip())
            if match:
                points.append((float(match.group(1)), float(match.group(2))))
    if len(points) < 6:
        raise measure.MeasureError(f"{log}: {len(points)} curve lines")
    return points


def main():
    parser = argparse.ArgumentParser(description="IF output against available input power")
    parser.add_argument("compression", help="the compression bench's run folder")
    parser.add_argument("model_log", help="the model bench's model_tb.log")
    parser.add_argument("output")
    parser.add_argument("--label", required=True)
    args = parser.parse_args()
    try:
        measured = transistor_points(args.compression, 10e-9, 20e-9)
        modelled = model_points(args.model_log)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"compression_plot: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(5, 4))
    pin = np.array([p for p, _ in modelled])
    axis.plot(pin, [q for _, q in modelled], linewidth=1, label="real-number model")
    axis.plot([p for p, _ in measured], [q for _, q in measured], "o", markersize=4,
              label="transistors")
    line = measured[0][1] - measured[0][0] + pin
    axis.plot(pin, line - 1, color="grey", linestyle="--", linewidth=0.8, label="1 dB below the line")
    axis.axvline(-25, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Available input power at 4.0 GHz (dBm)")
    axis.set_ylabel("IF output power at 0.5 GHz (dBm, 1 kohm)")
    axis.set_title(f"Compression ({args.label})", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
