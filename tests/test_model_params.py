# ------------------------------------------------------------------------------
# test_model_params.py  -  model parameter extraction against known circuits
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_params as mp  # noqa: E402
from measure import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# a shunt-feedback stage with known elements, solved by nodal analysis
# ------------------------------------------------------------------------------
GM, RF, CF, RL, CGS, CIN, LG, RLG = 0.08, 470.0, 11e-12, 120.0, 0.45e-12, 3.2e-12, 2e-9, 6.3


def known_y(freq):
    omega = 2 * math.pi * freq
    yf = 1 / (RF + 1 / (1j * omega * CF))
    return np.array([[yf + 1j * omega * CGS, -yf], [GM - yf, yf + 1 / RL]])


def excitations(freqs):
    """Node voltages and input current for 1 V behind 50 ohm, then 1 A into the output."""
    source = [np.zeros(freqs.size, dtype=complex) for _ in range(5)]
    output = [np.zeros(freqs.size, dtype=complex) for _ in range(3)]
    for k, freq in enumerate(freqs):
        omega = 2 * math.pi * freq
        z_cin = 1 / (1j * omega * CIN)
        # unknowns: rf_in, rf_g, gate, out; source EMF 1 V or output current 1 A
        for case in (0, 1):
            g = np.zeros((4, 4), dtype=complex)
            b = np.zeros(4, dtype=complex)
            y_in = 1 / 50.0
            y_lg = 1 / (RLG + 1j * omega * LG)
            y_c = 1 / z_cin
            g[0, 0] += y_in + y_lg
            g[0, 1] -= y_lg
            g[1, 0] -= y_lg
            g[1, 1] += y_lg + y_c
            g[1, 2] -= y_c
            g[2, 1] -= y_c
            g[2, 2] += y_c
            g[2:, 2:] += known_y(freq)
            if case == 0:
                b[0] = y_in
            else:
                b[3] = 1.0
            v = np.linalg.solve(g, b)
            current = (1.0 - v[0]) / 50.0 if case == 0 else -v[0] / 50.0
            if case == 0:
                for index, value in enumerate((v[0], current, v[1], v[2], v[3])):
                    source[index][k] = value
            else:
                for index, value in enumerate((current, v[2], v[3])):
                    output[index][k] = value
    return source, output


def test_two_port_recovers_the_elements():
    source, output = excitations(mp.BAND)
    y, cin, s11 = mp.gate_two_port(source, output)
    for k, freq in enumerate(mp.BAND):
        assert np.allclose(y[k], known_y(freq), rtol=1e-9, atol=1e-12)
    assert cin == pytest.approx(CIN, rel=1e-9)
    # resistive limit of the input: R' = (Rf + RL) / (1 + gm RL)
    y_dc = np.array([[1 / RF, -1 / RF], [GM - 1 / RF, 1 / RF + 1 / RL]])
    r_prime = 1 / (y_dc[0, 0] - y_dc[0, 1] * y_dc[1, 0] / y_dc[1, 1])
    assert r_prime == pytest.approx((RF + RL) / (1 + GM * RL), rel=1e-12)


def test_two_port_sees_a_doubled_transconductance():
    source, output = excitations(mp.BAND)
    y, _, _ = mp.gate_two_port(source, output)
    gm = (y[:, 1, 0] - y[:, 0, 1]).real
    assert np.allclose(gm, GM, rtol=1e-9)
    assert not np.allclose(gm, 2 * GM, rtol=0.1)


def test_two_port_refuses_equal_excitations():
    source, output = excitations(mp.BAND)
    output = [source[1], source[3], source[4]]
    with pytest.raises(MeasureError):
        mp.gate_two_port(source, output)


def test_reversed_cin_fails():
    source, output = excitations(mp.BAND)
    source[2] = 2 * source[3] - source[2]
    with pytest.raises(MeasureError):
        mp.gate_two_port(source, output)


# ------------------------------------------------------------------------------
# replica law and the held word
# ------------------------------------------------------------------------------
def test_held_word_is_the_half_code_above_the_floor():
    law = {0: 1.0, 4: 1.4, 8: 1.75, 12: 2.15, 15: 2.5}    # crossing at 10.5
    assert mp.held_word(law) == (10, 1)
    law = {0: 1.0, 4: 1.5, 8: 1.9, 12: 2.26, 15: 2.6}     # crossing at 9.1
    assert mp.held_word(law) == (9, 1)
    law = {0: 0.2, 4: 1.47, 8: 2.2, 12: 2.6, 15: 2.8}     # crossing at 6.9
    assert mp.held_word(law) == (6, 1)


def test_held_word_on_the_rails():
    assert mp.held_word({0: 2.5, 4: 2.6, 8: 2.7, 12: 2.8, 15: 2.9}) == (0, 1)
    assert mp.held_word({0: 0.5, 4: 0.6, 8: 0.7, 12: 0.8, 15: 0.9}) == (15, 1)


def test_replica_law_and_delta_v():
    echo = {}
    for code in mp.CODES:
        echo[f"rep_out_plus_{code}"] = 0.1 * (1 + code / 10)
        echo[f"rep_out_minus_{code}"] = -0.1 * (1 + code / 10)
        echo[f"rep_gate_plus_{code}"] = 0.05
        echo[f"rep_gate_minus_{code}"] = -0.05
    law, delta_v = mp.replica_law(echo)
    assert law[0] == pytest.approx(2.0)
    assert law[15] == pytest.approx(5.0)
    assert delta_v == pytest.approx(50.0)
    echo["rep_gate_plus_8"], echo["rep_gate_minus_8"] = -0.05, 0.05
    with pytest.raises(MeasureError):
        mp.replica_law(echo)


# ------------------------------------------------------------------------------
# compression law
# ------------------------------------------------------------------------------
def test_tanh_gain_limits():
    assert mp.tanh_gain(1e-3) == pytest.approx(1.0, abs=1e-6)
    # a hard limiter's fundamental: 4/pi of the rail, over the amplitude
    assert mp.tanh_gain(200.0) == pytest.approx(4 / math.pi / 200.0, rel=1e-2)


@pytest.mark.parametrize("v_sat", [0.05, 0.14, 0.4])
def test_compression_voltage_round_trip(v_sat):
    amplitude = 0.9 * v_sat
    drop = -20 * math.log10(mp.tanh_gain(amplitude / v_sat))
    assert mp.compression_voltage(amplitude, drop) == pytest.approx(v_sat, rel=1e-6)
    assert mp.compression_voltage(2 * amplitude, drop) == pytest.approx(2 * v_sat, rel=1e-6)


def test_compression_voltage_refuses_no_drop():
    with pytest.raises(MeasureError):
        mp.compression_voltage(0.1, 0.0)
    with pytest.raises(MeasureError):
        mp.compression_voltage(0.1, float("nan"))


# ------------------------------------------------------------------------------
# files
# ------------------------------------------------------------------------------
def test_read_echo(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nlg = 2E-09\nrlg = 6.28\nNote: done\n")
    assert mp.read_echo(str(log), ["lg", "rlg"]) == {"lg": 2e-9, "rlg": 6.28}
    with pytest.raises(MeasureError):
        mp.read_echo(str(log), ["lg", "cin"])
    log.write_text("lg = 2E-09\nlg = 3E-09\n")
    with pytest.raises(MeasureError):
        mp.read_echo(str(log), ["lg"])
    with pytest.raises(MeasureError):
        mp.read_echo(str(tmp_path / "missing.log"), ["lg"])


def test_band_file_wants_the_band(tmp_path):
    good = tmp_path / "good"
    good.write_text("".join(f" {f:.10e}  {1.0:.10e}\n" for f in mp.BAND))
    (column,) = mp.band_file(str(good), 1)
    assert column.size == 18
    bad = tmp_path / "bad"
    bad.write_text("".join(f" {f:.10e}  {1.0:.10e}\n" for f in mp.BAND * 1.01))
    with pytest.raises(MeasureError):
        mp.band_file(str(bad), 1)
