#!/usr/bin/env python3
# =============================================================================
# datasheet.py  NONDA datasheet from the signoff, grid and model runs
# =============================================================================

from __future__ import annotations

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = "doc/datasheet.py"

CONFIG       = ROOT / "signoff" / "nonda.toml"
LIMITS       = ROOT / "signoff" / "nonda.limits.toml"
README       = ROOT / "README.md"
LAYOUT_PNG   = ROOT / "doc" / "gilbert_layout.png"
RECORDS      = {"grid": ROOT / "doc" / "corners.rst", "model": ROOT / "doc" / "model.rst"}

TYPICAL      = "tt"
PLOT_CORNERS = ("tt", "ss_cold", "ff_hot")
EDGE_FIGURES = ("vout_2f_vpp", "fund_supp_dbc", "dc_running_mv", "duty_error_signed_pct")
UNTRIMMED    = 8
NOISE_CHECK  = (2.25e9, 0.5)     # f2 and Vpp of the noise bench's own jitter figure
DPI          = 90

WHERE = re.compile(r"^(\S+)((?: [\w.]+=\S+)*)(?: sample (\d+))?$")
TONE  = re.compile(r"^vout_2f_vpp_(\d+)mhz$")


class DatasheetError(Exception):
    pass


# -----------------------------------------------------------------------------
# Jitter arithmetic
# -----------------------------------------------------------------------------

def random_jitter_s(vn_rms_v, f2_hz, vpp_v):
    """rms noise over the zero-crossing slope pi f2 Vpp of a differential sine"""
    return vn_rms_v / (math.pi * f2_hz * vpp_v)


def leak_jitter_pp_s(supp_dbc, f2_hz):
    return 10 ** (-supp_dbc / 20) / (math.pi * f2_hz)


def dc_jitter_s(dc_v, f2_hz, vpp_v):
    """spread between rising and falling crossings, A = Vpp / 2"""
    return 2 * dc_v / (2 * math.pi * f2_hz * vpp_v / 2)


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file is missing")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except ValueError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None


def need(mapping, key, source):
    if not isinstance(mapping, dict) or key not in mapping:
        raise DatasheetError(f"{source}: no {key}")
    return mapping[key]


def number(text, source):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{source}: {text!r} is not finite")
    return value


def read_info(path):
    info = dict(re.findall(r"(?m)^(\w+) = (.+?)\s*$", read_text(path)))
    return {key: need(info, key, path) for key in ("commit", "started")}


def record_header(path):
    found = re.search(r"(?m)^\.\. Run started (.+?) at commit (.+?)\.$", read_text(path))
    if not found:
        raise DatasheetError(f"{path}: no '.. Run started ... at commit ...' line")
    return {"started": found[1], "commit": found[2]}


def printed(path, *names):
    """the named 'name = value' figures of a bench log, or all of them"""
    values = {name: number(text, f"{path}: {name}") for name, text in
              re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", read_text(path))}
    if not values:
        raise DatasheetError(f"{path}: no 'name = value' line")
    return {name: need(values, name, path) for name in names} if names else values


def read_values(path):
    """values.csv as {row: [(value, where)]}"""
    lines = read_text(path).splitlines()
    if not lines or next(csv.reader(lines[:1])) != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}:1: header is not row,where,value,unit,netlist")
    rows = {}
    for line, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{line}: garbled line")
        place(fields[1], f"{path}:{line}")
        rows.setdefault(fields[0], []).append((number(fields[2], f"{path}:{line}"), fields[1]))
    return rows


def place(where, source=""):
    """(corner, changes, sample) of a place such as 'ff_hot vdd=1.7 sample 3'"""
    match = WHERE.match(where)
    if not match:
        raise DatasheetError(f"{source}: unparsed place {where!r}")
    return match[1], match[2].strip(), int(match[3]) if match[3] else None


def nominal(where):
    return place(where)[1:] == ("", None)


def seed_at_typical(where):
    corner, changes, sample = place(where)
    return corner == TYPICAL and not changes and sample is not None


def run_folder(spec, bench, where):
    # signoff names each run's folder after its place this way
    return spec / bench / re.sub(r"[^\w.+-]", "_", where)


def trim_points(path):
    """output offset in V for each code of a trim log"""
    points = {}
    for code, block in re.findall(r"(?ms)^point (\d+)$(.*?)(?=^point |\Z)", read_text(path)):
        code = int(code)
        found = re.search(r"(?m)^offset\s*=\s*(\S+)", block)
        if not found:
            raise DatasheetError(f"{path}: code {code} has no offset")
        points[code] = number(found[1], f"{path}: code {code}")
    missing = [code for code in range(16) if code not in points]
    if missing:
        raise DatasheetError(f"{path}: no offset for codes {missing}")
    return points


def read_wave(path):
    lines = read_text(path).splitlines()
    header = lines[0].split() if lines else []
    if header[:4] != ["time", "v(in)", "v(outp)", "v(outn)"]:
        raise DatasheetError(f"{path}:1: columns do not start with time v(in) v(outp) v(outn)")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: unreadable samples ({error})") from None
    if data.shape[0] < 100 or data.shape[1] != len(header) or not np.isfinite(data).all():
        raise DatasheetError(f"{path}: too few, garbled or non-finite samples")
    return {name: data[:, k] for k, name in enumerate(header)}


def read_freq(path):
    found = re.fullmatch(r"\s*fin_hz\s+(\S+)\s*", read_text(path))
    if not found:
        raise DatasheetError(f"{path}: no 'fin_hz <value>' line")
    return number(found[1], path)


def readme_parts():
    text = read_text(README)
    block = re.search(r"(?ms)^## 1\. Block diagram$.*?^```\n(.*?)^```$", text)
    ports = re.search(r"(?ms)^## 3\. Ports$.*?^(\|.*?)\n\n", text)
    if not block or not ports:
        raise DatasheetError(f"{README}: no block diagram in section 1 or no port table in section 3")
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in ports[1].splitlines()]
    return block[1].rstrip("\n").splitlines(), rows[0], rows[2:]


def git_commit(folder):
    """Commit of the checkout that holds a run's folder, which is the
    project itself unless the run was made in a clone (CI)."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=folder, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise DatasheetError(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = git("diff", "--quiet", "HEAD").returncode != 0
    return head.stdout.strip() + " with uncommitted changes" * dirty


# -----------------------------------------------------------------------------
# Specification rows
# -----------------------------------------------------------------------------

def source_tags(config):
    """source of each bench's figures, from the configuration"""
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    every = need(config.get("library"), "cells", f"{CONFIG} [library]")
    tags = {}
    for bench in need(config, "bench", CONFIG):
        # A deck holds the whole doubler, and a command names its cells.
        cells = set(bench.get("cell", every))
        if bench["name"] == "model":
            tags["model"] = "model"
        elif cells <= drawn:
            tags[bench["name"]] = "extracted"
        else:
            tags[bench["name"]] = "extracted core" if cells & drawn else "schematic"
    return tags


def margin(row, value):
    bars = [sign * (value - row[key]) for key, sign in (("min", 1), ("max", -1)) if key in row]
    return min(bars) if bars else None


def limit_text(row):
    words = [f"at {word} {row[key]:g}" for key, word in (("min", "least"), ("max", "most")) if key in row]
    return ", ".join(words) or "no limit"


def worst_of(row, pairs):
    if margin(row, 0) is None:
        return max(pairs)
    return min(pairs, key=lambda pair: margin(row, pair[0]))


def judge(row, pairs, items):
    """worst value and place, margin, values outside and status of a row"""
    if not pairs:
        raise DatasheetError(f"row {row['name']}: no value in the signoff run's values.csv")
    value, where = worst_of(row, pairs)
    left = margin(row, value)
    outside = sum(margin(row, v) < 0 for v, _ in pairs) if left is not None else 0
    if row.get("stretch"):
        status = ("reported" if left is None else "met" if left >= 0 else "missed") + " (stretch)"
    else:
        item = need(items, row["name"], f"report.json checks.spec.items (row {row['name']})")
        need(item, "status", f"report.json item {row['name']}")
        if left is None or item["status"] == "pass" and left < 0:
            raise DatasheetError(f"row {row['name']}: report.json says {item['status']}, "
                                 f"and its values leave a margin of {left}")
        status = ("met" if item["status"] == "pass" else "unmet, open" if "pending" in item
                  else "missed" if item["status"] == "fail" else item["status"])

    at_typical = [(v, w) for v, w in pairs if w == TYPICAL]
    seeds = [(v, w) for v, w in pairs if seed_at_typical(w)]
    if at_typical:
        typical = at_typical[0][0], "nominal"
    elif seeds:
        typical = worst_of(row, seeds)[0], f"worst of {len(seeds)} seeds"
    else:
        typical = None, ""
    return dict(row, value=value, where=where, margin=left, outside=outside, count=len(pairs),
                status=status, typical=typical)


# -----------------------------------------------------------------------------
# Band runs
# -----------------------------------------------------------------------------

def band_tones(spec, where, keys=("vout_2f_vpp", "fund_supp_dbc", "dc_running_mv")):
    """per-tone figures of one band run, {fin_mhz: {name: value}}"""
    path = run_folder(spec, "band", where) / "post.log"
    values = printed(path)
    tones = {}
    for name in values:
        if match := TONE.match(name):
            mhz = int(match[1])
            tones[mhz] = {key: need(values, f"{key}_{mhz}mhz", path) for key in keys}
    if not tones:
        raise DatasheetError(f"{path}: no per-tone figures")
    return tones


def band_edges(spec, places):
    """figures of the running output at the two band edges, one row per place and edge"""
    rows = []
    for where in places:
        tones = band_tones(spec, where, EDGE_FIGURES)
        for mhz in (min(tones), max(tones)):
            rows.append([where, mhz] + [tones[mhz][key] for key in EDGE_FIGURES])
    return rows


def grid_worst(rows):
    """band-edge rows of the places holding the least 2f, the least suppression, the
    most running DC and the largest duty error at either band edge"""
    picks = [min(rows, key=lambda row: row[2]), min(rows, key=lambda row: row[3]),
             max(rows, key=lambda row: abs(row[4])), max(rows, key=lambda row: abs(row[5]))]
    places = list(dict.fromkeys(row[0] for row in picks))
    return sorted((row for row in rows if row[0] in places), key=lambda row: places.index(row[0]))


def deterministic(spec, places):
    """worst leak and running-DC jitter over the tones of the band runs at places"""
    leak, dc = [], []
    for where in places:
        for mhz, tone in band_tones(spec, where).items():
            f2 = 2e6 * mhz
            leak.append((leak_jitter_pp_s(tone["fund_supp_dbc"], f2), where, f2,
                         f"S = {tone['fund_supp_dbc']:.1f} dBc"))
            dc.append((dc_jitter_s(1e-3 * tone["dc_running_mv"], f2, tone["vout_2f_vpp"]), where, f2,
                       f"V = {tone['dc_running_mv']:.2f} mV, Vpp = {1e3 * tone['vout_2f_vpp']:.0f} mV"))
    return max(leak), max(dc)


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def gather(args):
    config, limits = read_toml(CONFIG), read_toml(LIMITS)
    tags = source_tags(config)
    rows = need(limits, "spec", LIMITS) + need(config, "spec", CONFIG)
    for row in rows:
        row["bench"] = need(row, "figure", f"{CONFIG} row {row.get('name')}").split(".")[0]
        if row["bench"] not in tags:
            raise DatasheetError(f"{CONFIG}: no [[bench]] {row['bench']} for row {row['name']}")
    order = [corner["name"] for corner in need(limits, "corner", LIMITS)]

    # signoff
    spec = args.signoff / "spec"
    report = read_json(args.signoff / "report.json")
    check = need(need(report, "checks", "report.json"), "spec", "report.json checks")
    items = {need(item, "name", "report.json item"): item for item in need(check, "items", "report.json checks.spec")}
    values = read_values(spec / "values.csv")
    read_text(spec / "table.md")
    gilbert = read_json(args.gilbert / "report.json")
    data = {
        "tags": tags,
        "rows": [judge(row, values.get(row["name"], []), items) for row in rows],
        "verdict": need(report, "verdict", args.signoff / "report.json"),
        "notes": [note for note in check.get("notes", []) if not note.startswith("stretch row")],
        "commit": git_commit(args.signoff),
        "gilbert_verdict": need(gilbert, "verdict", args.gilbert / "report.json"),
        "area_um2": need(need(gilbert, "figures", args.gilbert / "report.json"), "gilbert.area_um2",
                         args.gilbert / "report.json figures"),
        "grid_info": read_info(args.corners / "run.info"),
        "model_info": read_info(args.model / "run.info"),
        "records": {name: record_header(path) for name, path in RECORDS.items()},
    }
    data["diagram"], data["port_header"], data["ports"] = readme_parts()
    bars = {row["name"]: row for row in rows}
    data["supp_limit"] = need(need(bars, "fund_supp", LIMITS), "min", f"{LIMITS} fund_supp")
    data["output_limit"] = need(need(bars, "vout_2f", LIMITS), "min", f"{LIMITS} vout_2f")
    if not LAYOUT_PNG.is_file():
        raise DatasheetError(f"{LAYOUT_PNG}: file is missing")

    # grid
    data["grid"] = read_values(args.corners / "grid" / "spec" / "values.csv")
    data["seeds"] = [v for v, w in data["grid"].get("fund_supp_mismatch", []) if seed_at_typical(w)]
    if not data["seeds"]:
        raise DatasheetError(f"{args.corners}/grid/spec/values.csv: no fund_supp_mismatch seed at {TYPICAL}")

    grid_spec = args.corners / "grid" / "spec"
    grid_places = sorted({w for row in ("vout_2f", "fund_supp") for _, w in data["grid"].get(row, [])})
    if not grid_places:
        raise DatasheetError(f"{grid_spec / 'values.csv'}: no nominal band run")
    data["grid_edges"] = grid_worst(band_edges(grid_spec, grid_places))

    # model
    path = args.model / "records.json"
    corners = need(read_json(path), "corners", path)
    data["sweeps"] = {}
    for corner in PLOT_CORNERS:
        sweep = need(need(corners, corner, f"{path} corners"), "frequency", f"{path} {corner}")
        data["sweeps"][corner] = [{key: number(need(point, key, f"{path} {corner}"), f"{path} {corner}")
                                   for key in ("fin_hz", "vout_2f_vpp", "fund_supp_dbc")} for point in sweep]
    draws = need(need(need(corners, TYPICAL, f"{path} corners"), "draws", f"{path} {TYPICAL}"),
                 "fund_supp_dbc", f"{path} draws")
    data["draws"] = [number(value, f"{path} draws") for value in draws]
    data["agreement"] = {
        corner: printed(args.model / "nominal" / "spec" / "model" / corner / "command.log",
                        "transistor_2f_vpp", "model_2f_vpp_1125mhz", "error_signed_db",
                        "transistor_fund_supp_dbc", "model_fund_supp_dbc_1125mhz")
        for corner in corners}

    # band, power, waveform and trim at typical
    data["band"] = {corner: band_tones(spec, corner) for corner in PLOT_CORNERS}
    data["edges"] = band_edges(spec, order)
    data["power_mw"] = printed(run_folder(spec, "band", TYPICAL) / "run.log", "power_mw")["power_mw"]
    folder = run_folder(spec, "function", TYPICAL)
    data["wave"], data["wave_fin"] = read_wave(folder / "tone_0.txt"), read_freq(folder / "tone_0.freq")
    folder = run_folder(spec, "trim", TYPICAL)
    data["trim"] = trim_points(folder / "trim_search.log")
    data["trim_code"] = int(printed(folder / "command.log", "code")["code"])

    # random jitter at every locked corner that the noise bench ran
    runs = [corner for corner in order if (run_folder(spec, "noise", corner) / "run.log").is_file()]
    if not runs:
        raise DatasheetError(f"{spec / 'noise'}: no run of the noise bench at a locked corner (signoff "
                             "run runs a bench only when a [[spec]] row names one of its figures)")
    data["noise"] = []
    for corner in runs:
        path = run_folder(spec, "noise", corner) / "run.log"
        noise = printed(path, "vn_out_rms_uv", "vn_out_2g25_nv", "jitter_fs_at_500mvpp")
        vn = 1e-6 * noise["vn_out_rms_uv"]
        mine = 1e15 * random_jitter_s(vn, *NOISE_CHECK)
        if abs(mine / noise["jitter_fs_at_500mvpp"] - 1) > 2e-3:
            raise DatasheetError(f"{path}: the bench gives {noise['jitter_fs_at_500mvpp']} fs at "
                                 f"500 mVpp and 2.25 GHz, this script {mine:.6g} fs")
        sigma, mhz, vpp = max((random_jitter_s(vn, 2e6 * mhz, tone["vout_2f_vpp"]), mhz, tone["vout_2f_vpp"])
                              for mhz, tone in band_tones(spec, corner).items())
        data["noise"].append([corner, vn, noise["vn_out_2g25_nv"], 2e6 * mhz, vpp, sigma])

    # deterministic jitter over every band run
    places = sorted({where for row in rows if row["bench"] == "band" for _, where in values.get(row["name"], [])})
    plain = [where for where in places if nominal(where)]
    seeds = [where for where in places if place(where)[2] is not None]
    if not plain or not seeds:
        raise DatasheetError(f"{spec / 'values.csv'}: the band bench has no nominal run or no mismatch sample")
    data["deterministic"] = {f"worst of {len(plain)} nominal runs": deterministic(spec, plain),
                             f"worst of {len(seeds)} mismatch samples": deterministic(spec, seeds)}
    return data


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def plots(folder, data):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(folder / name, dpi=DPI)
        plt.close(fig)

    # band
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for colour, corner in zip(("C0", "C1", "C2"), PLOT_CORNERS):
        sweep, tones = data["sweeps"][corner], data["band"][corner]
        f2 = [2e-9 * point["fin_hz"] for point in sweep]
        axes[0].plot(f2, [1e3 * point["vout_2f_vpp"] for point in sweep], color=colour, label=corner)
        axes[1].plot(f2, [point["fund_supp_dbc"] for point in sweep], color=colour)
        f2 = [2e-3 * mhz for mhz in sorted(tones)]
        axes[0].plot(f2, [1e3 * tones[mhz]["vout_2f_vpp"] for mhz in sorted(tones)], "o", color=colour)
        axes[1].plot(f2, [tones[mhz]["fund_supp_dbc"] for mhz in sorted(tones)], "o", color=colour)
    axes[0].axhline(1e3 * data["output_limit"], color="k", lw=0.8, ls="--")
    axes[1].axhline(data["supp_limit"], color="k", lw=0.8, ls="--")
    axes[0].set(xlabel="output frequency (GHz)", ylabel="2f output (mVpp)")
    axes[1].set(xlabel="output frequency (GHz)", ylabel="fundamental suppression (dBc)")
    for ax in axes:
        ax.axvspan(2.0, 2.5, color="0.92", zorder=0)
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    save(fig, "datasheet_band.png")

    # mismatch
    model, seeds = data["draws"], data["seeds"]
    bins = np.arange(math.floor(min(model + seeds)) - 1, math.ceil(max(model + seeds)) + 2, 1.0)
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.0), sharex=True)
    axes[0].hist(model, bins=bins, color="C0")
    axes[0].set(title=f"model, {len(model)} draws", ylabel="count")
    axes[1].hist(seeds, bins=bins, color="C1")
    axes[1].set(title=f"extracted core, {len(seeds)} seeds")
    for ax in axes:
        ax.axvline(data["supp_limit"], color="k", lw=0.8, ls="--")
        ax.set_xlabel("suppression, worst band edge (dBc)")
        ax.grid(alpha=0.3)
    save(fig, "datasheet_mismatch.png")

    # waveform, last two input periods
    wave = data["wave"]
    keep = wave["time"] >= wave["time"][-1] - 2 / data["wave_fin"]
    time = 1e9 * (wave["time"][keep] - wave["time"][keep][0])
    outp, outn = wave["v(outp)"][keep], wave["v(outn)"][keep]
    fig, axes = plt.subplots(2, 1, figsize=(7, 4.0), sharex=True)
    axes[0].plot(time, outp, label="outp")
    axes[0].plot(time, outn, label="outn")
    axes[0].set(ylabel="V")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[1].plot(time, 1e3 * (outp - outn), color="k")
    axes[1].set(xlabel="time (ns)", ylabel="outp - outn (mV)")
    for ax in axes:
        ax.grid(alpha=0.3)
    save(fig, "datasheet_waveform.png")

    # trim transfer
    codes = sorted(data["trim"])
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(codes, [1e3 * data["trim"][code] for code in codes], "o-")
    ax.axhline(0, color="k", lw=0.8)
    ax.axvline(UNTRIMMED, color="0.6", lw=0.8, ls="--")
    ax.set(xlabel="trim code", ylabel="output offset (mV)", xticks=codes[::2])
    ax.grid(alpha=0.3)
    save(fig, "datasheet_trim.png")


# -----------------------------------------------------------------------------
# Text
# -----------------------------------------------------------------------------

def fmt(value, digits=4):
    if value != 0 and abs(value) < 1e-3:
        return f"{value:.2e}"
    if abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    if blank := [row for row in cells if not all(cell.strip() for cell in row)]:
        raise DatasheetError(f"a table under {header[0]!r} has a blank cell: {blank[0]}")
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    return lines + [rule, ""]


def heading(title, mark="-"):
    return [title, mark * len(title), ""]


def paragraph(text, first="", rest=""):
    lines, line = [], first + " ".join(text.split()[:1])
    for word in text.split()[1:]:
        # A line that began with a dash or "2." would start a list.
        marker = word in ("-", "*", "+") or re.fullmatch(r"\d+[.)]", word)
        if len(line) + 1 + len(word) > 79 and not marker:
            lines.append(line)
            line = rest + word
        else:
            line += " " + word
    return lines + [line, ""]


def bullets(texts):
    return [line for text in texts for line in paragraph(text, "- ", "  ")[:-1]] + [""]


def figure(name, caption):
    return [f".. figure:: {name}", "", *paragraph(caption, "   ", "   ")]


def runs_section(args, data):
    grid, model = data["grid_info"], data["model_info"]
    lines = heading("10. Runs")
    lines += paragraph(
        "The runs that every figure is tagged with are listed below. signoff records no commit "
        "or start time for its runs, so the commit given for them is the one checked out, when "
        "this datasheet was generated, in the tree that made the run.")
    lines += table(["Run", "Command", "Commit", "Started", "Verdict"], [
        ["signoff", "signoff run signoff/nonda.toml", data["commit"], "not recorded", data["verdict"]],
        ["gilbert", "signoff run signoff/gilbert.toml", data["commit"], "not recorded",
         data["gilbert_verdict"]],
        ["grid", "make corners", grid["commit"], grid["started"], "no verdict"],
        ["model", "make model", model["commit"], model["started"], "no verdict"],
    ])
    for name, info in (("grid", grid), ("model", model)):
        record = data["records"][name]
        same = record == info
        lines += paragraph(
            f"The committed record ``{RECORDS[name].relative_to(ROOT)}`` comes from "
            + ("the same run." if same else f"another run, started {record['started']} at "
               f"commit {record['commit']}."))
    return lines


def document(args, data, out):
    grid, model = data["grid_info"], data["model_info"]
    lines = [
        f".. Generated by {SCRIPT} through make datasheet. Do not edit.",
        f".. signoff run signoff/nonda.toml: verdict {data['verdict']}, checkout at commit {data['commit']}.",
        f".. make corners: started {grid['started']} at commit {grid['commit']}.",
        f".. make model: started {model['started']} at commit {model['commit']}.",
        "",
        *heading("NONDA clock frequency doubler", "="),
        *heading("1. Description"),
    ]
    lines += paragraph(
        "NONDA is a clock frequency doubler on SKY130 at 1.8 V. It takes a 1.0 to 1.25 GHz "
        "single-ended clock of 400 mVpp at the pin from a 50 ohm source and gives a balanced "
        "differential 2.0 to 2.5 GHz clock of at least 250 mVpp to the phase interpolators of a "
        "10 Gb/s receiver. A two-stage active balun makes the clock differential, and a "
        "differential RC-CR splitter drives both gates of the lower pair and of the quad of a "
        "CMOS Gilbert cell in quadrature, so the product carries no DC term and its 2f "
        "component is differential. A two-stage "
        "source-coupled buffer, AC-coupled from the multiplier, rejects the common-mode 2f and "
        "drives the input stage of a CML divider, which is part of every testbench and not of "
        "the IP. A constant-gm bias feeds every tail, and a 4-bit current DAC removes the output "
        "DC offset from static trim pins.")
    lines += ["::", ""] + ["    " + line for line in data["diagram"]] + [""]
    lines += paragraph(
        f"This datasheet is generated by ``{SCRIPT}`` through ``make datasheet``. Every figure "
        "is tagged with its source and with the run that made it (section 10). In the "
        "whole-doubler testbenches the Gilbert core is the drawn layout, extracted with "
        "capacitance only, and the balun, splitter, buffer, bias and trim DAC are schematic with "
        "estimated wire loads, which is tagged extracted core. The stability testbench "
        "simulates the bias alone from its schematic, and figures of the Verilog-A model are "
        "tagged model. signoff's values.csv labels every row schematic, so the tags are taken "
        "from the configuration instead.")

    lines += heading("2. Ports")
    lines += ["The top cell ``nonda`` (``cells/nonda.spice``) has the ports below.", ""]
    lines += table(data["port_header"], data["ports"])

    lines += trim_section(data)
    lines += characteristics(data)
    lines += band_section(data)
    lines += mismatch_section(data)
    lines += heading("7. Output waveform")
    lines += paragraph(
        f"The output over the last two input periods of the function testbench at tt "
        f"({data['wave_fin'] / 1e9:g} GHz in, trim code 8) is shown below.")
    lines += figure("datasheet_waveform.png", "outp, outn and outp - outn at tt (extracted core, signoff run).")
    lines += jitter_section(data)
    lines += heading("9. Power and area")
    lines += paragraph(
        f"The supply power at tt with a 2.5 GHz output (1.25 GHz tone of the band testbench, "
        f"divider load excluded) is {data['power_mw']:.2f} mW (extracted core, signoff run).")
    lines += paragraph(
        f"The Gilbert core is drawn and covers {data['area_um2']:.0f} um2 (gilbert.area_um2, "
        "gilbert run). The balun, splitter, buffer, bias and trim DAC are not drawn yet, so the area "
        "of the whole IP is not known.")
    lines += figure(os.path.relpath(LAYOUT_PNG, out.parent), "Drawn Gilbert core (layout, gilbert run).")
    lines += runs_section(args, data)
    lines += heading("11. What was not run")
    lines += ["The following was not run or not modelled.", ""]
    lines += bullets([
        "Periodic noise. The random jitter of section 8 is estimated from the noise at the "
        "static operating point.",
        "Layout of the balun, splitter, buffer, bias and trim DAC. They are simulated from their "
        "schematics with estimated wire loads, and the Gilbert core is extracted with "
        "capacitance only, without wire resistance.",
        "Mismatch on the corner grid away from tt. The model's draws take the sigmas of tt at "
        "every corner.",
        "The CML divider beyond its input stage, which loads every testbench.",
    ] + ([f"The corner grid on the circuits of the signoff run. The grid run of section 4.3 "
          f"was made at commit {data['grid_info']['commit']}, and its figures belong to the "
          f"circuits of that commit."]
         if data["grid_info"]["commit"] != data["commit"] else [])
      + [f"signoff's note on the signoff run: {note}." for note in data["notes"]])
    return lines


def trim_section(data):
    points, reference = data["trim"], data["trim"][UNTRIMMED]
    lines = heading("3. Offset trim")
    lines += paragraph(
        "The pins trim3 to trim0 set a 4-bit offset-binary code, and code 8 gives the least "
        "correction. The code is chosen once per part at typical and held. The output offset "
        "of each code at tt with the input static is given below with its correction relative "
        "to code 8, from the 16 operating points of the trim testbench (extracted core, signoff run).")
    lines += table(["Code", "trim3..trim0", "Output offset (mV)", "Correction (mV)"],
                   [[code, f"{code:04b}", f"{1e3 * points[code]:+.2f}", f"{1e3 * (points[code] - reference):+.2f}"]
                    for code in range(16)])
    lines += paragraph(
        f"The mean step is {1e3 * abs(points[15] - points[0]) / 15:.2f} mV. At tt without "
        f"mismatch the code nearest zero is {data['trim_code']}, which leaves "
        f"{1e3 * abs(points[data['trim_code']]):.2f} mV.")
    return lines + figure("datasheet_trim.png", "Output offset against trim code at tt, input "
                          "static (extracted core, signoff run).")


def characteristics(data):
    tags = data["tags"]
    lines = heading("4. Electrical characteristics") + heading("4.1 At typical", "~")
    lines += paragraph(
        "The figures below are at tt (1.8 V, 27 C, nominal R and C) with a sine of 400 mVpp at "
        "the pin and trim code 8 unless the row sets the code, from the signoff run. An edged "
        "clock gives less suppression (``doc/corners.rst``, section 6). Rows measured over "
        "mismatch seeds give their worst seed at tt. The margin is the distance to the limit, "
        "positive when the limit is met. Stretch rows with a limit are left to section 4.2.")
    rows = []
    for row in data["rows"]:
        value, how = row["typical"]
        if value is None or row.get("stretch") and margin(row, value) is not None:
            continue
        left = margin(row, value)
        rows.append([row["about"], limit_text(row), fmt(value), row.get("unit") or "none", how,
                     "none" if left is None else fmt(left, 3), tags[row["bench"]]])
    lines += table(["Parameter", "Limit", "Typical", "Unit", "At tt", "Margin", "Source"], rows)

    lines += heading("4.2 Over corners and mismatch", "~")
    lines += paragraph(
        "Each row's worst figure over the locked corners and their mismatch seeds is given "
        "below, from the signoff run, the clock being a sine of 400 mVpp at the pin. A row's description is its parameter in section 4.1 or "
        "in ``signoff/nonda.limits.toml`` and ``signoff/nonda.toml``. Stretch rows gate nothing.")
    lines += table(["Row", "Limit", "Worst", "Unit", "Where", "Margin", "Values", "Status", "Source"], [
        [row["name"], limit_text(row), fmt(row["value"]), row.get("unit") or "none", row["where"],
         "none" if row["margin"] is None else fmt(row["margin"], 3),
         f"{row['count']}" + f", {row['outside']} outside" * bool(row["outside"]), row["status"],
         tags[row["bench"]]] for row in data["rows"]])
    unmet = [row for row in data["rows"] if row["status"] == "unmet, open"]
    if unmet:
        lines += ["The rows below are not met and stand open in ``signoff/pending``.", ""]
        lines += bullets([f"{row['name']}: worst {fmt(row['value'])} {row.get('unit', '')} at "
                          f"{row['where']} against {limit_text(row)}, with {row['outside']} of "
                          f"{row['count']} values outside." for row in unmet])

    grid, rows = data["grid"], []
    for row in data["rows"]:
        pairs = grid.get(row["name"])
        if pairs and not row.get("stretch") and margin(row, 0) is not None:
            value, where = worst_of(row, pairs)
            outside = sum(margin(row, v) < 0 for v, _ in pairs)
            rows.append([row["name"], limit_text(row), fmt(value), row.get("unit") or "none", where,
                         fmt(margin(row, value), 3), f"{len(pairs)}" + f", {outside} outside" * bool(outside),
                         tags[row["bench"]]])
    if not rows:
        raise DatasheetError("the grid run shares no binding row with the specification")
    corners = {place(w)[0] for pairs in grid.values() for _, w in pairs}
    lines += heading("4.3 Corner grid", "~")
    lines += paragraph(
        f"The grid run covers {len(corners)} corners and {len(data['seeds'])} mismatch seeds at "
        "tt. The rows that it shares with the specification are given below against the same "
        "limits (grid run). Its corners, its own rows and bars and the yields are listed in "
        "``doc/corners.rst``. Note that the grid run's commit is given in section 10: when it "
        "is older than the signoff run's, its figures belong to the circuits of that commit.")
    return lines + table(["Row", "Limit", "Worst", "Unit", "Where", "Margin", "Values", "Source"], rows)


def band_section(data):
    lines = heading("5. Output over the band")
    lines += paragraph(
        "The differential 2f output and the fundamental suppression are plotted below against "
        "the output frequency at tt, ss_cold and ff_hot, with a sine of 400 mVpp at the pin.")
    lines += figure("datasheet_band.png", "Lines are the model's frequency sweep (model, model "
                    "run) and points the band testbench's three tones (extracted core, signoff "
                    "run). The shaded span is the 2.0 to 2.5 GHz band and the dashed lines are "
                    "the limits.")
    lines += paragraph(
        "The model is fitted to block simulations at each corner. Its agreement with the whole "
        "doubler at 1.125 GHz, from the nominal model testbench of the model run, is given below.")
    lines += table(
        ["Corner", "Extracted core 2f (mVpp)", "Model 2f (mVpp)", "Error (dB)",
         "Extracted core supp. (dBc)", "Model supp. (dBc)"],
        [[corner, fmt(1e3 * a["transistor_2f_vpp"]), fmt(1e3 * a["model_2f_vpp_1125mhz"]),
          f"{a['error_signed_db']:+.2f}", f"{a['transistor_fund_supp_dbc']:.1f}",
          f"{a['model_fund_supp_dbc_1125mhz']:.1f}"] for corner, a in data["agreement"].items()])
    lines += paragraph(
        "The running output at both band edges is given below at every locked corner, from the "
        "band testbench's nominal runs (extracted core, signoff run). The running DC is the "
        "differential output's mean with the clock running less its static operating point, "
        "and the duty error is the share of each output period in which outp - outn is "
        "positive, less 50 %.")
    lines += edge_table(data["edges"])
    lines += paragraph(
        "The grid points with the least 2f output, the least suppression, the most running DC "
        "and the largest duty error at either band edge give the figures below (extracted core, "
        "grid run).")
    lines += edge_table(data["grid_edges"])
    return lines


def edge_table(rows):
    return table(["Corner", "Input (GHz)", "2f (mVpp)", "Suppression (dBc)", "Running DC (mV)",
                  "Duty error (%)"],
                 [[where, f"{mhz / 1e3:g}", fmt(1e3 * vpp), f"{supp:.1f}", f"{dc:.2f}", f"{duty:+.2f}"]
                  for where, mhz, vpp, supp, dc, duty in rows])


def mismatch_section(data):
    model, seeds, bar = np.array(data["draws"]), np.array(data["seeds"]), data["supp_limit"]
    lines = heading("6. Suppression over mismatch")
    lines += paragraph(
        f"The suppression at the worst band edge over the model's {len(model)} mismatch draws "
        f"at tt is shown below beside the {len(seeds)} seeds at tt of the grid run.")
    lines += table(["Figure (dBc)", "Model (model run)", "Extracted core (grid run)"], [
        ["minimum", f"{model.min():.1f}", f"{seeds.min():.1f}"],
        ["median", f"{np.median(model):.1f}", f"{np.median(seeds):.1f}"],
        [f"under {bar:g}", f"{int((model < bar).sum())} of {len(model)}",
         f"{int((seeds < bar).sum())} of {len(seeds)}"]])
    return lines + figure("datasheet_mismatch.png", "Model draws at tt (model, model run) and "
                          "seeds at tt (extracted core, grid run). The dashed line is the limit.")


def jitter_section(data):
    lines = heading("8. Jitter") + heading("8.1 Random jitter, estimated", "~")
    lines += paragraph(
        "ngspice has no periodic noise analysis, so the noise testbench runs a noise analysis "
        "at the static operating point and integrates the differential output noise vn from "
        "1 MHz to 5 GHz. The additive jitter is estimated as sigma_t = vn / (pi f2 Vpp), the "
        "noise over the zero-crossing slope of a differential sine of Vpp at f2, with Vpp the "
        "band testbench's 2f output at the same corner. The worst of the three tones is given "
        "for each corner. The noise that the running doubler mixes to the output is left out, "
        "so these are estimates (extracted core, signoff run).")
    lines += table(["Corner", "vn rms (uV)", "At 2.25 GHz (nV/rtHz)", "f2 (GHz)", "Vpp (mV)",
                    "sigma_t (fs rms)"],
                   [[corner, fmt(1e6 * vn), fmt(density, 3), f"{1e-9 * f2:.2f}", fmt(1e3 * vpp),
                     fmt(1e15 * sigma, 3)] for corner, vn, density, f2, vpp, sigma in data["noise"]])

    lines += heading("8.2 Deterministic jitter", "~")
    lines += paragraph(
        "With the band testbench's sine of 400 mVpp at the pin, the fundamental that leaks to "
        "the output and the DC that the running clock leaves there move the zero crossings in "
        "a fixed pattern. A leak of relative amplitude "
        "e = 10^(-S/20), with S the suppression in dBc, moves a crossing by up to e / (2 pi f2) "
        "either way, so the crossings spread by e / (pi f2) peak to peak. A running DC of V "
        "moves the rising and falling crossings apart by 2 V / (2 pi f2 A), with A the "
        "single-sided peak of the differential output (Vpp / 2). Both are computed for every "
        "tone of every band run from the figures that the band testbench prints for the tone "
        "(fund_supp_dbc, dc_running_mv and vout_2f_vpp), and the worst is given (extracted "
        "core, signoff run).")
    rows = []
    for case, (leak, dc) in data["deterministic"].items():
        for cause, (jitter, where, f2, text) in (("fundamental leak", leak), ("running DC", dc)):
            rows.append([cause, case, where, f"{1e-9 * f2:.2f}", text, fmt(1e12 * jitter, 3)])
    return lines + table(["Cause", "Runs", "Worst at", "f2 (GHz)", "Figures", "Jitter (ps pk-pk)"], rows)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the NONDA datasheet from the last runs")
    parser.add_argument("build", nargs="?", type=Path, default=Path("build"), help="folder of the runs (default build)")
    parser.add_argument("--signoff", type=Path, help="signoff run (default BUILD/signoff/nonda)")
    parser.add_argument("--gilbert", type=Path, help="core's signoff run (default BUILD/signoff/gilbert)")
    parser.add_argument("--corners", type=Path, help="make corners run (default BUILD/corners)")
    parser.add_argument("--model", type=Path, help="make model run (default BUILD/model)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst", help="written with its plots beside it")
    args = parser.parse_args(argv)
    args.signoff = args.signoff or args.build / "signoff" / "nonda"
    args.gilbert = args.gilbert or args.build / "signoff" / "gilbert"
    args.corners = args.corners or args.build / "corners"
    args.model = args.model or args.build / "model"

    # Every input is read before anything is written, so a failed run leaves
    # the last datasheet as it was.
    try:
        data = gather(args)
        lines = document(args, data, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    plots(args.out.parent, data)
    args.out.write_text("\n".join(lines))
    print(f"datasheet: wrote {args.out} and its four plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
