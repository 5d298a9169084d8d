#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_plots.py  -  plots of the model's sweep and calibration records
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
WORDS = [0.5 * w for w in range(32)]
SWEEP_COLUMNS = ("word cg_db cg_noisy_db lna_gain_db match_resistance_ohm s11_max_db nf_max_db "
                 "chain_nf_max_db")
UNTRIMMED_COLUMNS = "corner word gmr target gmr_error_pct"
DRAW_COLUMNS = "corner draw offset_mv word sat gmr gmr_error_pct"
SOURCE = re.compile(r"^# .*, real-number model, parameters (\S+)$")
DRAWS = re.compile(r"^# model_calibration, (\d+) draws a corner, ")
CG_MIN_DB = 6.0
GMR_WINDOW_PCT = 10.0


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------
def read_table(path, columns, text_columns=0):
    """Title line, parameter source and rows of a data file; a line that does not parse fails."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle]
    if len(lines) < 3:
        raise PlotError(f"{path}: no rows")
    match = SOURCE.match(lines[0])
    if not match:
        raise PlotError(f"{path}: line 1 does not name the parameters")
    if lines[1] != columns:
        raise PlotError(f"{path}: line 2 is not '{columns}'")
    rows = []
    count = len(columns.split())
    for number, line in enumerate(lines[2:], start=3):
        parts = line.split()
        if len(parts) != count:
            raise PlotError(f"{path} line {number}: {len(parts)} fields, expected {count}")
        try:
            values = [float(part) for part in parts[text_columns:]]
        except ValueError:
            raise PlotError(f"{path} line {number}: not a number: {line}")
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path} line {number}: not finite: {line}")
        rows.append(parts[:text_columns] + values)
    return lines[0], match.group(1), rows


def read_sweeps(folder):
    sweeps = {}
    sources = set()
    for corner in CORNERS:
        path = os.path.join(folder, f"{corner}.txt")
        _, source, rows = read_table(path, SWEEP_COLUMNS)
        if [row[0] for row in rows] != WORDS:
            raise PlotError(f"{path}: the words are not 0 to 15.5 in half steps")
        sweeps[corner] = rows
        sources.add(os.path.dirname(source))
    if len(sources) != 1:
        raise PlotError(f"{folder}: the corners come from different folders")
    return sources.pop() + "/*.txt", sweeps


def read_calibration(folder):
    _, source, untrimmed_rows = read_table(os.path.join(folder, "untrimmed.txt"),
                                           UNTRIMMED_COLUMNS, 1)
    title, draw_source, draw_rows = read_table(os.path.join(folder, "draws.txt"), DRAW_COLUMNS, 1)
    stated = DRAWS.match(title)
    if not stated:
        raise PlotError(f"{folder}/draws.txt: line 1 does not give the draws a corner")
    if draw_source != source:
        raise PlotError(f"{folder}: untrimmed and draws come from different parameters")
    if [row[0] for row in untrimmed_rows] != list(CORNERS):
        raise PlotError(f"{folder}/untrimmed.txt: the corners are not {', '.join(CORNERS)}")
    untrimmed = {row[0]: row[-1] for row in untrimmed_rows}
    draws = {corner: [row[-1] for row in draw_rows if row[0] == corner] for corner in CORNERS}
    counts = {len(errors) for errors in draws.values()}
    if counts != {int(stated.group(1))} or len(CORNERS) * int(stated.group(1)) != len(draw_rows):
        raise PlotError(f"{folder}/draws.txt: the corners do not hold "
                        f"{stated.group(1)} draws each")
    return source, untrimmed, draws


# ------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------
def save(figure, path):
    figure.tight_layout()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_gain(source, sweeps, path):
    figure, axis = plt.subplots(figsize=(5, 4))
    for corner in CORNERS:
        axis.plot([row[0] for row in sweeps[corner]], [row[1] for row in sweeps[corner]],
                  marker=".", markersize=3, linewidth=1, label=corner)
    axis.axhline(CG_MIN_DB, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Trim word (code + half/2)")
    axis.set_ylabel("Conversion gain (dB)")
    axis.set_title("Conversion gain, -40 dBm at 4.0 GHz, input noise off\n"
                   f"(real-number model, parameters {source})", fontsize=9)
    axis.legend(fontsize=7, loc="center right")
    axis.grid(True, linewidth=0.3)
    save(figure, path)


def plot_calibration(source, untrimmed, draws, path):
    figure, axis = plt.subplots(figsize=(5, 4))
    positions = range(len(CORNERS))
    for index, corner in zip(positions, CORNERS):
        errors = draws[corner]
        axis.vlines(index + 0.12, min(errors), max(errors), color="C0", linewidth=3)
        axis.plot(index + 0.12, sum(errors) / len(errors), "o", color="white",
                  markeredgecolor="C0", markersize=4)
        axis.plot(index - 0.12, untrimmed[corner], "s", color="C3", markersize=5)
    axis.plot([], [], "s", color="C3", markersize=5, label="word 8, untrimmed")
    axis.plot([], [], color="C0", linewidth=3,
              label=f"held word, {len(draws[CORNERS[0]])} offsets (range, mean)")
    for limit in (-GMR_WINDOW_PCT, GMR_WINDOW_PCT):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(0.0, color="black", linewidth=0.5)
    axis.set_xticks(list(positions), CORNERS)
    axis.set_ylabel("gm.R error from target (%)")
    axis.set_title("Replica gm.R before and after calibration\n"
                   f"(real-number model, parameters {source})", fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(True, axis="y", linewidth=0.3)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="plots of the model's records")
    parser.add_argument("--sweep", default="build/records/model-sweep")
    parser.add_argument("--calibration", default="build/records/model-calibration")
    parser.add_argument("--gain-plot", default="doc/plots/model_cg_word.png")
    parser.add_argument("--calibration-plot", default="doc/plots/model_gmr_calibration.png")
    args = parser.parse_args()

    try:
        sweep_source, sweeps = read_sweeps(args.sweep)
        calibration_source, untrimmed, draws = read_calibration(args.calibration)
    except PlotError as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1
    plot_gain(sweep_source, sweeps, args.gain_plot)
    plot_calibration(calibration_source, untrimmed, draws, args.calibration_plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
