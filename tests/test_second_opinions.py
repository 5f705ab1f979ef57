"""Second opinions on the characterised delays and pin capacitances."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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
.options klu
.tran 1p 2n 0 1p uic
.meas tran charge trig at=0 targ v(up) val={half:g} rise=1
.meas tran discharge trig at=0 targ v(down) val={half:g} fall=1
.control
set num_threads=1
.endc
.end
"""


@pytest.fixture(scope="module")
def bare_times(tmp_path_factory):
    """Run the bare pfet and nfet with the load step of the last two table columns."""
    grid = liberty.grid_of(VALUES.characterise)
    added = grid.loads[-1] - grid.loads[-2]
    extracted = ROOT / "build" / "extracted" / f"{AND2.name}.spice"
    pfet_drain, pfet_source = balance.device_wires(extracted, AND2.name, "Y", "pfet", "VDD")
    nfet_drain, nfet_source = balance.device_wires(extracted, AND2.name, "Y", "nfet", "VSS")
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
