#!/usr/bin/env python3
# Eye bench measurements

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import linkmeas
import prbs

FAILURES = (linkmeas.MeasurementError, KeyError)


def report_failure(what, error):
    print(f"eye: {what} failed: {error}", file=sys.stderr)


def main():
    args = linkmeas.run_arguments("Eye opening, pulse-width distortion, jitter and bit errors of a PRBS7 run",
                                  "eye_wave.txt", "eye_meta.txt")

    # Read the run
    try:
        bits = prbs.two_patterns()
        meta = linkmeas.read_pattern_run(args.dir, args.meta, bits)
        time, value = linkmeas.read_wave(os.path.join(args.dir, args.wave))
        ui, start = meta["ui"], meta["start"]
    except FAILURES as error:
        report_failure("reading the run", error)
        return 1
    print(f"eye: {len(time)} samples, pattern at {start:.3e} s")

    # Measure each figure on its own, so that one failure hides none of the others
    failed = []
    delay = None
    try:
        opening, delay = linkmeas.eye_opening(time, value, bits, ui, start)
        print(f"eye: best sampling delay {delay * 1e12:.1f} ps")
        print(f"eye_mv = {opening * 1e3:.4f}")
    except FAILURES as error:
        report_failure("eye opening", error)
        failed.append("eye_mv")

    # Time the edges from the eye's sampling delay
    if delay is None:
        report_failure("edges", "no sampling delay without an eye opening")
        failed += ["pwd_pct", "jitter_ps"]
    else:
        try:
            distortion = linkmeas.pulse_width_distortion(time, value, bits, ui, start, delay)
            print(f"eye: signed pulse-width distortion {distortion * 100:+.3f} % (positive: ones wider)")
            print(f"pwd_pct = {abs(distortion) * 100:.4f}")
        except FAILURES as error:
            report_failure("pulse-width distortion", error)
            failed.append("pwd_pct")
        try:
            jitter = linkmeas.deterministic_jitter(time, value, bits, ui, start, delay)
            print(f"jitter_ps = {jitter * 1e12:.2f}")
        except FAILURES as error:
            report_failure("jitter", error)
            failed.append("jitter_ps")

    # Slice at the mean as the receiver bench does
    try:
        errors, error_delay, threshold = linkmeas.bit_errors(time, value, bits, ui, start)
        print(f"eye: slicer at {threshold * 1e3:.3f} mV, sampling delay {error_delay * 1e12:.1f} ps")
        print(f"errors = {errors}")
    except FAILURES as error:
        report_failure("bit errors", error)
        failed.append("errors")

    if failed:
        print(f"eye: no figure for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
