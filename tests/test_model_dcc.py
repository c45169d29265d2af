# Canceller parameter and settling tests

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_fit  # noqa: E402
import model_run  # noqa: E402
import model_settling  # noqa: E402
from model_fit import ModelBenchError  # noqa: E402

EXAMPLE = os.path.join(CASES, "model_params_example.txt")
RATE_MAX = 250.0
KNEE_A = 20e-6
LAG_HZ = 200e3
DC_POLE_HZ = 50.0


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def responses(figures, rate_of=lambda current: RATE_MAX * current / (current + KNEE_A)):
    """i / v = rate / ((s + p0) (1 + s / wl)) at each current of the figures."""
    freq = np.logspace(2, 6, 81)
    s = 2j * math.pi * freq
    result = {}
    for level in model_fit.dcc_levels(read_case("model_dcc_run.txt")):
        rate = rate_of(figures[f"current_{level}_a"])
        result[level] = (freq, rate / ((s + 2 * math.pi * DC_POLE_HZ) * (1 + s / (2 * math.pi * LAG_HZ))))
    return result


def dcc_names():
    return model_fit.dcc_figure_names(model_fit.dcc_levels(read_case("model_dcc_run.txt")))


def dcc_figures():
    return model_fit.read_figures(read_case("model_dcc_run.txt"), dcc_names(), "dcc")


def test_canceller_parameters_from_the_block():
    print("fitting the canceller laws to a known block response")
    figures = dcc_figures()
    params, deviations = model_fit.dcc_parameters(figures, responses(figures))
    assert params["dcc_offset_v"] == pytest.approx(0.5e-3, rel=1e-6)
    assert params["dcc_droop_ohm"] == pytest.approx(1.7, rel=1e-5)
    assert params["dcc_rate_a_per_vs"] == pytest.approx(RATE_MAX, rel=5e-3)
    assert params["dcc_knee_a"] == pytest.approx(KNEE_A, rel=1e-2)
    assert params["dcc_lag_hz"] == pytest.approx(LAG_HZ, rel=5e-3)
    assert params["dcc_off_a"] == pytest.approx(1.5e-10)
    assert params["rssi_scale_ohm"] == pytest.approx(1006.0, rel=1e-6)
    assert deviations["rate_fraction"] < 5e-3


def test_integrator_constant_that_falls_with_current_is_refused():
    print("an integrator constant falling with the current")
    figures = dcc_figures()
    with pytest.raises(ModelBenchError, match="does not rise and level off"):
        model_fit.dcc_parameters(figures, responses(figures, lambda current: 1e-3 / current))


def test_canceller_log_garbled_or_short_raises():
    print("a garbled and a short canceller log")
    with pytest.raises(ModelBenchError, match="rssi_50u_v is not a finite number"):
        model_fit.read_figures(read_case("model_dcc_garbled.txt"), dcc_names(), "dcc")
    short = read_case("model_dcc_run.txt").replace("off_a = 1.5e-10", "")
    with pytest.raises(ModelBenchError, match="no value for off_a"):
        model_fit.read_figures(short, dcc_names(), "dcc")


def test_settling_record_is_read_and_judged():
    print("reading a settling record within and beyond the limit")
    record = model_settling.read_settling(read_case("model_settling_run.txt"), "run")
    assert record["from_a"] == pytest.approx(10e-6)
    assert record["after"]["current_a"] == pytest.approx(99.74472916e-6)
    assert record["settling_s"] == pytest.approx(12.51e-6)
    assert model_settling.judge(record) == []
    record["settling_s"] = 25e-6
    assert "beyond 20 us" in model_settling.judge(record)[0]
    record["settling_s"] = None
    assert "did not settle" in model_settling.judge(record)[0]


@pytest.mark.parametrize("name, message", [
    ("model_settling_garbled.txt", "could not convert"),
    ("model_settling_truncated.txt", "stopped before its end line"),
])
def test_broken_settling_records_raise(name, message):
    print(f"reading {name}")
    with pytest.raises(ModelBenchError, match=message):
        model_settling.read_settling(read_case(name), name)


def test_model_settles_as_one_pole(tmp_path):
    print("a step on the model with a constant cutoff against ln(100) time constants")
    path = tmp_path / "one_pole.txt"
    text = read_case("model_params_example.txt")
    text = text.replace("dcc_knee_a = 22e-6", "dcc_knee_a = 1e-15").replace("dcc_lag_hz = 200e3", "dcc_lag_hz = 1e15")
    path.write_text(text)
    figures = model_run.model_figures(str(path), str(tmp_path))
    cutoff_hz = figures["model_zt_dc_ohm"] * 240.0 / (2 * math.pi)
    assert figures["model_dcc_cutoff_200ua_khz"] * 1e3 == pytest.approx(cutoff_hz, rel=1e-6)

    image = model_run.compile_model(str(tmp_path), [model_settling.TESTBENCH], "tb_model_settling", "settling")
    output = model_run.run_image(image, str(path), str(tmp_path / "settling.log"),
                                 ["+step_from_a=10e-6", "+step_to_a=100e-6"])
    record = model_settling.read_settling(output, "settling.log")
    assert record["settling_s"] == pytest.approx(math.log(100) / (2 * math.pi * cutoff_hz), abs=20e-9)
    assert record["after"]["current_a"] > record["before"]["current_a"]


def test_settling_run_needs_its_step(tmp_path):
    print("a settling run without the step's plusargs")
    image = model_run.compile_model(str(tmp_path), [model_settling.TESTBENCH], "tb_model_settling", "settling")
    with pytest.raises(ModelBenchError, match="give the step"):
        model_run.run_image(image, EXAMPLE, str(tmp_path / "settling.log"))
