"""Tests of the KIRPA rail capacitance balance."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from kirpa import balance, dpdn, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "kirpa.toml"
CELL_DIR = ROOT / "cells" / "and2"
CASES = ROOT / "tests" / "cases" / "balance"
EXTRACTED = ROOT / "build" / "extracted" / "kirpa_and2_1.spice"

# Sums of and2.spice, term by term, in fF:
#   Y   = C1 0.4 + C3 0.1          = 0.5
#   Y_N = C2 0.3 + C3 0.1 + C4 0.2 = 0.6, ratio 1.2
#   dy  = C5 2.0 + C7 0.5          = 2.5 (C8 joins dy to itself and is left out)
#   dyn = C6 1.5 + C7 0.5          = 2.0, ratio 1.25
#   sy  = C9 0.6 + C11 0.2         = 0.8
#   syn = C10 1.2 + C11 0.2        = 1.4, ratio 1.75
# The bound ratio is the worse of output and dynamic, 1.25.
HAND_SUMS = {"Y": 0.5, "Y_N": 0.6, "dy": 2.5, "dyn": 2.0, "sy": 0.8, "syn": 1.4}
HAND_RATIOS = {"output": 1.2, "dynamic": 1.25, "top": 1.75}

# Values in SPICE notation and in F
VALUES = [
    ("4.92e-18", 4.92e-18),
    ("1.2f", 1.2e-15),
    ("1.2fF", 1.2e-15),
    ("1.2E-15", 1.2e-15),
    ("600a", 6e-16),
    ("0.0002p", 2e-16),
    ("3n", 3e-9),
    ("1meg", 1e6),
    ("2mil", 50.8e-6),
    ("5m", 5e-3),
    ("0", 0.0),
]
GARBLED = ["1.0.1f", "1x", "f", "", "1e", "-1f", "nan"]

# Broken netlists: case file, words the message must hold
BROKEN = [
    ("garbled", "capacitor C2: garbled value '1.0.1f'"),
    ("no_capacitor", "output pair: net Y_N has no capacitor"),
    ("zero_sum", "output pair: net Y_N sums to zero"),
    ("other_cell", "holds no kirpa_and2_1 subcircuit"),
    ("hierarchical", "X1 calls subcircuit output_wire of this file"),
    ("resistor", "line 3: cannot read: R1 Y Y__1 12.5"),
]

FIGURE = re.compile(r"(\w+) = ([0-9.]+)")


@pytest.fixture(scope="module")
def cell():
    return dpdn.load_cell(CELL_DIR)


def ratios(pairs):
    return {entry.name: entry.ratio for entry in pairs}


@pytest.mark.parametrize("text, farads", VALUES, ids=[text for text, _ in VALUES])
def test_value_reads_spice_notation(text, farads):
    print(f"{text} reads as {balance.value(text):g} F")
    assert balance.value(text) == pytest.approx(farads, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_value_fails(text):
    with pytest.raises(balance.BalanceError) as error:
        balance.value(text)
    print(f"{text!r}: {error.value}")
    assert repr(text) in str(error.value)


def test_fixture_matches_hand_sums(cell, capsys):
    pairs, count = balance.measure(cell, CASES / "and2.spice")
    report = capsys.readouterr()
    print(report.err)

    # Check the sums, the ratios and the capacitor count
    sums = {}
    for entry in pairs:
        sums[entry.true_net] = entry.true_sum * 1e15
        sums[entry.false_net] = entry.false_sum * 1e15
    assert sums == pytest.approx(HAND_SUMS)
    assert ratios(pairs) == pytest.approx(HAND_RATIOS)
    assert count == 11
    assert [(entry.true_net, entry.false_net) for entry in pairs] == [("Y", "Y_N"), ("dy", "dyn"), ("sy", "syn")]

    # Check that the capacitor from dy to itself is reported
    assert "C8 on line 23 joins dy to itself, 3 fF left out" in report.err
    assert report.out == ""


@pytest.mark.parametrize("case", ["true_larger", "false_larger"])
def test_either_rail_larger_gives_the_same_ratio(cell, case, capsys):
    pairs, _ = balance.measure(cell, CASES / f"{case}.spice")
    output = pairs[0]
    print(f"{case}: Y {output.true_sum * 1e15:.3f} fF, Y_N {output.false_sum * 1e15:.3f} fF, ratio {output.ratio:.4f}")
    assert output.ratio == pytest.approx(1.1)
    assert (output.true_sum > output.false_sum) == (case == "true_larger")


@pytest.mark.parametrize("case, past", [("past_bound", True), ("under_bound", False)])
def test_ratio_against_spec_bound(cell, case, past):
    bound = spec.load(SPEC).targets.output_cap_ratio_max
    pairs, _ = balance.measure(cell, CASES / f"{case}.spice")
    ratio = ratios(pairs)["output"]
    print(f"{case}: ratio {ratio:.4f} against targets.output_cap_ratio_max {bound}")
    assert bound == 1.05
    assert ratio == pytest.approx(1.051 if past else 1.049)
    assert (ratio > bound) == past


@pytest.mark.parametrize("case, words", BROKEN, ids=[case for case, _ in BROKEN])
def test_broken_netlist_fails(cell, case, words):
    with pytest.raises(balance.BalanceError) as error:
        balance.measure(cell, CASES / f"{case}.spice")
    print(f"{case}: {error.value}")
    assert words in str(error.value)


def test_missing_netlist_fails(cell, tmp_path):
    with pytest.raises(balance.BalanceError) as error:
        balance.measure(cell, tmp_path / "kirpa_and2_1.spice")
    print(error.value)
    assert "is missing; write it with signoff extract signoff/kirpa.toml kirpa_and2_1" in str(error.value)


def test_figures_alone_on_stdout(capsys):
    status = balance.main([str(CELL_DIR), str(CASES / "and2.spice")])
    report = capsys.readouterr()
    print(report.out)
    print(report.err)
    assert status == 0

    # Check that every stdout line is a figure and every stderr line is marked
    found = {}
    for line in report.out.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"stdout line {line!r} is not a figure"
        found[match.group(1)] = float(match.group(2))
    assert all(line.startswith("balance: ") for line in report.err.splitlines())
    assert found == pytest.approx({
        "output_ratio": 1.2, "dynamic_ratio": 1.25, "top_ratio": 1.75, "ratio": 1.25,
        **{f"{net}_ff": value for net, value in HAND_SUMS.items()},
    })


def test_netlist_from_signoff_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "past_bound.spice"))
    status = balance.main([str(CELL_DIR)])
    report = capsys.readouterr()
    print(report.err)
    assert status == 0
    assert "output_ratio = 1.0510" in report.out.splitlines()


def test_empty_signoff_netlist_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", "")
    status = balance.main([str(CELL_DIR)])
    report = capsys.readouterr()
    print(report.err)
    assert status == 1
    assert "SIGNOFF_NETLIST is set but empty" in report.err


def test_failure_exits_with_message(tmp_path, capsys):
    status = balance.main([str(CELL_DIR), str(tmp_path / "kirpa_and2_1.spice")])
    report = capsys.readouterr()
    print(report.err)
    assert status == 1
    assert report.out == ""
    assert "balance: error: " in report.err


def test_extracted_and2_ratios():
    # Run the command as the sign-off bench does, on the netlist signoff extract wrote
    result = subprocess.run(
        [sys.executable, "-m", "kirpa.balance", "cells/and2", str(EXTRACTED)],
        cwd=ROOT, capture_output=True, text=True,
    )
    print(result.stderr)
    assert result.returncode == 0, result.stderr

    found = dict(FIGURE.fullmatch(line).groups() for line in result.stdout.splitlines())
    figures = {name: float(text) for name, text in found.items()}
    print(f"output {figures['output_ratio']}, dynamic {figures['dynamic_ratio']}, top {figures['top_ratio']}")
    assert min(figures["output_ratio"], figures["dynamic_ratio"], figures["top_ratio"]) >= 1
    assert figures["ratio"] == max(figures["output_ratio"], figures["dynamic_ratio"])
