# =============================================================================
# fit.py  Model parameters from block simulation results
# =============================================================================

from __future__ import annotations

import cmath
import math

import numpy as np
from scipy.optimize import brentq, least_squares, nnls


class FitError(Exception):
    """A parameter could not be taken from the block results."""


def _finite(name: str, value: float) -> float:
    value = float(value)
    if not math.isfinite(value):
        raise FitError(f"{name} came out {value}")
    return value


def _positive(name: str, value: float) -> float:
    value = _finite(name, value)
    if value <= 0:
        raise FitError(f"{name} came out {value:.4g}, not positive")
    return value


def _columns(freq, *arrays):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 2:
        raise FitError("a transfer fit needs at least two frequencies")
    out = [np.asarray(a, dtype=complex) for a in arrays]
    for a in out:
        if a.shape != freq.shape:
            raise FitError("a transfer and its frequencies differ in length")
        if not np.all(np.isfinite(a)):
            raise FitError("a transfer holds non-finite values")
    return freq, out


# -----------------------------------------------------------------------------
# Balun
# -----------------------------------------------------------------------------

def fit_balun(freq, gain_open, z_out, band_error_db=0.5) -> dict:
    """Norton equivalent of the balun at inp,inn from its open-circuit
    differential gain against the pin and its differential output
    impedance: a transconductance gm / (1 + s tau) into R parallel C."""
    freq, (gain_open, z_out) = _columns(freq, gain_open, z_out)
    if np.any(z_out == 0):
        raise FitError("balun output impedance is zero at some frequency")
    load = fit_load(freq, z_out)
    s = 2j * np.pi * freq

    # 1/g = 1/gm + s tau/gm, linear in both unknowns
    inverse = z_out / gain_open
    basis = np.column_stack([np.ones_like(s), s])
    rows = np.concatenate([basis.real, basis.imag])
    (a, b), *_ = np.linalg.lstsq(rows, np.concatenate([inverse.real, inverse.imag]),
                                 rcond=None)
    gm = _positive("balun transconductance", 1 / a)
    tau = _finite("balun pole", b / a)
    if tau < 0:
        raise FitError(f"the balun leads its pin by a time constant of {tau:.3g} s")

    error = 20 * np.log10(np.abs(gm / (1 + s * tau) * inverse))
    if np.max(np.abs(error)) > band_error_db:
        raise FitError(f"balun fit misses by {np.max(np.abs(error)):.2f} dB")
    return {"gm_bal_s": gm, "tau_bal_s": tau,
            "r_bal_ohm": load["r_load_ohm"], "c_bal_f": load["c_load_f"]}


def balun_transconductance(params: dict, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return params["gm_bal_s"] / (1 + s * params["tau_bal_s"])


def relative_second_harmonic(first: complex, second: complex) -> complex:
    """2f phasor against the fundamental's amplitude, its phase taken less
    twice the fundamental's, so that it does not depend on the time origin."""
    first, second = complex(first), complex(second)
    if not (cmath.isfinite(first) and cmath.isfinite(second)):
        raise FitError("a harmonic phasor is not finite")
    if first == 0:
        raise FitError("no fundamental to take the 2f against")
    return second * abs(first) / first ** 2


def balun_second_harmonic(first: complex, second: complex, y_first: complex,
                          y_second: complex, ceiling: float = 0.2) -> dict:
    """The balun's 2f output current against its fundamental, from the
    differential voltage phasors at inp,inn under load and the admittance
    that the model loads its output with at f and at 2f."""
    y_first, y_second = complex(y_first), complex(y_second)
    if not (cmath.isfinite(y_first) and cmath.isfinite(y_second)):
        raise FitError("a balun load admittance is not finite")
    if y_first == 0 or y_second == 0:
        raise FitError("a balun load admittance is zero")
    voltage = relative_second_harmonic(first, second)
    if abs(voltage) > ceiling:
        raise FitError(f"the balun's 2f is {100 * abs(voltage):.1f} % of its fundamental, "
                       "more than a distortion term")
    current = voltage * y_second * abs(y_first) / y_first ** 2
    return {"h2_bal": abs(current), "h2_bal_deg": math.degrees(cmath.phase(current))}


def common_mode_fraction(plus: complex, minus: complex) -> float:
    """Common mode against the differential signal of a pair of phasors."""
    differential = complex(plus) - complex(minus)
    if not (cmath.isfinite(differential) and cmath.isfinite(plus + minus)):
        raise FitError("a common-mode phasor is not finite")
    if differential == 0:
        raise FitError("the pair carries no differential signal")
    return abs((complex(plus) + complex(minus)) / 2) / abs(differential)


# -----------------------------------------------------------------------------
# Splitter
# -----------------------------------------------------------------------------

def fit_splitter(freq, v_in, v_na, v_rf, v_lo, i_in) -> dict:
    """Both branches of one polarity pair as a nodal network, from
    differential AC phasors at inp,inn, the RC branch's node na, the gates,
    and the current into inp for a differential drive.

    na      (in - na)/R_rc = s C_na na + s C_rc (na - rf)
    rf      s C_rc (na - rf) = rf/R_feed + s C_g rf
    lo      s C_cr (in - lo) = lo/R_cr + s C_crp lo
    input   i_in = (in - na)/R_rc + s C_cr (in - lo) + s C_split in

    Every element is linear in the equations and none may be negative.
    """
    freq, (v_in, v_na, v_rf, v_lo, i_in) = _columns(freq, v_in, v_na, v_rf, v_lo, i_in)
    s = 2j * np.pi * freq
    zero = np.zeros_like(s)

    # columns: g_rc, c_na, c_rc, g_feed, c_g, c_cr, g_cr, c_crp, c_split
    node_na = [v_in - v_na, -s * v_na, -s * (v_na - v_rf), zero, zero, zero, zero, zero, zero]
    node_rf = [zero, zero, s * (v_na - v_rf), -v_rf, -s * v_rf, zero, zero, zero, zero]
    node_lo = [zero, zero, zero, zero, zero, s * (v_in - v_lo), -v_lo, -s * v_lo, zero]
    node_in = [v_in - v_na, zero, zero, zero, zero, s * (v_in - v_lo), zero, zero, s * v_in]
    matrix = np.concatenate([np.column_stack(node)
                             for node in (node_na, node_rf, node_lo, node_in)])
    target = np.concatenate([zero, zero, zero, i_in])

    # columns scaled to a common size, so that nnls weighs them alike
    scale = 1 / np.maximum(np.abs(matrix).max(axis=0), 1e-30)
    rows = np.concatenate([(matrix * scale).real, (matrix * scale).imag])
    solution, _ = nnls(rows, np.concatenate([target.real, target.imag]))
    g_rc, c_na, c_rc, g_feed, c_g, c_cr, g_cr, c_crp, c_split = solution * scale

    params = {
        "r_rc_ohm": 1 / _positive("RC branch conductance", g_rc),
        "c_rc_node_f": float(c_na),
        "c_rc_f": _positive("RC branch coupling capacitance", c_rc),
        "r_feed_ohm": 1 / _positive("rf gate feed conductance", g_feed),
        "c_rf_gate_f": _positive("rf gate capacitance", c_g),
        "c_cr_f": _positive("CR branch series capacitance", c_cr),
        "r_cr_ohm": 1 / _positive("CR branch conductance", g_cr),
        "c_crp_f": float(c_crp),
        "c_split_f": float(c_split),
    }
    rf, lo = branch_transfers(params, freq)
    for name, fitted, measured in (("rf", rf, v_rf / v_in), ("lo", lo, v_lo / v_in)):
        error = np.max(np.abs(20 * np.log10(np.abs(fitted / measured))))
        if not error <= 0.3:
            raise FitError(f"splitter fit misses the {name} gate by {error:.2f} dB")
    return params


def branch_transfers(params: dict, freq):
    """rf and lo gate phasors per volt at inp,inn, from fitted parameters."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y_gate = 1 / params["r_feed_ohm"] + s * params["c_rf_gate_f"]
    y_series = s * params["c_rc_f"]
    gate_per_na = y_series / (y_series + y_gate)
    y_na = s * params["c_rc_node_f"] + y_series * y_gate / (y_series + y_gate)
    na = 1 / (1 + params["r_rc_ohm"] * y_na)
    y_cr = s * params["c_cr_f"]
    lo = y_cr / (y_cr + 1 / params["r_cr_ohm"] + s * params["c_crp_f"])
    return na * gate_per_na, lo


def balun_load_admittance(balun: dict, splitter: dict, freq):
    """Differential admittance on the model's balun node: its own output
    R parallel C, the splitter's input capacitance and both branches."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y_gate = 1 / splitter["r_feed_ohm"] + s * splitter["c_rf_gate_f"]
    y_series = s * splitter["c_rc_f"]
    y_na = s * splitter["c_rc_node_f"] + y_series * y_gate / (y_series + y_gate)
    y_rc = y_na / (1 + splitter["r_rc_ohm"] * y_na)
    y_cr_series = s * splitter["c_cr_f"]
    y_cr_shunt = 1 / splitter["r_cr_ohm"] + s * splitter["c_crp_f"]
    y_cr = y_cr_series * y_cr_shunt / (y_cr_series + y_cr_shunt)
    return (1 / balun["r_bal_ohm"] + s * (balun["c_bal_f"] + splitter["c_split_f"])
            + y_rc + y_cr)


# -----------------------------------------------------------------------------
# Multiplier
# -----------------------------------------------------------------------------

def fit_load(freq, z_diff):
    """Differential load at gp,gn as R parallel C, from its impedance."""
    freq, (z_diff,) = _columns(freq, z_diff)
    w = 2 * np.pi * freq
    # 1/Z = 1/R + j w C
    y = 1 / z_diff
    r = 1 / _positive("load conductance", np.mean(y.real))
    c = _positive("load capacitance", np.sum(w * y.imag) / np.sum(w * w))
    return {"r_load_ohm": r, "c_load_f": c}


def load_impedance(params: dict, freq: float) -> complex:
    w = 2 * math.pi * freq
    return 1 / (1 / params["r_load_ohm"] + 1j * w * params["c_load_f"])


def offsets_from_points(points) -> dict:
    """Input offsets of the rf pair and of the quad from the differential
    output at four DC shifts (u, w) between the gates of the rf pair and of
    the quad. Near balance the product is bilinear,
    dv = c0 + c1 u + c2 w + c3 u w, with c2 = c3 Vos_rf and
    c1 = c3 (Vos_a + Vos_b)/2."""
    points = [tuple(float(x) for x in point) for point in points]
    if len(points) != 4:
        raise FitError(f"offsets need four operating points, got {len(points)}")
    for point in points:
        for value in point:
            _finite("offset point", value)
    basis = np.array([[1.0, u, w, u * w] for u, w, _ in points])
    if abs(np.linalg.det(basis)) < 1e-18:
        raise FitError("the offset points do not span both gate shifts")
    c0, c1, c2, c3 = np.linalg.solve(basis, [dv for _, _, dv in points])
    if c3 == 0:
        raise FitError("the product shows no bilinear term at the offset points")
    return {"offset_rf_v": c2 / c3, "offset_quad_v": c1 / c3}


def _second_harmonic(x_rf: float, x_lo: float, lag: float) -> float:
    """|2f component| of tanh(x_rf cos(t - lag)) tanh(x_lo sin t)."""
    t = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    y = np.tanh(x_rf * np.cos(t - lag)) * np.tanh(x_lo * np.sin(t))
    return 2 * abs(np.mean(y * np.exp(-2j * t)))


def fit_conversion(points, lag: float) -> dict:
    """Conversion gain and compression of both ports from the 2f current
    amplitude at three or more drive points (a_rf, a_lo, i_2f), the product
    being i = g V_rf V_lo tanh(v_rf / V_rf) tanh(v_lo / V_lo)."""
    points = [(float(a), float(b), float(i)) for a, b, i in points]
    if len(points) < 3:
        raise FitError("conversion needs three drive points")
    for a, b, i in points:
        if not (a > 0 and b > 0 and i > 0):
            raise FitError(f"drive point {a:.4g} V, {b:.4g} V gave {i:.4g} A")

    def model(p, a, b):
        g, v_rf, v_lo = np.exp(p)
        return g * v_rf * v_lo * _second_harmonic(a / v_rf, b / v_lo, lag)

    def residual(p):
        return [math.log(model(p, a, b) / i) for a, b, i in points]

    a0, b0, i0 = points[0]
    g0 = 2 * i0 / (a0 * b0)
    bounds = (np.log([g0 / 10, 0.03, 0.03]), np.log([g0 * 10, 10.0, 10.0]))
    # a port driven far below its limit starts the search at the bound
    start = np.clip(np.log([g0, 4 * a0, 4 * b0]), bounds[0], bounds[1])
    result = least_squares(residual, start, bounds=bounds, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"conversion fit failed: {result.message}")
    worst = max(abs(r) for r in residual(result.x))
    if worst > 0.02:
        raise FitError(f"conversion fit misses a drive point by {20 * worst / math.log(10):.2f} dB")
    g, v_rf, v_lo = np.exp(result.x)
    return {"gain_conversion": g, "vsat_rf_v": v_rf, "vsat_lo_v": v_lo}


def lag_from_phase(ideal: complex, measured: complex) -> tuple:
    """Lag of the rf path and the product's sign from its 2f phase: the
    measured 2f against the ideal product of the gate phasors through the
    load. The lag is taken modulo 180 degrees and the sign carries the rest."""
    if ideal == 0 or measured == 0:
        raise FitError("no 2f phase to take the lag from")
    raw = cmath.phase(ideal) - cmath.phase(measured)
    lag = math.remainder(raw, math.pi)
    if lag < 0:
        raise FitError(f"the product leads its drive by {math.degrees(-lag):.1f} deg")
    sign = 1.0 if math.cos(raw - lag) > 0 else -1.0
    return lag, sign


def coefficient(response: complex, drive: complex, freq: float) -> tuple:
    """(in-phase, derivative) coefficients a, b with response = (a + j w b)
    drive at angular frequency w = 2 pi freq."""
    if drive == 0:
        raise FitError("a coefficient's drive phasor is zero")
    ratio = complex(response) / complex(drive)
    return ratio.real, ratio.imag / (2 * math.pi * freq)


# -----------------------------------------------------------------------------
# Buffer
# -----------------------------------------------------------------------------

def buffer_transfer(p, freq):
    """Two equal degenerated stages behind the coupling high-pass:
    gain sT/(1+sT) [(1+s z)/((1+s p)(1+s q))]^2."""
    gain, tau_c, zero, pole, pole_hf = p
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    stage = (1 + s * zero) / ((1 + s * pole) * (1 + s * pole_hf))
    return gain * s * tau_c / (1 + s * tau_c) * stage * stage


def _log_fit(transfer, start, freq, h, what, weight=None):
    freq, (h,) = _columns(freq, h)
    if np.any(h == 0):
        raise FitError(f"{what} transfer is zero at some frequency")
    weight = np.ones(len(freq)) if weight is None else np.asarray(weight, dtype=float)

    def residual(p):
        ratio = transfer(np.exp(p), freq) / h
        return np.concatenate([weight * np.log(np.abs(ratio)), weight * np.angle(ratio)])

    result = least_squares(residual, np.log(start), xtol=1e-12, ftol=1e-12,
                           max_nfev=4000)
    if not result.success:
        raise FitError(f"{what} fit failed: {result.message}")
    return np.exp(result.x), result


def fit_buffer(freq, h_diff, band=(2.0e9, 2.5e9)) -> dict:
    """Differential transfer from gp,gn to the output, weighted to the 2f
    band, where the fit must hold within 0.2 dB."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if not np.any(inside):
        raise FitError("no buffer frequency inside the 2f band")
    start = [1.0, 2.8e-9, 0.4e-9, 0.15e-9, 40e-12]
    p, _ = _log_fit(buffer_transfer, start, freq, h_diff, "buffer",
                    weight=np.where(inside, 3.0, 1.0))
    error = np.abs(20 * np.log10(np.abs(buffer_transfer(p, freq[inside])
                                        / np.asarray(h_diff)[inside])))
    if np.max(error) > 0.2:
        raise FitError(f"buffer fit misses the 2f band by {np.max(error):.2f} dB")
    names = ("gain_buffer", "coupling_tau_s", "zero_s", "pole_s", "pole_hf_s")
    return dict(zip(names, (float(v) for v in p)))


def fit_compression(small: float, large: float, drive: float,
                    ceiling: float = 10.0) -> float:
    """Output limit V of y = V tanh(x / V) from the small-signal gain and
    the fundamental gain at a drive of the given peak. A gain drop under
    0.005 dB gives the ceiling, where the limit no longer shows."""
    small, large, drive = (_positive(name, value) for name, value in
                           (("small-signal gain", small), ("large-signal gain", large),
                            ("drive", drive)))
    ratio = large / small
    if ratio > 1.01:
        raise FitError(f"the stage gains {20 * math.log10(ratio):.2f} dB at a large drive")
    if ratio >= 10 ** (-0.005 / 20):
        return ceiling
    theta = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    peak = small * drive

    def shortfall(limit):
        y = limit * np.tanh(peak * np.sin(theta) / limit)
        return 2 * np.mean(y * np.sin(theta)) / peak - ratio

    if shortfall(ceiling) < 0:
        return ceiling
    if shortfall(0.01 * peak) > 0:
        raise FitError(f"the gain drop {ratio:.4f} is beyond a tanh limit")
    return brentq(shortfall, 0.01 * peak, ceiling, xtol=1e-9)


def large_signal_gain(small: float, large: float, drive: float,
                      expansion_db: float = 2.0, ceiling: float = 10.0) -> tuple:
    """(gain scale, output limit) that give a stage its large-signal gain.
    A stage whose devices leave saturation at rest gains at a large drive,
    which no tanh limit gives, so a rise of up to expansion_db scales the
    small-signal gain instead and leaves the limit at the ceiling."""
    small, large = (_positive(name, value) for name, value in
                    (("small-signal gain", small), ("large-signal gain", large)))
    ratio = large / small
    if ratio <= 1.0:
        return 1.0, fit_compression(small, large, drive, ceiling)
    if 20 * math.log10(ratio) > expansion_db:
        raise FitError(f"the stage gains {20 * math.log10(ratio):.2f} dB at a large drive")
    return ratio, ceiling


def cm_transfer(p, freq):
    """Common mode: coupling high-pass, then (g + s d)/(1 + s p), the split
    tails' capacitance making it rise with frequency."""
    gain, tau_c, deriv, pole = p
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return s * tau_c / (1 + s * tau_c) * (gain + s * deriv) / (1 + s * pole)


def fit_cm(freq, h_cm, tau_c: float, band=(2.0e9, 2.5e9)) -> dict:
    """Common-mode transfer fitted around the 2f band, where it sets the
    output's imbalance, with the coupling's time constant held from the
    differential fit. The 2f band must hold within 0.5 dB."""
    freq, (h_cm,) = _columns(freq, h_cm)
    inside = (freq >= band[0] * 0.9) & (freq <= band[1] * 1.2)
    if np.count_nonzero(inside) < 4:
        raise FitError("too few common-mode points around the 2f band")
    f, h = freq[inside], h_cm[inside]
    if np.any(h == 0):
        raise FitError("common-mode transfer is zero at some frequency")

    def residual(p):
        ratio = cm_transfer((p[0], tau_c, p[1] * 1e-12, math.exp(p[2])), f) / h - 1
        return np.concatenate([ratio.real, ratio.imag])

    middle = np.argmin(np.abs(f - np.mean(band)))
    deriv = abs(h[middle]) / (2 * np.pi * f[middle]) * 1e12
    best = None
    for sign in (1.0, -1.0):
        result = least_squares(residual, [0.0, sign * deriv, math.log(20e-12)],
                               xtol=1e-14, ftol=1e-14, max_nfev=4000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("common-mode fit failed")
    params = (best.x[0], tau_c, best.x[1] * 1e-12, math.exp(best.x[2]))
    band_only = (freq >= band[0]) & (freq <= band[1])
    error = np.abs(20 * np.log10(np.abs(cm_transfer(params, freq[band_only])
                                        / h_cm[band_only])))
    if np.max(error) > 0.5:
        raise FitError(f"common-mode fit misses the 2f band by {np.max(error):.2f} dB")
    return {"cm_gain_buffer": float(params[0]), "cm_deriv_s": float(params[2]),
            "cm_pole_s": float(params[3])}
