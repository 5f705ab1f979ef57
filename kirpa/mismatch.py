"""KIRPA mismatch bench."""

# One transient per cell, corner and seed. The sign-off gives each of its
# samples its own seed and the kit's models with their mismatch switch on;
# run alone, the bench takes the kit's PROCESS_mm section and --seed. With
# --instances N the deck holds N instances on the same inputs, each with
# outputs and loads of its own, and each device draws its own mismatch, so
# one run gives N samples.
#
# A logic cell runs one case per input pair and edge, one after the other
# in the same transient. The late pair starts to rise mismatch_ripple rise
# offsets after CLK's 50 % point, as the CI pair of the 4-bit adder's top
# slice does after the carries below it:
#   X_own      pair X late with the cell's own output edge, its CLK rise
#              transition into the spec load
#   X_library  pair X late with the library's default_max_transition
# Every other pair rises with CLK on the bench ramp. The 2-bit adder
# (--adder) runs one case, ci_own: the CI pair starts to rise one rise
# offset after CLK with the carry's own output edge, and CO of the top
# slice carries the CI pins of a carry and a sum. Each case runs every
# complete input vector once, the first case after the bench's warm-up
# cycles.
#
# The cycle is the spec's mismatch_cycle, long enough that a slow edge at
# ss has settled, so that only the decision counts. A cycle is wrong when
# an output lies on the wrong side of its threshold at the evaluation or
# the precharge sample. Figures, each over every instance:
#   wrong_cycles        wrong cycles over every case
#   wrong_cycles_CASE   wrong cycles of one case
#   wrong_instances     instances with a wrong cycle
#   instances           instances in the deck
#   cycles              measured cycles
#   slowest_rise_ps     latest rise of an output that the vector raises,
#                       from CLK to 50 % of VDD, over the right cycles
# The slowest rise varies from sample to sample where the counts do not,
# which shows that the mismatch acts.

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from kirpa import dpdn, energy, liberty, netlist, ngspice
from kirpa import spec as spec_module

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "mismatch.sp.in"
LIBRARIES = ROOT / "views" / "lib"

# Names of the carry and sum pins that the adder joins
CARRY_IN, CARRY_IN_N = "CI", "CI_N"
CARRY_OUT, CARRY_OUT_N = "CO", "CO_N"
SUM, SUM_N = "S", "S_N"

# Node of the deck's one CLK source, which drives every clock port
CLOCK_NODE = "clk"

# Largest time step in ns. On the 2-bit adder at tt every output sample
# agreed within 1 mV with a 50 ps step, in 57 % of its time.
MAX_STEP = 0.2


class MismatchError(Exception):
    """A bench that cannot be written, run or read."""


@dataclass(frozen=True)
class Target:
    """What the deck instantiates: ports in netlist order, clocks, pairs, output functions and loads in fF."""

    name: str
    ports: tuple
    clocks: tuple
    pairs: tuple
    functions: dict
    loads: dict

    @property
    def rails(self):
        return tuple(rail for pair in self.pairs for rail in pair)

    @property
    def outputs(self):
        return tuple(self.functions)


@dataclass(frozen=True)
class Case:
    """One case: the late pair by its true rail and its edge in ns, 20 to 80 %."""

    name: str
    late: str
    edge: float


@dataclass(frozen=True)
class Cycle:
    """One cycle of the deck: its vector and case, and whether it is measured."""

    index: int
    vector: dict
    case: Case
    measured: bool


@dataclass(frozen=True)
class Timing:
    """Edge times in ns: the cycle, the bench ramp, the rise and fall offsets and the sample lead."""

    cycle: float
    ramp: float
    rise: float
    fall: float
    sample_before: float
    slew_fraction: float

    def clock_middle(self, cycle):
        return cycle * self.cycle + self.cycle / 2

    def evaluation_sample(self, cycle):
        return (cycle + 1) * self.cycle - self.ramp / 2 - self.sample_before

    def precharge_sample(self, cycle):
        return self.clock_middle(cycle + 1) - self.ramp / 2 - self.sample_before

    def full_ramp(self, edge):
        return edge / self.slew_fraction


@dataclass(frozen=True)
class Wrong:
    """One output sample of one instance on the wrong side of its threshold."""

    instance: int
    cycle: Cycle
    output: str
    level: float
    phase: str
    wanted: bool

    def describe(self):
        return (f"instance {self.instance}, case {self.cycle.case.name}, cycle {self.cycle.index}, "
                f"{energy.describe(self.cycle.vector)}: "
                f"{self.output} = {self.level:.3f} V at the end of {self.phase}, "
                f"expected {'high' if self.wanted else 'low'}")


def subckt_ports(path, name):
    """Return the port names of a subcircuit in an extracted netlist, in order."""
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for after in lines[number + 1:]:
                if not after.startswith("+"):
                    break
                ports += after[1:].split()
            return tuple(port for port in ports if "=" not in port)
    raise MismatchError(f"{path} holds no {name} subcircuit")


def cell_target(cell, load):
    """Return the target of one logic cell, each output carrying load."""
    functions = {name: (lambda vector, tree=output.expression: dpdn.evaluate(tree, vector))
                 for name, output in cell.outputs.items()}
    return Target(cell.name, cell.ports, (cell.clock,), cell.pairs, functions,
                  {output: load for output in cell.outputs})


def adder_target(name, ports, carry, sum_cell, load, ci_load):
    """Return the target of a ripple adder of carry and sum slices, bit 0 at the bottom.

    Bit i's rails end in _i, and CI enters bit 0. Each sum output and the
    top carry carry a load, the top carry ci_load (true, false) in fF.
    """
    for cell, names in ((carry, (CARRY_OUT, CARRY_OUT_N)), (sum_cell, (SUM, SUM_N))):
        missing = [output for output in names if output not in cell.outputs]
        if missing or (CARRY_IN, CARRY_IN_N) not in cell.pairs:
            raise MismatchError(f"{cell.name} lacks the adder's pins {', '.join(missing) or CARRY_IN}")
    bits = sorted(int(match.group(1)) for port in ports if (match := re.fullmatch(r"A_(\d+)", port)))
    if not bits or bits != list(range(len(bits))):
        raise MismatchError(f"{name}: ports {' '.join(ports)} give no bits A_0 to A_n")
    pairs = [pair for bit in bits for pair in ((f"A_{bit}", f"A_N_{bit}"), (f"B_{bit}", f"B_N_{bit}"))]
    pairs.append((CARRY_IN, CARRY_IN_N))
    missing = [rail for pair in pairs for rail in pair if rail not in ports]
    if missing:
        raise MismatchError(f"{name} has no port {', '.join(missing)}")

    def outputs_of(vector):
        carried = (vector[CARRY_IN], vector[CARRY_IN_N])
        values = {}
        for bit in bits:
            local = {"A": vector[f"A_{bit}"], "A_N": vector[f"A_N_{bit}"], "B": vector[f"B_{bit}"],
                     "B_N": vector[f"B_N_{bit}"], CARRY_IN: carried[0], CARRY_IN_N: carried[1]}
            values[f"{SUM}_{bit}"] = dpdn.evaluate(sum_cell.outputs[SUM].expression, local)
            values[f"{SUM_N}_{bit}"] = dpdn.evaluate(sum_cell.outputs[SUM_N].expression, local)
            values[f"{CARRY_OUT}_{bit}"] = dpdn.evaluate(carry.outputs[CARRY_OUT].expression, local)
            values[f"{CARRY_OUT_N}_{bit}"] = dpdn.evaluate(carry.outputs[CARRY_OUT_N].expression, local)
            carried = (int(values[f"{CARRY_OUT}_{bit}"]), int(values[f"{CARRY_OUT_N}_{bit}"]))
        return values

    functions = {}
    for bit in bits:
        for output in (SUM, SUM_N, CARRY_OUT, CARRY_OUT_N):
            functions[f"{output}_{bit}"] = (lambda vector, key=f"{output}_{bit}": outputs_of(vector)[key])
    missing = [output for output in functions if output not in ports]
    if missing:
        raise MismatchError(f"{name} has no port {', '.join(missing)}")
    top = bits[-1]
    loads = {output: load for output in functions if output.startswith(SUM)}
    loads[f"{CARRY_OUT}_{top}"], loads[f"{CARRY_OUT_N}_{top}"] = ci_load
    clocks = tuple(port for port in ports if re.fullmatch(r"CLK(_\d+)?", port))
    if not clocks:
        raise MismatchError(f"{name} has no CLK port")
    return Target(name, tuple(ports), clocks, tuple(pairs), functions, loads)


def library_path(corner, folder=LIBRARIES):
    """Return the committed Liberty file of a corner."""
    return Path(folder) / f"{liberty.library_name(corner)}.lib"


def grid_index(values, wanted, what):
    """Return the index of a grid value, failing when the grid does not hold it."""
    for index, value in enumerate(values):
        if abs(value - wanted) <= 1e-9 * max(1.0, abs(wanted)):
            return index
    raise MismatchError(f"the library's grid has no {what} of {wanted:g}")


def own_edge(figures, grid, clock, slew, load):
    """Return a cell's slowest output rise transition from its clock in ns, at the grid's slew and load."""
    point = (grid_index(grid.slews, slew, "input slew"), grid_index(grid.loads, load, "load"))
    edges = [timing.tables["rise_transition"][point] for timing in figures.timings
             if timing.related == clock and "rise_transition" in timing.tables]
    if not edges:
        raise MismatchError(f"{figures.name} has no rise_transition from {clock}")
    return max(edges)


def read_library(path):
    """Return (default_max_transition in ns, grid, cells) of a Liberty file."""
    try:
        group, grid, cells = liberty.read(path)
    except liberty.LibertyError as error:
        raise MismatchError(str(error)) from None

    # Read the default edge, which the parser gives as None when absent
    value = group["default_max_transition"]
    if value is None:
        raise MismatchError(f"{path}: no default_max_transition")
    try:
        return float(value), grid, cells
    except (TypeError, ValueError):
        raise MismatchError(f"{path}: default_max_transition is not a number") from None


def library_cell(cells, name, path):
    """Return a cell's figures from a library, failing when it holds none."""
    if name not in cells:
        raise MismatchError(f"{path} holds no cell {name}")
    return cells[name]


def carry_in_load(figures, carry, sum_cell, path):
    """Return the (true, false) load in fF of a carry's and a sum's CI pins together."""
    loads = []
    for rail in (CARRY_IN, CARRY_IN_N):
        total = 0.0
        for cell in (carry, sum_cell):
            pins = library_cell(figures, cell.name, path).capacitance
            if rail not in pins:
                raise MismatchError(f"{path}: {cell.name} has no capacitance on {rail}")
            total += pins[rail]
        loads.append(total)
    return tuple(loads)


def cell_cases(cell, own, library_edge):
    """Return the cases of a logic cell: each pair late with the cell's own edge and the library's."""
    return [Case(f"{true.lower()}_{kind}", true, edge)
            for true, _ in cell.pairs for kind, edge in (("own", own), ("library", library_edge))]


def schedule(target, cases, warmup):
    """Return the cycles: warm-up cycles in the first case, then per case every complete vector once."""
    vectors = list(dpdn.vectors(target.pairs))
    cycles = []
    for number in range(warmup if cases else 0):
        cycles.append(Cycle(len(cycles), vectors[-1 - number % len(vectors)], cases[0], False))
    for case in cases:
        if case.late not in {true for true, _ in target.pairs}:
            raise MismatchError(f"{target.name} has no pair {case.late} for case {case.name}")
        for vector in vectors:
            cycles.append(Cycle(len(cycles), vector, case, True))
    return cycles


def timing_of(spec, corner, cases, delays):
    """Return the timing at one corner with the late pair delays rise offsets after CLK.

    Fails when a case's late edge ends after the evaluation sample.
    """
    bench, settings = spec.bench, spec.characterise
    offsets = bench.offsets[corner]
    timing = Timing(bench.mismatch_cycle, bench.ramp, offsets.rise * delays, offsets.fall, bench.sample_before,
                    (settings.slew_upper - settings.slew_lower) / 100)
    for case in cases:
        end = timing.cycle / 2 + timing.rise + timing.full_ramp(case.edge)
        if end >= timing.cycle - timing.ramp / 2 - timing.sample_before:
            raise MismatchError(f"{corner}: case {case.name} rises until {end:g} ns into the cycle, "
                                f"after its evaluation sample")
    return timing


def rail_points(target, timing, cycles, rail, vdd):
    """Return the PWL points of one rail, high in the cycles whose vector sets it."""
    late_of = {rail_name: true for true, false in target.pairs for rail_name in (true, false)}
    points = [(0.0, 0.0)]
    for cycle in cycles:
        if not cycle.vector[rail]:
            continue
        late = late_of[rail] == cycle.case.late
        ramp = timing.full_ramp(cycle.case.edge) if late else timing.ramp
        start = timing.clock_middle(cycle.index) + timing.rise if late else timing.clock_middle(cycle.index) - ramp / 2
        fall = (cycle.index + 1) * timing.cycle + timing.fall - timing.ramp / 2
        points += [(start, 0.0), (start + ramp, vdd), (fall, vdd), (fall + timing.ramp, 0.0)]
    return " ".join(f"{energy.seconds(t)} {v:.6g}" for t, v in points)


def output_node(output, instance):
    """Return the node of one instance's output."""
    return f"{energy.node(output)}_s{instance}"


def measured_outputs(target, cycles, instances):
    """Yield (instance, cycle, output) for every output of every measured cycle of every instance."""
    for instance in range(1, instances + 1):
        for cycle in cycles:
            if cycle.measured:
                for output in target.outputs:
                    yield instance, cycle, output


def sample_measures(target, timing, cycles, instances):
    """Return measure name -> (instance, cycle, output, time, phase) for every measured cycle and instance."""
    measures = {}
    for instance, cycle, output in measured_outputs(target, cycles, instances):
        node = output_node(output, instance)
        measures[f"o{cycle.index}_{node}"] = (instance, cycle, output, timing.evaluation_sample(cycle.index),
                                             "evaluation")
        measures[f"p{cycle.index}_{node}"] = (instance, cycle, output, timing.precharge_sample(cycle.index),
                                             "precharge")
    return measures


def rise_measures(target, cycles, instances):
    """Return measure name -> (instance, cycle, output) for every output that a measured cycle's vector raises."""
    return {f"r{cycle.index}_{output_node(output, instance)}": (instance, cycle, output)
            for instance, cycle, output in measured_outputs(target, cycles, instances)
            if target.functions[output](cycle.vector)}


def rise_lines(target, timing, cycles, instances, vdd):
    """Return the control lines that time each raised output from the start of its CLK rise."""
    return [f"meas tran {name} when v({output_node(output, instance)})={vdd / 2:g} rise=1 "
            f"td={energy.seconds(timing.clock_middle(cycle.index) - timing.ramp / 2)}"
            for name, (instance, cycle, output) in rise_measures(target, cycles, instances).items()]


def instance_lines(target, instances):
    """Return the instance and load lines: every instance on the shared inputs, each with outputs of its own."""
    lines = []
    for instance in range(1, instances + 1):
        nodes = [CLOCK_NODE if port in target.clocks else
                 output_node(port, instance) if port in target.functions else energy.node(port)
                 for port in target.ports]
        lines.append(f"X{instance} {' '.join(nodes)} {target.name}")
        lines += [f"c_{output_node(output, instance)} {output_node(output, instance)} 0 {load:g}f"
                  for output, load in target.loads.items()]
    return lines


def models(corner, header, seed):
    """Return the model lines: the sign-off's header, or the kit's mismatch section with a seed."""
    if header:
        return f".include {header}"
    return (f".lib $PDK_ROOT/{ngspice.LIBRARY.as_posix()} {corner.process}_mm\n"
            f".option seed={seed}\n.temp {corner.temp:g}")


def deck_text(target, corner, timing, cycles, cases, instances, cell_netlist, header, seed):
    """Return the deck of one target, corner and seed, with every instance on the same inputs."""
    vdd = corner.vdd
    measures = sample_measures(target, timing, cycles, instances)
    values = {
        "CELL": target.name,
        "CORNER": corner.name,
        "CASES": ", ".join(f"{case.name} ({case.edge * 1000:.4g} ps)" for case in cases),
        "MODELS": models(corner, header, seed),
        "NETLIST": str(cell_netlist),
        "VDD": f"{vdd:g}",
        "CLOCK_DELAY": energy.seconds(timing.cycle / 2 - timing.ramp / 2),
        "RAMP": energy.seconds(timing.ramp),
        "CLOCK_WIDTH": energy.seconds(timing.cycle / 2 - timing.ramp),
        "CYCLE": energy.seconds(timing.cycle),
        "SOURCES": "\n".join(f"{energy.source(rail)} {energy.node(rail)} 0 "
                             f"pwl({rail_points(target, timing, cycles, rail, vdd)})" for rail in target.rails),
        "INSTANCES": "\n".join(instance_lines(target, instances)),
        "STEP": energy.seconds(timing.ramp / 10),
        "STOP": energy.seconds(len(cycles) * timing.cycle + timing.cycle / 2),
        "MAX_STEP": energy.seconds(MAX_STEP),
        "MEASURES": "\n".join([f"meas tran {name} find v({output_node(output, instance)}) at={energy.seconds(at)}"
                               for name, (instance, _, output, at, _) in measures.items()]
                              + rise_lines(target, timing, cycles, instances, vdd)),
    }
    try:
        return ngspice.fill(TEMPLATE, values)
    except ngspice.NgspiceError as error:
        raise MismatchError(str(error)) from None


def wrong_outputs(target, measures, values, vdd, settings):
    """Return every output sample on the wrong side of its threshold, in cycle order."""
    high, low = vdd * settings.output_high / 100, vdd * settings.output_low / 100
    wrong = []
    for name, (instance, cycle, output, _, phase) in measures.items():
        wanted = phase == "evaluation" and bool(target.functions[output](cycle.vector))
        level = values[name]
        if (wanted and level < high) or (not wanted and level > low):
            wrong.append(Wrong(instance, cycle, output, level, phase, wanted))
    return sorted(wrong, key=lambda entry: (entry.instance, entry.cycle.index))


def optional_measures(text, names):
    """Return measure name -> value, or None where the measure failed; fail on a missing or garbled one."""
    values = {}
    for name in names:
        try:
            values[name] = ngspice.measures(text, [name])[name]
        except ngspice.NgspiceError as error:
            if str(error) != f"measure {name} failed":
                raise MismatchError(str(error)) from None
            values[name] = None
    return values


def slowest_rise(target, timing, cycles, instances, rises, wrong):
    """Return the latest rise in ps after CLK's 50 % point over the cycles without a wrong output.

    A cycle without a wrong output must raise each output that its vector
    raises after its CLK rise starts and no later than its evaluation
    sample; rises are given in s, None where the output did not rise.
    """
    bad = {(entry.instance, entry.cycle.index) for entry in wrong}
    slowest = None
    for name, (instance, cycle, output) in rise_measures(target, cycles, instances).items():
        if (instance, cycle.index) in bad:
            continue
        rise = rises[name]
        if rise is None or not timing.clock_middle(cycle.index) - timing.ramp / 2 < rise * 1e9 <= \
                timing.evaluation_sample(cycle.index) + 1e-6:
            raise MismatchError(f"instance {instance}, case {cycle.case.name}, cycle {cycle.index}: {output} is high "
                                f"at its samples but does not rise inside its evaluation")
        delay = (rise * 1e9 - timing.clock_middle(cycle.index)) * 1000
        slowest = delay if slowest is None else max(slowest, delay)
    if slowest is None:
        raise MismatchError("no cycle of any instance was right, so no rise was timed")
    return slowest


def figures_of(cases, cycles, instances, wrong):
    """Return figure name -> value: wrong cycles over every instance, in all and per case, and the counts."""
    bad = {(entry.instance, entry.cycle.index): entry.cycle.case.name for entry in wrong}
    chosen = {"wrong_cycles": len(bad)}
    for case in cases:
        chosen[f"wrong_cycles_{case.name}"] = sum(1 for name in bad.values() if name == case.name)
    chosen["wrong_instances"] = len({instance for instance, _ in bad})
    chosen["instances"] = instances
    chosen["cycles"] = sum(1 for cycle in cycles if cycle.measured) * instances
    return chosen


def run_deck(program, path):
    """Run one deck and return its log text."""
    try:
        status, log, text = ngspice.run(program, path)
    except OSError as error:
        raise MismatchError(f"cannot read the ngspice log of {path}: {error}") from None
    if status != 0:
        raise MismatchError(f"ngspice exited with status {status}, see {netlist.shown(log)}")
    try:
        ngspice.check_models(text)
    except ngspice.NgspiceError as error:
        raise MismatchError(f"{error}, see {netlist.shown(log)}") from None
    if "deck done" not in text:
        raise MismatchError(f"the deck did not reach its end, see {netlist.shown(log)}")
    return text


def parse_values(text, names):
    """Return measure name -> value from a deck's log, failing on any gap."""
    try:
        return ngspice.measures(text, names)
    except ngspice.NgspiceError as error:
        raise MismatchError(str(error)) from None


def positive(text):
    """Return a whole number of at least 1 from the command line."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is less than 1")
    return value


def main(argv=None):
    """Run the mismatch bench of one cell or adder at one sample and return the exit status."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.mismatch", description=__doc__)
    parser.add_argument("cell_dirs", nargs="+", help="cell folder; with --adder, the carry's and the sum's")
    parser.add_argument("--adder", metavar="NAME", help="ripple adder of the carry and sum cells to run")
    parser.add_argument("--corner", help="corner to run; the sign-off's SIGNOFF_CORNER, else tt")
    parser.add_argument("--seed", type=int, help="mismatch seed when run alone; the sign-off's SIGNOFF_SEED")
    parser.add_argument("--instances", type=positive, default=1,
                        help="instances of the cell in the deck, each drawing its own mismatch (default 1)")
    parser.add_argument("--spec", default=str(ROOT / "spec" / "kirpa.toml"), help="spec file")
    parser.add_argument("--netlist", help="netlist; SIGNOFF_NETLIST, else build/extracted/NAME.spice")
    parser.add_argument("--libraries", default=str(LIBRARIES), help="folder of the Liberty files")
    parser.add_argument("--work", help="folder for the deck; SIGNOFF_DIR, else build/mismatch")
    arguments = parser.parse_args(argv)

    def report(line):
        print(f"mismatch: {line}", file=sys.stderr, flush=True)

    started = time.monotonic()
    try:
        # Read the spec, the corner and the sample
        spec = spec_module.load(arguments.spec)
        signoff = os.environ.get("SIGNOFF_CORNER")
        corner = energy.corner_of(spec, arguments.corner or signoff or "tt")
        header = energy.signoff_file("SIGNOFF_HEADER") if signoff else None
        seed = os.environ.get("SIGNOFF_SEED") if signoff else arguments.seed
        if header is None and seed is None:
            raise MismatchError("run alone, the bench needs --seed")

        # Read the cells and the library's edges
        cells = [dpdn.load_cell(folder) for folder in arguments.cell_dirs]
        if len(cells) != (2 if arguments.adder else 1):
            raise MismatchError("give one cell folder, or with --adder the carry's and the sum's")
        path = library_path(corner, arguments.libraries)
        library_edge, grid, figures = read_library(path)
        bench = spec.bench
        if arguments.adder:
            carry, sum_cell = cells
            name = arguments.adder
        else:
            name = cells[0].name
        default = ROOT / "build" / "extracted" / f"{name}.spice"
        chosen = arguments.netlist or (energy.signoff_file("SIGNOFF_NETLIST") if signoff else default)
        cell_netlist = Path(chosen)
        if not cell_netlist.is_file():
            raise MismatchError(f"{cell_netlist} is missing; write it with signoff extract signoff/kirpa.toml {name}")

        # Choose the target and its cases
        if arguments.adder:
            own = own_edge(library_cell(figures, carry.name, path), grid, carry.clock, bench.ramp, bench.load)
            ci_load = carry_in_load(figures, carry, sum_cell, path)
            target = adder_target(name, subckt_ports(cell_netlist, name), carry, sum_cell, bench.load, ci_load)
            cases = [Case("ci_own", CARRY_IN, own)]
        else:
            cell = cells[0]
            own = own_edge(library_cell(figures, cell.name, path), grid, cell.clock, bench.ramp, bench.load)
            target = cell_target(cell, bench.load)
            cases = cell_cases(cell, own, library_edge)
        cycles = schedule(target, cases, bench.warmup_cycles)
        timing = timing_of(spec, corner.name, cases, 1 if arguments.adder else bench.mismatch_ripple)

        # Write and run the deck
        work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "mismatch" / name / corner.name)
        work.mkdir(parents=True, exist_ok=True)
        deck = work / "mismatch.sp"
        instances = arguments.instances
        deck.write_text(deck_text(target, corner, timing, cycles, cases, instances, cell_netlist.resolve(), header,
                                  seed))
        report(f"{name} at {corner.name}, sample seed {seed}, models from {header or 'the kit mismatch section'}")
        report(f"wrote {netlist.shown(deck)}: {instances} instances, {len(cycles)} cycles of {timing.cycle:g} ns, cases "
               + ", ".join(f"{case.name} {case.edge * 1000:.4g} ps" for case in cases))
        measures = sample_measures(target, timing, cycles, instances)
        text = run_deck(ngspice.program(), deck)
        values = parse_values(text, list(measures))
        rises = optional_measures(text, list(rise_measures(target, cycles, instances)))

        # Count the wrong cycles, time the right ones and print the figures
        wrong = wrong_outputs(target, measures, values, corner.vdd, bench)
        for entry in wrong:
            report(f"wrong: {entry.describe()}")
        for figure, value in figures_of(cases, cycles, instances, wrong).items():
            print(f"{figure} = {value}", flush=True)
        print(f"slowest_rise_ps = {slowest_rise(target, timing, cycles, instances, rises, wrong):.2f}", flush=True)
    except (MismatchError, energy.EnergyError, ngspice.NgspiceError, spec_module.SpecError, dpdn.DpdnError) as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 1

    report(f"done after {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
