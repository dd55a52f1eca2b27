# =============================================================================
# fit_model.py  Model parameters from the blocks, band and agreement
# =============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

import batch

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from measure.harmonics import MeasureError, phasors, pair_figures  # noqa: E402
from measure.post import PIN_TOL, PIN_VPP  # noqa: E402
from model.fit import (FitError, coefficient, fit_compression,  # noqa: E402
                       fit_buffer, fit_cm, fit_conversion, fit_load, fit_splitter,
                       lag_from_phase, load_impedance, offsets_from_points)

F_REFERENCE    = 1.125e9
MODEL_TONES    = (1.0e9, 1.05e9, 1.1e9, 1.125e9, 1.15e9, 1.2e9, 1.25e9)
SPLIT_BAND     = np.linspace(0.9e9, 1.4e9, 11)
FEED_FREQ      = 10e6
LOAD_BAND      = np.linspace(1.0e9, 3.0e9, 9)
BUFFER_TOP     = 20e9
BUFFER_DRIVE   = 0.08      # V peak, differential, at gp,gn
BUFFER_SETTLE  = 10e-9

# drive points of the multiplier, rf and lo gate amplitudes in volts
DRIVE_POINTS   = ((0.125, 0.100), (0.0625, 0.100), (0.125, 0.050))
OFFSET_STEP    = 0.02
SETTLE_CORE    = 3e-9
PERIODS_CORE   = 4

# whole doubler, as the function bench runs it
SETTLE_WHOLE   = 30e-9
PERIODS_WHOLE  = 8
STEP           = "4p"
MODEL_STEP     = "1p"

SUPPLY_FLOOR   = 0.2e-3

fail = batch.failer("model")


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

def head(title, header, netlist):
    return [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "benches" / "divider_load.spice"}"',
        "",
        "vdd   vdd   0 {vdd}",
        "vdiv  vdiv  0 {vdd}",
        "vt3   trim3 0 {vdd}",
        "vt2   trim2 0 0",
        "vt1   trim1 0 0",
        "vt0   trim0 0 0",
        "",
    ]


def whole_doubler():
    return [
        f'.include "{ROOT / "cells" / "nonda.spice"}"',
        "xdut  in outp outn trim3 trim2 trim1 trim0 vdd 0 nonda",
        "xload outp outn vdiv 0 divider_load",
        "",
    ]


def around_core():
    """Every block, with the pin static through its source and the core's
    driven gates free. The splitter still holds the twin gates, whose MIMs
    are an imperfect AC ground that costs about 1 dB of conversion."""
    return [
        "rsrc  in 0 50",
        "xsplit in rf lo rf_ref lo_ref vb_rf vb_lo 0 splitter",
        "xcore rf lo rf_ref lo_ref gp gn vbn vdd 0 gilbert",
        "xbuf  gp gn bp bn outp outn vbn vdd 0 buffer",
        "xbias vbn vb_rf vb_lo vbu vdd 0 bias",
        "xtrim bp bn trim3 trim2 trim1 trim0 vbu vdd 0 trim_dac",
        "xload outp outn vdiv 0 divider_load",
        "",
    ]


def complex_columns(path, count):
    """Frequency and count complex columns written by wrdata."""
    rows = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + 2 * count:
            fail(f"{path.name}: a row has {len(fields)} fields, not {1 + 2 * count}")
        rows.append([float(x) for x in fields])
    if not rows:
        fail(f"{path.name} holds no rows")
    data = np.array(rows)
    freq = data[:, 0]
    return freq, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def echoed(stdout, name, log):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", stdout)
    if not match:
        fail(f"no {name} in the output, see {log}")
    try:
        value = float(match[1])
    except ValueError:
        fail(f"{name} = {match[1]} is not a number, see {log}")
    if not math.isfinite(value):
        fail(f"{name} is {value}, see {log}")
    return value


def simulate(folder, name, lines):
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines + [".end", ""]))
    log = folder / f"{name}.log"
    stdout, trouble = batch.run(path, log, fail)
    if trouble:
        fail(f"{path.name} failed ({trouble[0][:120]}), see {log}")
    return stdout, log


def waveform(path, names):
    """Time and the named columns of a real wrdata file."""
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        fail(f"{path.name} is too short")
    header = lines[0].split()
    if header[0] != "time" or header[1:] != list(names):
        fail(f"{path.name} has columns {header}, expected time {list(names)}")
    data = np.loadtxt(lines[1:])
    return data[:, 0], {name: data[:, 1 + k] for k, name in enumerate(names)}


def phasor(time, x, freq, harmonic, periods, what):
    try:
        return phasors(time, x, freq, (harmonic,), periods, what)[harmonic]
    except MeasureError as exc:
        fail(str(exc))


def dc_of(time, x, freq, periods):
    t0 = time[-1] - periods / freq
    keep = time >= t0
    return float(np.trapezoid(x[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# -----------------------------------------------------------------------------
# Splitter with its port loads, by AC on the whole doubler
# -----------------------------------------------------------------------------

def characterise_splitter(folder, header, netlist):
    lines = head("NONDA model bench, splitter transfer by AC", header, netlist)
    lines += whole_doubler() + [
        "vsrc  src 0 dc 0 ac 1",
        "rsrc  src in 50",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let supply = -i(vdd)",
        "echo \"supply_a = $&supply\"",
        "let gate = v(xdut.rf)",
        "echo \"gate_rf_v = $&gate\"",
        "let gate = v(xdut.lo)",
        "echo \"gate_lo_v = $&gate\"",
        f"ac lin 1 {FEED_FREQ} {FEED_FREQ}",
        "let feed = mag(v(xdut.rf)/v(xdut.xsplit.na))",
        "echo \"feed_rf = $&feed\"",
    ]
    for index, freq in enumerate(SPLIT_BAND):
        lines += [
            f"ac lin 1 {freq:.6g} {freq:.6g}",
            f"wrdata split_{index}.txt v(in) v(xdut.xsplit.na) v(xdut.xsplit.nb) "
            "v(xdut.rf) v(xdut.lo) i(vsrc)",
        ]
    lines += [".endc"]
    stdout, log = simulate(folder, "splitter", lines)
    supply = echoed(stdout, "supply_a", log)
    if supply < SUPPLY_FLOOR:
        fail(f"bias dead: supply current {supply * 1e3:.4g} mA")
    feed = echoed(stdout, "feed_rf", log)
    gates = {port: echoed(stdout, f"gate_{port}_v", log) for port in ("rf", "lo")}

    rows = []
    for index in range(len(SPLIT_BAND)):
        freq, cols = complex_columns(folder / f"split_{index}.txt", 6)
        rows.append([freq[0]] + [c[0] for c in cols])
    data = np.array(rows)
    freq = data[:, 0].real
    v_in, v_na, v_nb, v_rf, v_lo, i_src = (data[:, k] for k in range(1, 7))
    # i(vsrc) flows into the source from rsrc, so the pin takes its negative
    params = fit_splitter(freq, v_in, v_na, v_nb, v_rf, v_lo, -i_src,
                          feed_freq=FEED_FREQ, feed_rf=feed)
    params["supply_a"] = supply
    return params, gates


# -----------------------------------------------------------------------------
# Multiplier: load by AC, offsets by operating points, conversion by transients
# -----------------------------------------------------------------------------

def core_deck(title, header, netlist, gates):
    return head(title, header, netlist) + around_core() + [
        ".param arf = 0.125",
        ".param alo = 0.1",
        f".param fin = {F_REFERENCE:.6g}",
        "",
        "* Driven gates forced about the bias that the whole doubler gives them.",
        "* A source that followed vb_rf or vb_lo would close a loop through the",
        "* feeds and latch the replica.",
        f"brf   drf 0 v = {gates['rf']:.6g} + arf*cos(2*pi*fin*time - pi/4)*(1 - exp(-time/0.5n))",
        f"blo   dlo 0 v = {gates['lo']:.6g} + alo*cos(2*pi*fin*time + pi/4)*(1 - exp(-time/0.5n))",
        "vurf  drf urf dc 0",
        "vulo  dlo ulo dc 0",
        "vmrf  urf rf dc 0",
        "vmlo  ulo lo dc 0",
        "iop   gp 0 dc 0 ac 0",
        "ion   gn 0 dc 0 ac 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]


def port_offsets(folder, header, netlist, gates):
    """Input offsets of the rf pair and the quad, from operating points at
    the four corners of a DC shift of both driven gates."""
    lines = core_deck("NONDA model bench, multiplier port offsets", header, netlist, gates)
    # The feeds return a gate's shift into vb_rf or vb_lo, and the twin gate
    # follows that node, so the shift between the gates of a pair is read
    # back rather than taken as applied.
    lines += ["op", "let static = v(gp) - v(gn)", "echo \"static_v = $&static\""]
    for tag, u, w in (("pp", 1, 1), ("pm", 1, -1), ("mp", -1, 1), ("mm", -1, -1)):
        lines += [
            f"alter vurf dc = {u * OFFSET_STEP}",
            f"alter vulo dc = {w * OFFSET_STEP}",
            "op",
            "let out = v(gp) - v(gn)",
            "let rf_shift = v(rf) - v(rf_ref)",
            "let lo_shift = v(lo) - v(lo_ref)",
            f"echo \"out_{tag} = $&out\"",
            f"echo \"rf_{tag} = $&rf_shift\"",
            f"echo \"lo_{tag} = $&lo_shift\"",
        ]
    lines += [".endc"]
    stdout, log = simulate(folder, "offsets", lines)
    static = echoed(stdout, "static_v", log)
    points = [(echoed(stdout, f"rf_{tag}", log), echoed(stdout, f"lo_{tag}", log),
               echoed(stdout, f"out_{tag}", log) - static)
              for tag in ("pp", "pm", "mp", "mm")]
    return offsets_from_points(points), static


def characterise_multiplier(folder, header, netlist, gates):
    offsets, static = port_offsets(folder, header, netlist, gates)
    period = 1 / F_REFERENCE
    t_stop = SETTLE_CORE + PERIODS_CORE * period + 20e-12
    lines = core_deck("NONDA model bench, multiplier", header, netlist, gates)
    lines += ["alter iop ac = 1", "alter ion ac = -1"]
    for index, freq in enumerate(LOAD_BAND):
        lines += [
            f"ac lin 1 {freq:.6g} {freq:.6g}",
            f"wrdata load_{index}.txt v(gp) v(gn)",
        ]
    lines += ["alter iop ac = 0", "alter ion ac = 0"]

    for index, (a_rf, a_lo) in enumerate(DRIVE_POINTS):
        lines += [
            f"alterparam arf = {a_rf}",
            f"alterparam alo = {a_lo}",
            "reset",
            f"tran {STEP} {t_stop:.6g} {SETTLE_CORE - period:.6g}",
            "linearize v(gp) v(gn) v(rf) v(lo) i(vmrf) i(vmlo)",
            f"wrdata drive_{index}.txt v(gp) v(gn) v(rf) v(lo) i(vmrf) i(vmlo)",
        ]
    lines += [".endc"]
    simulate(folder, "multiplier", lines)

    rows = []
    for index in range(len(LOAD_BAND)):
        freq, (gp, gn) = complex_columns(folder / f"load_{index}.txt", 2)
        rows.append((freq[0], gp[0] - gn[0]))
    freq = np.array([r[0] for r in rows])
    # iop and ion draw +1 and -1 A out of gp and gn
    z_diff = -np.array([r[1] for r in rows])
    params = fit_load(freq, z_diff)
    z1 = load_impedance(params, F_REFERENCE)
    z2 = load_impedance(params, 2 * F_REFERENCE)

    names = ("v(gp)", "v(gn)", "v(rf)", "v(lo)", "i(vmrf)", "i(vmlo)")
    points = []
    drives = []
    for index, (a_rf, a_lo) in enumerate(DRIVE_POINTS):
        time, cols = waveform(folder / f"drive_{index}.txt", names)
        diff = cols["v(gp)"] - cols["v(gn)"]
        common = (cols["v(gp)"] + cols["v(gn)"]) / 2
        rf = cols["v(rf)"] - np.mean(cols["v(rf)"])
        lo = cols["v(lo)"] - np.mean(cols["v(lo)"])
        take = lambda x, k, what: phasor(time, x, F_REFERENCE, k, PERIODS_CORE,
                                         f"drive_{index}.txt {what}")
        d2 = take(diff, 2, "gp - gn")
        points.append((a_rf, a_lo, abs(d2 / z2)))
        drives.append({
            "d1": take(diff, 1, "gp - gn"), "d2": d2,
            "c2": take(common, 2, "common mode"),
            "dc": dc_of(time, diff, F_REFERENCE, PERIODS_CORE) - static,
            "rf1": take(rf, 1, "rf"), "lo1": take(lo, 1, "lo"),
            "lo_sq2": take(lo * lo, 2, "lo squared"),
            "rf_sq2": take(rf * rf, 2, "rf squared"),
            "irf2": take(cols["i(vmrf)"], 2, "rf gate current"),
            "ilo2": take(cols["i(vmlo)"], 2, "lo gate current"),
        })

    main = drives[0]
    lag, sign = lag_from_phase(main["rf1"] * main["lo1"] * z2, main["d2"])
    params.update(fit_conversion(points, lag))
    params["gain_conversion"] *= sign
    # first-order all-pass, phase 2 atan(w tau)
    params["lag_rf_s"] = math.tan(lag / 2) / (2 * math.pi * F_REFERENCE)
    params["offset_rf_v"] = offsets["offset_rf_v"]
    params["offset_quad_a_v"] = offsets["offset_quad_v"]
    params["offset_quad_b_v"] = offsets["offset_quad_v"]

    leak_s, leak_f = coefficient(main["d1"] / z1, main["lo1"], F_REFERENCE)
    params["leak_lo_s"], params["leak_lo_f"] = leak_s, leak_f
    cm_v, cm_tau = coefficient(main["c2"], main["lo_sq2"], 2 * F_REFERENCE)
    params["cm_2f_per_v"], params["cm_2f_tau_s"] = cm_v, cm_tau
    # current into the gate at 2f against the square of its own drive
    for port, current, square in (("rf", "irf2", "rf_sq2"), ("lo", "ilo2", "lo_sq2")):
        conductance, charge = coefficient(main[current], main[square], 2 * F_REFERENCE)
        params[f"h2_{port}_s_per_v"] = conductance
        params[f"h2_{port}_f_per_v"] = charge

    figures = {
        "gp_2f_vpp_char": 2 * abs(main["d2"]),
        "cm_ratio_gp_char": abs(main["c2"]) / abs(main["d2"]),
        "lag_rf_deg": math.degrees(lag),
        "product_dc_ratio": abs(main["dc"]) / abs(main["d2"]),
    }
    return params, figures


# -----------------------------------------------------------------------------
# Buffer: transfer by AC, offset and trim by operating points
# -----------------------------------------------------------------------------

def sweep(folder, name):
    """A wide and an in-band AC sweep of outp and outn, merged."""
    parts = [complex_columns(folder / f"{name}_{part}.txt", 2) for part in ("wide", "band")]
    freq = np.concatenate([part[0] for part in parts])
    order = np.argsort(freq)
    legs = [np.concatenate([part[1][k] for part in parts])[order] for k in range(2)]
    return freq[order], legs


def characterise_buffer(folder, header, netlist):
    lines = head("NONDA model bench, buffer", header, netlist) + [
        "xbuf  gp gn bp bn outp outn vbn vdd 0 buffer",
        "xbias vbn vb_rf vb_lo vbu vdd 0 bias",
        "xtrim bp bn trim3 trim2 trim1 trim0 vbu vdd 0 trim_dac",
        "xload outp outn vdiv 0 divider_load",
        "",
        "* gp,gn at the core's output level; the coupling takes no DC",
        f"vgp   gp 0 dc {{vdd - 0.45}} ac 0 sin({{vdd - 0.45}} {BUFFER_DRIVE / 2} {2 * F_REFERENCE:.6g} 0 0 0)",
        f"vgn   gn 0 dc {{vdd - 0.45}} ac 0 sin({{vdd - 0.45}} {BUFFER_DRIVE / 2} {2 * F_REFERENCE:.6g} 0 0 180)",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    supply = batch.supply_of(Path(header).read_text(), fail)
    for code in (0, 8, 15):
        lines += batch.code_alters(code, supply, "vt")
        lines += [
            "op",
            "let offset = v(outp) - v(outn)",
            "let common = (v(outp) + v(outn))/2",
            f"echo \"offset_{code} = $&offset\"",
            f"echo \"common_{code} = $&common\"",
        ]
    lines += [
        f"alter vt3 dc = {supply}",
        "alter vt2 dc = 0",
        "alter vt1 dc = 0",
        "alter vt0 dc = 0",
    ]
    for mode, level in (("diff", -0.5), ("cm", 0.5)):
        lines += [
            "alter vgp ac = 0.5",
            f"alter vgn ac = {level}",
            f"ac dec 8 1e6 {BUFFER_TOP:.6g}",
            f"wrdata buffer_{mode}_wide.txt v(outp) v(outn)",
            "ac lin 11 2e9 2.5e9",
            f"wrdata buffer_{mode}_band.txt v(outp) v(outn)",
        ]
    period = 1 / (2 * F_REFERENCE)
    lines += [
        f"tran {STEP} {BUFFER_SETTLE + PERIODS_WHOLE * period + 20e-12:.6g} {BUFFER_SETTLE - period:.6g}",
        "linearize v(outp) v(outn)",
        "wrdata buffer_large.txt v(outp) v(outn)",
        ".endc",
    ]
    stdout, log = simulate(folder, "buffer", lines)
    offsets = {code: echoed(stdout, f"offset_{code}", log) for code in (0, 8, 15)}
    common = echoed(stdout, "common_8", log)

    freq, (outp, outn) = sweep(folder, "buffer_diff")
    h_diff = outp - outn
    params = fit_buffer(freq, h_diff)
    imbalance = np.interp(2 * F_REFERENCE, freq, np.abs(outp) / np.abs(outn)) - 1
    freq_cm, (outp, outn) = sweep(folder, "buffer_cm")
    h_cm = (outp + outn) / 2
    params.update(fit_cm(freq_cm, h_cm, params["coupling_tau_s"]))
    params["imbalance_out"] = float(imbalance)
    params["offset_out_v"] = offsets[8]
    params["trim_step_v"] = (offsets[15] - offsets[0]) / 15
    params["vcm_out_v"] = common

    g2 = abs(np.interp(2 * F_REFERENCE, freq, h_diff.real)
             + 1j * np.interp(2 * F_REFERENCE, freq, h_diff.imag))
    c2 = abs(np.interp(2 * F_REFERENCE, freq_cm, h_cm.real)
             + 1j * np.interp(2 * F_REFERENCE, freq_cm, h_cm.imag))
    time, cols = waveform(folder / "buffer_large.txt", ("v(outp)", "v(outn)"))
    large = abs(phasor(time, cols["v(outp)"] - cols["v(outn)"], 2 * F_REFERENCE, 1,
                       PERIODS_WHOLE, "buffer_large.txt outp - outn")) / BUFFER_DRIVE
    params["vsat_buffer_v"] = fit_compression(g2, large, BUFFER_DRIVE)

    figures = {"buffer_gain_2f": g2, "buffer_gain_2f_large": large,
               "cmrr_2f_db": 20 * math.log10(g2 / c2)}
    return params, figures


# -----------------------------------------------------------------------------
# Whole doubler in transistors at the reference tone
# -----------------------------------------------------------------------------

def level_and_settle(signals, step=STEP):
    """Control lines that level the pin to 400 mVpp at $fin, then run the
    tone and write its waveform."""
    return [
        "alterparam fin = $fin",
        "reset",
        "ac lin 1 $fin $fin",
        f"let emf_level = {PIN_VPP / 2}/mag(v(in))",
        "alterparam emf = $&emf_level",
        "reset",
        f"let t_stop = {SETTLE_WHOLE:.6g} + {PERIODS_WHOLE}/$fin + 20p",
        f"tran {step} $&t_stop {SETTLE_WHOLE:.6g}",
        f"linearize {signals}",
        f"wrdata tone_{{$tone}}.txt {signals}",
    ]


def source_lines():
    return [
        ".param fin = 1e9",
        ".param emf = 0.3",
        "vsrc  src tone dc 0 ac 1",
        "bsrc  tone 0 v = emf*sin(2*pi*fin*time)*(1 - exp(-time/2n))",
        "rsrc  src in 50",
        "",
    ]


# columns of a tone file, the two legs of gp,gn (or their difference) and
# the two driven gates
WHOLE_COLUMNS = ("v(in)", "v(outp)", "v(outn)", "v(xdut.gp)", "v(xdut.gn)",
                 "v(xdut.rf)", "v(xdut.lo)")
WHOLE_PROBES  = (("v(xdut.gp)", "v(xdut.gn)"), ("v(xdut.rf)", "v(xdut.lo)"))
MODEL_COLUMNS = ("v(in)", "v(outp)", "v(outn)", "nmodel#gd", "nmodel#grf",
                 "nmodel#glo")
MODEL_PROBES  = (("nmodel#gd",), ("nmodel#grf", "nmodel#glo"))


def tone_figures(path, freq, columns, probes):
    """Output figures of one tone, and the 2f at gp,gn and the gate
    amplitudes that explain them."""
    time, cols = waveform(path, columns)
    what = path.name
    take = lambda x, k, name: phasor(time, x, freq, k, PERIODS_WHOLE, f"{what} {name}")
    pin = 2 * abs(take(cols["v(in)"], 1, "v(in)"))
    if abs(pin / PIN_VPP - 1) > PIN_TOL:
        fail(f"{what}: pin at {pin:.4g} Vpp, not 400 mVpp within 1 %")
    try:
        legs = [phasors(time, cols[name], freq, (1, 2), PERIODS_WHOLE, f"{what} {name}")
                for name in ("v(outp)", "v(outn)")]
        figures = pair_figures(*legs, source=what)
    except MeasureError as exc:
        fail(str(exc))
    output, (rf, lo) = probes
    diff = cols[output[0]] - (cols[output[1]] if len(output) == 2 else 0)
    figures["gp_2f_vpp"] = 2 * abs(take(diff, 2, "gp - gn"))
    figures["rf_mv"] = 1e3 * abs(take(cols[rf], 1, rf))
    figures["lo_mv"] = 1e3 * abs(take(cols[lo], 1, lo))
    figures["pin_vpp"] = pin
    return figures


def run_whole(folder, header, netlist):
    lines = head("NONDA model bench, whole doubler at 1.125 GHz", header, netlist)
    lines += whole_doubler() + source_lines() + [
        ".save " + " ".join(WHOLE_COLUMNS),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"set fin = {F_REFERENCE:.6g}",
        "set tone = whole",
    ] + level_and_settle(" ".join(WHOLE_COLUMNS)) + [".endc"]
    simulate(folder, "whole", lines)
    return tone_figures(folder / "tone_whole.txt", F_REFERENCE, WHOLE_COLUMNS, WHOLE_PROBES)


# -----------------------------------------------------------------------------
# Model over the band
# -----------------------------------------------------------------------------

def compile_model(folder):
    try:
        return model.compile_model(folder / "nonda.osdi")
    except model.BuildError as exc:
        fail(str(exc))


def model_card(params):
    lines = [".model nonda_fit nonda"]
    lines += [f"+ {name} = {value:.10g}" for name, value in sorted(params.items())]
    return lines


def run_model(folder, params, osdi):
    lines = ["* NONDA model bench, Verilog-A model over the band"]
    lines += model_card(params) + [
        "",
        "vdd   vdd 0 1.8",
        "nmodel in outp outn vdd 0 nonda_fit",
        "",
    ] + source_lines() + [
        ".control",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, freq in enumerate(MODEL_TONES):
        lines += [f"set fin = {freq:.6g}", f"set tone = model_{index + 1}"]
        lines += level_and_settle(" ".join(MODEL_COLUMNS), MODEL_STEP)
    lines += [".endc"]
    simulate(folder, "model", lines)
    return [(freq, tone_figures(folder / f"tone_model_{k + 1}.txt", freq, MODEL_COLUMNS,
                                 MODEL_PROBES))
            for k, freq in enumerate(MODEL_TONES)]


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    folder = Path(batch.environment("SIGNOFF_DIR", fail))
    netlist = batch.environment("SIGNOFF_NETLIST", fail)
    header = batch.environment("SIGNOFF_HEADER", fail)

    try:
        splitter, gates = characterise_splitter(folder, header, netlist)
        multiplier, core = characterise_multiplier(folder, header, netlist, gates)
        buffer, stage = characterise_buffer(folder, header, netlist)
    except FitError as exc:
        fail(f"fit: {exc}")
    params = splitter | multiplier | buffer
    with open(folder / "model_params.txt", "w") as out:
        for name, value in sorted(params.items()):
            out.write(f"{name} = {value:.10g}\n")

    osdi = compile_model(folder)
    tones = run_model(folder, params, osdi)
    whole = run_whole(folder, header, netlist)

    reference = dict(tones)[F_REFERENCE]
    error_db = 20 * math.log10(reference["vout_2f_vpp"] / whole["vout_2f_vpp"])
    for freq, figures in tones:
        mhz = round(freq / 1e6)
        print(f"model_2f_vpp_{mhz}mhz = {figures['vout_2f_vpp']:.6g}")
        print(f"model_fund_supp_dbc_{mhz}mhz = {figures['fund_supp_dbc']:.6g}")
    for name, value in core.items() | stage.items():
        print(f"{name} = {value:.6g}")
    for name in ("gp_2f_vpp", "rf_mv", "lo_mv"):
        print(f"model_{name} = {reference[name]:.6g}")
        print(f"transistor_{name} = {whole[name]:.6g}")
    print(f"transistor_2f_vpp = {whole['vout_2f_vpp']:.6g}")
    print(f"transistor_fund_supp_dbc = {whole['fund_supp_dbc']:.6g}")
    print(f"error_signed_db = {error_db:.4f}")
    print(f"error_db = {abs(error_db):.4f}")
    print(f"vout_2f_vpp = {min(f['vout_2f_vpp'] for _, f in tones):.6g}")


if __name__ == "__main__":
    main()
