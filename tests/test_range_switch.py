# Range change measurement tests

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
import range_switch  # noqa: E402

UI = 800e-12
START = 20e-9
SWITCH = 21.6e-9
BITS = prbs.two_patterns()


def switched_wave(before=(-0.02, 0.02), after=(-0.02, 0.02), latency=250e-12, step=5e-12, tail=6,
                  invert_after=False):
    """Bits held one UI each, at the levels of before up to the change and of after from it."""
    time = np.arange(0.0, START + UI * (len(BITS) + tail), step)
    index = np.clip(np.floor((time - START - latency) / UI).astype(int), 0, len(BITS) - 1)
    bits = np.array(BITS)[index].astype(float)
    if invert_after:
        bits = np.where(time >= SWITCH, 1.0 - bits, bits)
    low = np.where(time < SWITCH, before[0], after[0])
    high = np.where(time < SWITCH, before[1], after[1])
    return time, low + (high - low) * bits


def write_run(folder, time, value, balance=0.0, meta_lines=None):
    with open(os.path.join(folder, "range_switch_wave.txt"), "w") as handle:
        handle.write("time vdiff\n")
        for moment, level in zip(time, value):
            handle.write(f"{moment:.6e} {level:.6e}\n")
    lines = meta_lines if meta_lines is not None else [
        "start 20e-9", "ui 800e-12", "bits 254", f"switch {SWITCH}", f"balance {balance}"]
    with open(os.path.join(folder, "range_switch_meta.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def test_counts_from_the_second_pattern(tmp_path):
    print("range_switch: clean change, balance at the middle")
    time, value = switched_wave(after=(-0.005, 0.005))
    write_run(str(tmp_path), time, value)
    errors, step, first, counted, _ = range_switch.measure(str(tmp_path), "range_switch_wave.txt",
                                                           "range_switch_meta.txt")
    assert first == 127
    assert counted == 127
    assert errors == 0
    assert abs(step) < 0.2e-3


def test_mean_step_size_and_sign(tmp_path):
    print("range_switch: output mean moved down by 4 mV after the change")
    time, value = switched_wave(after=(-0.009, 0.001))
    write_run(str(tmp_path), time, value)
    errors, step, _, _, _ = range_switch.measure(str(tmp_path), "range_switch_wave.txt", "range_switch_meta.txt")
    # The second pattern holds 63 ones of 127, so its mean sits a little below the middle
    expected = -0.009 + 0.010 * 63 / 127
    assert errors == 0
    assert step == pytest.approx(expected, abs=0.3e-3)


def test_step_beyond_the_swing_makes_errors(tmp_path):
    print("range_switch: output mean moved past the balance, every one lost")
    time, value = switched_wave(after=(-0.020, -0.010))
    write_run(str(tmp_path), time, value)
    errors, _, _, _, _ = range_switch.measure(str(tmp_path), "range_switch_wave.txt", "range_switch_meta.txt")
    assert errors == sum(BITS[127:])


def test_inverted_data_after_the_change(tmp_path):
    print("range_switch: data inverted after the change")
    time, value = switched_wave(invert_after=True)
    write_run(str(tmp_path), time, value)
    errors, _, _, counted, _ = range_switch.measure(str(tmp_path), "range_switch_wave.txt", "range_switch_meta.txt")
    # The best phase may slip a bit to line up runs, but most bits stay wrong
    assert errors > counted // 4


def test_balance_is_the_threshold(tmp_path):
    print("range_switch: the deck's balance, not the counted bits' mean, slices")
    time, value = switched_wave()
    write_run(str(tmp_path), time, value, balance=0.03)
    errors, _, _, _, _ = range_switch.measure(str(tmp_path), "range_switch_wave.txt", "range_switch_meta.txt")
    assert errors == sum(BITS[127:])


@pytest.mark.parametrize("lines", [
    ["start 20e-9", "ui 800e-12", "bits 254", "balance 0"],
    ["start 20e-9", "ui 800e-12", "bits 254", "switch 21.6e-9"],
    ["start 20e-9", "ui 800e-12", "bits 254", "switch 21.6e-9", "balance zero"],
    ["start 20e-9", "ui 800e-12", "bits 127", "switch 21.6e-9", "balance 0"],
])
def test_garbled_meta_fails(tmp_path, lines):
    print(f"range_switch: meta {lines}")
    time, value = switched_wave()
    write_run(str(tmp_path), time, value, meta_lines=lines)
    with pytest.raises(range_switch.FAILURES):
        range_switch.measure(str(tmp_path), "range_switch_wave.txt", "range_switch_meta.txt")


def test_change_too_late_fails(tmp_path):
    print("range_switch: change after the last bit")
    time, value = switched_wave()
    lines = ["start 20e-9", "ui 800e-12", "bits 254", "switch 150e-9", "balance 0"]
    write_run(str(tmp_path), time, value, meta_lines=lines)
    with pytest.raises(range_switch.FAILURES):
        range_switch.measure(str(tmp_path), "range_switch_wave.txt", "range_switch_meta.txt")


def test_short_wave_fails(tmp_path):
    print("range_switch: waveform cut before the pattern ends")
    time, value = switched_wave()
    keep = time < 150e-9
    write_run(str(tmp_path), time[keep], value[keep])
    with pytest.raises(range_switch.FAILURES):
        range_switch.measure(str(tmp_path), "range_switch_wave.txt", "range_switch_meta.txt")


def test_script_fails_without_a_run(tmp_path):
    print("range_switch: script in an empty folder")
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "range_switch.py"), "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors =" not in result.stdout


def test_script_prints_its_figures(tmp_path):
    print("range_switch: script on a clean run")
    time, value = switched_wave(after=(-0.005, 0.005))
    write_run(str(tmp_path), time, value)
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "range_switch.py"), "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout
    assert "mean_step_mv = " in result.stdout
