"""KIRPA energy bench."""

# One transient per cell, corner and fall offset: warm-up cycles, then a
# de Bruijn sequence of the cell's complete input vectors, so that every
# ordered pair of vectors follows once. Cycle c starts with CLK low, CLK
# rises at its middle, the rails of its vector rise the rise offset after
# CLK and fall the fall offset after the next CLK fall.
#
# Energy of a cycle, in fJ, all taken from the start of a CLK ramp:
#   supply  VDD x the charge from VDD, from one CLK rise to the next
#   inputs  VDD x the charge each rail source delivers from its rise to its fall
#   clock   VDD x the charge the CLK source delivers from its rise to its fall
# Over a whole cycle an ideal source takes back what it gave, so the input
# and CLK terms are taken from rise to fall, which is what a driver on the
# same supply draws. The rows bind the total with every term in.

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from kirpa import dpdn, netlist, ngspice, raw
from kirpa import spec as spec_module

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "energy.sp.in"
EXTRACTED = ROOT / "build" / "extracted"

# Figures whose worst over the fall sweep is the largest
FIGURES = ("mean_fj", "spread_fj", "ned_pct", "nsd_pct", "ned_pct_no_clock", "nsd_pct_no_clock",
           "clock_fj", "input_fj", "input_ratio", "numpy_difference_pct")


class EnergyError(Exception):
    """A bench that cannot be written, run or read, or a cell that computes the wrong outputs."""


@dataclass(frozen=True)
class Timing:
    """Edge times of the bench in ns."""

    cycle: float
    ramp: float
    rise: float
    fall: float
    sample_before: float
    max_step: float
    warmup: int
    count: int

    @property
    def cycles(self):
        return self.warmup + self.count

    @property
    def stop(self):
        return self.clock_rise(self.cycles) + 2 * self.max_step

    def clock_rise(self, cycle):
        return cycle * self.cycle + self.cycle / 2 - self.ramp / 2

    def clock_fall(self, cycle):
        return (cycle + 1) * self.cycle - self.ramp / 2

    def input_rise(self, cycle):
        return cycle * self.cycle + self.cycle / 2 + self.rise - self.ramp / 2

    def input_fall(self, cycle):
        return (cycle + 1) * self.cycle + self.fall - self.ramp / 2

    def evaluation_sample(self, cycle):
        return self.clock_fall(cycle) - self.sample_before

    def precharge_sample(self, cycle):
        return self.clock_rise(cycle + 1) - self.sample_before


@dataclass(frozen=True)
class Window:
    """One integration window of one source, times in ns."""

    cycle: int
    term: str
    source: str
    start: float
    end: float

    @property
    def measure(self):
        return f"e{self.cycle}_{self.term}"


@dataclass(frozen=True)
class Deck:
    """One written deck: a cell at a corner and one fall offset."""

    cell: dpdn.Cell
    corner: str
    vdd: float
    path: Path
    timing: Timing
    vectors: tuple
    loads: dict
    clock_load: float

    @property
    def raw(self):
        return self.path.with_suffix(".raw")

    def describe(self):
        return f"{self.cell.name} {self.corner}, inputs falling {self.timing.fall * 1000:g} ps after CLK"


@dataclass(frozen=True)
class Cycle:
    """Energy terms of one measured cycle in fJ."""

    index: int
    vector: dict
    previous: dict
    supply: float
    clock: float
    inputs: dict

    @property
    def total(self):
        return self.supply + self.clock + sum(self.inputs.values())

    @property
    def without_clock(self):
        return self.total - self.clock

    def terms(self):
        return {"supply": self.supply, "clock": self.clock, **{f"in_{rail.lower()}": value
                                                                 for rail, value in self.inputs.items()}}


@dataclass(frozen=True)
class Result:
    """Cycles and figures of one deck."""

    deck: Deck
    cycles: list
    figures: dict = field(default_factory=dict)


def de_bruijn(symbols):
    """Return a cyclic sequence over range(symbols) in which every ordered pair follows once."""
    if symbols < 1:
        raise EnergyError("a de Bruijn sequence needs at least one symbol")
    sequence = []
    word = [0] * 3

    # Concatenate the Lyndon words of length 1 and 2 in order
    def extend(position, period):
        if position > 2:
            if 2 % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[position] = word[position - period]
        extend(position + 1, period)
        for symbol in range(word[position - period] + 1, symbols):
            word[position] = symbol
            extend(position + 1, position)

    extend(1, 1)
    return sequence


def vector_sequence(cell, warmup):
    """Return the complete vectors in cycle order: warm-up cycles, then the de Bruijn sequence."""
    vectors = list(dpdn.vectors(cell.pairs))
    order = de_bruijn(len(vectors))
    if warmup > len(order):
        raise EnergyError(f"{warmup} warm-up cycles exceed the {len(order)} cycles of the sequence")

    # Repeat the tail, so that the first measured cycle follows its cyclic predecessor
    return tuple(vectors[index] for index in order[len(order) - warmup:] + order), len(order)


def seconds(value_ns):
    """Format a time in ns as seconds for ngspice."""
    return f"{value_ns * 1e-9:.9g}"


def node(name):
    return name.lower()


def source(name):
    return f"v_{name.lower()}"


def describe(vector):
    """Format a vector as A=1 A_N=0."""
    return " ".join(f"{rail}={value}" for rail, value in vector.items())


def timing_of(spec, corner, fall, count):
    """Return the bench timing at one corner and fall offset, checking that the edges fit."""
    bench = spec.bench
    offsets = bench.offsets[corner]
    timing = Timing(bench.cycle, bench.ramp, offsets.rise, fall, bench.sample_before, bench.max_step,
                    bench.warmup_cycles, count)
    half = bench.cycle / 2
    if fall + bench.ramp > half + offsets.rise:
        raise EnergyError(f"{corner}: fall offset {fall * 1000:g} ps meets the next rise of the inputs")
    if offsets.rise + bench.ramp > half + fall:
        raise EnergyError(f"{corner}: rise offset {offsets.rise * 1000:g} ps leaves the inputs no time high")
    if offsets.rise + bench.ramp / 2 + bench.sample_before > half:
        raise EnergyError(f"{corner}: rise offset {offsets.rise * 1000:g} ps leaves no time to sample the outputs")
    return timing


def rail_points(timing, vectors, rail, vdd):
    """Return the PWL points of one rail, high in the cycles whose vector sets it."""
    points = [(0.0, 0.0)]
    for cycle, vector in enumerate(vectors):
        if vector[rail]:
            rise, fall = timing.input_rise(cycle), timing.input_fall(cycle)
            points += [(rise, 0.0), (rise + timing.ramp, vdd), (fall, vdd), (fall + timing.ramp, 0.0)]
    return " ".join(f"{seconds(t)} {v:.6g}" for t, v in points)


def windows(cell, timing, shift=0.0):
    """Return the integration windows of every measured cycle; shift moves the supply windows."""
    chosen = []
    for cycle in range(timing.warmup, timing.cycles):
        start = timing.clock_rise(cycle) + shift
        chosen.append(Window(cycle, "supply", cell.supply, start, start + timing.cycle))
        chosen.append(Window(cycle, "clock", cell.clock, timing.clock_rise(cycle), timing.clock_fall(cycle)))
        for rail in cell.rails:
            chosen.append(Window(cycle, f"in_{rail.lower()}", rail, timing.input_rise(cycle), timing.input_fall(cycle)))
    return chosen


def output_measures(cell, timing):
    """Return measure name -> (cycle, output, sample time, phase) for every cycle."""
    measures = {}
    for cycle in range(timing.cycles):
        for output in cell.outputs:
            measures[f"o{cycle}_{output.lower()}"] = (cycle, output, timing.evaluation_sample(cycle), "evaluation")
            measures[f"p{cycle}_{output.lower()}"] = (cycle, output, timing.precharge_sample(cycle), "precharge")
    return measures


def running_charge(name):
    """Return the name of a source's running charge vector in the deck."""
    return f"q_{name.lower()}"


def measure_lines(cell, timing):
    """Return the control lines that read the windows and sample the outputs.

    Each window's charge is the difference of the source's running
    integral at its two ends. The deck does not use meas integ, which
    applies Simpson's rules wherever steps are even and so misreads the
    corners of straight-ramp edges, by up to 1 % of a known capacitor's
    charge at a 5 ps step. The running integral of integ() is the
    trapezoid rule, which keeps the charge that the simulator's
    trapezoidal method conserves.
    """
    lines = [f"let {running_charge(name)} = integ(i({source(name)}))"
             for name in (cell.supply, cell.clock, *cell.rails)]
    for window in windows(cell, timing):
        for name, at in ((f"{window.measure}_from", window.start), (f"{window.measure}_to", window.end)):
            lines.append(f"meas tran {name} find {running_charge(window.source)} at={seconds(at)}")
    for name, (_, output, at, _) in output_measures(cell, timing).items():
        lines.append(f"meas tran {name} find v({node(output)}) at={seconds(at)}")
    return lines


def measure_names(cell, timing):
    """Return every measure name of the deck."""
    names = [f"{window.measure}_{end}" for window in windows(cell, timing) for end in ("from", "to")]
    return names + list(output_measures(cell, timing))


def window_charges(cell, timing, values):
    """Return window measure -> charge in C from the running integrals at its ends."""
    return {window.measure: values[f"{window.measure}_to"] - values[f"{window.measure}_from"]
            for window in windows(cell, timing)}


def raw_vectors(cell):
    """Return the vectors that the deck writes to its raw file."""
    names = [f"v({node(cell.clock)})", *(f"v({node(output)})" for output in cell.outputs)]
    names += [f"i({source(name)})" for name in (cell.supply, cell.clock, *cell.rails)]
    return names


def models(corner, header):
    """Return the model lines: the sign-off's header, or the kit's combined library."""
    if header:
        return f".include {header}"
    return (f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}\n"
            f".temp {corner.temp:g}")


def deck_text(cell, corner, timing, vectors, cell_netlist, loads, clock_load, header, raw_name):
    """Return the deck of one cell, corner and fall offset."""
    vdd = corner.vdd
    load_lines = [f"c_{output.lower()} {node(output)} 0 {loads[output]:g}f" for output in cell.outputs]
    if clock_load:
        load_lines.append(f"c_clock_added {node(cell.clock)} 0 {clock_load:g}f")
    values = {
        "CELL": cell.name,
        "CORNER": corner.name,
        "FALL": f"{timing.fall * 1000:g} ps",
        "MODELS": models(corner, header),
        "NETLIST": str(cell_netlist),
        "VDD": f"{vdd:g}",
        "CLOCK_DELAY": seconds(timing.cycle / 2 - timing.ramp / 2),
        "RAMP": seconds(timing.ramp),
        "CLOCK_WIDTH": seconds(timing.cycle / 2 - timing.ramp),
        "CYCLE": seconds(timing.cycle),
        "SOURCES": "\n".join(f"{source(rail)} {node(rail)} 0 pwl({rail_points(timing, vectors, rail, vdd)})"
                             for rail in cell.rails),
        "PORTS": " ".join(node(port) for port in cell.ports),
        "LOADS": "\n".join(load_lines),
        "STEP": seconds(timing.max_step),
        "STOP": seconds(timing.stop),
        "MEASURES": "\n".join(measure_lines(cell, timing)),
        "RAW": raw_name,
        "VECTORS": " ".join(raw_vectors(cell)),
    }
    try:
        return ngspice.fill(TEMPLATE, values)
    except ngspice.NgspiceError as error:
        raise EnergyError(str(error)) from None


def write_deck(cell, corner, spec, cell_netlist, folder, fall, loads=None, clock_load=0.0, header=None):
    """Write the deck of one fall offset into its own folder. Loads in fF replace the spec load."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vectors, count = vector_sequence(cell, spec.bench.warmup_cycles)
    timing = timing_of(spec, corner.name, fall, count)
    chosen = {output: spec.bench.load for output in cell.outputs}
    for output, value in (loads or {}).items():
        if output not in chosen:
            raise EnergyError(f"{cell.name} has no output {output}")
        chosen[output] = value
    path = folder / "energy.sp"
    path.write_text(deck_text(cell, corner, timing, vectors, cell_netlist, chosen, clock_load, header,
                              "energy.raw"))
    return Deck(cell, corner.name, corner.vdd, path, timing, vectors, chosen, clock_load)


def parse_log(text, names):
    """Return measure name -> value from a deck's log, failing on any gap."""
    try:
        ngspice.check_models(text)
        if "deck done" not in text:
            raise EnergyError("the deck did not reach its end")
        return ngspice.measures(text, names)
    except ngspice.NgspiceError as error:
        raise EnergyError(str(error)) from None


def check_outputs(deck, values, settings):
    """Fail on the first cycle whose outputs differ from the cell's function."""
    high = deck.vdd * settings.output_high / 100
    low = deck.vdd * settings.output_low / 100
    for name, (cycle, output, _, phase) in output_measures(deck.cell, deck.timing).items():
        vector = deck.vectors[cycle]
        wanted = phase == "evaluation" and dpdn.evaluate(deck.cell.outputs[output].expression, vector)
        level = values[name]
        if (wanted and level < high) or (not wanted and level > low):
            raise EnergyError(
                f"{deck.describe()}: cycle {cycle}, vector {describe(vector)}: {output} = {level:.3f} V "
                f"near the end of {phase}, expected {'high' if wanted else 'low'}"
            )


def cycles_from(deck, charges):
    """Return the measured cycles from charge in C per window measure."""
    cycles = []
    scale = -deck.vdd * 1e15
    for cycle in range(deck.timing.warmup, deck.timing.cycles):
        def energy(term):
            return charges[f"e{cycle}_{term}"] * scale

        cycles.append(Cycle(
            index=cycle,
            vector=deck.vectors[cycle],
            previous=deck.vectors[cycle - 1],
            supply=energy("supply"),
            clock=energy("clock"),
            inputs={rail: energy(f"in_{rail.lower()}") for rail in deck.cell.rails},
        ))
    return cycles


def numpy_charges(deck, raw_file, shift=0.0):
    """Integrate every window from the raw file, returning measure name -> charge in C."""
    time_axis = raw_file.time
    charges = {}
    for window in windows(deck.cell, deck.timing, shift):
        current = raw_file.vector(f"i({source(window.source)})")
        charges[window.measure] = raw.integral(time_axis, current, window.start * 1e-9, window.end * 1e-9)
    return charges


def statistics(energies):
    """Return mean, spread, NED and NSD in fJ and % of a list of cycle energies."""
    values = numpy.asarray(energies, dtype=float)
    if values.size < 2:
        raise EnergyError("figures need at least two cycles")
    mean, largest = float(values.mean()), float(values.max())
    if mean <= 0 or largest <= 0:
        raise EnergyError(f"the cycle energies are not positive (mean {mean:.4g} fJ), so the windows are wrong")
    spread = largest - float(values.min())

    # Every ordered pair occurs once, so the cycles are the whole population
    sigma = float(values.std(ddof=0))
    return mean, spread, 100 * spread / largest, 100 * sigma / mean


def input_ratios(cell, cycles):
    """Return true rail -> larger over smaller mean charge of the pair's two rails when high."""
    ratios = {}
    for true_rail, false_rail in cell.pairs:
        means = []
        for rail in (true_rail, false_rail):
            taken = [cycle.inputs[rail] for cycle in cycles if cycle.vector[rail]]
            if not taken:
                raise EnergyError(f"rail {rail} is never high in the measured cycles")
            means.append(sum(taken) / len(taken))
        if min(means) <= 0:
            raise EnergyError(f"pair {true_rail}/{false_rail} takes no charge ({means[0]:.4g} and {means[1]:.4g} fJ)")
        ratios[true_rail] = max(means) / min(means)
    return ratios


def largest_difference(measured, integrated):
    """Return the largest difference of any term of any cycle, in % of that cycle's total energy."""
    worst = 0.0
    for first, second in zip(measured, integrated, strict=True):
        for term, value in first.terms().items():
            worst = max(worst, 100 * abs(second.terms()[term] - value) / abs(first.total))
    return worst


def figures_of(cell, cycles, numpy_difference):
    """Return the printed figures of one deck."""
    mean, spread, ned, nsd = statistics([cycle.total for cycle in cycles])
    _, _, ned_no_clock, nsd_no_clock = statistics([cycle.without_clock for cycle in cycles])
    ratios = input_ratios(cell, cycles)
    figures = {
        "mean_fj": mean,
        "spread_fj": spread,
        "ned_pct": ned,
        "nsd_pct": nsd,
        "ned_pct_no_clock": ned_no_clock,
        "nsd_pct_no_clock": nsd_no_clock,
        "clock_fj": sum(cycle.clock for cycle in cycles) / len(cycles),
        "input_fj": sum(sum(cycle.inputs.values()) for cycle in cycles) / len(cycles),
        "input_ratio": max(ratios.values()),
        "numpy_difference_pct": numpy_difference,
    }
    for rail, ratio in ratios.items():
        figures[f"input_ratio_{rail.lower()}"] = ratio
    return figures


def run_deck(program, deck, settings):
    """Run one deck, check its outputs, and return its cycles and figures."""
    status, log, text = ngspice.run(program, deck.path)
    if status != 0:
        raise EnergyError(f"{deck.describe()}: ngspice exited with status {status}, see {netlist.shown(log)}")
    try:
        values = parse_log(text, measure_names(deck.cell, deck.timing))
    except EnergyError as error:
        raise EnergyError(f"{deck.describe()}: {error}, see {netlist.shown(log)}") from None
    check_outputs(deck, values, settings)

    # Integrate the same windows again from the raw file
    cycles = cycles_from(deck, window_charges(deck.cell, deck.timing, values))
    try:
        integrated = cycles_from(deck, numpy_charges(deck, raw.read(deck.raw)))
    except raw.RawError as error:
        raise EnergyError(f"{deck.describe()}: {error}") from None
    return Result(deck, cycles, figures_of(deck.cell, cycles, largest_difference(cycles, integrated)))


def worst(results):
    """Return figure -> (largest value, fall offset in ns) over the results of one corner."""
    if not results:
        raise EnergyError("no fall offset was run")
    chosen = {}
    for result in results:
        for name, value in result.figures.items():
            if name not in chosen or value > chosen[name][0]:
                chosen[name] = (value, result.deck.timing.fall)
    return chosen


def figure_lines(results):
    """Return the "name = value" lines of one corner: each fall offset, then the worst."""
    lines = []
    for number, result in enumerate(results, start=1):
        lines.append(f"fall{number}_ps = {result.deck.timing.fall * 1000:g}")
        lines += [f"{name}_fall{number} = {value:.6g}" for name, value in result.figures.items()]
    lines += [f"{name} = {value:.6g}" for name, (value, _) in worst(results).items()]
    return lines


def cycle_lines(result):
    """Return one progress line per measured cycle."""
    lines = []
    for cycle in result.cycles:
        inputs = sum(cycle.inputs.values())
        lines.append(
            f"cycle {cycle.index:2d} {describe(cycle.vector)} after {describe(cycle.previous)}: "
            f"{cycle.total:8.3f} fJ (supply {cycle.supply:.3f}, clock {cycle.clock:.3f}, inputs {inputs:.3f})"
        )
    return lines


def extracted(cell, path=None):
    """Return the extracted netlist of the cell, from path or build/extracted."""
    path = Path(path) if path else EXTRACTED / f"{cell.name}.spice"
    if not path.is_file():
        raise EnergyError(f"{path} is missing; write it with signoff extract signoff/kirpa.toml {cell.name}")
    if f".subckt {cell.name.lower()} " not in path.read_text().lower():
        raise EnergyError(f"{path} holds no {cell.name} subcircuit")
    return path.resolve()


def signoff_file(variable):
    """Return a file that the sign-off names for its bench, failing when it names none."""
    value = os.environ.get(variable)
    if not value:
        raise EnergyError(f"the sign-off runs the bench but {variable} is not set")
    return value


def corner_of(spec, name):
    """Return a spec corner, checking the sign-off's supply when it names one."""
    if name not in spec.corners:
        raise EnergyError(f"unknown corner {name}, the spec has {', '.join(spec.corners)}")
    corner = spec.corners[name]
    given = os.environ.get("SIGNOFF_VDD")
    if given and os.environ.get("SIGNOFF_CORNER") == name and abs(float(given) - corner.vdd) > 1e-9:
        raise EnergyError(f"the sign-off runs {name} at {given} V, the spec at {corner.vdd:g} V")
    return corner


def run_corner(cell, corner, spec, program, cell_netlist, folder, header, report):
    """Run the fall sweep of one corner as parallel decks and return the results in sweep order."""
    falls = spec.bench.offsets[corner.name].falls
    decks = [write_deck(cell, corner, spec, cell_netlist, Path(folder) / f"fall{number}", fall, header=header)
             for number, fall in enumerate(falls, start=1)]
    for deck in decks:
        report(f"{corner.name}: wrote {netlist.shown(deck.path)}")
    with ThreadPoolExecutor(max_workers=spec.bench.workers) as pool:
        jobs = [pool.submit(run_deck, program, deck, spec.bench) for deck in decks]
        results = []
        for deck, job in zip(decks, jobs):
            results.append(job.result())
            report(f"{deck.describe()}: done")
    return results


def main(argv=None):
    """Run the energy bench of one cell and return the exit status."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.energy", description=__doc__)
    parser.add_argument("cell_dir", help="cell folder holding cell.toml")
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help="corner to run; the sign-off's SIGNOFF_CORNER, else every CI corner of the spec")
    parser.add_argument("--spec", default=str(ROOT / "spec" / "kirpa.toml"), help="spec file")
    parser.add_argument("--netlist", help="extracted netlist; SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    parser.add_argument("--work", help="folder for the decks; SIGNOFF_DIR, else build/energy")
    arguments = parser.parse_args(argv)

    def report(line):
        print(f"energy: {line}", file=sys.stderr, flush=True)

    started = time.monotonic()
    try:
        # Read the spec, the cell and the netlist
        spec = spec_module.load(arguments.spec)
        cell = dpdn.load_cell(arguments.cell_dir)
        signoff = os.environ.get("SIGNOFF_CORNER")
        names = arguments.corner or ([signoff] if signoff else
                                     [name for name, corner in spec.corners.items() if corner.ci])
        corners = [corner_of(spec, name) for name in names]
        header = signoff_file("SIGNOFF_HEADER") if signoff else None
        cell_netlist = extracted(cell, arguments.netlist or (signoff_file("SIGNOFF_NETLIST") if signoff else None))
        work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "energy")
        program = ngspice.program()
        report(f"{cell.name} from {netlist.shown(cell_netlist)}, models from {header or 'the kit library'}")

        # Run each corner's sweep and print its figures
        for corner in corners:
            results = run_corner(cell, corner, spec, program, cell_netlist, work / cell.name / corner.name,
                                 header, report)
            for result in results:
                for line in cycle_lines(result):
                    report(f"{result.deck.corner} fall {result.deck.timing.fall * 1000:g} ps {line}")
            prefix = f"{corner.name}: " if len(corners) > 1 else ""
            for line in figure_lines(results):
                print(f"{prefix}{line}", flush=True)
    except (EnergyError, ngspice.NgspiceError, spec_module.SpecError, dpdn.DpdnError, raw.RawError) as error:
        print(f"energy: error: {error}", file=sys.stderr)
        return 1

    report(f"done after {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
