"""KIRPA input offset measurement."""

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from kirpa import netlist, ngspice
from kirpa import spec as spec_module

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "offsets.sp.in"
NETLIST = ROOT / "build" / "extracted" / "kirpa_and2_1.spice"

# Vectors A,B in cycle order, and the rail that rises in each
VECTORS = ("00", "01", "10", "11")
RAILS = {"00": "y_n", "01": "y_n", "10": "y_n", "11": "y"}

# One ngspice run per corner, each on one thread
WORKERS = 3

ROUNDING_PS = 5

# Exit status of --check when the spec's offsets must be renewed
STALE = 3



class OffsetError(Exception):
    """A bench that cannot be written, run or read."""


@dataclass(frozen=True)
class Result:
    """Measured delays of one corner, in ns."""

    corner: str
    rise_input: float
    fall_input: float
    delays: dict

    @property
    def rise(self):
        return slowest(self.delays, "rise")

    @property
    def fall(self):
        return slowest(self.delays, "fall")


def measure_names():
    """Return the measure names of the deck in order."""
    return [f"{edge}_{vector}_{RAILS[vector]}" for vector in VECTORS for edge in ("rise", "fall")]


def ps(value_ns):
    """Format a time in ns as an ngspice value in ps, to the fs."""
    text = f"{value_ns * 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}p"


def rail_points(vector_bits, bench, offsets, vdd):
    """Return the PWL points of one input rail, high in the cycles listed."""
    cycle, ramp = bench.cycle, bench.ramp
    points = [(0.0, 0.0)]
    for index, high in enumerate(vector_bits):
        if not high:
            continue

        # Rise after the CLK rise, fall after the next CLK fall
        rise = index * cycle + cycle / 2 + offsets.rise
        fall = (index + 1) * cycle + offsets.fall
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    return " ".join(f"{ps(t)} {v:g}" for t, v in points)


def check_offsets(corner, bench, offsets):
    """Fail when the input edges do not fit inside their half cycles."""
    half, ramp = bench.cycle / 2, bench.ramp
    if offsets.rise + ramp > half + offsets.fall:
        raise OffsetError(f"{corner}: rise offset {ps(offsets.rise)} leaves the inputs no time high before they fall")
    if offsets.fall + ramp / 2 > half:
        raise OffsetError(f"{corner}: fall offset {ps(offsets.fall)} reaches into the next evaluation")


def measures(corner, bench):
    """Return the .meas lines of the deck."""
    threshold = f"{corner.vdd / 2:g}"
    cycle = bench.cycle
    lines = []
    for index, vector in enumerate(VECTORS):
        rail = RAILS[vector]

        # Count edges from the start of the cycle, and the fall from after the CLK rise
        start = index * cycle
        after_rise = start + cycle / 2 + bench.ramp
        lines.append(
            f".meas tran rise_{vector}_{rail} trig v(clk) val={threshold} td={ps(start)} rise=1 "
            f"targ v({rail}) val={threshold} td={ps(start)} rise=1"
        )
        lines.append(
            f".meas tran fall_{vector}_{rail} trig v(clk) val={threshold} td={ps(after_rise)} fall=1 "
            f"targ v({rail}) val={threshold} td={ps(after_rise)} fall=1"
        )
    return "\n".join(lines)


def deck_text(corner, bench, offsets, cell_netlist, load=None):
    """Return the bench deck of one corner. A load in fF replaces the spec load."""
    check_offsets(corner.name, bench, offsets)
    rails = {
        "A": [vector[0] == "1" for vector in VECTORS],
        "B": [vector[1] == "1" for vector in VECTORS],
    }
    values = {
        "CORNER": corner.name,
        "PROCESS": corner.process,
        "NETLIST": str(cell_netlist),
        "TEMP": f"{corner.temp:g}",
        "VDD": f"{corner.vdd:g}",
        "CLOCK_DELAY": ps(bench.cycle / 2 - bench.ramp / 2),
        "RAMP": ps(bench.ramp),
        "CLOCK_WIDTH": ps(bench.cycle / 2 - bench.ramp),
        "CYCLE": ps(bench.cycle),
        "A": rail_points(rails["A"], bench, offsets, corner.vdd),
        "A_N": rail_points([not high for high in rails["A"]], bench, offsets, corner.vdd),
        "B": rail_points(rails["B"], bench, offsets, corner.vdd),
        "B_N": rail_points([not high for high in rails["B"]], bench, offsets, corner.vdd),
        "LOAD": f"{bench.load if load is None else load:g}f",
        "STEP": ps(bench.max_step),
        "STOP": ps(len(VECTORS) * bench.cycle + bench.cycle / 2),
        "MEASURES": measures(corner, bench),
    }

    try:
        return ngspice.fill(TEMPLATE, values)
    except ngspice.NgspiceError as error:
        raise OffsetError(str(error)) from None


def parse_measures(text, names):
    """Return measure name -> delay in ns from ngspice output."""
    try:
        return {name: seconds * 1e9 for name, seconds in ngspice.measures(text, names).items()}
    except ngspice.NgspiceError as error:
        raise OffsetError(str(error)) from None


def slowest(delays, edge):
    """Return (name, delay) of the slowest measure of one edge."""
    chosen = [(name, delay) for name, delay in delays.items() if name.startswith(edge + "_")]
    if not chosen:
        raise OffsetError(f"no {edge} measure")
    return max(chosen, key=lambda item: item[1])


def rounded(value_ns):
    """Round a delay in ns to the 5 ps grid, half up, in ps."""
    # Round to the fs first, so that 0.2325 ns counts as exactly half way
    picoseconds = round(value_ns * 1000, 3)
    return int(math.floor(picoseconds / ROUNDING_PS + 0.5)) * ROUNDING_PS


def extracted(path=NETLIST):
    """Return the extracted AND2 netlist, which the sign-off command writes."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"{path} is missing; write it with signoff extract signoff/kirpa.toml kirpa_and2_1")
    if ".subckt kirpa_and2_1 " not in path.read_text().lower():
        raise OffsetError(f"{path} holds no kirpa_and2_1 subcircuit")
    return path.resolve()


def measuring_offsets(spec, name):
    """Return the input edges of the measuring deck.

    The measured cell stands first in a chain, so its inputs rise with CLK.
    A rise offset taken from a cell whose inputs rise late would grow by
    one cell delay on every pass and never settle. The fall offset is the
    spec's own, since a cell's precharge hardly depends on its inputs.
    """
    return spec_module.Offsets(rise=0.0, fall=spec.bench.offsets[name].fall)


def write_deck(spec, name, folder, cell_netlist, load=None):
    """Write the deck of one corner into folder/NAME/ and return its path."""
    corner_folder = Path(folder) / name
    corner_folder.mkdir(parents=True, exist_ok=True)
    deck = corner_folder / "offsets.sp"
    deck.write_text(deck_text(spec.corners[name], spec.bench, measuring_offsets(spec, name), cell_netlist, load))
    return deck


def run_deck(program, deck, names=None):
    """Run one deck in ngspice batch mode and return measure name -> delay in ns."""
    status, log, text = ngspice.run(program, deck)
    if status != 0:
        raise OffsetError(f"ngspice exited with status {status}, see {netlist.shown(log)}")
    try:
        return parse_measures(text, names or measure_names())
    except OffsetError as error:
        raise OffsetError(f"{error}, see {netlist.shown(log)}") from None


def measure_corner(spec, name, program, deck, limit):
    """Run one corner and check that each delay lies inside its half cycle."""
    delays = run_deck(program, deck)
    for measure, delay in delays.items():
        if not 0 < delay < limit:
            raise OffsetError(f"{name}: measure {measure} = {delay * 1000:.1f} ps lies outside the half cycle")
    offsets = measuring_offsets(spec, name)
    return Result(name, offsets.rise, offsets.fall, delays)


def report(result):
    """Print the delays of one corner."""
    name = result.corner
    print(f"offsets: {name}: inputs rise {result.rise_input * 1000:g} ps and fall "
          f"{result.fall_input * 1000:g} ps after CLK")
    for measure, delay in result.delays.items():
        print(f"offsets: {name}:   {measure:<14} {delay * 1000:7.1f} ps")
    for edge in ("rise", "fall"):
        measure, delay = getattr(result, edge)
        print(f"offsets: {name}: {edge} offset {delay * 1000:.1f} ps, from {measure}")

    # Show how much of the rise the cell adds after its own inputs
    print(f"offsets: {name}: the cell adds {(result.rise[1] - result.rise_input) * 1000:.1f} ps "
          f"to its input rise offset")


def toml_lines(results):
    """Return the [bench.offsets.CORNER] tables, rounded to 5 ps."""
    lines = []
    for result in results:
        lines += [
            f"[bench.offsets.{result.corner}]",
            f'rise = "{rounded(result.rise[1])} ps"',
            f'fall = "{rounded(result.fall[1])} ps"',
            "",
        ]
    return "\n".join(lines)


def stale(spec, results):
    """Return a line for each spec offset that lies more than the rounding step from its measured value."""
    lines = []
    for result in results:
        for edge in ("rise", "fall"):
            wanted = getattr(spec.bench.offsets[result.corner], edge)
            measured = getattr(result, edge)[1]
            if abs(measured - wanted) * 1000 > ROUNDING_PS + 1e-6:
                lines.append(f"{result.corner} {edge}: the spec holds {wanted * 1000:g} ps, "
                             f"the cell gives {measured * 1000:.1f} ps")
    return lines


def main(argv=None):
    """Measure the offsets per corner and return the exit status."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.offsets", description=__doc__)
    parser.add_argument("--corner", action="append", metavar="NAME", help="corner to run, all when not given")
    parser.add_argument("--spec", default="spec/kirpa.toml", help="spec file")
    parser.add_argument("--out", default="build/offsets", help="folder for the decks and logs")
    parser.add_argument("--netlist", default=str(NETLIST), help="extracted netlist of kirpa_and2_1")
    parser.add_argument("--check", action="store_true",
                        help=f"exit {STALE} when a spec offset lies more than {ROUNDING_PS} ps from its measured value")
    arguments = parser.parse_args(argv)

    # Read the spec and prepare the decks
    try:
        spec = spec_module.load(arguments.spec)
        names = arguments.corner or list(spec.corners)
        unknown = [name for name in names if name not in spec.corners]
        if unknown:
            raise OffsetError(f"unknown corner {', '.join(unknown)}, the spec has {', '.join(spec.corners)}")
        program = ngspice.program()
        cell_netlist = extracted(arguments.netlist)
        print(f"offsets: cell from {netlist.shown(cell_netlist)}")
        decks = {}
        for name in names:
            decks[name] = write_deck(spec, name, arguments.out, cell_netlist)
            print(f"offsets: {name}: wrote {netlist.shown(decks[name])}")
    except (OffsetError, ngspice.NgspiceError, spec_module.SpecError, netlist.NetlistError) as error:
        print(f"offsets: error: {error}", file=sys.stderr)
        return 1

    # Run the corners, reporting each as it finishes
    results = {}
    failed = []
    limit = spec.bench.cycle / 2
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        started = time.monotonic()
        jobs = {pool.submit(measure_corner, spec, name, program, decks[name], limit): name for name in names}
        for job in as_completed(jobs):
            name = jobs[job]
            try:
                results[name] = job.result()
            except OffsetError as error:
                print(f"offsets: {name}: error: {error}", file=sys.stderr)
                failed.append(name)
                continue
            print(f"offsets: {name}: ngspice done after {time.monotonic() - started:.1f} s")
            report(results[name])

    if failed:
        print(f"offsets: error: {len(failed)} of {len(names)} corners failed: {', '.join(failed)}", file=sys.stderr)
        return 1

    print(f"offsets: spec lines, rounded to {ROUNDING_PS} ps")
    print(toml_lines([results[name] for name in names]), end="")

    # Stop a rebuild while the spec's offsets are stale
    if arguments.check:
        lines = stale(spec, [results[name] for name in names])
        for line in lines:
            print(f"offsets: {line}", file=sys.stderr)
        if lines:
            print(f"offsets: error: renew the offsets: copy the spec lines above into [bench.offsets] of "
                  f"{arguments.spec}, keeping each falls list, and measure again", file=sys.stderr)
            return STALE
        print(f"offsets: every spec offset lies within {ROUNDING_PS} ps of its measured value")
    return 0


if __name__ == "__main__":
    sys.exit(main())
