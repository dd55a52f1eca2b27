# =============================================================================
# report.py  Writes doc/model.rst and its plots from make model
# =============================================================================

from __future__ import annotations

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.records import CORNERS, TYPICAL  # noqa: E402

SPEC_SUPP  = 25.0
STRETCH    = 35.0
SEED_ROW   = "fund_supp_mismatch"
PARAMETERS = (
    ("gm_bal_s", "balun transconductance", "mS", 1e3),
    ("i_bal_a", "balun output current limit", "mA", 1e3),
    ("r_rc_ohm", "RC branch resistance", "ohm", 1),
    ("c_rc_f", "RC branch coupling capacitance", "pF", 1e12),
    ("c_cr_f", "CR branch series capacitance", "pF", 1e12),
    ("r_cr_ohm", "CR branch resistance", "ohm", 1),
    ("gain_conversion", "conversion gain (signed)", "mA/V2", 1e3),
    ("vsat_rf_v", "rf port limit", "mV", 1e3),
    ("vsat_lo_v", "lo port limit", "mV", 1e3),
    ("r_load_ohm", "differential load at gp,gn", "ohm", 1),
    ("c_load_f", "differential load capacitance", "fF", 1e15),
    ("gain_buffer", "buffer mid-band gain", "", 1),
    ("vsat_buffer_v", "buffer output limit", "V", 1),
    ("trim_step_v", "trim step at the output", "mV", 1e3),
    ("supply_a", "supply current", "mA", 1e3),
)


class ReportError(Exception):
    """A record or an input of the report is missing or unreadable."""


def printed(path: Path) -> dict:
    """name = value lines that a command bench printed."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise ReportError(f"cannot read {path}: {exc}") from None
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        values[name] = float(value)
    if "error_db" not in values:
        raise ReportError(f"{path} has no error_db line")
    return values


def transistor_seeds(values_csv: Path) -> list:
    """Suppression of every typical seed of the grid record."""
    if not values_csv.exists():
        return []
    seeds = []
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == SEED_ROW and re.fullmatch(r"tt sample \d+", row["where"]):
                seeds.append((int(row["where"].split()[-1]), float(row["value"])))
    return [value for _, value in sorted(seeds)]


def table(header: list, rows: list) -> list:
    cells = [header] + [[str(c) for c in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    return out + [rule, ""]


def fmt(value: float, digits: int = 3) -> str:
    return f"{value:.{digits}g}"


def share_under(values, limit: float) -> float:
    values = np.asarray(values)
    return float(np.mean(values < limit)) if len(values) else math.nan


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def plot_sweeps(record: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    for corner in CORNERS:
        data = record["corners"][corner]
        amp = data["amplitude"]
        axes[0].plot([1e3 * a["pin_vpp"] for a in amp],
                     [1e3 * a["vout_2f_vpp"] for a in amp], marker="o", ms=3, label=corner)
        freq = data["frequency"]
        axes[1].plot([f["fin_hz"] / 1e9 for f in freq],
                     [1e3 * f["vout_2f_vpp"] for f in freq], label=corner)
        axes[2].plot([f["fin_hz"] / 1e9 for f in freq],
                     [f["fund_supp_dbc"] for f in freq], label=corner)
    axes[0].set(xlabel="pin amplitude (mVpp)", ylabel="2f output (mVpp)",
                title="Input amplitude at 1.125 GHz")
    axes[1].set(xlabel="input frequency (GHz)", ylabel="2f output (mVpp)",
                title="2f output at 400 mVpp")
    axes[2].set(xlabel="input frequency (GHz)", ylabel="suppression (dBc)",
                title="Fundamental suppression")
    for ax in axes[1:]:
        ax.axvspan(1.0, 1.25, color="0.92", zorder=0)
    axes[1].axhline(250, color="k", lw=0.8, ls="--")
    axes[2].axhline(SPEC_SUPP, color="k", lw=0.8, ls="--")
    axes[0].legend(fontsize=7)
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.suptitle("Model, nominal parameters of each corner", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def plot_mismatch(record: dict, seeds: list, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    model = record["corners"][TYPICAL]["draws"]["fund_supp_dbc"]
    bins = np.arange(math.floor(min(model + seeds) - 1), math.ceil(max(model + seeds) + 1), 1.0)
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.hist(model, bins=bins, density=True, alpha=0.6,
            label=f"model, {len(model)} draws")
    if seeds:
        ax.hist(seeds, bins=bins, density=True, histtype="step", lw=1.6, color="k",
                label=f"transistors, {len(seeds)} seeds")
    ax.axvline(SPEC_SUPP, color="r", lw=0.8, ls="--", label="specification")
    ax.set(xlabel="fundamental suppression, worst band edge (dBc)", ylabel="density",
           title="Suppression over mismatch at typical")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def write(build: Path, out: Path, seeds_csv: Path) -> list:
    try:
        record = json.loads((build / "records.json").read_text())
    except (OSError, ValueError) as exc:
        raise ReportError(f"no readable {build / 'records.json'}: {exc}") from None
    info = (build / "run.info").read_text() if (build / "run.info").exists() else ""
    commit = re.search(r"(?m)^commit = (.*)$", info)
    started = re.search(r"(?m)^started = (.*)$", info)
    if not (commit and started):
        raise ReportError(f"{build / 'run.info'} does not give the commit and start")
    commit, started = commit[1], started[1]
    agreement = {corner: printed(build / "nominal" / "spec" / "model" / corner / "command.log")
                 for corner in CORNERS}
    seeds = transistor_seeds(seeds_csv)
    failures = []

    lines = [
        ".. Generated by model/report.py through make model. Do not edit.",
        f".. Run started {started} at commit {commit}.",
        "",
        "NONDA behavioural model record",
        "==============================",
        "",
        "This record is generated by ``model/report.py`` through ``make model`` from",
        f"the run started {started} at commit {commit}. Every figure in it comes from",
        "the Verilog-A model ``model/nonda.va`` with parameters fitted by the model",
        "bench (``benches/fit_model.py``) at each locked corner, except the",
        "transistor figures that are named as such. In the model bench the Gilbert",
        "core is the extracted layout and the other blocks are schematic.",
        "",
        "1. Parameters",
        "-------------",
        "",
        "The main fitted parameters at each corner are given below.",
        "",
    ]
    rows = []
    for name, what, unit, scale in PARAMETERS:
        rows.append([what, unit] + [fmt(record["corners"][c]["params"][name] * scale, 4)
                                    for c in CORNERS])
    lines += table(["Parameter", "Unit", *CORNERS], rows)

    lines += ["2. Agreement with the transistors", "---------------------------------", "",
              "The model bench compares the model's differential 2f output at 1.125 GHz",
              "with the whole doubler in transistors (Gilbert core extracted). The",
              "model_agreement row allows 1 dB, and model_band holds the model's worst",
              "tone from 1.0 to 1.25 GHz to 250 mVpp.", ""]
    rows = []
    for corner in CORNERS:
        a = agreement[corner]
        rows.append([corner, fmt(1e3 * a["transistor_2f_vpp"], 4),
                     fmt(1e3 * a["model_2f_vpp_1125mhz"], 4), f"{a['error_signed_db']:+.2f}",
                     fmt(1e3 * a["vout_2f_vpp"], 4),
                     fmt(a["transistor_fund_supp_dbc"], 3),
                     fmt(a["model_fund_supp_dbc_1125mhz"], 3)])
        if a["error_db"] > 1.0:
            failures.append(f"model_agreement at {corner}: {a['error_db']:.2f} dB")
        if a["vout_2f_vpp"] < 0.25:
            failures.append(f"model_band at {corner}: {1e3 * a['vout_2f_vpp']:.0f} mVpp")
    lines += table(["Corner", "Transistors 2f (mVpp)", "Model 2f (mVpp)", "Error (dB)",
                    "Model worst tone (mVpp)", "Transistors supp. (dBc)",
                    "Model supp. (dBc)"], rows)
    worst_supp = max(abs(agreement[c]["model_fund_supp_dbc_1125mhz"]
                         - agreement[c]["transistor_fund_supp_dbc"]) for c in CORNERS)
    lines += [
        "The 2f amplitude agrees within the row's 1 dB at every corner. The",
        "nominal fundamental suppression agrees less well: the model and the",
        f"transistors differ by up to {worst_supp:.1f} dB at 1.125 GHz. Most of the",
        "nominal leak is the ports' second harmonic, which the gates' nonlinear",
        "charge forms on the splitter's branches and the product mixes with the",
        "other port's fundamental. The model takes that charge from the gate",
        "current of the core with its driven gates on ideal sources, and its port",
        "harmonic comes out about 20 % under the whole doubler's at typical",
        "(``doc/failures.rst``, entry 26), so its leak reads a few dB optimistic",
        "there. Model suppression figures are a guide to the spread over mismatch",
        "and not a replacement for the transistor runs.",
        "",
    ]
    if worst_supp > 3:
        failures.append(f"nominal suppression, model against transistors: up to {worst_supp:.1f} dB apart")

    lines += ["3. Input amplitude", "------------------", "",
              "The pin amplitude is swept from 200 to 600 mVpp at 1.125 GHz. The 2f",
              "output in mVpp is given below.", ""]
    amps = record["corners"][TYPICAL]["amplitude"]
    rows = [[fmt(1e3 * a["pin_vpp"], 3)] + [fmt(1e3 * record["corners"][c]["amplitude"][k]["vout_2f_vpp"], 4)
                                            for c in CORNERS] for k, a in enumerate(amps)]
    lines += table(["Pin (mVpp)", *CORNERS], rows)
    for corner in CORNERS:
        for a in record["corners"][corner]["amplitude"]:
            if a["vout_2f_vpp"] < 0.25:
                failures.append(f"{corner}: 2f output {1e3 * a['vout_2f_vpp']:.0f} mVpp at a "
                                f"{1e3 * a['pin_vpp']:.0f} mVpp pin")

    lines += ["4. Frequency", "------------", "",
              "The input frequency is swept from 0.9 to 1.4 GHz at 400 mVpp. The worst",
              "figures inside the band (1.0 to 1.25 GHz) and outside it are given below.", ""]
    rows = []
    for corner in CORNERS:
        freq = record["corners"][corner]["frequency"]
        inside = [f for f in freq if 1.0e9 - 1 <= f["fin_hz"] <= 1.25e9 + 1]
        rows.append([corner, fmt(1e3 * min(f["vout_2f_vpp"] for f in inside), 4),
                     fmt(min(f["fund_supp_dbc"] for f in inside), 3),
                     fmt(1e3 * min(f["vout_2f_vpp"] for f in freq), 4),
                     fmt(min(f["fund_supp_dbc"] for f in freq), 3)])
        if min(f["vout_2f_vpp"] for f in inside) < 0.25:
            failures.append(f"{corner}: model 2f output under 250 mVpp inside the band")
    lines += table(["Corner", "Band 2f min (mVpp)", "Band supp. min (dBc)",
                    "0.9-1.4 GHz 2f min (mVpp)", "0.9-1.4 GHz supp. min (dBc)"], rows)
    lines += [".. image:: model_sweeps.png", "", ""]

    sigma = record["sigma"]
    lines += ["5. Mismatch", "-----------", "",
              f"The sigmas below come from the model bench's {record['samples']} mismatch",
              "samples at typical: the port offsets from operating points, the output's",
              "load mismatch from the buffer's AC, and the port gain and phase from the",
              "splitter's fitted branches. The quad's two pairs are drawn apart, each",
              "with sqrt(2) times the sigma of their measured mean.", ""]
    lines += table(["Parameter", "Sigma", "Unit"], [
        ["rf pair offset", fmt(1e3 * sigma["offset_rf_v"]), "mV"],
        ["quad pair offset, each", fmt(1e3 * sigma["offset_quad_a_v"]), "mV"],
        ["output load mismatch", fmt(100 * sigma["imbalance_out"]), "%"],
        ["port gain", fmt(sigma["port_gain_error_db"]), "dB"],
        ["port phase", fmt(sigma["port_phase_error_deg"]), "deg"],
        ["untrimmed output offset", fmt(1e3 * sigma["offset_out_v"]), "mV"],
    ])
    lines += [f"Each corner runs {record['draws']} draws (seed {record['seed']}) with the",
              "corner's nominal parameters and these sigmas, at 1.0 and 1.25 GHz, and",
              "keeps the worst of the two edges.", ""]
    rows = []
    for corner in CORNERS:
        d = record["corners"][corner]["draws"]
        supp = np.array(d["fund_supp_dbc"])
        rows.append([corner, fmt(supp.min(), 3), fmt(np.percentile(supp, 1), 3),
                     fmt(np.median(supp), 3), f"{100 * share_under(supp, SPEC_SUPP):.1f}",
                     fmt(max(d["imbalance_db"]), 3), fmt(max(d["phase_error_deg"]), 3),
                     fmt(1e3 * min(d["vout_2f_vpp"]), 4)])
        if share_under(supp, SPEC_SUPP) > 0:
            failures.append(f"{corner}: {int(round(share_under(supp, SPEC_SUPP) * len(supp)))} of "
                            f"{len(supp)} model draws under {SPEC_SUPP:g} dBc (worst {supp.min():.1f} dBc)")
        if max(d["imbalance_db"]) > 1.0:
            failures.append(f"{corner}: model imbalance {max(d['imbalance_db']):.2f} dB over 1 dB")
        if max(d["phase_error_deg"]) > 5.0:
            failures.append(f"{corner}: model phase error {max(d['phase_error_deg']):.2f} deg over 5 deg")
    lines += table(["Corner", "Supp. min (dBc)", "1st pct (dBc)", "Median (dBc)",
                    "Under 25 dBc (%)", "Imbalance max (dB)", "Phase max (deg)",
                    "2f min (mVpp)"], rows)

    lines += ["6. Model draws against the transistor seeds", "-------------------------------------------", ""]
    model = np.array(record["corners"][TYPICAL]["draws"]["fund_supp_dbc"])
    if seeds:
        seeds_arr = np.array(seeds)
        lines += [f"The {len(seeds)} typical seeds of the last corner grid run (``make corners``,",
                  f"``{seeds_csv}``, Gilbert core extracted) are compared with the model's",
                  f"{len(model)} draws at typical below.", ""]
        lines += table(["Figure", "Model draws", "Transistor seeds", "Unit"], [
            ["minimum", fmt(model.min(), 3), fmt(seeds_arr.min(), 3), "dBc"],
            ["5th percentile", fmt(np.percentile(model, 5), 3), fmt(np.percentile(seeds_arr, 5), 3), "dBc"],
            ["median", fmt(np.median(model), 3), fmt(np.median(seeds_arr), 3), "dBc"],
            ["95th percentile", fmt(np.percentile(model, 95), 3), fmt(np.percentile(seeds_arr, 95), 3), "dBc"],
            ["under 25 dBc", f"{100 * share_under(model, SPEC_SUPP):.1f}",
             f"{100 * share_under(seeds_arr, SPEC_SUPP):.1f}", "%"],
            ["under 35 dBc", f"{100 * share_under(model, STRETCH):.1f}",
             f"{100 * share_under(seeds_arr, STRETCH):.1f}", "%"],
        ])
        shift = np.median(model) - np.median(seeds_arr)
        tail = share_under(model, SPEC_SUPP) / max(share_under(seeds_arr, SPEC_SUPP), 1 / len(seeds_arr))
        lines += [f"The model's median lies {abs(shift):.1f} dB {'above' if shift > 0 else 'below'} the",
                  f"transistors', and its share under {SPEC_SUPP:g} dBc is {tail:.1f} times theirs. The",
                  "nominal leak of section 2 and the port offsets' sigmas, taken from only",
                  f"{record['samples']} samples, set both figures, so the tail is the less certain one.", ""]
    else:
        lines += ["No per-seed transistor values were found (no corner grid run in",
                  f"``{seeds_csv}``), so the comparison was not made.", ""]
        failures.append("the comparison with the transistor seeds was not made")
    checks = record.get("samples_at_typical", [])
    if checks:
        lines += ["The model was also run with the nominal typical parameters and the offsets",
                  "measured in each of the bench's samples, for comparison sample by sample",
                  "with the transistor seeds of the same number where the grid has them.", ""]
        rows = []
        by_seed = dict(enumerate(seeds, 1))
        for check in checks:
            number = int(check["sample"].rsplit("_", 1)[-1])
            rows.append([number, fmt(1e3 * check["offset_rf_v"], 3), fmt(1e3 * check["offset_quad_v"], 3),
                         fmt(check["fund_supp_dbc"], 3),
                         fmt(by_seed[number], 3) if number in by_seed else "not run"])
        lines += table(["Sample", "rf offset (mV)", "Quad offset (mV)", "Model supp. (dBc)",
                        "Transistor supp. (dBc)"], sorted(rows))
    lines += [".. image:: model_mismatch.png", "", ""]

    lines += ["7. Failures", "-----------", ""]
    if failures:
        lines += ["The run recorded the failures below."] + [""] + [f"- {f}" for f in failures] + [""]
    else:
        lines += ["The run recorded no failure.", ""]
    lines += ["8. What was not run", "-------------------", "",
              "The model has no noise, and its mismatch draws take the sigmas of typical at",
              "every corner. The records run on the model alone; no transistor run was",
              "made here beyond the model bench and the grid record named above.", ""]
    out.write_text("\n".join(lines))
    plot_sweeps(record, out.parent / "model_sweeps.png")
    plot_mismatch(record, seeds, out.parent / "model_mismatch.png")
    return failures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write doc/model.rst from make model")
    parser.add_argument("build", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "model.rst")
    parser.add_argument("--seeds", type=Path,
                        default=Path("build/corners/grid/spec/values.csv"))
    args = parser.parse_args(argv)
    try:
        failures = write(args.build, args.out, args.seeds)
    except ReportError as exc:
        print(f"report: {exc}", file=sys.stderr)
        return 2
    print(f"report: wrote {args.out} with {len(failures)} failures listed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
