# =============================================================================
# harmonics.py  Harmonic and imbalance extractor
# =============================================================================

# A phasor A_k of x(t) satisfies x(t) ~ Re(A_k exp(j 2 pi k f t)), so |A_k| is
# the peak amplitude and angle(A_k) the cosine phase at t = 0.

from __future__ import annotations

import math
import os
from dataclasses import dataclass, field

import numpy as np

__all__ = [
    "MeasureError",
    "N_PERIODS",
    "MIN_SAMPLES_PER_4F",
    "HARMONICS",
    "COLUMNS",
    "FUNCTION_FIGURES",
    "Tone",
    "read_fin",
    "read_static_dc",
    "checked_arrays",
    "mean_and_duty",
    "read_waveform",
    "load_tone",
    "phasors",
    "tone_phasors",
    "pair_figures",
    "quadrature_error_deg",
    "tone_figures",
    "wrap_deg",
    "worst",
    "worst_of",
]

N_PERIODS = 8
MIN_SAMPLES_PER_4F = 20
HARMONICS = (1, 2, 4)
_MIN_GRID_PER_PERIOD = 256   # resampled points per input period, at least
_DUTY_GRID_PER_PERIOD = 4096 # finer, because crossings are placed linearly
_ROUNDING_FLOOR = 1e-12      # phasors below this times the peak are zero
_STENCIL = 6                 # points of the Lagrange interpolation

# short name -> column name written by the deck (matched case-insensitively)
COLUMNS = {
    "in": "v(in)",
    "outp": "v(outp)",
    "outn": "v(outn)",
    "gp": "v(xdut.gp)",
    "gn": "v(xdut.gn)",
    "inp": "v(xdut.inp)",
    "inn": "v(xdut.inn)",
    "rf_p": "v(xdut.rf_p)",
    "rf_n": "v(xdut.rf_n)",
    "lo_p": "v(xdut.lo_p)",
    "lo_n": "v(xdut.lo_n)",
}

# figures of one tone, in the order the function bench prints them
FUNCTION_FIGURES = (
    "pin_vpp",
    "vout_2f_vpp",
    "fund_supp_dbc",
    "imbalance_db",
    "imbalance_signed_db",
    "phase_error_deg",
    "phase_signed_deg",
    "cm_ratio_out",
    "gp_2f_vpp",
    "cm_ratio_gp",
    "rf_mv",
    "lo_mv",
    "balun_mv",
    "gate_cm_pct",
    "balun_2f_pct",
    "gate_2f_pct",
    "rf_peak_mv",
    "quad_error_deg",
    "buffer_gain",
)


class MeasureError(Exception):
    """Any fault of the input files or of the extraction."""


# ---------------------------------------------------------------------------
# Reading files
# ---------------------------------------------------------------------------

def _content_lines(path: str):
    """Yield (line number, stripped text) of a text file, skipping blank
    lines and leading '#' comment lines (written by test generators)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file is missing")
    try:
        with open(path, "r", encoding="ascii", errors="strict") as fh:
            text = fh.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read file ({exc})") from exc
    leading = True
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if leading and stripped.startswith("#"):
            continue
        leading = False
        yield number, stripped


def _read_value(path: str, key: str, positive: bool) -> float:
    """Read one line ``<key> <value>`` from a small file a deck wrote."""
    lines = list(_content_lines(path))
    if not lines:
        raise MeasureError(f"{path}: file is empty, expected '{key} <value>'")
    if len(lines) != 1:
        raise MeasureError(f"{path}: expected one line '{key} <value>', "
                           f"found {len(lines)} lines")
    number, text = lines[0]
    parts = text.split()
    if len(parts) != 2 or parts[0].lower() != key:
        raise MeasureError(f"{path}:{number}: expected '{key} <value>', "
                           f"found {text!r}")
    try:
        value = float(parts[1])
    except ValueError:
        raise MeasureError(f"{path}:{number}: value {parts[1]!r} "
                           f"is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        kind = "a finite positive number" if positive else "a finite number"
        raise MeasureError(f"{path}:{number}: value {parts[1]!r} is not {kind}")
    return value


def read_fin(path: str) -> float:
    """Read the input frequency in Hz from a ``tone_<k>.freq`` file holding
    one line ``fin_hz <value>``."""
    return _read_value(path, "fin_hz", positive=True)


def read_static_dc(path: str) -> float:
    """Read the static differential output in volts from a ``static.dc``
    file holding one line ``dc_static_v <value>``, written after the
    operating point with the input static."""
    return _read_value(path, "dc_static_v", positive=False)


def read_waveform(path: str, columns=None):
    """Read an ngspice ``wrdata`` file with a header of column names.

    Returns ``(time, signals)`` where ``signals`` maps each requested column
    name (lower case, e.g. ``"v(outp)"``) to a float array; ``columns=None``
    returns every column.  Raises MeasureError on a missing or empty file, a
    missing ``time`` or requested column, a garbled row, non-finite values or
    a time axis that is not strictly increasing.
    """
    lines = _content_lines(path)
    try:
        number, header = next(lines)
    except StopIteration:
        raise MeasureError(f"{path}: file is empty (no header, no data)") from None
    names = header.lower().split()
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}:{number}: first line is not a header of "
                           f"column names (found number {name!r}); write the "
                           f"file with 'set wr_vecnames'")
    dupes = sorted({n for n in names if names.count(n) > 1})
    if dupes:
        raise MeasureError(f"{path}:{number}: header repeats column(s) "
                           f"{', '.join(dupes)}")
    wanted = list(names) if columns is None else [c.lower() for c in columns]
    missing = [c for c in ["time"] + wanted if c not in names]
    if missing:
        raise MeasureError(f"{path}:{number}: header lacks column(s) "
                           f"{', '.join(missing)}; header is {header!r}")
    ncol = len(names)
    rows = []
    for number, text in lines:
        parts = text.split()
        if len(parts) != ncol:
            raise MeasureError(f"{path}:{number}: garbled row, {len(parts)} "
                               f"values where the header has {ncol} columns")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            bad = next(p for p in parts if not _is_float(p))
            raise MeasureError(f"{path}:{number}: garbled row, {bad!r} "
                               f"is not a number") from None
    if not rows:
        raise MeasureError(f"{path}: file is empty (header but no data rows)")
    data = np.asarray(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        r, c = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path}: non-finite value {data[r, c]!r} in column "
                           f"{names[c]} at data row {r + 1}")
    time = data[:, names.index("time")]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time column is not strictly increasing")
    signals = {c: data[:, names.index(c)] for c in wanted if c != "time"}
    return time, signals


def _is_float(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


@dataclass
class Tone:
    """One transient tone: the input frequency and the sampled signals,
    keyed by the short names of COLUMNS (in, outp, outn, gp, gn, rf, lo)."""

    path: str
    fin_hz: float
    time: np.ndarray
    signals: dict = field(default_factory=dict)

    @property
    def fin_mhz(self) -> int:
        return int(round(self.fin_hz / 1e6))


def load_tone(wave_path: str, freq_path: str | None = None) -> Tone:
    """Read ``tone_<k>.txt`` and its ``tone_<k>.freq`` (by default the same
    name with the suffix .freq) and check that the record suits the
    extraction (length and time step)."""
    if freq_path is None:
        freq_path = os.path.splitext(wave_path)[0] + ".freq"
    if not os.path.isfile(wave_path):
        raise MeasureError(f"{wave_path}: file is missing")
    fin = read_fin(freq_path)
    time, cols = read_waveform(wave_path, list(COLUMNS.values()))
    _window(time, fin, N_PERIODS, wave_path)
    signals = {short: cols[col] for short, col in COLUMNS.items()}
    return Tone(path=wave_path, fin_hz=fin, time=time, signals=signals)


# ---------------------------------------------------------------------------
# Projection
# ---------------------------------------------------------------------------

def _window(t: np.ndarray, f: float, n_periods: int, source: str):
    """Check the record and return (t_start, index of the last sample at or
    before t_start) of the last n_periods whole periods."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < _STENCIL:
        raise MeasureError(f"{source}: record has fewer than {_STENCIL} samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError(f"{source}: time is not finite and strictly increasing")
    if not (math.isfinite(f) and f > 0):
        raise MeasureError(f"{source}: input frequency {f!r} is not positive")
    period = 1.0 / f
    span = n_periods * period
    covered = (t[-1] - t[0]) / period
    if covered < n_periods * (1 - 1e-9):
        raise MeasureError(f"{source}: record covers {covered:.4g} input periods "
                           f"after the first sample, fewer than the "
                           f"{n_periods} whole periods needed (truncated?)")
    t_start = max(t[-1] - span, t[0])
    i0 = max(int(np.searchsorted(t, t_start, side="right")) - 1, 0)
    steps = np.diff(t[i0:])
    per_4f = (period / 4) / steps.max()
    if per_4f < MIN_SAMPLES_PER_4F * (1 - 1e-6):
        raise MeasureError(f"{source}: time step {steps.max():.4g} s gives "
                           f"{per_4f:.3g} samples per period of 4f, fewer than "
                           f"{MIN_SAMPLES_PER_4F}")
    return t_start, i0


def _interp_lagrange(t: np.ndarray, x: np.ndarray, tau: np.ndarray) -> np.ndarray:
    """Six-point (fifth order) Lagrange interpolation on a non-uniform grid;
    the stencil is centred on the interval that holds each point."""
    n = t.size
    half = _STENCIL // 2
    i = np.searchsorted(t, tau, side="right") - 1
    i = np.clip(i, half - 1, n - half - 1)
    offsets = range(-(half - 1), half + 1)
    nodes = [t[i + o] for o in offsets]
    vals = [x[i + o] for o in offsets]
    out = np.zeros_like(tau)
    for j in range(_STENCIL):
        w = np.ones_like(tau)
        for m in range(_STENCIL):
            if m != j:
                w *= (tau - nodes[m]) / (nodes[j] - nodes[m])
        out += w * vals[j]
    return out


def checked_arrays(t, x, source: str = "signal"):
    """t and x as float arrays of one shape, x finite."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape:
        raise MeasureError(f"{source}: {x.size} values for {t.size} time points")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{source}: non-finite values")
    return t, x


def _record(t, x, f: float, n_periods: int, source: str):
    """Window start and the samples from one stencil before the last
    n_periods whole periods, so that the interpolation stays centred."""
    t, x = checked_arrays(t, x, source)
    t_start, i0 = _window(t, f, n_periods, source)
    lo = max(i0 - (_STENCIL // 2 - 1), 0)
    return t_start, t[lo:], x[lo:]


def phasors(t, x, f: float, harmonics=HARMONICS, n_periods: int = N_PERIODS,
            source: str = "signal") -> dict:
    """Complex amplitudes {k: A_k} of x at k*f over the last n_periods whole
    input periods of the record (t, x).  The record is interpolated
    (6-point Lagrange) onto a uniform grid; the sum over exactly whole
    periods makes DC and the other harmonics orthogonal.  A projection below
    1e-12 of the peak of x is rounding noise and is returned as exactly
    zero."""
    t_start, seg_t, seg_x = _record(t, x, f, n_periods, source)
    period = 1.0 / f
    per_period = max(_MIN_GRID_PER_PERIOD,
                     int(math.ceil(period / np.median(np.diff(seg_t)))))
    m = n_periods * per_period
    u = np.arange(m) / per_period                 # in input periods
    tau = t_start + u * period
    tau[0] = max(tau[0], seg_t[0])
    xu = _interp_lagrange(seg_t, seg_x, tau)
    base = math.fmod(f * t_start, 1.0)
    # below this the projection is rounding noise: report an exact zero so
    # that a phase or ratio of it is refused instead of being made up
    floor = _ROUNDING_FLOOR * float(np.max(np.abs(xu)))
    out = {}
    for k in harmonics:
        k = int(k)
        if k < 1:
            raise MeasureError(f"{source}: harmonic {k} is not a positive integer")
        if k >= per_period // 2:
            raise MeasureError(f"{source}: harmonic {k} too high for the grid")
        phase = 2 * np.pi * k * (base + u)
        a = complex(2.0 / m * np.sum(xu * np.exp(-1j * phase)))
        out[k] = a if abs(a) > floor else 0j
    return out


def mean_and_duty(t, x, f: float, n_periods: int = N_PERIODS,
                  source: str = "signal") -> tuple:
    """Mean of x and the fraction of time that x is above zero, over the
    last n_periods whole input periods.  The time above zero is summed
    segment by segment of the uniform grid, with each crossing placed by
    linear interpolation, so it does not step with the grid."""
    t_start, seg_t, seg_x = _record(t, x, f, n_periods, source)
    period = 1.0 / f
    per_period = _DUTY_GRID_PER_PERIOD
    m = n_periods * per_period
    tau = t_start + np.arange(m + 1) / per_period * period
    tau[0] = max(tau[0], seg_t[0])
    tau[-1] = min(tau[-1], seg_t[-1])
    xu = _interp_lagrange(seg_t, seg_x, tau)
    mean = float(np.mean(xu[:-1]))
    a, b = xu[:-1], xu[1:]
    crossing = (a > 0) != (b > 0)
    positive_end = np.where(a > 0, a, b)
    share = np.divide(positive_end, np.abs(a - b), out=np.zeros_like(a),
                      where=crossing)
    duty = float(np.mean(np.where((a > 0) & (b > 0), 1.0, share)))
    return mean, duty


def tone_phasors(tone: Tone, harmonics=HARMONICS) -> dict:
    """{short name: {k: A_k}} for every signal of the tone."""
    return {name: phasors(tone.time, x, tone.fin_hz, harmonics,
                          source=f"{tone.path} {COLUMNS.get(name, name)}")
            for name, x in tone.signals.items()}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def wrap_deg(angle):
    """Wrap degrees to (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def _ratio(num: float, den: float, what: str) -> float:
    if den > 0:
        return num / den
    if num > 0:
        return math.inf
    raise MeasureError(f"{what} is undefined: both terms are zero")


def _nonzero(z: complex, what: str) -> complex:
    if z == 0:
        raise MeasureError(f"{what} is zero; its phase is undefined")
    return z


def pair_figures(p: dict, n: dict, source: str = "pair") -> dict:
    """Figures of a differential pair from the phasors {k: A_k} of its
    positive and negative legs.

    vout_2f_vpp   2 |D_2f| with D = p - n (volts peak to peak)
    fund_supp_dbc 20 log10(|D_2f| / |D_f|); -inf if D carries no 2f at all
    imbalance_signed_db 20 log10(|P_2f| / |N_2f|)
    phase_signed_deg    angle(P_2f) - angle(N_2f) - 180, wrapped to (-180, 180]
    cm_ratio     |(P_2f + N_2f) / 2| / |D_2f|; +inf if D carries no 2f
    """
    p2, n2 = p[2], n[2]
    d1, d2 = p[1] - n[1], p[2] - n[2]
    _nonzero(p2, f"{source}: positive leg 2f component")
    _nonzero(n2, f"{source}: negative leg 2f component")
    if abs(d2) == 0:
        fund_supp = -math.inf
        cm_ratio = math.inf
    else:
        fund_supp = (math.inf if abs(d1) == 0
                     else 20 * math.log10(abs(d2) / abs(d1)))
        cm_ratio = abs((p2 + n2) / 2) / abs(d2)
    phase = float(wrap_deg(np.degrees(np.angle(p2)) - np.degrees(np.angle(n2))
                           - 180.0))
    return {
        "vout_2f_vpp": 2 * abs(d2),
        "fund_supp_dbc": fund_supp,
        "imbalance_signed_db": 20 * math.log10(abs(p2) / abs(n2)),
        "phase_signed_deg": phase,
        "cm_ratio": cm_ratio,
    }


def quadrature_error_deg(rf_f: complex, lo_f: complex, source: str = "gates") -> float:
    """Signed quadrature error of the gate drives at f: the angle between rf
    and lo (0 to 180 degrees, whichever leads) minus 90 degrees."""
    _nonzero(rf_f, f"{source}: rf component at f")
    _nonzero(lo_f, f"{source}: lo component at f")
    between = abs(float(wrap_deg(np.degrees(np.angle(rf_f) - np.angle(lo_f)))))
    return between - 90.0


def tone_figures(tone_or_phasors, source: str | None = None) -> dict:
    """The figures of one tone (names of FUNCTION_FIGURES, in that order)
    from a Tone or from the result of tone_phasors.  Values are finite except
    fund_supp_dbc (-inf), cm_ratio_* and buffer_gain (+inf) when the
    differential 2f they divide by is exactly zero."""
    if isinstance(tone_or_phasors, Tone):
        source = source or tone_or_phasors.path
        ph = tone_phasors(tone_or_phasors)
    else:
        ph = tone_or_phasors
        source = source or "tone"
    out = pair_figures(ph["outp"], ph["outn"], f"{source} outp/outn")
    gate = pair_figures(ph["gp"], ph["gn"], f"{source} gp/gn")
    d_out = abs(ph["outp"][2] - ph["outn"][2])
    d_gp = abs(ph["gp"][2] - ph["gn"][2])
    rf = ph["rf_p"][1] - ph["rf_n"][1]
    lo = ph["lo_p"][1] - ph["lo_n"][1]
    balun = ph["inp"][1] - ph["inn"][1]
    balun_2f = ph["inp"][2] - ph["inn"][2]
    rf_2f = ph["rf_p"][2] - ph["rf_n"][2]
    lo_2f = ph["lo_p"][2] - ph["lo_n"][2]
    quad = quadrature_error_deg(rf, lo, source)
    cm_rf = _ratio(abs(ph["rf_p"][1] + ph["rf_n"][1]) / 2, abs(rf),
                   f"{source}: common mode of the rf gates")
    cm_lo = _ratio(abs(ph["lo_p"][1] + ph["lo_n"][1]) / 2, abs(lo),
                   f"{source}: common mode of the lo gates")
    fig = {
        "pin_vpp": 2 * abs(ph["in"][1]),
        "vout_2f_vpp": out["vout_2f_vpp"],
        "fund_supp_dbc": out["fund_supp_dbc"],
        "imbalance_db": abs(out["imbalance_signed_db"]),
        "imbalance_signed_db": out["imbalance_signed_db"],
        "phase_error_deg": abs(out["phase_signed_deg"]),
        "phase_signed_deg": out["phase_signed_deg"],
        "cm_ratio_out": out["cm_ratio"],
        "gp_2f_vpp": gate["vout_2f_vpp"],
        "cm_ratio_gp": gate["cm_ratio"],
        "rf_mv": 1e3 * abs(rf),
        "lo_mv": 1e3 * abs(lo),
        "balun_mv": 1e3 * abs(balun),
        "gate_cm_pct": 100 * max(cm_rf, cm_lo),
        "balun_2f_pct": 100 * _ratio(abs(balun_2f), abs(balun),
                                     f"{source}: balun 2f share"),
        "gate_2f_pct": 100 * max(_ratio(abs(rf_2f), abs(rf), f"{source}: rf 2f share"),
                                 _ratio(abs(lo_2f), abs(lo), f"{source}: lo 2f share")),
        "rf_peak_mv": 1e3 * max(abs(ph["rf_p"][1]), abs(ph["rf_n"][1])),
        "quad_error_deg": abs(quad),
        "buffer_gain": _ratio(d_out, d_gp, f"{source}: buffer gain"),
    }
    for name, value in fig.items():
        if math.isnan(value):   # defensive: never hand out a NaN
            raise MeasureError(f"{source}: figure {name} came out NaN")
    return fig


# ---------------------------------------------------------------------------
# Worst over several tones
# ---------------------------------------------------------------------------

_WORST_MIN = ("vout_2f_vpp", "fund_supp_dbc", "rf_mv", "lo_mv", "balun_mv",
              "gate_swing_mv")
_WORST_MAX = ("dc_running_mv", "gate_cm_pct", "rf_peak_mv", "balun_2f_pct",
              "gate_2f_pct")
_WORST_SIGNED = ("imbalance_signed_db", "phase_signed_deg", "duty_error_signed_pct",
                 "imbalance_db", "phase_error_deg")


def worst(name: str, values) -> float:
    """Worst of one figure over several tones: the minimum for vout_2f_vpp,
    fund_supp_dbc and the gate and balun swings, the maximum for
    dc_running_mv, gate_cm_pct, the 2f shares and rf_peak_mv, the value of largest
    magnitude (sign kept; on a tie the positive one) for imbalance, phase
    and duty figures."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError(f"worst of {name}: no values")
    if any(math.isnan(v) for v in values):
        raise MeasureError(f"worst of {name}: NaN among {values}")
    if name in _WORST_MIN:
        return min(values)
    if name in _WORST_MAX:
        return max(values)
    if name in _WORST_SIGNED:
        return max(values, key=lambda v: (abs(v), v))
    raise MeasureError(f"worst of {name}: no rule for this figure")


def worst_of(figures: list) -> dict:
    """Row figures over several tone_figures dicts: vout_2f_vpp,
    fund_supp_dbc, imbalance_db (magnitude), imbalance_signed_db,
    phase_error_deg (magnitude), phase_signed_deg."""
    imb = worst("imbalance_signed_db", [f["imbalance_signed_db"] for f in figures])
    pha = worst("phase_signed_deg", [f["phase_signed_deg"] for f in figures])
    return {
        "vout_2f_vpp": worst("vout_2f_vpp", [f["vout_2f_vpp"] for f in figures]),
        "fund_supp_dbc": worst("fund_supp_dbc", [f["fund_supp_dbc"] for f in figures]),
        "imbalance_db": abs(imb),
        "imbalance_signed_db": imb,
        "phase_error_deg": abs(pha),
        "phase_signed_deg": pha,
    }
