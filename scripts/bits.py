#!/usr/bin/env python3
# Receiver bench bit errors

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import linkmeas
import prbs


def main():
    parser = argparse.ArgumentParser(description="Bit errors of a PRBS7 run sliced at its mean")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--wave", default="rx_wave.txt")
    parser.add_argument("--meta", default="rx_meta.txt")
    args = parser.parse_args()

    try:
        meta = linkmeas.read_meta(os.path.join(args.dir, args.meta))
        bits = prbs.two_patterns()
        if int(meta.get("bits", -1)) != len(bits):
            raise linkmeas.MeasurementError(f"deck sent {meta.get('bits')} bits, the pattern has {len(bits)}")

        # Count every bit as wrong when the trim did not finish, because the code on the pins is not valid
        if meta["done"] < 0.5:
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
