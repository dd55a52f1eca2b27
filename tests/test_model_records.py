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


SPLIT = {"r_rc_ohm": 85.0, "c_rc_f": 1.66e-12, "c_cr_f": 1.34e-12, "c_crp_f": 0.42e-12,
         "r_cr_ohm": 80.0, "coupling_rf": 0.91, "coupling_lo": 0.88}


def test_port_errors_of_a_matched_pair():
    # equal time constants and couplings: equal amplitudes, 90 degrees apart
    tau = 1 / (2 * math.pi * 1.125e9)
    params = {"r_rc_ohm": 100.0, "c_rc_f": tau / 100, "c_cr_f": tau / 100,
              "c_crp_f": 0.0, "r_cr_ohm": 100.0, "coupling_rf": 0.9, "coupling_lo": 0.9}
    gain, phase = port_errors(params)
    assert gain == pytest.approx(0.0, abs=1e-9)
    assert phase == pytest.approx(90.0, abs=1e-9)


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
