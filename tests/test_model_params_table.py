# Model parameter table for the datasheet

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_params_table  # noqa: E402
from model_fit import ModelBenchError  # noqa: E402

EXAMPLE = os.path.join(HERE, "cases", "model_params_example.txt")


def test_known_rows(tmp_path):
    print("tabling the example file against a copy with Rf doubled")
    doubled = tmp_path / "doubled.txt"
    doubled.write_text(open(EXAMPLE).read().replace("rf_ohm = 2e3", "rf_ohm = 4e3"))
    text = model_params_table.table([EXAMPLE, str(doubled)])
    lines = text.splitlines()
    assert lines[0] == "| Parameter | Unit | model_params_example | doubled |"
    assert "| Feedback resistor Rf | Ω | 2000 | 4000 |" in lines
    assert "| Coil | nH | 1.5 | 1.5 |" in lines
    assert "| Stage 1 pole | GHz | 10 | 10 |" in lines
    assert len(lines) == 2 + len(model_params_table.ROWS)


def test_missing_and_garbled_files_fail(tmp_path):
    print("a missing file, no file and a garbled file")
    with pytest.raises(ModelBenchError):
        model_params_table.table([str(tmp_path / "none.txt")])
    with pytest.raises(ModelBenchError):
        model_params_table.table([])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(open(EXAMPLE).read().replace("rf_ohm = 2e3", "rf_ohm 2e3"))
    with pytest.raises(ModelBenchError):
        model_params_table.table([str(garbled)])
