#!/usr/bin/env python3
# Dark offsets before and after trim, from the trim bench's run folders

import argparse
import math
import os
import re
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_sample_(?P<sample>\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OffsetError(Exception):
    pass


def read_figure(text, name, path):
    """The one value printed as 'name = number' in a run log."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise OffsetError(f"{path}: {len(found)} lines of {name}, expected one")
    if not re.fullmatch(NUMBER, found[0]):
        raise OffsetError(f"{path}: {name} is not a number: {found[0]}")
    return float(found[0])


def collect(trim_folder):
    """{corner: [(sample, before_mv, after_mv)]} from BENCH/CORNER_sample_N/run.log."""
    if not os.path.isdir(trim_folder):
        raise OffsetError(f"no trim run folder at {trim_folder}")
    offsets = {}
    for name in sorted(os.listdir(trim_folder)):
        match = FOLDER.match(name)
        if not match:
            continue
        path = os.path.join(trim_folder, name, "run.log")
        if not os.path.exists(path):
            raise OffsetError(f"{path} is missing")
        with open(path) as handle:
            text = handle.read()
        before = read_figure(text, "untrimmed_mv", path)
        after = read_figure(text, "offset_mv", path)
        offsets.setdefault(match["corner"], []).append((int(match["sample"]), before, after))
    if not offsets:
        raise OffsetError(f"no CORNER_sample_N folders under {trim_folder}")
    for rows in offsets.values():
        rows.sort()
    return offsets


def summary(rows):
    """rms and largest offset before trim, largest after, and the samples where they fall."""
    before = [row[1] for row in rows]
    worst_before = max(rows, key=lambda row: row[1])
    worst_after = max(rows, key=lambda row: row[2])
    return {
        "samples": len(rows),
        "rms_before": math.sqrt(sum(value * value for value in before) / len(before)),
        "max_before": worst_before[1],
        "max_before_sample": worst_before[0],
        "max_after": worst_after[2],
        "max_after_sample": worst_after[0],
    }


def table(offsets):
    corners = [corner for corner in CORNERS if corner in offsets]
    corners += sorted(set(offsets) - set(CORNERS))
    lines = ["| Corner | Samples | Before trim, rms (mV) | Before trim, largest (mV) | After trim, largest (mV) |",
             "|---|---|---|---|---|"]
    for corner in corners:
        figures = summary(offsets[corner])
        lines.append(f"| {corner} | {figures['samples']} | {figures['rms_before']:.2f} | "
                     f"{figures['max_before']:.2f} (sample {figures['max_before_sample']}) | "
                     f"{figures['max_after']:.2f} (sample {figures['max_after_sample']}) |")
    every = [row for rows in offsets.values() for row in rows]
    figures = summary(every)
    lines.append(f"| all | {figures['samples']} | {figures['rms_before']:.2f} | {figures['max_before']:.2f} | "
                 f"{figures['max_after']:.2f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Dark offsets before and after trim")
    parser.add_argument("trim_folder", help="the trim bench's folder, e.g. build/signoff/rhotik/spec/trim")
    args = parser.parse_args()
    try:
        print(table(collect(args.trim_folder)))
    except OffsetError as error:
        print(f"trim_offsets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
