"""Tests of the KIRPA core mutants: the set, mapping, applying and judging, no ngspice."""

import math
import re
from collections import defaultdict
from pathlib import Path

import pytest

from kirpa import characterise, mutants, netlist
from kirpa import spec as spec_module
from kirpa.layout.__main__ import build

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mutants"
BROKEN = CASES / "broken"
NETLISTS = CASES / "netlists"
ROWS = CASES / "rows"
EXTRACTED = ROOT / "build" / "extracted" / "kirpa_and2_1.spice"
SCHEMATIC = ROOT / "build" / "cdl" / "kirpa_and2_1.cdl"
CASE_SIZES = NETLISTS / "sizes.toml"
CELL_DIR = ROOT / "cells" / "and2"
CELL = "kirpa_and2_1"

MUTANT_FILES = sorted(CASES.glob("*.toml"))
DELETIONS = [path for path in MUTANT_FILES if path.stem.endswith("_deleted")]
MOVES = [path for path in MUTANT_FILES if not path.stem.endswith("_deleted")]

# The 17 core mutants of the design review's mutation probe, in the project's reading
REVIEW = {
    "xn3_deleted", "xn3_source_a", "xn3_source_vss", "xn4_deleted", "xn4_source_dy", "xn4_source_vss",
    "xn5_drain_a", "xn5_drain_dy", "xn5_gate_dyn", "xn5_gate_foot", "xnf1_deleted", "xnf1_drain_b_n",
    "xnf1_drain_dy", "xnf1_drain_vdd", "xnf1_source_dy", "xnf1_source_syn", "xnf1_source_vdd",
}

# Identical parallel devices of the schematic, in schematic order
TWINS = (("XN5", "XN6"), ("XNF1", "XNF2"))
TWIN_OF = {name: group for group in TWINS for name in group}

# Base edges of the four diffusion lines of the drawn cell: feature key, value in um
LINES = {"lower nfet": ("y0", 0.40), "lower pfet": ("y1", 3.495),
         "upper nfet": ("y1", 7.42), "upper pfet": ("y0", 4.325)}

# Broken mutant files: case, words the message must hold
GARBLED = [
    ("missing_device", "missing key device"),
    ("unknown_action", "unknown action 'swap'"),
    ("unknown_terminal", "unknown terminal 'collector'"),
    ("net_for_delete", "unknown key net for action delete"),
    ("missing_origin", "missing key origin for action delete"),
    ("unknown_origin", "unknown origin 'guess', a mutant comes from review, deletion, layout"),
    ("garbled", "not valid TOML"),
]

# Mutant files that read but cannot be mapped: case, words the message must hold
UNMAPPED = [
    ("unknown_schematic_device", "has no device XN9"),
    ("unknown_net", "net nowhere is not a net of"),
    ("same_net", "the gate of XN5 is already on VDD"),
    ("same_net_capitals", "the drain of XN3 is already on DY"),
]

# Hand-written netlists that cannot be read: case, words the message must hold
UNREADABLE = [
    ("resistor", "line 4: a resistor line needs a name, two nodes and a value: R1 Y Y__1"),
    ("resistor_value", "line 4: resistor R1: garbled value '12.5.3'"),
    ("piece_prefix", "piece dy__a_3_2t0 is named for net dy but its resistors join it to dyn"),
    ("piece_unjoined", "piece sy__a_5_7t0 is joined to no named net"),
    ("pieces_two_nets", "resistors join the named nets dy and dyn into one"),
]

# Broken sign-off rows: case, words the message must hold
BROKEN_ROWS = [
    ("no_bound", "row energy_spread_and2 binds energy_and2.ned_pct with no min or max"),
    ("stretch_garbled", "row skew_spread_and2_a: stretch = 'yes' is not true or false"),
    ("bound_garbled", "row energy_spread_and2: max = '2.0 %' is not a number"),
    ("only_stretch", "no row binds a figure of energy_and2"),
]


@pytest.fixture(scope="module")
def schematic():
    return netlist.parse(SCHEMATIC)


@pytest.fixture(scope="module")
def case_schematic():
    """Return the schematic at the widths that the hand-written netlists in broken/ and netlists/ carry."""
    spec = spec_module.load(ROOT / "spec" / "kirpa.toml")
    return netlist.size(netlist.parse(netlist.cell_netlist(CELL_DIR)), CASE_SIZES, spec)


@pytest.fixture(scope="module")
def extracted():
    return mutants.read_extracted(EXTRACTED, CELL)


def tokens(line):
    return re.findall(r"\S+", line)


def beside(items, x):
    """Return the nearest item on each side of x, of items sorted by their x."""
    left = [item for item in items if item[0] < x - 1e-6]
    right = [item for item in items if item[0] > x + 1e-6]
    return left[-1:] + right[:1]


def line_of(feature):
    """Return the diffusion line whose base edge a device or contact column starts on."""
    for name, (key, value) in LINES.items():
        if abs(feature[key] - value) < 1e-6:
            return name
    return None


@pytest.fixture(scope="module")
def neighbours():
    """Return device -> terminal -> neighbouring nets of the drawn cell, by the rule of kirpa/mutants.py."""
    canvas, _ = build(CELL_DIR, ROOT / "sizes" / "kirpa_and2_1.toml", ROOT / "spec" / "kirpa.toml")
    features = defaultdict(list)
    for kind, values in canvas.features:
        features[kind].append(values)

    # Collect the contact columns of each line and the gate pads of each row
    columns, pads = defaultdict(set), defaultdict(list)
    for column in features["diff_contacts"]:
        if line_of(column):
            columns[line_of(column)].add((column["x"], column["net"]))
    for pad in features["poly_contact"]:
        pads[pad["y"]].append((pad["x"], pad["net"]))
    columns = {name: sorted(items) for name, items in columns.items()}
    pads = {row: sorted(items) for row, items in pads.items()}

    result = {}
    for mos in features["mos"]:
        device = canvas.devices[mos["name"]]
        line = line_of(mos)
        lower = line.startswith("lower")
        nets = {}

        # Take the columns beside the drain's and the source's own
        for terminal in ("drain", "source"):
            own = [x for x, net in beside(columns[line], mos["x"]) if net == getattr(device, terminal)]
            assert len(own) == 1, f"{device.name}: no {terminal} column beside its gate"
            nets[terminal] = {net for _, net in beside(columns[line], own[0])}

        # Take the pads beside the gate's own, or else its drain and source
        own = [(x, row) for row, items in pads.items() if (row < canvas.height / 2) == lower
               for x, net in items if net == device.gate and abs(x - mos["x"]) < 0.15]
        if own:
            x, row = own[0]
            nets["gate"] = {net for _, net in beside(pads[row], x)}
        else:
            nets["gate"] = {device.drain, device.source}
        result[device.name] = nets
    return result


# The set of mutants

def test_every_device_is_deleted_once(schematic):
    deleted = [mutants.read_mutant(path).device for path in DELETIONS]
    print(f"{len(MUTANT_FILES)} mutant files, {len(DELETIONS)} deletions: {', '.join(deleted)}")
    assert sorted(deleted) == sorted(device.name for device in schematic.devices)
    assert all(mutants.read_mutant(path).action == "delete" for path in DELETIONS)
    assert not [path.stem for path in MOVES if mutants.read_mutant(path).action == "delete"]


@pytest.mark.parametrize("path", MUTANT_FILES, ids=[path.stem for path in MUTANT_FILES])
def test_mutant_file_says_it_is_a_test_bug(path):
    first = path.read_text().splitlines()[0]
    print(f"{path.stem}: {first}")
    assert first.startswith("# Deliberate test bug: ")


@pytest.mark.parametrize("path", MUTANT_FILES, ids=[path.stem for path in MUTANT_FILES])
def test_mutant_names_a_device_and_net_of_the_schematic(path, schematic):
    mutant = mutants.read_mutant(path)
    device = schematic.device(mutant.device)
    nets = set(schematic.ports) | {getattr(each, terminal) for each in schematic.devices
                                   for terminal in ("drain", "gate", "source", "body")}
    if mutant.action == "delete":
        print(f"{path.stem}: {mutant.device} deleted")
        assert path.stem == f"{mutant.device.lower()}_deleted"
        return
    old = getattr(device, mutant.terminal)
    print(f"{path.stem}: {mutant.device} {mutant.terminal} {old} to {mutant.net}")
    assert path.stem == f"{mutant.device.lower()}_{mutant.terminal}_{mutant.net.lower()}"
    assert mutant.net in nets
    assert mutant.net != old


def test_review_mutants_are_kept():
    origins = {path.stem: mutants.read_mutant(path).origin for path in MUTANT_FILES}
    review = {name for name, origin in origins.items() if origin == "review"}
    print(f"review: {', '.join(sorted(review))}")
    assert review == REVIEW
    assert {origins[path.stem] for path in DELETIONS if path.stem not in REVIEW} == {"deletion"}
    assert {origins[path.stem] for path in MOVES if path.stem not in REVIEW} == {"layout"}


@pytest.mark.parametrize("path", MOVES, ids=[path.stem for path in MOVES])
def test_layout_move_goes_to_a_neighbouring_net(path, neighbours):
    mutant = mutants.read_mutant(path)
    given = neighbours[mutant.device][mutant.terminal]
    print(f"{path.stem} ({mutant.origin}): neighbouring nets of the {mutant.terminal} of {mutant.device} "
          f"are {', '.join(sorted(given))}")
    if mutant.origin == "layout":
        assert mutant.net in given
    if mutant.origin == "review" and mutant.net in given:
        assert "neighbouring net" in path.read_text()


@pytest.mark.parametrize("path", MOVES, ids=[path.stem for path in MOVES])
def test_layout_move_leaves_its_own_device_unshorted(path, schematic):
    mutant = mutants.read_mutant(path)
    device = schematic.device(mutant.device)
    other = {"drain": device.source, "source": device.drain}.get(mutant.terminal)
    print(f"{path.stem} ({mutant.origin}): {mutant.terminal} to {mutant.net}, the other side is {other}")
    if mutant.origin == "layout":
        assert mutant.net != other


def test_neighbours_of_the_drawn_cell(neighbours):
    print("\n".join(f"{name}: " + "; ".join(f"{terminal} {', '.join(sorted(nets))}"
                                             for terminal, nets in terminals.items())
                    for name, terminals in neighbours.items()))

    # Check a column between two devices, the tap at the end of a line, and a pad between two pads
    assert neighbours["XMA"]["drain"] == {"foot", "sy"}
    assert neighbours["XN3"]["drain"] == {"sy", "VSS"}
    assert neighbours["XMB1"]["gate"] == {"A", "B_N"}
    assert neighbours["XMB0"]["gate"] == {"A_N", "B_N"}

    # Check a gate without a pad of its own
    assert neighbours["XP5"]["gate"] == {"a1", "VDD"}
    assert neighbours["XP6"]["gate"] == {"a0", "VDD"}


@pytest.mark.parametrize("path", MUTANT_FILES, ids=[path.stem for path in MUTANT_FILES])
def test_mutant_maps_to_one_extracted_device(path, schematic, extracted):
    mapping = mutants.map_mutant(mutants.read_mutant(path), schematic, extracted)
    print(f"{path.stem}: {mapping.describe()} on {mapping.device.name}, twins {mapping.twins}")

    # Count the matches directly, and check that the first of two twins takes the first match in file order
    device = schematic.device(mapping.mutant.device)
    matches = [candidate for candidate in extracted.devices if mutants.same_device(device, candidate)]
    group = TWIN_OF.get(mapping.mutant.device, (mapping.mutant.device,))
    assert len(matches) == len(group)
    assert matches[group.index(mapping.mutant.device)] == mapping.device
    assert mapping.twins == tuple(match.name for match in matches if match != mapping.device)


@pytest.mark.parametrize("first, second", TWINS, ids=[first for first, _ in TWINS])
def test_twins_map_to_different_devices(first, second, schematic, extracted):
    one = mutants.map_mutant(mutants.read_mutant(CASES / f"{first.lower()}_deleted.toml"), schematic, extracted)
    two = mutants.map_mutant(mutants.read_mutant(CASES / f"{second.lower()}_deleted.toml"), schematic, extracted)
    print(f"{first} on {one.where()}, {second} on {two.where()}")
    assert one.device.name != two.device.name
    assert one.twins == (two.device.name,) and two.twins == (one.device.name,)


@pytest.mark.parametrize("path", DELETIONS, ids=[path.stem for path in DELETIONS])
def test_delete_removes_one_line(path, schematic, extracted):
    mapping = mutants.map_mutant(mutants.read_mutant(path), schematic, extracted)
    lines = mutants.mutate(extracted, mapping)
    print(f"{path.stem}: removes line {mapping.device.line}: {extracted.lines[mapping.device.line - 1]}")
    expected = list(extracted.lines)
    del expected[mapping.device.line - 1]
    assert lines == expected
    assert mapping.weakens_only == (mapping.mutant.device in TWIN_OF)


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

    # Check that the token held the schematic's net of the moved terminal, or a piece of it, and now
    # holds the new net's own node
    position = positions[0]
    assert extracted.pieces[old[position].lower()] == getattr(mapping.schematic, mapping.mutant.terminal)
    assert new[position] == mapping.mutant.net
    allowed = (2,) if mapping.mutant.terminal == "gate" else (1, 3)
    assert position in allowed
    assert not mapping.weakens_only


def test_copy_opens_with_test_bug_lines(schematic, extracted, tmp_path):
    mapping = mutants.map_mutant(mutants.read_mutant(CASES / "xnf1_drain_vdd.toml"), schematic, extracted)
    path = mutants.write_copy(extracted, mapping, tmp_path / "xnf1_drain_vdd")
    lines = path.read_text().splitlines()
    count = len(mutants.header(mapping))
    print("\n".join(lines[:count]))
    assert lines[0].startswith("* Deliberate test bug: XNF1 drain foot to VDD")
    assert f"so XNF1 (number 1) is {mapping.device.name}" in lines[2]
    assert lines[3].endswith("is now VDD, the new net's own node.")
    assert lines[count:] == mutants.mutate(extracted, mapping)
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


def test_device_matching_nothing_fails(case_schematic):
    extracted = mutants.read_extracted(BROKEN / "no_match.spice", CELL)
    with pytest.raises(mutants.MutantError) as error:
        mutants.map_mutant(mutants.read_mutant(CASES / "xn3_deleted.toml"), case_schematic, extracted)
    print(error.value)
    assert "matches XN3 (dy dyn sy VSS sky130_fd_pr__nfet_01v8 W=0.84)" in str(error.value)


@pytest.mark.parametrize("path, first, second", [(BROKEN / "twins.spice", "X7", "X2"),
                                                 (NETLISTS / "twins_reversed.spice", "X2", "X7")],
                         ids=["X7_first", "X2_first"])
def test_identical_devices_pair_in_file_order(path, first, second, case_schematic):
    extracted = mutants.read_extracted(path, CELL)
    one = mutants.map_mutant(mutants.read_mutant(CASES / "xnf1_deleted.toml"), case_schematic, extracted)
    two = mutants.map_mutant(mutants.read_mutant(CASES / "xnf2_deleted.toml"), case_schematic, extracted)
    print(f"{path.name}: XNF1 on {one.where()}, XNF2 on {two.where()}")
    assert (one.device.name, one.twins) == (first, (second,))
    assert (two.device.name, two.twins) == (second, (first,))
    assert one.weakens_only and two.weakens_only


def test_more_identical_matches_than_schematic_devices_fail(case_schematic):
    extracted = mutants.read_extracted(BROKEN / "three_feet.spice", CELL)
    with pytest.raises(mutants.MutantError) as error:
        mutants.map_mutant(mutants.read_mutant(CASES / "xnf2_deleted.toml"), case_schematic, extracted)
    print(error.value)
    assert "3 devices of" in str(error.value)
    assert "identical schematic devices are 2 (XNF1, XNF2)" in str(error.value)


def test_move_on_swapped_device_renames_the_carrying_terminal(case_schematic):
    # X7 carries the schematic drain net foot on its source position
    extracted = mutants.read_extracted(BROKEN / "twins.spice", CELL)
    mapping = mutants.map_mutant(mutants.read_mutant(CASES / "xnf1_drain_b_n.toml"), case_schematic, extracted)
    line = mutants.mutate(extracted, mapping)[mapping.device.line - 1]
    print(line)
    assert tokens(line)[:5] == ["X7", "VSS", "CLK", "B_N", "VSS"]


@pytest.mark.parametrize("case, words", UNREADABLE, ids=[case for case, _ in UNREADABLE])
def test_unreadable_netlist_fails(case, words):
    with pytest.raises(mutants.MutantError) as error:
        mutants.read_extracted(BROKEN / f"{case}.spice", CELL)
    print(f"{case}: {error.value}")
    assert words in str(error.value)


# Nets in pieces

@pytest.fixture(scope="module")
def pieces():
    return mutants.read_extracted(NETLISTS / "pieces.spice", CELL)


def test_pieces_map_to_their_nets(pieces):
    print(", ".join(f"{node} {net}" for node, net in sorted(pieces.pieces.items())))
    assert pieces.pieces["dyn__a_3_9t1"] == "dyn"
    assert pieces.pieces["dyn__a_3_9n0"] == "dyn"
    assert pieces.pieces["vss__label1xt1"] == "VSS"
    assert pieces.pieces["sy"] == "sy"
    assert set(pieces.nets) == {"a", "a_n", "b", "b_n", "clk", "y", "y_n", "vdd", "vss",
                                "dy", "dyn", "sy", "syn", "foot"}


def test_device_on_pieces_matches(pieces, case_schematic):
    mapping = mutants.map_mutant(mutants.read_mutant(CASES / "xn3_deleted.toml"), case_schematic, pieces)
    device = mapping.device
    print(f"XN3 on {device.name}: nodes {device.nodes}, nets {device.drain} {device.gate} {device.source}")
    assert device.name == "X0"
    assert (device.drain, device.gate, device.source, device.body) == ("sy", "dyn", "dy", "VSS")
    assert device.nodes[0] == "sy__a_5_7t0"


@pytest.mark.parametrize("case, device, position, old, new", [
    ("xn3_source_vss", "X0", 1, "sy__a_5_7t0", "VSS"),
    ("xn3_source_a", "X0", 1, "sy__a_5_7t0", "A"),
    ("xn5_gate_dyn", "X2", 2, "VDD__label0xt0", "dyn"),
    ("xn5_gate_foot", "X2", 2, "VDD__label0xt0", "foot"),
    ("xnf1_drain_b_n", "X1", 1, "foot__a_4_1t0", "B_N"),
    ("xnf1_source_syn", "X1", 3, "VSS__label1xt1", "syn"),
], ids=["xn3_source_vss", "xn3_source_a", "xn5_gate_dyn", "xn5_gate_foot", "xnf1_drain_b_n", "xnf1_source_syn"])
def test_move_from_a_piece_goes_to_the_net_itself(case, device, position, old, new, pieces, case_schematic):
    mapping = mutants.map_mutant(mutants.read_mutant(CASES / f"{case}.toml"), case_schematic, pieces)
    line = mutants.mutate(pieces, mapping)[mapping.device.line - 1]
    print(f"{case}: {line}")
    assert mapping.device.name == device
    assert tokens(pieces.lines[mapping.device.line - 1])[position] == old
    assert tokens(line)[position] == new
    assert tokens(line)[5:] == tokens(pieces.lines[mapping.device.line - 1])[5:]


def test_twins_on_pieces_and_own_nodes(pieces, case_schematic):
    one = mutants.map_mutant(mutants.read_mutant(CASES / "xnf1_deleted.toml"), case_schematic, pieces)
    two = mutants.map_mutant(mutants.read_mutant(CASES / "xnf2_deleted.toml"), case_schematic, pieces)
    print(f"XNF1 on {one.where()}, XNF2 on {two.where()}")
    assert (one.device.name, two.device.name) == ("X1", "X3")
    assert one.where() == "X1 (match 1 of X1, X3)"


@pytest.mark.parametrize("case", ["xn3_deleted", "xn3_source_vss", "xn5_gate_dyn"])
def test_copy_with_pieces_reads_back(case, pieces, case_schematic, tmp_path):
    mapping = mutants.map_mutant(mutants.read_mutant(CASES / f"{case}.toml"), case_schematic, pieces)
    path = mutants.write_copy(pieces, mapping, tmp_path / case)
    copy = mutants.read_extracted(path, CELL)
    print(f"{case}: {len(copy.devices)} devices, {mutants.header(mapping)[-1]}")
    assert len(copy.devices) == len(pieces.devices) - (mapping.mutant.action == "delete")
    assert copy.nets == pieces.nets


def test_subfolder_is_not_read_as_mutants():
    names = [mutant.name for mutant in mutants.read_mutants(CASES)]
    print(", ".join(names))
    assert names == [path.stem for path in MUTANT_FILES]
    assert not any(name in names for name, _ in GARBLED + UNMAPPED)


def test_rows_come_from_the_signoff_configuration():
    rows = {row.name: row for row in mutants.read_rows()}
    print(", ".join(f"{row.name} {row.bound()}" for row in rows.values()))
    binding = {name for name, row in rows.items() if not row.stretch}
    assert binding == {"energy_spread_and2", "energy_deviation_and2", "absolute_spread_and2",
                       "energy_budget_and2", "input_balance_and2", "numpy_agreement_and2",
                       "skew_wrong_cycles_and2"}
    assert set(rows) - binding == {f"skew_{kind}_and2_{pair}" for pair in "ab"
                                   for kind in ("spread", "deviation", "absolute_spread")}
    assert rows["energy_budget_and2"].figure == "mean_fj"
    assert rows["skew_wrong_cycles_and2"].maximum == 0


def test_rows_with_stretch_and_without_unit():
    rows = {row.name: row for row in mutants.read_rows(ROWS / "rows.toml")}
    print(", ".join(f"{row.name}: {row.bound()}" for row in rows.values()))
    assert set(rows) == {"energy_spread_and2", "input_balance_and2", "skew_wrong_cycles_and2", "skew_spread_and2_a"}
    assert rows["input_balance_and2"].unit == "" and rows["input_balance_and2"].bound() == "max 1.05"
    assert rows["skew_wrong_cycles_and2"].bound() == "max 0"
    assert rows["skew_spread_and2_a"].stretch and rows["skew_spread_and2_a"].bound() == "stretch"
    assert not rows["energy_spread_and2"].stretch


@pytest.mark.parametrize("case, words", BROKEN_ROWS, ids=[case for case, _ in BROKEN_ROWS])
def test_broken_rows_fail(case, words):
    with pytest.raises(mutants.MutantError) as error:
        mutants.read_rows(ROWS / f"{case}.toml")
    print(f"{case}: {error.value}")
    assert words in str(error.value)


# Judging against the intact cell

INTACT_NS = 0.2
INTACT = {"mean_fj": 116.5, "spread_fj": 2.1, "ned_pct": 1.9, "nsd_pct": 0.55, "input_ratio": 1.02,
          "skew_wrong_cycles": 0.0, "skew_a_ned_pct": 30.0}


def judging_rows():
    return [mutants.Row("energy_spread_and2", "ned_pct", None, 2.0, "%"),
            mutants.Row("input_balance_and2", "input_ratio", None, 1.05, ""),
            mutants.Row("skew_wrong_cycles_and2", "skew_wrong_cycles", None, 0, ""),
            mutants.Row("skew_spread_and2_a", "skew_a_ned_pct", None, None, "%", stretch=True)]


def outcome(figures=None, function_error=None, bench_error=None):
    if figures is not None:
        figures = {**INTACT, **figures}
    return mutants.Outcome("mutant", figures, function_error, bench_error, 1.0)


def delay(ns=INTACT_NS, stuck=None, error=None):
    if stuck or error:
        ns = None
    return mutants.Delay("mutant", ns, "Y from CLK, A=1 B=1", stuck, error, 1.0)


def judged(mutant_outcome, mutant_delay=None, intact=None):
    return mutants.judge(mutant_outcome, judging_rows(), intact or INTACT, mutant_delay or delay(), INTACT_NS)


@pytest.mark.parametrize("ned, result", [(2.01, ("caught", "energy_spread_and2")), (2.0, ("not caught", "none"))],
                         ids=["just_past", "on_the_bound"])
def test_row_catches_just_past_its_bound(ned, result):
    print(f"mutant NED {ned} % against the 2.0 % bound")
    assert judged(outcome({"ned_pct": ned})) == result


def test_row_failing_on_the_intact_cell_catches_nothing():
    judgement = judged(outcome({"input_ratio": 1.5}), intact={**INTACT, "input_ratio": 1.11})
    print(f"input ratio 1.11 intact and 1.5 on the mutant: {judgement}")
    assert judgement == ("not caught", "none")


@pytest.mark.parametrize("intact_count, count, result", [
    (0.0, 1.0, ("caught", "skew_wrong_cycles_and2")),
    (0.0, 0.0, ("not caught", "none")),
    (2.0, 3.0, ("not caught", "none")),
], ids=["one_wrong_cycle", "none_wrong", "intact_already_wrong"])
def test_skew_wrong_cycles_row_bounded_at_zero(intact_count, count, result):
    judgement = judged(outcome({"skew_wrong_cycles": count}), intact={**INTACT, "skew_wrong_cycles": intact_count})
    print(f"skew wrong cycles {intact_count:g} intact and {count:g} on the mutant: {judgement}")
    assert judgement == result


def test_stretch_row_catches_nothing():
    row = mutants.Row("skew_spread_and2_a", "skew_a_ned_pct", None, 2.0, "%", stretch=True)
    judgement = mutants.judge(outcome({"skew_a_ned_pct": 80.0}), [row], {**INTACT, "skew_a_ned_pct": 1.0},
                              delay(), INTACT_NS)
    print(f"a stretch row with a max of 2 %, 1 % intact and 80 % on the mutant: {judgement}")
    assert judgement == ("not caught", "none")
    assert judged(outcome({"skew_a_ned_pct": 99.0})) == ("not caught", "none")


def test_wrong_output_and_broken_bench_are_told_apart():
    print("a wrong output catches, a bench that could not run does not")
    assert judged(outcome(function_error="cycle 3 ...")) == ("caught", "function check")
    assert judged(outcome(bench_error="exit status 3")) == ("bench failed", "none")


def test_figure_missing_from_the_bench_fails():
    with pytest.raises(mutants.MutantError, match="printed no input_ratio"):
        mutants.judge(mutants.Outcome("mutant", {"ned_pct": 1.0, "skew_wrong_cycles": 0.0, "skew_a_ned_pct": 1.0},
                                      None, None, 1.0), judging_rows(), INTACT, delay(), INTACT_NS)


# Judging the delay

@pytest.mark.parametrize("factor, result", [
    (1.0501, ("caught", "delay")),
    (0.9499, ("caught", "delay")),
    (1.0499, ("not caught", "none")),
    (0.9501, ("not caught", "none")),
], ids=["slower_just_past", "faster_just_past", "slower_just_under", "faster_just_under"])
def test_delay_catches_just_past_five_percent(factor, result):
    judgement = judged(outcome({}), delay(INTACT_NS * factor))
    print(f"delay {INTACT_NS * factor * 1000:.3f} ps against {INTACT_NS * 1000:g} ps intact: {judgement}")
    assert judgement == result


def test_delay_and_rows_are_listed_together():
    judgement = judged(outcome({"ned_pct": 3.0}), delay(INTACT_NS * 1.2))
    print(judgement)
    assert judgement == ("caught", "energy_spread_and2, delay")
    assert judged(outcome(function_error="cycle 0 ..."), delay(INTACT_NS * 0.5)) == ("caught", "function check, delay")


def test_output_that_does_not_switch_in_the_delay_deck():
    stuck = delay(stuck="run 1: Y from CLK: measure rise_delay did not trigger")
    print("caught as a delay move unless the function check caught it already")
    assert judged(outcome({}), stuck) == ("caught", "delay")
    assert judged(outcome(function_error="cycle 0 ..."), stuck) == ("caught", "function check")


def test_delay_deck_that_could_not_run():
    broken = delay(error="ngspice exited with status 1")
    print("a delay deck that could not run judges nothing")
    assert judged(outcome({}), broken) == ("bench failed", "none")
    assert judged(outcome({"ned_pct": 3.0}), broken) == ("caught", "energy_spread_and2")


@pytest.mark.parametrize("mutant_ns, intact_ns", [(None, INTACT_NS), (math.nan, INTACT_NS), ("0.2", INTACT_NS),
                                                  (INTACT_NS, None), (INTACT_NS, math.inf), (INTACT_NS, 0.0)],
                         ids=["mutant_missing", "mutant_nan", "mutant_text", "intact_missing", "intact_infinite",
                              "intact_zero"])
def test_missing_or_garbled_delay_fails(mutant_ns, intact_ns):
    with pytest.raises(mutants.MutantError) as error:
        mutants.judge(outcome({}), judging_rows(), INTACT, mutants.Delay("mutant", mutant_ns, "", None, None, 1.0),
                      intact_ns)
    print(error.value)
    assert "is not a delay" in str(error.value)


# Running the delay deck, with kirpa.characterise's deck replaced

def run_delay_with(monkeypatch, tmp_path, result):
    def clock_delays(cell, corner, spec, program, cell_netlist, folder):
        if isinstance(result, Exception):
            raise result
        return result

    monkeypatch.setattr(characterise, "clock_delays", clock_delays)
    return mutants.run_delay("mutant", None, None, None, "ngspice", tmp_path / "cell.spice", tmp_path)


@pytest.mark.parametrize("rise, fall", [(0.21, 0.15), (0.15, 0.21)], ids=["rise_slower", "fall_slower"])
def test_delay_is_the_rise(rise, fall, monkeypatch, tmp_path):
    figures = {"rise_delay": ("Y from CLK, A=1 B=1", rise), "rise_slew": ("Y from CLK", 0.05),
               "fall_delay": ("Y_N from CLK", fall), "fall_slew": ("Y_N from CLK", 0.04)}
    result = run_delay_with(monkeypatch, tmp_path, figures)
    print(result)
    assert (result.ns, result.arc, result.stuck, result.error) == (rise, "Y from CLK, A=1 B=1", None, None)


@pytest.mark.parametrize("message, stuck", [
    ("run 1: Y from CLK, A=1 B=1, at grid point [3, 3]: measure rise_delay did not trigger", True),
    ("run 2: Y_N from CLK, A=0 B=0, at grid point [3, 3]: rise_level is 0.412 V, more than 0.180 V from VDD", True),
    ("run 1: Y from CLK: other_level is 1.700 V, more than 0.180 V from ground", True),
    ("run 1: Y from CLK: rise delay 3200.0 ps lies outside its window of -125.0 to 3000.0 ps", True),
    ("ngspice exited with status 1", False),
    ("the deck did not reach its end", False),
    ("run 1: Y from CLK: measure rise_delay is missing", False),
    ("run 1: Y from CLK: measure rise_delay has a garbled value 'x'", False),
], ids=["not_triggered", "output_low", "other_output_high", "outside_window", "ngspice_status", "deck_unfinished",
        "measure_missing", "measure_garbled"])
def test_delay_deck_failure_is_told_apart(message, stuck, monkeypatch, tmp_path):
    result = run_delay_with(monkeypatch, tmp_path, characterise.CharacteriseError(f"kirpa_and2_1 at tt: {message}"))
    print(f"{'does not switch' if stuck else 'bench failed'}: {message}")
    assert result.ns is None
    assert (result.stuck is not None, result.error is not None) == (stuck, not stuck)


@pytest.mark.parametrize("figures, words", [
    ({"fall_delay": ("Y_N from CLK", 0.15)}, "gave no rise delay"),
    ({"rise_delay": ("Y from CLK", "0.2x")}, "garbled rise delay '0.2x'"),
    ({"rise_delay": ("Y from CLK", math.nan)}, "garbled rise delay nan"),
], ids=["rise_missing", "rise_text", "rise_nan"])
def test_missing_or_garbled_delay_deck_result(figures, words, monkeypatch, tmp_path):
    result = run_delay_with(monkeypatch, tmp_path, figures)
    print(result.error)
    assert result.ns is None and result.stuck is None
    assert words in result.error


# The report

def report(pieces, case_schematic, names, outcomes, delays):
    """Return the report of the named mutants on the hand-written netlist with pieces."""
    spec = spec_module.load(ROOT / "spec" / "kirpa.toml")
    mappings = [mutants.map_mutant(mutants.read_mutant(CASES / f"{name}.toml"), case_schematic, pieces)
                for name in names]
    delays = {mutants.INTACT: mutants.Delay(mutants.INTACT, INTACT_NS, "Y from CLK, A=1 B=1", None, None, 1.0),
              **delays}
    return mutants.report_text(mappings, outcomes, delays, judging_rows(), INTACT, spec, "commit abc1234")


def test_report_has_delay_column_and_both_feet(pieces, case_schematic):
    names = ("xn3_deleted", "xnf1_deleted", "xnf2_deleted", "xn5_gate_dyn")
    outcomes = {"xn3_deleted": outcome(function_error="cycle 0 ..."), "xnf1_deleted": outcome({}),
                "xnf2_deleted": outcome({}), "xn5_gate_dyn": outcome({"ned_pct": 8.0})}
    delays = {"xn3_deleted": delay(stuck="measure rise_delay did not trigger"),
              "xnf1_deleted": delay(INTACT_NS * 1.0499), "xnf2_deleted": delay(INTACT_NS * 1.0501),
              "xn5_gate_dyn": delay(error="ngspice exited with status 1")}
    text = report(pieces, case_schematic, names, outcomes, delays)
    print(text)
    rows = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| x")}
    assert "Made by make mutants at tt on the extracted netlist of commit abc1234." in text
    assert "at the centre of the Liberty grid (100 ps input slew, 5 fF load)" in text
    assert "| skew_spread_and2_a | skew_a_ned_pct | stretch | 30 | stretch row, binds nothing |" in text
    assert "| xn3_deleted | review | XN3 deleted | X0 | caught | function check | does not switch |  |" \
        in rows["xn3_deleted"]
    assert "| X1 (match 1 of X1, X3) | not caught, weakens only (X3 stays in parallel) | none | 210.0 | +4.99 |" \
        in rows["xnf1_deleted"]
    assert "| xnf2_deleted | deletion | XNF2 deleted | X3 (match 2 of X1, X3) | caught, weakens only (X1 stays " \
        "in parallel) | delay | 210.0 | +5.01 |" in rows["xnf2_deleted"]
    assert "| caught | energy_spread_and2 | bench failed |  |" in rows["xn5_gate_dyn"]
    assert "* xn5_gate_dyn: ngspice exited with status 1" in text
    assert text.rstrip().endswith("xnf1_deleted")


def test_report_tells_the_origins_and_the_rule(pieces, case_schematic):
    names = ("xn3_deleted", "xnf2_deleted", "xn5_gate_dyn")
    text = report(pieces, case_schematic, names, {name: outcome(function_error="cycle 0 ...") for name in names},
                  {name: delay() for name in names})
    print(text[:text.index("## How a mutant is judged")])
    assert "| review | 2 | the core mutants of the design review's mutation probe" in text
    assert "| deletion | 1 | every other device of the schematic deleted" in text
    assert "| layout | 0 | a drain, gate or source moved to a neighbouring net of the drawn layout |" in text
    assert "A drain or source takes the nets of the contact columns on either side of its own" in text
    assert "A gate takes the nets of the gate pads on either side of its own along its pad row." in text
    assert "Identical parallel devices (XN5 and XN6, XNF1 and XNF2) match the same extracted devices" in text


@pytest.mark.parametrize("caught", [True, False], ids=["all_caught", "one_survivor"])
def test_report_sends_survivors_to_the_pending_list(caught, pieces, case_schematic):
    names = ("xn3_deleted", "xn5_gate_dyn")
    outcomes = {"xn3_deleted": outcome(function_error="cycle 0 ..."),
                "xn5_gate_dyn": outcome({"ned_pct": 8.0 if caught else 1.0})}
    text = report(pieces, case_schematic, names, outcomes, {name: delay() for name in names})
    ending = text[text.index("## Not caught"):]
    print(ending)
    if caught:
        assert "Every mutant that the benches could judge is caught." in ending
        assert "pending" not in ending
    else:
        assert "Each survivor goes on the pending list, `signoff/pending`." in ending
        assert ending.rstrip().endswith("xn5_gate_dyn")


def test_report_fails_on_a_shown_figure_missing(pieces, case_schematic):
    spec = spec_module.load(ROOT / "spec" / "kirpa.toml")
    mapping = mutants.map_mutant(mutants.read_mutant(CASES / "xnf1_deleted.toml"), case_schematic, pieces)
    figures = {name: value for name, value in INTACT.items() if name != "mean_fj"}
    delays = {mutants.INTACT: mutants.Delay(mutants.INTACT, INTACT_NS, "Y from CLK", None, None, 1.0),
              "xnf1_deleted": delay()}
    with pytest.raises(mutants.MutantError, match="printed no mean_fj"):
        mutants.report_text([mapping], {"xnf1_deleted": outcome({})}, delays, judging_rows(), figures, spec, "commit x")
