# ------------------------------------------------------------------------------
# test_measure.py  -  known-answer tests of the bench measurements
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402


def write_wrdata(path, x, *vectors):
    with open(path, "w") as handle:
        for i in range(len(x)):
            handle.write(" ".join(f"{x[i]:.15e} {v[i]:.15e}" for v in vectors) + "\n")


def uneven_time(stop, steps):
    rng = np.random.default_rng(7)
    dt = rng.uniform(0.5, 1.5, steps)
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return t / t[-1] * stop


# ------------------------------------------------------------------------------
# tones and conversion gain
# ------------------------------------------------------------------------------
def test_tone_amplitude_and_phase():
    t = uneven_time(30e-9, 20000)
    v = 0.3 * np.cos(2 * np.pi * 500e6 * t + 0.4) + 0.1 * np.sin(2 * np.pi * 4e9 * t) + 0.7
    a = measure.tone(t, v, 500e6, 20e-9, 30e-9)
    assert abs(a) == pytest.approx(0.3, rel=1e-3)
    assert abs(measure.tone(t, v, 4e9, 20e-9, 30e-9)) == pytest.approx(0.1, rel=1e-3)


def test_conversion_gain_sign_and_factor_two(tmp_path):
    t = uneven_time(20e-9, 20000)
    v_rf = 2e-3 * np.sin(2 * np.pi * 4e9 * t)
    v_if = 8e-3 * np.sin(2 * np.pi * 500e6 * t)
    cg = measure.conversion_gain_db(t, v_if, v_rf, 500e6, 4e9, 10e-9, 20e-9)
    assert cg == pytest.approx(20 * math.log10(4), abs=0.01)
    swapped = measure.conversion_gain_db(t, v_rf, v_if, 4e9, 500e6, 10e-9, 20e-9)
    assert swapped == pytest.approx(-cg, abs=0.01)


def test_cg_command_reads_a_file(tmp_path, capsys, monkeypatch):
    t = uneven_time(20e-9, 8000)
    write_wrdata(tmp_path / "if.dat", t, 1e-2 * np.sin(2 * np.pi * 500e6 * t), 5e-3 * np.sin(2 * np.pi * 4e9 * t))
    (tmp_path / "window.txt").write_text("window_start_ns = 10\nwindow_stop_ns = 20\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["cg", "if.dat", "--window", "window.txt"]) == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "cg_db"
    assert float(value) == pytest.approx(6.021, abs=0.01)


def test_window_must_hold_whole_periods():
    t = uneven_time(20e-9, 4000)
    with pytest.raises(measure.MeasureError):
        measure.tone(t, np.sin(2 * np.pi * 500e6 * t), 500e6, 10e-9, 19e-9)


def test_window_outside_data():
    t = uneven_time(15e-9, 4000)
    with pytest.raises(measure.MeasureError):
        measure.tone(t, np.sin(2 * np.pi * 500e6 * t), 500e6, 10e-9, 20e-9)


# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat", 1)


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("0 1\n1 2\n2 x\n3 4\n4 5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)


def test_wrong_column_count(tmp_path):
    path = tmp_path / "bad.dat"
    write_wrdata(path, np.arange(10.0), np.arange(10.0))
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_cg_command_fails_on_missing_file(tmp_path, monkeypatch):
    (tmp_path / "window.txt").write_text("window_start_ns = 0\nwindow_stop_ns = 10\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["cg", "none.dat", "--window", "window.txt"]) == 1


@pytest.mark.parametrize("text", ["window_start_ns = 10\n", "window_start_ns = 10\nwindow_stop_ns 20\n", None])
def test_cg_command_needs_its_window(tmp_path, monkeypatch, text):
    t = uneven_time(20e-9, 8000)
    write_wrdata(tmp_path / "if.dat", t, 1e-2 * np.sin(2 * np.pi * 500e6 * t), 5e-3 * np.sin(2 * np.pi * 4e9 * t))
    if text is not None:
        (tmp_path / "window.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["cg", "if.dat", "--window", "window.txt"]) == 1


# ------------------------------------------------------------------------------
# noise figure
# ------------------------------------------------------------------------------
def test_noise_figure_of_equal_noise_is_3db():
    source = math.sqrt(4 * measure.BOLTZMANN * 290 * 50)
    assert measure.noise_figure_db([source])[0] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert measure.noise_figure_db([0.0])[0] == pytest.approx(0.0, abs=1e-12)


def test_noise_band_worst_in_both_orders():
    freq = np.array([3.0e9, 3.1e9, 4.0e9, 4.8e9, 5.0e9])
    for nf in ([9.0, 2.0, 3.0, 4.0, 9.0], [9.0, 4.0, 3.0, 2.0, 9.0]):
        assert measure.band_max(freq, nf, 3.1e9, 4.8e9) == 4.0


def test_noise_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db([float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db([])


# ------------------------------------------------------------------------------
# compression
# ------------------------------------------------------------------------------
def test_p1db_interpolates():
    pin = [-40, -35, -30, -25, -20, -15]
    deficit = [0, 0, 0, 0.2, 0.6, 1.4]
    pout = [p + 10 - d for p, d in zip(pin, deficit)]
    assert measure.input_p1db(pin, pout) == pytest.approx(-17.5)
    assert measure.input_p1db(pin[::-1], pout[::-1]) == pytest.approx(-17.5)


def test_p1db_needs_six_powers_and_compression():
    with pytest.raises(measure.MeasureError):
        measure.input_p1db([-40, -30, -20, -10, 0], [0, 10, 20, 29, 38])
    with pytest.raises(measure.MeasureError):
        measure.input_p1db([-40, -35, -30, -25, -20, -15], [-30, -25, -20, -15, -10, -5])


def test_available_power():
    assert measure.available_dbm(math.sqrt(8 * 50 * 1e-7)) == pytest.approx(-40.0)


# ------------------------------------------------------------------------------
# two-ports
# ------------------------------------------------------------------------------
def attenuator(points=5):
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1
    s[:, 1, 1] = 0.1
    s[:, 0, 1] = 0.5
    s[:, 1, 0] = 0.5
    return s


def test_two_port_known_answer():
    freq = np.linspace(0.1e9, 20e9, 5)
    figures = measure.two_port_figures(freq, attenuator(), (0.1e9, 20e9), (0.1e9, 20e9))
    delta = abs(0.01 - 0.25)
    assert figures["s11_max_db"] == pytest.approx(-20.0)
    assert figures["delta_max"] == pytest.approx(delta)
    assert figures["k_min"] == pytest.approx((1 - 0.01 - 0.01 + delta ** 2) / 0.5)


def test_two_port_worst_in_both_orders():
    freq = np.linspace(0.1e9, 20e9, 5)
    s = attenuator()
    s[1, 0, 0] = 0.5
    low = measure.two_port_figures(freq, s, (0.1e9, 20e9), (0.1e9, 20e9))
    s = attenuator()
    s[3, 0, 0] = 0.5
    high = measure.two_port_figures(freq, s, (0.1e9, 20e9), (0.1e9, 20e9))
    assert low["s11_max_db"] == high["s11_max_db"] == pytest.approx(20 * math.log10(0.5))
    assert low["k_min"] == pytest.approx(high["k_min"])


def write_attenuator(tmp_path, ngspice_text):
    """Touchstone file of the attenuator and an ngspice print beside it."""
    import skrf

    freq = skrf.Frequency.from_f(np.linspace(0.1e9, 20e9, 200), unit="Hz")
    skrf.Network(frequency=freq, s=np.repeat(attenuator(1), 200, axis=0), z0=50).write_touchstone(
        str(tmp_path / "lna"))
    (tmp_path / "ngspice.txt").write_text(ngspice_text)


# the attenuator's figures: S11 -20 dB, delta 0.24, K (1 - 0.02 + 0.24^2) / 0.5
ATTENUATOR_PRINT = "s11_max_db = -2.00000e+01\nk_min = 2.075200e+00\ndelta_max = 2.400000e-01\n"
SPARAMS_ARGS = ["sparams", "--one-port", "lna.s2p", "--two-port", "lna.s2p", "--ngspice", "ngspice.txt"]


def test_touchstone_through_scikit_rf(tmp_path, capsys, monkeypatch):
    write_attenuator(tmp_path, ATTENUATOR_PRINT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(SPARAMS_ARGS) == 0
    out = capsys.readouterr().out
    assert "skrf_s11_max_db = -20.0000" in out
    assert "skrf_k_min = 2.0752" in out
    assert "skrf_delta_max = 0.2400" in out


@pytest.mark.parametrize("line, value", [("s11_max_db", "-1.90000e+01"), ("k_min", "1.037600e+00"),
                                         ("delta_max", "4.800000e-01")])
def test_touchstone_disagrees_with_ngspice(tmp_path, monkeypatch, line, value):
    text = "".join(f"{line} = {value}\n" if row.startswith(line + " ") else row + "\n"
                   for row in ATTENUATOR_PRINT.splitlines())
    write_attenuator(tmp_path, text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(SPARAMS_ARGS) == 1


@pytest.mark.parametrize("text", ["s11_max_db = -2.00000e+01\nk_min = 2.075200e+00\n",
                                  ATTENUATOR_PRINT + "delta_max 0.24\n", ""])
def test_touchstone_ngspice_print_missing_or_garbled(tmp_path, monkeypatch, text):
    write_attenuator(tmp_path, text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(SPARAMS_ARGS) == 1


def test_touchstone_ngspice_print_absent(tmp_path, monkeypatch):
    write_attenuator(tmp_path, ATTENUATOR_PRINT)
    (tmp_path / "ngspice.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(SPARAMS_ARGS) == 1


def test_touchstone_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "ngspice.txt").write_text(ATTENUATOR_PRINT)
    assert measure.main(["sparams", "--one-port", "none.s2p", "--two-port", "none.s2p",
                         "--ngspice", "ngspice.txt"]) == 1


def test_p1db_command_from_files(tmp_path, capsys, monkeypatch):
    t = uneven_time(20e-9, 6000)
    for power in (-40, -34, -28, -24, -20, -16, -13, -10):
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        gain = 10.0 / (1 + (emf / 0.1) ** 2)
        write_wrdata(tmp_path / f"compression_{power}", t, gain * emf * np.sin(2 * np.pi * 500e6 * t))
    (tmp_path / "runs.txt").write_text("power_count = 8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["p1db", "compression_*", "--start", "10e-9", "--stop", "20e-9", "--runs", "runs.txt"]) == 0
    name, value = capsys.readouterr().out.split("=")
    # the gain falls 1 dB where 1 + (emf / 0.1)^2 = 10^(1/20)
    emf_1db = 0.1 * math.sqrt(10 ** (1 / 20) - 1)
    assert float(value) == pytest.approx(measure.available_dbm(emf_1db), abs=0.3)


def test_p1db_command_needs_files(tmp_path, monkeypatch):
    (tmp_path / "runs.txt").write_text("power_count = 8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["p1db", "compression_*", "--start", "10e-9", "--stop", "20e-9", "--runs", "runs.txt"]) == 1


def test_p1db_command_needs_every_power(tmp_path, monkeypatch):
    t = uneven_time(20e-9, 6000)
    for power in (-40, -34, -28, -24, -20, -16, -13):
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        gain = 10.0 / (1 + (emf / 0.1) ** 2)
        write_wrdata(tmp_path / f"compression_{power}", t, gain * emf * np.sin(2 * np.pi * 500e6 * t))
    (tmp_path / "runs.txt").write_text("power_count = 8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["p1db", "compression_*", "--start", "10e-9", "--stop", "20e-9", "--runs", "runs.txt"]) == 1
