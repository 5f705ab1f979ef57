"""Tests of the KIRPA core mutants: mapping and applying, no ngspice."""

import re
from pathlib import Path

import pytest

from kirpa import mutants, netlist
from kirpa import spec as spec_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mutants"
BROKEN = CASES / "broken"
EXTRACTED = ROOT / "build" / "extracted" / "kirpa_and2_1.spice"
SCHEMATIC = ROOT / "build" / "cdl" / "kirpa_and2_1.cdl"
STARTING_SIZES = ROOT / "tests" / "cases" / "starting_sizes.toml"
CELL = "kirpa_and2_1"

MUTANT_FILES = sorted(CASES.glob("*.toml"))
DELETIONS = [path for path in MUTANT_FILES if "deleted" in path.stem]
MOVES = [path for path in MUTANT_FILES if "deleted" not in path.stem]

# Broken mutant files: case, words the message must hold
GARBLED = [
    ("missing_device", "missing key device"),
    ("unknown_action", "unknown action 'swap'"),
    ("unknown_terminal", "unknown terminal 'collector'"),
    ("net_for_delete", "unknown key net for action delete"),
]

# Mutant files that read but cannot be mapped: case, words the message must hold
UNMAPPED = [
    ("unknown_schematic_device", "has no device XN9"),
    ("unknown_net", "net nowhere is not a net of"),
]


@pytest.fixture(scope="module")
def schematic():
    return netlist.parse(SCHEMATIC)


@pytest.fixture(scope="module")
def starting_schematic():
    """Return the schematic at the starting widths, which the hand-written netlists in broken/ carry."""
    spec = spec_module.load(ROOT / "spec" / "kirpa.toml")
    return netlist.size(netlist.parse(netlist.cell_netlist(ROOT / "cells" / "and2")), STARTING_SIZES, spec)


@pytest.fixture(scope="module")
def extracted():
    return mutants.read_extracted(EXTRACTED, CELL)


def tokens(line):
    return re.findall(r"\S+", line)


def test_seventeen_mutant_files():
    print(", ".join(path.stem for path in MUTANT_FILES))
    assert len(MUTANT_FILES) == 17
    assert len(DELETIONS) == 3


@pytest.mark.parametrize("path", MUTANT_FILES, ids=[path.stem for path in MUTANT_FILES])
def test_mutant_file_says_it_is_a_test_bug(path):
    first = path.read_text().splitlines()[0]
    print(f"{path.stem}: {first}")
    assert first.startswith("# Deliberate test bug: ")


@pytest.mark.parametrize("path", MUTANT_FILES, ids=[path.stem for path in MUTANT_FILES])
def test_mutant_maps_to_one_extracted_device(path, schematic, extracted):
    mapping = mutants.map_mutant(mutants.read_mutant(path), schematic, extracted)
    print(f"{path.stem}: {mapping.describe()} on {mapping.device.name}, twins {mapping.twins}")

    # Count the matches directly, and check that the first in file order is taken
    device = schematic.device(mapping.mutant.device)
    matches = [candidate for candidate in extracted.devices if mutants.same_device(device, candidate)]
    assert matches[0] == mapping.device
    assert len(matches) == (2 if mapping.mutant.device in ("XNF1", "XNF2") else 1)
    assert tuple(match.name for match in matches[1:]) == mapping.twins


@pytest.mark.parametrize("path", DELETIONS, ids=[path.stem for path in DELETIONS])
def test_delete_removes_one_line(path, schematic, extracted):
    mapping = mutants.map_mutant(mutants.read_mutant(path), schematic, extracted)
    lines = mutants.mutate(extracted, mapping)
    print(f"{path.stem}: removes line {mapping.device.line}: {extracted.lines[mapping.device.line - 1]}")
    expected = list(extracted.lines)
    del expected[mapping.device.line - 1]
    assert lines == expected
    assert mapping.weakens_only == (mapping.mutant.device == "XNF1")


@pytest.mark.parametrize("path", MOVES, ids=[path.stem for path in MOVES])
def test_move_changes_one_terminal(path, schematic, extracted):
    mapping = mutants.map_mutant(mutants.read_mutant(path), schematic, extracted)
    lines = mutants.mutate(extracted, mapping)
    assert len(lines) == len(extracted.lines)

    # Check that only the device's line changed, in one token
    changed = [index for index, (old, new) in enumerate(zip(extracted.lines, lines)) if old != new]
    assert changed == [mapping.device.line - 1]
    old, new = tokens(extracted.lines[changed[0]]), tokens(lines[changed[0]])
    print(f"{path.stem}: {' '.join(old[:5])} -> {' '.join(new[:5])}")
    positions = [index for index, (first, second) in enumerate(zip(old, new)) if first != second]
    assert len(positions) == 1 and len(old) == len(new)

    # Check that the token held the schematic's net of the moved terminal and now holds the new net
    position = positions[0]
    assert old[position] == getattr(mapping.schematic, mapping.mutant.terminal)
    assert new[position] == mapping.mutant.net
    allowed = (2,) if mapping.mutant.terminal == "gate" else (1, 3)
    assert position in allowed
    assert not mapping.weakens_only


def test_copy_opens_with_test_bug_lines(schematic, extracted, tmp_path):
    mapping = mutants.map_mutant(mutants.read_mutant(CASES / "xnf1_drain_vdd.toml"), schematic, extracted)
    path = mutants.write_copy(extracted, mapping, tmp_path / "xnf1_drain_vdd")
    lines = path.read_text().splitlines()
    print("\n".join(lines[:2]))
    assert lines[0].startswith("* Deliberate test bug: XNF1 drain foot to VDD")
    assert f"the first of {mapping.device.name} and {mapping.twins[0]} in file order" in lines[1]
    assert lines[2:] == mutants.mutate(extracted, mapping)
    assert mutants.read_extracted(path, CELL).devices


@pytest.mark.parametrize("case, words", GARBLED, ids=[case for case, _ in GARBLED])
def test_garbled_mutant_file_fails(case, words):
    with pytest.raises(mutants.MutantError) as error:
        mutants.read_mutant(BROKEN / f"{case}.toml")
    print(f"{case}: {error.value}")
    assert words in str(error.value)


@pytest.mark.parametrize("case, words", UNMAPPED, ids=[case for case, _ in UNMAPPED])
def test_unmapped_mutant_file_fails(case, words, schematic, extracted):
    mutant = mutants.read_mutant(BROKEN / f"{case}.toml")
    with pytest.raises(mutants.MutantError) as error:
        mutants.map_mutant(mutant, schematic, extracted)
    print(f"{case}: {error.value}")
    assert words in str(error.value)


def test_device_matching_nothing_fails(starting_schematic):
    extracted = mutants.read_extracted(BROKEN / "no_match.spice", CELL)
    with pytest.raises(mutants.MutantError) as error:
        mutants.map_mutant(mutants.read_mutant(CASES / "xn3_deleted.toml"), starting_schematic, extracted)
    print(error.value)
    assert "matches XN3 (dy dyn sy VSS sky130_fd_pr__nfet_01v8 W=0.84)" in str(error.value)


def test_second_identical_match_takes_the_first(starting_schematic):
    extracted = mutants.read_extracted(BROKEN / "twins.spice", CELL)
    mapping = mutants.map_mutant(mutants.read_mutant(CASES / "xnf1_deleted.toml"), starting_schematic, extracted)
    print(f"XNF1 on {mapping.device.name}, twins {mapping.twins}")
    assert mapping.device.name == "X7"
    assert mapping.twins == ("X2",)
    assert mapping.weakens_only


def test_move_on_swapped_device_renames_the_carrying_terminal(starting_schematic):
    # X7 carries the schematic drain net foot on its source position
    extracted = mutants.read_extracted(BROKEN / "twins.spice", CELL)
    mapping = mutants.map_mutant(mutants.read_mutant(CASES / "xnf1_drain_b_n.toml"), starting_schematic, extracted)
    line = mutants.mutate(extracted, mapping)[mapping.device.line - 1]
    print(line)
    assert tokens(line)[:5] == ["X7", "VSS", "CLK", "B_N", "VSS"]


def test_unreadable_netlist_line_fails():
    with pytest.raises(mutants.MutantError) as error:
        mutants.read_extracted(BROKEN / "resistor.spice", CELL)
    print(error.value)
    assert "line 4: cannot read: R1 Y Y__1 12.5" in str(error.value)


def test_subfolder_is_not_read_as_mutants():
    names = [mutant.name for mutant in mutants.read_mutants(CASES)]
    print(", ".join(names))
    assert names == [path.stem for path in MUTANT_FILES]
    assert not any(name in names for name, _ in GARBLED + UNMAPPED)


def test_rows_come_from_the_signoff_configuration():
    rows = {row.name: row for row in mutants.read_rows()}
    print(", ".join(f"{row.name} {row.bound()}" for row in rows.values()))
    assert set(rows) == {"energy_spread_and2", "energy_deviation_and2", "absolute_spread_and2",
                         "energy_budget_and2", "input_balance_and2", "numpy_agreement_and2"}
    assert rows["energy_budget_and2"].figure == "mean_fj"


# Judging against the intact cell

def judging_rows():
    return [mutants.Row("energy_spread_and2", "ned_pct", None, 2.0, "%"),
            mutants.Row("input_balance_and2", "input_ratio", None, 1.05, "")]


def outcome(figures=None, function_error=None, bench_error=None):
    return mutants.Outcome("mutant", figures, function_error, bench_error, 1.0)


@pytest.mark.parametrize("ned, result", [(2.01, ("caught", "energy_spread_and2")), (2.0, ("not caught", "none"))],
                         ids=["just_past", "on_the_bound"])
def test_row_catches_just_past_its_bound(ned, result):
    intact = {"ned_pct": 1.9, "input_ratio": 1.02}
    print(f"mutant NED {ned} % against the 2.0 % bound")
    assert mutants.judge(outcome({"ned_pct": ned, "input_ratio": 1.02}), judging_rows(), intact) == result


def test_row_failing_on_the_intact_cell_catches_nothing():
    intact = {"ned_pct": 1.9, "input_ratio": 1.11}
    judged = mutants.judge(outcome({"ned_pct": 1.9, "input_ratio": 1.5}), judging_rows(), intact)
    print(f"input ratio 1.11 intact and 1.5 on the mutant: {judged}")
    assert judged == ("not caught", "none")


def test_wrong_output_and_broken_bench_are_told_apart():
    intact = {"ned_pct": 1.9, "input_ratio": 1.02}
    print("a wrong output catches, a bench that could not run does not")
    assert mutants.judge(outcome(function_error="cycle 3 ..."), judging_rows(), intact) == ("caught", "function check")
    assert mutants.judge(outcome(bench_error="exit status 3"), judging_rows(), intact) == ("bench failed", "none")


def test_figure_missing_from_the_bench_fails():
    with pytest.raises(mutants.MutantError, match="printed no input_ratio"):
        mutants.judge(outcome({"ned_pct": 1.0}), judging_rows(), {"ned_pct": 1.9, "input_ratio": 1.02})
