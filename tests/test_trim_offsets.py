# Offsets before and after trim

import math
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import trim_offsets  # noqa: E402

CASES = os.path.join(HERE, "cases", "trim_runs")


def copy_cases(tmp_path):
    target = tmp_path / "trim"
    shutil.copytree(CASES, target)
    return target


def test_known_offsets():
    print("reading the four written runs")
    offsets = trim_offsets.collect(CASES)
    assert offsets["tt"] == [(1, 3.0, 0.5), (2, 4.0, 0.25)]
    figures = trim_offsets.summary(offsets["tt"])
    assert figures["rms_before"] == pytest.approx(math.sqrt(12.5))
    assert figures["max_before"] == 4.0 and figures["max_before_sample"] == 2
    assert figures["max_after"] == 0.5 and figures["max_after_sample"] == 1


def test_worst_in_both_orders():
    print("picking the largest offset whichever sample holds it")
    forward = trim_offsets.summary([(1, 1.0, 2.0), (2, 3.0, 0.5)])
    backward = trim_offsets.summary([(2, 3.0, 0.5), (1, 1.0, 2.0)])
    for figures in (forward, backward):
        assert figures["max_before"] == 3.0 and figures["max_before_sample"] == 2
        assert figures["max_after"] == 2.0 and figures["max_after_sample"] == 1


def test_table_rows():
    print("writing the table")
    text = trim_offsets.table(trim_offsets.collect(CASES))
    assert "| tt | 2 | 3.54 | 4.00 (sample 2) | 0.50 (sample 1) |" in text
    assert "| ss_hot | 2 | 8.55 | 12.00 (sample 1) | 1.00 (sample 2) |" in text
    assert "| all | 4 | 6.54 | 12.00 | 1.00 |" in text
    assert text.index("| tt |") < text.index("| ss_hot |")


def test_missing_figure_fails(tmp_path):
    print("dropping offset_mv from one run")
    target = copy_cases(tmp_path)
    log = target / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("offset_mv", "other_mv"))
    with pytest.raises(trim_offsets.OffsetError, match="offset_mv"):
        trim_offsets.collect(target)


def test_garbled_figure_fails(tmp_path):
    print("garbling untrimmed_mv in one run")
    target = copy_cases(tmp_path)
    log = target / "ss_hot_sample_1" / "run.log"
    log.write_text(log.read_text().replace("untrimmed_mv = 12.0", "untrimmed_mv = 12.0x"))
    with pytest.raises(trim_offsets.OffsetError, match="not a number"):
        trim_offsets.collect(target)


def test_missing_log_and_folder_fail(tmp_path):
    print("removing one log, then pointing at an empty folder")
    target = copy_cases(tmp_path)
    os.remove(target / "tt_sample_1" / "run.log")
    with pytest.raises(trim_offsets.OffsetError, match="missing"):
        trim_offsets.collect(target)
    with pytest.raises(trim_offsets.OffsetError):
        trim_offsets.collect(tmp_path / "nothing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(trim_offsets.OffsetError, match="no CORNER_sample_N"):
        trim_offsets.collect(tmp_path / "empty")
