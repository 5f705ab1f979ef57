"""Tests of the KIRPA characteriser."""

import dataclasses
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kirpa import characterise, dpdn, liberty, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "kirpa.toml"
CELL = ROOT / "cells" / "and2"
CASES = ROOT / "tests" / "cases" / "characterise"
VALUES = spec.load(SPEC)
TT = VALUES.corners["tt"]
SETTINGS = VALUES.characterise
AND2 = dpdn.load_cell(CELL)

# Two runs whose measures the small logs hold
LOG_RUNS = [
    characterise.Run(1, "pin", None, "A", 0.1, 5.0, None),
    characterise.Run(2, "leakage", None, None, 0.1, 5.0, None, (("CLK", 0), ("A", 0))),
]

# Broken logs: case file, words the message must hold
BROKEN_LOGS = [
    ("failed", "run 2: leakage in state !CLK & !A: measure leakage did not trigger"),
    ("missing", "run 1: pin A in precharge: measure fall_input is missing"),
    ("garbled", "measure rise_input has a garbled value '-1.029.36e-14'"),
    ("unfinished", "run 2: leakage in state !CLK & !A did not finish"),
    ("truncated", "the deck did not reach its end"),
    ("model", "missing model: ngspice says 'Error: unknown subckt"),
]

# The line that selects ngspice's KLU solver, and how far Sparse may differ
SOLVER_LINE = ".options klu"
SOLVER_TOLERANCE = 1e-3

# The AND2's data arcs with two side states, by their side state
Y_N_FROM_A_N = [(("B", 1), ("B_N", 0)), (("B", 0), ("B_N", 1))]


def arc_run(kind="data", slew=0.06, load=5.0):
    """Return one arc run of the AND2 with its measure windows."""
    arc = characterise.Arc("Y", "A", kind, (("A", 0), ("A_N", 0), ("B", 1), ("B_N", 0)))
    run = characterise.Run(1, kind, arc, None, slew, load, (3, 3), other="Y_N")
    windows = {}
    characterise.run_text(run, AND2, TT, SETTINGS, VALUES.bench, windows)
    return run, windows


def test_arcs_of_the_and2():
    arcs = characterise.clock_arcs(AND2) + characterise.data_arcs(AND2)
    for arc in arcs:
        print(arc.describe())

    # Y rises from CLK in one state, Y_N in three, since the tree waits for both pairs
    clock = [arc for arc in arcs if arc.kind == "clock"]
    assert [arc.describe() for arc in clock if arc.output == "Y"] == ["Y from CLK, A=1 A_N=0 B=1 B_N=0"]
    assert [arc.describe() for arc in clock if arc.output == "Y_N"] == [
        "Y_N from CLK, A=1 A_N=0 B=0 B_N=1", "Y_N from CLK, A=0 A_N=1 B=1 B_N=0", "Y_N from CLK, A=0 A_N=1 B=0 B_N=1"]

    # Each data arc starts with its own pair not arrived and the other pair arrived
    data = [arc for arc in arcs if arc.kind == "data"]
    assert sorted((arc.output, arc.related) for arc in data) == sorted([
        ("Y", "A"), ("Y", "B"), ("Y_N", "A"), ("Y_N", "A_N"), ("Y_N", "A_N"), ("Y_N", "B"), ("Y_N", "B_N"),
        ("Y_N", "B_N")])
    assert "Y_N from A_N, A=0 A_N=0 B=0 B_N=1" in [arc.describe() for arc in data]
    assert all(sum(value for rail, value in arc.values if rail in pair) == 1
               for arc in data for pair in AND2.pairs if arc.related not in pair)


def test_run_counts():
    full = characterise.plan_runs(AND2, SETTINGS, "all")
    ci = characterise.plan_runs(AND2, SETTINGS, "ci")
    print(f"{len(full)} runs for every point, {len(ci)} for the CI points")
    assert len(full) == 12 * 49 + 4 + 3
    assert len(ci) == 12 * 5 + 4 + 3

    # A CI list without the centre still measures it, for the pin capacitance
    corners_only = dataclasses.replace(SETTINGS, ci_points=((0, 0), (6, 6)))
    runs = characterise.plan_runs(AND2, corners_only, "ci")
    assert sorted({run.point for run in runs if run.point}) == [(0, 0), (3, 3), (6, 6)]


def test_ramp_spans_the_full_swing():
    print("a 60 ps slew from 20 to 80 % is a 100 ps ramp")
    assert characterise.ramp(0.06, SETTINGS) == pytest.approx(0.1)


def test_deck_has_every_run():
    runs = characterise.plan_runs(AND2, SETTINGS, "ci")
    windows = {}
    text = characterise.deck_text(AND2, TT, SETTINGS, VALUES.bench, Path("cell.spice"), runs, windows)
    print(f"{len(text.splitlines())} lines for {len(runs)} runs")
    assert text.count("\ntran ") == len(runs)
    assert "set num_threads=1" in text
    assert "X1 a a_n b b_n clk y y_n vdd vss kirpa_and2_1" in text
    assert sorted(windows) == [run.number for run in runs]


def test_deck_selects_klu():
    runs = characterise.plan_runs(AND2, SETTINGS, "ci")
    text = characterise.deck_text(AND2, TT, SETTINGS, VALUES.bench, Path("cell.spice"), runs, {})
    chosen = [line for line in text.splitlines() if line.strip().lower() == SOLVER_LINE]
    print(f"{len(chosen)} line '{SOLVER_LINE}'")
    assert len(chosen) == 1


def test_complete_log_parses():
    results = characterise.parse_log((CASES / "complete.out").read_text(), LOG_RUNS)
    print(results)
    assert results[1]["rise_input"] == pytest.approx(-1.02936e-14)
    assert results[2]["leakage"] == pytest.approx(4.027262e-10)


@pytest.mark.parametrize("case, words", BROKEN_LOGS, ids=[case for case, _ in BROKEN_LOGS])
def test_broken_log_fails(case, words):
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.parse_log((CASES / f"{case}.out").read_text(), LOG_RUNS)
    print(f"{case}: {error.value}")
    assert words in str(error.value)


@pytest.mark.parametrize("delay, fails", [(-0.0999, False), (-0.1001, True), (3.0999, False), (3.1001, True)])
def test_delay_limits(delay, fails):
    # A 60 ps slew is a 100 ps ramp, and the data run's window is the ramp and 3 ns of settling
    run, windows = arc_run()
    values = {"rise_delay": delay * 1e-9, "rise_slew": 0.05e-9, "rise_level": TT.vdd}
    print(f"delay {delay * 1000:.1f} ps in a window of {windows[1]['rise']}")
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="rise delay .* lies outside its window"):
            characterise.check_edge(run, "rise", values, TT.vdd, SETTINGS, windows[1]["rise"], high=True)
    else:
        characterise.check_edge(run, "rise", values, TT.vdd, SETTINGS, windows[1]["rise"], high=True)


@pytest.mark.parametrize("slew, fails", [(0.0, True), (1e-6, False), (3.0999, False), (3.1001, True)])
def test_slew_limits(slew, fails):
    run, windows = arc_run()
    values = {"rise_delay": 0.2e-9, "rise_slew": slew * 1e-9, "rise_level": TT.vdd}
    print(f"slew {slew * 1000:.3f} ps")
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="rise slew"):
            characterise.check_edge(run, "rise", values, TT.vdd, SETTINGS, windows[1]["rise"], high=True)
    else:
        characterise.check_edge(run, "rise", values, TT.vdd, SETTINGS, windows[1]["rise"], high=True)


@pytest.mark.parametrize("value, high, fails", [
    (1.8 - 0.1799, True, False), (1.8 - 0.1801, True, True), (0.1799, False, False), (0.1801, False, True)])
def test_settled_level_limits(value, high, fails):
    # 10 % of 1.8 V is 0.18 V
    run, _ = arc_run()
    print(f"level {value:.4f} V, {'high' if high else 'low'} wanted")
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="more than 0.180 V from"):
            characterise.check_level(run, "rise_level", value, TT.vdd, SETTINGS, high)
    else:
        characterise.check_level(run, "rise_level", value, TT.vdd, SETTINGS, high)


def test_capacitance_is_charge_over_swing():
    run = LOG_RUNS[0]
    figures = characterise.capacitance(run, {"rise_input": -3.6e-15, "fall_input": 3.24e-15}, 1.8)
    print(f"rise and fall {figures} fF")
    assert figures == pytest.approx([2.0, 1.8])


@pytest.mark.parametrize("rise, fall", [(1e-20, 3.24e-15), (-3.6e-15, 0.0)], ids=["rise_wrong_sign", "fall_zero"])
def test_capacitance_needs_a_charge(rise, fall):
    with pytest.raises(characterise.CharacteriseError, match="not a charge") as error:
        characterise.capacitance(LOG_RUNS[0], {"rise_input": rise, "fall_input": fall}, 1.8)
    print(error.value)


@pytest.mark.parametrize("watts, fails", [(1e-15, False), (0.0, True), (-1e-12, True)])
def test_leakage_must_be_drawn(watts, fails):
    run = LOG_RUNS[1]
    print(f"leakage {watts} W")
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="not a power drawn"):
            characterise.leakage_power(run, {"leakage": watts})
    else:
        assert characterise.leakage_power(run, {"leakage": watts}) == pytest.approx(1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)], ids=["slower_last", "slower_first"])
def test_slowest_picks_the_slower(first, second):
    print(f"side states at {first} and {second} ns")
    assert characterise.slowest([("A=0", first), ("A=1", second)])[1] == 0.4


def test_slowest_needs_a_state():
    with pytest.raises(characterise.CharacteriseError, match="no side state"):
        characterise.slowest([])


def synthetic_results(runs, delays, data=None):
    """Return made-up measures for every run, with Y_N's CLK rise delays taken from delays.

    data maps the side state of a data run of Y_N from A_N to its (delay, slew) in ns.
    """
    vdd = TT.vdd
    results = {}
    order = iter(delays)
    for run in runs:
        if run.kind == "leakage":
            results[run.number] = {"leakage": 1e-10}
        elif run.kind == "pin":
            results[run.number] = {"rise_input": -3.6e-15, "fall_input": 3.6e-15}
        else:
            rise = next(order) if run.kind == "clock" and run.arc.output == "Y_N" else 0.2
            slew = rise / 2
            if data and run.kind == "data" and (run.arc.output, run.arc.related) == ("Y_N", "A_N"):
                rise, slew = data[characterise.side_state(AND2, run.arc)]
            # 20 fJ of evaluation energy beyond the load's CV2, and 50 fJ of precharge
            load = run.load * vdd * vdd
            values = {
                "rise_delay": rise * 1e-9, "rise_slew": slew * 1e-9,
                "rise_supply": -(20.0 + load) / vdd * 1e-15, "rise_input": -3.6e-15, "rise_level": vdd,
                "other_level": 0.0,
            }
            if run.kind == "clock":
                values.update({"fall_delay": 0.4e-9, "fall_slew": 0.08e-9, "fall_supply": -50.0 / vdd * 1e-15,
                               "fall_input": 3.6e-15, "fall_level": 0.0})
            results[run.number] = values
    return results


@pytest.mark.parametrize("delays", [[0.1, 0.3, 0.5], [0.5, 0.3, 0.1]], ids=["slowest_last", "slowest_first"])
def test_tables_keep_the_slowest_state_and_the_mean_energy(delays):
    settings = dataclasses.replace(SETTINGS, ci_points=((3, 3),))
    runs = characterise.plan_runs(AND2, settings, "ci")
    windows = {}
    characterise.deck_text(AND2, TT, settings, VALUES.bench, Path("cell.spice"), runs, windows)
    figures, _ = characterise.assemble(AND2, TT, settings, runs, synthetic_results(runs, delays), windows)

    timing = next(t for t in figures.timings if t.output == "Y_N" and t.related == "CLK")
    print(f"Y_N from CLK: {timing.tables['cell_rise']}, {timing.tables['rise_power']}")
    assert timing.tables["cell_rise"][(3, 3)] == pytest.approx(0.5)
    assert timing.tables["rise_transition"][(3, 3)] == pytest.approx(0.25)

    # Leakage over a window of a few ns is a few 1e-4 fJ, far below the tolerance here
    assert timing.tables["rise_power"][(3, 3)] == pytest.approx(20.0, abs=1e-3)
    assert timing.tables["fall_power"][(3, 3)] == pytest.approx(50.0, abs=1e-3)
    assert figures.capacitance["CLK"] == pytest.approx(2.0)
    assert figures.outputs == {"Y": "CLK & (A & B)", "Y_N": "CLK & (A & B_N | A_N & B | A_N & B_N)"}


@pytest.mark.parametrize("data", [
    {Y_N_FROM_A_N[0]: (0.3, 0.06), Y_N_FROM_A_N[1]: (0.4, 0.05)},
    {Y_N_FROM_A_N[0]: (0.4, 0.05), Y_N_FROM_A_N[1]: (0.3, 0.06)},
], ids=["slower_last", "slower_first"])
def test_states_record_the_slowest(data):
    settings = dataclasses.replace(SETTINGS, ci_points=((3, 3),))
    runs = characterise.plan_runs(AND2, settings, "ci")
    windows = {}
    characterise.deck_text(AND2, TT, settings, VALUES.bench, Path("cell.spice"), runs, windows)
    figures, states = characterise.assemble(AND2, TT, settings, runs, synthetic_results(runs, [0.2] * 3, data),
                                            windows)

    # The delay's state is the one of 0.4 ns, the slew's the one of 0.06 ns
    record = states[("Y_N", "A_N", (3, 3))]
    print(f"delay state {characterise.state_text(record.delay)}, slew state {characterise.state_text(record.slew)}")
    assert data[record.delay] == (0.4, 0.05)
    assert data[record.slew] == (0.3, 0.06)
    timing = next(t for t in figures.timings if t.output == "Y_N" and t.related == "A_N")
    assert timing.tables["cell_rise"][(3, 3)] == pytest.approx(0.4)
    assert timing.tables["rise_transition"][(3, 3)] == pytest.approx(0.06)

    # Record no clock arc, and every data arc once
    assert sorted(key[:2] for key in states) == [("Y", "A"), ("Y", "B"), ("Y_N", "A"), ("Y_N", "A_N"), ("Y_N", "B"),
                                                 ("Y_N", "B_N")]


# Slowest side states of the full tables

def records_of(cell, pick=0, slew_pick=None):
    """Return made-up records of every data arc at every grid point, taking each arc's side state of index pick."""
    sides = {}
    for arc in characterise.data_arcs(cell):
        sides.setdefault((arc.output, arc.related), []).append(characterise.side_state(cell, arc))
    points = characterise.grid_points(SETTINGS, "all")
    slew_pick = pick if slew_pick is None else slew_pick
    return {(output, related, point): characterise.Slowest(states[min(pick, len(states) - 1)],
                                                           states[min(slew_pick, len(states) - 1)])
            for (output, related), states in sides.items() for point in points}


def states_file(folder, records=None):
    """Write the tt file of slowest side states of the AND2 into folder and return its path."""
    path = characterise.states_path(folder, TT)
    path.write_text(characterise.states_text(TT, {"kirpa_and2_1": records or records_of(AND2)}))
    return path


def test_states_file_reads_back(tmp_path):
    records = records_of(AND2, pick=0, slew_pick=1)
    records[("Y_N", "A_N", (3, 3))] = characterise.Slowest(*Y_N_FROM_A_N)
    path = states_file(tmp_path, records)
    lines = path.read_text().splitlines()
    print("\n".join(lines[:6]))
    assert lines[0] == characterise.STATES_HEADER
    assert "kirpa_and2_1 Y A 3 3 B=1,B_N=0" in lines
    assert "kirpa_and2_1 Y_N A_N 3 3 B=1,B_N=0 B=0,B_N=1" in lines
    assert characterise.read_states(path) == {"kirpa_and2_1": records}


def test_missing_states_file_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="is missing; write it with the full tables") as error:
        characterise.read_states(characterise.states_path(tmp_path, TT))
    print(error.value)


# Garbled files: the line changed, its new text, words the message must hold
GARBLED_STATES = [
    ("kirpa_and2_1 Y A 3 3 B=1,B_N=0", "kirpa_and2_1 Y A 3 B=1,B_N=0", "is garbled"),
    ("kirpa_and2_1 Y A 3 3 B=1,B_N=0", "kirpa_and2_1 Y A 3 x B=1,B_N=0", "is garbled"),
    ("kirpa_and2_1 Y A 3 3 B=1,B_N=0", "kirpa_and2_1 Y A 3 3 B=1,B_N=2", "is garbled"),
    ("kirpa_and2_1 Y A 3 3 B=1,B_N=0", "kirpa_and2_1 Y A 3 3 B=1,B=0", "is garbled"),
    ("kirpa_and2_1 Y A 3 3 B=1,B_N=0", "kirpa_and2_1 Y A 3 3 B=1,B_N=0 B=1 B_N=0", "is garbled"),
    ("kirpa_and2_1 Y A 3 3 B=1,B_N=0", "", "is garbled"),
    ("kirpa_and2_1 Y A 3 3 B=1,B_N=0", "kirpa_and2_1 Y A 3 2 B=1,B_N=0",
     "repeats kirpa_and2_1 Y from A at grid point [3, 2]"),
    (characterise.STATES_HEADER, "# Slowest side states", "is not the header"),
]


@pytest.mark.parametrize("old, new, words", GARBLED_STATES,
                         ids=["short", "index", "value", "rail_twice", "long", "blank", "repeated", "header"])
def test_garbled_states_file_fails(tmp_path, old, new, words):
    path = states_file(tmp_path)
    lines = path.read_text().splitlines()
    number = lines.index(old) + 1
    lines[number - 1] = new
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.read_states(path)
    print(error.value)
    assert f"{path}: line {number} {words}" in str(error.value)


@pytest.mark.parametrize("slew_pick", [0, 1], ids=["same_state", "other_slew_state"])
def test_ci_plan_runs_the_recorded_states(slew_pick):
    records = records_of(AND2, pick=0, slew_pick=slew_pick)
    runs = characterise.plan_runs(AND2, SETTINGS, "ci", records)

    # Count the data runs of each arc at each point
    data = {}
    for run in runs:
        if run.kind == "data":
            data.setdefault((run.arc.output, run.arc.related, run.point), []).append(
                characterise.side_state(AND2, run.arc))
    for key, states in data.items():
        print(f"{key}: {[characterise.state_text(state) for state in states]}")
        assert sorted(states) == sorted({records[key].delay, records[key].slew})
    points = sorted(SETTINGS.ci_points)
    assert sorted({key[2] for key in data}) == points
    assert len(data) == 6 * len(points)

    # One state per data arc, and a second for Y_N from A_N and from B_N where the slew's differs
    count = len([run for run in runs if run.kind == "data"])
    assert count == 6 * len(points) + (2 * len(points) if slew_pick else 0)

    # Clock arcs, pin runs and leakage runs stay as they are
    every = characterise.plan_runs(AND2, SETTINGS, "ci")
    for kind in ("clock", "pin", "leakage"):
        assert len([run for run in runs if run.kind == kind]) == len([run for run in every if run.kind == kind])


@pytest.mark.parametrize("change, words", [
    ("arc", "no slowest side state of kirpa_and2_1 Y_N from B_N at grid point [0, 0]"),
    ("point", "no slowest side state of kirpa_and2_1 Y from A at grid point [3, 3]"),
    ("state", "records side state B=1,B_N=1, which the arc does not have"),
], ids=["missing_arc", "missing_point", "unknown_state"])
def test_ci_plan_needs_every_arc_and_point(change, words):
    records = records_of(AND2)
    if change == "arc":
        records = {key: record for key, record in records.items() if key[:2] != ("Y_N", "B_N")}
    elif change == "point":
        del records[("Y", "A", (3, 3))]
    else:
        state = (("B", 1), ("B_N", 1))
        records[("Y", "A", (6, 6))] = characterise.Slowest(state, state)
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.plan_runs(AND2, SETTINGS, "ci", records)
    print(error.value)
    assert words in str(error.value)


def test_ci_figures_keep_the_committed_means():
    # A data arc run in one side state gives no mean energy or rail capacitance
    settings = dataclasses.replace(SETTINGS, ci_points=((3, 3),))
    runs = characterise.plan_runs(AND2, settings, "ci", records_of(AND2))
    windows = {}
    characterise.deck_text(AND2, TT, settings, VALUES.bench, Path("cell.spice"), runs, windows)
    fresh, _ = characterise.assemble(AND2, TT, settings, runs, synthetic_results(runs, [0.2] * 3), windows,
                                     every_state=False)
    print(f"fresh capacitances {fresh.capacitance}")
    assert list(fresh.capacitance) == ["CLK"]
    for timing in fresh.timings:
        names = set(timing.tables)
        assert "rise_power" in names if timing.related == "CLK" else "rise_power" not in names

    # Merge keeps the committed ones and takes the fresh delays
    _, _, cells = liberty.read(ROOT / "views" / "lib" / f"{liberty.library_name(TT)}.lib")
    committed = cells["kirpa_and2_1"]
    merged = liberty.merge(committed, fresh, [(3, 3)])
    old = {(t.output, t.related): t for t in committed.timings}
    for timing in merged.timings:
        key = (timing.output, timing.related)
        assert timing.tables["cell_rise"][(3, 3)] == pytest.approx(0.2)
        if timing.related != "CLK":
            assert timing.tables["rise_power"] == old[key].tables["rise_power"]
    assert merged.capacitance["CLK"] == pytest.approx(2.0)
    assert all(merged.capacitance[rail] == committed.capacitance[rail] for rail in AND2.rails)


def test_committed_states_cover_the_ci_plan():
    cells = [dpdn.load_cell(ROOT / "cells" / name) for name in ("and2", "xor2", "carry", "sum")]
    corners = [VALUES.corners["tt"], VALUES.corners["ss"]]
    records = characterise.ci_records(cells, corners, SETTINGS, ROOT / "views" / "lib")

    # Check that every data arc has a record at every grid point
    for cell in cells:
        arcs = {(arc.output, arc.related) for arc in characterise.data_arcs(cell)}
        for corner in corners:
            states = records[(cell.name, corner.name)]
            print(f"{cell.name} at {corner.name}: {len(states)} records of {len(arcs)} data arcs")
            assert len(states) == len(arcs) * len(SETTINGS.slews) * len(SETTINGS.loads)


def ci_run(tmp_path, committed):
    """Run the AND2's CI path at tt against the libraries of committed."""
    return characterise.main([str(CELL), "--corner", "tt", "--points", "ci", "--committed", str(committed),
                              "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work"),
                              "--extracted", str(ROOT / "build" / "extracted"), "--lef", str(ROOT / "build" / "lef")])


@pytest.mark.parametrize("case", ["missing", "other_cell", "missing_arc"])
def test_ci_path_needs_the_states(capsys, tmp_path, case):
    # Commit the tt library with or without a file of states that lacks what the AND2 needs
    folder = tmp_path / "committed"
    folder.mkdir()
    shutil.copy(ROOT / "views" / "lib" / f"{liberty.library_name(TT)}.lib", folder)
    path = characterise.states_path(folder, TT)
    if case == "other_cell":
        path.write_text(characterise.states_text(TT, {"kirpa_xor2_1": records_of(AND2)}))
    elif case == "missing_arc":
        states_file(folder, {key: record for key, record in records_of(AND2).items() if key[:2] != ("Y", "B")})

    status = ci_run(tmp_path, folder)
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and str(path) in error
    assert {"missing": "is missing", "other_cell": "has no cell kirpa_and2_1",
            "missing_arc": "no slowest side state of kirpa_and2_1 Y from B"}[case] in error
    assert not (tmp_path / "work").exists()


def test_klu_delay_matches_sparse(tmp_path):
    # Write a deck of one data run, and a copy without the solver line, which leaves ngspice on Sparse
    arc = characterise.Arc("Y_N", "A_N", "data", (("A", 0), ("A_N", 0), ("B", 0), ("B_N", 1)))
    middle = characterise.centre(SETTINGS)
    runs = [characterise.Run(1, "data", arc, None, SETTINGS.slews[middle[0]], SETTINGS.loads[middle[1]], middle,
                             other="Y")]
    decks = {}
    for name in ("klu", "sparse"):
        folder = tmp_path / name
        folder.mkdir()
        decks[name] = characterise.Deck(AND2, TT, folder / "characterise.sp", runs)
        text = characterise.deck_text(AND2, TT, SETTINGS, VALUES.bench, characterise.extracted(AND2),
                                      runs, decks[name].windows)
        lines = text.splitlines()
        chosen = [line for line in lines if line.strip().lower() == SOLVER_LINE]
        assert len(chosen) == 1
        if name == "sparse":
            lines = [line for line in lines if line not in chosen]
        decks[name].path.write_text("\n".join(lines) + "\n")

    # Run both decks side by side
    program = ngspice.program()
    print("running one data run with KLU and with Sparse")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(characterise.run_deck, program, deck) for name, deck in decks.items()}
        delays = {name: characterise.parse_log(job.result(), runs)[1]["rise_delay"] for name, job in jobs.items()}

    # Check the solver that each log names, and compare the delays
    for name, solver in (("klu", "KLU"), ("sparse", "SPARSE 1.3")):
        log = decks[name].path.with_suffix(".log").read_text(errors="replace")
        print(f"{name}: {'uses' if f'Using {solver} as' in log else 'does not use'} {solver}")
        assert f"Using {solver} as Direct Linear Solver" in log
    difference = delays["klu"] / delays["sparse"] - 1
    print(f"{arc.describe()}: KLU {delays['klu'] * 1e12:.3f} ps, Sparse {delays['sparse'] * 1e12:.3f} ps, "
          f"{difference * 100:+.5f} %")
    assert abs(difference) <= SOLVER_TOLERANCE


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not on PATH") as error:
        ngspice.program()
    print(error.value)


def test_missing_model_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="missing model library") as error:
        ngspice.program()
    print(error.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="signoff extract") as error:
        characterise.extracted(AND2, tmp_path)
    print(error.value)


def test_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "kirpa_and2_1.spice").write_text(".subckt kirpa_xor2_1 A B\n.ends\n")
    with pytest.raises(characterise.CharacteriseError, match="no kirpa_and2_1 subcircuit"):
        characterise.extracted(AND2, tmp_path)


@pytest.mark.parametrize("text, words", [
    ("MACRO kirpa_and2_1\n  SIZE 5.98 BY 7.82 ;\nEND kirpa_and2_1\n", None),
    ("MACRO kirpa_and2_1\nEND kirpa_and2_1\n", "no SIZE statement"),
    ("MACRO kirpa_and2_1\n  SIZE 5.9.8 BY 7.82 ;\n", "garbled SIZE"),
], ids=["good", "no_size", "garbled"])
def test_area_from_lef(tmp_path, text, words):
    (tmp_path / "kirpa_and2_1.lef").write_text(text)
    if words is None:
        print(f"area {characterise.area(AND2, tmp_path)} um2")
        assert characterise.area(AND2, tmp_path) == pytest.approx(46.7636)
    else:
        with pytest.raises(characterise.CharacteriseError, match=words):
            characterise.area(AND2, tmp_path)


def test_ci_path_needs_the_committed_tables(capsys, tmp_path):
    status = characterise.main([str(CELL), "--corner", "tt", "--points", "ci", "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "--points ci needs --committed" in error

    status = characterise.main([str(CELL), "--corner", "tt", "--points", "ci", "--committed", str(tmp_path),
                                "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "write the full tables with make lib" in error


def test_unknown_corner_fails(capsys, tmp_path):
    status = characterise.main([str(CELL), "--corner", "nokit", "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "unknown corner nokit" in error


def fake_ngspice(folder, status):
    """Put a stand-in for ngspice on PATH that exits with a status."""
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\necho 'stand-in for ngspice'\nexit {status}\n")
    program.chmod(0o755)
    return program


def test_ngspice_exit_status_fails(monkeypatch, capsys, tmp_path):
    program = fake_ngspice(tmp_path, 3)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    status = characterise.main([str(CELL), "--corner", "tt", "--out", str(tmp_path / "lib"),
                                "--work", str(tmp_path / "work"), "--extracted", str(ROOT / "build" / "extracted"),
                                "--lef", str(ROOT / "build" / "lef")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "kirpa_and2_1 at tt: ngspice exited with status 3" in error
    assert not (tmp_path / "lib").exists() or not list((tmp_path / "lib").iterdir())


def test_unknown_model_stops_the_build(capsys, tmp_path):
    # Give the extracted cell a device model that the kit does not have
    folder = tmp_path / "extracted"
    folder.mkdir()
    text = (ROOT / "build" / "extracted" / "kirpa_and2_1.spice").read_text()
    (folder / "kirpa_and2_1.spice").write_text(text.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_nokit"))
    shutil.copy(ROOT / "build" / "lef" / "kirpa_and2_1.lef", tmp_path)
    committed = tmp_path / "committed"
    committed.mkdir()
    shutil.copy(ROOT / "views" / "lib" / f"{liberty.library_name(TT)}.lib", committed)
    states_file(committed)

    print("running the CI deck on a netlist with an unknown model")
    status = characterise.main([str(CELL), "--corner", "tt", "--points", "ci", "--committed",
                                str(committed), "--out", str(tmp_path / "lib"),
                                "--work", str(tmp_path / "work"), "--extracted", str(folder),
                                "--lef", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "missing model: ngspice says 'Error: unknown subckt" in error
    assert "nokit" in error


# Tables of one cell among the kept ones

def kept_folder(tmp_path, names):
    """Write a tt library and its states holding only the named committed cells, in that order.

    Each cell's made-up states take its index in names as the side state
    index, so that the cells' records differ. Returns the folder and the
    committed cells.
    """
    corner, grid = TT, liberty.grid_of(SETTINGS)
    _, _, cells = liberty.read(ROOT / "views" / "lib" / f"{liberty.library_name(corner)}.lib")
    folder = tmp_path / "kept"
    folder.mkdir()
    path = folder / f"{liberty.library_name(corner)}.lib"
    path.write_text(liberty.library_text(corner, grid, [cells[name] for name in names], "test_characterise"))
    records = {name: records_of(AND2, pick=index) for index, name in enumerate(names)}
    characterise.states_path(folder, corner).write_text(characterise.states_text(corner, records))
    return folder, cells


def fake_characterise(monkeypatch, figures, states=None):
    """Stand in for the deck of one cell with the given figures and states, so that no simulation runs."""
    def run(cell, corner, spec_values, program, netlist, work, points, records=None):
        print(f"stand-in deck for {cell.name} at {corner.name}")
        return dataclasses.replace(figures, name=cell.name), states or {}, 1, 0.0
    monkeypatch.setattr(characterise, "characterise", run)


def keep_run(tmp_path, folder):
    """Run the AND2's tables into a fresh folder, keeping the cells of folder."""
    return characterise.main([str(CELL), "--corner", "tt", "--keep", str(folder), "--out", str(tmp_path / "lib"),
                              "--work", str(tmp_path / "work"), "--extracted", str(ROOT / "build" / "extracted"),
                              "--lef", str(ROOT / "build" / "lef")])


def test_keep_replaces_a_cell_in_place_and_leaves_the_others(monkeypatch, tmp_path):
    folder, cells = kept_folder(tmp_path, ["kirpa_and2_1", "kirpa_xor2_1"])
    kept_states = characterise.read_states(characterise.states_path(folder, TT))
    changed = dataclasses.replace(cells["kirpa_and2_1"], leakage=[(state, watts * 2) for state, watts
                                                                   in cells["kirpa_and2_1"].leakage])
    fresh_states = records_of(AND2, pick=1, slew_pick=0)
    fake_characterise(monkeypatch, changed, fresh_states)
    assert keep_run(tmp_path, folder) == 0

    # Check the order, the new AND2 and the untouched XOR2
    _, _, written = liberty.read(tmp_path / "lib" / f"{liberty.library_name(TT)}.lib")
    print(f"written cells {list(written)}")
    assert list(written) == ["kirpa_and2_1", "kirpa_xor2_1"]
    assert written["kirpa_and2_1"].leakage != cells["kirpa_and2_1"].leakage
    assert written["kirpa_xor2_1"] == cells["kirpa_xor2_1"]

    # Check that the states follow: the AND2's new, the XOR2's as kept
    states = characterise.read_states(characterise.states_path(tmp_path / "lib", TT))
    print(f"states of {list(states)}")
    assert list(states) == ["kirpa_and2_1", "kirpa_xor2_1"]
    assert states["kirpa_and2_1"] == fresh_states != kept_states["kirpa_and2_1"]
    assert states["kirpa_xor2_1"] == kept_states["kirpa_xor2_1"]


def test_keep_adds_a_new_cell_after_the_kept_ones(monkeypatch, tmp_path):
    folder, cells = kept_folder(tmp_path, ["kirpa_xor2_1", "kirpa_carry_1"])
    fake_characterise(monkeypatch, cells["kirpa_and2_1"], records_of(AND2))
    assert keep_run(tmp_path, folder) == 0
    _, _, written = liberty.read(tmp_path / "lib" / f"{liberty.library_name(TT)}.lib")
    print(f"written cells {list(written)}")
    assert list(written) == ["kirpa_xor2_1", "kirpa_carry_1", "kirpa_and2_1"]
    states = characterise.read_states(characterise.states_path(tmp_path / "lib", TT))
    assert list(states) == ["kirpa_xor2_1", "kirpa_carry_1", "kirpa_and2_1"]


@pytest.mark.parametrize("case", ["missing", "without_a_kept_cell"])
def test_keep_needs_the_states_of_the_kept_cells(monkeypatch, capsys, tmp_path, case):
    folder, cells = kept_folder(tmp_path, ["kirpa_and2_1", "kirpa_xor2_1"])
    path = characterise.states_path(folder, TT)
    if case == "missing":
        path.unlink()
    else:
        path.write_text(characterise.states_text(TT, {"kirpa_and2_1": records_of(AND2)}))
    fake_characterise(monkeypatch, cells["kirpa_and2_1"], records_of(AND2))
    status = keep_run(tmp_path, folder)
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and str(path) in error
    assert {"missing": "is missing", "without_a_kept_cell": "has no cell kirpa_xor2_1"}[case] in error
    assert not (tmp_path / "lib").exists() or not list((tmp_path / "lib").iterdir())


def test_keep_needs_its_libraries(capsys, tmp_path):
    status = keep_run(tmp_path, tmp_path / "nowhere")
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "is missing" in error

    # Refuse the CI path, which takes its cells from --committed
    status = characterise.main([str(CELL), "--corner", "tt", "--points", "ci", "--committed", str(tmp_path),
                                "--keep", str(tmp_path), "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "--keep writes full tables" in error


def test_keep_refuses_a_garbled_library(capsys, tmp_path):
    folder, _ = kept_folder(tmp_path, ["kirpa_xor2_1"])
    path = folder / f"{liberty.library_name(TT)}.lib"
    path.write_text(path.read_text().replace("cell (kirpa_xor2_1)", "cell (kirpa_xor2_1", 1))
    status = keep_run(tmp_path, folder)
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and str(path) in error
