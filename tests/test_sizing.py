"""Tests of the KIRPA width optimiser."""

import shutil
from pathlib import Path

import numpy
import pytest

from kirpa import characterise, dpdn, energy, liberty, netlist, ngspice, sizing
from kirpa.layout import __main__ as layout_main
from kirpa import spec as spec_module

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "and2"
SIZES = ROOT / "sizes" / "kirpa_and2_1.toml"
CASES = ROOT / "tests" / "cases" / "sizing"
LIMITS = sizing.Limits(ned_pct=2.0, nsd_pct=1.0, spread_fj=3.0, input_ratio=1.05, mean_fj=150.0)


@pytest.fixture(scope="module")
def spec():
    return spec_module.load(ROOT / "spec" / "kirpa.toml")


@pytest.fixture(scope="module")
def problem(spec):
    return sizing.load_problem(CELL, spec)


def corner_figures(**changes):
    """Return figures of one corner, all inside the penalty thresholds, with changes."""
    figures = {"mean_fj": 100.0, "spread_fj": 1.0, "ned_pct": 0.8, "nsd_pct": 0.3, "input_ratio": 1.01,
               "delay_ns": 0.25, "slew_ns": 0.1}
    figures.update(changes)
    return figures


def figures_of(tt=None, ss=None):
    return {"tt": corner_figures(**(tt or {})), "ss": corner_figures(**(ss or {}))}


# Width groups and the rules of the layout source

def test_groups_follow_the_schematic(problem, spec):
    print(f"free widths {problem.free}, tied {problem.tied}, orders {problem.orders}")
    assert problem.groups["w_a"].devices == ("XMA", "XMAN")
    assert problem.groups["w_b"].devices == ("XMB1", "XMBN1", "XMB0", "XMBN0")
    assert problem.groups["w_out_p"].kind == "pfet"
    assert problem.groups["w_out_p"].high == spec.slice.pfet_width_max
    assert problem.groups["w_foot"].high == spec.slice.nfet_width_max
    assert all(group.low == spec.devices.width_min for group in problem.groups.values())
    assert problem.tied == {} and problem.orders == ()
    assert len(problem.free) == len(problem.groups) == 10


def test_gate_area_against_a_hand_count(problem):
    # 10 devices at 0.42, 10 at 0.84 and 2 output pfets at 0.63 um, all 0.15 um long
    widths = netlist.read_sizes(CASES / "hand_count.toml")
    hand = (10 * 0.42 + 10 * 0.84 + 2 * 0.63) * 0.15
    print(f"gate area {sizing.gate_area(problem, widths):.4f} um2, hand count {hand:.4f} um2")
    assert sizing.gate_area(problem, widths) == pytest.approx(hand)


def test_widths_go_on_the_grid_inside_the_bounds(problem):
    vector = numpy.array([0.4234, 0.999, 0.5, 0.6, 0.55, 0.5, 0.444, 1.3, 0.627, 0.42])
    widths = sizing.widths_of(problem, vector)
    print(f"widths {widths}")
    assert widths["w_precharge"] == 0.42
    assert widths["w_cross_p"] == 0.63
    assert widths["w_foot"] == 1.19
    assert widths["w_node"] == 0.44
    assert widths["w_out_p"] == 0.63


def problem_with_table(tmp_path, spec, case):
    """Return the problem of a copy of the AND2 whose [sizing] table is a case file."""
    folder = tmp_path / "and2"
    shutil.copytree(CELL, folder)
    text = (folder / "cell.toml").read_text()
    head = text[:text.index("[sizing]")]
    (folder / "cell.toml").write_text(head + (CASES / f"{case}.toml").read_text())
    return sizing.load_problem(folder, spec)


def test_orders_and_ties_hold_in_both_directions(tmp_path, spec):
    # The AND2 itself ties and orders nothing, so a copy carries a table that does
    problem = problem_with_table(tmp_path, spec, "ties_and_orders")
    print(f"free widths {problem.free}, tied {problem.tied}, orders {problem.orders}")
    assert problem.tied == {"w_cross_n": "w_b"}
    assert "w_cross_n" not in problem.free

    # w_b wider than w_a, then w_bridge_top wider than w_a
    index = {name: number for number, name in enumerate(problem.free)}
    for narrow_partner in ("w_b", "w_bridge_top"):
        vector = numpy.full(len(problem.free), 0.5)
        vector[index["w_a"]] = 0.45
        vector[index[narrow_partner]] = 0.7
        widths = sizing.widths_of(problem, vector)
        print(f"{narrow_partner} at 0.7 and w_a at 0.45 give w_a {widths['w_a']}")
        assert widths["w_a"] == 0.7
        assert widths["w_cross_n"] == widths["w_b"]


def test_wrong_vector_length_fails(problem):
    with pytest.raises(sizing.SizingError, match="9 values for 10 free widths"):
        sizing.widths_of(problem, numpy.zeros(9))


@pytest.mark.parametrize("case, words", [
    ("unknown_key", "unknown key sizing.order"),
    ("unused_name", "names w_gate, which no device"),
    ("tie_across_kinds", "ties an nfet width to a pfet width"),
    ("order_of_tied", "names a tied width"),
    ("garbled_pair", "is not a pair of width names"),
])
def test_broken_sizing_table_fails(tmp_path, spec, case, words):
    with pytest.raises(sizing.SizingError, match=words):
        problem_with_table(tmp_path, spec, case)


# First generation

def test_same_seed_gives_same_first_generation(problem, spec):
    start = netlist.read_sizes(SIZES)
    first = sizing.first_generation(problem, spec.sizing, start)
    second = sizing.first_generation(problem, spec.sizing, start)
    other = sizing.first_generation(problem, spec_module.Sizing(**{**spec.sizing.__dict__, "seed": 2}), start)
    print(f"{len(first)} members; seed 1 member 2 {first[1].round(3)}, seed 2 member 2 {other[1].round(3)}")
    assert first.shape == (spec.sizing.population, len(problem.free))
    assert numpy.array_equal(first, second)
    assert not numpy.array_equal(first[1:], other[1:])
    assert numpy.array_equal(first[0], sizing.vector_of(problem, start))


def test_first_generation_keeps_bounds_and_orders(problem, spec):
    members = sizing.first_generation(problem, spec.sizing, netlist.read_sizes(SIZES))
    bounds = numpy.array(problem.bounds())
    assert (members >= bounds[:, 0] - 1e-12).all() and (members <= bounds[:, 1] + 1e-12).all()
    for wider, narrower in problem.orders:
        assert (members[:, problem.free.index(wider)] >= members[:, problem.free.index(narrower)]).all()


class SyntheticLoop(sizing.Loop):
    """A loop whose candidates cost the squared distance of their widths from 0.6 um, with no simulation."""

    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.batches = []

    def evaluate(self, candidate):
        candidate.cost = sum((width - 0.6) ** 2 for width in candidate.widths.values())
        return candidate

    def map(self, function, vectors):
        vectors = list(vectors)
        self.batches.append(numpy.array(vectors))
        return super().map(function, vectors)


def synthetic_run(tmp_path, problem, spec, name):
    settings = spec_module.Sizing(**{**spec.sizing.__dict__, "population": 6, "generations": 2})
    loop = SyntheticLoop(problem, spec, "ngspice", tmp_path / name, report=print)
    candidates = sizing.optimise(loop, settings, netlist.read_sizes(SIZES))
    return loop, settings, candidates


def test_optimiser_starts_from_the_first_generation_and_repeats(tmp_path, problem, spec):
    # Two runs with one seed score the same candidates in the same order
    first, settings, candidates = synthetic_run(tmp_path, problem, spec, "first")
    _, _, again = synthetic_run(tmp_path, problem, spec, "again")
    print(f"{len(candidates)} candidates in {len(first.batches)} batches, best cost {sizing.best(candidates).cost:.4f}")
    # scipy scales the members to the unit cube and back, which costs a few ulps
    assert numpy.allclose(first.batches[0], sizing.first_generation(problem, settings, netlist.read_sizes(SIZES)),
                          rtol=0, atol=1e-12)
    assert len(first.batches) == settings.generations + 1
    assert [candidate.widths for candidate in candidates] == [candidate.widths for candidate in again]
    assert [candidate.number for candidate in candidates] == list(range(1, len(candidates) + 1))


# Cost

def test_cost_inside_every_threshold_is_the_energy_delay_product():
    cost, edp, penalty = sizing.cost_of(figures_of(), LIMITS, 10.0)
    print(f"cost {cost}, energy-delay product {edp}, penalty {penalty}")
    assert (cost, edp, penalty) == (pytest.approx(25.0), pytest.approx(25.0), 1.0)


@pytest.mark.parametrize("name, at, past", [
    ("ned_pct", 1.0, 1.01),
    ("nsd_pct", 0.5, 0.505),
    ("spread_fj", 1.5, 1.515),
    ("input_ratio", 1.05, 1.0605),
    ("mean_fj", 150.0, 151.5),
])
def test_penalty_starts_just_past_its_threshold(name, at, past):
    # At the threshold no penalty, 1 % past it a tenth of the weight
    _, _, penalty_at = sizing.cost_of(figures_of(ss={name: at}), LIMITS, 10.0)
    cost, edp, penalty_past = sizing.cost_of(figures_of(ss={name: past}), LIMITS, 10.0)
    print(f"{name}: penalty {penalty_at} at {at}, {penalty_past:.4f} at {past}")
    assert penalty_at == 1.0
    assert penalty_past == pytest.approx(1.1)
    assert cost == pytest.approx(edp * 1.1)


@pytest.mark.parametrize("larger", ["tt", "ss"])
def test_cost_takes_the_worse_corner(larger):
    # The larger energy-delay product and the larger NED, at either corner
    smaller = "ss" if larger == "tt" else "tt"
    figures = figures_of(**{larger: {"mean_fj": 120.0, "ned_pct": 1.2}, smaller: {"mean_fj": 90.0, "ned_pct": 0.4}})
    cost, edp, penalty = sizing.cost_of(figures, LIMITS, 10.0)
    print(f"{larger} larger: energy-delay product {edp}, penalty {penalty}")
    assert edp == pytest.approx(30.0)
    assert penalty == pytest.approx(3.0)


def test_missing_figure_fails():
    figures = figures_of()
    del figures["ss"]["delay_ns"]
    with pytest.raises(sizing.SizingError, match="ss delay_ns"):
        sizing.cost_of(figures, LIMITS, 10.0)


def test_spread_bound_follows_the_pairs(spec, problem):
    limits = sizing.limits_of(spec, problem.cell)
    assert limits.spread_fj == spec.targets.absolute_spread_max_two_pairs
    assert limits.mean_fj == spec.targets.energy_max_two_pairs
    three = dpdn.Cell(**{**problem.cell.__dict__, "pairs": (("A", "A_N"), ("B", "B_N"), ("C", "C_N"))})
    assert sizing.limits_of(spec, three).spread_fj == spec.targets.absolute_spread_max_three_pairs
    assert sizing.limits_of(spec, three).mean_fj == spec.targets.energy_max_three_pairs
    one = dpdn.Cell(**{**problem.cell.__dict__, "pairs": (("A", "A_N"),)})
    with pytest.raises(sizing.SizingError, match="1 input pairs"):
        sizing.limits_of(spec, one)


# Choice of the best candidate

def candidate(number, cost, failure=""):
    return sizing.Candidate(number, 0, {}, failure=failure, cost=cost)


@pytest.mark.parametrize("costs", [(30.0, 20.0), (20.0, 30.0)])
def test_best_takes_the_least_cost_in_either_order(costs):
    candidates = [candidate(1, costs[0]), candidate(2, costs[1])]
    chosen = sizing.best(candidates)
    print(f"costs {costs}: chose candidate {chosen.number}")
    assert chosen.cost == 20.0


def test_best_skips_failed_candidates_and_breaks_ties_by_number():
    candidates = [candidate(3, 10.0), candidate(1, 0.0, failure="bench: no log"), candidate(2, 10.0)]
    assert sizing.best(candidates).number == 2
    with pytest.raises(sizing.SizingError, match="no candidate was scored"):
        sizing.best([candidate(1, 0.0, failure="extraction: no netlist")])


# Skew check before adoption (R35)

def skew_check_of(counts):
    """Return a check that gives each candidate number its wrong-cycle count, and the numbers it checked."""
    checked = []

    def check(chosen):
        checked.append(chosen.number)
        chosen.skew_wrong = counts[chosen.number]
        chosen.skew_first = f"cycle 3 of candidate {chosen.number}" if counts[chosen.number] else ""
    return check, checked


@pytest.mark.parametrize("costs", [(30.0, 20.0), (20.0, 30.0)])
def test_adopt_takes_the_least_cost_without_wrong_cycles(costs):
    candidates = [candidate(1, costs[0]), candidate(2, costs[1])]
    check, checked = skew_check_of({1: 0, 2: 0})
    chosen, passed = sizing.adopt(candidates, check)
    print(f"costs {costs}: chose candidate {chosen.number}, checked {checked}")
    assert chosen.cost == 20.0
    assert passed == [] and checked == [chosen.number]


@pytest.mark.parametrize("costs", [(30.0, 20.0), (20.0, 30.0)])
def test_adopt_passes_over_a_wrong_cycle_for_the_next_in_cost(costs):
    candidates = [candidate(1, costs[0]), candidate(2, costs[1]), candidate(3, 40.0)]
    cheaper = 1 if costs[0] < costs[1] else 2
    dearer = 3 - cheaper
    check, checked = skew_check_of({cheaper: 1, dearer: 0, 3: 0})
    chosen, passed = sizing.adopt(candidates, check)
    print(f"costs {costs}: checked {checked}, chose {chosen.number}, passed over {[each.number for each in passed]}")
    assert chosen.number == dearer
    assert [each.number for each in passed] == [cheaper]
    assert checked == [cheaper, dearer]


def test_adopt_skips_failed_candidates():
    candidates = [candidate(1, 0.0, failure="bench: no log"), candidate(2, 10.0)]
    check, checked = skew_check_of({2: 0})
    assert sizing.adopt(candidates, check)[0].number == 2
    assert checked == [2]


def test_adopt_fails_when_every_candidate_goes_wrong_under_skew():
    check, _ = skew_check_of({1: 2, 2: 1})
    with pytest.raises(sizing.SizingError, match="every scored candidate gave a wrong cycle under skew, 2 checked"):
        sizing.adopt([candidate(1, 10.0), candidate(2, 20.0)], check)


def test_adopt_fails_on_a_skew_bench_that_cannot_run():
    def check(chosen):
        raise sizing.CandidateError("skew bench", "ngspice exited with status 3")
    with pytest.raises(sizing.SizingError, match="candidate 1: skew bench: ngspice exited with status 3"):
        sizing.adopt([candidate(1, 10.0), candidate(2, 20.0)], check)


def test_adopt_fails_on_a_check_that_gives_no_count():
    with pytest.raises(sizing.SizingError, match="candidate 1: the skew check gave no count"):
        sizing.adopt([candidate(1, 10.0)], lambda chosen: None)


def test_adopt_without_scored_candidates_fails():
    check, _ = skew_check_of({})
    with pytest.raises(sizing.SizingError, match="no candidate was scored"):
        sizing.adopt([candidate(1, 0.0, failure="extraction: no netlist")], check)


def test_report_lists_the_skew_check(problem, spec):
    chosen, passed = candidate(2, 20.0), candidate(1, 10.0)
    for each, wrong in ((chosen, 0), (passed, 3)):
        each.widths = committed_widths(problem)
        each.figures = {corner: {"delay_ns": 0.3, "mean_fj": 140.0, "spread_fj": 1.0, "ned_pct": 0.7,
                                 "nsd_pct": 0.3, "input_ratio": 1.02, "slew_ns": 0.1} for corner in sizing.CORNERS}
        each.edp, each.penalty, each.skew_wrong = 42.0, 1.0, wrong
    passed.skew_first = "cycle 5, vector A=1 A_N=0 B=0 B_N=1"
    text = sizing.report_text(problem, spec, [passed, chosen], chosen, "a run", "plot.png", [passed])
    section = text[text.index("## Skew check"):]
    print(section)
    assert "| 1 | 10.00 | 3 | cycle 5, vector A=1 A_N=0 B=0 B_N=1 | passed over |" in section
    assert "| 2 | 20.00 | 0 |  | chosen |" in section


# Failed candidates are recorded with their reason

def committed_widths(problem):
    return sizing.widths_of(problem, sizing.vector_of(problem, netlist.read_sizes(SIZES)))


def one_worker_loop(problem, spec, program, folder):
    settings = spec_module.Sizing(**{**spec.sizing.__dict__, "workers": 1})
    return sizing.Loop(problem, spec_module.Spec(**{**spec.__dict__, "sizing": settings}), program, folder,
                       report=print)


def test_failed_extraction_is_recorded(tmp_path, problem, spec, stand_in_program):
    # Stand in for signoff with a script that fails as an extraction would
    stand_in_program("signoff", "echo 'lvs: 16 nets in the layout, 15 in the schematic' >&2; exit 1")
    loop = one_worker_loop(problem, spec, "ngspice", tmp_path / "work")
    outcome = loop.cost(sizing.vector_of(problem, committed_widths(problem)))
    recorded = list(loop.candidates.values())
    print(f"cost {outcome}, failure {recorded[0].failure}")
    assert len(recorded) == 1 and recorded[0].failed
    assert recorded[0].failure.startswith("extraction: lvs: 16 nets")
    assert outcome == sizing.FAILED_COST


def test_failed_bench_is_recorded(tmp_path, problem, spec, stand_in_ngspice):
    # Stand in for ngspice with a script that exits 3 after a real extraction
    program = stand_in_ngspice("exit 3")
    loop = one_worker_loop(problem, spec, str(program), tmp_path / "work")
    outcome = loop.cost(sizing.vector_of(problem, committed_widths(problem)))
    failure = next(iter(loop.candidates.values())).failure
    print(f"cost {outcome}, failure {failure}")
    assert failure.startswith("bench: tt energy:")
    assert "ngspice exited with status 3" in failure
    assert outcome == sizing.FAILED_COST


def test_failed_layout_is_recorded(tmp_path, problem, spec):
    # A pfet width past the slice's bound, which only the layout refuses
    loop = one_worker_loop(problem, spec, "ngspice", tmp_path / "work")
    widths = committed_widths(problem)
    widths["w_out_p"] = 0.7
    recorded = sizing.Candidate(1, 0, widths)
    loop.evaluate(recorded)
    print(f"failure {recorded.failure}")
    assert recorded.failure.startswith("layout: ")
    assert "kirpa_and2_1: XPY is 0.7 um wide, wider than slice.pfet_width_max 0.63 um" in recorded.failure


def test_skew_bench_that_cannot_run_is_told(tmp_path, problem, spec, stand_in_ngspice):
    # Stand in for ngspice with a script that exits 3, on the committed extraction
    program = stand_in_ngspice("exit 3")
    with pytest.raises(sizing.CandidateError) as error:
        sizing.skew_wrong_cycles(problem, spec, str(program), energy.extracted(problem.cell), tmp_path / "skew",
                                 corners=("tt",))
    print(error.value)
    assert str(error.value).startswith("skew bench: ")
    assert "ngspice exited with status 3" in str(error.value)


# One candidate end to end at tt, as the loop runs it

def test_one_candidate_end_to_end_at_tt(tmp_path, problem, spec):
    worker = sizing.Worker(tmp_path / "worker1", problem)
    widths = committed_widths(problem)
    extracted = worker.build(widths)
    figures = sizing.bench_figures(problem, spec, ngspice.program(), extracted, tmp_path / "bench", corners=("tt",))
    print(f"tt figures {figures['tt']}")

    # Compare the delay with the committed Liberty table at the same point
    _, _, cells = liberty.read(ROOT / "views" / "lib" / "kirpa__tt_025C_1v80.lib")
    point = characterise.centre(spec.characterise)
    rises = [timing.tables["cell_rise"][point] for timing in cells["kirpa_and2_1"].timings
             if timing.related == "CLK"]
    print(f"slowest CLK rise {figures['tt']['delay_ns']:.6f} ns, Liberty {max(rises):.6f} ns")
    assert figures["tt"]["delay_ns"] == pytest.approx(max(rises), rel=0.01)
    assert 0 < figures["tt"]["ned_pct"] < 10
    assert figures["tt"]["mean_fj"] > 0

    # Compare the cost's figures with the energy report, worst over both arrival cases
    report = energy.read_report(ROOT / "reports" / "energy" / "kirpa_and2_1.md")
    for name in ("ned_pct", "nsd_pct", "spread_fj", "mean_fj", "input_ratio"):
        value, fall, arrival = report.figures["tt"][name]
        print(f"{name}: sizing {figures['tt'][name]:.6g}, report {value:.6g} ({arrival}, fall {fall:g} ps)")
        assert figures["tt"][name] == pytest.approx(value, rel=1e-4)


@pytest.mark.parametrize("corner", ["narrowest", "widest"])
def test_layout_source_draws_the_corners_of_the_width_bounds(tmp_path, problem, corner):
    # Every free width at its bound
    vector = numpy.array([bound[0 if corner == "narrowest" else 1] for bound in problem.bounds()])
    widths = sizing.widths_of(problem, vector)
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(sizing.sizes_text(problem, widths, [f"{corner} widths"]))
    canvas, _ = layout_main.build(CELL, sizes, ROOT / "spec" / "kirpa.toml")
    print(f"{corner}: {widths}, {len(canvas.shapes)} shapes")
    assert canvas.width == pytest.approx(6.9)


def test_failed_network_check_is_recorded(tmp_path, spec):
    # A copy of the AND2 whose XMAN takes the foot's width, so A and A_N differ
    folder = tmp_path / "and2"
    shutil.copytree(CELL, folder)
    schematic = folder / "kirpa_and2_1.cdl"
    text = schematic.read_text()
    line = "XMAN a0 A_N foot VSS sky130_fd_pr__nfet_01v8 W={w_a}"
    assert text.count(line) == 1
    schematic.write_text(text.replace(line, line.replace("{w_a}", "{w_foot}")))
    unequal = sizing.load_problem(folder, spec)
    loop = one_worker_loop(unequal, spec, "ngspice", tmp_path / "work")
    recorded = sizing.Candidate(1, 0, committed_widths(unequal))
    loop.evaluate(recorded)
    print(f"failure {recorded.failure}")
    assert recorded.failure.startswith("network: ")
    assert "gate width" in recorded.failure


@pytest.mark.parametrize("arguments, words", [
    (["--population", "4"], "population 4 is below the 5"),
    (["--population", "0"], "population 0 is below the 5"),
    (["--generations", "-1"], "generations -1 is below 0"),
], ids=["population_4", "population_0", "generations_negative"])
def test_counts_past_their_limits_fail(tmp_path, capsys, arguments, words):
    status = sizing.main([str(CELL), *arguments, "--work", str(tmp_path / "work"), "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert words in error
    assert not (tmp_path / "sizes").exists()
