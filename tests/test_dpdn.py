"""Tests of the KIRPA differential pull-down network checks."""

import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from kirpa import dpdn, netlist, spec

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "and2"
SIZES = ROOT / "sizes" / "kirpa_and2_1.toml"
XOR2 = ROOT / "cells" / "xor2"
XOR2_SIZES = ROOT / "sizes" / "kirpa_xor2_1.toml"
CARRY = ROOT / "cells" / "carry"
CARRY_SIZES = ROOT / "sizes" / "kirpa_carry_1.toml"
CASES = ROOT / "tests" / "cases" / "dpdn"
CASE_SIZES = ROOT / "tests" / "cases" / "starting_sizes.toml"

CHECKS = ("function", "exclusivity", "connected", "gate width")

# Broken copies: case folder, checks that must fail, checks that must pass
BROKEN = [
    ("swapped_rails", {"function"}, set()),
    ("missing_bridge", {"connected"}, {"function", "exclusivity"}),
    ("missing_dummy", {"gate width"}, {"function", "exclusivity", "connected"}),
    ("wide_dummy", {"gate width"}, {"function", "exclusivity", "connected"}),
    ("wrong_function", {"function"}, {"exclusivity", "connected", "gate width"}),
    ("short_on_b", {"exclusivity", "function"}, {"connected"}),
    ("open_false", {"exclusivity", "function"}, {"connected"}),
    ("or2_no_bridge", {"connected"}, {"function", "exclusivity", "gate width"}),
    ("xor2_crossed", {"function", "exclusivity", "connected"}, {"gate width"}),
    ("carry_no_ci_bridges", {"connected"}, {"function", "exclusivity", "gate width"}),
    ("carry_half_bridge", {"connected", "gate width"}, {"function", "exclusivity"}),
]


def load(cell_dir, sizes=None):
    """Read a cell folder, sized when a sizes file is given."""
    cell = dpdn.load_cell(cell_dir)
    subckt = netlist.parse(netlist.cell_netlist(cell_dir))
    if sizes:
        subckt = netlist.size(subckt, sizes, spec.load(ROOT / "spec" / "kirpa.toml"))
    return subckt, cell


def results(subckt, cell):
    """Run every check and return name -> result."""
    return {result.name: result for result in dpdn.run_checks(subckt, cell, report=print)}


@pytest.mark.parametrize("cell_dir, sizes", [(CELL, None), (CELL, SIZES), (CASES / "or2", None),
                                             (XOR2, None), (XOR2, XOR2_SIZES), (CARRY, CARRY_SIZES)],
                         ids=["and2_symbolic", "and2_sized", "or2_symbolic", "xor2_symbolic", "xor2_sized",
                              "carry_sized"])
def test_good_cell_passes_all_checks(cell_dir, sizes):
    found = results(*load(cell_dir, sizes))
    assert tuple(found) == CHECKS
    assert all(result.ok for result in found.values())


def test_state_counts():
    cell = dpdn.load_cell(CELL)
    states = list(dpdn.states(cell.pairs))
    vectors = list(dpdn.vectors(cell.pairs))
    print(f"{len(states)} states, {len(vectors)} vectors")
    assert len(states) == 9
    assert len(vectors) == 4
    assert {"A": 0, "A_N": 0, "B": 1, "B_N": 0} in states
    assert all(values["A"] + values["A_N"] == 1 for values in vectors)


def test_dpdn_devices_of_and2():
    subckt, cell = load(CELL)
    names = [device.name for device in dpdn.network_devices(subckt, cell)]
    switches = [device.name for device in dpdn.switches(subckt, cell)]
    print(f"DPDN devices {names}, switches {switches}")
    assert names == ["XMA", "XMAN", "XMB1", "XMBN1", "XMB0", "XMBN0"]
    assert switches == names
    assert dpdn.internal_nodes(subckt, cell) == ["a1", "a0"]

    # Join each internal node to exactly one top in every vector
    for values in dpdn.vectors(cell.pairs):
        group = dpdn.groups(dpdn.switches(subckt, cell), values)
        for node in ("a1", "a0"):
            tops = [top for top in ("sy", "syn") if group[top] == group[node]]
            assert len(tops) == 1, (dpdn.describe(values), node, tops)


@pytest.mark.parametrize("cell_dir, early", [(CELL, False), (XOR2, False), (CASES / "or2", True), (CARRY, True)],
                         ids=["and2", "xor2", "or2", "carry"])
def test_early_evaluation_follows_the_functions(cell_dir, early):
    cell = dpdn.load_cell(cell_dir)
    print(f"{cell.name}: evaluates early {dpdn.evaluates_early(cell)}")
    assert dpdn.evaluates_early(cell) is early


def test_dpdn_devices_of_xor2():
    subckt, cell = load(XOR2)
    names = [device.name for device in dpdn.network_devices(subckt, cell)]
    print(f"DPDN devices {names}")
    assert names == ["XMB", "XMBN", "XMAN", "XMA", "XMANF", "XMAF"]
    assert dpdn.internal_nodes(subckt, cell) == ["n1", "n2"]

    # Join each internal node to exactly one top in every vector
    devices = dpdn.switches(subckt, cell)
    for values in dpdn.vectors(cell.pairs):
        group = dpdn.groups(devices, values)
        for node in ("n1", "n2"):
            tops = [top for top in ("sy", "syn") if group[top] == group[node]]
            assert len(tops) == 1, (dpdn.describe(values), node, tops)


@pytest.mark.parametrize("case, failing, passing", BROKEN, ids=[case for case, _, _ in BROKEN])
def test_broken_copy_fails_right_check(case, failing, passing):
    found = results(*load(CASES / case))
    for name in failing:
        assert not found[name].ok, f"{case}: {name} passed"
    for name in passing:
        assert found[name].ok, f"{case}: {name} failed"


def test_missing_bridge_names_floating_node():
    found = results(*load(CASES / "missing_bridge"))
    assert found["connected"].failures == [dpdn.Floating("A=0 A_N=1 B=0 B_N=1", ("n1",))]


def test_carry_without_ci_bridges_names_both_floating_nodes():
    found = results(*load(CASES / "carry_no_ci_bridges"))
    assert found["connected"].failures == [
        dpdn.Floating("A=1 A_N=0 B=1 B_N=0 CI=1 CI_N=0", ("n4",)),
        dpdn.Floating("A=0 A_N=1 B=0 B_N=1 CI=0 CI_N=1", ("n2",)),
    ]


def test_or2_floating_node_on_false_side():
    found = results(*load(CASES / "or2_no_bridge"))
    assert found["connected"].failures == [dpdn.Floating("A=1 A_N=0 B=1 B_N=0", ("n2",))]


def test_exclusivity_both_and_neither():
    both = results(*load(CASES / "short_on_b"))["exclusivity"].failures
    neither = results(*load(CASES / "open_false"))["exclusivity"].failures
    assert both == [dpdn.Overlap("A=0 A_N=1 B=1 B_N=0", ("sy", "syn"))]
    assert neither == [dpdn.Overlap("A=1 A_N=0 B=0 B_N=1", ())]


def test_function_mismatch_reports_state_and_output():
    found = results(*load(CASES / "short_on_b"))
    assert dpdn.Mismatch("A=0 A_N=0 B=1 B_N=0", "Y", False, True) in found["function"].failures


@pytest.mark.parametrize(
    "case, true_width, false_width",
    [("missing_dummy", "w_a", "w_a + w_bridge"), ("wide_dummy", "w_a + w_a", "w_a + w_bridge")],
    ids=["false_side_heavier", "true_side_heavier"],
)
def test_symbolic_width_imbalance(case, true_width, false_width):
    found = results(*load(CASES / case))
    assert found["gate width"].failures == [dpdn.Imbalance(("A", "A_N"), true_width, false_width)]


@pytest.mark.parametrize(
    "case, true_width, false_width",
    [("missing_dummy", "0.84 um", "1.26 um"), ("wide_dummy", "1.68 um", "1.26 um")],
    ids=["false_side_heavier", "true_side_heavier"],
)
def test_sized_width_imbalance(case, true_width, false_width):
    found = results(*load(CASES / case, CASE_SIZES))
    assert found["gate width"].failures == [dpdn.Imbalance(("A", "A_N"), true_width, false_width)]


@pytest.mark.parametrize("device, offset, ok", [
    ("XMA", 5e-7, True), ("XMA", 2e-6, False), ("XMAN", 5e-7, True), ("XMAN", 2e-6, False),
], ids=["true_within", "true_past", "false_within", "false_past"])
def test_sized_width_tolerance(device, offset, ok):
    subckt, cell = load(CELL, SIZES)
    widened = dataclasses.replace(subckt.device(device), width=subckt.device(device).width + offset)
    devices = tuple(widened if d.name == device else d for d in subckt.devices)
    result = dpdn.check_gate_width(dataclasses.replace(subckt, devices=devices), cell)
    print(f"{device} widened by {offset} um: {result.failures or 'ok'}")
    assert result.ok == ok


@pytest.mark.parametrize("case, words", [
    ("garbled_function", ["outputs.Y.function", "garbled function 'A & & B'"]),
    ("unknown_rail", ["outputs.Y.function", "unknown rail 'C'"]),
    ("missing_foot", ["missing key network.foot"]),
])
def test_bad_description_errors(case, words):
    with pytest.raises(dpdn.DpdnError) as error:
        dpdn.load_cell(CASES / case)
    print(f"{case}: {error.value}")
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("text", ["A & & B", "A & (B", "(A))", "A B", "A ^ B", "", "A &", "!A"])
def test_garbled_function_strings(text):
    with pytest.raises(dpdn.DpdnError, match="garbled function") as error:
        dpdn.parse_function(text, ["A", "A_N", "B", "B_N"])
    print(error.value)


def test_function_grammar():
    rails = ["A", "A_N", "B", "B_N"]
    tree = dpdn.parse_function("A_N | (A & B_N) & B", rails)
    print(tree)
    assert dpdn.evaluate(tree, {"A": 1, "A_N": 0, "B": 1, "B_N": 1})
    assert not dpdn.evaluate(tree, {"A": 1, "A_N": 0, "B": 0, "B_N": 1})
    assert dpdn.evaluate(tree, {"A": 0, "A_N": 1, "B": 0, "B_N": 0})


def test_command_line(capsys):
    assert dpdn.main([str(CELL)]) == 0
    assert "dpdn: function over 9 states ... ok" in capsys.readouterr().out

    assert dpdn.main([str(CASES / "missing_bridge")]) == 1
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert "fully connected over 4 vectors, 1 internal node ... FAILED (1)" in captured.out
    assert "checks failed: connected, gate width" in captured.err

    assert dpdn.main([str(CASES / "garbled_function")]) == 1
    assert "garbled function" in capsys.readouterr().err


def test_command_line_module():
    print("running python -m kirpa.dpdn cells/and2 sizes/kirpa_and2_1.toml as a subprocess")
    run = subprocess.run(
        [sys.executable, "-m", "kirpa.dpdn", "cells/and2", "sizes/kirpa_and2_1.toml"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert "equal gate width on 2 pairs ... ok" in run.stdout
