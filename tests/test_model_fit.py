# Model parameter extraction tests

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_fit  # noqa: E402
from model_fit import ModelBenchError  # noqa: E402

TIA_VECTORS = ("v_in", "v_n1", "v_n2", "v_out", "i_pi", "z_out", "v_fb", "i_fb_in", "i_fb_out")
DAC_FIGURES = ("source_zero_v", "source_full_v", "sink_zero_v", "sink_full_v")


def case(name):
    return os.path.join(CASES, name)


def read_log(name):
    with open(case(name)) as handle:
        return handle.read()


def test_three_pole_fit_returns_gain_and_poles():
    freq, vectors = model_fit.read_wrdata(case("model_three_pole.txt"), ("h",))
    gain, poles = model_fit.fit_poles(freq, vectors["h"], 3)
    assert gain == pytest.approx(-5.2, rel=1e-5)
    assert poles == pytest.approx([1.2e9, 3e9, 7e9], rel=1e-4)


def test_complex_poles_are_refused():
    freq = np.logspace(6, 10, 200)
    peaked = 2.0 / (1 + 1j * freq / (2 * 2e9) - (freq / 2e9) ** 2)
    with pytest.raises(ModelBenchError, match="complex poles"):
        model_fit.fit_poles(freq, peaked, 2)


def test_tia_parameters_from_the_opened_loop():
    freq, vectors = model_fit.read_wrdata(case("model_tia_open.txt"), TIA_VECTORS)
    params = model_fit.tia_parameters(freq, vectors)
    expected = {
        "stage1_gain": 1.8, "stage2_gain": 1.7, "stage3_gain": 1.6,
        "stage1_pole_hz": 4e9, "stage2_pole_hz": 2.5e9, "stage3_pole_hz": 3e9,
        "rf_ohm": 2000.0, "cf_f": 25e-15, "c_in_f": 60e-15, "c_fb_f": 45e-15,
        "stage3_output_ohm": 700.0,
    }
    for name, value in expected.items():
        assert params[name] == pytest.approx(value, rel=1e-4), name


def lagging_feedback(freq, vectors, cf_f):
    """The opened loop with the feedback path replaced by 2 kohm and a capacitance of cf_f."""
    changed = dict(vectors)
    changed["i_fb_in"] = -(1.0 / 2000.0 + 2j * np.pi * freq * cf_f) * vectors["v_fb"]
    return changed


def test_negative_cf_only_where_signed():
    freq, vectors = model_fit.read_wrdata(case("model_tia_open.txt"), TIA_VECTORS)
    lagging = lagging_feedback(freq, vectors, -6e-15)
    params = model_fit.tia_parameters(freq, lagging, signed_cf=True)
    assert params["cf_f"] == pytest.approx(-6e-15, rel=1e-3)
    assert params["rf_ohm"] == pytest.approx(2000.0, rel=1e-4)
    with pytest.raises(ModelBenchError, match="cf_f"):
        model_fit.tia_parameters(freq, lagging)


def test_non_inverting_stage_is_refused():
    freq, vectors = model_fit.read_wrdata(case("model_tia_open.txt"), TIA_VECTORS)
    vectors["v_out"] = -vectors["v_out"]
    with pytest.raises(ModelBenchError, match="stage 3 is not inverting"):
        model_fit.tia_parameters(freq, vectors)


def test_garbled_response_raises():
    with pytest.raises(ModelBenchError, match="not 19 finite numbers"):
        model_fit.read_wrdata(case("model_tia_open_garbled.txt"), TIA_VECTORS)


def test_missing_response_raises(tmp_path):
    with pytest.raises(ModelBenchError, match="cannot read"):
        model_fit.read_wrdata(str(tmp_path / "tia_open.txt"), TIA_VECTORS)


def test_response_with_other_vectors_raises():
    with pytest.raises(ModelBenchError, match="columns"):
        model_fit.read_wrdata(case("model_three_pole.txt"), ("v_gate",))


def test_dac_lines_from_the_log():
    log = read_log("model_dac_lines_run.txt")
    model_fit.check_log(log, "dac_lines")
    params = model_fit.dac_parameters(model_fit.read_figures(log, DAC_FIGURES, "dac_lines"))
    assert params["dac_source_range_v"] == pytest.approx(0.106574 - 3.39623e-08)
    assert params["dac_sink_range_v"] == pytest.approx(0.109255 - 3.38559e-08)
    assert params["dac_sink_zero_v"] == pytest.approx(-3.38559e-08)


def test_dac_sign_swapped_raises():
    figures = {"source_zero_v": 0.0, "source_full_v": -0.1, "sink_zero_v": 0.0, "sink_full_v": 0.1}
    with pytest.raises(ModelBenchError, match="not upwards"):
        model_fit.dac_parameters(figures)


def test_ngspice_error_in_the_log_raises():
    with pytest.raises(ModelBenchError, match="no such vector"):
        model_fit.check_log(read_log("model_dac_lines_error.txt"), "dac_lines")


def test_missing_figure_raises():
    with pytest.raises(ModelBenchError, match="no value for sink_zero_v"):
        model_fit.read_figures(read_log("model_dac_lines_error.txt"), DAC_FIGURES, "dac_lines")


def test_bandwidth_of_one_pole():
    freq = np.logspace(6, 10, 400)
    response = 1000.0 / (1 + 1j * freq / 1e9)
    assert model_fit.bandwidth_hz(freq, response) == pytest.approx(1e9, rel=5e-3)
