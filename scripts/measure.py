#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py  -  waveform and spectrum figures for the TOLUMA benches
# ------------------------------------------------------------------------------
"""Figures from ngspice wrdata files and Touchstone files.

Every function raises MeasureError rather than return a figure it cannot stand
behind, so a bench whose data is missing or garbled prints nothing and fails.
"""

import argparse
import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------
def read_wrdata(path, vectors):
    """Columns of an ngspice wrdata file: x, then one array per vector.

    wrdata writes x and y for every vector, so a file of n vectors has 2n
    columns and every x column must be the same.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * vectors:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * vectors}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    if len(rows) < 4:
        raise MeasureError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    x = table[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.allclose(table[:, column], x, rtol=0, atol=1e-18 + 1e-9 * np.max(np.abs(x))):
            raise MeasureError(f"{path}: x columns differ")
    if np.any(np.diff(x) < 0):
        raise MeasureError(f"{path}: x is not sorted")
    return [x] + [table[:, column] for column in range(1, 2 * vectors, 2)]


# ------------------------------------------------------------------------------
# tones
# ------------------------------------------------------------------------------
def tone(t, v, freq, start, stop, points=4096):
    """Complex peak amplitude of v at freq over [start, stop].

    The window must hold a whole number of periods; the waveform is resampled
    onto a uniform grid because ngspice steps are not uniform.
    """
    periods = (stop - start) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window of {stop - start:g} s holds {periods:g} periods of {freq:g} Hz")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < 8 * round(periods):
        raise MeasureError(f"{inside} samples for {round(periods)} periods")
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, t, v)
    return 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * freq * (grid - start)))


def conversion_gain_db(t, v_if, v_rf, f_if, f_rf, start, stop):
    a_if = abs(tone(t, v_if, f_if, start, stop))
    a_rf = abs(tone(t, v_rf, f_rf, start, stop))
    if a_rf <= 0 or a_if <= 0:
        raise MeasureError("a tone is zero")
    return 20 * math.log10(a_if / a_rf)


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
def noise_figure_db(inoise_density, r_source=50.0):
    """NF from the input-referred noise density of a noiseless source resistor.

    The source's own 4kT0R is added at T0 = 290 K whatever the simulation's
    temperature, which keeps the standard definition.
    """
    density = np.asarray(inoise_density, dtype=float)
    if density.size == 0 or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("input noise density is empty, negative or not finite")
    source = 4 * BOLTZMANN * T0 * r_source
    return 10 * np.log10(1 + density ** 2 / source)


def band_max(freq, values, low, high):
    freq = np.asarray(freq)
    values = np.asarray(values)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {low:g} to {high:g} Hz")
    return float(np.max(values[inside]))


def band_min(freq, values, low, high):
    return -band_max(freq, -np.asarray(values), low, high)


# ------------------------------------------------------------------------------
# compression
# ------------------------------------------------------------------------------
def input_p1db(pin_dbm, pout_dbm):
    """Input power where the output falls 1 dB below its small-signal line.

    The line has unit slope through the lowest input power, and the crossing
    is interpolated linearly between the two powers around it.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.size != pout.size or pin.size < 6:
        raise MeasureError(f"{pin.size} input powers, at least 6 are needed")
    if np.any(~np.isfinite(pin)) or np.any(~np.isfinite(pout)):
        raise MeasureError("a power is not finite")
    order = np.argsort(pin)
    pin, pout = pin[order], pout[order]
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input powers repeat")
    deficit = (pin - pin[0] + pout[0]) - pout
    above = np.nonzero(deficit >= 1.0)[0]
    if above.size == 0:
        raise MeasureError(f"no 1 dB compression up to {pin[-1]:g} dBm")
    k = above[0]
    if k == 0:
        raise MeasureError("compressed at the lowest power")
    fraction = (1.0 - deficit[k - 1]) / (deficit[k] - deficit[k - 1])
    return float(pin[k - 1] + fraction * (pin[k] - pin[k - 1]))


def available_dbm(peak_volts, r_source=50.0):
    """Available power of a source of open-circuit peak amplitude peak_volts."""
    return 10 * math.log10(peak_volts ** 2 / (8 * r_source) / 1e-3)


# ------------------------------------------------------------------------------
# two-ports
# ------------------------------------------------------------------------------
def two_port_figures(freq, s, match_band, stability_band):
    """S11 worst in the match band, least K and greatest |delta| in the other.

    s has the shape (points, 2, 2).
    """
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasureError("S must have the shape (points, 2, 2)")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise MeasureError("S12 S21 is zero")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * product)
    s11_db = 20 * np.log10(np.maximum(np.abs(s11), 1e-12))
    return {
        "s11_max_db": band_max(freq, s11_db, *match_band),
        "k_min": band_min(freq, k, *stability_band),
        "delta_max": band_max(freq, delta, *stability_band),
    }


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def command_cg(args):
    t, v_if, v_rf = read_wrdata(os.path.join(run_dir(), args.file), 2)
    window = read_figures(args.window, ["window_start_ns", "window_stop_ns"])
    start, stop = 1e-9 * window["window_start_ns"], 1e-9 * window["window_stop_ns"]
    cg = conversion_gain_db(t, v_if, v_rf, args.f_if, args.f_rf, start, stop)
    print(f"cg_db = {cg:.3f}")


def command_nf(args):
    freq, inoise = read_wrdata(os.path.join(run_dir(), args.file), 1)
    nf = noise_figure_db(inoise)
    print(f"nf_max_db = {band_max(freq, nf, args.low, args.high):.3f}")


def command_p1db(args):
    """Files named PREFIX<available power in dBm>, one transient each."""
    import glob

    prefix = args.pattern.split("*")[0]
    names = sorted(glob.glob(os.path.join(run_dir(), args.pattern)))
    count = read_figures(args.runs, ["power_count"])["power_count"]
    if len(names) != count:
        raise MeasureError(f"{len(names)} files match {args.pattern}, the deck ran {count:g} powers")
    pin, pout = [], []
    for name in names:
        t, v_if = read_wrdata(name, 1)
        try:
            pin.append(float(os.path.basename(name)[len(prefix):].removesuffix(".dat")))
        except ValueError:
            raise MeasureError(f"{name}: no input power in the name")
        a_if = abs(tone(t, v_if, args.f_if, args.start, args.stop))
        pout.append(10 * math.log10(a_if ** 2 / 2 / 1e3 / 1e-3))
    print(f"ip1db_dbm = {input_p1db(pin, pout):.3f}")


def read_touchstone(name):
    import skrf

    path = os.path.join(run_dir(), name)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        return skrf.Network(path)
    except Exception as error:
        raise MeasureError(f"{path}: {error}")


def read_figures(name, names):
    """Lines 'name = value' of an ngspice print, for the names asked."""
    path = os.path.join(run_dir(), name)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split("=")
            try:
                figures[fields[0].strip()] = float(fields[1])
            except (IndexError, ValueError):
                raise MeasureError(f"{path}:{number}: not 'name = value'")
    for wanted in names:
        if wanted not in figures or not math.isfinite(figures[wanted]):
            raise MeasureError(f"{path}: no {wanted}")
    return figures


# largest difference allowed between ngspice and scikit-rf, as (absolute, relative)
AGREEMENT = {"s11_max_db": (0.01, 0.0), "k_min": (1e-4, 1e-3), "delta_max": (1e-4, 1e-3)}


def command_sparams(args):
    """S11 from the one-port file, K and delta from the two-port file.

    scikit-rf's reading of the Touchstone files must agree with the figures that
    ngspice measured on the same points.
    """
    one_port = read_touchstone(args.one_port)
    two_port = read_touchstone(args.two_port)
    match = two_port_figures(one_port.f, one_port.s, (3.1e9, 4.8e9), (one_port.f[0], one_port.f[-1]))
    stability = two_port_figures(two_port.f, two_port.s, (two_port.f[0], two_port.f[-1]), (0.1e9, 20e9))
    k_skrf = band_min(two_port.f, two_port.stability, 0.1e9, 20e9)
    if abs(k_skrf - stability["k_min"]) > 1e-3 * max(1.0, abs(k_skrf)):
        raise MeasureError(f"K from scikit-rf {k_skrf:g} differs from the formula {stability['k_min']:g}")
    skrf_figures = {"s11_max_db": match["s11_max_db"], "k_min": k_skrf, "delta_max": stability["delta_max"]}
    ngspice = read_figures(args.ngspice, AGREEMENT)
    for name, (absolute, relative) in AGREEMENT.items():
        if abs(skrf_figures[name] - ngspice[name]) > absolute + relative * abs(ngspice[name]):
            raise MeasureError(f"{name}: scikit-rf gives {skrf_figures[name]:g}, ngspice {ngspice[name]:g}")
    print(f"skrf_s11_max_db = {match['s11_max_db']:.4f}")
    print(f"skrf_k_min = {k_skrf:.4f}")
    print(f"skrf_delta_max = {stability['delta_max']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)

    cg = sub.add_parser("cg", help="conversion gain from a wrdata file of v_if and v_rf")
    cg.add_argument("file")
    cg.add_argument("--f-if", type=float, default=500e6)
    cg.add_argument("--f-rf", type=float, default=4e9)
    cg.add_argument("--window", required=True, help="the deck's print of window_start_ns and window_stop_ns")
    cg.set_defaults(run=command_cg)

    nf = sub.add_parser("nf", help="worst noise figure from a wrdata file of inoise_spectrum")
    nf.add_argument("file")
    nf.add_argument("--low", type=float, default=3.1e9)
    nf.add_argument("--high", type=float, default=4.8e9)
    nf.set_defaults(run=command_nf)

    p1db = sub.add_parser("p1db", help="input 1 dB compression from files named PREFIX<dBm>")
    p1db.add_argument("pattern", help="such as compression_*.dat")
    p1db.add_argument("--f-if", type=float, default=500e6)
    p1db.add_argument("--start", type=float, required=True)
    p1db.add_argument("--stop", type=float, required=True)
    p1db.add_argument("--runs", required=True, help="the deck's print of power_count")
    p1db.set_defaults(run=command_p1db)

    sp = sub.add_parser("sparams", help="S11, K and delta from Touchstone files by scikit-rf")
    sp.add_argument("--one-port", required=True)
    sp.add_argument("--two-port", required=True)
    sp.add_argument("--ngspice", required=True, help="ngspice's print of s11_max_db, k_min and delta_max")
    sp.set_defaults(run=command_sparams)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
