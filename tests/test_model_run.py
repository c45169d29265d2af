# Model run and parameter file tests

import math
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


def test_canceller_figures_from_the_example(tmp_path):
    print("RSSI reading at the check's photocurrent and the cutoff at 200 uA, against hand sums")
    figures = model_run.model_figures(EXAMPLE, str(tmp_path))
    zt_ohm = figures["model_zt_dc_ohm"]
    assert 20 * math.log10(zt_ohm) == pytest.approx(figures["model_zt_dbohm"], abs=0.05)
    balance_a = (model_run.RSSI_PHOTO_A * zt_ohm - 0.5e-3) / (zt_ohm + 1.7)
    assert figures["model_rssi_ua"] == pytest.approx(1000 * balance_a * 10 / 10e3 * 1e6, rel=1e-6)

    w0 = zt_ohm * 240 * 200e-6 / (200e-6 + 22e-6)
    wl = 2 * math.pi * 200e3
    b = 1 + 2 * w0 / wl
    w = math.sqrt((-b + math.sqrt(b * b + 4 * w0 * w0 / (wl * wl))) * wl * wl / 2)
    assert figures["model_dcc_cutoff_200ua_khz"] == pytest.approx(w / (2 * math.pi) / 1e3, rel=1e-6)
    assert figures["model_dcc_cutoff_5ua_khz"] < figures["model_dcc_cutoff_200ua_khz"] / 3


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("rssi_scale_ohm = 1000\n", ""), "rssi_scale_ohm missing"),
    (lambda text: text + "dcc_knee_a = 22e-6\n", "dcc_knee_a given twice"),
    (lambda text: text + "dcc_gain = 3\n", "unknown parameter dcc_gain"),
])
def test_model_run_fails_on_a_broken_canceller_parameter(tmp_path, change, message):
    print(f"a parameter file that must stop the model: {message}")
    path = tmp_path / "broken.txt"
    with open(EXAMPLE) as handle:
        path.write_text(change(handle.read()))
    with pytest.raises(ModelBenchError, match=message):
        model_run.model_figures(str(path), str(tmp_path))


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
