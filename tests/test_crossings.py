# Crossings record tests

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import crossings  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Midband differential transimpedance | at least 60 | 64.607 | dBOhm | ss_hot_low | 64.607 | 64.607 | met on the schematic |
| Comparator input offset, sigma | at most 0.4 | 0.41 | mV | ss_hot_low, sigma of 30 samples | 0.41 | 0.41 | missed on the schematic |
"""


def write(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    return str(path)


def test_table_rows_and_status(tmp_path):
    rows = crossings.read_table(write(tmp_path, TABLE))
    gain = rows["Midband differential transimpedance"]
    offset = rows["Comparator input offset, sigma"]
    assert gain["Worst"] == "64.607"
    assert crossings.status_word(gain["Status"]) == "met"
    assert offset["Where"] == "ss_hot_low, sigma of 30 samples"
    assert crossings.status_word(offset["Status"]) == "missed"
    assert crossings.status_word("") == "not measured"


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.read_table(str(tmp_path / "absent.md"))
    with pytest.raises(crossings.CrossingsError):
        crossings.read_table(write(tmp_path, TABLE.replace("| 64.607 | dBOhm", "| dBOhm")))
    with pytest.raises(crossings.CrossingsError):
        crossings.read_table(write(tmp_path, TABLE.replace("Status", "Verdict")))


def test_rows_must_equal_the_main_rows():
    main = {"spec": [{"name": "noise", "figure": "ac.inoise_na", "max": 400, "unit": "nA"}]}
    crossings.check_rows({"spec": [{"name": "noise", "figure": "ac.inoise_na", "max": 400, "unit": "nA"}]}, main)
    with pytest.raises(crossings.CrossingsError):
        crossings.check_rows({"spec": [{"name": "noise", "figure": "ac.inoise_na", "max": 450, "unit": "nA"}]}, main)
    with pytest.raises(crossings.CrossingsError):
        crossings.check_rows({"spec": [{"name": "hum", "figure": "ac.inoise_na", "max": 400, "unit": "nA"}]}, main)


def test_project_crossings_rows_match():
    root = os.path.join(HERE, "..")
    here = os.getcwd()
    os.chdir(root)
    try:
        crossings.check_rows(crossings.read_config("signoff/crossings/rhotik_crossings.toml"),
                             crossings.read_config("signoff/rhotik.toml"))
    finally:
        os.chdir(here)


def test_source_names_the_drawn_cells():
    drawn = {"library": {"cells": ["rx_core", "rx_bias"]}, "cell": [{"name": "rx_core", "layout": "core.mag"}]}
    assert crossings.describe_source(drawn) == ("from the extracted layout of rx_core and the schematics of the "
                                                "other blocks")
    assert crossings.describe_source({"cell": [{"name": "rx_core"}]}) == "from the schematic"
