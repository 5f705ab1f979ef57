"""Tests of the KIRPA Verilog model writer and of the committed models."""

import copy
import re
from pathlib import Path

import pytest

from kirpa import liberty, verilog

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "views" / "lib" / "kirpa__tt_025C_1v80.lib"
MODEL = ROOT / "views" / "verilog" / "kirpa_and2_1.v"


@pytest.mark.parametrize("function, expected", [
    ("CLK & (A_N | B_N)", "CLK & (A_N | B_N)"),
    ("CLK&(A&B)", "CLK & (A & B)"),
    ("!CLK & A", "~CLK & A"),
])
def test_expressions(function, expected):
    print(f"{function!r} -> {verilog.expression(function)!r}")
    assert verilog.expression(function) == expected


@pytest.mark.parametrize("function", ["A ^ B", "A + B", "", "A & 1B"])
def test_garbled_function_fails(function):
    with pytest.raises(verilog.VerilogError) as error:
        verilog.expression(function)
    print(error.value)


def test_committed_model_takes_the_centre_of_each_table():
    _, grid, cells = liberty.read(TYPICAL)
    figures = cells["kirpa_and2_1"]
    text = MODEL.read_text()
    print(text)

    # Check the functions
    assert "assign Y = CLK & (A & B);" in text
    assert "assign Y_N = CLK & (A & B_N | A_N & B | A_N & B_N);" in text

    # Check every path delay against the table centres, falls of data arcs taking the rise
    paths = {(related, output): (float(rise), float(fall)) for related, output, rise, fall in
             re.findall(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)}
    assert len(paths) == len(figures.timings) == 8
    for timing in figures.timings:
        rise, fall = paths[(timing.related, timing.output)]
        assert rise == pytest.approx(timing.tables["cell_rise"][(3, 3)], abs=0.0005)
        expected_fall = timing.tables.get("cell_fall", timing.tables["cell_rise"])[(3, 3)]
        assert fall == pytest.approx(expected_fall, abs=0.0005)


def test_arc_without_a_rise_table_fails():
    _, grid, cells = liberty.read(TYPICAL)
    figures = copy.deepcopy(cells["kirpa_and2_1"])
    del figures.timings[0].tables["cell_rise"]
    with pytest.raises(verilog.VerilogError, match="has no cell_rise table") as error:
        verilog.module_text(figures, grid, TYPICAL.name, "test_verilog")
    print(error.value)


def test_garbled_liberty_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(TYPICAL.read_text()[:2000])
    status = verilog.main([str(garbled), "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "garbled Liberty" in error
