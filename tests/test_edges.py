# =============================================================================
# test_edges.py  Edged clock figures and the post command's edged mode
# =============================================================================

import importlib.util
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from measure.edges import rise_time, swing
from measure.harmonics import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+(\.\d*)?([eE][-+]?\d+)?)$")
F = 1.0e9

_spec = importlib.util.spec_from_file_location(
    "make_cases", os.path.join(CASES, "make_cases.py"))
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)


def trapezoid(t, pp, ramp, f=F):
    phase = f * t - np.floor(f * t)
    triangle = 1 - 4 * np.abs(phase - 0.25 - np.floor(phase + 0.25))
    return 0.9 + pp / 2 * np.clip(triangle / (2 * ramp * f), -1, 1)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    proc = subprocess.run([sys.executable, "-m", "measure.post", "edged"],
                          cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    figures = {}
    for line in proc.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout line is not 'name = number': {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return proc, figures


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_trapezoid_swing_and_rise():
    t = np.arange(0, 10.2e-9, 2e-12)
    x = trapezoid(t, 0.4, 125e-12)
    assert swing(t, x, F) == pytest.approx(0.4, abs=1e-9)
    assert rise_time(t, x, F) == pytest.approx(100e-12, abs=0.01e-12)


def test_sine_rise_is_its_own():
    t = np.arange(0, 10.2e-9, 1e-12)
    x = 0.2 * np.sin(2 * np.pi * F * t)
    expected = 2 * np.arcsin(0.8) / (2 * np.pi * F)
    assert rise_time(t, x, F) == pytest.approx(expected, rel=1e-4)


def test_post_edged_case():
    proc, fig = run(os.path.join(CASES, "edged_ok"))
    assert proc.returncode == 0, proc.stderr
    for mhz, pp in ((1000, 0.400), (1125, 0.4015), (1250, 0.399)):
        assert fig[f"pin_pp_vpp_{mhz}mhz"] == pytest.approx(pp, abs=1e-5)
        assert fig[f"pin_rise_ps_{mhz}mhz"] == pytest.approx(300, abs=0.01)
    assert fig["pin_pp_vpp"] == pytest.approx(0.4015, abs=1e-5)
    assert fig["fund_supp_dbc"] == pytest.approx(35.0, abs=2e-3)
    assert fig["vout_2f_vpp"] == pytest.approx(0.50, abs=1e-5)


# -----------------------------------------------------------------------------
# Cases that must fail
# -----------------------------------------------------------------------------

def test_flat_and_short_records_are_refused():
    t = np.arange(0, 10.2e-9, 2e-12)
    with pytest.raises(MeasureError, match="flat"):
        rise_time(t, np.full_like(t, 0.9), F)
    with pytest.raises(MeasureError, match="fewer than"):
        swing(t[:1000], trapezoid(t[:1000], 0.4, 125e-12), F)


def test_pin_off_by_2_percent_exits_non_zero(tmp_path):
    for k, fin in enumerate(sorted(make_cases.TONES)):
        params = dict(make_cases.TONES[fin], pin_vpp=0.408)
        make_cases.write_tone(str(tmp_path), k, fin, params, ramp=make_cases.EDGED_RAMP)
    make_cases.write_static(str(tmp_path))
    proc, fig = run(tmp_path)
    assert proc.returncode != 0
    assert fig["pin_pp_vpp"] == pytest.approx(0.408, abs=1e-5)
    assert "pin amplitude" in proc.stderr


@pytest.mark.parametrize("case, fault", [("garbled", "garbled"),
                                         ("truncated", "fewer than the 8"),
                                         ("empty", "empty")])
def test_bad_cases_exit_non_zero(case, fault):
    proc, fig = run(os.path.join(CASES, case))
    assert proc.returncode != 0
    assert fig == {}
    assert fault in proc.stderr
