#!/usr/bin/env python3
# Datasheet plots from signoff run folders

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import linkmeas
import rssi
import trim_offsets

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def load(path):
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, 1]


def save(figure, axes, out, name, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=90)
    print(f"plot: {name}")


def plot_response(runs, out, source):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    found = 0
    for corner in CORNERS:
        path = os.path.join(runs, "ac", corner, "ac_response.txt")
        if not os.path.exists(path):
            continue
        frequency, gain = load(path)
        axes.semilogx(frequency, gain, label=corner)
        found += 1
    if not found:
        raise SystemExit(f"plot: no ac_response.txt under {runs}/ac")
    axes.set_ylim(40, 75)
    axes.legend()
    save(figure, axes, out, "transimpedance.png", "Frequency (Hz)", "Differential transimpedance (dBΩ)",
         f"Transimpedance with the π input, {found} corners ({source})")


def plot_eye(runs, out, source):
    folder = os.path.join(runs, "eye", "tt")
    time, value = linkmeas.read_wave(os.path.join(folder, "eye_wave.txt"))
    meta = linkmeas.read_meta(os.path.join(folder, "eye_meta.txt"))
    ui = meta["ui"]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    grid = np.linspace(0, 2 * ui, 200)
    for index in range(4, int(meta["bits"]) - 2):
        begin = meta["start"] + index * ui
        axes.plot(grid * 1e12, np.interp(begin + grid, time, value) * 1e3, color="C0", alpha=0.25, linewidth=0.8)
    save(figure, axes, out, "eye_tt.png", "Time (ps)", "outp - outn (mV)",
         f"PRBS7 eye, 20 µA pk-pk, 1.25 Gb/s, tt ({source})")


def plot_trim(runs, out, source):
    time, value = linkmeas.read_wave(os.path.join(runs, "trim38", "tt", "trim_wave.txt"))
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(time * 1e6, value * 1e3)
    save(figure, axes, out, "trim_tt.png", "Time (µs)", "outp - outn (mV)",
         f"Trim of a 38 mV dark offset, tt ({source})")


def plot_offsets(runs, out, source):
    offsets = trim_offsets.collect(os.path.join(runs, "trim"))
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        if corner not in offsets:
            raise SystemExit(f"plot: no trim runs at {corner}")
        rows = offsets[corner]
        axes.scatter([row[1] for row in rows], [row[2] for row in rows], label=corner, s=18)
    axes.axhline(3.0, color="k", linestyle="--", linewidth=0.8)
    axes.set_yscale("log")
    axes.legend()
    save(figure, axes, out, "offsets.png", "Dark offset before trim (mV)", "Dark offset after trim (mV)",
         f"Each mismatch sample before and after trim ({source})")


def plot_rssi(runs, out, source):
    folder = os.path.join(runs, "rssi")
    names = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    if not names:
        raise SystemExit(f"plot: no rssi runs under {folder}")
    levels = [level for level in rssi.LEVELS_UA if level > 0]
    errors = []
    figure, (reading_axes, error_axes) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    for name in names:
        points = rssi.read_points(os.path.join(folder, name, "rssi_points.txt"))
        readings = [rssi.SCALE * points[level] * 1e6 for level in levels]
        errors.append([rssi.error_db(level, points[level]) for level in levels])
        corner = name in CORNERS
        reading_axes.loglog(levels, readings, marker="o" if corner else None, markersize=3,
                            color="C0" if corner else "C1", alpha=1.0 if corner else 0.4, linewidth=0.8)
    errors = np.array(errors)
    reading_axes.loglog(levels, levels, color="k", linestyle="--", linewidth=0.8)
    reading_axes.set_ylabel("10 × RSSI current (µA)")
    reading_axes.grid(True, which="both", alpha=0.3)
    error_axes.fill_between(levels, errors.min(axis=0), errors.max(axis=0), color="C0", alpha=0.3)
    error_axes.plot(levels, errors.min(axis=0), color="C0", linewidth=0.8)
    error_axes.plot(levels, errors.max(axis=0), color="C0", linewidth=0.8)
    for limit in (-1.0, 1.0):
        error_axes.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    error_axes.axvline(10, color="k", linestyle=":", linewidth=0.8)
    reading_axes.set_title(f"RSSI after the trim: {len(names)} runs, corners blue, mismatch samples orange ({source})",
                           fontsize=8)
    save(figure, error_axes, out, "rssi.png", "Average photocurrent (µA)", "Error (dB)",
         "Error band over every run; dashed, the ±1 dB limit from 10 µA")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff run folders")
    parser.add_argument("runs", help="folder holding BENCH/CORNER run folders, e.g. build/signoff/rhotik/spec")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--source", default="schematic")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    plot_response(args.runs, args.out, args.source)
    plot_eye(args.runs, args.out, args.source)
    plot_trim(args.runs, args.out, args.source)
    plot_offsets(args.runs, args.out, args.source)
    plot_rssi(args.runs, args.out, args.source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
