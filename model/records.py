# =============================================================================
# records.py  Long model records over amplitude, frequency and mismatch
# =============================================================================

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.harmonics import MeasureError, pair_figures, phasors  # noqa: E402
import batch  # noqa: E402
from model import BuildError, compile_model  # noqa: E402
from model.fit import branch_transfers  # noqa: E402

CORNERS        = ("tt", "ss_cold", "ss_hot", "ss_hot_lowrc", "ff_hot")
TYPICAL        = "tt"
PIN_VPP        = 0.400
AMPLITUDES_VPP = np.linspace(0.2, 0.6, 9)
FREQUENCIES    = np.linspace(0.9e9, 1.4e9, 21)
CENTER         = 1.125e9
DRAW_TONES     = (1.0e9, 1.25e9)
DRAWS          = 1000
DRAWS_PER_DECK = 100
SEED           = 20261220
SETTLE         = 30e-9
STEP           = "1p"
PERIODS_SAVED  = 2

# Parameters that the mismatch draws move. The quad's two pairs are drawn
# apart; the block bench measures only their mean, whose sigma is theirs
# over sqrt(2).
DRAWN          = ("offset_rf_v", "offset_quad_a_v", "offset_quad_b_v",
                  "imbalance_out", "port_gain_error_db", "port_phase_error_deg",
                  "offset_out_v")


class RecordError(Exception):
    """A model run or its input failed."""


# -----------------------------------------------------------------------------
# Inputs from the model bench runs
# -----------------------------------------------------------------------------

def read_params(path: Path) -> dict:
    params = {}
    try:
        text = path.read_text()
    except OSError as exc:
        raise RecordError(f"no model parameters at {path}: {exc}") from None
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise RecordError(f"{path}:{number}: cannot read {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {match[1]} is {value}")
        params[match[1]] = value
    if not params:
        raise RecordError(f"{path} holds no parameters")
    return params


def port_errors(params: dict, freq: float = CENTER) -> tuple:
    """Gain (dB) and phase (deg) of lo against rf at the gates."""
    rf, lo = branch_transfers(params, [freq])
    ratio = complex(lo[0] / rf[0])
    return 20 * math.log10(abs(ratio)), math.degrees(math.atan2(ratio.imag, ratio.real))


def sigmas(samples: list) -> dict:
    """Mismatch sigmas of the drawn parameters from the block bench's
    samples at typical."""
    if len(samples) < 5:
        raise RecordError(f"{len(samples)} samples are too few for a sigma")
    column = lambda name: np.array([p[name] for p in samples])
    ports = np.array([port_errors(p) for p in samples])
    return {
        "offset_rf_v": float(np.std(column("offset_rf_v"), ddof=1)),
        "offset_quad_a_v": float(np.std(column("offset_quad_a_v"), ddof=1) * math.sqrt(2)),
        "offset_quad_b_v": float(np.std(column("offset_quad_a_v"), ddof=1) * math.sqrt(2)),
        "imbalance_out": float(np.std(column("imbalance_out"), ddof=1)),
        "port_gain_error_db": float(np.std(ports[:, 0], ddof=1)),
        "port_phase_error_deg": float(np.std(ports[:, 1], ddof=1)),
        "offset_out_v": float(np.std(column("offset_out_v"), ddof=1)),
    }


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def card(name: str, params: dict) -> list:
    lines = [f".model {name} nonda"]
    lines += [f"+ {key} = {value:.10g}" for key, value in sorted(params.items())]
    return lines


def run_deck(folder: Path, name: str, lines: list) -> str:
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines + [".end", ""]))

    def fail(message):
        raise RecordError(f"{path}: {message}")

    stdout, trouble = batch.run(path, folder / f"{name}.log", fail)
    if trouble:
        fail(trouble[0][:160])
    return stdout


def copies_deck(title: str, osdi: Path, cards: list, freq: float, vpp: list,
                wave: str) -> list:
    """One model copy for each card, each from its own 50 ohm source. The
    sources are levelled together on copy 0, whose AC source is the same as
    every other's, and each copy's transient source is scaled to its pin
    amplitude."""
    count = len(cards)
    lines = [f"* {title}", "vdd vdd 0 1.8", f".param fin = {freq:.6g}", ".param emf = 0.3"]
    for k, (name, params) in enumerate(cards):
        lines += card(name, params)
        scale = vpp[k] / PIN_VPP
        lines += [
            f"bsrc{k} tone{k} 0 v = {scale:.6g}*emf*sin(2*pi*fin*time)*(1 - exp(-time/2n))",
            f"vsrc{k} src{k} tone{k} dc 0 ac 1",
            f"rsrc{k} src{k} in{k} 50",
            f"n{k} in{k} outp{k} outn{k} vdd 0 {name}",
        ]
    saved = " ".join(f"v(in{k}) v(outp{k}) v(outn{k})" for k in range(count))
    t_stop = SETTLE + 8 / freq + 20e-12
    lines += [
        ".control",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin 1 {freq:.6g} {freq:.6g}",
        f"let emf_level = {PIN_VPP / 2}/mag(v(in0))",
        "alterparam emf = $&emf_level",
        "reset",
        f"tran {STEP} {t_stop:.6g} {t_stop - PERIODS_SAVED / freq - 20e-12:.6g}",
        f"linearize {saved}",
        f"wrdata {wave} {saved}",
        ".endc",
    ]
    return lines


def figures_of(path: Path, freq: float, count: int) -> list:
    lines = path.read_text().splitlines()
    header = lines[0].split()
    expected = ["time"] + [f"v({node}{k})" for k in range(count)
                           for node in ("in", "outp", "outn")]
    if header != expected:
        raise RecordError(f"{path} has unexpected columns")
    data = np.loadtxt(lines[1:])
    time = data[:, 0]
    out = []
    for k in range(count):
        cols = data[:, 1 + 3 * k: 4 + 3 * k]
        try:
            pin = 2 * abs(phasors(time, cols[:, 0], freq, (1,), PERIODS_SAVED)[1])
            legs = [phasors(time, cols[:, j], freq, (1, 2), PERIODS_SAVED) for j in (1, 2)]
            fig = pair_figures(*legs, source=f"{path.name} copy {k}")
        except MeasureError as exc:
            raise RecordError(str(exc)) from None
        fig["pin_vpp"] = pin
        fig["imbalance_db"] = abs(fig["imbalance_signed_db"])
        fig["phase_error_deg"] = abs(fig["phase_signed_deg"])
        out.append(fig)
    return out


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

class Runner:
    def __init__(self, work: Path, osdi: Path, jobs: int):
        self.work, self.osdi, self.jobs = work, osdi, jobs

    def batch(self, tasks: list) -> list:
        """tasks: (name, cards, freq, vpp list); returns figures per task."""
        def one(task):
            name, cards, freq, vpp = task
            folder = self.work / name
            folder.mkdir(parents=True, exist_ok=True)
            lines = copies_deck(f"NONDA model record {name}", self.osdi, cards, freq,
                                vpp, "wave.txt")
            run_deck(folder, "run", lines)
            figures = figures_of(folder / "wave.txt", freq, len(cards))
            (folder / "wave.txt").unlink()
            return figures
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(one, tasks))


def sweeps(runner: Runner, corner: str, params: dict) -> dict:
    cards = [(f"m{k}", params) for k in range(len(AMPLITUDES_VPP))]
    tasks = [(f"{corner}_amplitude", cards, CENTER, list(AMPLITUDES_VPP))]
    tasks += [(f"{corner}_freq_{k}", [("m0", params)], float(f), [PIN_VPP])
              for k, f in enumerate(FREQUENCIES)]
    results = runner.batch(tasks)
    amplitude = [{"pin_vpp": fig["pin_vpp"], "vout_2f_vpp": fig["vout_2f_vpp"],
                  "fund_supp_dbc": fig["fund_supp_dbc"]} for fig in results[0]]
    frequency = [{"fin_hz": float(f), **{key: fig[0][key] for key in
                  ("vout_2f_vpp", "fund_supp_dbc", "imbalance_db", "phase_error_deg")}}
                 for f, fig in zip(FREQUENCIES, results[1:])]
    return {"amplitude": amplitude, "frequency": frequency}


def draws(runner: Runner, corner: str, params: dict, sigma: dict, rng) -> dict:
    """Mismatch draws about the corner's nominal parameters, worst of the
    two band edges for each draw."""
    nominal_gain, nominal_phase = 0.0, 0.0
    moved = []
    for _ in range(DRAWS):
        draw = {name: float(rng.normal(0.0, sigma[name])) for name in DRAWN}
        card_params = dict(params)
        for name in ("offset_rf_v", "offset_quad_a_v", "offset_quad_b_v",
                     "imbalance_out", "offset_out_v"):
            card_params[name] = params[name] + draw[name]
        card_params["port_gain_error_db"] = nominal_gain + draw["port_gain_error_db"]
        card_params["port_phase_error_deg"] = nominal_phase + draw["port_phase_error_deg"]
        moved.append(card_params)
    tasks = []
    for tone in DRAW_TONES:
        for start in range(0, DRAWS, DRAWS_PER_DECK):
            chunk = moved[start:start + DRAWS_PER_DECK]
            tasks.append((f"{corner}_draws_{round(tone / 1e6)}_{start}",
                          [(f"m{k}", p) for k, p in enumerate(chunk)], tone,
                          [PIN_VPP] * len(chunk)))
    results = runner.batch(tasks)
    per_tone = {}
    for (name, cards, tone, _), figures in zip(tasks, results):
        per_tone.setdefault(tone, []).extend(figures)
    worst = {"fund_supp_dbc": [], "imbalance_db": [], "phase_error_deg": [],
             "vout_2f_vpp": []}
    for k in range(DRAWS):
        figs = [per_tone[tone][k] for tone in DRAW_TONES]
        worst["fund_supp_dbc"].append(min(f["fund_supp_dbc"] for f in figs))
        worst["vout_2f_vpp"].append(min(f["vout_2f_vpp"] for f in figs))
        worst["imbalance_db"].append(max(f["imbalance_db"] for f in figs))
        worst["phase_error_deg"].append(max(f["phase_error_deg"] for f in figs))
    worst["offset_out_mv"] = [1e3 * abs(p["offset_out_v"]) for p in moved]
    return worst


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Long records on the NONDA model")
    parser.add_argument("build", type=Path, help="folder of the make model run")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    nominal = args.build / "nominal" / "spec" / "model"
    seeds = args.build / "seeds" / "spec" / "model"
    work = args.build.resolve() / "records"
    work.mkdir(parents=True, exist_ok=True)
    try:
        params = {corner: read_params(nominal / corner / "model_params.txt")
                  for corner in CORNERS}
        samples = sorted(seeds.glob(f"{TYPICAL}_sample_*/model_params.txt"))
        sample_params = [read_params(path) for path in samples]
        sigma = sigmas(sample_params)
        runner = Runner(work, compile_model(work / "nonda.osdi"), args.jobs)
        rng = np.random.default_rng(SEED)
        record = {"sigma": sigma, "samples": len(sample_params), "draws": DRAWS,
                  "seed": SEED, "corners": {}}
        for corner in CORNERS:
            print(f"records: {corner}", flush=True)
            record["corners"][corner] = {
                "params": params[corner],
                **sweeps(runner, corner, params[corner]),
                "draws": draws(runner, corner, params[corner], sigma, rng),
            }
        # per sample: nominal parameters at typical with that sample's offsets
        checks = []
        for path, sample in zip(samples, sample_params):
            card_params = dict(params[TYPICAL])
            for name in ("offset_rf_v", "offset_quad_a_v", "offset_quad_b_v",
                         "imbalance_out"):
                card_params[name] = sample[name]
            checks.append((path.parent.name, card_params))
        tasks = [(f"{TYPICAL}_samples_{round(tone / 1e6)}",
                  [(f"m{k}", p) for k, (_, p) in enumerate(checks)], tone,
                  [PIN_VPP] * len(checks)) for tone in DRAW_TONES]
        results = runner.batch(tasks)
        record["samples_at_typical"] = [
            {"sample": name, "fund_supp_dbc": min(r[k]["fund_supp_dbc"] for r in results),
             "offset_rf_v": p["offset_rf_v"], "offset_quad_v": p["offset_quad_a_v"]}
            for k, (name, p) in enumerate(checks)]
    except (RecordError, BuildError) as exc:
        print(f"records: {exc}", file=sys.stderr)
        return 1
    (args.build / "records.json").write_text(json.dumps(record, indent=1))
    print(f"records: wrote {args.build / 'records.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
