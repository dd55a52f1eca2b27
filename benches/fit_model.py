# =============================================================================
# fit_model.py  Model parameters from the blocks, band and agreement
# =============================================================================

import cmath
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
from model.fit import (FitError, balun_load_admittance,  # noqa: E402
                       balun_second_harmonic, balun_transconductance,
                       coefficient, common_mode_fraction, fit_balun, fit_buffer,
                       fit_cm, fit_conversion, fit_load,
                       fit_splitter, lag_from_phase, large_signal_gain,
                       load_impedance, offsets_from_points,
                       relative_second_harmonic)

F_REFERENCE    = 1.125e9
MODEL_TONES    = (1.0e9, 1.05e9, 1.1e9, 1.125e9, 1.15e9, 1.2e9, 1.25e9)
SPLIT_BAND     = np.linspace(0.9e9, 1.4e9, 11)
LOAD_BAND      = np.linspace(1.0e9, 3.0e9, 9)
BUFFER_TOP     = 20e9
BUFFER_SETTLE  = 10e-9

# balun under its splitter and core load, at the pin level of the benches
SETTLE_BALUN   = 16e-9
PERIODS_BALUN  = 4
INP_LEVEL      = 0.72      # V under vdd, the balun's output level

# drive points of the multiplier, as shares of the differential gate
# amplitudes that the balun run gives
DRIVE_SHARES   = ((1.0, 1.0), (0.5, 1.0), (1.0, 0.5))
DRIVE_FLOOR    = 0.05      # V, differential amplitude at either port
OFFSET_STEP    = 0.02
SETTLE_CORE    = 3e-9
PERIODS_CORE   = 4

# whole doubler, as the function bench runs it
SETTLE_WHOLE   = 45e-9
PERIODS_WHOLE  = 8
WHOLE_STEP     = "6p"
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
        ".option klu",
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


def core_blocks():
    """The core with its own loads, bias and the buffer behind it; the four
    driven gates are left to the deck."""
    return [
        "xcore rf_p rf_n lo_p lo_n gp gn vbn vdd 0 gilbert",
        "xbuf  gp gn bp bn outp outn vbn vdd 0 buffer",
        "xbias vbn vbt vb_in vb_rf vb_lo vbu vdd 0 bias",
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
# Balun: Norton equivalent by AC, compression under its load by a transient
# -----------------------------------------------------------------------------

def characterise_balun(folder, header, netlist):
    lines = head("NONDA model bench, balun", header, netlist) + [
        "xbal  in inp inn vb_in vbt vdd 0 balun",
        "xbias vbn vbt vb_in vb_rf vb_lo vbu vdd 0 bias",
        "vsrc  src 0 dc 0 ac 1",
        "rsrc  src in 50",
        "iop   inp 0 dc 0 ac 0",
        "ion   inn 0 dc 0 ac 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, freq in enumerate(SPLIT_BAND):
        lines += [
            f"ac lin 1 {freq:.6g} {freq:.6g}",
            f"wrdata balun_gain_{index}.txt v(in) v(inp) v(inn) i(vsrc)",
        ]
    lines += ["alter vsrc ac = 0", "alter iop ac = 1", "alter ion ac = -1"]
    for index, freq in enumerate(SPLIT_BAND):
        lines += [
            f"ac lin 1 {freq:.6g} {freq:.6g}",
            f"wrdata balun_out_{index}.txt v(inp) v(inn)",
        ]
    lines += [".endc"]
    simulate(folder, "balun", lines)

    freq, gain, z_out, y_pin = [], [], [], []
    for index in range(len(SPLIT_BAND)):
        f, (v_in, v_p, v_n, i_src) = complex_columns(folder / f"balun_gain_{index}.txt", 4)
        freq.append(f[0])
        gain.append((v_p[0] - v_n[0]) / v_in[0])
        # i(vsrc) flows into the source from rsrc, so the pin takes its negative
        y_pin.append(-i_src[0] / v_in[0])
        _, (v_p, v_n) = complex_columns(folder / f"balun_out_{index}.txt", 2)
        # iop and ion draw +1 and -1 A out of inp and inn
        z_out.append(-(v_p[0] - v_n[0]))
    freq, gain, z_out, y_pin = (np.array(x) for x in (freq, gain, z_out, y_pin))
    params = fit_balun(freq, gain, z_out)
    w = 2 * np.pi * freq
    params["g_pin_s"] = max(float(np.mean(y_pin.real)), 0.0)
    params["c_pin_f"] = max(float(np.sum(w * y_pin.imag) / np.sum(w * w)), 0.0)
    return params


def balun_under_load(folder, header, netlist, params):
    """The balun driving the splitter and the core at the reference tone:
    its output current sets the compression, the gates' amplitudes set the
    multiplier's drive points, and the output's f and 2f phasors are
    returned for the 2f term."""
    probes = ("v(in)", "v(inp)", "v(inn)", "i(vmp)", "i(vmn)",
              "v(rf_p)", "v(rf_n)", "v(lo_p)", "v(lo_n)")
    lines = head("NONDA model bench, balun under load", header, netlist) + [
        "xbal  in binp binn vb_in vbt vdd 0 balun",
        "vmp   binp inp dc 0",
        "vmn   binn inn dc 0",
        "xsplit inp inn rf_p rf_n lo_p lo_n vb_rf vb_lo 0 splitter",
        "xcore rf_p rf_n lo_p lo_n gp gn vbn vdd 0 gilbert",
        "xbias vbn vbt vb_in vb_rf vb_lo vbu vdd 0 bias",
        "",
    ] + source_lines() + [
        ".save " + " ".join(probes),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"set fin = {F_REFERENCE:.6g}",
        "alterparam fin = $fin",
        "reset",
    ] + level_pin() + [
        f"tran {STEP} {SETTLE_BALUN + PERIODS_BALUN / F_REFERENCE + 20e-12:.6g} "
        f"{SETTLE_BALUN:.6g}",
        "linearize " + " ".join(probes),
        "wrdata balun_load.txt " + " ".join(probes),
        ".endc",
    ]
    simulate(folder, "balun_load", lines)
    time, cols = waveform(folder / "balun_load.txt", probes)
    take = lambda name, k=1: phasor(time, cols[name] - np.mean(cols[name]), F_REFERENCE, k,
                                    PERIODS_BALUN, f"balun_load.txt {name}")
    pin = take("v(in)")
    out_p, out_n = take("v(inp)"), take("v(inn)")
    # i(vmp) flows from the balun into the splitter
    current = take("i(vmp)") - take("i(vmn)")
    z_out = 1 / (1 / params["r_bal_ohm"] + 2j * math.pi * F_REFERENCE * params["c_bal_f"])
    norton = (out_p - out_n) / z_out + current / 2
    small = abs(complex(balun_transconductance(params, F_REFERENCE)))
    scale, limit = large_signal_gain(small, abs(norton) / abs(pin), abs(pin), ceiling=1.0)
    params["gm_bal_s"] *= scale
    gates = {"rf": abs(take("v(rf_p)") - take("v(rf_n)")),
             "lo": abs(take("v(lo_p)") - take("v(lo_n)"))}
    output = (out_p - out_n, take("v(inp)", 2) - take("v(inn)", 2))
    second = relative_second_harmonic(*output)
    fitted = {"i_bal_a": limit, "gm_bal_s": params["gm_bal_s"],
              "cm_fraction_bal": common_mode_fraction(out_p, out_n)}
    figures = {"balun_pin_vpp": 2 * abs(pin),
               "balun_out_vpp": 2 * abs(out_p - out_n),
               "balun_gain_db": 20 * math.log10(abs(out_p - out_n) / abs(pin)),
               "balun_compression_db": 20 * math.log10(small * abs(pin) / abs(norton)),
               "balun_2f_pct": 100 * abs(second),
               "balun_2f_deg": math.degrees(cmath.phase(second))}
    return fitted, gates, figures, output


# -----------------------------------------------------------------------------
# Splitter with the core's gates, by AC from an ideal differential drive
# -----------------------------------------------------------------------------

def characterise_splitter(folder, header, netlist):
    lines = head("NONDA model bench, splitter transfer by AC", header, netlist)
    lines += core_blocks() + [
        f"vsp   inp 0 dc {{vdd - {INP_LEVEL}}} ac 0.5",
        f"vsn   inn 0 dc {{vdd - {INP_LEVEL}}} ac -0.5",
        "xsplit inp inn rf_p rf_n lo_p lo_n vb_rf vb_lo 0 splitter",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let supply = -i(vdd)",
        "echo \"supply_a = $&supply\"",
    ]
    for index, freq in enumerate(SPLIT_BAND):
        lines += [
            f"ac lin 1 {freq:.6g} {freq:.6g}",
            f"wrdata split_{index}.txt v(inp) v(inn) v(xsplit.na_p) v(xsplit.na_n) "
            "v(rf_p) v(rf_n) v(lo_p) v(lo_n) i(vsp)",
        ]
    lines += [".endc"]
    stdout, log = simulate(folder, "splitter", lines)
    supply = echoed(stdout, "supply_a", log)
    if supply < SUPPLY_FLOOR:
        fail(f"bias dead: supply current {supply * 1e3:.4g} mA")

    rows = []
    for index in range(len(SPLIT_BAND)):
        freq, cols = complex_columns(folder / f"split_{index}.txt", 9)
        rows.append([freq[0]] + [c[0] for c in cols])
    data = np.array(rows)
    freq = data[:, 0].real
    pair = lambda k: data[:, k] - data[:, k + 1]
    v_in, v_na, v_rf, v_lo = pair(1), pair(3), pair(5), pair(7)
    # i(vsp) flows into the source from inp, so inp takes its negative
    i_in = -data[:, 9]
    return fit_splitter(freq, v_in, v_na, v_rf, v_lo, i_in)


# -----------------------------------------------------------------------------
# Multiplier: load by AC, offsets by operating points, conversion by transients
# -----------------------------------------------------------------------------

def core_deck(title, header, netlist, gates, cm_lo):
    """The core's four gates driven about their bias, each pair as
    plus and minus half its differential amplitude; urf and ulo shift the
    pairs apart by their DC. The lo pair also carries the balun's common
    mode in phase with its drive."""
    return head(title, header, netlist) + core_blocks() + [
        f".param arf = {gates['rf']:.6g}",
        f".param alo = {gates['lo']:.6g}",
        f".param fin = {F_REFERENCE:.6g}",
        f".param cmlo = {cm_lo:.6g}",
        "vurf  urf 0 dc 0",
        "vulo  ulo 0 dc 0",
        "bdrf  drf 0 v = 0.5*arf*cos(2*pi*fin*time - pi/4)*(1 - exp(-time/0.5n))",
        "bdlo  dlo 0 v = 0.5*alo*cos(2*pi*fin*time + pi/4)*(1 - exp(-time/0.5n))",
        "brfp  rf_p 0 v = v(vb_rf) + 0.5*v(urf) + v(drf)",
        "brfn  rf_n 0 v = v(vb_rf) - 0.5*v(urf) - v(drf)",
        "blop  lo_p 0 v = v(vb_lo) + 0.5*v(ulo) + v(dlo)*(1 + 2*cmlo)",
        "blon  lo_n 0 v = v(vb_lo) - 0.5*v(ulo) - v(dlo)*(1 - 2*cmlo)",
        "iop   gp 0 dc 0 ac 0",
        "ion   gn 0 dc 0 ac 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]


def port_offsets(folder, header, netlist, gates):
    """Input offsets of the rf pair and the quad, from operating points at
    the four corners of a DC shift between the gates of each pair."""
    lines = core_deck("NONDA model bench, multiplier port offsets", header, netlist,
                      gates, 0.0)
    lines += ["op", "let static = v(gp) - v(gn)", "echo \"static_v = $&static\""]
    for tag, u, w in (("pp", 1, 1), ("pm", 1, -1), ("mp", -1, 1), ("mm", -1, -1)):
        lines += [
            f"alter vurf dc = {u * OFFSET_STEP}",
            f"alter vulo dc = {w * OFFSET_STEP}",
            "op",
            "let out = v(gp) - v(gn)",
            f"echo \"out_{tag} = $&out\"",
        ]
    lines += [".endc"]
    stdout, log = simulate(folder, "offsets", lines)
    static = echoed(stdout, "static_v", log)
    points = [(u * OFFSET_STEP, w * OFFSET_STEP, echoed(stdout, f"out_{tag}", log) - static)
              for tag, u, w in (("pp", 1, 1), ("pm", 1, -1), ("mp", -1, 1), ("mm", -1, -1))]
    return offsets_from_points(points), static


def characterise_multiplier(folder, header, netlist, gates, cm_lo):
    offsets, static = port_offsets(folder, header, netlist, gates)
    period = 1 / F_REFERENCE
    t_stop = SETTLE_CORE + PERIODS_CORE * period + 20e-12
    lines = core_deck("NONDA model bench, multiplier", header, netlist, gates, cm_lo)
    lines += ["alter iop ac = 1", "alter ion ac = -1"]
    for index, freq in enumerate(LOAD_BAND):
        lines += [
            f"ac lin 1 {freq:.6g} {freq:.6g}",
            f"wrdata load_{index}.txt v(gp) v(gn)",
        ]
    lines += ["alter iop ac = 0", "alter ion ac = 0"]

    # A port whose swing has collapsed, as with a broken splitter branch,
    # leaves the 2f to terms that the product does not hold, and the
    # conversion cannot be fitted there. It is characterised at the floor
    # instead, and the model then applies the collapsed swing.
    a_rf = max(gates["rf"], DRIVE_FLOOR)
    a_lo = max(gates["lo"], DRIVE_FLOOR)
    drive_points = [(a_rf * u, a_lo * w) for u, w in DRIVE_SHARES]
    probes = ("v(gp)", "v(gn)", "v(rf_p)", "v(rf_n)", "v(lo_p)", "v(lo_n)")
    for index, (a_rf, a_lo) in enumerate(drive_points):
        lines += [
            f"alterparam arf = {a_rf:.6g}",
            f"alterparam alo = {a_lo:.6g}",
            # the common mode rides on the main point alone
            f"alterparam cmlo = {cm_lo if index == 0 else 0.0:.6g}",
            "reset",
            f"tran {STEP} {t_stop:.6g} {SETTLE_CORE - period:.6g}",
            "linearize " + " ".join(probes),
            f"wrdata drive_{index}.txt " + " ".join(probes),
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

    points = []
    drives = []
    for index, (a_rf, a_lo) in enumerate(drive_points):
        time, cols = waveform(folder / f"drive_{index}.txt", probes)
        diff = cols["v(gp)"] - cols["v(gn)"]
        common = (cols["v(gp)"] + cols["v(gn)"]) / 2
        rf = cols["v(rf_p)"] - cols["v(rf_n)"]
        lo = cols["v(lo_p)"] - cols["v(lo_n)"]
        lo_cm = (cols["v(lo_p)"] + cols["v(lo_n)"]) / 2
        take = lambda x, k, what: phasor(time, x - np.mean(x), F_REFERENCE, k,
                                         PERIODS_CORE, f"drive_{index}.txt {what}")
        d2 = take(diff, 2, "gp - gn")
        points.append((a_rf, a_lo, abs(d2 / z2)))
        drives.append({
            "d1": take(diff, 1, "gp - gn"), "d2": d2,
            "c2": take(common, 2, "common mode"),
            "dc": dc_of(time, diff, F_REFERENCE, PERIODS_CORE) - static,
            "rf1": take(rf, 1, "rf"), "lo1": take(lo, 1, "lo"),
            "lo_cm1": take(lo_cm, 1, "lo common mode"),
            "lo_sq2": take(lo * lo, 2, "lo squared"),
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

    # The model scales the lo drive by the balun's common-mode fraction, so
    # the leak is taken against that scaled drive. With no common mode there
    # is nothing to take it from.
    if cm_lo > 0:
        leak_s, leak_f = coefficient(main["d1"] / z1, main["lo_cm1"], F_REFERENCE)
    else:
        leak_s, leak_f = 0.0, 0.0
    params["leak_lo_s"], params["leak_lo_f"] = leak_s, leak_f
    cm_v, cm_tau = coefficient(main["c2"], main["lo_sq2"], 2 * F_REFERENCE)
    params["cm_2f_per_v"], params["cm_2f_tau_s"] = cm_v, cm_tau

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


def characterise_buffer(folder, header, netlist, drive):
    """drive: peak differential 2f at gp,gn for the compression run."""
    lines = head("NONDA model bench, buffer", header, netlist) + [
        "xbuf  gp gn bp bn outp outn vbn vdd 0 buffer",
        "xbias vbn vbt vb_in vb_rf vb_lo vbu vdd 0 bias",
        "xtrim bp bn trim3 trim2 trim1 trim0 vbu vdd 0 trim_dac",
        "xload outp outn vdiv 0 divider_load",
        "",
        "* gp,gn at the core's output level; the coupling takes no DC",
        f"vgp   gp 0 dc {{vdd - 0.45}} ac 0 sin({{vdd - 0.45}} {drive / 2:.6g} {2 * F_REFERENCE:.6g} 0 0 0)",
        f"vgn   gn 0 dc {{vdd - 0.45}} ac 0 sin({{vdd - 0.45}} {drive / 2:.6g} {2 * F_REFERENCE:.6g} 0 0 180)",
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
                       PERIODS_WHOLE, "buffer_large.txt outp - outn")) / drive
    scale, params["vsat_buffer_v"] = large_signal_gain(g2, large, drive)
    params["gain_buffer"] *= scale

    figures = {"buffer_gain_2f": g2, "buffer_gain_2f_large": large,
               "cmrr_2f_db": 20 * math.log10(g2 / c2)}
    return params, figures


# -----------------------------------------------------------------------------
# Whole doubler in transistors at the reference tone
# -----------------------------------------------------------------------------

def level_pin():
    """Control lines that set the source so the pin sees 400 mVpp at $fin,
    from the small-signal transfer to the pin, which is linear."""
    return [
        "ac lin 1 $fin $fin",
        f"let emf_level = {PIN_VPP / 2}/mag(v(in))",
        "alterparam emf = $&emf_level",
        "reset",
    ]


def level_and_settle(signals, step):
    """Control lines that level the pin to 400 mVpp at $fin, then run the
    tone and write its waveform."""
    return [
        "alterparam fin = $fin",
        "reset",
    ] + level_pin() + [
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


# columns of a tone file, and the pairs whose differences are the core's
# output, its two driven ports and the balun's output
WHOLE_COLUMNS = ("v(in)", "v(outp)", "v(outn)", "v(xdut.gp)", "v(xdut.gn)",
                 "v(xdut.rf_p)", "v(xdut.rf_n)", "v(xdut.lo_p)", "v(xdut.lo_n)",
                 "v(xdut.inp)", "v(xdut.inn)")
WHOLE_PROBES  = (("v(xdut.gp)", "v(xdut.gn)"), ("v(xdut.rf_p)", "v(xdut.rf_n)"),
                 ("v(xdut.lo_p)", "v(xdut.lo_n)"), ("v(xdut.inp)", "v(xdut.inn)"))
MODEL_COLUMNS = ("v(in)", "v(outp)", "v(outn)", "nmodel#gd", "nmodel#grf",
                 "nmodel#nb", "nmodel#bal")
MODEL_PROBES  = (("nmodel#gd",), ("nmodel#grf",), ("nmodel#nb",), ("nmodel#bal",))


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
    signal = lambda pair: cols[pair[0]] - (cols[pair[1]] if len(pair) == 2 else 0)
    output, rf, lo, balun = probes
    figures["gp_2f_vpp"] = 2 * abs(take(signal(output), 2, "gp - gn"))
    figures["rf_mv"] = 1e3 * abs(take(signal(rf), 1, "rf"))
    figures["lo_mv"] = 1e3 * abs(take(signal(lo), 1, "lo"))

    # 2f against f at the balun's output and at both gates
    for name, pair in (("balun", balun), ("rf", rf), ("lo", lo)):
        first, second = (take(signal(pair), k, name) for k in (1, 2))
        figures[f"{name}_2f_pct"] = 100 * abs(second) / abs(first)
    figures["pin_vpp"] = pin
    return figures


def run_whole(folder, header, netlist):
    lines = head("NONDA model bench, whole doubler at 1.125 GHz", header, netlist)
    lines += whole_doubler() + source_lines() + [
        ".save " + " ".join(WHOLE_COLUMNS) + " i(vdd)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let supply = -i(vdd)",
        "echo \"supply_a = $&supply\"",
        f"set fin = {F_REFERENCE:.6g}",
        "set tone = whole",
    ] + level_and_settle(" ".join(WHOLE_COLUMNS), WHOLE_STEP) + [".endc"]
    stdout, log = simulate(folder, "whole", lines)
    supply = echoed(stdout, "supply_a", log)
    if supply < SUPPLY_FLOOR:
        fail(f"bias dead: supply current {supply * 1e3:.4g} mA")
    figures = tone_figures(folder / "tone_whole.txt", F_REFERENCE, WHOLE_COLUMNS,
                           WHOLE_PROBES)
    return figures, supply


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
        balun = characterise_balun(folder, header, netlist)
        compression, gates, balun_figures, output = balun_under_load(folder, header,
                                                                     netlist, balun)
        balun |= compression
        splitter = characterise_splitter(folder, header, netlist)
        admittance = [complex(balun_load_admittance(balun, splitter, k * F_REFERENCE))
                      for k in (1, 2)]
        balun |= balun_second_harmonic(*output, *admittance)
        multiplier, core = characterise_multiplier(folder, header, netlist, gates,
                                                   balun["cm_fraction_bal"])
        buffer, stage = characterise_buffer(folder, header, netlist,
                                            core["gp_2f_vpp_char"] / 2)
    except FitError as exc:
        fail(f"fit: {exc}")
    whole, supply = run_whole(folder, header, netlist)
    params = balun | splitter | multiplier | buffer | {"supply_a": supply}
    with open(folder / "model_params.txt", "w") as out:
        for name, value in sorted(params.items()):
            out.write(f"{name} = {value:.10g}\n")

    osdi = compile_model(folder)
    tones = run_model(folder, params, osdi)

    reference = dict(tones)[F_REFERENCE]
    error_db = 20 * math.log10(reference["vout_2f_vpp"] / whole["vout_2f_vpp"])
    for freq, figures in tones:
        mhz = round(freq / 1e6)
        print(f"model_2f_vpp_{mhz}mhz = {figures['vout_2f_vpp']:.6g}")
        print(f"model_fund_supp_dbc_{mhz}mhz = {figures['fund_supp_dbc']:.6g}")
    for name, value in balun_figures.items() | core.items() | stage.items():
        print(f"{name} = {value:.6g}")
    print(f"h2_bal_pct = {100 * balun['h2_bal']:.6g}")
    print(f"h2_bal_deg = {balun['h2_bal_deg']:.6g}")
    for name in ("gp_2f_vpp", "rf_mv", "lo_mv", "balun_2f_pct", "rf_2f_pct", "lo_2f_pct"):
        print(f"model_{name} = {reference[name]:.6g}")
        print(f"transistor_{name} = {whole[name]:.6g}")
    print(f"transistor_2f_vpp = {whole['vout_2f_vpp']:.6g}")
    print(f"transistor_fund_supp_dbc = {whole['fund_supp_dbc']:.6g}")

    # nominal suppression at the reference tone, model against transistors
    print(f"model_supp_dbc = {reference['fund_supp_dbc']:.6g}")
    print(f"transistor_supp_dbc = {whole['fund_supp_dbc']:.6g}")
    print(f"error_signed_db = {error_db:.4f}")
    print(f"error_db = {abs(error_db):.4f}")
    print(f"vout_2f_vpp = {min(f['vout_2f_vpp'] for _, f in tones):.6g}")


if __name__ == "__main__":
    main()
