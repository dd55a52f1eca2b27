# =============================================================================
# test_datasheet.py  Jitter arithmetic and inputs of the datasheet
# =============================================================================

import importlib.util
import math
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("datasheet", os.path.join(ROOT, "doc", "datasheet.py"))
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_random_jitter_matches_the_noise_bench():
    # noise bench at tt: 2233.83 uV rms, printed as 632.044 fs at 500 mVpp and 2.25 GHz
    sigma = datasheet.random_jitter_s(2233.83e-6, 2.25e9, 0.5)
    assert sigma == pytest.approx(632.044e-15, rel=1e-4)


def test_leak_jitter():
    # 20 dBc leaves e = 0.1, and 0.1 / (pi 2.5 GHz) = 12.73 ps
    assert datasheet.leak_jitter_pp_s(20.0, 2.5e9) == pytest.approx(12.732e-12, rel=1e-4)
    assert datasheet.leak_jitter_pp_s(40.0, 2.5e9) == pytest.approx(1.2732e-12, rel=1e-4)


def test_dc_jitter():
    # 1 mV on a 500 mVpp sine at 2 GHz: 2 mV / (2 pi 2 GHz 250 mV) = 0.6366 ps
    assert datasheet.dc_jitter_s(1e-3, 2e9, 0.5) == pytest.approx(0.63662e-12, rel=1e-4)


def test_worst_tone_of_band_runs(tmp_path):
    folder = tmp_path / "band" / "ss_hot_sample_2"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(
        "vout_2f_vpp_1000mhz = 0.5\nfund_supp_dbc_1000mhz = 30\ndc_running_mv_1000mhz = 1\n"
        "vout_2f_vpp_1250mhz = 0.4\nfund_supp_dbc_1250mhz = 24\ndc_running_mv_1250mhz = 0.5\n")
    leak, dc = datasheet.deterministic(tmp_path, ["ss_hot sample 2"])
    assert leak[1:3] == ("ss_hot sample 2", 2.5e9)
    assert leak[0] == pytest.approx(10 ** (-24 / 20) / (math.pi * 2.5e9))
    assert dc[2] == 2.0e9 and dc[0] == pytest.approx(0.63662e-12, rel=1e-4)


def write_band(spec, where, tones):
    folder = spec / "band" / where
    folder.mkdir(parents=True)
    lines = []
    for mhz, (vpp, supp, dc, duty) in tones.items():
        lines += [f"vout_2f_vpp_{mhz}mhz = {vpp}", f"fund_supp_dbc_{mhz}mhz = {supp}",
                  f"dc_running_mv_{mhz}mhz = {dc}", f"duty_error_signed_pct_{mhz}mhz = {duty}"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_band_edges_take_the_outer_tones(tmp_path):
    write_band(tmp_path, "tt", {1000: (0.6, 50, 1.0, 0.5), 1125: (0.1, 10, 9.0, 9.0),
                                1250: (0.4, 40, -2.0, -1.5)})
    rows = datasheet.band_edges(tmp_path, ["tt"])
    assert rows == [["tt", 1000, 0.6, 50, 1.0, 0.5], ["tt", 1250, 0.4, 40, -2.0, -1.5]]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_grid_worst_picks_each_figure(tmp_path, order):
    tones = {"a": {1000: (0.3, 45, 0.5, 0.1), 1250: (0.5, 38, 0.2, -3.0)},
             "b": {1000: (0.6, 50, -2.5, 0.2), 1250: (0.4, 41, 0.1, 0.3)}}
    for where in order:
        write_band(tmp_path, where, tones[where])
    # least 2f and least suppression at a, most |DC| at b, most |duty| at a
    rows = datasheet.grid_worst(datasheet.band_edges(tmp_path, list(order)))
    assert [row[:2] for row in rows] == [["a", 1000], ["a", 1250], ["b", 1000], ["b", 1250]]
    tones["b"][1000] = (0.2, 50, -2.5, 0.2)
    (tmp_path / "band").rename(tmp_path / "old")
    for where in order:
        write_band(tmp_path, where, tones[where])
    rows = datasheet.grid_worst(datasheet.band_edges(tmp_path, list(order)))
    assert [row[:2] for row in rows] == [["b", 1000], ["b", 1250], ["a", 1000], ["a", 1250]]


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_run_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc" / "datasheet.rst"
    assert datasheet.main([str(tmp_path / "build"), "--out", str(out)]) == 2
    assert "report.json: file is missing" in capsys.readouterr().err
    assert not out.parent.exists()


def test_band_edges_need_the_duty_error(tmp_path):
    folder = tmp_path / "band" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("vout_2f_vpp_1000mhz = 0.5\nfund_supp_dbc_1000mhz = 30\n"
                                     "dc_running_mv_1000mhz = 1\n")
    with pytest.raises(datasheet.DatasheetError, match="duty_error_signed_pct_1000mhz"):
        datasheet.band_edges(tmp_path, ["tt"])


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idd_static_ma = 4.45769\njitter_fs_at_500mvpp = 632.044\n")
    with pytest.raises(datasheet.DatasheetError, match="vn_out_rms_uv"):
        datasheet.printed(log, "vn_out_rms_uv")


def test_runs_are_named_by_command_and_commit(tmp_path):
    args = type("Args", (), {name: tmp_path / "elsewhere" / name
                             for name in ("signoff", "gilbert", "corners", "model")})()
    info = {"commit": "abc1234", "started": "2026-01-01 00:00 UTC"}
    data = {"commit": "abc1234", "verdict": "PASS", "gilbert_verdict": "PASS",
            "grid_info": info, "model_info": info, "records": {"grid": info, "model": info}}
    text = "\n".join(datasheet.runs_section(args, data))
    assert "abc1234" in text and "signoff run signoff/nonda.toml" in text
    assert "elsewhere" not in text and str(tmp_path) not in text
