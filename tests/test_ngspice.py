"""Tests of the KIRPA ngspice runner."""

import pytest

from kirpa import ngspice


def test_fill_replaces_every_name(tmp_path):
    template = tmp_path / "deck.sp.in"
    template.write_text("* @CELL@ at @CORNER@\n.temp @TEMP@\n")
    text = ngspice.fill(template, {"CELL": "kirpa_and2_1", "CORNER": "tt", "TEMP": "25"})
    print(text)
    assert text == "* kirpa_and2_1 at tt\n.temp 25\n"


def test_fill_fails_on_a_name_left_over(tmp_path):
    template = tmp_path / "deck.sp.in"
    template.write_text("* @CELL@ at @CORNER@\n")
    with pytest.raises(ngspice.NgspiceError, match="unknown placeholders CORNER") as error:
        ngspice.fill(template, {"CELL": "kirpa_and2_1"})
    print(error.value)


def test_fill_fails_on_a_missing_template(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="cannot read") as error:
        ngspice.fill(tmp_path / "none.sp.in", {})
    print(error.value)
