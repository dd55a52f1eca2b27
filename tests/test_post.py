# =============================================================================
# test_post.py  Post command tests on written cases
# =============================================================================

import filecmp
import importlib.util
import math
import os
import re
import subprocess
import sys

import pytest

from measure import post
from measure.harmonics import FUNCTION_FIGURES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+(\.\d*)?([eE][-+]?\d+)?)$")

_spec = importlib.util.spec_from_file_location(
    "make_cases", os.path.join(CASES, "make_cases.py"))
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)
TONES = make_cases.TONES

# tolerance of each figure against the design values (file holds 7 digits)
TOL = {"pin_vpp": 1e-5, "vout_2f_vpp": 1e-5, "fund_supp_dbc": 2e-3,
       "imbalance_db": 1e-4, "imbalance_signed_db": 1e-4,
       "phase_error_deg": 1e-3, "phase_signed_deg": 1e-3,
       "cm_ratio_out": 1e-5, "gp_2f_vpp": 1e-5, "cm_ratio_gp": 1e-5,
       "rf_mv": 1e-3, "lo_mv": 1e-3, "quad_error_deg": 1e-3,
       "balun_mv": 1e-3, "gate_cm_pct": 1e-4, "rf_peak_mv": 1e-3,
       "balun_2f_pct": 1e-4, "gate_2f_pct": 1e-4,
       "buffer_gain": 1e-4, "dc_running_mv": 1e-4,
       "duty_error_signed_pct": 2e-3}


def run(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    proc = subprocess.run([sys.executable, "-m", "measure.post", bench],
                          cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    figures = {}
    for line in proc.stdout.splitlines():
        m = FIGURE.match(line)
        assert m, f"stdout line is not 'name = number': {line!r}"
        assert m.group(1) not in figures, f"{m.group(1)} printed twice"
        figures[m.group(1)] = float(m.group(2))
    return proc, figures


def check(figures, want, suffix=""):
    for name, value in want.items():
        assert figures[name + suffix] == pytest.approx(value, abs=TOL[name]), name


def test_function_ok():
    proc, fig = run("function", os.path.join(CASES, "function_ok"))
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    assert list(fig) == list(FUNCTION_FIGURES)
    check(fig, make_cases.expected(TONES[1.125e9]))
    assert fig["imbalance_db"] > 0 and fig["imbalance_signed_db"] < 0


def test_band_ok():
    proc, fig = run("band", os.path.join(CASES, "band_ok"))
    assert proc.returncode == 0, proc.stderr
    row = ["vout_2f_vpp", "fund_supp_dbc", "imbalance_db",
           "imbalance_signed_db", "phase_error_deg", "phase_signed_deg",
           "dc_running_mv", "duty_error_pct", "duty_error_signed_pct",
           "rf_mv", "lo_mv", "balun_mv", "gate_cm_pct", "balun_2f_pct",
           "gate_2f_pct", "rf_peak_mv", "gate_swing_mv", "pin_vpp",
           "buffer_gain_2g5"]
    per_tone = [f"{n}_{mhz}mhz" for mhz in (1000, 1125, 1250)
                for n in FUNCTION_FIGURES + post.RUNNING_FIGURES]
    assert list(fig) == per_tone + row
    for fin, params in TONES.items():
        check(fig, make_cases.expected(params), f"_{int(fin / 1e6)}mhz")
        check(fig, make_cases.expected_running(fin, params), f"_{int(fin / 1e6)}mhz")
    # running DC: design DC less the static 0.5 mV, worst at 1125 MHz
    assert fig["dc_running_mv"] == pytest.approx(4.0, abs=1e-4)
    duty = [fig[f"duty_error_signed_pct_{mhz}mhz"] for mhz in (1000, 1125, 1250)]
    assert fig["duty_error_signed_pct"] == max(duty, key=abs)
    assert fig["duty_error_pct"] == pytest.approx(abs(fig["duty_error_signed_pct"]))
    # worst over the tones, from the design values in make_cases.TONES
    assert fig["vout_2f_vpp"] == pytest.approx(0.50, abs=1e-5)
    assert fig["fund_supp_dbc"] == pytest.approx(35.0, abs=2e-3)
    assert fig["imbalance_signed_db"] == pytest.approx(-0.40, abs=1e-4)
    assert fig["imbalance_db"] == pytest.approx(0.40, abs=1e-4)
    assert fig["phase_signed_deg"] == pytest.approx(-3.0, abs=1e-3)
    assert fig["phase_error_deg"] == pytest.approx(3.0, abs=1e-3)
    assert fig["pin_vpp"] == pytest.approx(0.4015, abs=1e-5)
    assert fig["buffer_gain_2g5"] == pytest.approx(2.0, abs=1e-4)
    # drive figures: the rf minimum at 1250 MHz, the lo minimum at 1000 MHz
    assert fig["rf_mv"] == pytest.approx(210.0, abs=1e-3)
    assert fig["lo_mv"] == pytest.approx(200.0, abs=1e-3)
    assert fig["gate_swing_mv"] == pytest.approx(200.0, abs=1e-3)
    assert fig["balun_mv"] == pytest.approx(500.0, abs=1e-3)
    assert fig["gate_cm_pct"] == pytest.approx(3.0, abs=1e-4)
    # 2f shares: the balun's worst at 1125 MHz, the gates' (rf there) too
    assert fig["balun_2f_pct"] == pytest.approx(2.0, abs=1e-4)
    assert fig["gate_2f_pct"] == pytest.approx(1.1, abs=1e-4)
    peaks = [fig[f"rf_peak_mv_{mhz}mhz"] for mhz in (1000, 1125, 1250)]
    assert fig["rf_peak_mv"] == max(peaks)


@pytest.mark.parametrize("case, fault", [("truncated", "fewer than the 8"),
                                         ("empty", "empty"),
                                         ("garbled", "garbled")])
def test_bad_cases_exit_non_zero(case, fault):
    proc, fig = run("function", os.path.join(CASES, case))
    assert proc.returncode != 0
    assert fig == {}
    assert os.path.join(case, "tone_0.txt") in proc.stderr
    assert fault in proc.stderr


def test_pin_2_percent_off_exits_non_zero(tmp_path):
    fin = 1.125e9
    high = dict(TONES[fin], pin_vpp=0.408)
    make_cases.write_tone(str(tmp_path / "f"), 0, fin, high)
    proc, fig = run("function", tmp_path / "f")
    assert proc.returncode != 0
    assert list(fig) == list(FUNCTION_FIGURES)      # figures still printed
    assert fig["pin_vpp"] == pytest.approx(0.408, abs=1e-5)
    assert "pin amplitude" in proc.stderr

    for k, f in enumerate(sorted(TONES)):
        params = dict(TONES[f], pin_vpp=0.392) if k == 1 else TONES[f]
        make_cases.write_tone(str(tmp_path / "b"), k, f, params)
    make_cases.write_static(str(tmp_path / "b"))
    proc, fig = run("band", tmp_path / "b")
    assert proc.returncode != 0
    assert fig["pin_vpp"] == pytest.approx(0.392, abs=1e-5)
    assert "pin amplitude" in proc.stderr and "1125 MHz" in proc.stderr


# ---------------------------------------------------------------------------
# In-process runs of main() for the remaining faults
# ---------------------------------------------------------------------------

def main_in(monkeypatch, capsys, bench, folder):
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    rc = post.main([bench])
    out, err = capsys.readouterr()
    return rc, out, err


def test_signoff_dir_unset_or_without_tones(monkeypatch, capsys, tmp_path):
    rc, out, err = main_in(monkeypatch, capsys, "function", None)
    assert rc != 0 and out == "" and "SIGNOFF_DIR" in err
    rc, out, err = main_in(monkeypatch, capsys, "band", tmp_path)
    assert rc != 0 and out == "" and "no tone" in err
    rc, out, err = main_in(monkeypatch, capsys, "band", tmp_path / "nowhere")
    assert rc != 0 and out == ""


def test_bad_bench_name(monkeypatch, capsys):
    rc, out, err = main_in(monkeypatch, capsys, "trim",
                           os.path.join(CASES, "function_ok"))
    assert rc != 0 and out == "" and "usage" in err


def test_missing_freq_file(monkeypatch, capsys, tmp_path):
    make_cases.write_tone(str(tmp_path), 0, 1.125e9, TONES[1.125e9])
    os.remove(tmp_path / "tone_0.freq")
    rc, out, err = main_in(monkeypatch, capsys, "function", tmp_path)
    assert rc != 0 and out == "" and "tone_0.freq" in err and "missing" in err


def test_function_refuses_two_tones(monkeypatch, capsys, tmp_path):
    for k in (0, 1):
        make_cases.write_tone(str(tmp_path), k, 1.125e9, TONES[1.125e9])
    rc, out, err = main_in(monkeypatch, capsys, "function", tmp_path)
    assert rc != 0 and out == "" and "one tone" in err


def test_band_needs_the_static_operating_point(monkeypatch, capsys, tmp_path):
    for k, f in enumerate(sorted(TONES)):
        make_cases.write_tone(str(tmp_path), k, f, TONES[f])
    rc, out, err = main_in(monkeypatch, capsys, "band", tmp_path)
    assert rc != 0 and out == "" and "static.dc" in err and "missing" in err
    (tmp_path / "static.dc").write_text("dc_static_v 1.2O5e-3\n")
    rc, out, err = main_in(monkeypatch, capsys, "band", tmp_path)
    assert rc != 0 and out == "" and "not a number" in err


def test_band_reads_whatever_tones_exist(monkeypatch, capsys, tmp_path):
    make_cases.write_tone(str(tmp_path), 3, 1.0e9, TONES[1.0e9])
    make_cases.write_static(str(tmp_path))
    rc, out, err = main_in(monkeypatch, capsys, "band", tmp_path)
    assert rc == 0
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert "vout_2f_vpp_1000mhz" in names and "vout_2f_vpp" in names
    assert "buffer_gain_2g5" not in names and "buffer_gain_2g5" in err


def test_dead_output_is_not_reported_as_a_number(monkeypatch, capsys, tmp_path):
    """outn equal to outp: vout_2f is 0, fund_supp is -inf and not printed."""
    make_cases.write_tone(str(tmp_path), 0, 1.125e9, TONES[1.125e9])
    path = tmp_path / "tone_0.txt"
    lines = path.read_text().splitlines()
    for i in range(2, len(lines)):
        parts = lines[i].split()
        parts[3] = parts[2]
        lines[i] = " ".join(parts)
    path.write_text("\n".join(lines) + "\n")
    rc, out, err = main_in(monkeypatch, capsys, "function", tmp_path)
    assert rc != 0
    fig = dict(line.split(" = ") for line in out.splitlines())
    assert float(fig["vout_2f_vpp"]) == 0.0
    assert float(fig["phase_signed_deg"]) == 180.0
    assert "fund_supp_dbc" not in fig and "fund_supp_dbc" in err
    assert all(math.isfinite(float(v)) for v in fig.values())


# ---------------------------------------------------------------------------
# The case files are the generator's output
# ---------------------------------------------------------------------------

def test_cases_match_their_generator(tmp_path):
    make_cases.make_all(str(tmp_path))
    made = sorted(os.path.relpath(os.path.join(d, f), tmp_path)
                  for d, _, fs in os.walk(tmp_path) for f in fs)
    assert len(made) == 22
    for rel in made:
        kept = os.path.join(CASES, rel)
        assert filecmp.cmp(tmp_path / rel, kept, shallow=False), rel
        with open(kept) as fh:
            assert fh.readline().startswith(
                "# generated by tests/cases/make_cases.py")
