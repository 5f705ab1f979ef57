"""Tests of the KIRPA ngspice runner."""

from pathlib import Path

import pytest

from kirpa import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = sorted((ROOT / "benches").glob("*.sp*"))

# Solver line of every deck
SOLVER_LINE = ".options klu"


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


def test_benches_folder_holds_the_decks():
    print(f"{len(BENCHES)} decks: {', '.join(path.name for path in BENCHES)}")
    assert len(BENCHES) >= 7


@pytest.mark.parametrize("path", BENCHES, ids=[path.name for path in BENCHES])
def test_every_bench_selects_klu(path):
    # Fail a deck that would fall back to the slower Sparse solver
    chosen = [line for line in path.read_text().splitlines() if line.strip().lower() == SOLVER_LINE]
    print(f"{path.name}: {len(chosen)} line '{SOLVER_LINE}'")
    assert len(chosen) == 1
