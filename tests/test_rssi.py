# RSSI measurement tests

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
CASES = os.path.join(HERE, "cases", "rssi")
sys.path.insert(0, SCRIPTS)

import linkmeas  # noqa: E402
import rssi  # noqa: E402


def run_rssi(points, meta="meta_done.txt", folder=CASES):
    print(f"rssi.py on {points} with {meta}")
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "rssi.py"), "--dir", folder,
                           "--points", points, "--meta", meta], capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


# Figures

def test_known_errors():
    # 50 uA reads 0.5 dB high, 5 uA reads 0.4 uA (0.8 of its level) and the dark point 0.03 uA
    result = run_rssi("points_exact.txt")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["rssi_error_db"] == pytest.approx(0.5, abs=1e-4)
    assert figures["rssi_5u_db"] == pytest.approx(-1.9382, abs=1e-3)
    assert figures["rssi_dark_ua"] == pytest.approx(0.3, rel=1e-4)
    assert "magnitude 37" in result.stdout


@pytest.mark.parametrize("points, level", [
    ("points_worst_high_level.txt", 200),
    ("points_worst_low_level.txt", 10),
])
def test_worst_error_in_either_order(points, level):
    # +0.3 dB at one end and -0.7 dB at the other, so the worst is 0.7 dB wherever it lies
    result = run_rssi(points)
    assert result.returncode == 0, result.stderr
    assert printed(result)["rssi_error_db"] == pytest.approx(0.7, abs=1e-4)
    assert f"worst error at {level} uA" in result.stdout


def test_dark_reading_printed_as_magnitude():
    result = run_rssi("points_dark_negative.txt")
    assert result.returncode == 0, result.stderr
    assert printed(result)["rssi_dark_ua"] == pytest.approx(0.2, rel=1e-4)


def test_error_ignores_levels_below_ten_microamps():
    points = rssi.read_points(os.path.join(CASES, "points_exact.txt"))
    (worst, level), error_5u, _ = rssi.figures(points)
    assert abs(error_5u) > worst
    assert level == 50


# Bad inputs

@pytest.mark.parametrize("points", [
    "points_missing.txt",
    "points_garbled.txt",
    "points_duplicate.txt",
    "points_zero_reading.txt",
    "points_none.txt",
])
def test_bad_points_fail(points):
    result = run_rssi(points)
    assert result.returncode != 0
    assert "rssi_error_db" not in result.stdout
    assert "rssi: error" in result.stderr


@pytest.mark.parametrize("meta", ["meta_unfinished.txt", "meta_no_offset.txt", "meta_none.txt"])
def test_bad_trim_record_fails(meta):
    result = run_rssi("points_exact.txt", meta)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_level_is_named():
    with pytest.raises(linkmeas.MeasurementError, match="100 uA"):
        rssi.read_points(os.path.join(CASES, "points_missing.txt"))


# Low range

def test_low_range_known_errors():
    # 500 uA reads 0.6 dB low, 1 mA 0.4 dB high, 20 uA (below the judged levels) 0.8 of its level
    result = run_rssi("points_low_exact.txt", meta="meta_low_done.txt")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert "low range" in result.stdout
    assert figures["rssi_error_db"] == pytest.approx(0.6, abs=1e-4)
    assert figures["rssi_20u_db"] == pytest.approx(-1.9382, abs=1e-3)
    assert figures["rssi_dark_ua"] == pytest.approx(1.0, rel=1e-4)
    assert "worst error at 500 uA" in result.stdout


@pytest.mark.parametrize("points, level", [
    ("points_low_worst_at_40.txt", 40),
    ("points_low_worst_at_1000.txt", 1000),
])
def test_low_range_worst_in_either_order(points, level):
    # -0.9 dB at one end and +0.5 dB at the other
    result = run_rssi(points, meta="meta_low_done.txt")
    assert result.returncode == 0, result.stderr
    assert printed(result)["rssi_error_db"] == pytest.approx(0.9, abs=1e-4)
    assert f"worst error at {level} uA" in result.stdout


def test_low_range_needs_its_own_levels():
    # The high range's points hold no 40 uA, 500 uA or 1 mA reading
    result = run_rssi("points_exact.txt", meta="meta_low_done.txt")
    assert result.returncode != 0
    assert "rssi_error_db" not in result.stdout
    assert "40 uA" in result.stderr


@pytest.mark.parametrize("meta", ["meta_no_range.txt", "meta_bad_range.txt"])
def test_range_must_be_given(meta):
    result = run_rssi("points_exact.txt", meta=meta)
    assert result.returncode != 0
    assert "rssi_error_db" not in result.stdout
