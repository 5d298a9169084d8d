#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_params.py  -  receive model's parameters from the model bench's runs
# ------------------------------------------------------------------------------
"""Parameters of the receive model from block simulations, and its comparison.

Every step raises MeasureError rather than write a figure it cannot stand
behind, so a missing or garbled run stops the bench.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, conversion_gain_db, noise_figure_db,  # noqa: E402
                     read_wrdata, tone)

CODES = (0, 4, 8, 12, 15)
BAND = np.linspace(3.1e9, 4.8e9, 18)
F_RF = 4.0e9
F_IF = 0.5e9
IF_POLE = 1.5e9
GMR_TARGET = 2.0
WINDOW = (6e-9, 10e-9)
ECHO = re.compile(r"^([A-Za-z][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------
def read_echo(path, names):
    """Lines 'name = number' of an ngspice log; every name asked must be there once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = ECHO.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}: {name} is not a number")
            if name in found:
                raise MeasureError(f"{path}: {name} printed twice")
            found[name] = value
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise MeasureError(f"{path}: no {name}")
    return found


def complex_columns(columns, count):
    if len(columns) != 2 * count:
        raise MeasureError(f"{len(columns)} columns, expected {2 * count}")
    return [columns[2 * k] + 1j * columns[2 * k + 1] for k in range(count)]


def band_file(path, vectors):
    freq, *columns = read_wrdata(path, vectors)
    if freq.size != BAND.size or not np.allclose(freq, BAND, rtol=1e-9):
        raise MeasureError(f"{path}: frequencies are not the 18 points from 3.1 to 4.8 GHz")
    return columns


# ------------------------------------------------------------------------------
# LNA two-port
# ------------------------------------------------------------------------------
def gate_two_port(source, output):
    """Y of the two-port between gate and LNA output, Cin, and S11 at rf_in, over the band.

    source: v(rf_in), current into rf_in, v(rf_g), v(gate), v(out) with 1 V
    behind 50 ohm at rf_in. output: current into rf_in, v(gate), v(out) with
    1 A into the LNA output. The gate's only feed is Cin, so the current into
    rf_in is the current into the gate; the output's external current is 0 in
    the first excitation and 1 A in the second.
    """
    vin, iin_a, vrfg, vg_a, vo_a = source
    iin_b, vg_b, vo_b = output
    y = np.empty((BAND.size, 2, 2), dtype=complex)
    for k in range(BAND.size):
        currents = np.array([[iin_a[k], iin_b[k]], [0.0, 1.0]])
        voltages = np.array([[vg_a[k], vg_b[k]], [vo_a[k], vo_b[k]]])
        if abs(np.linalg.det(voltages)) < 1e-12 * np.max(np.abs(voltages)) ** 2:
            raise MeasureError(f"the two excitations are not independent at {BAND[k]:g} Hz")
        y[k] = currents @ np.linalg.inv(voltages)
    at_rf = int(np.argmin(np.abs(BAND - F_RF)))
    z_cin = (vrfg[at_rf] - vg_a[at_rf]) / iin_a[at_rf]
    if z_cin.imag >= 0:
        raise MeasureError("Cin does not read as a capacitor")
    cin = -1.0 / (2 * math.pi * F_RF * z_cin.imag)
    s11 = (vin / iin_a - 50.0) / (vin / iin_a + 50.0)
    return y, cin, s11


# ------------------------------------------------------------------------------
# replica and its calibration
# ------------------------------------------------------------------------------
def replica_law(echo):
    """gm.R at each sampled code, the slope between the two swap states, and dV in mV."""
    law = {}
    delta_v = []
    for code in CODES:
        out = echo[f"rep_out_plus_{code}"] - echo[f"rep_out_minus_{code}"]
        gate = echo[f"rep_gate_plus_{code}"] - echo[f"rep_gate_minus_{code}"]
        if gate <= 0:
            raise MeasureError(f"the replica's gate drive does not reverse at code {code}")
        law[code] = out / gate
        delta_v.append(500.0 * gate)
    return law, float(np.mean(delta_v))


def law_at(law, word):
    """Linear between sampled codes, along the end segment past code 15."""
    codes = sorted(law)
    segment = 0
    while segment < len(codes) - 2 and word > codes[segment + 1]:
        segment += 1
    low, high = codes[segment], codes[segment + 1]
    return law[low] + (word - low) * (law[high] - law[low]) / (high - low)


def held_word(law, target=GMR_TARGET):
    """The word that gm_cal holds with an offset-free comparator: a + b + 1 half LSBs."""
    results = []
    for swapped in (False, True):
        trial, weight = 8, 8
        while weight >= 1:
            above = law_at(law, trial) > target
            if above:
                trial -= weight
            weight //= 2
            if weight >= 1:
                trial += weight
        results.append(trial)
    held = results[0] + results[1] + 1
    return held // 2, held % 2


# ------------------------------------------------------------------------------
# compression law
# ------------------------------------------------------------------------------
def tanh_gain(ratio, points=2048):
    """Fundamental gain of v_sat tanh(x / v_sat) for a sine of amplitude ratio * v_sat."""
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    fundamental = 2.0 / points * np.sum(np.tanh(ratio * np.sin(theta)) * np.sin(theta))
    return fundamental / ratio


def compression_voltage(amplitude, drop_db):
    """v_sat of the tanh law that loses drop_db of gain at the given amplitude."""
    if not (0.05 <= drop_db <= 30.0):
        raise MeasureError(f"a gain drop of {drop_db:.3f} dB at the probe can't place the law")
    wanted = 10 ** (-drop_db / 20)
    low, high = 1e-3, 100.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if tanh_gain(middle) > wanted:
            low = middle
        else:
            high = middle
    return amplitude / math.sqrt(low * high)


# ------------------------------------------------------------------------------
# commands
# ------------------------------------------------------------------------------
def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def path(name):
    return os.path.join(run_dir(), name)


def write_lines(name, lines):
    with open(path(name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def command_blocks(args):
    """Parameters from the LNA and mixer runs, and the word that calibration holds."""
    names = ["lg", "rlg"]
    for code in CODES:
        names += [f"rep_{kind}_{sign}_{code}" for kind in ("out", "gate") for sign in ("plus", "minus")]
    echo = read_echo(path(args.lna_log), names)
    mixer = read_echo(path(args.mixer_log), ["mixer_if_noise"])
    t, v_if, v_in = read_wrdata(path(args.mixer_file), 2)
    mixer_gain = 10 ** (conversion_gain_db(t, v_if, v_in, F_IF, F_RF, *WINDOW) / 20)

    lines = [f"# Generated by scripts/model_params.py in the model bench at {args.corner} "
             "(make model-params keeps the five corners in model/params); do not edit",
             f"corner_{args.corner} 1",
             f"lg {echo['lg']:.9g}",
             f"rlg {echo['rlg']:.9g}",
             f"mixer_gain {mixer_gain:.9g}",
             f"mixer_noise {mixer['mixer_if_noise']:.9g}",
             f"f_if {F_IF:.9g}",
             f"if_pole {IF_POLE:.9g}"]
    transistor = []
    tables = {name: [] for name in ("y11", "y12", "y21", "y22", "en")}
    for code in CODES:
        source = complex_columns(band_file(path(f"model_source_{code}"), 10), 5)
        output = complex_columns(band_file(path(f"model_output_{code}"), 6), 3)
        (density,) = band_file(path(f"model_noise_{code}"), 1)
        y, cin, s11 = gate_two_port(source, output)
        lines.append(f"cin_{code} {cin:.9g}")
        for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)):
            name = f"y{row + 1}{column + 1}"
            for k in range(BAND.size):
                tables[name].append(f"{name}_re_{code}_{k} {y[k, row, column].real:.9g}")
                tables[name].append(f"{name}_im_{code}_{k} {y[k, row, column].imag:.9g}")
        for k in range(BAND.size):
            tables["en"].append(f"en_{code}_{k} {density[k]:.9g}")
        transistor.append(f"s11_max_db_code_{code} = {20 * np.log10(np.max(np.abs(s11))):.3f}")
        transistor.append(f"nf_max_db_code_{code} = {np.max(noise_figure_db(density)):.3f}")
    for name in tables:
        lines += tables[name]

    law, delta_v = replica_law(echo)
    for code in CODES:
        lines.append(f"gmr_code_{code} {law[code]:.9g}")
    lines.append(f"delta_v_mv {delta_v:.9g}")
    lines.append(f"gmr_target {GMR_TARGET:.9g}")
    write_lines(args.params, lines)

    code, half = held_word(law)
    write_lines(args.word, [f".param word_code = {code} word_half = {half}"])
    print(f"word = {code + 0.5 * half:.1f}")
    print(f"gmr_untrimmed_pct = {100 * (law[8] - GMR_TARGET) / GMR_TARGET:.2f}")
    print("\n".join(transistor))


def command_chain(args):
    """Transistor figures at the word, and the compression law fitted to them."""
    echo = read_echo(path(args.chain_log), ["s11_max_db", "probe_dbm"])
    _, density = read_wrdata(path(args.chain_noise), 1)
    runs = {}
    for power in (-40.0, echo["probe_dbm"]):
        t, v_if, v_rf, v_lna = read_wrdata(path(f"{args.chain_prefix}{power:g}"), 3)
        runs[power] = (conversion_gain_db(t, v_if, v_rf, F_IF, F_RF, *WINDOW),
                       abs(tone(t, v_lna, F_RF, *WINDOW)))
    cg = runs[-40.0][0]
    drop = cg - runs[echo["probe_dbm"]][0]

    # the law acts on the LNA output, fitted to its amplitude at the probe
    v_sat = compression_voltage(runs[echo["probe_dbm"]][1], drop)
    with open(path(args.params), "a") as handle:
        handle.write(f"compression_v {v_sat:.9g}\n")
    print(f"cg_transistor_db = {cg:.3f}")
    print(f"compression_probe_db = {drop:.3f}")
    print(f"s11_transistor_db = {echo['s11_max_db']:.3f}")
    print(f"nf_transistor_db = {np.max(noise_figure_db(density)):.3f}")


def command_compare(args):
    model = read_echo(path(args.model_log), ["cg_db", "s11_max_db", "nf_max_db", "p1db_dbm"])
    transistor = read_echo(path(args.chain_figures), ["cg_transistor_db"])
    error = abs(model["cg_db"] - transistor["cg_transistor_db"])
    print(f"cg_model_db = {model['cg_db']:.3f}")
    print(f"cg_error_db = {error:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)

    blocks = sub.add_parser("blocks", help="parameters and word from the block runs")
    blocks.add_argument("--corner", required=True)
    blocks.add_argument("--lna-log", required=True)
    blocks.add_argument("--mixer-log", required=True)
    blocks.add_argument("--mixer-file", required=True)
    blocks.add_argument("--params", required=True)
    blocks.add_argument("--word", required=True)
    blocks.set_defaults(run=command_blocks)

    chain = sub.add_parser("chain", help="transistor figures at the word, and the compression law")
    chain.add_argument("--chain-log", required=True)
    chain.add_argument("--chain-noise", required=True)
    chain.add_argument("--chain-prefix", required=True)
    chain.add_argument("--params", required=True)
    chain.set_defaults(run=command_chain)

    compare = sub.add_parser("compare", help="the model's conversion gain against the transistors'")
    compare.add_argument("--model-log", required=True)
    compare.add_argument("--chain-figures", required=True)
    compare.set_defaults(run=command_compare)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
