#!/usr/bin/env python3
# Model parameters at each corner, as a datasheet table

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_run
from model_fit import ModelBenchError

# Name, description, unit, scale from the file's SI value
ROWS = (
    ("c_pad_f", "Photodiode and pad", "fF", 1e15),
    ("l_coil_h", "Coil", "nH", 1e9),
    ("r_coil_ohm", "Coil series resistance", "Ω", 1.0),
    ("c_esd_f", "Protection", "fF", 1e15),
    ("c_in_f", "TIA input capacitance", "fF", 1e15),
    ("rf_ohm", "Feedback resistor Rf", "Ω", 1.0),
    ("cf_f", "Feedback capacitance Cf", "fF", 1e15),
    ("stage1_gain", "Stage 1 gain", "", 1.0),
    ("stage2_gain", "Stage 2 gain", "", 1.0),
    ("stage3_gain", "Stage 3 gain", "", 1.0),
    ("stage1_pole_hz", "Stage 1 pole", "GHz", 1e-9),
    ("stage2_pole_hz", "Stage 2 pole", "GHz", 1e-9),
    ("stage3_pole_hz", "Stage 3 pole", "GHz", 1e-9),
    ("stage3_output_ohm", "Stage 3 output resistance", "Ω", 1.0),
    ("c_fb_f", "Feedback node capacitance", "fF", 1e15),
    ("postamp_gain", "Post-amplifier gain", "", 1.0),
    ("postamp_pole_hz", "Post-amplifier pole", "GHz", 1e-9),
    ("dac_source_zero_v", "DAC sourcing, output at magnitude 0", "mV", 1e3),
    ("dac_source_range_v", "DAC sourcing range", "mV", 1e3),
    ("dac_sink_zero_v", "DAC sinking, output at magnitude 0", "mV", 1e3),
    ("dac_sink_range_v", "DAC sinking range", "mV", 1e3),
    ("comparator_offset_v", "Comparator offset, no mismatch", "mV", 1e3),
    ("comparator_tau_s", "Comparator input time constant", "ns", 1e9),
    ("dcc_offset_v", "Canceller balance at zero current", "mV", 1e3),
    ("dcc_droop_ohm", "Canceller balance rise per current", "mV/mA", 1.0),
    ("dcc_rate_a_per_vs", "Canceller integrator constant, high current", "A/(V s)", 1.0),
    ("dcc_knee_a", "Canceller current at half that constant", "µA", 1e6),
    ("dcc_lag_hz", "Canceller lag pole", "kHz", 1e-3),
    ("dcc_off_a", "Canceller off current", "nA", 1e9),
    ("rssi_scale_ohm", "RSSI pin voltage per canceller current", "kΩ", 1e-3),
)

# The low range's rows, after the high range's
ROWS += tuple(("low_" + name, text + ", low range", unit, scale)
              for name, text, unit, scale in ROWS if "low_" + name in model_run.PARAMETER_NAMES)


def table(paths):
    """Markdown table, one column a parameter file, named after the file."""
    if not paths:
        raise ModelBenchError("no parameter files given")
    names = [os.path.splitext(os.path.basename(path))[0] for path in paths]
    columns = [model_run.read_parameters(path) for path in paths]
    if len(ROWS) != len(model_run.PARAMETER_NAMES):
        raise ModelBenchError("the table does not list every model parameter")
    lines = ["| Parameter | Unit | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    for key, text, unit, scale in ROWS:
        values = " | ".join(f"{column[key] * scale:.4g}" for column in columns)
        lines.append(f"| {text} | {unit} | {values} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Model parameters at each corner, as a table")
    parser.add_argument("files", nargs="*", help="parameter files, e.g. model/params/tt.txt")
    args = parser.parse_args()
    print("model_params_table: reading " + ", ".join(args.files), file=sys.stderr)
    try:
        print(table(args.files))
    except ModelBenchError as error:
        print(f"model_params_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
