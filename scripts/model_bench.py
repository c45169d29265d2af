#!/usr/bin/env python3
# Model agreement bench

import math
import os
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_fit
import model_run
from model_fit import ModelBenchError

ROOT = model_run.ROOT
DECKS = os.path.join(ROOT, "benches", "model")
PI_INPUT = os.path.join(ROOT, "benches", "pi_input.inc")

PI_FIGURES = ("photodiode_f", "pad_f", "coil_h", "coil_ohm", "esd_f", "input_v")
TIA_VECTORS = ("v_in", "v_n1", "v_n2", "v_out", "i_pi", "z_out", "v_fb", "i_fb_in", "i_fb_out")
DAC_FIGURES = ("source_zero_v", "source_full_v", "sink_zero_v", "sink_full_v")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelBenchError(f"{', '.join(missing)} not set; run through signoff sim or signoff run")
    return {name: os.environ[name] for name in names}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(name, env, levels=None, control=None, run_name=None):
    """Put the corner's models, the cells, the pi input, any levels as .param lines and any
    control values as .csparam lines under the deck's title line, run it in the bench's folder
    as run_name (the deck's name unless given) and return its log."""
    run_name = run_name or name
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        title, body = handle.read().split("\n", 1)
    deck = os.path.join(env["SIGNOFF_DIR"], run_name + ".sp")
    params = "".join(f".param {key}={value:.9g}\n" for key, value in (levels or {}).items())
    params += "".join(f".csparam {key}={value:.9g}\n" for key, value in (control or {}).items())
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
                     f".include {PI_INPUT}\n{params}{body}")

    start = cpu_seconds()
    result = subprocess.run(["ngspice", "-b", deck], cwd=env["SIGNOFF_DIR"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(env["SIGNOFF_DIR"], run_name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise ModelBenchError(f"{run_name}: ngspice exited with {result.returncode}, see {run_name}.log")
    model_fit.check_log(log, run_name)
    print(f"model: {run_name} ran in {cpu_seconds() - start:.1f} s of CPU")
    return log


def output_path(env, name):
    return os.path.join(env["SIGNOFF_DIR"], name)


def range_parameters(env, low):
    """TIA and DAC parameters of one gain range, named as in the model (low_ before the low
    range's), and the pi input as simulated with the TIA."""
    prefix, run = ("low_", "_low") if low else ("", "")
    levels = {"range_low": 1 if low else 0}
    params = {}

    # Main TIA with its loop opened
    log = run_deck("tia_open", env, levels, run_name="tia_open" + run)
    pi = model_fit.read_figures(log, PI_FIGURES, "tia_open" + run)
    freq, vectors = model_fit.read_wrdata(output_path(env, "tia_open.txt"), TIA_VECTORS)
    params.update({prefix + name: value for name, value in model_fit.tia_parameters(freq, vectors, signed_cf=low).items()})

    # DAC at its end codes
    log = run_deck("dac_lines", env, levels, run_name="dac_lines" + run)
    dac = model_fit.dac_parameters(model_fit.read_figures(log, DAC_FIGURES, "dac_lines" + run))
    params.update({prefix + name: value for name, value in dac.items()})
    return params, pi


def block_parameters(env):
    """Every model parameter, from the block simulations at this corner."""
    params, pi = range_parameters(env, low=False)
    params.update(c_pad_f=pi["photodiode_f"] + pi["pad_f"], l_coil_h=pi["coil_h"],
                  r_coil_ohm=pi["coil_ohm"], c_esd_f=pi["esd_f"])
    params.update(range_parameters(env, low=True)[0])

    log = run_deck("postamp", env)
    outputs = model_fit.read_figures(log, ("outp_v", "outn_v"), "postamp")
    freq, vectors = model_fit.read_wrdata(output_path(env, "postamp.txt"), ("v_inp", "v_diff"))
    params.update(model_fit.postamp_parameters(freq, vectors))

    log = run_deck("comparator", env)
    freq, vectors = model_fit.read_wrdata(output_path(env, "comparator_ac.txt"), ("v_gate",))
    figures = model_fit.read_figures(log, ("offset_v",), "comparator")
    params.update(model_fit.comparator_parameters(freq, vectors, figures))

    # Canceller alone, its output at the TIA's input level and its inputs about the outputs' level
    output_level = (outputs["outp_v"] + outputs["outn_v"]) / 2.0
    log = run_deck("dcc", env, {"vin_tia": pi["input_v"], "vout_cm": output_level})
    levels = model_fit.dcc_levels(log)
    figures = model_fit.read_figures(log, model_fit.dcc_figure_names(levels), "dcc")
    responses = {}
    for level in levels:
        freq, vectors = model_fit.read_wrdata(output_path(env, f"dcc_{level}.txt"), ("h",))
        responses[level] = (freq, vectors["h"])
    dcc, deviations = model_fit.dcc_parameters(figures, responses)
    params.update(dcc)
    print(f"model: canceller laws from {len(responses)} currents: balance within "
          f"{deviations['balance_v'] * 1e6:.1f} uV, integrator constant within "
          f"{deviations['rate_fraction'] * 100:.1f}%, lag spread {deviations['lag_fraction'] * 100:.1f}%, "
          f"RSSI scale within {deviations['rssi_fraction'] * 100:.2f}%")
    return params


def circuit_figures(env, low=False):
    """Midband transimpedance, bandwidth and RSSI reading of the whole path on transistors, in one
    gain range."""
    run_name = "path_low" if low else "path"
    log = run_deck("path", env, {"range_low": 1 if low else 0}, {"rssi_photo_a": model_run.RSSI_PHOTO_A},
                   run_name=run_name)
    freq, vectors = model_fit.read_wrdata(output_path(env, "path.txt"), ("zt",))
    midband = abs(model_fit.value_at(freq, vectors["zt"], model_fit.MIDBAND_HZ))
    rssi_v = model_fit.read_figures(log, ("rssi_v",), run_name)["rssi_v"]
    if rssi_v <= 0:
        raise ModelBenchError(f"{run_name}: RSSI of {rssi_v:.4g} V at {model_run.RSSI_PHOTO_A * 1e6:.0f} uA "
                              "is not positive")
    return (20.0 * math.log10(midband), model_fit.bandwidth_hz(freq, vectors["zt"]) / 1e6,
            model_run.rssi_reading_a(rssi_v) * 1e6)


def main():
    try:
        env = environment()
        corner = env["SIGNOFF_CORNER"]
        print(f"model: block simulations at {corner}")
        params = block_parameters(env)

        param_path = output_path(env, "model_params.txt")
        model_run.write_parameters(param_path, params,
                                   [f"Model parameters at {corner} from the block simulations of scripts/model_bench.py"])
        print(f"model: parameters written to {param_path}")
        model = model_run.model_figures(param_path, env["SIGNOFF_DIR"])

        print("model: whole signal path on transistors, in each range")
        circuit_zt, circuit_bw, circuit_rssi = circuit_figures(env)
        circuit_zt_low, circuit_bw_low, _ = circuit_figures(env, low=True)
        if model["model_rssi_ua"] <= 0:
            raise ModelBenchError(f"model RSSI reading of {model['model_rssi_ua']:.4g} uA is not positive")
    except ModelBenchError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    for name in model_run.PARAMETER_NAMES:
        print(f"{name} = {params[name]:.6g}")
    for name in model_run.MODEL_FIGURES + ("model_rssi_ua",):
        print(f"{name} = {model[name]:.6g}")
    print(f"circuit_zt_dbohm = {circuit_zt:.6g}")
    print(f"circuit_bw_mhz = {circuit_bw:.6g}")
    print(f"circuit_rssi_ua = {circuit_rssi:.6g}")
    print(f"circuit_zt_low_dbohm = {circuit_zt_low:.6g}")
    print(f"circuit_bw_low_mhz = {circuit_bw_low:.6g}")

    # Judge the worse of the two ranges
    error_high = abs(model["model_zt_dbohm"] - circuit_zt)
    error_low = abs(model["model_zt_low_dbohm"] - circuit_zt_low)
    print(f"zt_error_high_db = {error_high:.6g}")
    print(f"zt_error_low_db = {error_low:.6g}")
    print(f"zt_error_db = {max(error_high, error_low):.6g}")
    print(f"rssi_error_db = {abs(20.0 * math.log10(model['model_rssi_ua'] / circuit_rssi)):.6g}")
    print(f"model: {cpu_seconds():.1f} s of CPU in simulators and the model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
