#!/usr/bin/env python3
# Eye bench measurements

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import linkmeas
import prbs


def main():
    args = linkmeas.run_arguments("Eye opening and pulse-width distortion of a PRBS7 run", "eye_wave.txt", "eye_meta.txt")

    try:
        bits = prbs.two_patterns()
        meta = linkmeas.read_pattern_run(args.dir, args.meta, bits)
        time, value = linkmeas.read_wave(os.path.join(args.dir, args.wave))
        print(f"eye: {len(time)} samples, pattern at {meta['start']:.3e} s")

        opening, delay = linkmeas.eye_opening(time, value, bits, meta["ui"], meta["start"])
        print(f"eye: best sampling delay {delay * 1e12:.1f} ps")
        print(f"eye_mv = {opening * 1e3:.4f}")

        distortion = linkmeas.pulse_width_distortion(time, value, bits, meta["ui"], meta["start"], delay)
        print(f"eye: signed pulse-width distortion {distortion * 100:+.3f} % (positive: ones wider)")
        print(f"pwd_pct = {abs(distortion) * 100:.4f}")
    except (linkmeas.MeasurementError, KeyError) as error:
        print(f"eye: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
