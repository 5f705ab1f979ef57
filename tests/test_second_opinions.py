"""Second opinions on the characterised delays and pin capacitances."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from kirpa import balance, characterise, dpdn, liberty, netlist, ngspice, offsets, spec

ROOT = Path(__file__).resolve().parents[1]
VALUES = spec.load(ROOT / "spec" / "kirpa.toml")
TT = VALUES.corners["tt"]
AND2 = dpdn.load_cell(ROOT / "cells" / "and2")
SIZES = netlist.read_sizes(ROOT / "sizes" / "kirpa_and2_1.toml")
TYPICAL = ROOT / "views" / "lib" / "kirpa__tt_025C_1v80.lib"

# Known capacitor added on pin A
KNOWN = 5.0

# Bare output devices, each moving one added load from its rail to VDD/2
# through the wire resistance that the extraction gives its drain and source
BARE_DECK = """* bare output devices of kirpa_and2_1 at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temp:g}
VDD vdd 0 {vdd:g}
XP up_drain 0 up_source vdd sky130_fd_pr__pfet_01v8 W={pfet:g} L=0.15
RPD up_drain up {pfet_drain:g}
RPS up_source vdd {pfet_source:g}
CP up 0 {load:g}f
XN down_drain vdd down_source 0 sky130_fd_pr__nfet_01v8 W={nfet:g} L=0.15
RND down_drain down {nfet_drain:g}
RNS down_source 0 {nfet_source:g}
CN down 0 {load:g}f
.ic v(up)=0 v(up_drain)=0 v(down)={vdd:g} v(down_drain)={vdd:g}
.tran 1p 2n 0 1p uic
.meas tran charge trig at=0 targ v(up) val={half:g} rise=1
.meas tran discharge trig at=0 targ v(down) val={half:g} fall=1
.control
set num_threads=1
.endc
.end
"""


def wire_resistance(parasitics, start, end):
    """Return the effective resistance in ohms between two pieces of the resistor network, failing when none joins them.

    A rail's wiring holds loops, so this solves the network's node
    equations with 1 A into start and end held at 0 V.
    """
    # Take the pieces that the resistors join to start
    neighbours = {}
    for resistor in parasitics.resistors:
        first, second = resistor.first.lower(), resistor.second.lower()
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    joined, waiting = {start.lower()}, [start.lower()]
    while waiting:
        for other in neighbours.get(waiting.pop(), ()):
            if other not in joined:
                joined.add(other)
                waiting.append(other)
    if end.lower() not in joined or start.lower() == end.lower():
        raise AssertionError(f"no resistor path joins {start} to {end}")
    nodes = sorted(joined)
    place = {node: index for index, node in enumerate(nodes)}

    # Solve the node equations of that network
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for resistor in parasitics.resistors:
        if resistor.first.lower() not in joined:
            continue
        first, second = place[resistor.first.lower()], place[resistor.second.lower()]
        for one, other in ((first, second), (second, first)):
            conductance[one, one] += 1 / resistor.ohms
            conductance[one, other] -= 1 / resistor.ohms
    current = numpy.zeros(len(nodes))
    current[place[start.lower()]] = 1.0

    # Hold end at 0 V by dropping its row and column
    keep = [index for index in range(len(nodes)) if index != place[end.lower()]]
    voltages = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current[keep])
    return float(voltages[keep.index(place[start.lower()])])


def output_wires(path, output, kind, rail):
    """Return the drain-side and rail-side wire resistance of the output device that drives output."""
    parasitics = balance.read_parasitics(path, AND2.name)
    owner = parasitics.owner
    model = f"sky130_fd_pr__{kind}_01v8"
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] != model:
            continue
        ends = {owner.get(words[1].lower()): words[1], owner.get(words[3].lower()): words[3]}
        if output.lower() in ends and rail.lower() in ends:
            found.append(ends)
    assert len(found) == 1, f"expected one {kind} from {output} to {rail}, found {len(found)}"
    ends = found[0]
    return (wire_resistance(parasitics, ends[output.lower()], output),
            wire_resistance(parasitics, ends[rail.lower()], rail))


def test_wire_resistance_of_a_network_by_hand(tmp_path):
    # Hand count: Y__1 reaches Y__3 through 100 and 100 ohms in parallel,
    # then Y through 50, so 100 ohms; Y__2 hangs off Y by 25
    path = tmp_path / "wires.spice"
    path.write_text(".subckt kirpa_and2_1 A A_N B B_N CLK Y Y_N VDD VSS\n"
                    "R1 Y__1 Y__3 100\nR4 Y__1 Y__3 100\nR2 Y__3 Y 50\nR3 Y Y__2 25\n"
                    "R5 Y_N Y_N__1 10\nC1 Y__2 VSS 1f\nC2 Y_N VSS 1f\n.ends\n")
    parasitics = balance.read_parasitics(path, AND2.name)
    print(f"Y__1 to Y {wire_resistance(parasitics, 'Y__1', 'Y'):g} ohms")
    assert wire_resistance(parasitics, "Y__1", "Y") == pytest.approx(100.0)
    assert wire_resistance(parasitics, "Y__2", "Y__1") == pytest.approx(125.0)
    with pytest.raises(AssertionError, match="no resistor path joins Y__1 to Y_N"):
        wire_resistance(parasitics, "Y__1", "Y_N")
    with pytest.raises(AssertionError, match="no resistor path joins Y__1 to VSS"):
        wire_resistance(parasitics, "Y__1", "VSS")


@pytest.fixture(scope="module")
def bare_times(tmp_path_factory):
    """Run the bare pfet and nfet with the load step of the last two table columns."""
    grid = liberty.grid_of(VALUES.characterise)
    added = grid.loads[-1] - grid.loads[-2]
    extracted = ROOT / "build" / "extracted" / f"{AND2.name}.spice"
    pfet_drain, pfet_source = output_wires(extracted, "Y", "pfet", "VDD")
    nfet_drain, nfet_source = output_wires(extracted, "Y", "nfet", "VSS")
    print(f"Y pfet wires {pfet_drain:.1f} and {pfet_source:.1f} ohms, nfet {nfet_drain:.1f} and {nfet_source:.1f} ohms")
    deck = tmp_path_factory.mktemp("bare") / "bare.sp"
    deck.write_text(BARE_DECK.format(process=TT.process, temp=TT.temp, vdd=TT.vdd, pfet=SIZES["w_out_p"],
                                     nfet=SIZES["w_out_n"], load=added, half=TT.vdd / 2,
                                     pfet_drain=pfet_drain, pfet_source=pfet_source,
                                     nfet_drain=nfet_drain, nfet_source=nfet_source))
    print(f"running {deck} with {added:g} fF")
    program = ngspice.program()
    times = offsets.run_deck(program, deck, ["charge", "discharge"])
    return added, times


@pytest.mark.parametrize("edge, device", [("cell_rise", "charge"), ("cell_fall", "discharge")])
def test_load_step_matches_the_bare_output_device(bare_times, edge, device):
    # At the two largest loads the output device is fully on for most of
    # the edge, so the delay that the last load step adds is the time the
    # bare output device takes to move that load from its rail to VDD/2,
    # through the drain and source wires of the extracted netlist. The pfet
    # (rise) is about 2.8 times slower than the nfet (fall) here, so a
    # swapped edge misses by far more than 15 %, as does a factor of 2. The
    # fall agrees less closely, since dy rises slowly and the nfet gate lags.
    added, times = bare_times
    _, grid, cells = liberty.read(TYPICAL)
    middle = len(grid.slews) // 2
    last = len(grid.loads) - 1
    for timing in cells["kirpa_and2_1"].timings:
        if edge not in timing.tables:
            continue
        table = timing.tables[edge]
        step = table[(middle, last)] - table[(middle, last - 1)]
        print(f"{timing.output} from {timing.related} {edge}: the last {added:g} fF adds {step * 1000:.1f} ps, "
              f"the bare device takes {times[device] * 1000:.1f} ps")
        assert step == pytest.approx(times[device], rel=0.15)


def pin_runs(cell):
    """Return the pin runs of the CI plan."""
    return [run for run in characterise.plan_runs(cell, VALUES.characterise, "ci") if run.kind == "pin"]


def measure_pins(program, folder, cell_netlist):
    """Run the pin runs on one netlist and return pin -> capacitance in fF."""
    runs = pin_runs(AND2)
    windows = {}
    folder.mkdir(parents=True)
    deck = characterise.Deck(AND2, TT, folder / "pins.sp", runs)
    deck.path.write_text(characterise.deck_text(AND2, TT, VALUES.characterise, VALUES.bench, cell_netlist,
                                                runs, windows))
    results = characterise.parse_log(characterise.run_deck(program, deck), runs)
    return {run.pin: sum(characterise.capacitance(run, results[run.number], TT.vdd)) / 2 for run in runs}


def test_known_capacitor_on_a_pin(tmp_path):
    # A linear capacitor to ground takes C x VDD on each edge, so the
    # charge-over-swing measure must grow by exactly its value on that pin
    # and leave the others alone.
    plain = characterise.extracted(AND2, ROOT / "build" / "extracted")
    text = plain.read_text()
    end = text.lower().index(".ends")
    loaded = tmp_path / "kirpa_and2_1.spice"
    loaded.write_text(text[:end] + f"Cknown A VSS {KNOWN:g}f\n" + text[end:])

    program = ngspice.program()
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(measure_pins, program, tmp_path / "plain", plain)
        second = pool.submit(measure_pins, program, tmp_path / "loaded", loaded.resolve())
        without, with_known = first.result(), second.result()
    for pin in without:
        print(f"{pin}: {without[pin]:.3f} fF, {with_known[pin]:.3f} fF with {KNOWN:g} fF on A")
    assert with_known["A"] - without["A"] == pytest.approx(KNOWN, rel=0.02)
    for pin in ("A_N", "B", "B_N"):
        assert with_known[pin] == pytest.approx(without[pin], abs=0.05)
