# CPU table helper tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import bench_cpu  # noqa: E402

EYE_OUTPUT = """eye tt iin_pp=0.0004: top=0.23131..0.24052, settled_ua=236.69, eye_mv=379.42, jitter_ps=69.79, errors=0
row pwd_stretch, met on the schematic: 8.3408 % (at most 15) at tt iin_pp=0.0004
"""


# Runs timed

def test_level_bench_is_timed_at_each_level():
    runs = bench_cpu.timed_runs("eye")
    assert [label for label, _, _ in runs] == ["eye at 20 uA", "eye at 400 uA"]
    assert [at for _, _, at in runs] == ["iin_pp=2e-05", "iin_pp=0.0004"]
    assert {corner for _, corner, _ in runs} == {"tt"}


def test_searching_benches_are_timed_at_their_slowest_corner():
    assert bench_cpu.timed_runs("overload_high") == [("overload_high", "ss_hot", None)]
    assert bench_cpu.timed_runs("rssi_pattern") == [("rssi_pattern", "ss_cold", None)]
    assert bench_cpu.timed_runs("dcc_release") == [("dcc_release", "tt", None)]


def test_every_mapped_bench_is_in_the_list():
    listed = [bench for _, bench in bench_cpu.BENCHES]
    assert len(listed) == len(set(listed))
    assert set(bench_cpu.CORNERS) <= set(listed)
    assert set(bench_cpu.LEVELS) <= set(listed)


# Run counts

def test_runs_are_shared_between_levels():
    assert bench_cpu.share_runs(8, "eye") == 4
    assert bench_cpu.share_runs(4, "dcc_release") == 4
    with pytest.raises(bench_cpu.TimingError):
        bench_cpu.share_runs(7, "eye")


def test_unequal_levels_are_told_apart_by_their_folders():
    folders = ["tt", "ss_hot", "tt_sample_1", "tt_sample_2", "tt_range_low_1"]
    assert bench_cpu.level_runs(folders, "rssi") == [4, 1]
    assert bench_cpu.level_runs(list(reversed(folders)), "rssi") == [4, 1]
    assert bench_cpu.level_runs(["tt_range_low_1", "ss_hot_range_low_1", "tt"], "rssi") == [1, 2]
    assert bench_cpu.level_runs(["tt", "tt_iin_pp_0.0004"], "eye") == [1, 1]
    assert bench_cpu.level_runs(["tt", "ss_hot"], "ac") == [2]


# Printed figures

def test_run_with_errors_figure_counts_as_run():
    assert bench_cpu.run_figures(EYE_OUTPUT, "eye") == [["top", "settled_ua", "eye_mv", "jitter_ps", "errors"]]
    assert bench_cpu.run_figures("controller tt: failures=0\n", "controller") == [["failures"]]


def test_run_without_figure_is_seen():
    failed = "eye tt iin_pp=0.0004: ngspice: error: timestep too small\n"
    assert bench_cpu.run_figures(failed, "eye") == [[]]
    assert bench_cpu.run_figures(EYE_OUTPUT, "eye_other") == []
    assert bench_cpu.run_figures("", "eye") == []


# Table

def test_table_shows_corner_and_totals():
    text, total = bench_cpu.table_text([("eye at 400 uA", "tt", 4, 90.0), ("overload_high", "ss_hot", 4, 30.0)])
    lines = text.splitlines()
    assert "| Corner timed |" in lines[2]
    assert "| eye at 400 uA | tt | 4 | 90.0 | 6.0 |" in lines
    assert "| overload_high | ss_hot | 4 | 30.0 | 2.0 |" in lines
    assert lines[-1] == "| all | | 8 | | 8.0 |"
    assert total == pytest.approx(480.0)
