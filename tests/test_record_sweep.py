import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("record_sweep", Path(__file__).parents[1] / "doc" / "record_sweep.py")
record_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record_sweep)

HEADER = "row,where,value,unit,netlist\n"


def test_rows_sorted_by_parameter(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER
                      + "conversion_gain,tt rf_hz=63000000000.0 temp=27.0,25.3,dB,schematic\n"
                      + "power,tt rf_hz=59000000000.0 temp=27.0,108.5,mW,schematic\n"
                      + "conversion_gain,tt rf_hz=59000000000.0 temp=27.0,25.4,dB,schematic\n")
    points = record_sweep.sweep(values, "conversion_gain", "rf_hz")
    assert [(value, figure) for value, figure, _ in points] == [(59e9, 25.4), (63e9, 25.3)]


def test_missing_row_or_parameter_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "conversion_gain,tt temp=27.0,25.4,dB,schematic\n")
    with pytest.raises(ValueError):
        record_sweep.sweep(values, "conversion_gain", "rf_hz")
    with pytest.raises(ValueError):
        record_sweep.sweep(values, "power", "rf_hz")


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "conversion_gain,tt rf_hz=6.1e10 temp=27.0,n/a,dB,schematic\n")
    with pytest.raises(ValueError):
        record_sweep.sweep(values, "conversion_gain", "rf_hz")
