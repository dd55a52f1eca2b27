# =============================================================================
# test_model_records.py  Inputs of the long model records
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from model.records import RecordError, port_errors, read_params, sigmas
from model.report import transistor_seeds

CASES = Path(__file__).parent / "cases"


def test_params_are_read(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("c_cr_f = 1.336e-12\ngain_conversion = -0.0256\n")
    assert read_params(path) == {"c_cr_f": 1.336e-12, "gain_conversion": -0.0256}


@pytest.mark.parametrize("text", ["", "c_cr_f 1.3e-12\n", "c_cr_f = nan\n", "c_cr_f = 1.3p\n"])
def test_params_refuse_garbled_files(tmp_path, text):
    path = tmp_path / "model_params.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_params(path)


def test_params_refuse_a_missing_file(tmp_path):
    with pytest.raises(RecordError):
        read_params(tmp_path / "absent.txt")


SPLIT = {"r_rc_ohm": 1310.0, "c_rc_node_f": 17e-15, "c_rc_f": 1.6e-12,
         "r_feed_ohm": 1870.0, "c_rf_gate_f": 195e-15, "c_cr_f": 203e-15,
         "r_cr_ohm": 631.0, "c_crp_f": 196e-15, "c_split_f": 5.4e-15}


def test_port_errors_of_a_matched_pair():
    # equal time constants with the corner at the tone: equal amplitudes,
    # 90 degrees apart
    tau = 1 / (2 * math.pi * 1.125e9)
    params = {"r_rc_ohm": 100.0, "c_rc_node_f": 0.0, "c_rc_f": 1.0, "r_feed_ohm": 1e12,
              "c_rf_gate_f": tau / 100, "c_cr_f": tau / 100, "c_crp_f": 0.0,
              "r_cr_ohm": 100.0}
    gain, phase = port_errors(params)
    assert gain == pytest.approx(0.0, abs=1e-6)
    assert phase == pytest.approx(90.0, abs=1e-6)


def test_sigmas_of_synthetic_samples():
    rng = np.random.default_rng(1)
    samples = []
    for _ in range(4000):
        sample = dict(SPLIT)
        sample["offset_rf_v"] = rng.normal(0, 1.5e-3)
        sample["offset_quad_a_v"] = rng.normal(0, 1.0e-3)
        sample["imbalance_out"] = rng.normal(0, 0.01)
        sample["offset_out_v"] = rng.normal(0, 4e-3)
        samples.append(sample)
    got = sigmas(samples)
    assert got["offset_rf_v"] == pytest.approx(1.5e-3, rel=0.05)
    # each quad pair carries sqrt(2) times the sigma of their mean
    assert got["offset_quad_a_v"] == pytest.approx(1.0e-3 * math.sqrt(2), rel=0.05)
    assert got["offset_out_v"] == pytest.approx(4e-3, rel=0.05)
    assert got["port_gain_error_db"] == pytest.approx(0.0, abs=1e-12)


def test_sigmas_refuse_too_few_samples():
    with pytest.raises(RecordError):
        sigmas([dict(SPLIT, offset_rf_v=0, offset_quad_a_v=0, imbalance_out=0,
                     offset_out_v=0)] * 3)


def test_transistor_seeds_in_sample_order():
    seeds = transistor_seeds(CASES / "corners_ok" / "grid" / "spec" / "values.csv")
    assert seeds == [31.2, 22.4, 28.9]


def test_transistor_seeds_of_a_missing_record(tmp_path):
    assert transistor_seeds(tmp_path / "values.csv") == []
