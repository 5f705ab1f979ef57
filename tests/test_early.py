"""Tests of the KIRPA early-evaluation bench."""

import subprocess
import sys
from pathlib import Path

import pytest

from kirpa import dpdn, early, energy, netlist, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "kirpa.toml"
CELL = ROOT / "cells" / "carry"
SIZES = ROOT / "sizes" / "kirpa_carry_1.toml"
CASES = ROOT / "tests" / "cases" / "early"

# Broken logs: case file, words the message must hold
BROKEN = [
    ("failed", "measure rise19_co failed"),
    ("missing", "measure rise30_co is missing"),
    ("garbled", "measure clock12 has a garbled value '5.0.00000e-08'"),
    ("twice", "measure rise6_co is printed twice"),
    ("unfinished", "the deck did not reach its end"),
    ("model", "missing model: ngspice says 'Error: unknown subckt"),
    ("wrong", "cycle 19, vector A=1 A_N=0 B=0 B_N=1 CI=1 CI_N=0: CO_N = 1.799 V near the end of evaluation, "
              "expected low"),
]

# Figures of the complete log in ps, read from its rise lines
COMPLETE = {"co_early_ps": 157.6, "co_late_ps": 412.9, "co_lead_ps": 255.3,
            "co_n_early_ps": 157.6, "co_n_late_ps": 412.9, "co_n_lead_ps": 255.3}

# Allowed difference of the second opinion, as a share of its delay
SECOND_TOLERANCE = 0.10

# Solver line of every deck
SOLVER_LINE = ".options klu"

# CI steps alone into two carries whose A and B pairs stand from the start,
# long after CLK has risen; X1 has A=1 B=0, X2 has A=0 B=1
STEP_DECK = """* CI steps alone into kirpa_carry_1 with A and B standing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temp:g}
.include {netlist}
VDD vdd 0 {vdd:g}
VSS vss 0 0
VHIGH high 0 {vdd:g}
VLOW low 0 0
VCLK clk 0 PWL(0 0 1n 0 {clock_top:g}p {vdd:g})
VCI ci 0 PWL(0 0 3n 0 {ci_top:g}p {vdd:g})
X1 high low low high ci low clk co1 con1 vdd vss kirpa_carry_1
X2 low high high low ci low clk co2 con2 vdd vss kirpa_carry_1
C1 co1 0 {load:g}f
C2 con1 0 {load:g}f
C3 co2 0 {load:g}f
C4 con2 0 {load:g}f
.options klu
.control
set num_threads=1
tran 1p 5n
meas tran a_decides trig v(ci) val={half:g} rise=1 targ v(co1) val={half:g} rise=1
meas tran b_decides trig v(ci) val={half:g} rise=1 targ v(co2) val={half:g} rise=1
.endc
.end
"""


@pytest.fixture(scope="module")
def values():
    return spec.load(SPEC)


@pytest.fixture(scope="module")
def cell():
    return dpdn.load_cell(CELL)


@pytest.fixture(scope="module")
def deck(values, cell):
    return early.deck_of(cell, values.corners["tt"], values, Path("early.sp"))


def complete_text():
    return open(CASES / "complete.out", newline="").read()


def changed(old, new):
    """Return the complete log with one line replaced."""
    text = complete_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def rise(cycle, output, delay, early_rise):
    """Return a rise of the given delay in ns on one vector, which the figures do not read."""
    vector = {"A": 1, "A_N": 0, "B": 1, "B_N": 0, "CI": 1, "CI_N": 0}
    return early.Rise(cycle, vector, vector, output, delay, early_rise)


def run_main(arguments, capsys):
    """Run the command in this process and return its status, output and progress."""
    status = early.main(arguments)
    captured = capsys.readouterr()
    print(captured.err)
    return status, captured.out, captured.err


def write_sized(folder):
    """Write the sized CDL of the carry from the committed sources and return its path."""
    path = Path(folder) / "kirpa_carry_1.cdl"
    assert netlist.main([str(CELL), str(SIZES), str(path), "--spec", str(SPEC)]) == 0
    return path


# Vectors and arrival

def test_vectors_where_a_and_b_agree_evaluate_early(cell):
    for vector in dpdn.vectors(cell.pairs):
        output = early.rising_output(cell, vector)
        early_rise = early.evaluates_early(cell, output, vector, "CI")
        print(f"{energy.describe(vector)}: {output} {'early' if early_rise else 'CI decides'}")
        assert output == ("CO" if vector["A"] + vector["B"] + vector["CI"] >= 2 else "CO_N")
        assert early_rise == (vector["A"] == vector["B"])


@pytest.mark.parametrize("level, count", [(1, "2 outputs, CO and CO_N"), (0, "0 outputs, none")],
                         ids=["both", "none"])
def test_vector_raising_both_or_no_output_fails(cell, level, count):
    vector = {rail: level for rail in cell.rails}
    with pytest.raises(early.EarlyError, match=count):
        early.rising_output(cell, vector)


def test_cell_without_the_late_pair_fails():
    with pytest.raises(early.EarlyError, match="kirpa_and2_1 has no pair CI"):
        early.late_pair(dpdn.load_cell(ROOT / "cells" / "and2"))


def test_only_the_ci_pair_rises_late(values, deck):
    offset = values.bench.offsets["tt"].rise
    print(f"rises: {deck.timing.rises}")
    assert deck.timing.rises == {"A": 0.0, "A_N": 0.0, "B": 0.0, "B_N": 0.0, "CI": offset, "CI_N": offset}
    assert deck.timing.fall == values.bench.offsets["tt"].fall


def test_deck_times_each_measured_cycle_from_its_start(deck):
    lines = early.measure_lines(deck)
    names = early.measure_names(deck)
    print(f"{len(lines)} measure lines, cycles {deck.measured.start} to {deck.measured.stop - 1}")
    assert len(deck.measured) == 64
    assert len(lines) == len(names) == len(set(names))
    assert "meas tran clock19 when v(clk)=0.9 rise=1 td=7.6e-08" in lines
    assert "meas tran rise19_co when v(co)=0.9 rise=1 td=7.6e-08" in lines
    assert "meas tran rise8_co_n when v(co_n)=0.9 rise=1 td=3.2e-08" in lines


def test_deck_text_raises_ci_late(tmp_path, values, cell):
    deck = early.write_deck(cell, values.corners["tt"], values, tmp_path / "cell.spice", tmp_path / "work")
    text = deck.path.read_text()
    source = next(line for line in text.splitlines() if line.startswith("v_ci "))
    first = next(cycle for cycle in range(deck.timing.cycles) if deck.vectors[cycle]["CI"])
    print(f"CI first rises in cycle {first}: {source[:80]}")
    assert f"{energy.seconds(deck.timing.input_rise(first, 'CI'))} 0 " in source
    assert "c_co co 0 5f" in text and "c_co_n co_n 0 5f" in text


def solver_lines(text):
    return [line for line in text.splitlines() if line.strip().lower() == SOLVER_LINE]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_deck_selects_klu(tmp_path, values, cell, corner):
    deck = early.write_deck(cell, values.corners[corner], values, tmp_path / "cell.spice", tmp_path / "work")
    chosen = solver_lines(deck.path.read_text())
    print(f"{deck.path}: {len(chosen)} line '{SOLVER_LINE}'")
    assert len(chosen) == 1


@pytest.mark.parametrize("name, text", [
    ("benches/early_evaluation.sp", (ROOT / "benches" / "early_evaluation.sp").read_text()),
    ("STEP_DECK", STEP_DECK),
], ids=["and2_hand_deck", "ci_step_deck"])
def test_hand_deck_selects_klu(name, text):
    chosen = solver_lines(text)
    print(f"{name}: {len(chosen)} line '{SOLVER_LINE}'")
    assert len(chosen) == 1


# Log reading

def test_complete_log_gives_the_figures(values, cell, deck):
    rises = early.parse_log(deck, complete_text(), values.bench)
    figures = early.figures(cell, rises)
    print(figures)
    assert len(rises) == 64
    assert sum(entry.early for entry in rises) == 32
    assert figures == pytest.approx(COMPLETE, abs=0.05)


@pytest.mark.parametrize("case, words", BROKEN, ids=[case for case, _ in BROKEN])
def test_broken_log_fails(values, deck, case, words):
    with pytest.raises(early.EarlyError) as error:
        early.parse_log(deck, open(CASES / f"{case}.out", newline="").read(), values.bench)
    print(f"{case}: {error.value}")
    assert words in str(error.value)


@pytest.mark.parametrize("printed, passes", [("7.987500e-08", True), ("7.987501e-08", False)],
                         ids=["at_sample", "just_past"])
def test_rise_just_past_the_sample_fails(values, deck, printed, passes):
    # Cycle 19 samples its outputs at 79.875 ns, 100 ps before CLK falls
    assert deck.timing.evaluation_sample(19) == pytest.approx(79.875)
    text = changed("rise19_co           =  7.841793e-08", f"rise19_co           =  {printed}")
    print(f"CO of cycle 19 rises at {printed} s")
    if passes:
        early.parse_log(deck, text, values.bench)
        return
    with pytest.raises(early.EarlyError, match="cycle 19: CO rises at 79.8750 ns, after the evaluation sample"):
        early.parse_log(deck, text, values.bench)


@pytest.mark.parametrize("printed, passes", [("7.800000e-08", False), ("7.800001e-08", True)],
                         ids=["at_clock", "just_after"])
def test_rise_at_the_clock_fails(values, deck, printed, passes):
    # CLK of cycle 19 crosses 0.9 V at 78 ns
    text = changed("rise19_co           =  7.841793e-08", f"rise19_co           =  {printed}")
    print(f"CO of cycle 19 rises at {printed} s")
    if passes:
        rises = early.parse_log(deck, text, values.bench)
        assert next(entry for entry in rises if entry.cycle == 19).delay == pytest.approx(1e-5)
        return
    with pytest.raises(early.EarlyError, match="cycle 19: CO rises at 78.0000 ns, no later than CLK"):
        early.parse_log(deck, text, values.bench)


@pytest.mark.parametrize("level, passes", [("1.441000e+00", True), ("1.439000e+00", False)],
                         ids=["above", "just_under"])
def test_high_output_just_under_its_threshold_fails(values, deck, level, passes):
    # The high threshold is 80 % of 1.8 V, 1.44 V
    text = changed("o19_co              =  1.800000e+00", f"o19_co              =  {level}")
    print(f"CO at {level} V near the end of cycle 19")
    if passes:
        early.parse_log(deck, text, values.bench)
        return
    with pytest.raises(early.EarlyError, match="cycle 19, .*: CO = 1.439 V near the end of evaluation"):
        early.parse_log(deck, text, values.bench)


# Figures

@pytest.mark.parametrize("early_delays, late_delays", [
    ((0.150, 0.160), (0.410, 0.420)),
    ((0.160, 0.150), (0.420, 0.410)),
], ids=["later_last", "later_first"])
def test_figures_take_the_latest_early_and_the_earliest_late_rise(cell, early_delays, late_delays):
    rises = [rise(2, "CO", early_delays[0], True), rise(3, "CO", late_delays[0], False),
             rise(4, "CO", early_delays[1], True), rise(5, "CO", late_delays[1], False),
             rise(6, "CO_N", 0.170, True), rise(7, "CO_N", 0.390, False)]
    figures = early.figures(cell, rises)
    print(figures)
    assert figures == pytest.approx({"co_early_ps": 160.0, "co_late_ps": 410.0, "co_lead_ps": 250.0,
                                     "co_n_early_ps": 170.0, "co_n_late_ps": 390.0, "co_n_lead_ps": 220.0})


@pytest.mark.parametrize("kind, words", [(True, "raises CO with CI deciding"), (False, "raises CO early")])
def test_figures_without_a_kind_of_rise_fail(cell, kind, words):
    rises = [rise(2, "CO", 0.2, kind), rise(3, "CO_N", 0.2, True), rise(4, "CO_N", 0.4, False)]
    with pytest.raises(early.EarlyError, match=words):
        early.figures(cell, rises)


# Command line

def test_missing_netlist_fails(tmp_path, capsys):
    status, _, error = run_main([str(CELL), "--corner", "tt", "--netlist", str(tmp_path / "none.spice")], capsys)
    assert status == 1
    assert "none.spice is missing" in error


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(".subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS\n.ends\n")
    status, _, error = run_main([str(CELL), "--corner", "tt", "--netlist", str(other)], capsys)
    assert status == 1
    assert "holds no kirpa_carry_1 subcircuit" in error


def test_cell_without_ci_fails_on_the_command_line(capsys):
    status, _, error = run_main([str(ROOT / "cells" / "and2"), "--corner", "tt"], capsys)
    assert status == 1
    assert "has no pair CI" in error


def test_unknown_corner_fails(capsys):
    status, _, error = run_main([str(CELL), "--corner", "nokit"], capsys)
    assert status == 1
    assert "unknown corner nokit" in error


@pytest.mark.parametrize("body, words", [
    ("exit 3", "ngspice exited with status 3"),
    ("rm -f early.log", "cannot read the ngspice log"),
    ("echo 'garbage from a crashed run'", "the deck did not reach its end"),
], ids=["status", "missing_log", "garbled_log"])
def test_broken_ngspice_run_fails(tmp_path, stand_in_ngspice, capsys, body, words):
    stand_in_ngspice(body)
    fake = tmp_path / "kirpa_carry_1.spice"
    fake.write_text(".subckt kirpa_carry_1 A\n.ends\n")
    status, output, error = run_main([str(CELL), "--corner", "tt", "--netlist", str(fake),
                                      "--work", str(tmp_path / "work")], capsys)
    assert status == 1
    assert words in error
    assert "lead_ps" not in output


def test_signoff_run_reads_its_files(tmp_path, stand_in_ngspice, monkeypatch, capsys):
    # A stand-in ngspice prints the complete log, so this runs the whole command without a simulation
    stand_in_ngspice(f"cat '{CASES / 'complete.out'}'")
    header, fake = tmp_path / "header.spice", tmp_path / "kirpa_carry_1.spice"
    header.write_text("* models\n")
    fake.write_text(".subckt kirpa_carry_1 A\n.ends\n")
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(fake)), ("SIGNOFF_DIR", str(tmp_path / "run"))):
        monkeypatch.setenv(name, value)
    status, output, _ = run_main([str(CELL)], capsys)
    print(output)
    assert status == 0
    deck = (tmp_path / "run" / "kirpa_carry_1" / "tt" / "early.sp").read_text()
    assert f".include {header}" in deck and f".include {fake}" in deck
    assert ".lib" not in deck
    assert "co_lead_ps = 255.3\n" in output and "co_n_lead_ps = 255.3\n" in output


def test_signoff_run_without_its_header_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    status, _, error = run_main([str(CELL)], capsys)
    assert status == 1
    assert "SIGNOFF_HEADER is not set" in error


# Simulation of the sized schematic

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    """Run the bench on the sized schematic at tt and return its netlist and figures."""
    folder = tmp_path_factory.mktemp("early")
    sized = write_sized(folder)
    command = [sys.executable, "-m", "kirpa.early", str(CELL), "--netlist", str(sized), "--corner", "tt",
               "--work", str(folder / "work")]
    print(f"running {' '.join(command)}")
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(completed.stderr)
    print(completed.stdout)
    assert completed.returncode == 0
    figures = {}
    for line in completed.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return sized, figures


def test_schematic_fires_early_when_a_and_b_agree(schematic_run):
    _, figures = schematic_run
    assert set(figures) == set(COMPLETE)
    for output in ("co", "co_n"):
        assert 0 < figures[f"{output}_early_ps"] < figures[f"{output}_late_ps"]
        assert figures[f"{output}_lead_ps"] == pytest.approx(
            figures[f"{output}_late_ps"] - figures[f"{output}_early_ps"])


def test_ci_decided_rise_matches_a_ci_step_alone(schematic_run, values, tmp_path):
    # When CI decides, CO waits for CI, which the bench raises r after CLK.
    # So the bench's earliest CI-decided rise of CO, less r, must match the
    # time from CI to CO in a separate transient in which CI steps alone
    # into carries whose A and B pairs and CLK have long settled, taking
    # the earlier of A=1 B=0 and A=0 B=1 as the bench does. The margin
    # covers the settling that the standing inputs have over the bench's. A
    # factor of 2 misses by about 150 ps, and so does a rise timed from
    # CI's fall or CLK's fall.
    sized, figures = schematic_run
    corner = values.corners["tt"]
    offset_ps = values.bench.offsets["tt"].rise * 1000
    ramp_ps = values.bench.ramp * 1000
    deck = tmp_path / "step.sp"
    deck.write_text(STEP_DECK.format(process=corner.process, temp=corner.temp, netlist=sized, vdd=corner.vdd,
                                     clock_top=1000 + ramp_ps, ci_top=3000 + ramp_ps, load=values.bench.load,
                                     half=corner.vdd / 2))
    print(f"running {deck}")
    status, log, text = ngspice.run(ngspice.program(), deck)
    assert status == 0, f"see {log}"
    steps = ngspice.measures(text, ["a_decides", "b_decides"])
    alone_ps = min(steps.values()) * 1e12
    bench_ps = figures["co_late_ps"] - offset_ps
    print(f"CI to CO alone: A decides {steps['a_decides'] * 1e12:.1f} ps, B decides {steps['b_decides'] * 1e12:.1f} ps; "
          f"bench: {figures['co_late_ps']:.1f} ps after CLK less {offset_ps:g} ps = {bench_ps:.1f} ps")
    assert bench_ps == pytest.approx(alone_ps, rel=SECOND_TOLERANCE)
