#!/usr/bin/env python3
# Receiver bench bit errors

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import linkmeas
import prbs


def main():
    args = linkmeas.run_arguments("Bit errors of a PRBS7 run sliced at its mean", "rx_wave.txt", "rx_meta.txt",
                                  [("--no-trim", "the deck holds code 0 and runs no trim, so it writes no done")])

    try:
        bits = prbs.two_patterns()
        meta = linkmeas.read_pattern_run(args.dir, args.meta, bits)

        # Count every bit as wrong when the trim did not finish, because the code on the pins is not valid
        if args.no_trim:
            print("bits: no trim, code 0 held by the deck")
        elif meta["done"] < 0.5:
            print("bits: trim did not finish before the pattern")
            print(f"errors = {len(bits)}")
            return 0

        time, value = linkmeas.read_wave(os.path.join(args.dir, args.wave))
        errors, delay, threshold = linkmeas.bit_errors(time, value, bits, meta["ui"], meta["start"])
        print(f"bits: slicer at {threshold * 1e3:.3f} mV, sampling delay {delay * 1e12:.1f} ps")
        print(f"errors = {errors}")
    except (linkmeas.MeasurementError, KeyError) as error:
        print(f"bits: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
