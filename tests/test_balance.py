"""Tests of the KIRPA rail capacitance balance."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kirpa import balance, dpdn, spec
from kirpa import netlist as netlist_module

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "kirpa.toml"
SIGNOFF = ROOT / "signoff" / "kirpa.toml"
CELL_DIR = ROOT / "cells" / "and2"
CARRY_DIR = ROOT / "cells" / "carry"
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
#   agree  C(A, B_N) + C(A_N, B)  = C12 0.3 + C13 0.2  = 0.5
#   differ C(A, B) + C(A_N, B_N)  = C14 0.1 + C15 0.15 = 0.25, difference 0.25
#   a1  = C16 0.7 + C18 0.1        = 0.8
#   a0  = C17 0.9 + C18 0.1        = 1.0, ratio 1.25, read only with cell.toml's node_pairs
# rc.spice couples its rails by the same values, C17 to C20.
HAND_SUMS = {"Y": 0.5, "Y_N": 0.6, "dy": 2.5, "dyn": 2.0, "sy": 0.8, "syn": 1.4}
HAND_RATIOS = {"output": 1.2, "dynamic": 1.25, "top": 1.75}
HAND_CROSS = {"agree": 0.5, "differ": 0.25}
HAND_NODES = {"a1": 0.8, "a0": 1.0}

# Sums of rc.spice, whose nets come in pieces joined by resistors, in fF:
#   Y   = C1 0.5 (Y) + C2 0.3 (Y__label7xt0) + C3 0.2 + C4 0.051 (Y__label7xt1) = 1.051
#   Y_N = C5 0.5 (Y_N) + C6 0.3 (Y_N__label8xt0) + C3 0.2 (Y_N__label8xt1)      = 1.0, ratio 1.051
#   dy  = C7 1.0 + C8 1.5 + C9 0.5    = 3.0 (C10 joins two pieces of dy and is left out)
#   dyn = C11 2.0 + C12 0.6 + C9 0.5  = 3.1, ratio 1.0333
#   sy  = C13 0.6                     = 0.6
#   syn = C14 1.2 + C15 0.2           = 1.4, ratio 2.3333
# C4 is the added capacitor, on a piece of Y, which takes the output ratio
# just past the bound. The named pieces alone hold Y 0.5 and Y_N 0.5.
RC_SUMS = {"Y": 1.051, "Y_N": 1.0, "dy": 3.0, "dyn": 3.1, "sy": 0.6, "syn": 1.4}
RC_RATIOS = {"output": 1.051, "dynamic": 3.1 / 3.0, "top": 1.4 / 0.6}

# Pieces and resistors of each net of rc.spice
RC_SHAPES = {"Y": (3, 2), "Y_N": (3, 2), "dy": (4, 4), "dyn": (2, 1), "sy": (1, 0), "syn": (2, 1)}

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

# Resistor values in SPICE notation and in ohms; a resistance takes no unit
RESISTANCES = [
    ("553.064", 553.064),
    ("1.44855e+06", 1.44855e6),
    ("0.759k", 759.0),
    ("0.5meg", 5e5),
    ("0", 0.0),
]
GARBLED_RESISTANCES = ["759..433", "1x", "k", "", "1e", "-5", "nan", "1kf", "5ohm"]

# Broken netlists: case file, words the message must hold
BROKEN = [
    ("garbled", "capacitor C2: garbled value '1.0.1f'"),
    ("no_capacitor", "output pair: net Y_N has no capacitor"),
    ("zero_sum", "output pair: net Y_N sums to zero"),
    ("other_cell", "holds no kirpa_and2_1 subcircuit"),
    ("hierarchical", "X1 calls subcircuit output_wire of this file"),
    ("unknown_element", "line 3: cannot read: L1 Y Y__1 1n"),
    ("garbled_resistor", "line 4: resistor Rw1: garbled value '759..433'"),
    ("short_resistor", "line 3: resistor line needs name, two nets and a value: Rw0 Y Y__label7xt0"),
    ("two_nets", "resistors join the named nets Y and Y_N into one (Rw0 on line 3, Rw1 on line 4)"),
    ("misnamed_piece", "piece Y_N__label8xt0 is named for net Y_N but its resistors join it to Y (Rw0 on line 3)"),
    ("dangling_piece", "piece Y__label7xt1 is joined to no named net (group of 2 pieces, Rw1 on line 4)"),
    ("lone_piece", "piece Y__label7xt1 is joined to no named net (group of 1 piece, no resistor)"),
]

# Broken carries, read with the carry's own internal-node pairs
BROKEN_CARRY = [
    ("carry_missing_rail", "cross coupling: net CI_N has no capacitor"),
    ("carry_missing_node", "node pair: net n4 has no capacitor"),
    ("carry_garbled", "line 17: capacitor C11: garbled value '0.0.5f'"),
]

# Cross-coupling cases of the AND2: agree and differ terms in fF
CROSS_CASES = {
    "cross_agree_past": (0.6, 0.499),
    "cross_differ_past": (0.499, 0.6),
    "cross_agree_under": (0.598, 0.499),
    "cross_differ_under": (0.499, 0.598),
}

# Differences in fF of each two pairs of the carry cases, signed agree
# minus differ, the worst pair of pairs and the worse internal-node pair
WORST_CASES = {
    "carry_worst_first": ({"a_b": -0.3, "a_ci": 0.2, "b_ci": 0.1}, "A/A_N with B/B_N", ("n1", "n3", 1.2)),
    "carry_worst_last": ({"a_b": -0.25, "a_ci": 0.1, "b_ci": 0.3}, "B/B_N with CI/CI_N", ("n2", "n4", 1.2)),
}

# Node sums in fF of the carry cases
NODE_SUMS = {
    "carry_worst_first": {"n1": 1.2, "n3": 1.0, "n2": 1.0, "n4": 1.1},
    "carry_worst_last": {"n1": 1.0, "n3": 1.1, "n2": 1.2, "n4": 1.0},
}

# Broken network.node_pairs keys, written over the carry's: text, words the message must hold
BROKEN_KEYS = [
    ("missing", None, "missing key network.node_pairs"),
    ("not_a_list", 'node_pairs = "n1 n3"', "key network.node_pairs is not a list of [node, mirror node]"),
    ("three_nodes", 'node_pairs = [["n1", "n3", "n2"]]', "entry ['n1', 'n3', 'n2'] is not [node, mirror node]"),
    ("empty_name", 'node_pairs = [["n1", ""]]', "entry ['n1', ''] is not [node, mirror node]"),
    ("twice", 'node_pairs = [["n1", "n3"], ["n3", "n2"]]', "network.node_pairs names n3 twice"),
    ("top", 'node_pairs = [["sy", "n3"]]', "network.node_pairs names sy, which is no internal node"),
    ("port", 'node_pairs = [["n1", "ci"]]', "network.node_pairs names ci, which is no internal node"),
]

FIGURE = re.compile(r"(\w+) = ([0-9.]+)")


@pytest.fixture(scope="module")
def cell():
    return dpdn.load_cell(CELL_DIR)


@pytest.fixture(scope="module")
def carry():
    return dpdn.load_cell(CARRY_DIR)


def ratios(pairs):
    return {entry.name: entry.ratio for entry in pairs}


def cross_rows():
    """Return the sign-off's cross-coupling rows by name."""
    with open(SIGNOFF, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: row for row in rows if row["name"].startswith("cross_coupling_")}


def figures_of(text):
    """Return the figures of a balance run's stdout, failing on any other line."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"stdout line {line!r} is not a figure"
        found[match.group(1)] = float(match.group(2))
    return found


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


@pytest.mark.parametrize("text, ohms", RESISTANCES, ids=[text for text, _ in RESISTANCES])
def test_resistance_reads_spice_notation(text, ohms):
    print(f"{text} reads as {balance.resistance(text):g} ohms")
    assert balance.resistance(text) == pytest.approx(ohms, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", GARBLED_RESISTANCES)
def test_garbled_resistance_fails(text):
    with pytest.raises(balance.BalanceError) as error:
        balance.resistance(text)
    print(f"{text!r}: {error.value}")
    assert repr(text) in str(error.value)


def sums_in_ff(pairs):
    """Return net -> summed capacitance in fF of every pair."""
    sums = {}
    for entry in pairs:
        sums[entry.true_net] = entry.true_sum * 1e15
        sums[entry.false_net] = entry.false_sum * 1e15
    return sums


def test_fixture_matches_hand_sums(cell, capsys):
    measurement = balance.measure(cell, CASES / "and2.spice")
    pairs = measurement.pairs
    report = capsys.readouterr()
    print(report.err)

    # Check the sums, the ratios, the couplings and the capacitor count
    sums = sums_in_ff(pairs)
    assert sums == pytest.approx(HAND_SUMS)
    assert ratios(pairs) == pytest.approx(HAND_RATIOS)
    assert measurement.count == 18
    assert [(entry.true_net, entry.false_net) for entry in pairs] == [("Y", "Y_N"), ("dy", "dyn"), ("sy", "syn")]
    [coupling] = measurement.couplings
    assert (coupling.agree * 1e15, coupling.differ * 1e15) == pytest.approx((HAND_CROSS["agree"], HAND_CROSS["differ"]))
    assert measurement.nodes == []

    # Check that the capacitor from dy to itself is reported
    assert "C8 on line 23 joins dy to itself, 3 fF left out" in report.err
    assert report.out == ""


def test_rc_fixture_sums_every_piece(cell, capsys):
    measurement = balance.measure(cell, CASES / "rc.spice")
    pairs = measurement.pairs
    report = capsys.readouterr()
    print(report.err)

    # Check the sums, the ratios, the couplings and the capacitor count
    sums = sums_in_ff(pairs)
    assert sums == pytest.approx(RC_SUMS)
    assert ratios(pairs) == pytest.approx(RC_RATIOS)
    assert measurement.count == 20
    [coupling] = measurement.couplings
    assert (coupling.agree * 1e15, coupling.differ * 1e15) == pytest.approx((HAND_CROSS["agree"], HAND_CROSS["differ"]))

    # Check the pieces and resistors reported for each net
    assert "balance: 13 resistors join 24 pieces into 12 nets" in report.err
    for net, (pieces, resistors) in RC_SHAPES.items():
        line = re.search(rf"balance: \w+ {net}: [0-9.]+ fF from \d+ capacitors? on (\d+) pieces? "
                         rf"joined by (\d+) resistors?", report.err)
        assert line, f"no line for {net}"
        assert (int(line.group(1)), int(line.group(2))) == (pieces, resistors)

    # Check that the capacitor between two pieces of dy is reported
    assert "C10 on line 36 joins dy__a_107_54n2 and dy__a_107_54t0, two pieces of dy, 2 fF left out" in report.err


def test_rc_fixture_nets_and_owners():
    parasitics = balance.read_parasitics(CASES / "rc.spice", "kirpa_and2_1")
    for net in ("y", "y_n", "dy"):
        print(f"{net}: {', '.join(parasitics.nets[net].pieces)} by {', '.join(parasitics.nets[net].resistors)}")
    assert parasitics.nets["y"].pieces == ("Y", "Y__label7xt0", "Y__label7xt1")
    assert parasitics.nets["y_n"].pieces == ("Y_N", "Y_N__label8xt0", "Y_N__label8xt1")
    assert parasitics.nets["dy"].resistors == ("Rw4", "Rw5", "Rw6", "Rw7")
    assert parasitics.owner["y__label7xt1"] == "y"
    assert parasitics.owner["y_n__label8xt1"] == "y_n"


def test_named_pieces_alone_miss_the_added_capacitor():
    # Sum each piece as its own net, as a reader that only passed over the
    # resistors would, and compare with the joined sums against the bound
    bound = spec.load(SPEC).targets.output_cap_ratio_max
    parasitics = balance.read_parasitics(CASES / "rc.spice", "kirpa_and2_1")
    alone, _ = balance.net_sums(parasitics.capacitors, {piece: piece for piece in parasitics.owner})
    joined, _ = balance.net_sums(parasitics.capacitors, parasitics.owner)
    alone_ratio = alone["y"][0] / alone["y_n"][0]
    joined_ratio = joined["y"][0] / joined["y_n"][0]
    print(f"named pieces alone: ratio {alone_ratio:.4f}; every piece: ratio {joined_ratio:.4f}; bound {bound}")
    assert alone["y"][0] * 1e15 == pytest.approx(0.5)
    assert alone_ratio <= bound
    assert joined_ratio == pytest.approx(1.051)
    assert joined_ratio > bound


def test_resistor_case_counts_the_piece(cell, capsys):
    # R1 joins Y__1 to Y, so C1 on Y__1 counts for Y
    pairs = balance.measure(cell, CASES / "resistor.spice").pairs
    report = capsys.readouterr()
    print(report.err)
    assert pairs[0].true_sum * 1e15 == pytest.approx(1.0)
    assert "balance: output Y: 1.0000 fF from 1 capacitor on 2 pieces joined by 1 resistor" in report.err
    assert "balance: 1 resistor joins 12 pieces into 11 nets" in report.err


@pytest.mark.parametrize("case", ["true_larger", "false_larger"])
def test_either_rail_larger_gives_the_same_ratio(cell, case, capsys):
    output = balance.measure(cell, CASES / f"{case}.spice").pairs[0]
    print(f"{case}: Y {output.true_sum * 1e15:.3f} fF, Y_N {output.false_sum * 1e15:.3f} fF, ratio {output.ratio:.4f}")
    assert output.ratio == pytest.approx(1.1)
    assert (output.true_sum > output.false_sum) == (case == "true_larger")


@pytest.mark.parametrize("case, past", [("past_bound", True), ("under_bound", False)])
def test_ratio_against_spec_bound(cell, case, past):
    bound = spec.load(SPEC).targets.output_cap_ratio_max
    ratio = ratios(balance.measure(cell, CASES / f"{case}.spice").pairs)["output"]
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
    found = figures_of(report.out)
    assert all(line.startswith("balance: ") for line in report.err.splitlines())
    assert found == pytest.approx({
        "output_ratio": 1.2, "dynamic_ratio": 1.25, "top_ratio": 1.75, "ratio": 1.25,
        **{f"{net}_ff": value for net, value in HAND_SUMS.items()},
        "node_a1_a0_ratio": 1.25, **{f"{net}_ff": value for net, value in HAND_NODES.items()}, "node_ratio": 1.25,
        "cross_a_b_agree_ff": 0.5, "cross_a_b_differ_ff": 0.25, "cross_a_b_ff": 0.25, "cross_coupling_ff": 0.25,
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

    figures = figures_of(result.stdout)
    print(f"output {figures['output_ratio']}, dynamic {figures['dynamic_ratio']}, top {figures['top_ratio']}, "
          f"cross coupling {figures['cross_coupling_ff']} fF")
    assert min(figures["output_ratio"], figures["dynamic_ratio"], figures["top_ratio"]) >= 1
    assert figures["ratio"] == max(figures["output_ratio"], figures["dynamic_ratio"])
    assert figures["node_ratio"] == figures["node_a1_a0_ratio"] >= 1

    # Check the one pair of pairs against its terms
    agree, differ = figures["cross_a_b_agree_ff"], figures["cross_a_b_differ_ff"]
    assert figures["cross_a_b_ff"] == pytest.approx(abs(agree - differ), abs=2e-4)
    assert figures["cross_coupling_ff"] == figures["cross_a_b_ff"]
    assert "balance: worst cross coupling A/A_N with B/B_N" in result.stderr

    # Check that each net of the pairs is reported with its pieces and resistors
    for net in ("Y", "Y_N", "dy", "dyn", "sy", "syn", "a1", "a0"):
        assert re.search(rf"balance: \w+ {net}: [0-9.]+ fF from \d+ capacitors? on \d+ pieces? joined by \d+ resistors?",
                         result.stderr), f"no pieces reported for {net}"


# Cross-coupling balance of the input pairs

def test_cross_coupling_rows_bound_every_cell():
    rows = cross_rows()
    print(", ".join(f"{name} {row['figure']} max {row['max']} {row['unit']}" for name, row in rows.items()))
    assert set(rows) == {f"cross_coupling_{cell}" for cell in ("and2", "xor2", "carry", "sum")}
    for name, row in rows.items():
        assert row["figure"] == f"balance_{name.removeprefix('cross_coupling_')}.cross_coupling_ff"
        assert (row["max"], row["unit"]) == (spec.load(SPEC).targets.cross_coupling_max, "fF")
        assert "min" not in row and not row.get("stretch", False)


@pytest.mark.parametrize("case", list(CROSS_CASES))
def test_cross_coupling_against_the_bound(case, capsys):
    bound = cross_rows()["cross_coupling_and2"]["max"]
    status = balance.main([str(CELL_DIR), str(CASES / f"{case}.spice")])
    report = capsys.readouterr()
    print(report.err)
    assert status == 0

    # Check both terms, the difference and which term the report names larger
    agree, differ = CROSS_CASES[case]
    found = figures_of(report.out)
    print(f"{case}: cross_coupling_ff {found['cross_coupling_ff']} against max {bound}")
    assert (found["cross_a_b_agree_ff"], found["cross_a_b_differ_ff"]) == pytest.approx((agree, differ))
    assert found["cross_a_b_ff"] == found["cross_coupling_ff"] == pytest.approx(abs(agree - differ))
    assert (found["cross_coupling_ff"] > bound) == case.endswith("_past")
    larger = "agree" if agree > differ else "differ"
    assert f"{larger} larger by {abs(agree - differ):.4f} fF" in report.err


def test_cross_coupling_sums_every_piece(cell, capsys):
    bound = cross_rows()["cross_coupling_and2"]["max"]
    [coupling] = balance.measure(cell, CASES / "cross_pieces.spice").couplings
    print(capsys.readouterr().err)

    # Read each piece as its own net, as a reader that only passed over the resistors would
    parasitics = balance.read_parasitics(CASES / "cross_pieces.spice", "kirpa_and2_1")
    alone = balance.mutual(parasitics.capacitors, {piece: piece for piece in parasitics.owner})
    sums, _ = balance.net_sums(parasitics.capacitors, {piece: piece for piece in parasitics.owner})
    [named] = balance.couplings(cell, sums, alone)
    print(f"named pieces alone: {named.difference * 1e15:.4f} fF; every piece: {coupling.difference * 1e15:.4f} fF; "
          f"bound {bound} fF")
    assert (named.agree * 1e15, named.differ * 1e15) == pytest.approx((0.55, 0.5))
    assert named.difference * 1e15 <= bound
    assert (coupling.agree * 1e15, coupling.differ * 1e15) == pytest.approx((0.631, 0.53))
    assert coupling.difference * 1e15 > bound


@pytest.mark.parametrize("case", list(WORST_CASES))
def test_worst_pair_of_pairs_and_node_pair(case, capsys):
    status = balance.main([str(CARRY_DIR), str(CASES / f"{case}.spice")])
    report = capsys.readouterr()
    print(report.err)
    assert status == 0
    found = figures_of(report.out)

    # Check every pair of pairs, in the order of cell.toml, and the worst
    differences, worst, (node, mirror, node_ratio) = WORST_CASES[case]
    for name, signed in differences.items():
        assert found[f"cross_{name}_agree_ff"] - found[f"cross_{name}_differ_ff"] == pytest.approx(signed)
        assert found[f"cross_{name}_ff"] == pytest.approx(abs(signed))
    order = [name for name in found if name.startswith("cross_") and not name.endswith(("_agree_ff", "_differ_ff"))]
    assert order == [*(f"cross_{name}_ff" for name in differences), "cross_coupling_ff"]
    assert found["cross_coupling_ff"] == pytest.approx(max(abs(value) for value in differences.values()))
    assert f"balance: worst cross coupling {worst}, {found['cross_coupling_ff']:.4f} fF" in report.err

    # Check both internal-node pairs and the worse of them
    assert {name for name in found if name.startswith("node_")} == {"node_n1_n3_ratio", "node_n2_n4_ratio", "node_ratio"}
    assert found[f"node_{node}_{mirror}_ratio"] == found["node_ratio"] == pytest.approx(node_ratio)
    assert max(found["node_n1_n3_ratio"], found["node_n2_n4_ratio"]) == found["node_ratio"]
    assert {name: found[f"{name}_ff"] for name in NODE_SUMS[case]} == pytest.approx(NODE_SUMS[case])


@pytest.mark.parametrize("case, words", BROKEN_CARRY, ids=[case for case, _ in BROKEN_CARRY])
def test_broken_carry_fails(carry, case, words, capsys):
    nodes = balance.node_pairs(CARRY_DIR, carry)
    with pytest.raises(balance.BalanceError) as error:
        balance.measure(carry, CASES / f"{case}.spice", nodes)
    assert words in str(error.value)

    # Check that the command prints no figure and fails
    capsys.readouterr()
    status = balance.main([str(CARRY_DIR), str(CASES / f"{case}.spice")])
    report = capsys.readouterr()
    print(f"{case}: {report.err.splitlines()[-1]}")
    assert status == 1
    assert report.out == ""
    assert "balance: error: " in report.err and words in report.err


# Internal-node pairs of the cell descriptions

@pytest.mark.parametrize("folder", ["and2", "xor2", "carry", "sum"])
def test_node_pairs_cover_the_network(folder):
    cell_dir = ROOT / "cells" / folder
    cell = dpdn.load_cell(cell_dir)
    nodes = balance.node_pairs(cell_dir, cell)
    subckt = netlist_module.parse(netlist_module.cell_netlist(cell_dir))
    internal = dpdn.internal_nodes(subckt, cell)
    paired = [node for entry in nodes for node in entry]
    print(f"{cell.name}: internal nodes {', '.join(internal)}; pairs {nodes}")

    # Check that the pairs name every internal node once
    assert sorted(paired) == sorted(internal)


@pytest.mark.parametrize("case, line, words", BROKEN_KEYS, ids=[case for case, _, _ in BROKEN_KEYS])
def test_broken_node_pairs_fail(carry, tmp_path, case, line, words):
    text = (CARRY_DIR / "cell.toml").read_text()
    key = next(entry for entry in text.splitlines() if entry.startswith("node_pairs = "))
    (tmp_path / "cell.toml").write_text(text.replace(key + "\n", f"{line}\n" if line else ""))
    with pytest.raises(balance.BalanceError) as error:
        balance.node_pairs(tmp_path, carry)
    print(f"{case}: {error.value}")
    assert words in str(error.value)


# Wire resistance of the output devices

def test_effective_resistance_by_hand(capsys):
    # Y__1 reaches Y__3 through two 100 ohm wires in parallel, then Y
    # through 50, so 100 ohms; Y__2 hangs off Y by 25. VDD__1 reaches VDD
    # through 40 ohms beside 20 + 20, so 20 ohms.
    parasitics = balance.read_parasitics(CASES / "wires.spice", "kirpa_and2_1")
    values = {(start, end): balance.effective_resistance(parasitics, start, end)
              for start, end in (("Y__1", "Y"), ("Y__2", "Y__1"), ("VDD__1", "VDD"))}
    print(values)
    assert values[("Y__1", "Y")] == pytest.approx(100.0)
    assert values[("Y__2", "Y__1")] == pytest.approx(125.0)
    assert values[("VDD__1", "VDD")] == pytest.approx(20.0)
    assert balance.effective_resistance(parasitics, "VSS", "VSS") == 0.0


@pytest.mark.parametrize("start, end", [("Y__1", "Y_N"), ("Y__1", "VSS")], ids=["other_net", "no_resistor"])
def test_effective_resistance_without_a_path_fails(start, end):
    parasitics = balance.read_parasitics(CASES / "wires.spice", "kirpa_and2_1")
    with pytest.raises(balance.BalanceError, match=f"no resistor path joins {start} to {end}"):
        balance.effective_resistance(parasitics, start, end)


def test_effective_resistance_of_a_zero_resistor_fails():
    parasitics = balance.read_parasitics(CASES / "zero_resistor.spice", "kirpa_and2_1")
    with pytest.raises(balance.BalanceError, match="resistor R6 on line 11 has no resistance"):
        balance.effective_resistance(parasitics, "VDD__1", "VDD")


def test_device_wires_of_the_output_devices():
    pfet = balance.device_wires(CASES / "wires.spice", "kirpa_and2_1", "Y", "pfet", "VDD")
    print(f"pfet {pfet[0]:g} and {pfet[1]:g} ohms")
    assert pfet == pytest.approx((100.0, 20.0))

    # Check a source on the rail's own node, which has no wire
    nfet = balance.device_wires(CASES / "wires.spice", "kirpa_and2_1", "Y", "nfet", "VSS")
    print(f"nfet {nfet[0]:g} and {nfet[1]:g} ohms")
    assert nfet == pytest.approx((25.0, 0.0))


@pytest.mark.parametrize("output, kind, rail, count", [("Y", "nfet", "VDD", 0), ("Y_N", "nfet", "VSS", 0)],
                         ids=["wrong_rail", "no_device"])
def test_device_wires_without_one_device_fails(output, kind, rail, count):
    with pytest.raises(balance.BalanceError, match=f"expected one {kind} from {output} to {rail}, found {count}"):
        balance.device_wires(CASES / "wires.spice", "kirpa_and2_1", output, kind, rail)
