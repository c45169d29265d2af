# Link measurement tests

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
sys.path.insert(0, SCRIPTS)

import linkmeas  # noqa: E402
import prbs  # noqa: E402

UI = 800e-12
START = 20e-9
BITS = prbs.two_patterns()


def synthetic(bits, low=-0.01, high=0.01, latency=250e-12, rise_shift=0.0, fall_shift=0.0,
              edge=60e-12, step=5e-12, tail=6, moved=None):
    """Square wave with linear edges; rise_shift and fall_shift move each kind of edge, and moved
    maps a bit index to a further shift of the edge at its start."""
    time = np.arange(0.0, START + UI * (len(bits) + tail), step)
    level = np.full_like(time, float(bits[0]))
    for index in range(1, len(bits)):
        change = bits[index] - bits[index - 1]
        if change == 0:
            continue
        centre = START + latency + index * UI + (rise_shift if change > 0 else fall_shift)
        centre += (moved or {}).get(index, 0.0)
        ramp = np.clip((time - centre) / edge + 0.5, 0.0, 1.0)
        level += change * ramp
    return time, low + (high - low) * level


def stepped(values, latency=250e-12, step=5e-12, tail=6):
    """Each bit held at its own value for one UI."""
    time = np.arange(0.0, START + UI * (len(values) + tail), step)
    index = np.clip(np.floor((time - START - latency) / UI).astype(int), 0, len(values) - 1)
    return time, np.asarray(values)[index]


def write_wave(path, time, value):
    with open(path, "w") as handle:
        handle.write(" time            v(out)\n")
        for row in zip(time, value):
            handle.write(f" {row[0]:.8e}  {row[1]:.8e}\n")


# PRBS7 source

def test_prbs7_is_maximal_length():
    bits = prbs.prbs7(127 + 6)
    windows = {tuple(bits[i:i + 7]) for i in range(127)}
    assert len(windows) == 127
    assert sum(bits[:127]) == 64
    assert prbs.prbs7(254)[127:] == bits[:127]


def test_second_pattern_is_complement():
    assert BITS[127:] == [1 - bit for bit in BITS[:127]]
    assert sum(BITS) == 127


def test_pwl_edges_centred_on_boundaries():
    points = prbs.pwl_points([0, 1, 1, 0], ui=UI, edge=60e-12)
    assert points[1] == pytest.approx((UI - 30e-12, 0.0))
    assert points[2] == pytest.approx((UI + 30e-12, 1.0))
    assert points[3] == pytest.approx((3 * UI - 30e-12, 1.0))


def read_include(path):
    """Times in seconds and levels of the pattern source, with the value of idle left as None, and its delay."""
    times, levels, delay = [], [], None
    for line in open(path).read().splitlines():
        fields = line[1:].split() if line.startswith("+") else []
        if len(fields) == 2 and fields[0].endswith("p"):
            times.append(float(fields[0][:-1]) * 1e-12)
            levels.append(None if fields[1] == "{idle}" else float(fields[1]))
        elif line.startswith("+ ) td={tstart-") and line.endswith("p}"):
            delay = -float(line[len("+ ) td={tstart-"):-2]) * 1e-12
    return np.array(times), levels, delay


def pattern_at(path, idle, tstart, grid):
    times, levels, delay = read_include(path)
    values = [idle if level is None else level for level in levels]
    return np.interp(grid - tstart - delay, times, values)


def test_idle_source_matches_pattern_after_its_edge(tmp_path):
    path = tmp_path / "pattern.inc"
    prbs.write_include(str(path), BITS)
    grid = np.arange(0.0, START + UI * len(BITS), 1e-12)
    expected = np.interp(grid - START, *zip(*prbs.pwl_points(BITS)))
    for idle in (0.0, 0.5, 1.0):
        value = pattern_at(str(path), idle, START, grid)
        after = grid >= START + 30e-12
        assert np.max(np.abs(value[after] - expected[after])) < 1e-6
        assert np.all(value[grid <= START - 30e-12] == idle)
    # The idle edge is centred on tstart, halfway between idle and bit 0
    assert pattern_at(str(path), 0.5, START, np.array([START]))[0] == pytest.approx(0.25)


def test_committed_pattern_is_generated(tmp_path):
    path = tmp_path / "pattern.inc"
    prbs.write_include(str(path), BITS)
    committed = os.path.join(HERE, "..", "benches", "prbs7_pattern.inc")
    assert path.read_text() == open(committed).read()


# Eye opening

def test_eye_of_clean_signal_is_its_swing():
    time, value = synthetic(BITS, low=-0.004, high=0.016)
    opening, delay = linkmeas.eye_opening(time, value, BITS, UI, START)
    assert opening == pytest.approx(0.020, rel=1e-3)
    assert 250e-12 < delay < 250e-12 + UI


def test_eye_takes_lowest_one_and_highest_zero():
    # Ones alternate between 10 and 13 mV and zeros between 0 and 3 mV, in both orders, so the opening is 7 mV
    for first, second in ((0.0, 0.003), (0.003, 0.0)):
        values = [0.010 * bit + (first if index % 2 else second) for index, bit in enumerate(BITS)]
        time, value = stepped(values)
        opening, _ = linkmeas.eye_opening(time, value, BITS, UI, START)
        assert opening == pytest.approx(0.007, abs=1e-9)


def test_inverted_signal_gives_closed_eye():
    time, value = synthetic(BITS, low=0.01, high=-0.01)
    opening, _ = linkmeas.eye_opening(time, value, BITS, UI, START)
    assert opening < 0


def test_eye_needs_whole_pattern():
    time, value = synthetic(BITS[:100])
    with pytest.raises(linkmeas.MeasurementError):
        linkmeas.eye_opening(time, value, BITS, UI, START)


# Pulse-width distortion

@pytest.mark.parametrize("rise, fall, expected", [
    (40e-12, 0.0, -0.05),
    (0.0, 40e-12, +0.05),
    (-20e-12, 20e-12, +0.05),
    (20e-12, -20e-12, -0.05),
])
def test_pulse_width_distortion_sign_and_size(rise, fall, expected):
    time, value = synthetic(BITS, rise_shift=rise, fall_shift=fall)
    _, delay = linkmeas.eye_opening(time, value, BITS, UI, START)
    distortion = linkmeas.pulse_width_distortion(time, value, BITS, UI, START, delay)
    assert distortion == pytest.approx(expected, abs=0.002)


def test_pulse_width_distortion_of_clean_signal_is_zero():
    time, value = synthetic(BITS, low=0.3, high=0.5)
    _, delay = linkmeas.eye_opening(time, value, BITS, UI, START)
    assert abs(linkmeas.pulse_width_distortion(time, value, BITS, UI, START, delay)) < 0.002


def test_pulse_width_distortion_fails_on_missing_edge():
    time, value = synthetic(BITS)
    value[(time > START + 40 * UI) & (time < START + 60 * UI)] = 0.01
    with pytest.raises(linkmeas.MeasurementError):
        linkmeas.pulse_width_distortion(time, value, BITS, UI, START, 650e-12)


# Deterministic jitter

def jitter_of(time, value, bits=BITS):
    _, delay = linkmeas.eye_opening(time, value, bits, UI, START)
    return linkmeas.deterministic_jitter(time, value, bits, UI, START, delay)


def edge_index(direction, after=0):
    """Index of the first bit after a given one that starts a rising (+1) or falling (-1) edge."""
    return next(index for index in range(after + 1, len(BITS)) if BITS[index] - BITS[index - 1] == direction)


@pytest.mark.parametrize("rise, fall, expected", [
    (30e-12, -10e-12, 40e-12),
    (-10e-12, 30e-12, 40e-12),
    (0.0, 25e-12, 25e-12),
    (20e-12, 20e-12, 0.0),
])
def test_jitter_pools_rising_and_falling_edges(rise, fall, expected):
    time, value = synthetic(BITS, rise_shift=rise, fall_shift=fall)
    assert jitter_of(time, value) == pytest.approx(expected, abs=2e-12)


def test_jitter_of_clean_signal_is_zero():
    time, value = synthetic(BITS, low=0.3, high=0.5)
    assert jitter_of(time, value) < 1e-12


def test_jitter_takes_latest_and_earliest_edge():
    # One rising edge and one falling edge move against each other, in both orders
    rising = edge_index(1, 40)
    falling = edge_index(-1, 150)
    for late, early in ((rising, falling), (falling, rising)):
        time, value = synthetic(BITS, moved={late: 50e-12, early: -30e-12})
        assert jitter_of(time, value) == pytest.approx(80e-12, abs=2e-12)
    time, value = synthetic(BITS, moved={rising: 50e-12})
    assert jitter_of(time, value) == pytest.approx(50e-12, abs=2e-12)


def test_jitter_shares_edges_with_pulse_width_distortion():
    time, value = synthetic(BITS, rise_shift=-20e-12, fall_shift=20e-12)
    _, delay = linkmeas.eye_opening(time, value, BITS, UI, START)
    shifts, kinds = linkmeas.edge_shifts(time, value, BITS, UI, START, delay)
    assert len(shifts) == np.count_nonzero(np.diff(BITS))
    assert np.count_nonzero(kinds == 1) == np.count_nonzero(np.diff(BITS) == 1)
    assert shifts[kinds == -1].mean() - shifts[kinds == 1].mean() == pytest.approx(40e-12, abs=2e-12)


def test_jitter_fails_on_missing_edge():
    time, value = synthetic(BITS)
    value[(time > START + 40 * UI) & (time < START + 60 * UI)] = 0.01
    with pytest.raises(linkmeas.MeasurementError, match="crossings"):
        linkmeas.deterministic_jitter(time, value, BITS, UI, START, 650e-12)


def test_jitter_fails_on_ringing_edge():
    # Ringing back across the mean just after a rising edge gives that edge three crossings
    time, value = synthetic(BITS)
    centre = START + 250e-12 + edge_index(1, 40) * UI
    value[(time > centre + 100e-12) & (time < centre + 160e-12)] = -0.01
    with pytest.raises(linkmeas.MeasurementError, match="rising edge"):
        linkmeas.deterministic_jitter(time, value, BITS, UI, START, 650e-12)


def test_jitter_fails_on_garbled_input():
    time, value = synthetic(BITS)
    with pytest.raises(linkmeas.MeasurementError):
        linkmeas.deterministic_jitter(time, value[:-10], BITS, UI, START, 650e-12)
    with pytest.raises(linkmeas.MeasurementError, match="spans"):
        linkmeas.deterministic_jitter(time[:len(time) // 2], value[:len(time) // 2], BITS, UI, START, 650e-12)
    flat = [1] * len(BITS)
    time, value = synthetic(flat)
    with pytest.raises(linkmeas.MeasurementError):
        linkmeas.deterministic_jitter(time, value, flat, UI, START, 650e-12)


# Bit errors

def test_clean_signal_has_no_errors_at_any_offset():
    for offset in (0.0, 1.2, -0.7):
        time, value = synthetic(BITS, low=offset - 0.005, high=offset + 0.005)
        errors, _, threshold = linkmeas.bit_errors(time, value, BITS, UI, START)
        assert errors == 0
        assert threshold == pytest.approx(offset, abs=5e-4)


def test_counts_exactly_the_damaged_bits():
    values = [0.01 * bit for bit in BITS]
    for index in (30, 31, 200):
        values[index] = 0.01 - values[index]
    time, value = stepped(values)
    errors, _, _ = linkmeas.bit_errors(time, value, BITS, UI, START)
    assert errors == 3


def test_inverted_signal_has_many_errors():
    time, value = synthetic(BITS, low=0.01, high=-0.01)
    errors, _, _ = linkmeas.bit_errors(time, value, BITS, UI, START)
    assert errors > 50


# Files

def test_missing_wave_fails(tmp_path):
    with pytest.raises(linkmeas.MeasurementError, match="cannot read"):
        linkmeas.read_wave(str(tmp_path / "none.txt"))


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    time, value = synthetic(BITS[:20])
    write_wave(path, time, value)
    lines = path.read_text().splitlines()
    lines[50] = " 1.0e-9  nan"
    path.write_text("\n".join(lines))
    with pytest.raises(linkmeas.MeasurementError):
        linkmeas.read_wave(str(path))
    path.write_text(" time v\n 1e-9 oops\n")
    with pytest.raises(linkmeas.MeasurementError):
        linkmeas.read_wave(str(path))


def test_garbled_meta_fails(tmp_path):
    path = tmp_path / "meta.txt"
    path.write_text("start 2e-8\nui\n")
    with pytest.raises(linkmeas.MeasurementError):
        linkmeas.read_meta(str(path))


def test_pattern_run_with_wrong_bit_count_fails(tmp_path):
    (tmp_path / "meta.txt").write_text(f"start {START}\nui {UI}\nbits {len(BITS) - 1}\n")
    with pytest.raises(linkmeas.MeasurementError, match="bits"):
        linkmeas.read_pattern_run(str(tmp_path), "meta.txt", BITS)


def test_pattern_run_without_ui_fails(tmp_path):
    (tmp_path / "meta.txt").write_text(f"start {START}\nbits {len(BITS)}\n")
    with pytest.raises(linkmeas.MeasurementError, match="no ui"):
        linkmeas.read_pattern_run(str(tmp_path), "meta.txt", BITS)


# Command lines

def run_script(name, folder, *options):
    print(f"{name} in {folder} {' '.join(options)}")
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, name), "--dir", str(folder), *options],
                          capture_output=True, text=True)


def test_eye_command_prints_figures(tmp_path):
    time, value = synthetic(BITS, low=0.0, high=0.015, rise_shift=16e-12)
    write_wave(tmp_path / "eye_wave.txt", time, value)
    (tmp_path / "eye_meta.txt").write_text(f"start {START}\nui {UI}\nbits {len(BITS)}\n")
    result = run_script("eye.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["eye_mv"]) == pytest.approx(15.0, rel=0.01)
    assert float(figures["pwd_pct"]) == pytest.approx(2.0, abs=0.2)
    assert float(figures["jitter_ps"]) == pytest.approx(16.0, abs=2.0)
    assert figures["errors"] == "0"


def test_eye_command_prints_what_it_can_when_edges_fail(tmp_path):
    # Ringing after one edge leaves the eye and the bit count measurable but not the edges
    time, value = synthetic(BITS, low=0.0, high=0.015)
    centre = START + 250e-12 + next(index for index in range(41, len(BITS)) if BITS[index] > BITS[index - 1]) * UI
    value[(time > centre + 100e-12) & (time < centre + 160e-12)] = 0.0
    write_wave(tmp_path / "eye_wave.txt", time, value)
    (tmp_path / "eye_meta.txt").write_text(f"start {START}\nui {UI}\nbits {len(BITS)}\n")
    result = run_script("eye.py", tmp_path)
    assert result.returncode != 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"eye_mv", "errors"}
    assert figures["errors"] == "0"
    assert "jitter_ps" in result.stderr


def test_eye_command_fails_without_wave(tmp_path):
    (tmp_path / "eye_meta.txt").write_text(f"start {START}\nui {UI}\nbits {len(BITS)}\n")
    result = run_script("eye.py", tmp_path)
    assert result.returncode != 0
    assert "eye_mv" not in result.stdout


def test_bits_command_counts_unfinished_trim(tmp_path):
    (tmp_path / "rx_meta.txt").write_text(f"start {START}\nui {UI}\nbits {len(BITS)}\ndone 0\n")
    result = run_script("bits.py", tmp_path)
    assert result.returncode == 0
    assert "errors = 254" in result.stdout


def test_bits_command_fails_on_wrong_pattern_length(tmp_path):
    (tmp_path / "rx_meta.txt").write_text(f"start {START}\nui {UI}\nbits 127\ndone 1\n")
    result = run_script("bits.py", tmp_path)
    assert result.returncode != 0


def test_bits_command_reads_clean_run(tmp_path):
    time, value = synthetic(BITS, low=0.9, high=0.92)
    write_wave(tmp_path / "rx_wave.txt", time, value)
    (tmp_path / "rx_meta.txt").write_text(f"start {START}\nui {UI}\nbits {len(BITS)}\ndone 1\n")
    result = run_script("bits.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout


def test_bits_command_without_trim_needs_no_done(tmp_path):
    time, value = synthetic(BITS, low=-0.2, high=0.2)
    write_wave(tmp_path / "rx_wave.txt", time, value)
    (tmp_path / "rx_meta.txt").write_text(f"start {START}\nui {UI}\nbits {len(BITS)}\n")
    result = run_script("bits.py", tmp_path, "--no-trim")
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout
    result = run_script("bits.py", tmp_path)
    assert result.returncode != 0
    assert "errors" not in result.stdout

