"""KIRPA early-evaluation bench."""

# One transient per cell and corner: warm-up cycles, then a de Bruijn
# sequence of the cell's complete input vectors, so that every vector
# follows every vector once (64 measured cycles for the carry). Cycle c
# starts with CLK low and CLK rises at its middle. Every pair but CI rises
# with CLK, the CI pair rises the corner's rise offset r after CLK, as it
# does in the adder, and every rail falls the corner's fall offset after
# the next CLK fall. Each output carries the spec load.
#
# In every measured cycle the bench takes the time from the CLK rise to the
# rise of the output rail that the vector selects, both at 50 % of VDD. A
# vector evaluates early for an output when the output's function holds
# with the CI pair not yet arrived (both rails low). For the carry these
# are the vectors where A and B agree. On every other vector CI decides.
#
# Figures per output, in ps, OUT being co or co_n:
#   OUT_early_ps  latest rise over the cycles that evaluate early
#   OUT_late_ps   earliest rise over the cycles where CI decides
#   OUT_lead_ps   OUT_late_ps - OUT_early_ps
# The lead is thus the least over every pair of cycles: each early rise of
# the output comes at least this long before each rise that CI decides.
#
# The bench fails on an output on the wrong side of its threshold near the
# end of an evaluation or a precharge, on a rise that comes no later than
# the CLK rise or after the evaluation sample, and on a measure that failed.

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kirpa import dpdn, energy, netlist, ngspice
from kirpa import spec as spec_module

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "early.sp.in"

# True rail of the pair that arrives last
LATE = "CI"


class EarlyError(Exception):
    """A bench that cannot be written, run or read, or a cell that computes the wrong outputs."""


@dataclass(frozen=True)
class Deck:
    """One deck: a cell at a corner with the late pair rising r after CLK."""

    cell: dpdn.Cell
    corner: spec_module.Corner
    path: Path
    timing: energy.Timing
    vectors: tuple
    late: str
    load: float

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def measured(self):
        return range(self.timing.warmup, self.timing.cycles)

    def describe(self):
        return (f"{self.cell.name} {self.corner.name}, pair {self.late} rising "
                f"{self.timing.rises[self.late] * 1000:g} ps after CLK")


@dataclass(frozen=True)
class Rise:
    """The rise of one output in one measured cycle, delay from the CLK rise in ns."""

    cycle: int
    vector: dict
    previous: dict
    output: str
    delay: float
    early: bool

    def describe(self):
        kind = "early" if self.early else f"{LATE} decides"
        return (f"cycle {self.cycle:2d} {energy.describe(self.vector)} after {energy.describe(self.previous)}: "
                f"{self.output} rises {self.delay * 1000:7.1f} ps after CLK ({kind})")


def late_pair(cell):
    """Return the true rail of the late pair, failing when the cell has none."""
    if LATE not in {true for true, _ in cell.pairs}:
        raise EarlyError(f"{cell.name} has no pair {LATE}, which the bench lets arrive last")
    return LATE


def rising_output(cell, vector):
    """Return the one output whose function holds on a complete vector."""
    rising = [name for name, output in cell.outputs.items() if dpdn.evaluate(output.expression, vector)]
    if len(rising) != 1:
        raise EarlyError(f"{cell.name}: vector {energy.describe(vector)} raises "
                         f"{len(rising)} outputs, {' and '.join(rising) or 'none'}, where a dual-rail cell raises one")
    return rising[0]


def evaluates_early(cell, output, vector, late):
    """Return whether an output's function holds with the late pair not yet arrived."""
    waiting = dict(vector)
    for true, false in cell.pairs:
        if true == late:
            waiting[true] = waiting[false] = 0
    return dpdn.evaluate(cell.outputs[output].expression, waiting)


def arrival(cell, spec, corner):
    """Return the arrival case: the late pair rises the rise offset after CLK, the others with it."""
    late = late_pair(cell)
    rise = spec.bench.offsets[corner].rise
    return energy.Arrival(f"{late.lower()}_late", {true: rise if true == late else 0.0 for true, _ in cell.pairs},
                          late)


def deck_of(cell, corner, spec, path):
    """Return the deck of one corner at path, checking that its edges fit the cycle."""
    vectors, count = energy.vector_sequence(cell, spec.bench.warmup_cycles)
    case = arrival(cell, spec, corner.name)
    timing = energy.timing_of(spec, corner.name, spec.bench.offsets[corner.name].fall, count,
                              energy.rail_rises(cell, case))
    return Deck(cell, corner, Path(path), timing, vectors, case.late, spec.bench.load)


def cycle_start(deck, cycle):
    """Return the start of a cycle in ns, half a cycle before its CLK rise."""
    return cycle * deck.timing.cycle


def rise_measures(deck):
    """Return measure name -> (cycle, output) of the rising output in every measured cycle."""
    measures = {}
    for cycle in deck.measured:
        output = rising_output(deck.cell, deck.vectors[cycle])
        measures[f"rise{cycle}_{energy.node(output)}"] = (cycle, output)
    return measures


def clock_measure(cycle):
    """Return the name of the measure that times a cycle's CLK rise."""
    return f"clock{cycle}"


def measure_lines(deck):
    """Return the control lines that time the CLK and output rises and sample the outputs.

    Each crossing is searched from the start of its cycle, while CLK is
    still low, so that an output rising in precharge is caught as a rise
    before CLK instead of being passed over.
    """
    half = f"{deck.vdd / 2:g}"
    lines = []
    for cycle in deck.measured:
        start = energy.seconds(cycle_start(deck, cycle))
        lines.append(f"meas tran {clock_measure(cycle)} when v({energy.node(deck.cell.clock)})={half} "
                     f"rise=1 td={start}")
    for name, (cycle, output) in rise_measures(deck).items():
        start = energy.seconds(cycle_start(deck, cycle))
        lines.append(f"meas tran {name} when v({energy.node(output)})={half} rise=1 td={start}")
    for name, (_, output, at, _) in energy.output_measures(deck.cell, deck.timing).items():
        lines.append(f"meas tran {name} find v({energy.node(output)}) at={energy.seconds(at)}")
    return lines


def measure_names(deck):
    """Return every measure name of the deck."""
    names = [clock_measure(cycle) for cycle in deck.measured]
    return names + list(rise_measures(deck)) + list(energy.output_measures(deck.cell, deck.timing))


def deck_text(deck, cell_netlist, header):
    """Return the deck text of one corner."""
    cell, timing, vdd = deck.cell, deck.timing, deck.vdd
    values = {
        "CELL": cell.name,
        "CORNER": deck.corner.name,
        "LATE": deck.late,
        "ARRIVAL": ", ".join(f"{rail} {rise * 1000:g} ps" for rail, rise in timing.rises.items()),
        "FALL": f"{timing.fall * 1000:g} ps",
        "MODELS": energy.models(deck.corner, header),
        "NETLIST": str(cell_netlist),
        "VDD": f"{vdd:g}",
        "CLOCK_DELAY": energy.seconds(timing.cycle / 2 - timing.ramp / 2),
        "RAMP": energy.seconds(timing.ramp),
        "CLOCK_WIDTH": energy.seconds(timing.cycle / 2 - timing.ramp),
        "CYCLE": energy.seconds(timing.cycle),
        "SOURCES": "\n".join(f"{energy.source(rail)} {energy.node(rail)} 0 "
                             f"pwl({energy.rail_points(timing, deck.vectors, rail, vdd)})" for rail in cell.rails),
        "PORTS": " ".join(energy.node(port) for port in cell.ports),
        "LOADS": "\n".join(f"c_{output.lower()} {energy.node(output)} 0 {deck.load:g}f" for output in cell.outputs),
        "STEP": energy.seconds(timing.max_step),
        "STOP": energy.seconds(timing.stop),
        "MEASURES": "\n".join(measure_lines(deck)),
    }
    try:
        return ngspice.fill(TEMPLATE, values)
    except ngspice.NgspiceError as error:
        raise EarlyError(str(error)) from None


def write_deck(cell, corner, spec, cell_netlist, folder, header=None):
    """Write the deck of one corner into its own folder and return it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = deck_of(cell, corner, spec, folder / "early.sp")
    deck.path.write_text(deck_text(deck, cell_netlist, header))
    return deck


def delay_of(deck, cycle, output, clock, rise):
    """Return the delay in ns from the CLK rise to an output rise, both given in s.

    The rise must come after the CLK rise and no later than the evaluation
    sample, since a later crossing belongs to another cycle. The times are
    compared to the fs, so that a rise printed at the sample time counts as
    at it.
    """
    clock, rise = round(clock * 1e9, 6), round(rise * 1e9, 6)
    sample = round(deck.timing.evaluation_sample(cycle), 6)
    if rise <= clock:
        raise EarlyError(f"{deck.describe()}: cycle {cycle}: {output} rises at {rise:.4f} ns, "
                         f"no later than CLK at {clock:.4f} ns")
    if rise > sample:
        raise EarlyError(f"{deck.describe()}: cycle {cycle}: {output} rises at {rise:.4f} ns, "
                         f"after the evaluation sample at {sample:.4f} ns")
    return rise - clock


def parse_log(deck, text, settings):
    """Return the rise of every measured cycle from a deck's log, checking every output sample."""
    try:
        values = energy.parse_log(text, measure_names(deck))
        energy.check_outputs(deck, values, settings)
    except energy.EnergyError as error:
        raise EarlyError(f"{deck.describe()}: {error}") from None

    # Time each rise from its own CLK rise
    rises = []
    for name, (cycle, output) in rise_measures(deck).items():
        vector = deck.vectors[cycle]
        delay = delay_of(deck, cycle, output, values[clock_measure(cycle)], values[name])
        rises.append(Rise(cycle, vector, deck.vectors[cycle - 1], output, delay,
                          evaluates_early(deck.cell, output, vector, deck.late)))
    return rises


def figures(cell, rises):
    """Return figure name -> value in ps: per output the latest early rise, the earliest late rise, and the lead."""
    chosen = {}
    for output in cell.outputs:
        early_delays = [rise.delay for rise in rises if rise.output == output and rise.early]
        late_delays = [rise.delay for rise in rises if rise.output == output and not rise.early]
        if not early_delays:
            raise EarlyError(f"no measured cycle raises {output} early")
        if not late_delays:
            raise EarlyError(f"no measured cycle raises {output} with {LATE} deciding")
        prefix = energy.node(output)
        chosen[f"{prefix}_early_ps"] = max(early_delays) * 1000
        chosen[f"{prefix}_late_ps"] = min(late_delays) * 1000
        chosen[f"{prefix}_lead_ps"] = chosen[f"{prefix}_late_ps"] - chosen[f"{prefix}_early_ps"]
    return chosen


def run_deck(program, deck, settings):
    """Run one deck and return its rises."""
    try:
        status, log, text = ngspice.run(program, deck.path)
    except OSError as error:
        raise EarlyError(f"{deck.describe()}: cannot read the ngspice log: {error}") from None
    if status != 0:
        raise EarlyError(f"{deck.describe()}: ngspice exited with status {status}, see {netlist.shown(log)}")
    try:
        return parse_log(deck, text, settings)
    except EarlyError as error:
        raise EarlyError(f"{error}, see {netlist.shown(log)}") from None


def main(argv=None):
    """Run the early-evaluation bench of one cell and return the exit status."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.early", description=__doc__)
    parser.add_argument("cell_dir", help="cell folder holding cell.toml")
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help="corner to run; the sign-off's SIGNOFF_CORNER, else every CI corner of the spec")
    parser.add_argument("--spec", default=str(ROOT / "spec" / "kirpa.toml"), help="spec file")
    parser.add_argument("--netlist", help="cell netlist; SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    parser.add_argument("--work", help="folder for the decks; SIGNOFF_DIR, else build/early")
    arguments = parser.parse_args(argv)

    def report(line):
        print(f"early: {line}", file=sys.stderr, flush=True)

    started = time.monotonic()
    try:
        # Read the spec, the cell with its late pair, and the netlist
        spec = spec_module.load(arguments.spec)
        cell = dpdn.load_cell(arguments.cell_dir)
        late_pair(cell)
        signoff = os.environ.get("SIGNOFF_CORNER")
        names = arguments.corner or ([signoff] if signoff else
                                     [name for name, corner in spec.corners.items() if corner.ci])
        corners = [energy.corner_of(spec, name) for name in names]
        header = energy.signoff_file("SIGNOFF_HEADER") if signoff else None
        cell_netlist = energy.extracted(cell, arguments.netlist or
                                        (energy.signoff_file("SIGNOFF_NETLIST") if signoff else None))
        work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "early")
        program = ngspice.program()
        report(f"{cell.name} from {netlist.shown(cell_netlist)}, models from {header or 'the kit library'}")

        # Write one deck per corner
        decks = [write_deck(cell, corner, spec, cell_netlist, work / cell.name / corner.name, header)
                 for corner in corners]
        for deck in decks:
            report(f"{deck.corner.name}: wrote {netlist.shown(deck.path)}, {deck.describe()}")

        # Run the corners in parallel and print each corner's rises and figures in order
        with ThreadPoolExecutor(max_workers=spec.bench.workers) as pool:
            jobs = [pool.submit(run_deck, program, deck, spec.bench) for deck in decks]
            for deck, job in zip(decks, jobs):
                rises = job.result()
                report(f"{deck.corner.name}: done after {time.monotonic() - started:.1f} s")
                for rise in rises:
                    report(f"{deck.corner.name} {rise.describe()}")
                prefix = f"{deck.corner.name}: " if len(decks) > 1 else ""
                for name, value in figures(cell, rises).items():
                    print(f"{prefix}{name} = {value:.6g}", flush=True)
    except (EarlyError, energy.EnergyError, ngspice.NgspiceError, spec_module.SpecError,
            dpdn.DpdnError) as error:
        print(f"early: error: {error}", file=sys.stderr)
        return 1

    report(f"done after {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
