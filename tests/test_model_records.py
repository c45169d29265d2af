# Trim records summary tests

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_records  # noqa: E402
import model_run  # noqa: E402
from model_fit import ModelBenchError  # noqa: E402

PARAMS = model_run.read_parameters(os.path.join(CASES, "model_params_example.txt"))


def summary_of(name):
    with open(os.path.join(CASES, name)) as handle:
        _, trims, unfinished = model_records.read_records(handle.read(), name)
    return model_records.summarize(trims, unfinished, PARAMS)


@pytest.mark.parametrize("name, residual_mv, offset_mv", [
    ("model_records_worst_low.txt", -0.17, -80.0),
    ("model_records_worst_high.txt", 0.175, 80.0),
])
def test_worst_residual_inside_the_range(name, residual_mv, offset_mv):
    summary = summary_of(name)
    assert summary["worst"]["residual_mv"] == pytest.approx(residual_mv)
    assert summary["worst"]["offset_mv"] == pytest.approx(offset_mv)
    assert summary["inside"] == 4
    assert summary["non_monotonic"] == 0
    assert summary["below"]["at_full_scale"] == summary["below"]["count"] == 1
    assert summary["above"]["at_full_scale"] == summary["above"]["count"] == 1
    assert summary["failures"] == []


def test_faults_in_the_records_are_listed():
    summary = summary_of("model_records_faulty.txt")
    assert summary["unfinished"] == 1
    assert summary["non_monotonic"] == 1
    assert summary["worst"]["residual_mv"] == pytest.approx(-1.2)
    assert summary["above"]["at_full_scale"] == 0
    failures = " / ".join(summary["failures"])
    assert "did not finish" in failures
    assert "non-monotonic" in failures
    assert "exceeds 1 LSB" in failures
    assert "away from code 1023" in failures


def test_signed_code():
    assert model_records.signed_code(0) == 0
    assert model_records.signed_code(512) == 0
    assert model_records.signed_code(511) == -511
    assert model_records.signed_code(1023) == 511


def test_garbled_records_raise():
    with pytest.raises(ModelBenchError, match="invalid literal"):
        summary_of("model_records_garbled.txt")


def test_truncated_records_raise():
    with pytest.raises(ModelBenchError, match="stopped before its last offset"):
        summary_of("model_records_truncated.txt")
