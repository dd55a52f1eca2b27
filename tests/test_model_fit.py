# =============================================================================
# test_model_fit.py  Model parameter fits on synthetic block results
# =============================================================================

import cmath
import math

import numpy as np
import pytest

from measure.harmonics import phasors
from model.fit import (FitError, balun_load_admittance, balun_second_harmonic,
                       balun_transconductance, branch_transfers,
                       buffer_transfer, cm_transfer, coefficient,
                       common_mode_fraction, fit_balun, fit_buffer, fit_cm,
                       fit_compression, fit_conversion, fit_load, fit_splitter,
                       lag_from_phase, large_signal_gain, load_impedance,
                       offsets_from_points, relative_second_harmonic,
                       _second_harmonic)


# -----------------------------------------------------------------------------
# Balun
# -----------------------------------------------------------------------------

BALUN = {"gm_bal_s": 0.039, "tau_bal_s": 158e-12, "r_bal_ohm": 460.0, "c_bal_f": 118e-15}


def balun_phasors(p, freq):
    s = 2j * np.pi * freq
    z_out = 1 / (1 / p["r_bal_ohm"] + s * p["c_bal_f"])
    return p["gm_bal_s"] / (1 + s * p["tau_bal_s"]) * z_out, z_out


def test_balun_recovers_its_norton_equivalent():
    freq = np.linspace(0.9e9, 1.4e9, 11)
    got = fit_balun(freq, *balun_phasors(BALUN, freq))
    for name, value in BALUN.items():
        assert got[name] == pytest.approx(value, rel=1e-6), name
    assert balun_transconductance(got, 0.0) == pytest.approx(BALUN["gm_bal_s"], rel=1e-6)


def test_balun_catches_a_doubled_transconductance():
    freq = np.linspace(0.9e9, 1.4e9, 11)
    doubled = BALUN | {"gm_bal_s": 2 * BALUN["gm_bal_s"]}
    got = fit_balun(freq, *balun_phasors(doubled, freq))
    assert got["gm_bal_s"] == pytest.approx(2 * BALUN["gm_bal_s"], rel=1e-6)


def test_balun_refuses_an_inverted_gain():
    freq = np.linspace(0.9e9, 1.4e9, 11)
    gain, z_out = balun_phasors(BALUN, freq)
    with pytest.raises(FitError):
        fit_balun(freq, -gain, z_out)


def test_balun_refuses_garbled_input():
    freq = np.linspace(0.9e9, 1.4e9, 11)
    gain, z_out = balun_phasors(BALUN, freq)
    with pytest.raises(FitError):
        fit_balun(freq, gain[:-1], z_out)
    with pytest.raises(FitError):
        fit_balun(freq, gain * np.nan, z_out)
    # a gain that rises with frequency is no pole
    with pytest.raises(FitError):
        fit_balun(freq, gain * (freq / 1e9) ** 4, z_out)


def test_common_mode_fraction_of_a_pair():
    # 50 mV of common mode on a 1 V differential signal
    assert common_mode_fraction(0.55j, -0.45j) == pytest.approx(0.05, rel=1e-9)
    assert common_mode_fraction(0.5, -0.5) == 0.0
    with pytest.raises(FitError):
        common_mode_fraction(0.3, 0.3)


# -----------------------------------------------------------------------------
# Splitter
# -----------------------------------------------------------------------------

SPLIT = {"r_rc_ohm": 1310.0, "c_rc_node_f": 17e-15, "c_rc_f": 1.6e-12,
         "r_feed_ohm": 1870.0, "c_rf_gate_f": 195e-15, "c_cr_f": 203e-15,
         "r_cr_ohm": 631.0, "c_crp_f": 196e-15, "c_split_f": 5.4e-15}


def splitter_phasors(p, freq):
    s = 2j * np.pi * freq
    v_in = np.ones_like(s)
    rf, lo = branch_transfers(p, freq)
    y_gate = 1 / p["r_feed_ohm"] + s * p["c_rf_gate_f"]
    v_na = rf * (s * p["c_rc_f"] + y_gate) / (s * p["c_rc_f"])
    i_in = ((v_in - v_na) / p["r_rc_ohm"] + s * p["c_cr_f"] * (v_in - lo)
            + s * p["c_split_f"] * v_in)
    return v_in, v_na, rf, lo, i_in


def test_splitter_recovers_its_elements():
    freq = np.linspace(0.9e9, 1.4e9, 11)
    got = fit_splitter(freq, *splitter_phasors(SPLIT, freq))
    for name, value in SPLIT.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name


def test_splitter_branches_are_in_quadrature_when_matched():
    # one time constant in both branches, no gate feed: 90 degrees apart
    freq = np.array([1.125e9])
    tau = 0.3e-9
    params = SPLIT | {"c_rc_node_f": 0.0, "r_feed_ohm": 1e12, "c_crp_f": 0.0,
                      "c_rc_f": 1.0, "c_rf_gate_f": tau / SPLIT["r_rc_ohm"],
                      "c_cr_f": tau / SPLIT["r_cr_ohm"]}
    rf, lo = branch_transfers(params, freq)
    assert math.degrees(cmath.phase(lo[0] / rf[0])) == pytest.approx(90.0, abs=0.1)


def test_splitter_catches_a_series_capacitor_in_ff():
    freq = np.linspace(0.9e9, 1.4e9, 11)
    tiny = SPLIT | {"c_cr_f": SPLIT["c_cr_f"] * 1e-3}
    got = fit_splitter(freq, *splitter_phasors(tiny, freq))
    assert got["c_cr_f"] == pytest.approx(SPLIT["c_cr_f"] * 1e-3, rel=1e-3)
    _, lo = branch_transfers(got, [1.125e9])
    assert abs(lo[0]) < 0.01


def test_splitter_refuses_garbled_input():
    freq = np.linspace(0.9e9, 1.4e9, 11)
    phasors = list(splitter_phasors(SPLIT, freq))
    phasors[2] = phasors[2][:-1]
    with pytest.raises(FitError):
        fit_splitter(freq, *phasors)
    phasors = list(splitter_phasors(SPLIT, freq))
    phasors[4] = phasors[4] * np.nan
    with pytest.raises(FitError):
        fit_splitter(freq, *phasors)


def test_splitter_refuses_swapped_gates():
    freq = np.linspace(0.9e9, 1.4e9, 11)
    v_in, v_na, rf, lo, i_in = splitter_phasors(SPLIT, freq)
    with pytest.raises(FitError):
        fit_splitter(freq, v_in, v_na, lo, rf, i_in)


# -----------------------------------------------------------------------------
# Balun second harmonic
# -----------------------------------------------------------------------------

def two_tones(amplitude, phase, ratio, phase_2f, delay=0.0, freq=1.125e9):
    """Phasors at f and 2f of a cos(w t + p) + r a cos(2 w t + 2 p + q),
    taken after a delay of the time origin."""
    time = np.linspace(0, 8 / freq, 8 * 256 + 1)
    w = 2 * np.pi * freq * (time - delay)
    x = (amplitude * np.cos(w + phase)
         + ratio * amplitude * np.cos(2 * w + 2 * phase + phase_2f))
    found = phasors(time, x, freq, (1, 2), 8, "two tones")
    return found[1], found[2]


def test_relative_2f_ignores_the_time_origin():
    for delay in (0.0, 0.11e-9, 0.37e-9):
        got = relative_second_harmonic(*two_tones(0.58, 0.4, 0.0125, 2.3, delay))
        assert abs(got) == pytest.approx(0.0125, rel=1e-6)
        assert cmath.phase(got) == pytest.approx(2.3, abs=1e-6)


def test_relative_2f_follows_the_pair_polarity():
    # swapping inp and inn negates both tones, which turns the 2f by 180 degrees
    first, second = two_tones(0.58, 0.4, 0.0125, 0.5)
    got = relative_second_harmonic(-first, -second)
    assert cmath.phase(got) == pytest.approx(0.5 - math.pi, abs=1e-6)


def test_relative_2f_refuses_garbled_input():
    with pytest.raises(FitError):
        relative_second_harmonic(0j, 1e-3)
    with pytest.raises(FitError):
        relative_second_harmonic(complex("nan"), 1e-3)


def test_balun_load_is_its_output_and_the_splitter_input():
    freq = np.linspace(0.9e9, 2.8e9, 12)
    s = 2j * np.pi * freq
    _, _, _, _, i_in = splitter_phasors(SPLIT, freq)
    expected = 1 / BALUN["r_bal_ohm"] + s * BALUN["c_bal_f"] + i_in
    got = balun_load_admittance(BALUN, SPLIT, freq)
    assert np.allclose(got, expected, rtol=1e-12, atol=0)


def test_balun_2f_current_from_its_voltage_under_load():
    # a Norton current with 1.5 % of 2f at 40 degrees, into known loads
    y_first, y_second = 2.1e-3 + 1.3e-3j, 1.9e-3 + 3.4e-3j
    current = {1: cmath.rect(2.2e-3, 0.7),
               2: cmath.rect(0.015 * 2.2e-3, 1.4 + math.radians(40))}
    got = balun_second_harmonic(current[1] / y_first, current[2] / y_second,
                                y_first, y_second)
    assert got["h2_bal"] == pytest.approx(0.015, rel=1e-9)
    assert got["h2_bal_deg"] == pytest.approx(40.0, abs=1e-6)

    # a doubled 2f and a negated one
    doubled = balun_second_harmonic(current[1] / y_first, 2 * current[2] / y_second,
                                    y_first, y_second)
    assert doubled["h2_bal"] == pytest.approx(0.030, rel=1e-9)
    negated = balun_second_harmonic(current[1] / y_first, -current[2] / y_second,
                                    y_first, y_second)
    assert negated["h2_bal_deg"] == pytest.approx(40.0 - 180.0, abs=1e-6)

    # the loads at f and at 2f taken the wrong way round
    swapped = balun_second_harmonic(current[1] / y_first, current[2] / y_second,
                                    y_second, y_first)
    assert abs(swapped["h2_bal_deg"] - 40.0) > 10.0


def test_balun_2f_refuses_garbled_input():
    y = 2e-3 + 1e-3j
    with pytest.raises(FitError):
        balun_second_harmonic(0j, 1e-3, y, y)
    with pytest.raises(FitError):
        balun_second_harmonic(0.5, 1e-3, y, 0j)
    with pytest.raises(FitError):
        balun_second_harmonic(0.5, 1e-3, y, complex("inf"))
    # a 2f as large as the fundamental is a wrong column, not distortion
    with pytest.raises(FitError):
        balun_second_harmonic(0.5, 0.5, y, y)


# -----------------------------------------------------------------------------
# Multiplier
# -----------------------------------------------------------------------------

def test_load_recovers_r_and_c():
    freq = np.linspace(1e9, 3e9, 9)
    z = 1 / (1 / 885.0 + 2j * np.pi * freq * 120e-15)
    got = fit_load(freq, z)
    assert got["r_load_ohm"] == pytest.approx(885.0, rel=1e-9)
    assert got["c_load_f"] == pytest.approx(120e-15, rel=1e-9)
    assert abs(load_impedance(got, 2e9) - z[4]) < 1e-9 * abs(z[4])


def test_offsets_from_a_bilinear_product():
    gain, vos_rf, vos_q, c0 = 40.0, 1.3e-3, -0.7e-3, 2e-4
    points = []
    for u, w in ((1.7e-3, -0.6e-3), (1.7e-3, 0.6e-3), (-1.7e-3, -0.6e-3), (-1.7e-3, 0.6e-3)):
        points.append((u, w, c0 + gain * (u + vos_rf) * (w + vos_q)))
    got = offsets_from_points(points)
    assert got["offset_rf_v"] == pytest.approx(vos_rf, rel=1e-9)
    assert got["offset_quad_v"] == pytest.approx(vos_q, rel=1e-9)


def test_offsets_swapped_ports_are_told_apart():
    gain, vos_rf, vos_q = 40.0, 2e-3, 0.0
    points = [(u, w, gain * (u + vos_rf) * (w + vos_q))
              for u, w in ((1e-3, 1e-3), (1e-3, -1e-3), (-1e-3, 1e-3), (-1e-3, -1e-3))]
    got = offsets_from_points(points)
    assert got["offset_rf_v"] == pytest.approx(2e-3)
    assert abs(got["offset_quad_v"]) < 1e-12


def test_offsets_refuse_missing_or_degenerate_points():
    with pytest.raises(FitError):
        offsets_from_points([(1e-3, 1e-3, 0.1)] * 3)
    with pytest.raises(FitError):
        offsets_from_points([(1e-3, 1e-3, 0.1)] * 4)


def test_conversion_recovers_gain_and_both_limits():
    g, v_rf, v_lo, lag = 0.03, 0.25, 0.30, 0.4
    drives = ((0.125, 0.1), (0.0625, 0.1), (0.125, 0.05))
    points = [(a, b, g * v_rf * v_lo * _second_harmonic(a / v_rf, b / v_lo, lag))
              for a, b in drives]
    got = fit_conversion(points, lag)
    assert got["gain_conversion"] == pytest.approx(g, rel=1e-4)
    assert got["vsat_rf_v"] == pytest.approx(v_rf, rel=1e-3)
    assert got["vsat_lo_v"] == pytest.approx(v_lo, rel=1e-3)


def test_conversion_small_signal_is_half_the_product():
    assert _second_harmonic(1e-4, 2e-4, 0.0) == pytest.approx(0.5 * 1e-4 * 2e-4, rel=1e-6)


def test_conversion_refuses_a_dead_point():
    with pytest.raises(FitError):
        fit_conversion([(0.1, 0.1, 1e-4), (0.05, 0.1, 0.0), (0.1, 0.05, 5e-5)], 0.0)
    with pytest.raises(FitError):
        fit_conversion([(0.1, 0.1, 1e-4), (0.05, 0.1, 5e-5)], 0.0)


def test_lag_and_sign_from_the_2f_phase():
    ideal = cmath.rect(1.0, 0.3)
    lag, sign = lag_from_phase(ideal, cmath.rect(2.0, 0.3 - 0.5))
    assert (lag, sign) == (pytest.approx(0.5), 1.0)
    lag, sign = lag_from_phase(ideal, cmath.rect(2.0, 0.3 - 0.5 + math.pi))
    assert (lag, sign) == (pytest.approx(0.5), -1.0)
    with pytest.raises(FitError):
        lag_from_phase(ideal, cmath.rect(2.0, 0.3 + 0.5))


def test_coefficient_splits_in_phase_and_derivative():
    freq = 1e9
    a, b = 0.02, 3e-12
    drive = cmath.rect(0.1, 0.7)
    response = (a + 2j * math.pi * freq * b) * drive
    assert coefficient(response, drive, freq) == (pytest.approx(a), pytest.approx(b))
    with pytest.raises(FitError):
        coefficient(response, 0j, freq)


# -----------------------------------------------------------------------------
# Buffer
# -----------------------------------------------------------------------------

BUFFER = (0.94, 2.8e-9, 0.38e-9, 0.13e-9, 38e-12)


def buffer_points():
    freq = np.concatenate([np.logspace(6, np.log10(20e9), 44), np.linspace(2e9, 2.5e9, 11)])
    return np.sort(freq)


def test_buffer_recovers_its_stages():
    freq = buffer_points()
    got = fit_buffer(freq, buffer_transfer(BUFFER, freq))
    names = ("gain_buffer", "coupling_tau_s", "zero_s", "pole_s", "pole_hf_s")
    for name, value in zip(names, BUFFER):
        assert got[name] == pytest.approx(value, rel=1e-4), name


def test_buffer_refuses_a_sweep_that_misses_the_band():
    freq = np.logspace(6, 9, 20)
    with pytest.raises(FitError):
        fit_buffer(freq, buffer_transfer(BUFFER, freq))


def test_common_mode_recovers_its_rise():
    freq = buffer_points()
    truth = (-0.002, BUFFER[1], 1.05e-12, 44e-12)
    got = fit_cm(freq, cm_transfer(truth, freq), BUFFER[1])
    assert got["cm_deriv_s"] == pytest.approx(truth[2], rel=1e-3)
    assert got["cm_pole_s"] == pytest.approx(truth[3], rel=1e-2)


def test_compression_limit_from_the_gain_drop():
    small, drive, limit = 4.7, 0.08, 0.9
    theta = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    y = limit * np.tanh(small * drive * np.sin(theta) / limit)
    large = 2 * np.mean(y * np.sin(theta)) / drive
    assert fit_compression(small, large, drive) == pytest.approx(limit, rel=1e-6)


def test_compression_with_no_drop_gives_the_ceiling():
    assert fit_compression(4.7, 4.7, 0.08) == 10.0


def test_compression_refuses_a_gain_rise():
    with pytest.raises(FitError):
        fit_compression(4.7, 5.0, 0.08)


def test_large_signal_gain_compresses_or_scales():
    small, drive, limit = 4.7, 0.3, 0.9
    theta = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    y = limit * np.tanh(small * drive * np.sin(theta) / limit)
    large = 2 * np.mean(y * np.sin(theta)) / drive
    assert large_signal_gain(small, large, drive) == (1.0, pytest.approx(limit, rel=1e-6))
    # 0.8 dB of expansion moves the gain, not the limit
    scale, ceiling = large_signal_gain(small, small * 10 ** (0.8 / 20), drive)
    assert scale == pytest.approx(10 ** (0.8 / 20))
    assert ceiling == 10.0


def test_large_signal_gain_refuses_a_doubled_gain():
    with pytest.raises(FitError):
        large_signal_gain(4.7, 9.4, 0.3)
    with pytest.raises(FitError):
        large_signal_gain(4.7, -4.7, 0.3)
