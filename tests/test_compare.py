"""Tests of the kit comparison."""

import math
import os
import re
from pathlib import Path

import pytest

from kirpa import compare, dpdn, energy, liberty, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"
VALUES = spec.load(ROOT / "spec" / "kirpa.toml")
TT = VALUES.corners["tt"]
KITS = {pair.kit.name: pair.kit for pair in compare.PAIRS}
AND2 = KITS["sky130_fd_sc_hd__and2_1"]
XOR2 = KITS["sky130_fd_sc_hd__xor2_1"]
PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")

# Broken delay logs: case file, words the message must hold
BROKEN_LOGS = [
    ("delay_garbled", "measure d0_fall has a garbled value '1.74.5716e-10'"),
    ("delay_unfinished", "the deck did not reach its end"),
    ("delay_failed", "measure d1_rise failed"),
]

# Gate oxide thickness toxe in m and overlap cgso = cgdo in F per m of width
# of the kit AND2's devices, as the kit's device models write them
OXIDE = {"sky130_fd_pr__nfet_01v8": "4.148E-9", "sky130_fd_pr__pfet_01v8_hvt": "4.23E-9"}
OVERLAP = {"sky130_fd_pr__nfet_01v8": "2.449068E-10", "sky130_fd_pr__pfet_01v8_hvt": "5.932020000000001E-11"}
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12
MODELS = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_fet.spice"

# Hand count against the bench: a window below the square root of 2, so that
# a factor of 2 in either direction falls outside it from anywhere inside
HAND_FACTOR = 1.4

# Solver line of every deck
SOLVER_LINE = ".options klu"


# Pairs and bench settings

def test_makefile_pairs_are_the_table():
    text = (ROOT / "Makefile").read_text()
    match = re.search(r"^KIT_PAIRS := (.*)$", text, re.MULTILINE)
    assert match, "the Makefile has no KIT_PAIRS line"
    listed = match.group(1).split()
    print(f"Makefile {listed}")
    assert listed == [f"{pair.kirpa}:{pair.kit.name}" for pair in compare.PAIRS]


def test_delay_point_lies_on_the_kirpa_grid():
    settings = VALUES.characterise
    place = (compare.grid_place(settings.slews, compare.SLEW, "slew"),
             compare.grid_place(settings.loads, compare.LOAD, "load"))
    print(f"{compare.SLEW * 1000:g} ps and {compare.LOAD:g} fF at grid point {list(place)}")
    assert place == (3, 3)


def test_point_off_the_grid_fails():
    with pytest.raises(compare.CompareError, match="is not a point of the grid"):
        compare.grid_place((0.01, 0.02), 0.015, "slew (ns)")


def test_kit_vectors_follow_the_kirpa_bench():
    cell = dpdn.load_cell(ROOT / "cells" / "and2")
    warmup = VALUES.bench.warmup_cycles
    kirpa_vectors, count = energy.vector_sequence(cell, warmup)
    vectors, kit_count = compare.sequence(AND2, warmup)
    print(f"{kit_count} cycles after {warmup} warm-up cycles: {[energy.describe(vector) for vector in vectors]}")
    assert count == kit_count == 16
    assert list(vectors) == [{pin: vector[pin] for pin in ("A", "B")} for vector in kirpa_vectors]

    # Check that every ordered pair follows once in the measured cycles
    pairs = {(tuple(vectors[index - 1].values()), tuple(vectors[index].values()))
             for index in range(warmup, len(vectors))}
    assert len(pairs) == 16


def test_sensitive_states_of_both_functions():
    and2 = [(pin, side) for pin, side in compare.sensitive_states(AND2)]
    xor2 = [(pin, side) for pin, side in compare.sensitive_states(XOR2)]
    print(f"AND2 {and2}, XOR2 {xor2}")
    assert and2 == [("A", {"B": 1}), ("B", {"A": 1})]
    assert xor2 == [("A", {"B": 0}), ("A", {"B": 1}), ("B", {"A": 0}), ("B", {"A": 1})]
    arcs = compare.slot_arcs(XOR2, 1, "A", {"B": 1})
    assert [arc.describe() for arc in arcs] == ["A rise to X fall (B=1)", "A fall to X rise (B=1)"]
    assert [(arc.sense, arc.table) for arc in arcs] == [("negative_unate", "cell_fall"),
                                                        ("negative_unate", "cell_rise")]


# Figures and picks

def operation(index, supply, inputs=(0.0, 0.0)):
    return compare.Operation(index, {"A": index % 2, "B": 1}, {"A": 0, "B": 1}, supply,
                             {"A": inputs[0], "B": inputs[1]})


def test_operation_counts_supply_and_inputs():
    assert operation(2, 10.0, (3.0, -0.5)).total == pytest.approx(12.5)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_energy_figures_by_hand(order):
    # 20, 40, 10 and 30 fJ: mean 25, NED 30/40, sigma sqrt(125), NSD sqrt(125)/25
    chosen = [operation(index, total) for index, total in enumerate([20.0, 40.0, 10.0, 30.0], start=2)]
    if order == "reversed":
        chosen.reverse()
    mean, ned, nsd, worst, least = compare.energy_figures(chosen)
    print(f"{order}: mean {mean}, NED {ned:.3f} %, NSD {nsd:.3f} %, worst cycle {worst.index}, least {least.index}")
    assert mean == pytest.approx(25.0)
    assert ned == pytest.approx(75.0)
    assert nsd == pytest.approx(100 * math.sqrt(125) / 25)
    assert (worst.index, worst.total) == (3, 40.0)
    assert (least.index, least.total) == (4, 10.0)


def test_energy_figures_of_one_cycle_fail():
    with pytest.raises(compare.CompareError, match="at least two cycles"):
        compare.energy_figures([operation(2, 10.0)])


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_slowest_arc_in_both_orders(order):
    delays = {"A rise to X rise": 0.150, "B fall to X fall": 0.193, "A fall to X fall": 0.175}
    if order == "reversed":
        delays = dict(reversed(list(delays.items())))
    chosen = compare.slowest(delays)
    print(f"{order}: {chosen}")
    assert chosen == "B fall to X fall"


def test_slowest_of_nothing_fails():
    with pytest.raises(compare.CompareError, match="no delay"):
        compare.slowest({})


# Second opinion against the kit Liberty

@pytest.mark.parametrize("ratio, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)],
                         ids=["slower_inside", "slower_past", "faster_inside", "faster_past"])
def test_second_opinion_limit(ratio, passes):
    table = 0.186
    if passes:
        difference = compare.second_opinion(ratio * table, table)
        print(f"ratio {ratio}: {difference:+.2f} %")
        assert difference == pytest.approx(100 * (ratio - 1))
    else:
        with pytest.raises(compare.CompareError, match="more than the 10 % allowed") as error:
            compare.second_opinion(ratio * table, table)
        print(f"ratio {ratio}: {error.value}")


def test_interpolation_by_hand():
    # A cell_rise of the case: 0.11 0.21 / 0.31 0.41 ns over 50, 200 ps and 2, 10 fF. At 100 ps
    # and 5 fF the slew lies 1/3 and the load 3/8 of the way: 0.11 + 0.2 / 3 + 0.1 x 3 / 8
    table = compare.Table((0.05, 0.2), (2.0, 10.0), ((0.11, 0.21), (0.31, 0.41)))
    value = compare.interpolate(table, 0.1, 5.0)
    print(f"interpolated {value * 1000:.3f} ps")
    assert value == pytest.approx(0.11 + 0.2 / 3 + 0.1 * 3 / 8)
    assert compare.interpolate(table, 0.2, 2.0) == pytest.approx(0.31)


@pytest.mark.parametrize("slew, load, words", [(0.3, 5.0, "slew"), (0.1, 1.0, "load")])
def test_interpolation_outside_the_table_fails(slew, load, words):
    table = compare.Table((0.05, 0.2), (2.0, 10.0), ((0.11, 0.21), (0.31, 0.41)))
    with pytest.raises(compare.CompareError, match=f"{words} .* lies outside the table's"):
        compare.interpolate(table, slew, load)


def test_kit_liberty_case():
    kit = compare.read_kit(CASES / "kit_and2.lib", [AND2.name], VALUES.characterise)[AND2.name]
    arc = compare.slot_arcs(AND2, 0, "A", {"B": 1})[0]
    delay = compare.liberty_delay(kit, arc)
    print(f"area {kit.area} um2, tables {sorted(kit.tables)}, {arc.describe()} {delay * 1000:.3f} ps")
    assert kit.area == pytest.approx(6.256)
    assert len(kit.tables) == 4
    assert delay == pytest.approx(0.11 + 0.2 / 3 + 0.1 * 3 / 8)


def test_kit_liberty_without_the_arc_fails():
    kit = compare.read_kit(CASES / "kit_and2.lib", [AND2.name], VALUES.characterise)[AND2.name]
    arc = compare.slot_arcs(XOR2, 1, "A", {"B": 1})[0]
    with pytest.raises(compare.CompareError, match="has no cell_fall table from A, negative_unate"):
        compare.liberty_delay(kit, arc)


@pytest.mark.parametrize("case, words", [
    ("kit_other_cell.lib", "no cell sky130_fd_sc_hd__and2_1"),
    ("kit_thresholds.lib", "slew_lower_threshold_pct_rise is 10 %, the comparison measures at 20 %"),
    ("kit_time_unit.lib", "units 1ps"),
    ("kit_garbled.lib", "garbled Liberty"),
    ("kit_missing.lib", "cannot read"),
])
def test_broken_kit_liberty_fails(case, words):
    with pytest.raises(compare.CompareError) as error:
        compare.read_kit(CASES / case, [AND2.name], VALUES.characterise)
    print(f"{case}: {error.value}")
    assert words in str(error.value)


def test_kit_library_names():
    names = [compare.kit_library(VALUES.corners[name]).name for name in ("tt", "ss")]
    print(names)
    assert names == ["sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"]


# KIRPA side

def test_kirpa_energy_of_the_committed_report():
    figures, run = compare.kirpa_energy(ROOT / "reports" / "energy" / "kirpa_and2_1.md", "kirpa_and2_1", ["tt", "ss"])
    print(f"{figures}, {run}")
    report = energy.read_report(ROOT / "reports" / "energy" / "kirpa_and2_1.md")
    for corner in ("tt", "ss"):
        for name in compare.KIRPA_FIGURES:
            assert figures[corner][name] == report.figures[corner][name][0]
    assert run.startswith("python -m kirpa.energy")


@pytest.mark.parametrize("case, words", [
    ("missing", "cannot read"),
    ("garbled", "garbled value of mean_fj at ss: '89.1.66'"),
    ("tt_only", "no figures at ss"),
    ("other_cell", "reports kirpa_or2_1, expected kirpa_and2_1"),
])
def test_broken_energy_report_fails(case, words):
    with pytest.raises(compare.CompareError) as error:
        compare.kirpa_energy(CASES / "energy" / case / "kirpa_and2_1.md", "kirpa_and2_1", ["tt", "ss"])
    print(f"{case}: {error.value}")
    assert words in str(error.value)


def test_kirpa_delay_of_the_committed_library():
    cell = dpdn.load_cell(ROOT / "cells" / "and2")
    path = ROOT / "views" / "lib" / f"{liberty.library_name(TT)}.lib"
    delay, arc, area = compare.kirpa_delay(path, cell)
    _, grid, cells = liberty.read(path)

    # Check the pick against every data arc's rise at the grid point
    rises = {timing.related: timing.tables["cell_rise"][(3, 3)] for timing in cells["kirpa_and2_1"].timings
             if timing.related in cell.rails}
    print(f"{arc}: {delay * 1000:.1f} ps of {rises}, area {area} um2")
    assert set(rises) == set(cell.rails)
    assert delay == max(rises.values())
    assert arc.split()[0] in cell.rails and arc.endswith("rise")
    assert area == pytest.approx(53.958)


def test_kirpa_liberty_without_the_cell_fails():
    with pytest.raises(compare.CompareError, match="no cell kirpa_and2_1"):
        compare.read_kirpa("kirpa_and2_1", [TT], libraries=CASES / "kirpa_no_cell")


def test_kirpa_cell_without_a_folder_fails():
    with pytest.raises(compare.CompareError, match="describes kirpa_nocell_1"):
        compare.cell_description("kirpa_nocell_1")


# Deck logs and levels

@pytest.fixture
def delay_deck(tmp_path):
    return compare.write_delay_deck(AND2, TT, VALUES, tmp_path / "kit.spice", PORTS, tmp_path)


def test_delay_log_case(delay_deck):
    values = compare.parse_log((CASES / "delay_complete.out").read_text(), compare.delay_names(delay_deck))
    delays = compare.delays_of(delay_deck, values, VALUES.bench)
    shown = {arc.describe(): round(delay * 1000, 1) for arc, delay in delays.items()}
    print(shown)
    assert shown == {"A rise to X rise (B=1)": 150.0, "A fall to X fall (B=1)": 174.6,
                     "B rise to X rise (A=1)": 150.1, "B fall to X fall (A=1)": 192.6}
    assert compare.slowest(delays).describe() == "B fall to X fall (A=1)"


@pytest.mark.parametrize("case, words", BROKEN_LOGS, ids=[case for case, _ in BROKEN_LOGS])
def test_broken_delay_log_fails(delay_deck, case, words):
    with pytest.raises(compare.CompareError) as error:
        compare.parse_log((CASES / f"{case}.out").read_text(), compare.delay_names(delay_deck))
    print(f"{case}: {error.value}")
    assert words in str(error.value)


def test_output_that_stays_low_fails(delay_deck):
    values = compare.parse_log((CASES / "delay_wrong_level.out").read_text(), compare.delay_names(delay_deck))
    with pytest.raises(compare.CompareError, match="slot 0, A=1: X = 0.200 V, expected high"):
        compare.delays_of(delay_deck, values, VALUES.bench)


def test_wrong_energy_output_fails(tmp_path):
    deck = compare.write_energy_deck(XOR2, TT, VALUES, tmp_path / "kit.spice", PORTS, tmp_path)
    values = {name: TT.vdd * XOR2.value(deck.vectors[index])
              for name, (index, _) in compare.energy_samples(deck).items()}
    compare.check_energy_outputs(deck, values, VALUES.bench)

    # Flip the output of the first cycle that should be high
    name = next(name for name, (index, _) in compare.energy_samples(deck).items()
                if XOR2.value(deck.vectors[index]))
    values[name] = 0.1
    with pytest.raises(compare.CompareError, match="expected high") as error:
        compare.check_energy_outputs(deck, values, VALUES.bench)
    print(error.value)


def test_energy_deck_windows(tmp_path):
    deck = compare.write_energy_deck(AND2, TT, VALUES, tmp_path / "kit.spice", PORTS, tmp_path)
    windows = compare.energy_windows(deck)
    supplies = [window for window in windows if window[1] == "vpwr"]
    inputs = [window for window in windows if window[1] != "vpwr"]
    print(f"{len(supplies)} supply windows, {len(inputs)} input windows")
    assert len(supplies) == 16
    assert all(end - start == pytest.approx(VALUES.bench.cycle) for _, _, start, end in windows)

    # Count an input in the cycles that leave it high, 8 of 16 for each input
    assert len(inputs) == 16
    text = deck.path.read_text()
    assert "X1 a b vgnd vgnd vpwr vpwr x sky130_fd_sc_hd__and2_1" in text
    assert "let q_vpwr = integ(i(v_vpwr))" in text


@pytest.mark.parametrize("writer", [compare.write_energy_deck, compare.write_delay_deck],
                         ids=["energy", "delay"])
@pytest.mark.parametrize("kit", [AND2, XOR2], ids=["and2", "xor2"])
def test_kit_deck_selects_klu(tmp_path, writer, kit):
    deck = writer(kit, TT, VALUES, tmp_path / "kit.spice", PORTS, tmp_path)
    chosen = [line for line in deck.path.read_text().splitlines() if line.strip().lower() == SOLVER_LINE]
    print(f"{deck.describe()}: {len(chosen)} line '{SOLVER_LINE}'")
    assert len(chosen) == 1


@pytest.mark.parametrize("ports, words", [
    (("A", "B", "VGND", "VNB", "VPB", "VPWR", "X", "SLEEP"), "unknown port SLEEP"),
    (("A", "VGND", "VNB", "VPB", "VPWR", "X"), "has no port B"),
])
def test_unexpected_ports_fail(ports, words):
    with pytest.raises(compare.CompareError, match=words):
        compare.port_nodes(AND2, ports)


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="is missing; write it with make"):
        compare.kit_netlist(AND2, tmp_path)


def test_unknown_cell_fails(capsys):
    status = compare.main(["--cells", "kirpa_nocell_1", "--work", "unused"])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "unknown cell kirpa_nocell_1" in error


# Hand count on the extracted kit AND2 at tt

def capacitances(path):
    """Return {(net, net): F} of the extracted netlist's wiring capacitors."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            found[frozenset(words[1:3])] = float(words[3])
    return found


def gate_capacitance(path, net):
    """Return the gate area x Cox and both overlaps, in F, of the devices whose gate is net."""
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or words[2] != net:
            continue
        model = words[5]
        sizes = dict(word.split("=") for word in words[6:])
        width, length = float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6
        total += width * length * OXIDE_PERMITTIVITY / float(OXIDE[model])
        total += 2 * width * float(OVERLAP[model])
    return total


def test_hand_count_constants_are_the_kit_models():
    text = (Path(os.environ["PDK_ROOT"]) / MODELS).read_text()
    print(f"looking for the oxide and overlap values in {MODELS}")
    for model in OXIDE:
        section = text[text.index(f".subckt  {model}  d g s b"):]
        section = section[:section.index(".ends")]
        assert f"toxe = {OXIDE[model]}" in section
        assert f"cgso = {{{OVERLAP[model]}/" in section
        assert f"cgdo = {{{OVERLAP[model]}/" in section


def test_switching_energy_against_cv2(tmp_path):
    # Run the energy deck of the extracted kit AND2 at tt and take the cycle where
    # B rises with A high, so that X rises and the inner node a_59_75 falls
    cell_netlist, ports = compare.kit_netlist(AND2)
    deck = compare.write_energy_deck(AND2, TT, VALUES, cell_netlist, ports, tmp_path)
    values = compare.run_deck(ngspice.program(), deck, compare.energy_names(deck))
    compare.check_energy_outputs(deck, values, VALUES.bench)
    chosen = [operation for operation in compare.operations(deck, values)
              if operation.vector == {"A": 1, "B": 1} and operation.previous == {"A": 1, "B": 0}]
    assert len(chosen) == 1
    measured = chosen[0].total

    # Count what VPWR and B's source charge: the load and X's wiring to the
    # ground nets, twice the wiring between X and a_59_75, which swings the
    # other way, and B's gates and wiring to every net that holds still. X's
    # wiring to VPWR and VPB draws nothing, since both ends end up at VDD.
    # Junction capacitance and short-circuit current are left out.
    wires = capacitances(cell_netlist)

    def wire(first, second):
        return wires.get(frozenset((first, second)), 0.0)

    output = VALUES.bench.load * 1e-15 + wire("X", "VGND") + wire("X", "VNB") + 2 * wire("X", "a_59_75")
    still = sum(wire("B", net) for net in ("VGND", "VNB", "VPB", "VPWR", "A"))
    rising = still + 2 * wire("B", "a_59_75") + gate_capacitance(cell_netlist, "B")
    hand = (output + rising) * TT.vdd ** 2 * 1e15
    ratio = measured / hand
    print(f"X {output * 1e15:.3f} fF, B {rising * 1e15:.3f} fF: hand count {hand:.2f} fJ, "
          f"measured {measured:.2f} fJ (supply {chosen[0].supply:.2f}, inputs {sum(chosen[0].inputs.values()):.2f}), "
          f"ratio {ratio:.3f}")
    assert 1 / HAND_FACTOR <= ratio <= HAND_FACTOR
