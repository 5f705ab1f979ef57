"""Tests of the KIRPA input offset measurement."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kirpa import balance, netlist, ngspice, offsets, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "kirpa.toml"
SIZES = ROOT / "sizes" / "kirpa_and2_1.toml"
CASES = ROOT / "tests" / "cases" / "offsets"
NAMES = offsets.measure_names()

# Spec offsets must equal the measured ones within the rounding step, in ns
AGREEMENT = offsets.ROUNDING_PS / 1000

# Solver line of every deck, and the largest difference of a delay between
# KLU and Sparse, as a share of the delay
SOLVER_LINE = ".options klu"
SOLVER_TOLERANCE = 1e-3

# Broken logs: case file, words the message must hold
BROKEN = [
    ("failed", "measure rise_11_y failed"),
    ("failed_value", "measure fall_00_y_n failed"),
    ("missing", "measure fall_10_y_n is missing"),
    ("garbled", "measure rise_01_y_n has a garbled value '3.7795.40e-10'"),
]

# Bare output pfet charging one spec load, gate held low
PFET_DECK = """* output pfet charging the load through its extracted wires, corner {name}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temp:g}
VDD vdd 0 {vdd:g}
XP drain 0 source vdd sky130_fd_pr__pfet_01v8 W={width:g} L=0.15
RD drain y {drain:g}
RS source vdd {source:g}
CY y 0 {load:g}f
.ic v(y)=0 v(drain)=0
.options klu
.tran 1p 500p 0 1p uic
.meas tran charge trig at=0 targ v(y) val={half:g} rise=1
.control
set num_threads=1
.endc
.end
"""


def test_complete_log_parses():
    delays = offsets.parse_measures((CASES / "complete.out").read_text(), NAMES)
    print(", ".join(f"{name} {delay * 1000:.1f} ps" for name, delay in delays.items()))
    assert list(delays) == NAMES
    assert delays["rise_11_y"] == pytest.approx(0.4002144)
    assert delays["fall_00_y_n"] == pytest.approx(0.2324137)


@pytest.mark.parametrize("case, words", BROKEN, ids=[case for case, _ in BROKEN])
def test_broken_log_fails(case, words):
    with pytest.raises(offsets.OffsetError) as error:
        offsets.parse_measures((CASES / f"{case}.out").read_text(), NAMES)
    print(f"{case}: {error.value}")
    assert words in str(error.value)


@pytest.mark.parametrize("first, second", [(0.3, 0.4), (0.4, 0.3)], ids=["slower_last", "slower_first"])
def test_slowest_picks_the_slower(first, second):
    delays = {"rise_00_y_n": first, "fall_00_y_n": 0.9, "rise_11_y": second}
    print(f"rise delays {first} and {second} ns")
    assert offsets.slowest(delays, "rise")[1] == 0.4
    assert offsets.slowest(delays, "fall") == ("fall_00_y_n", 0.9)


def test_rounding_to_five_picoseconds():
    print("0.2324 ns, 0.2325 ns and 0.4002144 ns to the 5 ps grid")
    assert offsets.rounded(0.2324) == 230
    assert offsets.rounded(0.2325) == 235
    assert offsets.rounded(0.4002144) == 400


def measured_result(rise_ps, fall_ps):
    delays = {"rise_11_y": rise_ps / 1000, "fall_00_y_n": fall_ps / 1000}
    return offsets.Result("tt", 0.0, 0.0, delays)


@pytest.mark.parametrize("rise_move, fall_move, stale_edges", [
    (5.0, -5.0, []),
    (5.01, 0.0, ["rise"]),
    (0.0, -5.01, ["fall"]),
    (-5.01, 5.01, ["rise", "fall"]),
], ids=["at_the_step", "rise_just_past", "fall_just_past", "both_past"])
def test_stale_offsets_just_past_the_rounding_step(rise_move, fall_move, stale_edges):
    # A measured offset may lie 5 ps from the spec's before a rebuild stops
    values = spec.load(SPEC)
    wanted = values.bench.offsets["tt"]
    result = measured_result(wanted.rise * 1000 + rise_move, wanted.fall * 1000 + fall_move)
    lines = offsets.stale(values, [result])
    print(lines)
    assert [line.split()[1].rstrip(":") for line in lines] == stale_edges


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = offsets.main(["--corner", "tt", "--spec", str(SPEC), "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "ngspice is not on PATH" in error


def test_ngspice_exit_status_fails(tmp_path, stand_in_ngspice, capsys):
    # Stand in for ngspice with a script that exits 3
    stand_in_ngspice("exit 3")

    status = offsets.main(["--corner", "tt", "--spec", str(SPEC), "--out", str(tmp_path / "out")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "ngspice exited with status 3" in error


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(offsets.OffsetError, match="signoff extract"):
        offsets.extracted(tmp_path / "kirpa_and2_1.spice")


def test_netlist_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt kirpa_xor2_1 A B\n.ends\n")
    with pytest.raises(offsets.OffsetError, match="no kirpa_and2_1 subcircuit"):
        offsets.extracted(other)


def solver_lines(text):
    return [line for line in text.splitlines() if line.strip().lower() == SOLVER_LINE]


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_deck_selects_klu(tmp_path, name):
    deck = offsets.write_deck(spec.load(SPEC), name, tmp_path, tmp_path / "kirpa_and2_1.spice")
    chosen = solver_lines(deck.read_text())
    print(f"{deck}: {len(chosen)} line '{SOLVER_LINE}'")
    assert len(chosen) == 1


def test_klu_deck_matches_sparse(tmp_path):
    # Write the tt deck, and a copy without the solver line, which leaves ngspice on Sparse
    values = spec.load(SPEC)
    klu = offsets.write_deck(values, "tt", tmp_path / "klu", offsets.extracted())
    text = klu.read_text()
    chosen = solver_lines(text)
    assert len(chosen) == 1
    sparse = tmp_path / "sparse" / "tt" / "offsets.sp"
    sparse.parent.mkdir(parents=True)
    sparse.write_text("\n".join(line for line in text.splitlines() if line not in chosen) + "\n")

    # Run both decks side by side
    program = ngspice.program()
    print(f"running {klu} with KLU and {sparse} with Sparse")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(offsets.run_deck, program, deck) for deck in (klu, sparse)]
        klu_delays, sparse_delays = (job.result() for job in jobs)

    # Check the solver that each log names
    for deck, solver in ((klu, "KLU"), (sparse, "SPARSE 1.3")):
        log = deck.with_suffix(".log").read_text(errors="replace")
        print(f"{deck.parent.parent.name}: {'uses' if f'Using {solver} as' in log else 'does not use'} {solver}")
        assert f"Using {solver} as Direct Linear Solver" in log

    # Compare every delay
    assert list(klu_delays) == list(sparse_delays) == NAMES
    for name in NAMES:
        difference = klu_delays[name] / sparse_delays[name] - 1
        print(f"{name}: KLU {klu_delays[name] * 1000:.3f} ps, Sparse {sparse_delays[name] * 1000:.3f} ps, "
              f"{difference * 100:+.4f} %")
        assert abs(difference) <= SOLVER_TOLERANCE


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory):
    """Run the tt deck, the same deck at twice the load and the bare output pfet."""
    values = spec.load(SPEC)
    corner = values.corners["tt"]
    program = ngspice.program()
    folder = tmp_path_factory.mktemp("offsets")
    cell_netlist = offsets.extracted()

    # Write the three decks
    single = offsets.write_deck(values, "tt", folder / "single", cell_netlist)
    double = offsets.write_deck(values, "tt", folder / "double", cell_netlist, load=2 * values.bench.load)
    pfet = folder / "pfet" / "pfet.sp"
    pfet.parent.mkdir()
    drain, source = balance.device_wires(cell_netlist, "kirpa_and2_1", "Y", "pfet", "VDD")
    print(f"output pfet wires {drain:.1f} and {source:.1f} ohms")
    pfet.write_text(PFET_DECK.format(
        name=corner.name, process=corner.process, temp=corner.temp, vdd=corner.vdd,
        width=netlist.read_sizes(SIZES)["w_out_p"], load=values.bench.load, half=corner.vdd / 2,
        drain=drain, source=source,
    ))

    # Run them side by side, one thread each
    print(f"running {single}, {double} and {pfet}")
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [
            pool.submit(offsets.run_deck, program, single),
            pool.submit(offsets.run_deck, program, double),
            pool.submit(offsets.run_deck, program, pfet, ["charge"]),
        ]
        single_delays, double_delays, pfet_delays = [job.result() for job in jobs]
    return values, single_delays, double_delays, pfet_delays["charge"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tt_spec_offsets_match_measured(tt_runs, edge):
    values, delays, _, _ = tt_runs
    name, measured = offsets.slowest(delays, edge)
    wanted = getattr(values.bench.offsets["tt"], edge)
    print(f"tt {edge}: spec {wanted * 1000:.1f} ps, measured {measured * 1000:.1f} ps from {name}")
    assert measured == pytest.approx(wanted, abs=AGREEMENT)


def test_tt_output_stage_matches_bare_pfet(tt_runs):
    # Adding one spec load to Y adds the time the output pfet, already fully
    # on, takes to lift that charge to VDD/2. The bare pfet deck measures that
    # time alone, so the two agree within 20 %, far tighter than a factor of 2.
    _, single, double, charge = tt_runs
    added = double["rise_11_y"] - single["rise_11_y"]
    print(f"CLK to Y rise {single['rise_11_y'] * 1000:.1f} ps, {double['rise_11_y'] * 1000:.1f} ps "
          f"at twice the load, added {added * 1000:.1f} ps, bare pfet {charge * 1000:.1f} ps")
    assert added == pytest.approx(charge, rel=0.20)


def test_tt_measured_fall_offset_lies_in_the_energy_sweep(tt_runs):
    # The energy bench sweeps fixed fall offsets, which must hold the committed AND2's own
    values, delays, _, _ = tt_runs
    name, measured = offsets.slowest(delays, "fall")
    falls = values.bench.offsets["tt"].falls
    print(f"tt fall offset {measured * 1000:.1f} ps from {name}, sweep {', '.join(f'{f * 1000:g}' for f in falls)} ps")
    assert falls[0] <= measured <= falls[-1]
