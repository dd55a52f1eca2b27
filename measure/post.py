# =============================================================================
# post.py  Figures of the function, band and edged band benches
# =============================================================================

# Run from the project root after the deck: python -m measure.post function|band|edged.
# Exit 1: figures printed but the pin is off or a figure is not finite.
# Exit 2: usage, file or extraction fault, nothing printed.

from __future__ import annotations

import math
import os
import re
import sys

from measure.edges import rise_time, swing
from measure.harmonics import (FUNCTION_FIGURES, MeasureError, load_tone,
                               mean_and_duty, read_static_dc, tone_figures,
                               worst, worst_of)

PIN_VPP = 0.400
PIN_TOL = 0.01                   # the pin must see 400 mVpp within 1 %
BAND_ROW = ("vout_2f_vpp", "fund_supp_dbc", "imbalance_db",
            "imbalance_signed_db", "phase_error_deg", "phase_signed_deg")
RUNNING_FIGURES = ("dc_running_mv", "duty_error_signed_pct")
DRIVE_FIGURES = ("rf_mv", "lo_mv", "balun_mv", "gate_cm_pct", "balun_2f_pct",
                 "gate_2f_pct", "rf_peak_mv")
GAIN_TONE_HZ = 1.25e9            # buffer_gain_2g5: 1.25 GHz in, 2.5 GHz out
GAIN_TONE_TOL = 0.005
STATIC_FILE = "static.dc"        # outp - outn at the operating point, input static

_TONE_RE = re.compile(r"^tone_(\d+)\.txt$")


def _err(message: str) -> None:
    print(f"measure.post: {message}", file=sys.stderr)


def find_tones(folder: str) -> list:
    """Paths of tone_<k>.txt in folder, sorted by k."""
    found = []
    for name in os.listdir(folder):
        m = _TONE_RE.match(name)
        if m:
            found.append((int(m.group(1)), os.path.join(folder, name)))
    return [path for _, path in sorted(found)]


def format_figure(name: str, value: float) -> str:
    return f"{name} = {value:.7g}"


def _pin_ok(vpp: float) -> bool:
    return PIN_VPP * (1 - PIN_TOL) <= vpp <= PIN_VPP * (1 + PIN_TOL)


def _figures_function(tones: list, folder: str) -> list:
    if len(tones) != 1:
        raise MeasureError(f"function bench expects one tone file, found "
                           f"{len(tones)}: {', '.join(t.path for t in tones)}")
    fig = tone_figures(tones[0])
    return [(name, fig[name]) for name in FUNCTION_FIGURES]


def running_figures(tone, static_v: float) -> dict:
    """Output DC with the clock running, less the static operating point,
    and the differential output's duty error, over the measured periods."""
    diff = tone.signals["outp"] - tone.signals["outn"]
    mean, duty = mean_and_duty(tone.time, diff, tone.fin_hz,
                               source=f"{tone.path} outp - outn")
    return {"dc_running_mv": 1e3 * abs(mean - static_v),
            "duty_error_signed_pct": 100 * (duty - 0.5)}


def _figures_band(tones: list, folder: str) -> list:
    static_v = read_static_dc(os.path.join(folder, STATIC_FILE))
    per_tone = []
    lines = []
    seen = {}
    for tone in tones:
        mhz = tone.fin_mhz
        if mhz in seen:
            raise MeasureError(f"{tone.path} and {seen[mhz]} are both at "
                               f"{mhz} MHz")
        seen[mhz] = tone.path
        fig = tone_figures(tone)
        fig.update(running_figures(tone, static_v))
        per_tone.append((tone, fig))
        lines += [(f"{name}_{mhz}mhz", fig[name])
                  for name in FUNCTION_FIGURES + RUNNING_FIGURES]
    row = worst_of([fig for _, fig in per_tone])
    lines += [(name, row[name]) for name in BAND_ROW]
    dc = worst("dc_running_mv", [fig["dc_running_mv"] for _, fig in per_tone])
    duty = worst("duty_error_signed_pct",
                 [fig["duty_error_signed_pct"] for _, fig in per_tone])
    lines += [("dc_running_mv", dc), ("duty_error_pct", abs(duty)),
              ("duty_error_signed_pct", duty)]
    for name in DRIVE_FIGURES:
        lines.append((name, worst(name, [fig[name] for _, fig in per_tone])))
    lines.append(("gate_swing_mv", worst("gate_swing_mv", [
        min(fig["rf_mv"], fig["lo_mv"]) for _, fig in per_tone])))
    pins = [fig["pin_vpp"] for _, fig in per_tone]
    lines.append(("pin_vpp", max(pins, key=lambda v: (abs(v - PIN_VPP), v))))
    gain = [fig["buffer_gain"] for tone, fig in per_tone
            if abs(tone.fin_hz / GAIN_TONE_HZ - 1) <= GAIN_TONE_TOL]
    if gain:
        lines.append(("buffer_gain_2g5", gain[0]))
    else:
        _err("no tone at 1.25 GHz; buffer_gain_2g5 not reported")
    return lines


def _figures_edged(tones: list, folder: str) -> list:
    lines = []
    pins = []
    rises = []
    for tone in tones:
        source = f"{tone.path} v(in)"
        pin = swing(tone.time, tone.signals["in"], tone.fin_hz, source=source)
        rise = 1e12 * rise_time(tone.time, tone.signals["in"], tone.fin_hz,
                                source=source)
        pins.append(pin)
        rises.append(rise)
        mhz = tone.fin_mhz
        lines += [(f"pin_pp_vpp_{mhz}mhz", pin), (f"pin_rise_ps_{mhz}mhz", rise)]
    lines += _figures_band(tones, folder)
    lines.append(("pin_pp_vpp", max(pins, key=lambda v: (abs(v - PIN_VPP), v))))
    lines.append(("pin_rise_ps", max(rises)))
    return lines


FIGURES = {"function": _figures_function, "band": _figures_band,
           "edged": _figures_edged}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in FIGURES:
        _err("usage: python -m measure.post function|band|edged")
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        _err("SIGNOFF_DIR is not set")
        return 2
    if not os.path.isdir(folder):
        _err(f"SIGNOFF_DIR {folder} is not a folder")
        return 2
    paths = find_tones(folder)
    if not paths:
        _err(f"no tone_<k>.txt files in {folder}")
        return 2
    try:
        tones = [load_tone(p) for p in paths]
        lines = FIGURES[bench](tones, folder)
    except MeasureError as exc:
        _err(str(exc))
        return 2

    status = 0
    for name, value in lines:
        if math.isfinite(value):
            print(format_figure(name, value))
        else:
            _err(f"{name} is {value} (no differential 2f); not reported")
            status = 1
    sys.stdout.flush()
    figures = dict(lines)
    # The edged clock is levelled on its peak-to-peak, not its fundamental.
    pin = "pin_pp_vpp" if bench == "edged" else "pin_vpp"
    for tone in tones:
        suffix = "" if bench == "function" else f"_{tone.fin_mhz}mhz"
        vpp = figures[f"{pin}{suffix}"]
        if not _pin_ok(vpp):
            _err(f"{tone.path}: pin amplitude {vpp:.4g} Vpp at "
                 f"{tone.fin_mhz} MHz is outside {PIN_VPP * (1 - PIN_TOL):.3f} "
                 f"to {PIN_VPP * (1 + PIN_TOL):.3f} V (400 mVpp within 1 %)")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
