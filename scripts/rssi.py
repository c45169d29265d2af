#!/usr/bin/env python3
# RSSI bench figures

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import linkmeas

# Levels read, levels judged and the level below the judged ones of each range, in uA
RANGES = {
    0: ([0, 5, 10, 20, 50, 100, 200], [10, 20, 50, 100, 200], 5),
    1: ([0, 20, 40, 100, 200, 500, 1000], [40, 100, 200, 500, 1000], 20),
}
LEVELS_UA, JUDGED_UA, BELOW_UA = RANGES[0]
SCALE = 10


def read_points(path, levels=LEVELS_UA):
    """Readings of the RSSI current by average photocurrent, both in amperes, keyed by the level in uA."""
    points = {}
    for number, line in enumerate(linkmeas._read_lines(path, "points "), 1):
        fields = line.split()
        if not fields or (number == 1 and not linkmeas._is_number(fields[0])):
            continue
        if len(fields) != 2 or not all(linkmeas._is_number(field) for field in fields):
            raise linkmeas.MeasurementError(f"{path}:{number}: not a current and a reading: {line.strip()[:60]!r}")
        level = round(float(fields[0]) * 1e6, 6)
        if level in points:
            raise linkmeas.MeasurementError(f"{path}:{number}: {level:g} uA read twice")
        points[level] = float(fields[1])
    missing = [level for level in levels if level not in points]
    if missing:
        raise linkmeas.MeasurementError(f"{path}: no reading at {', '.join(f'{level} uA' for level in missing)}")
    return points


def error_db(level_ua, reading):
    """Signed error of the scaled reading against the average current, in dB."""
    if not reading > 0:
        raise linkmeas.MeasurementError(f"reading at {level_ua:g} uA is {reading:.4e} A, not positive")
    return 20 * math.log10(SCALE * reading / (level_ua * 1e-6))


def figures(points, judged=JUDGED_UA, below=BELOW_UA):
    """Worst error over the judged levels with its level, the signed error at the level below them,
    and the dark reading in uA."""
    worst = max(((abs(error_db(level, points[level])), level) for level in judged), key=lambda item: item[0])
    return worst, error_db(below, points[below]), SCALE * points[0] * 1e6


def main():
    parser = argparse.ArgumentParser(description="RSSI error and dark reading from the bench's operating points")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--points", default="rssi_points.txt")
    parser.add_argument("--meta", default="rssi_meta.txt")
    args = parser.parse_args()

    try:
        meta = linkmeas.read_meta(os.path.join(args.dir, args.meta))
        for key in ("range", "done", "sign", "magnitude", "offset_mv"):
            if key not in meta:
                raise linkmeas.MeasurementError(f"{args.meta}: no {key}")
        if meta["range"] not in RANGES:
            raise linkmeas.MeasurementError(f"{args.meta}: range {meta['range']:g} is neither 0 (high) nor 1 (low)")
        levels, judged, below = RANGES[int(meta["range"])]
        print(f"rssi: {'low' if meta['range'] else 'high'} range")
        if meta["done"] < 0.5:
            raise linkmeas.MeasurementError("trim did not finish, so the code on the lines is not valid")
        print(f"rssi: code sign {meta['sign']:.0f}, magnitude {meta['magnitude']:.0f}, "
              f"trimmed offset {meta['offset_mv']:+.4f} mV")

        points = read_points(os.path.join(args.dir, args.points), levels)
        for level in levels:
            print(f"rssi: {level:4d} uA average reads {SCALE * points[level] * 1e6:.4f} uA")

        (worst, level), error_below, dark = figures(points, judged, below)
        print(f"rssi: worst error at {level} uA")
        print(f"rssi_error_db = {worst:.5f}")
        print(f"rssi_{below}u_db = {error_below:.5f}")
        print(f"rssi_dark_ua = {abs(dark):.6g}")
    except linkmeas.MeasurementError as error:
        print(f"rssi: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
