#!/usr/bin/env python3
# Bit errors after a change of gain range

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import linkmeas
import prbs

SETTLE = 100e-9
FAILURES = (linkmeas.MeasurementError, KeyError)


def measure(folder, wave, meta_name):
    """Errors and the step of the output's mean over the bits from SETTLE after the change,
    sliced at the balance that the deck read before it."""
    bits = prbs.two_patterns()
    meta = linkmeas.read_pattern_run(folder, meta_name, bits)
    for key in ("switch", "balance"):
        if key not in meta:
            raise linkmeas.MeasurementError(f"{meta_name}: no {key}")
    time, value = linkmeas.read_wave(os.path.join(folder, wave))
    ui, start = meta["ui"], meta["start"]

    # Count from the first bit that starts SETTLE or more after the change
    first = math.ceil((meta["switch"] + SETTLE - start) / ui - 1e-6)
    errors, delay, counted = linkmeas.errors_from_bit(time, value, bits, ui, start, meta["balance"], first)

    # Average over the counted bits at the sampling phase found
    begin = start + delay - ui / 2 + first * ui
    stop = start + delay + ui * (len(bits) - 0.5)
    step = linkmeas.mean_level(time, value, begin, stop) - meta["balance"]
    return errors, step, first, counted, delay


def main():
    args = linkmeas.run_arguments("Bit errors after a change of gain range, sliced at the mean before it",
                                  "range_switch_wave.txt", "range_switch_meta.txt")
    print("range_switch: reading the run")
    try:
        errors, step, first, counted, delay = measure(args.dir, args.wave, args.meta)
    except FAILURES as error:
        print(f"range_switch: measurement failed: {error}", file=sys.stderr)
        return 1
    print(f"range_switch: bits {first} to {first + counted - 1} counted, sampling delay {delay * 1e12:.1f} ps")
    print(f"mean_step_mv = {abs(step) * 1e3:.4f}")
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
