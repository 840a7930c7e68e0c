import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts/results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_corner_taken_before_comma_and_setting(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 'write_left,"sf, 3sigma of 50 samples",44.8,%,schematic\n'
                 'read_snm,"fs vdd=1.08, 3sigma of 100 samples",175.5,mV,schematic\n'
                 "power,tt,0.27,mW,schematic\n")
    values = results_table.values_of(path)
    assert values["write_left"] == {"sf": [(44.8, "schematic")]}
    assert values["read_snm"] == {"fs": [(175.5, "schematic")]}
    assert values["power"] == {"tt": [(0.27, "schematic")]}


@pytest.mark.parametrize("order", [(40.0, 60.0), (60.0, 40.0)])
def test_worst_of_a_lower_limit_is_the_smallest(order):
    found = [(value, "schematic") for value in order]
    assert results_table.figure({"min": 30}, found) == "40"
    assert results_table.figure({"max": 100}, found) == "60"


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, "row,where,unit\nsa_offset,tt,mV\n")
    with pytest.raises(ValueError):
        results_table.values_of(path)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\npower,tt,abc,mW,schematic\n")
    with pytest.raises(ValueError):
        results_table.values_of(path)


@pytest.mark.parametrize("cell, held", [("column", True), (["ctrl", "column"], True), (["ctrl"], False), ("ctrl", False)])
def test_a_command_bench_holds_the_column_when_its_cells_name_it(cell, held):
    data = {"bench": [{"name": "model", "command": "true", "cell": cell}]}
    assert (results_table.column_benches(data) == {"model"}) is held
