#!/usr/bin/env python3
# Receiver model parameter files and runs in Icarus

import math
import os
import subprocess

from model_fit import ModelBenchError, read_figures

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
MODEL_SOURCE = os.path.join(ROOT, "model", "rhotik_rx.sv")
FIGURES_SOURCE = os.path.join(ROOT, "model", "rhotik_rx_figures.sv")

# In the order of load_parameters in the model
PARAMETER_NAMES = (
    "c_pad_f",
    "l_coil_h",
    "r_coil_ohm",
    "c_esd_f",
    "c_in_f",
    "rf_ohm",
    "cf_f",
    "stage1_gain",
    "stage2_gain",
    "stage3_gain",
    "stage1_pole_hz",
    "stage2_pole_hz",
    "stage3_pole_hz",
    "stage3_output_ohm",
    "c_fb_f",
    "postamp_gain",
    "postamp_pole_hz",
    "dac_source_zero_v",
    "dac_source_range_v",
    "dac_sink_zero_v",
    "dac_sink_range_v",
    "comparator_offset_v",
    "comparator_tau_s",
    "dcc_offset_v",
    "dcc_droop_ohm",
    "dcc_rate_a_per_vs",
    "dcc_knee_a",
    "dcc_lag_hz",
    "dcc_off_a",
    "rssi_scale_ohm",
)

# The low range's TIA and DAC parameters, named after the high range's, in the model's order
PARAMETER_NAMES += tuple("low_" + name for name in PARAMETER_NAMES[4:15] + PARAMETER_NAMES[17:21])

# RSSI check, read by the host as ten times the pin current into 10 kohm
RSSI_PHOTO_A = 50e-6
RSSI_LOAD_OHM = 10.0e3
RSSI_RATIO = 10.0

MODEL_FIGURES = ("model_zt_dbohm", "model_bw_mhz", "model_dac_source_lsb_mv", "model_dac_sink_lsb_mv",
                 "model_zt_dc_ohm", "model_dcc_cutoff_5ua_khz", "model_dcc_cutoff_200ua_khz", "model_rssi_v",
                 "model_zt_low_dbohm", "model_bw_low_mhz", "model_dac_source_lsb_low_mv",
                 "model_dac_sink_lsb_low_mv")


def rssi_reading_a(rssi_v):
    return RSSI_RATIO * rssi_v / RSSI_LOAD_OHM


def write_parameters(path, params, comments=()):
    """One "name = value" line for each parameter, after "#" comment lines."""
    missing = [name for name in PARAMETER_NAMES if name not in params]
    unknown = [name for name in params if name not in PARAMETER_NAMES]
    if missing or unknown:
        raise ModelBenchError(f"parameters missing: {missing}, unknown: {unknown}")
    lines = [f"# {comment}" for comment in comments]
    for name in PARAMETER_NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise ModelBenchError(f"{name} is not finite")
        lines.append(f"{name} = {value:.9e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters of a file written by write_parameters."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelBenchError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped and not stripped.startswith("#") and "=" not in stripped:
            raise ModelBenchError(f"{path}:{number}: not a parameter line: {stripped[:60]!r}")
    return read_figures(text, PARAMETER_NAMES, path)


def compile_model(work_dir, sources, top, name):
    """Compile the model with a top of its own into work_dir/name.vvp."""
    image = os.path.join(work_dir, name + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, MODEL_SOURCE] + list(sources)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(image):
        raise ModelBenchError(f"iverilog failed for {top}: {(result.stderr or result.stdout).strip()[:400]}")
    return image


def run_image(image, param_path, log_path, plusargs=()):
    """Run a compiled model and return its output; a $fatal or an error fails."""
    command = ["vvp", "-n", image, f"+rhotik_params={param_path}"] + list(plusargs)
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(output)
    for line in output.splitlines():
        if line.startswith(("FATAL", "ERROR", "Error")):
            raise ModelBenchError(f"model run stopped: {line.strip()[:200]}")
    if result.returncode != 0:
        raise ModelBenchError(f"model run exited with {result.returncode}: {output.strip()[-200:]}")
    return output


def model_figures(param_path, work_dir):
    """The model's midband transimpedance, bandwidth, DAC steps, canceller cutoffs and RSSI
    reading for one parameter file."""
    image = compile_model(work_dir, [FIGURES_SOURCE], "rhotik_rx_figures", "rhotik_rx_figures")
    output = run_image(image, param_path, os.path.join(work_dir, "rhotik_rx_figures.log"),
                       [f"+rssi_photo_a={RSSI_PHOTO_A:.9g}"])
    figures = read_figures(output, MODEL_FIGURES, "model run")
    figures["model_rssi_ua"] = rssi_reading_a(figures["model_rssi_v"]) * 1e6
    return figures
