"""Tests of the KIRPA energy bench."""

import os
import struct
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from kirpa import balance, dpdn, energy, netlist, ngspice, raw, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "kirpa.toml"
CELL = ROOT / "cells" / "and2"
SIZED = ROOT / "build" / "cdl" / "kirpa_and2_1.cdl"
CASES = ROOT / "tests" / "cases" / "energy"

# Broken logs: case file, words the message must hold
BROKEN = [
    ("failed", "measure e5_clock_to failed"),
    ("missing", "measure o9_y is missing"),
    ("garbled", "measure e7_in_b_to has a garbled value '-1.2.3e-15'"),
    ("twice", "measure p4_y_n is printed twice"),
    ("unfinished", "the deck did not reach its end"),
    ("model", "missing model: ngspice says 'Error: unknown subckt"),
]

# Gate oxide thickness toxe in m, and the overlap cgso = cgdo in F per m of
# width, as the kit's 1.8 V device models write them
OXIDE = {"nfet": "4.148E-9", "pfet": "4.23E-9"}
OVERLAP = {"nfet": "2.449068E-10", "pfet": "5.248925E-11"}
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12
MODELS = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_fet.spice"

# Allowed error of each physics check
PHYSICS_TOLERANCE = 0.10
CLOCK_HAND_TOLERANCE = 0.20


@pytest.fixture(scope="module")
def values():
    return spec.load(SPEC)


@pytest.fixture(scope="module")
def cell():
    return dpdn.load_cell(CELL)


@pytest.fixture(scope="module")
def offset_case(values, cell):
    return next(arrival for arrival in energy.arrivals(cell, values, "tt") if arrival.name == "offset")


@pytest.fixture(scope="module")
def timing(values, cell, offset_case):
    _, count = energy.vector_sequence(cell, values.bench.warmup_cycles)
    return energy.timing_of(values, "tt", values.bench.offsets["tt"].falls[1], count,
                            energy.rail_rises(cell, offset_case))


def rises_of(cell, offsets):
    """Return rail -> rise offset from true rail -> rise offset."""
    return energy.rail_rises(cell, energy.Arrival("given", offsets))


def sequence_of(cell, timing):
    """Return the vectors of the bench's sequence for a timing."""
    vectors, _ = energy.vector_sequence(cell, timing.warmup)
    return vectors


def complete_values(cell, timing):
    text = (CASES / "complete.out").read_text()
    return energy.parse_log(text, energy.measure_names(cell, timing, sequence_of(cell, timing)))


# Sequence and edges

@pytest.mark.parametrize("symbols", [1, 2, 3, 4, 8])
def test_de_bruijn_holds_every_ordered_pair_once(symbols):
    sequence = energy.de_bruijn(symbols)
    pairs = [(sequence[index - 1], sequence[index]) for index in range(len(sequence))]
    print(f"{symbols} symbols: {sequence}")
    assert len(sequence) == symbols ** 2
    assert sorted(pairs) == [(first, second) for first in range(symbols) for second in range(symbols)]


def test_sequence_repeats_its_tail_before_the_measured_cycles(cell):
    vectors, count = energy.vector_sequence(cell, 2)
    print(f"{len(vectors)} cycles, {count} measured")
    assert count == 16 and len(vectors) == 18
    assert vectors[:2] == vectors[-2:]

    # Check that the measured cycles hold every ordered pair once
    measured = [(vectors[index - 1], vectors[index]) for index in range(2, 18)]
    keys = {(tuple(first.values()), tuple(second.values())) for first, second in measured}
    assert len(keys) == 16


def test_warmup_past_the_sequence_fails(cell):
    with pytest.raises(energy.EnergyError, match="17 warm-up cycles exceed the 16 cycles"):
        energy.vector_sequence(cell, 17)


@pytest.mark.parametrize("late", ["A", "B"])
def test_fall_offset_just_past_the_next_rise_fails(values, cell, late):
    # The earliest rise sets the limit: with one pair at 0 ps and a 50 ps
    # ramp the fall offset may reach 1950 ps, whichever pair is late
    rise = values.bench.offsets["tt"].rise
    rises = rises_of(cell, {true: rise if true == late else 0.0 for true, _ in cell.pairs})
    limit = values.bench.cycle / 2 - values.bench.ramp
    print(f"pair {late} late: largest fall offset {limit * 1000:.0f} ps")
    energy.timing_of(values, "tt", limit, 16, rises)
    with pytest.raises(energy.EnergyError, match="meets the next rise"):
        energy.timing_of(values, "tt", limit + 0.005, 16, rises)


@pytest.mark.parametrize("late", ["A", "B"])
def test_late_rise_just_past_the_sample_fails(values, cell, late):
    # The latest rise must end its ramp sample_before ahead of the CLK fall:
    # 2000 - 25 - 100 = 1875 ps at tt
    bench = values.bench
    limit = bench.cycle / 2 - bench.ramp / 2 - bench.sample_before
    fall = bench.offsets["tt"].falls[-1]
    print(f"pair {late} late: latest rise offset {limit * 1000:.0f} ps")
    energy.timing_of(values, "tt", fall, 16, rises_of(cell, {"A": 0.0, "B": 0.0, late: limit}))
    with pytest.raises(energy.EnergyError, match="leaves no time to sample the outputs"):
        energy.timing_of(values, "tt", fall, 16, rises_of(cell, {"A": 0.0, "B": 0.0, late: limit + 0.005}))


def test_late_rise_just_past_the_fall_fails(values, cell):
    # With the spec's 100 ps sample the sample check binds first, so take a
    # 10 ps sample: inputs falling 0 ps after CLK then let the latest rise
    # reach 2000 - 50 = 1950 ps before they have no time high
    settings = replace(values, bench=replace(values.bench, sample_before=0.01))
    limit = settings.bench.cycle / 2 - settings.bench.ramp
    print(f"latest rise offset {limit * 1000:.0f} ps with inputs falling with CLK")
    energy.timing_of(settings, "tt", 0.0, 16, rises_of(cell, {"A": 0.0, "B": limit}))
    with pytest.raises(energy.EnergyError, match="leaves the inputs no time high"):
        energy.timing_of(settings, "tt", 0.0, 16, rises_of(cell, {"A": 0.0, "B": limit + 0.005}))


def test_rise_before_clock_fails(values, cell):
    with pytest.raises(energy.EnergyError, match="comes before CLK rises"):
        energy.timing_of(values, "tt", 0.45, 16, rises_of(cell, {"A": -0.005, "B": 0.0}))


def test_arrival_without_a_pair_fails(cell):
    with pytest.raises(energy.EnergyError, match="arrival given gives no rise offset for pair B"):
        rises_of(cell, {"A": 0.0})


def test_arrival_cases_of_the_and2(values, cell):
    rise = values.bench.offsets["tt"].rise
    cases = {arrival.name: arrival for arrival in energy.arrivals(cell, values, "tt")}
    print("; ".join(f"{name} {arrival.rises}" for name, arrival in cases.items()))
    assert list(cases) == ["clock", "offset", "skew_a", "skew_b"]
    assert cases["clock"].rises == {"A": 0.0, "B": 0.0} and not cases["clock"].skewed
    assert cases["offset"].rises == {"A": rise, "B": rise} and not cases["offset"].skewed
    assert cases["skew_a"].rises == {"A": rise, "B": 0.0} and cases["skew_a"].late == "A"
    assert cases["skew_b"].rises == {"A": 0.0, "B": rise} and cases["skew_b"].late == "B"


def test_late_pair_window_starts_at_its_own_rise(values, cell):
    # Hand count at tt: cycle 2 starts at 8 ns, CLK rises at 10 ns, the
    # ramp starts 25 ps early, so B's window opens at 10 + 0.240 - 0.025 ns
    # and A's at 10 - 0.025 ns; both close at 12 + 0.450 - 0.025 ns
    rise = values.bench.offsets["tt"].rise
    skew = energy.timing_of(values, "tt", 0.45, 16, rises_of(cell, {"A": 0.0, "B": rise}))
    first = {window.term: window for window in energy.windows(cell, skew, sequence_of(cell, skew))
             if window.cycle == 2}
    print("; ".join(f"{term} {window.start:.4f} to {window.end:.4f} ns" for term, window in first.items()))
    assert first["in_a"].start == pytest.approx(9.975)
    assert first["in_b"].start == pytest.approx(9.975 + rise)
    assert first["in_b"].end == first["in_a"].end == pytest.approx(12.425)

    # Check that the PWL of B rises at the same time
    vectors, _ = energy.vector_sequence(cell, 2)
    rail = "B" if vectors[2]["B"] else "B_N"
    points = energy.rail_points(skew, vectors, rail, 1.8).split()
    starts = [float(points[index]) for index in range(2, len(points), 2) if float(points[index + 1]) == 0.0]
    assert any(abs(start - (9.975 + rise) * 1e-9) < 1e-15 for start in starts)


def test_windows_follow_the_edges(cell, timing):
    chosen = energy.windows(cell, timing, sequence_of(cell, timing))
    first = [window for window in chosen if window.cycle == timing.warmup]
    by_term = {window.term: window for window in first}
    print("; ".join(f"{w.term} {w.start:.4f} to {w.end:.4f} ns" for w in first))
    assert len(chosen) == timing.count * (2 + len(cell.pairs))

    # Supply from one CLK ramp start to the next, CLK and inputs from rise to fall
    assert by_term["supply"].start == pytest.approx(2 * 4.0 + 2.0 - 0.025)
    assert by_term["supply"].end - by_term["supply"].start == pytest.approx(timing.cycle)
    assert by_term["clock"].end == pytest.approx(3 * 4.0 - 0.025)
    assert by_term["in_a"].start == pytest.approx(2 * 4.0 + 2.0 + timing.rises["A"] - 0.025)
    assert by_term["in_a"].end == pytest.approx(3 * 4.0 + timing.fall - 0.025)


def test_inputs_count_only_their_rising_rails(cell, timing):
    vectors = sequence_of(cell, timing)
    chosen = energy.windows(cell, timing, vectors)
    for cycle in range(timing.warmup, timing.cycles):
        rails = sorted(window.source for window in chosen if window.cycle == cycle and window.term.startswith("in_"))
        print(f"cycle {cycle} {energy.describe(vectors[cycle])}: windows of {', '.join(rails)}")
        assert rails == sorted(rail for rail in cell.rails if vectors[cycle][rail])


def test_low_rail_charge_is_left_out_of_the_cycle(values, cell, timing):
    # Cycle 2 raises A and B; a charge on A_N's source must not reach it
    vectors = sequence_of(cell, timing)
    deck = deck_for(cell, timing)
    charges = {window.measure: 0.0 for window in energy.windows(cell, timing, vectors)}
    charges["e2_in_a"] = -1e-15
    charges["e2_in_a_n"] = -5e-15
    cycle = energy.cycles_from(deck, charges)[0]
    print(f"cycle {cycle.index} {energy.describe(cycle.vector)}: inputs {cycle.inputs}")
    assert cycle.index == 2 and set(cycle.inputs) == {"A", "B"}
    assert cycle.total == pytest.approx(1.8)


def test_fewer_vectors_than_cycles_fail(cell, timing):
    vectors = sequence_of(cell, timing)[:-1]
    with pytest.raises(energy.EnergyError, match="vectors for"):
        energy.windows(cell, timing, vectors)


# Log reading

def test_complete_log_parses(cell, timing):
    parsed = complete_values(cell, timing)
    print(f"{len(parsed)} measures, e2_supply_to {parsed['e2_supply_to']:.6e}")
    assert len(parsed) == len(energy.measure_names(cell, timing, sequence_of(cell, timing)))
    assert parsed["e2_supply_to"] == pytest.approx(-1.349828e-13)


@pytest.mark.parametrize("case, words", BROKEN, ids=[case for case, _ in BROKEN])
def test_broken_log_fails(cell, timing, case, words):
    with pytest.raises(energy.EnergyError) as error:
        energy.parse_log((CASES / f"{case}.out").read_text(),
                         energy.measure_names(cell, timing, sequence_of(cell, timing)))
    print(f"{case}: {error.value}")
    assert words in str(error.value)


# Function check

def deck_for(cell, timing, vectors=None, arrival=energy.Arrival("offset", {})):
    sequence, _ = energy.vector_sequence(cell, timing.warmup)
    return energy.Deck(cell, "tt", 1.8, Path("energy.sp"), timing, vectors or sequence, {}, 0.0, arrival)


def test_complete_log_outputs_are_right(values, cell, timing):
    print("checking every cycle of the complete log")
    energy.check_outputs(deck_for(cell, timing), complete_values(cell, timing), values.bench)


@pytest.mark.parametrize("level, passes", [(1.441, True), (1.439, False)], ids=["above", "just_under"])
def test_high_output_just_under_its_threshold_fails(values, cell, timing, level, passes):
    # The high threshold is 80 % of 1.8 V, 1.44 V; cycle 2 raises Y
    deck = deck_for(cell, timing)
    assert deck.vectors[2]["A"] and deck.vectors[2]["B"]
    measured = {**complete_values(cell, timing), "o2_y": level}
    print(f"Y at {level} V near the end of cycle 2")
    if passes:
        energy.check_outputs(deck, measured, values.bench)
        return
    with pytest.raises(energy.EnergyError, match=r"cycle 2, vector A=1 A_N=0 B=1 B_N=0: Y = 1.439 V"):
        energy.check_outputs(deck, measured, values.bench)


@pytest.mark.parametrize("level, passes", [(0.359, True), (0.361, False)], ids=["below", "just_over"])
def test_low_output_just_over_its_threshold_fails(values, cell, timing, level, passes):
    # The low threshold is 20 % of 1.8 V, 0.36 V, also in precharge
    deck = deck_for(cell, timing)
    measured = {**complete_values(cell, timing), "p5_y_n": level}
    print(f"Y_N at {level} V near the end of the precharge after cycle 5")
    if passes:
        energy.check_outputs(deck, measured, values.bench)
        return
    with pytest.raises(energy.EnergyError, match="cycle 5.*Y_N = 0.361 V near the end of precharge, expected low"):
        energy.check_outputs(deck, measured, values.bench)


def test_wrong_function_names_cycle_and_vector(values, cell, timing):
    # Swap the vectors of the bench, as a cell with swapped rails would see them
    deck = deck_for(cell, timing)
    swapped = tuple({**vector, "A": vector["A_N"], "A_N": vector["A"]} for vector in deck.vectors)
    with pytest.raises(energy.EnergyError) as error:
        energy.check_outputs(replace(deck, vectors=swapped), complete_values(cell, timing), values.bench)
    print(error.value)
    assert "cycle 2, vector A=0 A_N=1 B=1 B_N=0: Y = 1.800 V near the end of evaluation, expected low" in str(error.value)


# Figures

def test_statistics_by_hand():
    # 100 and 102 fJ: mean 101, spread 2, NED 2/102, sigma 1, NSD 1/101
    mean, spread, ned, nsd = energy.statistics([100.0, 102.0])
    print(f"mean {mean}, spread {spread}, NED {ned:.4f} %, NSD {nsd:.4f} %")
    assert (mean, spread) == (101.0, 2.0)
    assert ned == pytest.approx(100 * 2 / 102)
    assert nsd == pytest.approx(100 * 1 / 101)


@pytest.mark.parametrize("energies, words", [
    ([100.0], "at least two cycles"),
    ([-5.0, -4.0], "not positive"),
], ids=["one_cycle", "negative"])
def test_statistics_of_bad_cycles_fail(energies, words):
    with pytest.raises(energy.EnergyError, match=words):
        energy.statistics(energies)


def cycle_with(vector, inputs, clock=10.0):
    return energy.Cycle(index=2, vector=vector, previous=vector, supply=50.0, clock=clock, inputs=inputs)


@pytest.mark.parametrize("true_charge, false_charge", [(2.2, 2.0), (2.0, 2.2)], ids=["true_larger", "false_larger"])
def test_input_ratio_is_larger_over_smaller(cell, true_charge, false_charge):
    cycles = []
    for vector in dpdn.vectors(cell.pairs):
        inputs = {rail: (true_charge if rail in ("A", "B") else false_charge) if vector[rail] else 0.01
                  for rail in cell.rails}
        cycles.append(cycle_with(vector, inputs))
    ratios = energy.input_ratios(cell, cycles)
    print(f"true {true_charge} fJ, false {false_charge} fJ: ratios {ratios}")
    assert ratios["A"] == pytest.approx(1.1)
    assert ratios["B"] == pytest.approx(1.1)


def test_input_rail_never_high_fails(cell):
    vector = next(dpdn.vectors(cell.pairs))
    cycles = [cycle_with(vector, {rail: 1.0 for rail in cell.rails})] * 2
    with pytest.raises(energy.EnergyError, match="never high"):
        energy.input_ratios(cell, cycles)


def result_with(timing, fall, figures, case="offset", wrong=()):
    arrival = energy.Arrival(case, {}, case.removeprefix("skew_").upper() if case.startswith("skew_") else "")
    deck = energy.Deck(None, "tt", 1.8, Path("energy.sp"), replace(timing, fall=fall), (), {}, 0.0, arrival)
    return energy.Result(deck, [], figures, wrong)


def wrong_at(cycle):
    return energy.Wrong(cycle, {"A": 1}, "Y", 0.2, "evaluation", True)


@pytest.mark.parametrize("first, second", [(1.2, 2.4), (2.4, 1.2)], ids=["worse_last", "worse_first"])
def test_worst_over_the_sweep_takes_the_largest(timing, first, second):
    results = [result_with(timing, 0.0, {"ned_pct": first, "mean_fj": second}),
               result_with(timing, 0.45, {"ned_pct": second, "mean_fj": first})]
    chosen = energy.worst(results)
    print(f"NED {first} and {second} %: worst {chosen['ned_pct']}")
    assert chosen["ned_pct"] == (2.4, 0.45 if second > first else 0.0, "offset")
    assert chosen["mean_fj"] == (2.4, 0.0 if second > first else 0.45, "offset")


@pytest.mark.parametrize("clock_ned, offset_ned", [(2.2, 1.8), (1.8, 2.2)], ids=["clock_worse", "offset_worse"])
def test_bounded_figures_take_the_worse_arrival_case(timing, clock_ned, offset_ned):
    results = [result_with(timing, 0.0, {"ned_pct": clock_ned}, "clock"),
               result_with(timing, 0.0, {"ned_pct": offset_ned}, "offset"),
               result_with(timing, 0.0, {"ned_pct": 5.5, "nsd_pct": 1.0, "spread_fj": 6.0}, "skew_b")]
    chosen = energy.corner_figures(results)
    print(f"clock {clock_ned} %, offset {offset_ned} %: {chosen['ned_pct']}")
    assert chosen["ned_pct"] == (2.2, 0.0, "clock" if clock_ned > offset_ned else "offset")

    # Check that the skew case binds nothing and gives figures of its own
    assert chosen["skew_b_ned_pct"] == (5.5, 0.0, "skew_b")


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)], ids=["worse_last", "worse_first"])
def test_skew_figures_take_the_worst_fall(timing, first, second):
    figures = [{"ned_pct": first, "nsd_pct": second, "spread_fj": first},
               {"ned_pct": second, "nsd_pct": first, "spread_fj": second}]
    results = [result_with(timing, 0.0, {"ned_pct": 1.0}, "clock"), result_with(timing, 0.0, {"ned_pct": 1.0}),
               result_with(timing, 0.0, figures[0], "skew_a"), result_with(timing, 0.45, figures[1], "skew_a")]
    chosen = energy.corner_figures(results)
    print({name: value for name, value in chosen.items() if name.startswith("skew")})
    assert chosen["skew_a_ned_pct"] == (3.0, 0.45 if second > first else 0.0, "skew_a")
    assert chosen["skew_a_nsd_pct"] == (3.0, 0.0 if second > first else 0.45, "skew_a")


@pytest.mark.parametrize("counts, fall", [((0, 1, 2), 0.9), ((2, 1, 0), 0.0)], ids=["most_last", "most_first"])
def test_skew_wrong_cycles_are_summed(timing, counts, fall):
    results = [result_with(timing, 0.0, {"ned_pct": 1.0}, "clock"), result_with(timing, 0.0, {"ned_pct": 1.0})]
    for offset, count in zip((0.0, 0.45, 0.9), counts):
        wrong = tuple(wrong_at(cycle) for cycle in range(2, 2 + count))
        results.append(result_with(timing, offset, {"ned_pct": 1.0, "nsd_pct": 0.5, "spread_fj": 1.0}, "skew_b",
                                   wrong))
    results.append(result_with(timing, 0.0, {"ned_pct": 1.0, "nsd_pct": 0.5, "spread_fj": 1.0}, "skew_a"))
    chosen = energy.corner_figures(results)
    print(f"wrong cycles per fall {counts}: {chosen['skew_b_wrong_cycles']}, total {chosen['skew_wrong_cycles']}")
    assert chosen["skew_b_wrong_cycles"] == (3, fall, "skew_b")
    assert chosen["skew_a_wrong_cycles"][0] == 0
    assert chosen["skew_wrong_cycles"][0] == 3


def test_wrong_outputs_of_one_cycle_count_once(timing):
    wrong = (wrong_at(4), energy.Wrong(4, {"A": 1}, "Y_N", 1.7, "evaluation", False), wrong_at(9))
    result = result_with(timing, 0.0, {}, "skew_a", wrong)
    assert result.wrong_cycles == 2


def test_corner_without_a_skew_case_gives_no_wrong_cycle_count(timing):
    # A count of 0 would pass the row, so a run without skew cases leaves it out
    chosen = energy.corner_figures([result_with(timing, 0.0, {"ned_pct": 1.0}, "clock"),
                                    result_with(timing, 0.0, {"ned_pct": 1.0})])
    print(sorted(chosen))
    assert "skew_wrong_cycles" not in chosen


def test_corner_without_a_bounded_case_fails(timing):
    with pytest.raises(energy.EnergyError, match="arrival case clock was not run"):
        energy.corner_figures([result_with(timing, 0.0, {"ned_pct": 1.0})])


def test_skew_case_collects_every_wrong_cycle(values, cell, timing):
    # Swap the A rails of the vectors, as a skew case with wrong outputs sees them
    deck = deck_for(cell, timing)
    swapped = tuple({**vector, "A": vector["A_N"], "A_N": vector["A"]} for vector in deck.vectors)
    wrong = energy.wrong_outputs(replace(deck, vectors=swapped), complete_values(cell, timing), values.bench)
    cycles = sorted({entry.cycle for entry in wrong})
    print(f"{len(wrong)} wrong samples in cycles {cycles}")
    assert cycles and cycles == sorted(cycles)
    assert wrong[0].describe(deck).endswith("Y = 1.800 V near the end of evaluation, expected low")
    assert wrong[0].cycle == 2


def test_worst_of_no_run_fails():
    with pytest.raises(energy.EnergyError, match="no fall offset"):
        energy.worst([])


@pytest.mark.parametrize("shifted", [0, 1], ids=["first_cycle", "second_cycle"])
def test_numpy_difference_takes_the_largest(cell, shifted):
    vector = next(dpdn.vectors(cell.pairs))
    inputs = {rail: 1.0 for rail in cell.rails}
    measured = [cycle_with(vector, inputs), cycle_with(vector, inputs)]
    integrated = list(measured)

    # Move one clock term by 0.1 fJ, the other by 0.05 fJ
    integrated[shifted] = cycle_with(vector, inputs, clock=10.1)
    integrated[1 - shifted] = cycle_with(vector, inputs, clock=10.05)
    total = measured[0].total
    difference = energy.largest_difference(measured, integrated)
    print(f"largest difference {difference:.4f} % of {total} fJ")
    assert difference == pytest.approx(100 * 0.1 / total)


def test_figure_lines_name_each_case_fall_and_the_worst(timing):
    results = [result_with(timing, 0.0, {"ned_pct": 1.5}, "clock"), result_with(timing, 0.45, {"ned_pct": 1.9}),
               result_with(timing, 0.0, {"ned_pct": 5.0, "nsd_pct": 1.5, "spread_fj": 4.0}, "skew_a",
                           (wrong_at(3),))]
    lines = energy.figure_lines(results, (0.0, 0.45))
    print("\n".join(lines))
    assert lines == ["fall1_ps = 0", "fall2_ps = 450", "ned_pct_clock_fall1 = 1.5", "ned_pct_offset_fall2 = 1.9",
                     "ned_pct_skew_a_fall1 = 5", "nsd_pct_skew_a_fall1 = 1.5", "spread_fj_skew_a_fall1 = 4",
                     "wrong_cycles_skew_a_fall1 = 1", "ned_pct = 1.9", "skew_a_ned_pct = 5", "skew_a_nsd_pct = 1.5",
                     "skew_a_spread_fj = 4", "skew_a_wrong_cycles = 1", "skew_wrong_cycles = 1"]


def test_figure_line_of_a_fall_outside_the_sweep_fails(timing):
    results = [result_with(timing, 0.0, {"ned_pct": 1.5}, "clock"), result_with(timing, 0.3, {"ned_pct": 1.9})]
    with pytest.raises(energy.EnergyError, match="fall offset 300 ps is not in the sweep"):
        energy.figure_lines(results, (0.0, 0.45))


# Generated report

# Broken reports: case, words the message must hold
BROKEN_REPORTS = [
    ("garbled_value", "line 18: garbled value of nsd_pct at tt: '0.71.1'"),
    ("missing_row", "the table has no row for nsd_pct"),
    ("without_run", "expected one 'Run: ' line, found 0"),
    ("garbled_heading", "garbled table heading"),
    ("without_arrival", "line 18: nsd_pct at ss names no arrival case"),
]


def report_worsts(values, cell):
    """Return the worst figures of tt and ss, each figure a number of its own."""
    names = list(energy.FIGURES) + [name for name, _, _ in energy.reported_rows(cell) if name not in energy.FIGURES]
    return {name: {figure: (1.0 + place / 10 + index / 100, values.bench.offsets[name].falls[index % 3],
                            ("clock", "offset")[index % 2] if not figure.startswith("skew") else figure[:6])
                   for index, figure in enumerate(names)}
            for place, name in enumerate(("tt", "ss"))}


def test_report_reads_back(tmp_path, values, cell):
    corners = [values.corners["tt"], values.corners["ss"]]
    worsts = report_worsts(values, cell)
    run = "python -m kirpa.energy cells/and2 at commit 0123abc"
    text = energy.report_text(cell, values, corners, worsts, run, energy.models_text(corners, None),
                              Path("build/extracted/kirpa_and2_1.spice"))
    path = tmp_path / "kirpa_and2_1.md"
    energy.write_report(path, text)
    print(text)
    report = energy.read_report(path)
    assert text.splitlines()[0] == "<!-- Generated by python -m kirpa.energy; do not edit -->"
    assert (report.cell, report.corners, report.run) == ("kirpa_and2_1", ("tt", "ss"), run)
    assert report.netlist == "build/extracted/kirpa_and2_1.spice"
    assert "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" in report.models
    for corner in corners:
        for name, _, _ in energy.reported_rows(cell):
            value, fall, arrival = worsts[corner.name][name]
            assert report.figures[corner.name][name][:2] == pytest.approx((value, fall * 1000))
            assert report.figures[corner.name][name][2] == arrival
    assert "skew_b_wrong_cycles" in report.figures["ss"]


def test_report_without_a_figure_fails(values, cell):
    corners = [values.corners["tt"], values.corners["ss"]]
    worsts = report_worsts(values, cell)
    del worsts["ss"]["nsd_pct"]
    with pytest.raises(energy.EnergyError, match="the report needs nsd_pct at ss"):
        energy.report_text(cell, values, corners, worsts, "run", "models", Path("netlist.spice"))


def test_report_of_a_corner_that_did_not_run_fails(values, cell):
    corners = [values.corners["tt"], values.corners["ss"]]
    worsts = report_worsts(values, cell)
    del worsts["tt"]
    with pytest.raises(energy.EnergyError, match="the report needs mean_fj, .* at tt"):
        energy.report_text(cell, values, corners, worsts, "run", "models", Path("netlist.spice"))


def test_report_names_the_signoff_header(values):
    text = energy.models_text([values.corners["tt"]], "/run/header.spice")
    print(text)
    assert text == "the sign-off's header /run/header.spice"


@pytest.mark.parametrize("case, words", BROKEN_REPORTS, ids=[case for case, _ in BROKEN_REPORTS])
def test_broken_report_fails(case, words):
    path = CASES / "reports" / f"{case}.md"
    with pytest.raises(energy.EnergyError) as error:
        energy.read_report(path)
    print(f"{case}: {error.value}")
    assert str(error.value).startswith(str(path))
    assert words in str(error.value)


def test_missing_report_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="kirpa_and2_1.md: cannot read"):
        energy.read_report(tmp_path / "kirpa_and2_1.md")


# Raw reader

def write_raw(path, names, rows, points=None, extra=b""):
    """Write a binary raw file of real vectors."""
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'current'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack("<d", value) for row in rows for value in row)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body + extra)
    return path


def test_raw_integral_by_hand(tmp_path):
    # A 2 mA triangle from 1 to 3 ns holds 2 pC; the window 1.5 to 2 ns holds 0.375 pC
    path = write_raw(tmp_path / "t.raw", ["time", "i(v_test)"],
                     [(0.0, 0.0), (1e-9, 0.0), (2e-9, 2e-3), (3e-9, 0.0), (4e-9, 0.0)])
    data = raw.read(path)
    whole = raw.integral(data.time, data.vector("I(V_TEST)"), 0.0, 4e-9)
    part = raw.integral(data.time, data.vector("i(v_test)"), 1.5e-9, 2e-9)
    print(f"whole {whole:.4e} C, part {part:.4e} C")
    assert whole == pytest.approx(2e-12)
    assert part == pytest.approx(0.375e-12)


@pytest.mark.parametrize("case, words", [
    ("truncated", "truncated"),
    ("long", "bytes past the"),
    ("no_binary", "no 'Binary:' line"),
    ("garbled_count", "garbled 'No. Points' value"),
    ("no_time", "the first variable is not time"),
])
def test_broken_raw_fails(tmp_path, case, words):
    rows = [(0.0, 1.0), (1e-9, 2.0)]
    path = tmp_path / "broken.raw"
    if case == "truncated":
        write_raw(path, ["time", "v(a)"], rows)
        path.write_bytes(path.read_bytes()[:-3])
    elif case == "long":
        write_raw(path, ["time", "v(a)"], rows, extra=b"\0" * 8)
    elif case == "no_binary":
        path.write_text("Title: test\nNo. Points: 2\nValues:\n0 0\n")
    elif case == "garbled_count":
        write_raw(path, ["time", "v(a)"], rows, points="2x")
    else:
        write_raw(path, ["v(a)", "time"], rows)
    with pytest.raises(raw.RawError) as error:
        raw.read(path)
    print(f"{case}: {error.value}")
    assert words in str(error.value)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "energy.raw")


def test_window_outside_the_run_fails(tmp_path):
    data = raw.read(write_raw(tmp_path / "t.raw", ["time", "v(a)"], [(0.0, 1.0), (1e-9, 1.0)]))
    with pytest.raises(raw.RawError, match="outside the run"):
        raw.integral(data.time, data.vector("v(a)"), 0.5e-9, 1.5e-9)


def test_unknown_vector_fails(tmp_path):
    data = raw.read(write_raw(tmp_path / "t.raw", ["time", "v(a)"], [(0.0, 1.0), (1e-9, 1.0)]))
    with pytest.raises(raw.RawError, match="no vector 'i\\(v_vdd\\)'"):
        data.vector("i(v_vdd)")


# Command line failures

def run_main(arguments, capsys):
    status = energy.main(arguments)
    error = capsys.readouterr().err
    print(error)
    return status, error


def test_missing_cell_fails(tmp_path, capsys):
    status, error = run_main([str(tmp_path / "nocell"), "--corner", "tt"], capsys)
    assert status == 1
    assert "cell.toml: cannot read" in error


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(".subckt kirpa_xor2_1 A B\n.ends\n")
    status, error = run_main([str(CELL), "--corner", "tt", "--netlist", str(other)], capsys)
    assert status == 1
    assert "holds no kirpa_and2_1 subcircuit" in error


def test_missing_netlist_fails(tmp_path, capsys):
    status, error = run_main([str(CELL), "--corner", "tt", "--netlist", str(tmp_path / "none.spice")], capsys)
    assert status == 1
    assert "signoff extract" in error


def test_unknown_corner_fails(capsys):
    status, error = run_main([str(CELL), "--corner", "nokit"], capsys)
    assert status == 1
    assert "unknown corner nokit" in error


def test_supply_unlike_the_spec_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    status, error = run_main([str(CELL)], capsys)
    assert status == 1
    assert "the sign-off runs tt at 1.7 V, the spec at 1.8 V" in error


def test_signoff_run_without_its_netlist_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    status, error = run_main([str(CELL)], capsys)
    assert status == 1
    assert "SIGNOFF_NETLIST is not set" in error


def test_ngspice_exit_status_fails(tmp_path, stand_in_ngspice, capsys):
    # Stand in for ngspice with a script that exits 3
    stand_in_ngspice("exit 3")
    status, error = run_main([str(CELL), "--corner", "tt", "--work", str(tmp_path / "work")], capsys)
    assert status == 1
    assert "ngspice exited with status 3" in error


def test_failed_bench_writes_no_report(tmp_path, stand_in_ngspice, capsys):
    stand_in_ngspice("exit 3")
    report = tmp_path / "reports" / "kirpa_and2_1.md"
    status, error = run_main([str(CELL), "--corner", "tt", "--work", str(tmp_path / "work"),
                              "--report", str(report)], capsys)
    assert status == 1
    assert "ngspice exited with status 3" in error
    assert not report.exists()


def test_run_without_raw_file_fails(tmp_path, stand_in_ngspice, capsys):
    # Stand in for ngspice with a script that prints a complete log and writes no raw file
    stand_in_ngspice(f"cat {CASES / 'complete.out'}")
    status, error = run_main([str(CELL), "--corner", "tt", "--work", str(tmp_path / "work")], capsys)
    assert status == 1
    assert "energy.raw: cannot read" in error


# Physics checks on the extracted cell at tt and the middle fall offset

def clock_hand_count(sized, wiring_ff):
    """Return C_CLK in fF: clocked gate area x Cox, both overlaps, and the extracted wiring on CLK."""
    total = wiring_ff * 1e-15
    for device in netlist.parse(sized).devices:
        if device.gate != "CLK":
            continue
        width, length = device.width * 1e-6, device.length * 1e-6
        total += width * length * OXIDE_PERMITTIVITY / float(OXIDE[device.kind])
        total += 2 * width * float(OVERLAP[device.kind])
    return total * 1e15


@pytest.fixture(scope="module")
def physics(tmp_path_factory, values, cell, offset_case):
    """Run the bench deck, both loads plus 5 fF, Y alone doubled and 5 fF more on CLK."""
    corner = values.corners["tt"]
    fall = values.bench.offsets["tt"].falls[1]
    program = ngspice.program()
    cell_netlist = energy.extracted(cell)
    folder = tmp_path_factory.mktemp("energy")
    load = values.bench.load
    variants = {
        "base": {},
        "both": {"loads": {"Y": 2 * load, "Y_N": 2 * load}},
        "y_doubled": {"loads": {"Y": 2 * load}},
        "clock": {"clock_load": load},
    }
    decks = {name: energy.write_deck(cell, corner, values, cell_netlist, folder / name, fall, offset_case, **options)
             for name, options in variants.items()}
    print(f"running {len(decks)} decks in {folder}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(energy.run_deck, program, deck, values.bench) for name, deck in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


def test_both_loads_add_cv2_to_every_cycle(physics, values):
    wanted = values.bench.load * values.corners["tt"].vdd ** 2
    for base, more in zip(physics["base"].cycles, physics["both"].cycles):
        added = more.total - base.total
        print(f"cycle {base.index}: {added:.3f} fJ added, C V2 {wanted:.3f} fJ")
        assert added == pytest.approx(wanted, rel=PHYSICS_TOLERANCE)


def test_doubled_y_load_moves_only_the_cycles_that_raise_y(physics, values, cell):
    wanted = values.bench.load * values.corners["tt"].vdd ** 2
    for base, more in zip(physics["base"].cycles, physics["y_doubled"].cycles):
        added = more.total - base.total
        raises_y = dpdn.evaluate(cell.outputs["Y"].expression, base.vector)
        print(f"cycle {base.index} {energy.describe(base.vector)}: {added:.3f} fJ added, raises Y {raises_y}")
        if raises_y:
            assert added == pytest.approx(wanted, rel=PHYSICS_TOLERANCE)
        else:
            assert abs(added) < PHYSICS_TOLERANCE * wanted


def test_half_cycle_shift_moves_cycles_but_not_their_sum(physics):
    result = physics["base"]
    deck = result.deck
    data = raw.read(deck.raw)
    plain = energy.cycles_from(deck, energy.numpy_charges(deck, data))
    shifted = energy.cycles_from(deck, energy.numpy_charges(deck, data, shift=-deck.timing.cycle / 2))
    moves = [abs(second.supply - first.supply) for first, second in zip(plain, shifted)]
    total, total_shifted = sum(cycle.supply for cycle in plain), sum(cycle.supply for cycle in shifted)
    print(f"largest move of a cycle {max(moves):.3f} fJ, sums {total:.3f} and {total_shifted:.3f} fJ")

    # Swap the evaluation and precharge halves between cycles. A shift that
    # moved nothing would leave every cycle within the reader's own
    # difference from ngspice, so ask for a hundred times that.
    floor = result.figures["numpy_difference_pct"] / 100 * result.figures["mean_fj"]
    print(f"reader's difference from ngspice {floor:.5f} fJ")
    assert max(moves) > 100 * floor
    assert total_shifted == pytest.approx(total, rel=1e-3)


def test_clock_term_matches_hand_count(physics, values):
    parasitics = balance.read_parasitics(energy.extracted(dpdn.load_cell(CELL)), "kirpa_and2_1")
    sums, _ = balance.net_sums(parasitics.capacitors, parasitics.owner)
    wiring = sums["clk"][0] * 1e15
    hand = clock_hand_count(SIZED, wiring) * values.corners["tt"].vdd ** 2
    measured = physics["base"].figures["clock_fj"]
    print(f"CLK wiring {wiring:.3f} fF, hand count {hand:.2f} fJ, measured {measured:.2f} fJ")
    assert measured == pytest.approx(hand, rel=CLOCK_HAND_TOLERANCE)


def test_hand_count_constants_are_the_kit_models():
    text = (Path(os.environ["PDK_ROOT"]) / MODELS).read_text()
    print(f"looking for the oxide and overlap values in {MODELS}")
    for kind, model in (("nfet", "sky130_fd_pr__nfet_01v8"), ("pfet", "sky130_fd_pr__pfet_01v8")):
        section = text[text.index(f".subckt  {model}  d g s b"):]
        section = section[:section.index(".ends")]
        assert f"toxe = {OXIDE[kind]}" in section
        assert f"cgso = {{{OVERLAP[kind]}/" in section
        assert f"cgdo = {{{OVERLAP[kind]}/" in section


def test_added_clock_load_adds_cv2_to_the_clock_term(physics, values):
    wanted = values.bench.load * values.corners["tt"].vdd ** 2
    for base, more in zip(physics["base"].cycles, physics["clock"].cycles):
        added = more.clock - base.clock
        print(f"cycle {base.index}: clock term {added:.3f} fJ added, supply {more.supply - base.supply:.4f} fJ")
        assert added == pytest.approx(wanted, rel=PHYSICS_TOLERANCE)


def test_mean_energy_lies_above_its_hand_count(physics, values):
    # One output rises per cycle, and CLK swings once
    result = physics["base"]
    vdd = values.corners["tt"].vdd
    lower = values.bench.load * vdd ** 2 + result.figures["clock_fj"]
    print(f"mean {result.figures['mean_fj']:.2f} fJ, at least {lower:.2f} fJ")
    assert result.figures["mean_fj"] > lower


def test_numpy_agrees_with_the_measures(physics, values):
    difference = physics["base"].figures["numpy_difference_pct"]
    print(f"largest per-cycle difference {difference:.6f} %")
    assert difference <= values.targets.numpy_agreement_max


def test_truncated_raw_of_a_real_run_fails(physics, tmp_path):
    copy = tmp_path / "energy.raw"
    content = physics["base"].deck.raw.read_bytes()
    copy.write_bytes(content[:len(content) // 2])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(copy)


# Solver

# Measured cycles of the short solver deck, the first six of the AND2's
# sequence, in which every rail is high at least once
SOLVER_CYCLES = 6
SOLVER_LINE = ".options klu"

# Largest difference of any term of a cycle between the solvers, in % of the cycle's total
SOLVER_TOLERANCE_PCT = 1e-2


def short_deck(values, cell, arrival, folder, count):
    """Write the bench deck of the AND2 at tt and the middle fall offset with only count measured cycles."""
    corner = values.corners["tt"]
    vectors, _ = energy.vector_sequence(cell, values.bench.warmup_cycles)
    timing = energy.timing_of(values, "tt", values.bench.offsets["tt"].falls[1], count,
                              energy.rail_rises(cell, arrival))
    vectors = vectors[:timing.cycles]
    loads = {output: values.bench.load for output in cell.outputs}
    folder.mkdir(parents=True)
    path = folder / "energy.sp"
    path.write_text(energy.deck_text(cell, corner, timing, vectors, energy.extracted(cell), loads, 0.0, None,
                                     "energy.raw"))
    return energy.Deck(cell, "tt", corner.vdd, path, timing, vectors, loads, 0.0, arrival)


def test_klu_deck_matches_sparse_cycle_by_cycle(tmp_path, values, cell, offset_case):
    # Check that the written deck selects KLU once
    klu = short_deck(values, cell, offset_case, tmp_path / "klu", SOLVER_CYCLES)
    lines = klu.path.read_text().splitlines()
    chosen = [line for line in lines if line.strip().lower() == SOLVER_LINE]
    print(f"wrote {klu.path} with {klu.timing.count} measured cycles and {len(chosen)} line '{SOLVER_LINE}'")
    assert len(chosen) == 1

    # Write the same deck without the line, which leaves ngspice on Sparse
    sparse = replace(klu, path=tmp_path / "sparse" / "energy.sp")
    sparse.path.parent.mkdir()
    sparse.path.write_text("\n".join(line for line in lines if line not in chosen) + "\n")

    # Run both decks
    program = ngspice.program()
    print("running the deck with KLU and with Sparse")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(energy.run_deck, program, deck, values.bench) for deck in (klu, sparse)]
        klu_result, sparse_result = (job.result() for job in jobs)

    # Check the solver that each log names
    for deck, solver in ((klu, "KLU"), (sparse, "SPARSE 1.3")):
        log = deck.path.with_suffix(".log").read_text(errors="replace")
        print(f"{deck.path.parent.name}: {'uses' if f'Using {solver} as' in log else 'does not use'} {solver}")
        assert f"Using {solver} as Direct Linear Solver" in log

    # Compare every term of every cycle
    assert len(klu_result.cycles) == len(sparse_result.cycles) == SOLVER_CYCLES
    for first, second in zip(klu_result.cycles, sparse_result.cycles):
        print(f"cycle {first.index}: KLU {first.total:.6f} fJ, Sparse {second.total:.6f} fJ")
    difference = energy.largest_difference(klu_result.cycles, sparse_result.cycles)
    print(f"largest difference of a term {difference:.2e} % of its cycle")
    assert difference <= SOLVER_TOLERANCE_PCT


# Input drivers

# Two inverters per rail on a supply of their own, pfet then nfet width in
# um: 0.42/0.42 drives 0.84/0.58, which drives the rail
DRIVER = """.subckt kirpa_test_driver in out drive vss
XP1 middle in drive drive sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 middle in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP2 out middle drive drive sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN2 out middle vss vss sky130_fd_pr__nfet_01v8 W=0.58 L=0.15
.ends kirpa_test_driver
"""

# Largest difference of the absolute spread between the bench and the drivers
DRIVER_TOLERANCE = 0.10


def driven_deck(deck, folder):
    """Copy a bench deck with every rail source moved behind a driver on the supply v_drive."""
    folder.mkdir(parents=True)
    lines = []
    for line in deck.path.read_text().splitlines():
        words = line.split()
        rail = next((rail for rail in deck.cell.rails
                     if words[:3] == [energy.source(rail), energy.node(rail), "0"]), None)
        if rail is not None:
            ideal = f"{energy.node(rail)}_ideal"
            lines += [" ".join([words[0], ideal, *words[2:]]),
                      f"x_drive_{energy.node(rail)} {ideal} {energy.node(rail)} drive vss kirpa_test_driver"]
        elif line.startswith("v_vss "):
            lines += [line, f"v_drive drive 0 {deck.vdd:g}", *DRIVER.splitlines()]
        elif line.startswith("write "):
            lines.append(f"{line} i(v_drive)")
        else:
            lines.append(line)
    path = folder / "energy.sp"
    path.write_text("\n".join(lines) + "\n")
    assert sum(line.startswith("x_drive_") for line in lines) == len(deck.cell.rails)
    return replace(deck, path=path)


def signed_totals(result):
    """Return each cycle's total with every rail's signed charge summed from its rise to its fall."""
    deck = result.deck
    data = raw.read(deck.raw)
    totals = []
    for cycle in result.cycles:
        charge = sum(raw.integral(data.time, data.vector(f"i({energy.source(rail)})"),
                                  deck.timing.input_rise(cycle.index, rail) * 1e-9,
                                  deck.timing.input_fall(cycle.index) * 1e-9)
                     for rail in deck.cell.rails)
        totals.append(cycle.supply + cycle.clock - charge * deck.vdd * 1e15)
    return totals


def driven_totals(result):
    """Return each cycle's energy from the cell's supply, CLK and the drivers' supply."""
    deck = result.deck
    data = raw.read(deck.raw)
    totals = []
    for cycle in result.cycles:
        start = deck.timing.clock_rise(cycle.index)
        charge = raw.integral(data.time, data.vector("i(v_drive)"), start * 1e-9, (start + deck.timing.cycle) * 1e-9)
        totals.append(cycle.supply + cycle.clock - charge * deck.vdd * 1e15)
    return totals


def test_rising_rail_spread_matches_inverter_drivers(tmp_path, values):
    # The carry at tt, every pair rising with CLK and falling with it. Its
    # pairs couple most unequally, so the signed sum of every rail halves
    # its spread there. The drivers also spend energy of their own, which
    # the bench does not count, so the two agree only within the tolerance.
    cell = dpdn.load_cell(ROOT / "cells" / "carry")
    corner = values.corners["tt"]
    clock_case = next(arrival for arrival in energy.arrivals(cell, values, "tt") if arrival.name == "clock")
    bench = energy.write_deck(cell, corner, values, energy.extracted(cell), tmp_path / "bench",
                              values.bench.offsets["tt"].falls[0], clock_case)
    driven = driven_deck(bench, tmp_path / "driven")

    # Run the bench and its copy behind drivers
    program = ngspice.program()
    print(f"running {bench.path} and {driven.path}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(energy.run_deck, program, deck, values.bench) for deck in (bench, driven)]
        bench_result, driven_result = (job.result() for job in jobs)

    # Compare the absolute spreads
    rising = bench_result.figures["spread_fj"]
    _, by_drivers, _, _ = energy.statistics(driven_totals(driven_result))
    _, signed, _, _ = energy.statistics(signed_totals(bench_result))
    print(f"absolute spread: bench {rising:.3f} fJ, drivers {by_drivers:.3f} fJ, signed sum of every rail {signed:.3f} fJ")
    assert rising == pytest.approx(by_drivers, rel=DRIVER_TOLERANCE)

    # Check that the signed sum of every rail misses the drivers' figure
    assert signed != pytest.approx(by_drivers, rel=DRIVER_TOLERANCE)
