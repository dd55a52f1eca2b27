# =============================================================================
# test_harmonics.py  Extractor tests on synthetic sines
# =============================================================================

import cmath
import math
import os

import numpy as np
import pytest

from measure.harmonics import (COLUMNS, FUNCTION_FIGURES, MeasureError, Tone,
                               load_tone, mean_and_duty, pair_figures, phasors,
                               quadrature_error_deg, read_fin, read_static_dc,
                               read_waveform, tone_figures, worst, worst_of,
                               wrap_deg)

F = 1.125e9
W = 2 * np.pi * F


def grid(periods=10.3, per_period=200, f=F, jitter=0.0, seed=1):
    """Time grid of `periods` input periods; jitter (fraction of a step)
    makes it non-uniform."""
    n = int(round(periods * per_period)) + 1
    t = np.arange(n) / (per_period * f)
    if jitter:
        rng = np.random.default_rng(seed)
        t[1:-1] += rng.uniform(-jitter, jitter, n - 2) / (per_period * f)
    return t


def cos(t, amp, deg, k=1, f=F):
    return amp * np.cos(2 * np.pi * k * f * t + math.radians(deg))


def assert_phasor(z, amp, deg, rel=1e-6, tol_deg=1e-4):
    assert abs(z) == pytest.approx(amp, rel=rel)
    assert float(wrap_deg(math.degrees(cmath.phase(z)) - deg)) == pytest.approx(0, abs=tol_deg)


# ---------------------------------------------------------------------------
# Projection
# ---------------------------------------------------------------------------

def test_recovers_amplitude_and_phase():
    t = grid()
    x = 0.9 + cos(t, 0.05, 10, 1) + cos(t, 0.3, -100, 2) + cos(t, 0.18, 33, 4)
    a = phasors(t, x, F)
    assert set(a) == {1, 2, 4}
    assert_phasor(a[1], 0.05, 10)
    assert_phasor(a[2], 0.3, -100)
    assert_phasor(a[4], 0.18, 33)


def test_sine_has_phase_minus_90():
    t = grid()
    a = phasors(t, 0.2 * np.sin(W * t), F)
    assert_phasor(a[1], 0.2, -90)


def test_large_4f_and_dc_do_not_leak_into_2f():
    t = grid()
    two = cos(t, 0.25, 40, 2)
    four = cos(t, 0.6 * 0.25, -70, 4)
    clean = phasors(t, two, F)
    dirty = phasors(t, 1.5 + two + four, F)
    assert abs(dirty[2] - clean[2]) < 1e-7 * 0.25
    assert abs(dirty[1]) < 1e-7
    only_dc_4f = phasors(t, 1.5 + four, F)
    assert abs(only_dc_4f[2]) < 1e-7 and abs(only_dc_4f[1]) < 1e-7

    # the pair figures do not move either
    p0, n0 = 1.2 + cos(t, 0.2, 0, 2), 1.2 + cos(t, 0.19, 183, 2)
    p0 = p0 + cos(t, 0.002, 5, 1)
    n1 = n0 + cos(t, 0.6 * 0.19, 120, 4)
    p1 = p0 + cos(t, 0.6 * 0.2, 10, 4)
    a = pair_figures(phasors(t, p0, F), phasors(t, n0, F))
    b = pair_figures(phasors(t, p1, F), phasors(t, n1, F))
    for name in a:
        assert b[name] == pytest.approx(a[name], rel=1e-6, abs=1e-7)


def test_non_integer_record_uses_last_whole_periods():
    t = grid(periods=11.37)
    x = 0.9 + cos(t, 0.3, 25, 2) + cos(t, 0.01, -40, 1)
    junk = t < t[-1] - 8.2 / F          # start-up junk before the window
    x = x + np.where(junk, 0.7 + cos(t, 0.5, 0, 2), 0.0)
    a = phasors(t, x, F)
    assert_phasor(a[2], 0.3, 25)
    assert_phasor(a[1], 0.01, -40, rel=1e-5, tol_deg=1e-3)


def test_non_uniform_grid_is_interpolated():
    t = grid(periods=9.6, per_period=160, jitter=0.4)
    assert np.ptp(np.diff(t)) > 0.5 * np.mean(np.diff(t))
    x = 1.1 + cos(t, 0.05, 10, 1) + cos(t, 0.3, 77, 2) + cos(t, 0.18, 0, 4)
    a = phasors(t, x, F)
    assert_phasor(a[1], 0.05, 10, rel=1e-4, tol_deg=1e-2)
    assert_phasor(a[2], 0.3, 77, rel=1e-4, tol_deg=1e-2)
    assert_phasor(a[4], 0.18, 0, rel=1e-3, tol_deg=5e-2)


def test_phasors_refuses_short_or_coarse_record():
    with pytest.raises(MeasureError, match="fewer than the 8"):
        t = grid(periods=7.9)
        phasors(t, cos(t, 1, 0, 2), F)
    t = grid(periods=9, per_period=4 * 19)       # 19 samples per 4f period
    with pytest.raises(MeasureError, match="samples per period of 4f"):
        phasors(t, cos(t, 1, 0, 2), F)
    t = grid(periods=9, per_period=4 * 20)       # 20 is enough
    assert abs(phasors(t, cos(t, 1, 0, 2), F)[2]) == pytest.approx(1, rel=1e-4)
    t = grid()
    with pytest.raises(MeasureError, match="non-finite"):
        phasors(t, np.where(t > t[-1] / 2, np.nan, 1.0), F)


# ---------------------------------------------------------------------------
# Pair figures
# ---------------------------------------------------------------------------

def test_balanced_pair_exact():
    t = grid()
    p = 1.2 + cos(t, 0.2, 0, 2) + cos(t, 0.002, 30, 1)
    n = 1.2 - cos(t, 0.2, 0, 2) - cos(t, 0.002, 30, 1)
    fig = pair_figures(phasors(t, p, F), phasors(t, n, F))
    assert fig["vout_2f_vpp"] == pytest.approx(0.8, rel=1e-6)   # 2 * 0.4
    assert fig["fund_supp_dbc"] == pytest.approx(40.0, abs=1e-5)
    assert fig["imbalance_signed_db"] == pytest.approx(0.0, abs=1e-6)
    assert fig["phase_signed_deg"] == pytest.approx(0.0, abs=1e-5)
    assert fig["cm_ratio"] == pytest.approx(0.0, abs=1e-6)


def test_imbalanced_pair_exact():
    t = grid()
    p = 1.2 + cos(t, 0.22, 20, 2) + cos(t, 0.01, 0, 1)
    n = 1.2 + cos(t, 0.20, 20 + 184, 2) + cos(t, 0.01, 0, 1)   # 4 deg late
    fig = pair_figures(phasors(t, p, F), phasors(t, n, F))
    p2, n2 = 0.22, 0.20 * cmath.exp(1j * math.radians(184))
    d2 = abs(p2 - n2)
    assert d2 == pytest.approx(0.4195, abs=1e-3)                 # by hand
    assert fig["vout_2f_vpp"] == pytest.approx(2 * d2, rel=1e-6)
    assert fig["imbalance_signed_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-6)
    assert fig["phase_signed_deg"] == pytest.approx(-4.0, abs=1e-5)
    assert fig["cm_ratio"] == pytest.approx(abs(p2 + n2) / 2 / d2, rel=1e-5)
    assert fig["fund_supp_dbc"] > 150          # equal fundamentals cancel in D


def test_fund_suppression_exact():
    t = grid()
    p = cos(t, 0.15, 0, 2) + cos(t, 0.003, 0, 1)
    n = cos(t, 0.15, 180, 2)
    fig = pair_figures(phasors(t, p, F), phasors(t, n, F))
    assert fig["fund_supp_dbc"] == pytest.approx(20 * math.log10(0.3 / 0.003), abs=1e-5)


def test_swapped_outputs_flip_signs():
    t = grid()
    p = 1.2 + cos(t, 0.22, 20, 2) + cos(t, 0.004, 0, 1)
    n = 1.2 + cos(t, 0.20, 20 + 184, 2)
    a = pair_figures(phasors(t, p, F), phasors(t, n, F))
    b = pair_figures(phasors(t, n, F), phasors(t, p, F))
    assert a["imbalance_signed_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-6)
    assert b["imbalance_signed_db"] == pytest.approx(-a["imbalance_signed_db"], abs=1e-9)
    assert a["phase_signed_deg"] == pytest.approx(-4.0, abs=1e-5)
    assert b["phase_signed_deg"] == pytest.approx(4.0, abs=1e-5)
    for name in ("vout_2f_vpp", "fund_supp_dbc", "cm_ratio"):
        assert b[name] == pytest.approx(a[name], rel=1e-9)


def test_flipped_sign_gives_180_and_no_output():
    t = grid()
    p = 1.2 + cos(t, 0.2, 10, 2) + cos(t, 0.002, 0, 1)
    fig = pair_figures(phasors(t, p, F), phasors(t, p.copy(), F))
    assert fig["phase_signed_deg"] == 180.0
    assert fig["vout_2f_vpp"] == 0.0
    assert fig["imbalance_signed_db"] == 0.0
    assert fig["fund_supp_dbc"] == -math.inf     # never NaN
    assert fig["cm_ratio"] == math.inf


def test_phase_wraps_into_half_open_range():
    assert wrap_deg(180.0) == 180.0
    assert wrap_deg(-180.0) == 180.0
    assert wrap_deg(190.0) == -170.0
    assert wrap_deg(-364.0) == pytest.approx(-4.0)


# ---------------------------------------------------------------------------
# Gates, pin, buffer and the whole tone
# ---------------------------------------------------------------------------

def test_quadrature_error_sign_and_magnitude():
    rf = 0.15 * cmath.exp(1j * math.radians(30))
    for sep, err in ((95, 5), (85, -5), (-95, 5), (-85, -5), (90, 0)):
        lo = 0.14 * cmath.exp(1j * math.radians(30 - sep))
        assert quadrature_error_deg(rf, lo) == pytest.approx(err, abs=1e-9)


def make_tone(t, path="synthetic"):
    s = {
        "in": 0.9 + 0.2 * np.sin(W * t),                       # 0.4 Vpp
        "inp": 1.2 + cos(t, 0.280, 20) + cos(t, 0.004, 110),
        "inn": 1.2 + cos(t, 0.280, 200) + cos(t, 0.004, 110),  # 560 mV apart
        "rf_p": 1.15 + cos(t, 0.075, 50) + cos(t, 0.003, 0),
        "rf_n": 1.15 + cos(t, 0.075, 230) + cos(t, 0.003, 0),  # 2 % common
        "lo_p": 1.6 + cos(t, 0.070, 50 - 93) + cos(t, 0.0014, 10, 2),
        "lo_n": 1.6 + cos(t, 0.070, 230 - 93) + cos(t, 0.0014, 190, 2),
        "gp": 1.4 + cos(t, 0.10, 0, 2) + cos(t, 0.01, 0, 1) + cos(t, 0.06, 9, 4),
        "gn": 1.4 + cos(t, 0.10, 180, 2) + cos(t, 0.01, 0, 1) + cos(t, 0.06, 99, 4),
        "outp": 1.2 + cos(t, 0.15, 40, 2) + cos(t, 0.0015, 0, 1)
                + cos(t, 0.09, 0, 4),
        "outn": 1.2 + cos(t, 0.15, 40 + 180 - 2, 2) + cos(t, 0.09, 60, 4),
    }
    return Tone(path=path, fin_hz=F, time=t, signals=s)


def test_tone_figures_full():
    fig = tone_figures(make_tone(grid()))
    assert tuple(fig) == FUNCTION_FIGURES
    p2 = 0.15 * cmath.exp(1j * math.radians(40))
    n2 = 0.15 * cmath.exp(1j * math.radians(218))
    d2 = abs(p2 - n2)
    assert fig["pin_vpp"] == pytest.approx(0.4, rel=1e-6)
    assert fig["vout_2f_vpp"] == pytest.approx(2 * d2, rel=1e-6)
    assert fig["fund_supp_dbc"] == pytest.approx(20 * math.log10(d2 / 0.0015), abs=1e-4)
    assert fig["imbalance_db"] == pytest.approx(0.0, abs=1e-6)
    assert fig["phase_signed_deg"] == pytest.approx(2.0, abs=1e-5)
    assert fig["phase_error_deg"] == pytest.approx(2.0, abs=1e-5)
    assert fig["cm_ratio_out"] == pytest.approx(abs(p2 + n2) / 2 / d2, rel=1e-5)
    assert fig["gp_2f_vpp"] == pytest.approx(0.4, rel=1e-6)
    assert fig["cm_ratio_gp"] == pytest.approx(0.0, abs=1e-6)
    assert fig["rf_mv"] == pytest.approx(150.0, rel=1e-6)
    assert fig["lo_mv"] == pytest.approx(140.0, rel=1e-6)
    assert fig["balun_mv"] == pytest.approx(560.0, rel=1e-6)
    assert fig["gate_cm_pct"] == pytest.approx(2.0, rel=1e-5)
    assert fig["balun_2f_pct"] == pytest.approx(0.0, abs=1e-6)
    assert fig["gate_2f_pct"] == pytest.approx(2.0, rel=1e-5)     # lo's 2.8 mV on 140
    rf_p = abs(0.075 * cmath.exp(1j * math.radians(50)) + 0.003)
    rf_n = abs(0.075 * cmath.exp(1j * math.radians(230)) + 0.003)
    assert fig["rf_peak_mv"] == pytest.approx(1e3 * max(rf_p, rf_n), rel=1e-6)
    assert fig["quad_error_deg"] == pytest.approx(3.0, abs=1e-5)
    assert fig["buffer_gain"] == pytest.approx(d2 / 0.2, rel=1e-6)
    assert all(math.isfinite(v) for v in fig.values())


def test_tone_without_2f_raises_rather_than_nan():
    t = grid()
    tone = make_tone(t)
    tone.signals["outp"] = np.full_like(t, 1.2)
    with pytest.raises(MeasureError, match="2f component is zero"):
        tone_figures(tone)


# ---------------------------------------------------------------------------
# Worst over tones
# ---------------------------------------------------------------------------

def test_worst_in_both_orders():
    for values in ([0.3, -0.5], [-0.5, 0.3]):
        assert worst("imbalance_signed_db", values) == -0.5
        assert worst("phase_signed_deg", values) == -0.5
    for values in ([-0.3, 0.5], [0.5, -0.3]):
        assert worst("phase_signed_deg", values) == 0.5
    for values in ([0.5, -0.5], [-0.5, 0.5]):         # tie: same answer
        assert worst("imbalance_signed_db", values) == 0.5
    for values in ([0.6, 0.45], [0.45, 0.6]):
        assert worst("vout_2f_vpp", values) == 0.45
        assert worst("fund_supp_dbc", values) == 0.45
        assert worst("dc_running_mv", values) == 0.6
    for values in ([1.2, -2.5], [-2.5, 1.2]):
        assert worst("duty_error_signed_pct", values) == -2.5
    with pytest.raises(MeasureError):
        worst("vout_2f_vpp", [])
    with pytest.raises(MeasureError):
        worst("duty_error_pct", [1.0])


# ---------------------------------------------------------------------------
# Running DC and duty cycle
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.0, 0.012, -0.05])
def test_mean_and_duty_of_an_offset_sine(offset):
    """2f of 0.25 V peak on a DC offset: the duty is 1/2 + asin(d/A)/pi."""
    t = grid(jitter=0.3)
    x = offset + cos(t, 0.25, 30, k=2) + cos(t, 0.004, 70)
    mean, duty = mean_and_duty(t, x, F)
    assert mean == pytest.approx(offset, abs=1e-6)
    want = 0.5 + math.asin(offset / 0.25) / math.pi
    assert duty == pytest.approx(want, abs=2e-4)


def test_duty_sign_follows_the_offset():
    t = grid()
    _, high = mean_and_duty(t, 0.01 + cos(t, 0.2, 0, k=2), F)
    _, low = mean_and_duty(t, -0.01 + cos(t, 0.2, 0, k=2), F)
    assert high > 0.5 > low
    assert high - 0.5 == pytest.approx(0.5 - low, abs=1e-6)


def test_mean_and_duty_refuse_a_short_record():
    t = grid(periods=5.0)
    with pytest.raises(MeasureError, match="fewer than"):
        mean_and_duty(t, cos(t, 0.2, 0, k=2), F)


def test_static_dc_file(tmp_path):
    path = tmp_path / "static.dc"
    path.write_text("dc_static_v -1.25e-03\n")
    assert read_static_dc(str(path)) == -1.25e-3
    for text in ("", "dc_static_v\n", "fin_hz 1e9\n", "dc_static_v 1e-3\ndc_static_v 2e-3\n",
                 "dc_static_v nan\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            read_static_dc(str(path))
    with pytest.raises(MeasureError, match="missing"):
        read_static_dc(str(tmp_path / "absent.dc"))


def test_worst_of_tone_dicts_in_both_orders():
    a = dict(vout_2f_vpp=0.6, fund_supp_dbc=30.0, imbalance_signed_db=0.2,
             phase_signed_deg=-4.0)
    b = dict(vout_2f_vpp=0.5, fund_supp_dbc=40.0, imbalance_signed_db=-0.7,
             phase_signed_deg=1.0)
    want = dict(vout_2f_vpp=0.5, fund_supp_dbc=30.0, imbalance_db=0.7,
                imbalance_signed_db=-0.7, phase_error_deg=4.0,
                phase_signed_deg=-4.0)
    assert worst_of([a, b]) == want
    assert worst_of([b, a]) == want


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

HEADER = "time " + " ".join(COLUMNS.values())


def write_files(folder, rows=None, header=HEADER, fin="1.125E+09", periods=9.0,
                text=None):
    """tone_0.txt and tone_0.freq in folder; rows default to a good tone."""
    wave = os.path.join(folder, "tone_0.txt")
    with open(os.path.join(folder, "tone_0.freq"), "w") as fh:
        fh.write(f"fin_hz {fin}\n")
    if text is None:
        if rows is None:
            t = grid(periods=periods, per_period=100)
            tone = make_tone(t)
            rows = np.column_stack([t] + [tone.signals[k] for k in COLUMNS])
        lines = [header] + [" ".join(f"{v:.8e}" for v in r) for r in rows]
        text = "\n".join(lines) + "\n"
    with open(wave, "w") as fh:
        fh.write(text)
    return wave


def test_good_file_loads(tmp_path):
    wave = write_files(tmp_path)
    tone = load_tone(wave)
    assert tone.fin_hz == 1.125e9 and tone.fin_mhz == 1125
    assert set(tone.signals) == set(COLUMNS)
    assert tone_figures(tone)["pin_vpp"] == pytest.approx(0.4, rel=1e-5)


def test_header_matched_case_insensitively(tmp_path):
    wave = write_files(tmp_path, header=HEADER.upper())
    assert tone_figures(load_tone(wave))["rf_mv"] == pytest.approx(150, rel=1e-5)


def file_error(wave):
    with pytest.raises(MeasureError) as info:
        load_tone(wave)
    msg = str(info.value)
    assert wave in msg
    return msg


def test_missing_files(tmp_path):
    assert "missing" in file_error(str(tmp_path / "tone_7.txt"))
    wave = write_files(tmp_path)
    freq = os.path.splitext(wave)[0] + ".freq"
    os.remove(freq)
    with pytest.raises(MeasureError, match="missing") as info:
        load_tone(wave)
    assert freq in str(info.value)


def test_empty_file(tmp_path):
    wave = write_files(tmp_path, text="")
    assert "empty" in file_error(wave)
    wave = write_files(tmp_path, text=HEADER + "\n")
    assert "empty" in file_error(wave)


def test_header_without_needed_column(tmp_path):
    wave = write_files(tmp_path, header=HEADER.replace("v(xdut.lo_n)", "v(xdut.lq_n)"))
    msg = file_error(wave)
    assert "lacks" in msg and "v(xdut.lo_n)" in msg


def test_no_header(tmp_path):
    wave = write_files(tmp_path)
    text = open(wave).read().split("\n", 1)[1]
    write_files(tmp_path, text=text)
    assert "header" in file_error(wave)


def test_garbled_rows(tmp_path):
    wave = write_files(tmp_path)
    lines = open(wave).read().splitlines()
    bad = lines[:]
    bad[10] = bad[10].replace("e", "x", 3)
    write_files(tmp_path, text="\n".join(bad) + "\n")
    msg = file_error(wave)
    assert "garbled" in msg and ":11:" in msg
    cut = lines[:500] + [lines[500][:30]]             # cut mid-line
    write_files(tmp_path, text="\n".join(cut))
    msg = file_error(wave)
    assert "garbled" in msg and "columns" in msg


def test_non_finite_value(tmp_path):
    wave = write_files(tmp_path)
    lines = open(wave).read().splitlines()
    parts = lines[200].split()
    parts[2] = "nan"
    lines[200] = " ".join(parts)
    write_files(tmp_path, text="\n".join(lines) + "\n")
    msg = file_error(wave)
    assert "non-finite" in msg and "v(outp)" in msg


def test_truncated_record(tmp_path):
    wave = write_files(tmp_path, periods=7.5)
    assert "fewer than the 8" in file_error(wave)


def test_too_coarse_time_step(tmp_path):
    t = grid(periods=9, per_period=60)                 # 15 per period of 4f
    tone = make_tone(t)
    rows = np.column_stack([t] + [tone.signals[k] for k in COLUMNS])
    wave = write_files(tmp_path, rows=rows)
    assert "samples per period of 4f" in file_error(wave)


def test_time_not_increasing(tmp_path):
    t = grid(periods=9, per_period=100)
    t[300] = t[299]
    tone = make_tone(grid(periods=9, per_period=100))
    rows = np.column_stack([t] + [tone.signals[k] for k in COLUMNS])
    wave = write_files(tmp_path, rows=rows)
    assert "increasing" in file_error(wave)


@pytest.mark.parametrize("content", ["", "fin_hz\n", "fin_hz abc\n",
                                     "f 1e9\n", "fin_hz -1e9\n",
                                     "fin_hz inf\n"])
def test_bad_freq_file(tmp_path, content):
    path = tmp_path / "tone_0.freq"
    path.write_text(content)
    with pytest.raises(MeasureError) as info:
        read_fin(str(path))
    assert str(path) in str(info.value)


def test_read_waveform_columns(tmp_path):
    wave = write_files(tmp_path)
    t, cols = read_waveform(wave, ["V(OUTP)"])
    assert list(cols) == ["v(outp)"] and cols["v(outp)"].shape == t.shape
