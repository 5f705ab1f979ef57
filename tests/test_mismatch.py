"""Tests of the KIRPA mismatch bench."""

import dataclasses
from pathlib import Path

import pytest

from kirpa import dpdn, liberty, mismatch, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "kirpa.toml"
CARRY = ROOT / "cells" / "carry"
SUM = ROOT / "cells" / "sum"
AND2 = ROOT / "cells" / "and2"
CASES = ROOT / "tests" / "cases" / "mismatch"
EXTRACTED = ROOT / "build" / "extracted"

# Ports of the 2-bit adder, as its extracted subcircuit gives them
ADDER_PORTS = ("A_0 A_1 A_N_0 A_N_1 B_0 B_1 B_N_0 B_N_1 CI CI_N CLK_0 CLK_1 CO_0 CO_1 CO_N_0 CO_N_1 "
               "VDD VSS S_0 S_1 S_N_0 S_N_1").split()


@pytest.fixture(scope="module")
def settings():
    return spec.load(SPEC)


@pytest.fixture(scope="module")
def carry():
    return dpdn.load_cell(CARRY)


def adder(load=5.0, ci_load=(3.0, 3.5)):
    return mismatch.adder_target("kirpa_fa_slice_stack2", ADDER_PORTS, dpdn.load_cell(CARRY),
                                 dpdn.load_cell(SUM), load, ci_load)


def figures_with(edges):
    """Return a cell's figures whose outputs CO and CO_N rise with the given transitions at point (2, 3)."""
    timings = [liberty.Timing(output, "CLK", None, {"rise_transition": {(2, 3): edge}})
               for output, edge in edges.items()]
    return liberty.CellFigures("kirpa_carry_1", [], {}, {}, timings, [])


GRID = liberty.Grid((0.01, 0.02, 0.05, 0.1), (0.5, 1.0, 2.0, 5.0), 50, 20, 80)


def test_schedule_runs_every_vector_of_every_case_after_the_warmup(carry):
    print("schedule: carry, six cases")
    cases = mismatch.cell_cases(carry, 0.18, 0.8)
    cycles = mismatch.schedule(mismatch.cell_target(carry, 5.0), cases, 2)
    assert [case.name for case in cases] == ["a_own", "a_library", "b_own", "b_library", "ci_own", "ci_library"]
    assert len(cycles) == 2 + 6 * 8
    assert [cycle.index for cycle in cycles] == list(range(len(cycles)))
    assert not any(cycle.measured for cycle in cycles[:2])
    for case in cases:
        vectors = [tuple(cycle.vector.items()) for cycle in cycles if cycle.measured and cycle.case == case]
        assert len(vectors) == len(set(vectors)) == 8


def test_schedule_refuses_a_pair_the_cell_lacks(carry):
    with pytest.raises(mismatch.MismatchError, match="has no pair D"):
        mismatch.schedule(mismatch.cell_target(carry, 5.0), [mismatch.Case("d_own", "D", 0.2)], 2)


def test_late_rail_starts_the_ripple_offsets_after_clock_with_its_full_ramp(carry, settings):
    print("rails: CI late with the library edge at tt")
    cases = [mismatch.Case("ci_library", "CI", 0.8)]
    timing = mismatch.timing_of(settings, "tt", cases, 3)
    cycles = [mismatch.Cycle(0, {"A": 1, "A_N": 0, "B": 1, "B_N": 0, "CI": 1, "CI_N": 0}, cases[0], True)]
    target = mismatch.cell_target(carry, 5.0)
    late = [float(value) for value in mismatch.rail_points(target, timing, cycles, "CI", 1.8).split()]
    early = [float(value) for value in mismatch.rail_points(target, timing, cycles, "A", 1.8).split()]

    # 8 ns cycle, CLK at 4 ns, three offsets of 355 ps, 800 ps over 60 % of the swing
    start, top = late[2] * 1e9, late[4] * 1e9
    assert start == pytest.approx(4.0 + 3 * 0.355)
    assert top - start == pytest.approx(0.8 / 0.6)
    assert early[2] * 1e9 == pytest.approx(4.0 - 0.025)
    assert (early[4] - early[2]) * 1e9 == pytest.approx(0.05)

    # Both fall the fall offset after CLK falls
    assert late[6] == early[6] == pytest.approx((8.0 + 0.21 - 0.025) * 1e-9)


def test_late_edge_just_past_the_sample_fails_and_just_before_passes(settings):
    bench = settings.bench
    rise = bench.offsets["tt"].rise
    sample = bench.mismatch_cycle - bench.ramp / 2 - bench.sample_before
    room = sample - bench.mismatch_cycle / 2 - 3 * rise
    fits = mismatch.Case("a_library", "A", (room - 0.001) * 0.6)
    past = mismatch.Case("a_library", "A", (room + 0.001) * 0.6)
    mismatch.timing_of(settings, "tt", [fits], 3)
    with pytest.raises(mismatch.MismatchError, match="after its evaluation sample"):
        mismatch.timing_of(settings, "tt", [fits, past], 3)


@pytest.mark.parametrize("edges", [{"CO": 0.15, "CO_N": 0.19}, {"CO": 0.19, "CO_N": 0.15}])
def test_own_edge_takes_the_slower_output(edges):
    assert mismatch.own_edge(figures_with(edges), GRID, "CLK", 0.05, 5.0) == 0.19


def test_own_edge_fails_off_the_grid_and_without_a_clock_arc():
    figures = figures_with({"CO": 0.15})
    with pytest.raises(mismatch.MismatchError, match="no input slew of 0.06"):
        mismatch.own_edge(figures, GRID, "CLK", 0.06, 5.0)
    with pytest.raises(mismatch.MismatchError, match="no load of 4"):
        mismatch.own_edge(figures, GRID, "CLK", 0.05, 4.0)
    with pytest.raises(mismatch.MismatchError, match="no rise_transition from CK"):
        mismatch.own_edge(figures, GRID, "CK", 0.05, 5.0)


def test_committed_libraries_give_each_cell_an_own_edge(settings):
    for name in ("tt", "ss"):
        path = mismatch.library_path(settings.corners[name])
        default, grid, cells = mismatch.read_library(path)
        print(f"library {path.name}: default_max_transition {default} ns")
        assert default == 0.8
        for cell in cells.values():
            edge = mismatch.own_edge(cell, grid, "CLK", settings.bench.ramp, settings.bench.load)
            assert 0.05 < edge < default


def test_garbled_and_missing_libraries_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        mismatch.read_library(tmp_path / "none.lib")
    with pytest.raises(mismatch.MismatchError, match="garbled Liberty"):
        mismatch.read_library(CASES / "garbled.lib")
    with pytest.raises(mismatch.MismatchError, match="holds no cell kirpa_none"):
        mismatch.library_cell({}, "kirpa_none", "some.lib")


def test_library_without_a_default_transition_fails(settings, tmp_path):
    text = mismatch.library_path(settings.corners["tt"]).read_text()
    line = "  default_max_transition : 0.8;\n"
    assert text.count(line) == 1
    (tmp_path / "none.lib").write_text(text.replace(line, ""))
    (tmp_path / "word.lib").write_text(text.replace(line, "  default_max_transition : slow;\n"))
    with pytest.raises(mismatch.MismatchError, match="no default_max_transition"):
        mismatch.read_library(tmp_path / "none.lib")
    with pytest.raises(mismatch.MismatchError, match="default_max_transition is not a number"):
        mismatch.read_library(tmp_path / "word.lib")


def test_carry_in_load_adds_the_carry_and_the_sum(carry):
    sum_cell = dpdn.load_cell(SUM)
    figures = {carry.name: liberty.CellFigures(carry.name, [], {}, {"CI": 1.5, "CI_N": 1.25}, [], []),
               sum_cell.name: liberty.CellFigures(sum_cell.name, [], {}, {"CI": 2.0, "CI_N": 2.5}, [], [])}
    assert mismatch.carry_in_load(figures, carry, sum_cell, "some.lib") == (3.5, 3.75)


def test_carry_in_load_without_a_pin_capacitance_fails(carry):
    sum_cell = dpdn.load_cell(SUM)
    figures = {carry.name: liberty.CellFigures(carry.name, [], {}, {"CI": 1.5, "CI_N": 1.25}, [], []),
               sum_cell.name: liberty.CellFigures(sum_cell.name, [], {}, {"CI": 2.0}, [], [])}
    with pytest.raises(mismatch.MismatchError, match="kirpa_sum_1 has no capacitance on CI_N"):
        mismatch.carry_in_load(figures, carry, sum_cell, "some.lib")


def test_samples_just_past_each_threshold_are_wrong(carry, settings):
    target = mismatch.cell_target(carry, 5.0)
    case = mismatch.Case("ci_own", "CI", 0.2)
    cycle = mismatch.Cycle(3, {"A": 1, "A_N": 0, "B": 1, "B_N": 0, "CI": 0, "CI_N": 1}, case, True)
    measures = {"o3_co_s1": (1, cycle, "CO", 0.0, "evaluation"), "o3_co_n_s1": (1, cycle, "CO_N", 0.0, "evaluation"),
                "p3_co_s1": (1, cycle, "CO", 0.0, "precharge")}
    high, low = 1.8 * 0.8, 1.8 * 0.2
    right = {"o3_co_s1": high + 0.001, "o3_co_n_s1": low - 0.001, "p3_co_s1": low - 0.001}
    assert mismatch.wrong_outputs(target, measures, right, 1.8, settings.bench) == []
    wrong = {"o3_co_s1": high - 0.001, "o3_co_n_s1": low + 0.001, "p3_co_s1": low + 0.001}
    found = mismatch.wrong_outputs(target, measures, wrong, 1.8, settings.bench)
    assert [(entry.output, entry.phase, entry.wanted) for entry in found] == [
        ("CO", "evaluation", True), ("CO_N", "evaluation", False), ("CO", "precharge", False)]


def test_figures_count_each_cycle_of_each_instance_once(carry):
    cases = mismatch.cell_cases(carry, 0.2, 0.8)
    cycles = mismatch.schedule(mismatch.cell_target(carry, 5.0), cases, 2)
    first, second = cycles[5], cycles[40]
    wrong = [mismatch.Wrong(1, first, "CO", 0.0, "evaluation", True),
             mismatch.Wrong(1, first, "CO_N", 1.8, "evaluation", False),
             mismatch.Wrong(2, first, "CO", 0.0, "evaluation", True),
             mismatch.Wrong(2, second, "CO", 0.0, "evaluation", True)]
    figures = mismatch.figures_of(cases, cycles, 3, wrong)
    assert figures["wrong_cycles"] == 3
    assert figures[f"wrong_cycles_{first.case.name}"] == 2
    assert figures[f"wrong_cycles_{second.case.name}"] == 1
    assert figures["wrong_instances"] == 2
    assert figures["instances"] == 3
    assert figures["cycles"] == 48 * 3


def test_adder_adds_every_vector():
    print("adder: 32 vectors against integer addition")
    target = adder()
    vectors = list(dpdn.vectors(target.pairs))
    assert len(vectors) == 32
    for vector in vectors:
        a = vector["A_0"] + 2 * vector["A_1"]
        b = vector["B_0"] + 2 * vector["B_1"]
        total = a + b + vector["CI"]
        got = {name: int(function(vector)) for name, function in target.functions.items()}
        assert got["S_0"] + 2 * got["S_1"] + 4 * got["CO_1"] == total
        assert got["CO_0"] == int(vector["A_0"] + vector["B_0"] + vector["CI"] >= 2)
        for true in ("S_0", "S_1", "CO_0", "CO_1"):
            false = true.replace("_", "_N_", 1)
            assert got[true] + got[false] == 1


def test_adder_loads_the_sums_and_the_top_carry():
    target = adder(load=5.0, ci_load=(3.0, 3.5))
    assert target.loads == {"S_0": 5.0, "S_N_0": 5.0, "S_1": 5.0, "S_N_1": 5.0, "CO_1": 3.0, "CO_N_1": 3.5}
    assert target.clocks == ("CLK_0", "CLK_1")


def test_adder_without_bits_or_pins_fails():
    carry, sum_cell = dpdn.load_cell(CARRY), dpdn.load_cell(SUM)
    with pytest.raises(mismatch.MismatchError, match="give no bits"):
        mismatch.adder_target("x", ["CI", "CI_N", "CLK"], carry, sum_cell, 5.0, (1.0, 1.0))
    with pytest.raises(mismatch.MismatchError, match="has no port S_1"):
        mismatch.adder_target("x", [port for port in ADDER_PORTS if port != "S_1"], carry, sum_cell, 5.0,
                              (1.0, 1.0))
    with pytest.raises(mismatch.MismatchError, match="lacks the adder's pins"):
        mismatch.adder_target("x", ADDER_PORTS, dpdn.load_cell(AND2), sum_cell, 5.0, (1.0, 1.0))


def test_subckt_ports_read_continuation_lines(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt kirpa_x A A_N\n+ CLK Y Y_N VDD VSS\nX0 a b c d e\n.ends\n")
    assert mismatch.subckt_ports(path, "kirpa_x") == ("A", "A_N", "CLK", "Y", "Y_N", "VDD", "VSS")
    with pytest.raises(mismatch.MismatchError, match="holds no kirpa_y subcircuit"):
        mismatch.subckt_ports(path, "kirpa_y")


def test_deck_gives_every_instance_its_own_outputs(carry, settings):
    cases = mismatch.cell_cases(carry, 0.2, 0.8)
    target = mismatch.cell_target(carry, 5.0)
    cycles = mismatch.schedule(target, cases, 2)
    timing = mismatch.timing_of(settings, "tt", cases, 3)
    text = mismatch.deck_text(target, settings.corners["tt"], timing, cycles, cases, 3, Path("/x/carry.spice"),
                              None, 7)
    assert "X1 a a_n b b_n ci ci_n clk co_s1 co_n_s1 vdd vss kirpa_carry_1" in text
    assert "X3 a a_n b b_n ci ci_n clk co_s3 co_n_s3 vdd vss kirpa_carry_1" in text
    assert "X4 " not in text
    assert "tt_mm" in text and ".option seed=7" in text
    assert text.count("meas tran o") == 48 * 2 * 3
    assert text.count("meas tran r") == 48 * 3
    assert ".options klu" in text and "set num_threads=1" in text


def test_run_alone_needs_a_seed(capsys):
    assert mismatch.main([str(CARRY)]) == 1
    assert "needs --seed" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert mismatch.main([str(CARRY), "--seed", "1", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "none.spice is missing" in capsys.readouterr().err


def test_missing_library_fails(tmp_path, capsys):
    assert mismatch.main([str(CARRY), "--seed", "1", "--libraries", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_zero_instances_are_refused():
    with pytest.raises(SystemExit):
        mismatch.main([str(CARRY), "--seed", "1", "--instances", "0"])


def test_failed_measure_fails(tmp_path, capsys, stand_in_ngspice):
    stand_in_ngspice('echo "o2_y_s1 = failed"; echo "deck done"')
    netlist = EXTRACTED / "kirpa_and2_1.spice"
    status = mismatch.main([str(AND2), "--seed", "1", "--netlist", str(netlist), "--work", str(tmp_path)])
    assert status == 1
    assert "failed" in capsys.readouterr().err


def run_figures(netlist, work, capsys):
    """Run the AND2's bench at tt with seed 1 on a netlist and return its exit status and figures."""
    status = mismatch.main([str(AND2), "--seed", "1", "--netlist", str(netlist), "--work", str(work)])
    out = capsys.readouterr().out
    return status, {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines()
                                                             if " = " in line)}


def test_swapped_outputs_turn_every_right_cycle_wrong(tmp_path, capsys):
    print("run: AND2 at tt, seed 1, intact and with Y and Y_N swapped in a copy of its netlist")
    netlist = EXTRACTED / "kirpa_and2_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make build/extracted/kirpa_and2_1.spice writes it")
    text = netlist.read_text()
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt kirpa_and2_1 "))
    swapped = header.replace(" Y Y_N ", " Y_N Y ")
    assert swapped != header
    copy = tmp_path / "kirpa_and2_1.spice"
    copy.write_text(text.replace(header, swapped))
    status, intact = run_figures(netlist, tmp_path / "intact", capsys)
    assert status == 0
    assert 0 < intact["slowest_rise_ps"] < 4000

    # Every output settles in this deck, so each cycle is right in exactly one of the two runs. The
    # swapped copy exits with an error when no cycle is right, after it has printed the counts.
    status, planted = run_figures(copy, tmp_path / "swapped", capsys)
    assert intact["cycles"] == planted["cycles"] == 16
    assert intact["wrong_cycles"] + planted["wrong_cycles"] == 16
    assert planted["wrong_cycles"] >= 8
    assert status == (1 if planted["wrong_cycles"] == 16 else 0)


def timed_carry(settings, carry):
    """Return the carry's target, timing and cycles with two instances."""
    cases = mismatch.cell_cases(carry, 0.2, 0.8)
    target = mismatch.cell_target(carry, 5.0)
    return target, mismatch.timing_of(settings, "tt", cases, 3), mismatch.schedule(target, cases, 2)


def rises_at(target, timing, cycles, delay_ps, late=None):
    """Return every rise measure at delay_ps after its CLK, and late (name, delay) in place of one."""
    rises = {name: (timing.clock_middle(cycle.index) * 1000 + delay_ps) * 1e-12
             for name, (_, cycle, _) in mismatch.rise_measures(target, cycles, 2).items()}
    if late:
        name, delay = late
        cycle = mismatch.rise_measures(target, cycles, 2)[name][1]
        rises[name] = None if delay is None else (timing.clock_middle(cycle.index) * 1000 + delay) * 1e-12
    return rises


@pytest.mark.parametrize("first, second", [(300.0, 450.0), (450.0, 300.0)])
def test_slowest_rise_takes_the_latest(carry, settings, first, second):
    target, timing, cycles = timed_carry(settings, carry)
    names = list(mismatch.rise_measures(target, cycles, 2))
    assert len(names) == 48 * 2
    rises = rises_at(target, timing, cycles, 200.0)
    for name, delay in ((names[3], first), (names[70], second)):
        cycle = mismatch.rise_measures(target, cycles, 2)[name][1]
        rises[name] = (timing.clock_middle(cycle.index) * 1000 + delay) * 1e-12
    assert mismatch.slowest_rise(target, timing, cycles, 2, rises, []) == pytest.approx(450.0)


def test_slowest_rise_leaves_out_wrong_cycles_and_fails_on_a_missing_rise(carry, settings):
    target, timing, cycles = timed_carry(settings, carry)
    name = next(iter(mismatch.rise_measures(target, cycles, 2)))
    instance, cycle, output = mismatch.rise_measures(target, cycles, 2)[name]
    rises = rises_at(target, timing, cycles, 200.0, late=(name, None))
    with pytest.raises(mismatch.MismatchError, match="does not rise inside its evaluation"):
        mismatch.slowest_rise(target, timing, cycles, 2, rises, [])
    wrong = [mismatch.Wrong(instance, cycle, output, 0.0, "evaluation", True)]
    assert mismatch.slowest_rise(target, timing, cycles, 2, rises, wrong) == pytest.approx(200.0)


def test_rise_just_past_the_sample_fails_and_just_before_passes(carry, settings):
    target, timing, cycles = timed_carry(settings, carry)
    name = next(iter(mismatch.rise_measures(target, cycles, 2)))
    room = (timing.cycle / 2 - timing.ramp / 2 - timing.sample_before) * 1000
    rises = rises_at(target, timing, cycles, 200.0, late=(name, room - 1.0))
    assert mismatch.slowest_rise(target, timing, cycles, 2, rises, []) == pytest.approx(room - 1.0)
    rises = rises_at(target, timing, cycles, 200.0, late=(name, room + 1.0))
    with pytest.raises(mismatch.MismatchError, match="does not rise inside its evaluation"):
        mismatch.slowest_rise(target, timing, cycles, 2, rises, [])


def test_every_cycle_wrong_leaves_no_rise(carry, settings):
    target, timing, cycles = timed_carry(settings, carry)
    wrong = [mismatch.Wrong(instance, cycle, output, 0.0, "evaluation", True)
             for instance, cycle, output in mismatch.rise_measures(target, cycles, 2).values()]
    with pytest.raises(mismatch.MismatchError, match="no cycle of any instance was right"):
        mismatch.slowest_rise(target, timing, cycles, 2, {}, wrong)


def test_optional_measures_take_a_failed_rise_as_none():
    text = "r5_co_s1            =  3.1e-08\nr6_co_s1 = failed\nr7_co_s1 = 3.x\n"
    assert mismatch.optional_measures(text, ["r5_co_s1", "r6_co_s1"]) == {"r5_co_s1": 3.1e-08, "r6_co_s1": None}
    with pytest.raises(mismatch.MismatchError, match="garbled"):
        mismatch.optional_measures(text, ["r7_co_s1"])
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.optional_measures(text, ["r8_co_s1"])
