import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import rows  # noqa: E402


def test_an_at_sweep_shows_its_worst_in_either_order():
    upper = {"name": "psr", "figure": "psr.psr1m_db", "max": -20, "at": {"cpd": ["1p", "5p"]}}
    lower = {"name": "margin", "figure": "headroom.vds_margin_mv", "min": 0, "at": {"temp": [0, 70]}}
    assert rows.cell(upper, [-40.0, -26.5]) == rows.cell(upper, [-26.5, -40.0]) == "-26.5"
    assert rows.cell(lower, [12.0, -5.8]) == rows.cell(lower, [-5.8, 12.0]) == "-5.8"


def test_samples_that_must_each_hold_show_the_worst():
    row = {"name": "end", "figure": "trim.trim_end_code", "max": 0, "samples": 30}
    assert rows.cell(row, [0.0, 1.0, 0.0]) == "1"
    assert rows.cell(row, [1.0, 0.0, 0.0]) == "1"


def test_a_3_sigma_row_keeps_both_ends():
    row = {"name": "rise", "figure": "thresh.rise_na", "min": 12, "max": 40, "samples": 30, "statistic": "3sigma"}
    assert rows.cell(row, [18.54, 36.66]) == "18.54 / 36.66"
    assert rows.cell(row, []) == ""


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,tt,abc,nA,extracted\n")
    with pytest.raises(SystemExit):
        rows.read_values(path)
    with pytest.raises(SystemExit):
        rows.read_values(tmp_path / "missing.csv")


def test_the_model_benchs_transistor_links_are_labelled_as_such():
    assert rows.source("model.link_below_errors") == "extracted core"
    assert rows.source("model.sens_na") == "model"
    assert rows.source("rtl.mismatches") == "RTL, Icarus"
