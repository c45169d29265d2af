#!/usr/bin/env python3
# Eye, pulse width and bit error measurements

import argparse
import math
import os

import numpy as np


class MeasurementError(Exception):
    pass


def _read_lines(path, what):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {what}{path}: {error.strerror}") from None


def read_wave(path):
    """Time and value columns of an ngspice wrdata file (one scale, optional header)."""
    lines = _read_lines(path, "waveform ")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and not _is_number(fields[0]):
            continue
        if len(fields) < 2 or not all(_is_number(field) for field in fields[:2]):
            raise MeasurementError(f"{path}:{number}: not a time and value: {line.strip()[:60]!r}")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 16:
        raise MeasurementError(f"{path}: only {len(rows)} samples")
    wave = np.array(rows)
    if not np.all(np.isfinite(wave)):
        raise MeasurementError(f"{path}: a sample is not finite")
    if np.any(np.diff(wave[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return wave[:, 0], wave[:, 1]


def read_meta(path):
    """Name and value pairs written by a deck, one 'name value' a line."""
    lines = _read_lines(path, "")
    meta = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not _is_number(fields[1]):
            raise MeasurementError(f"{path}: garbled line {line.strip()[:60]!r}")
        meta[fields[0]] = float(fields[1])
    return meta


def read_pattern_run(folder, meta_name, bits):
    """Timing of a pattern run written by a deck, checked against the pattern that was sent."""
    meta = read_meta(os.path.join(folder, meta_name))
    for key in ("start", "ui", "bits"):
        if key not in meta:
            raise MeasurementError(f"{meta_name}: no {key}")
    if int(meta["bits"]) != len(bits):
        raise MeasurementError(f"deck sent {int(meta['bits'])} bits, the pattern has {len(bits)}")
    return meta


def run_arguments(description, wave, meta, flags=()):
    """Command line of a post script: the run folder, the names of the files that the deck wrote,
    and any (flag, help) switches of the script's own."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--wave", default=wave)
    parser.add_argument("--meta", default=meta)
    for flag, text in flags:
        parser.add_argument(flag, action="store_true", help=text)
    return parser.parse_args()


def _is_number(text):
    try:
        value = float(text)
    except ValueError:
        return False
    return not math.isnan(value)


def _delays(ui, latency_ui, steps_per_ui):
    return np.arange(0.0, latency_ui * ui, ui / steps_per_ui)


def _sample_times(start, ui, count, delay):
    return start + delay + ui * np.arange(count)


def _check_span(time, start, ui, count, latency_ui):
    if time[0] > start or time[-1] < start + ui * (count + latency_ui):
        raise MeasurementError(
            f"waveform spans {time[0]:.3e} s to {time[-1]:.3e} s, "
            f"the pattern needs {start:.3e} s to {start + ui * (count + latency_ui):.3e} s")


def eye_opening(time, value, bits, ui, start, latency_ui=4.0, steps_per_ui=64):
    """Largest vertical opening over sampling phase and latency: lowest one minus highest zero.

    Bit k is taken at start + delay + k * ui; a negative result means a closed eye.
    """
    bits = np.asarray(bits, dtype=bool)
    if bits.all() or not bits.any():
        raise MeasurementError("pattern has only one level")
    _check_span(time, start, ui, len(bits), latency_ui)
    best = (-math.inf, 0.0)
    for delay in _delays(ui, latency_ui, steps_per_ui):
        samples = np.interp(_sample_times(start, ui, len(bits), delay), time, value)
        opening = samples[bits].min() - samples[~bits].max()
        if opening > best[0]:
            best = (opening, delay)
    return best


def mean_level(time, value, start, stop):
    """Time average over [start, stop], as a slicer's offset loop settles to."""
    inside = (time >= start) & (time <= stop)
    grid = np.linspace(start, stop, 4096)
    if inside.sum() < 2:
        raise MeasurementError("too few samples to average")
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def bit_errors(time, value, bits, ui, start, latency_ui=4.0, steps_per_ui=64):
    """Errors after slicing at the mean, at the best latency and phase; also returns the threshold."""
    bits = np.asarray(bits, dtype=bool)
    _check_span(time, start, ui, len(bits), latency_ui)
    best = None
    for delay in _delays(ui, latency_ui, steps_per_ui):
        threshold = mean_level(time, value, start + delay - ui / 2, start + delay + ui * (len(bits) - 0.5))
        samples = np.interp(_sample_times(start, ui, len(bits), delay), time, value)
        errors = int(np.count_nonzero((samples > threshold) != bits))
        if best is None or errors < best[0]:
            best = (errors, delay, threshold)
    return best



def errors_from_bit(time, value, bits, ui, start, threshold, first, latency_ui=4.0, steps_per_ui=64):
    """Errors over bits first onward, sliced at a fixed threshold, at the best latency and phase.

    Returns the errors, the sampling delay and the number of bits counted.
    """
    bits = np.asarray(bits, dtype=bool)
    if not 0 <= first < len(bits):
        raise MeasurementError(f"first bit {first} is outside the {len(bits)} bits sent")
    _check_span(time, start, ui, len(bits), latency_ui)
    counted = bits[first:]
    best = None
    for delay in _delays(ui, latency_ui, steps_per_ui):
        samples = np.interp(_sample_times(start, ui, len(bits), delay)[first:], time, value)
        errors = int(np.count_nonzero((samples > threshold) != counted))
        if best is None or errors < best[0]:
            best = (errors, delay)
    return best[0], best[1], len(counted)

def crossings(time, value, threshold):
    """Interpolated crossing times and directions (+1 rising, -1 falling)."""
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def edge_shifts(time, value, bits, ui, start, delay):
    """Shift from its bit boundary and direction (+1 rising, -1 falling) of every edge of the patterns.

    delay is the centre sampling delay of bit 0, so bit boundaries are expected at
    start + delay - ui/2 + k * ui. Each edge is crossed at the mean over the patterns, and must be
    crossed exactly once in its own direction within half a UI of its boundary.
    """
    bits = np.asarray(bits, dtype=int)
    first = start + delay - ui / 2
    if len(time) != len(value) or len(time) < 2:
        raise MeasurementError(f"{len(time)} times against {len(value)} values")
    if time[0] > first or time[-1] < first + ui * len(bits):
        raise MeasurementError(
            f"waveform spans {time[0]:.3e} s to {time[-1]:.3e} s, "
            f"the edges need {first:.3e} s to {first + ui * len(bits):.3e} s")
    threshold = mean_level(time, value, first, first + ui * len(bits))
    times, directions = crossings(time, value, threshold)

    # Match each edge of the pattern to its one crossing
    shifts, kinds = [], []
    for index in range(1, len(bits)):
        step = bits[index] - bits[index - 1]
        if step == 0:
            continue
        expected = first + index * ui
        near = np.nonzero((directions == step) & (np.abs(times - expected) < ui / 2))[0]
        if len(near) != 1:
            raise MeasurementError(
                f"{'rising' if step > 0 else 'falling'} edge at {expected:.4e} s has {len(near)} crossings")
        shifts.append(times[near[0]] - expected)
        kinds.append(step)
    shifts, kinds = np.array(shifts), np.array(kinds)
    if not np.any(kinds == 1) or not np.any(kinds == -1):
        raise MeasurementError("pattern has no rising or no falling edge")
    return shifts, kinds


def pulse_width_distortion(time, value, bits, ui, start, delay):
    """Signed distortion in UI: mean falling-edge shift minus mean rising-edge shift.

    Positive when ones are wider than nominal. delay is as for edge_shifts.
    """
    shifts, kinds = edge_shifts(time, value, bits, ui, start, delay)
    return (shifts[kinds == -1].mean() - shifts[kinds == 1].mean()) / ui


def deterministic_jitter(time, value, bits, ui, start, delay):
    """Peak-to-peak spread in seconds of every edge's crossing about its bit boundary.

    Rising and falling edges are pooled, so pulse-width distortion counts in it. delay is as for
    edge_shifts.
    """
    shifts, _ = edge_shifts(time, value, bits, ui, start, delay)
    return float(shifts.max() - shifts.min())
