#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py  -  word sweep and calibration records of the model
# ------------------------------------------------------------------------------
"""Records of the receive model at the five corners, run in Icarus.

A missing parameter file, a failed build, a run that stops before its closing
line or a line that cannot be read fails the record, and then neither the data
table nor the record is written.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
WORDS = [0.5 * w for w in range(32)]
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d*[munpf]?s\)$")
PAIR = re.compile(r"^([a-z_0-9]+)=(\S+)$")

SWEEP_COLUMNS = ("word", "cg_db", "cg_noisy_db", "lna_gain_db", "match_resistance_ohm",
                 "s11_max_db", "nf_max_db", "chain_nf_max_db")
UNTRIMMED_COLUMNS = ("corner", "word", "gmr", "target", "gmr_error_pct")
DRAW_COLUMNS = ("corner", "draw", "offset_mv", "word", "sat", "gmr", "gmr_error_pct")

CG_MIN_DB = 6.0
S11_MAX_DB = -6.0
NF_MAX_DB = 6.0
GMR_WINDOW_PCT = 10.0


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# running
# ------------------------------------------------------------------------------
def parameter_files(folder):
    files = {corner: os.path.join(folder, f"{corner}.txt") for corner in CORNERS}
    missing = [path for path in files.values() if not os.path.isfile(path)]
    if missing:
        raise RecordError("no parameter file " + ", ".join(missing))
    return files


def remove_stale(folder, names):
    """Data of an earlier run go first, so a failed run leaves none for the plots."""
    os.makedirs(folder, exist_ok=True)
    for name in names:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)


def build(output, sources, parameters=()):
    command = ["iverilog", "-g2012", "-o", output]
    command += [f"-P{name}={value}" for name, value in parameters]
    command += list(sources)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError("iverilog failed:\n" + result.stdout + result.stderr)


def simulate(image, params, log):
    """vvp at one corner; the log keeps stdout and stderr."""
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", image, f"+params={params}"],
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        return f"{log}: vvp ended with status {result.returncode}"
    return None


def run_corners(image, files, folder, jobs):
    logs = {corner: os.path.join(folder, f"{corner}.log") for corner in CORNERS}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        failures = list(pool.map(lambda c: simulate(image, files[c], logs[c]), CORNERS))
    failures = [failure for failure in failures if failure]
    if failures:
        raise RecordError("\n".join(failures))
    return logs


def bench_lines(log, closing):
    """Lines of a run up to its closing line, which must come last before $finish."""
    with open(log) as handle:
        lines = [line.rstrip("\n") for line in handle]
    if lines and FINISH.match(lines[-1]):
        lines.pop()
    if not lines or lines[-1] != closing:
        raise RecordError(f"{log}: the run did not reach '{closing}'")
    return lines[:-1]


def fields(log, line, tag, names):
    """Values of 'tag name=value ...' in the order given; anything else fails."""
    parts = line.split()
    if not parts or parts[0] != tag:
        raise RecordError(f"{log}: unparsed line: {line}")
    values = {}
    for part in parts[1:]:
        match = PAIR.match(part)
        if not match:
            raise RecordError(f"{log}: unparsed line: {line}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{log}: {name} is not a number: {line}")
        if not math.isfinite(value) or name in values:
            raise RecordError(f"{log}: {name} is repeated or not finite: {line}")
        values[name] = value
    if sorted(values) != sorted(names):
        raise RecordError(f"{log}: expected {' '.join(names)}: {line}")
    return [values[name] for name in names]


# ------------------------------------------------------------------------------
# writing
# ------------------------------------------------------------------------------
def replace(path, text):
    """Written beside its place and then renamed, so a record is never half written."""
    folder = os.path.dirname(path) or "."
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".record-")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)


def table(header, rows, text_columns=(0,)):
    """Columns aligned on the widest entry, numbers to the right."""
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    lines = []
    for index, row in enumerate(cells):
        parts = [cell.ljust(width) if k in text_columns else cell.rjust(width)
                 for k, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  " + "   ".join(parts).rstrip())
        if index == 0:
            lines.append("  " + "   ".join("-" * width for width in widths))
    return "\n".join(lines) + "\n"


def word_ranges(words):
    """Half-step words as runs, '0.5 to 4.0, 6.0'."""
    if not words:
        return "none"
    runs = [[words[0], words[0]]]
    for word in words[1:]:
        if abs(word - runs[-1][1] - 0.5) < 1e-9:
            runs[-1][1] = word
        else:
            runs.append([word, word])
    return ", ".join(f"{a:.1f}" if a == b else f"{a:.1f} to {b:.1f}" for a, b in runs)


def paragraph(text, width=88):
    words = text.split()
    lines = [""]
    for word in words:
        if lines[-1] and len(lines[-1]) + 1 + len(word) > width:
            lines.append("")
        lines[-1] = f"{lines[-1]} {word}" if lines[-1] else word
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# word sweep
# ------------------------------------------------------------------------------
def command_sweep(args):
    remove_stale(args.out, [corner + suffix for corner in CORNERS for suffix in (".txt", ".log")])
    files = parameter_files(args.params)

    image = os.path.join(args.out, "model_sweep.vvp")
    build(image, ["model/toluma_rx.sv", "benches/model_tb.sv"], [("model_tb.SWEEP", 1)])
    logs = run_corners(image, files, args.out, args.jobs)

    sweeps = {}
    for corner in CORNERS:
        lines = bench_lines(logs[corner], f"words = {len(WORDS)}")
        rows = [fields(logs[corner], line, "row", SWEEP_COLUMNS) for line in lines]
        if [row[0] for row in rows] != WORDS:
            raise RecordError(f"{logs[corner]}: the words are not 0 to 15.5 in half steps")
        sweeps[corner] = rows

    for corner in CORNERS:
        data = f"# model_tb sweep at {corner}, real-number model, parameters {files[corner]}\n"
        data += " ".join(SWEEP_COLUMNS) + "\n"
        data += "".join(" ".join(f"{value:g}" for value in row) + "\n" for row in sweeps[corner])
        replace(os.path.join(args.out, f"{corner}.txt"), data)
    replace(args.record, sweep_record(args, sweeps))
    return 0


def sweep_record(args, sweeps):
    column = {name: index for index, name in enumerate(SWEEP_COLUMNS)}

    def extreme(rows, name, pick):
        row = pick(rows, key=lambda r: r[column[name]])
        return f"{row[column[name]]:.2f} at {row[0]:.1f}"

    def passing(rows, name, test):
        return word_ranges([row[0] for row in rows if test(row[column[name]])])

    text = (f"Generated by make record-model-sweep: benches/model_tb.sv with SWEEP in Icarus at the "
            f"{len(WORDS)} words, from the real-number model, parameters {args.params}/*.txt\n\n")

    text += "1. Conversion gain over the trim word\n\n"
    text += paragraph(
        "The receive model is run at every word from 0 to 15.5 in half steps, with a 4.0 GHz "
        "tone of -40 dBm available from 50 ohm and the LO at 3.5 GHz. The conversion gain is "
        "the 0.5 GHz tone of the IF over the 4.0 GHz tone at rf_in, both taken from the window "
        "of 6 to 10 ns. The gain is taken with the model's input noise off, as in the model "
        "bench, whose transistor runs are noiseless. A second copy of the chain with its noise "
        "runs beside it on the same rf, and the greatest difference between the two over the "
        "words is given as the noise shift. The parameter "
        "files come from block simulations of the extracted LNA core (capacitance only) and "
        "of the schematic of the other blocks.")
    text += "\nThe gain at each corner is summarised in the following table (limit 6 dB).\n\n"
    rows = []
    for corner, sweep in sweeps.items():
        noise = max(abs(r[column["cg_db"]] - r[column["cg_noisy_db"]]) for r in sweep)
        rows.append([corner, extreme(sweep, "cg_db", min), extreme(sweep, "cg_db", max),
                     f"{noise:.2f}", passing(sweep, "cg_db", lambda v: v >= CG_MIN_DB)])
    text += table(["corner", "least (dB) at word", "greatest (dB) at word",
                   "noise shift (dB)", "words at 6 dB or more"], rows, (0, 4))

    text += "\n2. Match and noise over the trim word\n\n"
    text += paragraph(
        "S11 and the LNA's own noise figure are the worst values over 3.1 to 4.8 GHz on the "
        "0.1 GHz grid. The chain noise figure adds the mixer's noise, which is an estimate "
        "from its IF output with one switch held on. The table below gives the range of each "
        "over the words and the words that meet the limits of -6 dB for S11 and 6 dB for the "
        "LNA's noise figure.")
    text += "\n"
    rows = []
    for corner, sweep in sweeps.items():
        rows.append([corner,
                     extreme(sweep, "s11_max_db", min), extreme(sweep, "s11_max_db", max),
                     passing(sweep, "s11_max_db", lambda v: v <= S11_MAX_DB),
                     extreme(sweep, "nf_max_db", min), extreme(sweep, "nf_max_db", max),
                     passing(sweep, "nf_max_db", lambda v: v <= NF_MAX_DB),
                     extreme(sweep, "chain_nf_max_db", min)])
    text += table(["corner", "S11 best (dB)", "S11 worst (dB)", "S11 words",
                   "NF best (dB)", "NF worst (dB)", "NF words", "chain NF best (dB)"], rows,
                  (0, 3, 6))

    text += "\n3. Figures at every word\n"
    header = ["word", "CG (dB)", "CG with noise (dB)", "LNA gain (dB)", "R match (ohm)",
              "S11 (dB)", "NF (dB)", "chain NF (dB)"]
    for corner, sweep in sweeps.items():
        text += f"\nThe model's figures at {corner} are listed below.\n\n"
        text += table(header, [[f"{row[0]:.1f}"] + [f"{value:.2f}" for value in row[1:]]
                               for row in sweep])
    return text


# ------------------------------------------------------------------------------
# calibration
# ------------------------------------------------------------------------------
def command_calibration(args):
    remove_stale(args.out, [f"{corner}.log" for corner in CORNERS]
                 + ["untrimmed.txt", "draws.txt"])
    files = parameter_files(args.params)

    image = os.path.join(args.out, "model_calibration.vvp")
    build(image, ["rtl/gm_cal.sv", "model/gm_replica.sv", "model/gm_comparator.sv", "model/gm_sense.sv",
                  "benches/model_calibration.sv"],
          [("model_calibration.DRAWS", args.draws),
           ("model_calibration.SIGMA_UV", round(1000 * args.sigma_mv)),
           ("model_calibration.SEED", args.seed)])
    logs = run_corners(image, files, args.out, args.jobs)

    untrimmed = {}
    draws = {}
    for corner in CORNERS:
        lines = bench_lines(logs[corner], f"draws = {args.draws}")
        if len(lines) != args.draws + 1:
            raise RecordError(f"{logs[corner]}: {len(lines) - 1} draws, expected {args.draws}")
        untrimmed[corner] = fields(logs[corner], lines[0], "untrimmed",
                                   UNTRIMMED_COLUMNS[1:])
        rows = []
        for number, line in enumerate(lines[1:], start=1):
            if not line.startswith(f"draw {number} "):
                raise RecordError(f"{logs[corner]}: unparsed line: {line}")
            line = line.replace(f"draw {number} ", "draw ", 1)
            rows.append([number] + fields(logs[corner], line, "draw", DRAW_COLUMNS[2:]))
        draws[corner] = rows

    source = f"real-number model, parameters {args.params}/*.txt"
    data = f"# model_calibration untrimmed gm.R, {source}\n" + " ".join(UNTRIMMED_COLUMNS) + "\n"
    data += "".join(f"{corner} " + " ".join(f"{v:g}" for v in untrimmed[corner]) + "\n"
                    for corner in CORNERS)
    replace(os.path.join(args.out, "untrimmed.txt"), data)
    data = (f"# model_calibration, {args.draws} draws a corner, sigma {args.sigma_mv:g} mV, "
            f"seed {args.seed}, {source}\n" + " ".join(DRAW_COLUMNS) + "\n")
    data += "".join(f"{corner} {row[0]} " + " ".join(f"{v:g}" for v in row[1:]) + "\n"
                    for corner in CORNERS for row in draws[corner])
    replace(os.path.join(args.out, "draws.txt"), data)
    replace(args.record, calibration_record(args, untrimmed, draws))
    return 0


def calibration_record(args, untrimmed, draws):
    text = (f"Generated by make record-model-calibration: benches/model_calibration.sv with "
            f"rtl/gm_cal.sv in Icarus, {args.draws} draws a corner, from the real-number model, "
            f"parameters {args.params}/*.txt\n\n")

    text += "1. Replica gm.R before and after calibration\n\n"
    text += paragraph(
        f"The sequencer gm_cal runs against the replica and comparator models at each corner, "
        f"{args.draws} times. Every run has its own input offset, drawn from a normal "
        f"distribution of sigma {args.sigma_mv:g} mV at the replica gate (seed {args.seed}), "
        f"and the same offsets are used at every corner. The sigma is the one measured for the "
        f"comparator and replica pair at ff_hot, against a budget of 3.8 mV. The untrimmed "
        f"error is gm.R at word 8 from its target, and the calibrated error is gm.R at the "
        f"word that gm_cal holds, both from the replica's law in the parameter file.")
    text += (f"\nThe errors at each corner are given in the following table "
             f"(limit {GMR_WINDOW_PCT:g} %).\n\n")
    rows = []
    for corner in CORNERS:
        errors = [row[-1] for row in draws[corner]]
        words = {}
        for row in draws[corner]:
            words[row[2]] = words.get(row[2], 0) + 1
        rows.append([corner, f"{untrimmed[corner][-1]:.2f}", f"{min(errors):.2f}",
                     f"{sum(errors) / len(errors):.2f}", f"{max(errors):.2f}",
                     str(sum(abs(e) > GMR_WINDOW_PCT for e in errors)),
                     str(sum(int(row[3]) for row in draws[corner])),
                     ", ".join(f"{word:.1f} ({count})" for word, count in sorted(words.items()))])
    text += table(["corner", "untrimmed (%)", "least (%)", "mean (%)", "greatest (%)",
                   f"beyond {GMR_WINDOW_PCT:g} %", "sat", "held words (draws)"], rows, (0, 7))

    offsets = [row[1] for row in draws[CORNERS[0]]]
    mean = sum(offsets) / len(offsets)
    spread = math.sqrt(sum((o - mean) ** 2 for o in offsets) / (len(offsets) - 1))
    text += "\n2. Offsets drawn\n\n"
    text += "The offsets of the draws are summarised below.\n\n"
    text += table(["draws", "least (mV)", "greatest (mV)", "mean (mV)", "sigma (mV)"],
                  [[str(len(offsets)), f"{min(offsets):.3f}", f"{max(offsets):.3f}",
                    f"{mean:.3f}", f"{spread:.3f}"]])
    return text


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)

    sweep = sub.add_parser("sweep", help="conversion gain, S11 and NF at every word")
    sweep.add_argument("--out", default="build/records/model-sweep")
    sweep.add_argument("--record", default="doc/records/record-model-sweep.txt")
    sweep.set_defaults(run=command_sweep)

    calibration = sub.add_parser("calibration", help="gm.R before and after gm_cal")
    calibration.add_argument("--out", default="build/records/model-calibration")
    calibration.add_argument("--record", default="doc/records/record-model-calibration.txt")
    calibration.add_argument("--draws", type=int, default=200)
    calibration.add_argument("--sigma-mv", type=float, default=1.96)
    calibration.add_argument("--seed", type=int, default=4217)
    calibration.set_defaults(run=command_calibration)

    for command in (sweep, calibration):
        command.add_argument("--params", default="model/params")
        command.add_argument("--jobs", type=int, default=2)

    args = parser.parse_args(argv)
    args.params = args.params.rstrip("/")
    try:
        return args.run(args)
    except RecordError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
