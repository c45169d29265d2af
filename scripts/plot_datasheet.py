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
import prbs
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
    errors = {0: [], 1: []}
    figure, (reading_axes, error_axes) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    for name in names:
        meta = linkmeas.read_meta(os.path.join(folder, name, "rssi_meta.txt"))
        gain_range = int(meta["range"])
        levels_all, judged, _ = rssi.RANGES[gain_range]
        levels = [level for level in levels_all if level > 0]
        points = rssi.read_points(os.path.join(folder, name, "rssi_points.txt"), levels_all)
        readings = [rssi.SCALE * points[level] * 1e6 for level in levels]
        errors[gain_range].append((levels, [rssi.error_db(level, points[level]) for level in levels]))
        corner = name in CORNERS or gain_range == 1
        colour = "C2" if gain_range else ("C0" if corner else "C1")
        reading_axes.loglog(levels, readings, marker="o" if corner else None, markersize=3,
                            color=colour, alpha=1.0 if corner else 0.4, linewidth=0.8)
    reading_axes.loglog([5, 1000], [5, 1000], color="k", linestyle="--", linewidth=0.8)
    reading_axes.set_ylabel("10 × RSSI current (µA)")
    reading_axes.grid(True, which="both", alpha=0.3)
    for gain_range, colour, first in ((0, "C0", 10), (1, "C2", 40)):
        if not errors[gain_range]:
            continue
        levels = errors[gain_range][0][0]
        band = np.array([values for _, values in errors[gain_range]])
        error_axes.fill_between(levels, band.min(axis=0), band.max(axis=0), color=colour, alpha=0.3)
        error_axes.plot(levels, band.min(axis=0), color=colour, linewidth=0.8)
        error_axes.plot(levels, band.max(axis=0), color=colour, linewidth=0.8)
        error_axes.axvline(first, color=colour, linestyle=":", linewidth=0.8)
    for limit in (-1.0, 1.0):
        error_axes.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    error_axes.set_ylim(-3, 3)
    reading_axes.set_title(f"RSSI after the trim, {len(names)} runs: high range corners blue, samples orange,\n"
                           f"low range green ({source})", fontsize=8)
    save(figure, error_axes, out, "rssi.png", "Average photocurrent (µA)", "Error (dB)",
         "Error band of each range; dashed, the ±1 dB limit from 10 µA (high) and 40 µA (low)")


def amplitude_of(name, default):
    """Amplitude of a run folder named CORNER or CORNER_iin_pp_VALUE."""
    marker = "_iin_pp_"
    return float(name.split(marker, 1)[1]) if marker in name else default


def pattern_figures(folder, wave, meta):
    """Eye opening and pulse-width distortion of a pattern run, as the eye script measures them."""
    bits = prbs.two_patterns()
    timing = linkmeas.read_pattern_run(folder, meta, bits)
    time, value = linkmeas.read_wave(os.path.join(folder, wave))
    opening, delay = linkmeas.eye_opening(time, value, bits, timing["ui"], timing["start"])
    distortion = linkmeas.pulse_width_distortion(time, value, bits, timing["ui"], timing["start"], delay)
    return opening * 1e3, abs(distortion) * 100


def plot_ranges(runs, out, source):
    """Eye and pulse-width distortion against amplitude, high range from the eye bench and low
    range from the overload bench, one line a corner."""
    benches = (("eye", "eye_wave.txt", "eye_meta.txt", 20e-6, "high", "-"),
               ("overload", "overload_wave.txt", "overload_meta.txt", None, "low", "--"))
    figure, (eye_axes, pwd_axes) = plt.subplots(1, 2, figsize=(9, 3.6))
    found = 0
    for bench, wave, meta, default, label, style in benches:
        folder = os.path.join(runs, bench)
        names = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
        for index, corner in enumerate(CORNERS):
            points = []
            for name in names:
                if name != corner and not name.startswith(corner + "_iin_pp_"):
                    continue
                if not os.path.exists(os.path.join(folder, name, wave)):
                    continue
                amplitude = amplitude_of(name, default)
                points.append((amplitude * 1e6,) + pattern_figures(os.path.join(folder, name), wave, meta))
            if not points:
                continue
            points.sort()
            found += len(points)
            amplitudes, eyes, distortions = zip(*points)
            eye_axes.loglog(amplitudes, eyes, marker="o", linestyle=style, color=f"C{index}",
                            label=f"{label}, {corner}")
            pwd_axes.semilogx(amplitudes, distortions, marker="o", linestyle=style, color=f"C{index}",
                              label=f"{label}, {corner}")
    if not found:
        raise SystemExit(f"plot: no eye or overload runs under {runs}")
    eye_axes.axhline(12, color="k", linestyle=":", linewidth=0.8)
    pwd_axes.axhline(15, color="k", linestyle=":", linewidth=0.8)
    eye_axes.legend(fontsize=6)
    eye_axes.set(xlabel="PRBS7 amplitude (µA pk-pk)", ylabel="Vertical eye opening (mV)")
    eye_axes.grid(True, which="both", alpha=0.3)
    save(figure, pwd_axes, out, "ranges.png", "PRBS7 amplitude (µA pk-pk)", "Pulse-width distortion (%)",
         f"Both gain ranges, solid high, dashed low ({source})")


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
    plot_ranges(args.runs, args.out, args.source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
