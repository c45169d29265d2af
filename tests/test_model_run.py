# Model run and parameter file tests

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPTS = os.path.join(HERE, "..", "scripts")
sys.path.insert(0, SCRIPTS)

import model_run  # noqa: E402
from model_fit import ModelBenchError  # noqa: E402

EXAMPLE = os.path.join(CASES, "model_params_example.txt")


def test_parameter_names_follow_the_model():
    with open(model_run.MODEL_SOURCE) as handle:
        source = handle.read()
    names = re.findall(r'^\s*\d+:\s*return "(\w+)";', source, re.MULTILINE)
    assert tuple(names) == model_run.PARAMETER_NAMES


def test_parameter_file_round_trip(tmp_path):
    params = model_run.read_parameters(EXAMPLE)
    path = tmp_path / "params.txt"
    model_run.write_parameters(str(path), params, ["written by a test"])
    assert model_run.read_parameters(str(path)) == pytest.approx(params, rel=1e-9)


def test_model_figures_from_the_example(tmp_path):
    figures = model_run.model_figures(EXAMPLE, str(tmp_path))
    assert 60 < figures["model_zt_dbohm"] < 75
    assert 500 < figures["model_bw_mhz"] < 3000
    assert figures["model_dac_source_lsb_mv"] == pytest.approx(90 / 511, rel=1e-5)


def test_model_run_fails_on_a_missing_parameter_file(tmp_path):
    with pytest.raises(ModelBenchError, match="cannot open parameter file"):
        model_run.model_figures(str(tmp_path / "none.txt"), str(tmp_path))


def test_model_run_fails_on_a_garbled_parameter_file(tmp_path):
    with pytest.raises(ModelBenchError, match="2k is not a number for rf_ohm"):
        model_run.model_figures(os.path.join(CASES, "model_params_garbled.txt"), str(tmp_path))


def test_model_run_fails_on_a_short_parameter_file(tmp_path):
    path = tmp_path / "short.txt"
    with open(EXAMPLE) as handle:
        path.write_text("".join(line for line in handle if not line.startswith("c_fb_f")))
    with pytest.raises(ModelBenchError, match="c_fb_f missing"):
        model_run.model_figures(str(path), str(tmp_path))


def test_model_bench_fails_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "model_bench.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
