"""Tests of the datasheet table generator"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

ROWS = {
    "error": {"figure": "regulation.vout_error_mv", "max": 10, "unit": "mV", "about": "|VOUT - 1.2 V|"},
    "margin": {"figure": "loop_ac.pm_deg", "min": 50, "unit": "deg", "about": "margin"},
    "noise": {"figure": "noise_model.noise_uvrms", "max": 60, "unit": "uVrms"},
}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_worst_follows_the_limit_in_both_orders():
    assert tables.worst(ROWS["error"], [1.0, 3.0]) == 3.0
    assert tables.worst(ROWS["error"], [3.0, 1.0]) == 3.0
    assert tables.worst(ROWS["margin"], [60.0, 55.0]) == 55.0
    assert tables.worst(ROWS["margin"], [55.0, 60.0]) == 55.0


def test_table_puts_each_worst_under_its_corner(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "error,tt,0.5,mV,schematic\n"
                 "error,ss_cold sample 3,4.0,mV,schematic\n"
                 "error,ss_cold sample 4,-2.0,mV,schematic\n"
                 "margin,ff_hot iload=0.01,70,deg,schematic\n"
                 "margin,ff_hot iload=0.0001,65,deg,schematic\n"
                 "noise,tt,38.2,uVrms,schematic\n")
    values = tables.read_values(path)
    regulator = tables.table(ROWS, values, "regulator").splitlines()
    assert "| error | \\|VOUT - 1.2 V\\| | 0.5 | 4 |  | mV | at most 10 |" in regulator
    assert "| margin | margin |  |  | 65 | deg | at least 50 |" in regulator
    assert not any(line.startswith("| noise") for line in regulator)
    assert "| noise |  | 38.2 |  |  | uVrms | at most 60 |" in tables.table(ROWS, values, "model").splitlines()


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "absent.csv")


def test_garbled_values_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, "row,where,value,unit\nerror,tt,n/a,mV\n"))
    with pytest.raises(tables.TableError):
        tables.read_values(write(tmp_path, "name;value\nerror;1\n"))


def test_loop_table_spans_the_crossings(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "margin,tt iload=0.01,70,deg,extracted\n"
                 "margin,ff_cold iload=0.01,58,deg,extracted\n"
                 "margin,ff_cold iload=0.0001,61,deg,extracted\n"
                 "error,ss_hot,7.0,mV,extracted\n")
    values = tables.read_values(path)
    loop = tables.table(ROWS, values, "regulator", ["tt", "ff_cold"], ["margin"]).splitlines()
    assert loop[0] == "| Row | Condition | tt | ff_cold | Unit | Limit |"
    assert "| margin | margin | 70 | 58 | deg | at least 50 |" in loop
    assert not any(line.startswith("| error") for line in loop)
