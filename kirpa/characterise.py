"""KIRPA cell characteriser."""

# One ngspice deck per cell and corner loads the models once and measures
# every arc in it: each run alters the input sources and the loads, runs
# one transient and measures delay, slew, supply charge and input charge.
#
# Arcs of a precharged dual-rail cell:
#   clock  CLK to each output, rising in evaluation and falling in
#          precharge, in every legal input state that raises the output.
#   data   each rail of the output's function to the output, rising only,
#          in every state that the rail's arrival completes. CLK is high
#          and the other inputs stand before the rail rises, and a rail
#          never falls while CLK is high.
# The timing tables keep the slowest side state at each grid point, and
# the energy tables the mean.

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from kirpa import dpdn, liberty, netlist, ngspice
from kirpa import spec as spec_module

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "characterise.sp.in"

# Samples of a leakage run, averaged over the last part of the transient
LEAKAGE_STEPS = 400
LEAKAGE_TAIL = 0.05


class CharacteriseError(Exception):
    """A cell, deck, run or result that cannot be characterised."""


@dataclass(frozen=True)
class Arc:
    """One timing arc in one side state; values hold every rail at its start."""

    output: str
    related: str
    kind: str
    values: tuple

    def state(self):
        return dict(self.values)

    def describe(self):
        return f"{self.output} from {self.related}, {dpdn.describe(self.state())}"


@dataclass(frozen=True)
class Run:
    """One transient of the deck. slew in ns (20 to 80 %), load in fF."""

    number: int
    kind: str
    arc: Arc | None
    pin: str | None
    slew: float
    load: float
    point: tuple | None
    state: tuple = ()
    other: str | None = None

    def describe(self):
        if self.kind in ("clock", "data"):
            where = f"at grid point {list(self.point)}" if self.point else "for pin capacitance"
            return f"run {self.number}: {self.arc.describe()}, {where}"
        if self.kind == "pin":
            return f"run {self.number}: pin {self.pin} in precharge"
        return f"run {self.number}: leakage in state {liberty.when_text(dict(self.state))}"


@dataclass
class Deck:
    """A written deck with its runs and the edges that each run measures."""

    cell: dpdn.Cell
    corner: spec_module.Corner
    path: Path
    runs: list
    windows: dict = field(default_factory=dict)


def clock_arcs(cell):
    """Return the CLK arcs: every legal state that raises each output."""
    arcs = []
    for output in cell.outputs.values():
        for values in dpdn.states(cell.pairs):
            if dpdn.evaluate(output.expression, values):
                arcs.append(Arc(output.name, cell.clock, "clock", tuple(values.items())))
    return arcs


def data_arcs(cell):
    """Return the data arcs: every state that a rising rail completes."""
    arcs = []
    partner = {rail: other for pair in cell.pairs for rail, other in (pair, pair[::-1])}
    for output in cell.outputs.values():
        for rail in cell.rails:
            for values in dpdn.states(cell.pairs):
                # Start with the rail's pair not yet arrived
                if values[rail] or values[partner[rail]]:
                    continue
                before = dpdn.evaluate(output.expression, values)
                after = dpdn.evaluate(output.expression, {**values, rail: 1})
                if after and not before:
                    arcs.append(Arc(output.name, rail, "data", tuple(values.items())))
    return arcs


def grid_points(settings, which):
    """Return the (slew index, load index) points to measure."""
    if which == "all":
        return [(i, j) for i in range(len(settings.slews)) for j in range(len(settings.loads))]
    return list(settings.ci_points)


def centre(settings):
    """Return the centre grid point, where pin capacitance is measured."""
    return (len(settings.slews) // 2, len(settings.loads) // 2)


def plan_runs(cell, settings, which):
    """Return the runs of one deck: arcs at each point, pin runs and leakage states."""
    points = grid_points(settings, which)

    # Measure the centre too, since the pin capacitances come from it
    if centre(settings) not in points:
        points.append(centre(settings))

    runs = []
    for arc in clock_arcs(cell) + data_arcs(cell):
        for point in points:
            slew, load = settings.slews[point[0]], settings.loads[point[1]]
            runs.append(Run(len(runs) + 1, arc.kind, arc, None, slew, load, point,
                            other=other_output(cell, arc.output)))

    # Each input pin rises and falls in precharge, every other input low
    middle = centre(settings)
    for rail in cell.rails:
        runs.append(Run(len(runs) + 1, "pin", None, rail, settings.slews[middle[0]], settings.loads[middle[1]], None))

    for state in leakage_states(cell):
        runs.append(Run(len(runs) + 1, "leakage", None, None, settings.slews[middle[0]],
                        settings.loads[middle[1]], None, tuple(state.items())))
    return runs


def leakage_states(cell):
    """Return the three leakage states: precharge idle, all pairs true, all pairs false."""
    idle = {cell.clock: 0, **{rail: 0 for rail in cell.rails}}
    true = {cell.clock: 1, **{pair[0]: 1 for pair in cell.pairs}, **{pair[1]: 0 for pair in cell.pairs}}
    false = {cell.clock: 1, **{pair[0]: 0 for pair in cell.pairs}, **{pair[1]: 1 for pair in cell.pairs}}
    return [idle, true, false]


def ramp(slew, settings):
    """Return the full rail-to-rail time of a straight ramp with this slew."""
    return slew * 100.0 / (settings.slew_upper - settings.slew_lower)


def seconds(value_ns):
    """Format a time in ns as seconds for ngspice."""
    return f"{value_ns * 1e-9:.9g}"


def pwl(points):
    """Format (time in ns, volts) points as an alter vector."""
    return "[ " + " ".join(f"{seconds(t)} {v:.6g}" for t, v in points) + " ]"


def step(start, duration, low, high):
    """Return PWL points of one edge from low to high starting at start."""
    return [(0.0, low), (start, low), (start + duration, high)]


def pulse(start, duration, width, vdd):
    """Return PWL points of a rise at start and a fall width later."""
    return [(0.0, 0.0), (start, 0.0), (start + duration, vdd),
            (start + width, vdd), (start + width + duration, 0.0)]


def level(vdd, high):
    return vdd if high else 0.0


def node(name):
    return name.lower()


def source(name):
    return f"v_{name.lower()}"


def load_name(name):
    return f"c_{name.lower()}"


def run_text(run, cell, corner, settings, bench, windows):
    """Return the control lines of one run, and record its measure windows."""
    vdd = corner.vdd
    inputs = [cell.clock, *cell.rails]
    edge = ramp(run.slew, settings)
    setup = bench.ramp
    start, settle = settings.start, settings.settle
    waves = {}
    lines = [f"* {run.describe()}"]
    measures = []
    prefix = f"r{run.number}_"
    threshold = vdd * settings.delay_threshold / 100
    lower, upper = vdd * settings.slew_lower / 100, vdd * settings.slew_upper / 100

    def delay(name, trigger, trigger_edge, target, target_edge):
        measures.append(f"meas tran {prefix}{name} trig v({node(trigger)}) val={threshold:.6g} {trigger_edge}=1 "
                        f"targ v({node(target)}) val={threshold:.6g} {target_edge}=1")

    def slew(name, target, target_edge):
        first, second = (lower, upper) if target_edge == "rise" else (upper, lower)
        measures.append(f"meas tran {prefix}{name} trig v({node(target)}) val={first:.6g} {target_edge}=1 "
                        f"targ v({node(target)}) val={second:.6g} {target_edge}=1")

    def integral(name, name_of_source, begin, end):
        measures.append(f"meas tran {prefix}{name} integ i({source(name_of_source)}) "
                        f"from={seconds(begin)} to={seconds(end)}")

    def find(name, target, at):
        measures.append(f"meas tran {prefix}{name} find v({node(target)}) at={seconds(at)}")

    def highest(name, target, begin, end):
        measures.append(f"meas tran {prefix}{name} max v({node(target)}) "
                        f"from={seconds(begin)} to={seconds(end)}")

    if run.kind == "clock":
        # CLK rises at start and falls once the evaluation has settled
        state = run.arc.state()
        fall = start + edge + settle
        stop = fall + edge + settle
        waves[cell.clock] = pulse(start, edge, edge + settle, vdd)
        for rail in cell.rails:
            waves[rail] = [(0.0, level(vdd, state[rail]))]
        out, other = run.arc.output, run.other
        delay("rise_delay", cell.clock, "rise", out, "rise")
        slew("rise_slew", out, "rise")
        delay("fall_delay", cell.clock, "fall", out, "fall")
        slew("fall_slew", out, "fall")
        integral("rise_supply", cell.supply, start, fall)
        integral("fall_supply", cell.supply, fall, stop)
        integral("rise_input", cell.clock, start, fall)
        integral("fall_input", cell.clock, fall, stop)
        find("rise_level", out, fall)
        find("fall_level", out, stop)
        if other:
            highest("other_level", other, 0.0, stop)
        windows[run.number] = {"rise": (start, fall), "fall": (fall, stop)}

    elif run.kind == "data":
        # CLK rises first, then the related rail rises into the standing side state
        state = run.arc.state()
        rise = start + setup + settle
        stop = rise + edge + settle
        waves[cell.clock] = step(start, setup, 0.0, vdd)
        for rail in cell.rails:
            if rail == run.arc.related:
                waves[rail] = step(rise, edge, 0.0, vdd)
            else:
                waves[rail] = [(0.0, level(vdd, state[rail]))]
        out, other = run.arc.output, run.other
        delay("rise_delay", run.arc.related, "rise", out, "rise")
        slew("rise_slew", out, "rise")
        integral("rise_supply", cell.supply, rise, stop)
        integral("rise_input", run.arc.related, rise, stop)
        find("rise_level", out, stop)
        if other:
            highest("other_level", other, 0.0, stop)
        windows[run.number] = {"rise": (rise, stop)}

    elif run.kind == "pin":
        # The pin rises and falls while CLK stays low
        fall = start + edge + settle
        stop = fall + edge + settle
        waves[cell.clock] = [(0.0, 0.0)]
        for rail in cell.rails:
            waves[rail] = pulse(start, edge, edge + settle, vdd) if rail == run.pin else [(0.0, 0.0)]
        integral("rise_input", run.pin, start, fall)
        integral("fall_input", run.pin, fall, stop)
        windows[run.number] = {"rise": (start, fall), "fall": (fall, stop)}

    else:
        # Hold a state long enough for floating nodes to settle, then average
        state = dict(run.state)
        stop = settings.leakage_time
        waves[cell.clock] = step(start, setup, 0.0, vdd) if state[cell.clock] else [(0.0, 0.0)]
        for rail in cell.rails:
            waves[rail] = [(0.0, level(vdd, state[rail]))]
        power = " - ".join(f"v({node(name)})*i({source(name)})" for name in (cell.supply, *inputs))
        measures.append(f"let {prefix}power = -{power}")
        measures.append(f"meas tran {prefix}leakage avg {prefix}power "
                        f"from={seconds(stop * (1 - LEAKAGE_TAIL))} to={seconds(stop)}")
        windows[run.number] = {"tail": (stop * (1 - LEAKAGE_TAIL), stop)}

    # Set every input and load, run and measure
    for name in inputs:
        points = waves[name]
        if len(points) == 1:
            points = [points[0], (1e6, points[0][1])]
        lines.append(f"alter @{source(name)}[pwl] = {pwl(points)}")
    for output in cell.outputs:
        lines.append(f"alter {load_name(output)} = {run.load * 1e-15:.6g}")
    if run.kind == "leakage":
        lines.append(f"tran {seconds(stop / LEAKAGE_STEPS)} {seconds(stop)} 0 {seconds(stop / LEAKAGE_STEPS)}")
    else:
        # Run two steps past the last window, so that a level at its end can be read
        lines.append(f"tran {seconds(bench.max_step)} {seconds(stop + 2 * bench.max_step)} 0 "
                     f"{seconds(bench.max_step)}")
    lines += measures
    lines += [f'echo "run {run.number} done"', "destroy all"]
    return "\n".join(lines)


def other_output(cell, output):
    """Return the complementary output of a dual-rail cell, or None."""
    others = [name for name in cell.outputs if name != output]
    return others[0] if len(others) == 1 else None


def deck_text(cell, corner, settings, bench, cell_netlist, runs, windows):
    """Return the whole deck of one cell and corner."""
    inputs = [cell.clock, *cell.rails]
    values = {
        "CELL": cell.name,
        "CORNER": corner.name,
        "PROCESS": corner.process,
        "NETLIST": str(cell_netlist),
        "TEMP": f"{corner.temp:g}",
        "VDD": f"{corner.vdd:g}",
        "SOURCES": "\n".join(f"{source(name)} {node(name)} 0 pwl(0 0 1 0)" for name in inputs),
        "PORTS": " ".join(node(port) for port in cell.ports),
        "LOADS": "\n".join(f"{load_name(output)} {node(output)} 0 1f" for output in cell.outputs),
        "RUNS": "\n\n".join(run_text(run, cell, corner, settings, bench, windows) for run in runs),
    }
    try:
        return ngspice.fill(TEMPLATE, values)
    except ngspice.NgspiceError as error:
        raise CharacteriseError(str(error)) from None


def write_deck(cell, corner, spec, cell_netlist, folder, which):
    """Write the deck of one cell and corner into its own folder."""
    folder = Path(folder) / cell.name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    runs = plan_runs(cell, spec.characterise, which)
    deck = Deck(cell, corner, folder / "characterise.sp", runs)
    deck.path.write_text(deck_text(cell, corner, spec.characterise, spec.bench, cell_netlist, runs, deck.windows))
    return deck


def extracted(cell, folder="build/extracted"):
    """Return the netlist that signoff extract wrote for the cell."""
    path = Path(folder) / f"{cell.name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing; write it with signoff extract signoff/kirpa.toml {cell.name}")
    text = path.read_text().lower()
    if f".subckt {cell.name.lower()} " not in text:
        raise CharacteriseError(f"{path} holds no {cell.name} subcircuit")
    return path.resolve()


def run_deck(program, deck):
    """Run a deck in ngspice batch mode on one thread and return its log text."""
    status, _, text = ngspice.run(program, deck.path)
    check_models(text)
    if status != 0:
        raise CharacteriseError(f"ngspice exited with status {status}")
    return text


def check_models(text):
    """Fail on the first ngspice message of a missing model or include file."""
    try:
        ngspice.check_models(text)
    except ngspice.NgspiceError as error:
        raise CharacteriseError(str(error)) from None


def parse_log(text, runs):
    """Return run number -> {measure: value} from a deck's log, failing on any gap."""
    check_models(text)

    found, failed, finished = {}, {}, set()
    for line in text.splitlines():
        match = re.match(r"\s*r(\d+)_(\w+)\s*=\s*(\S+)", line)
        if match:
            found.setdefault(int(match.group(1)), {})[match.group(2).lower()] = match.group(3)
            continue
        match = re.match(r"\s*meas\w*\s+\w+\s+r(\d+)_(\w+)\b.*\bfailed", line, re.IGNORECASE)
        if match:
            failed.setdefault(int(match.group(1)), set()).add(match.group(2).lower())
            continue
        match = re.match(r"\s*run (\d+) done\s*$", line)
        if match:
            finished.add(int(match.group(1)))
    if "deck done" not in text:
        raise CharacteriseError("the deck did not reach its end")

    results = {}
    for run in runs:
        if run.number not in finished:
            raise CharacteriseError(f"{run.describe()} did not finish")
        values = {}
        for name in expected_measures(run):
            if name in failed.get(run.number, ()):
                raise CharacteriseError(f"{run.describe()}: measure {name} did not trigger")
            raw = found.get(run.number, {}).get(name)
            if raw is None:
                raise CharacteriseError(f"{run.describe()}: measure {name} is missing")
            try:
                value = float(raw)
            except ValueError:
                raise CharacteriseError(f"{run.describe()}: measure {name} has a garbled value {raw!r}") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"{run.describe()}: measure {name} has a garbled value {raw!r}")
            values[name] = value
        results[run.number] = values
    return results


def expected_measures(run):
    """Return the measure names that a run prints."""
    if run.kind == "clock":
        names = ["rise_delay", "rise_slew", "fall_delay", "fall_slew", "rise_supply", "fall_supply",
                 "rise_input", "fall_input", "rise_level", "fall_level"]
    elif run.kind == "data":
        names = ["rise_delay", "rise_slew", "rise_supply", "rise_input", "rise_level"]
    elif run.kind == "pin":
        names = ["rise_input", "fall_input"]
    else:
        names = ["leakage"]
    if run.other:
        names.append("other_level")
    return names


@dataclass(frozen=True)
class Edge:
    """Measured figures of one output edge, in ns, ns, fJ and fC."""

    delay: float
    slew: float
    energy: float
    input_charge: float


def check_edge(run, name, values, vdd, settings, window, high):
    """Fail unless an edge's delay, slew and final level are inside their limits."""
    delay, slew = values[f"{name}_delay"] * 1e9, values[f"{name}_slew"] * 1e9
    length = window[1] - window[0]
    ramp_time = ramp(run.slew, settings)
    if not -ramp_time < delay < length:
        raise CharacteriseError(
            f"{run.describe()}: {name} delay {delay * 1000:.1f} ps lies outside its window "
            f"of -{ramp_time * 1000:.1f} to {length * 1000:.1f} ps")
    if not 0 < slew < length:
        raise CharacteriseError(
            f"{run.describe()}: {name} slew {slew * 1000:.1f} ps lies outside 0 to {length * 1000:.1f} ps")
    check_level(run, f"{name}_level", values[f"{name}_level"], vdd, settings, high)
    return delay, slew


def check_level(run, name, value, vdd, settings, high):
    """Fail unless a node ends within settled_within of its rail."""
    margin = vdd * settings.settled_within / 100
    target = vdd if high else 0.0
    if abs(value - target) > margin:
        rail = "VDD" if high else "ground"
        raise CharacteriseError(
            f"{run.describe()}: {name} is {value:.3f} V, more than {margin:.3f} V from {rail}")


def edges(run, values, corner, settings, windows, leakage_nw):
    """Return output edge -> Edge for an arc run, after checking every limit."""
    vdd = corner.vdd
    result = {}
    if "other_level" in values:
        check_level(run, "other_level", values["other_level"], vdd, settings, high=False)
    for name, high in (("rise", True), ("fall", False)):
        if f"{name}_delay" not in values:
            continue
        window = windows[run.number][name]
        delay, slew = check_edge(run, name, values, vdd, settings, window, high)

        # Energy from the supply beyond leakage, and beyond the load's CV2 on a rise
        supply = -values[f"{name}_supply"] * vdd * 1e15
        energy = supply - leakage_nw * (window[1] - window[0]) * 1e-3
        if high:
            energy -= run.load * vdd * vdd
        sign = -1.0 if name == "rise" else 1.0
        result[name] = Edge(delay, slew, energy, sign * values[f"{name}_input"] * 1e15)
    return result


def charge_over_swing(run, pin, edge, charge, vdd):
    """Return a pin's capacitance in fF from the charge in fC that its source gave on one edge."""
    if not charge > 0:
        raise CharacteriseError(f"{run.describe()}: {pin} took {charge:.4g} fC on its {edge}, not a charge")
    return charge / vdd


def capacitance(run, values, vdd):
    """Return the charge over swing of a pin run's rise and fall in fF."""
    return [charge_over_swing(run, run.pin, name, sign * values[f"{name}_input"] * 1e15, vdd)
            for name, sign in (("rise", -1.0), ("fall", 1.0))]


def leakage_power(run, values):
    """Return the leakage of a leakage run in nW, failing unless power is drawn."""
    value = values["leakage"] * 1e9
    if not value > 0:
        raise CharacteriseError(f"{run.describe()}: leakage {value:.4g} nW is not a power drawn")
    return value


def slowest(samples):
    """Return (side state, value) of the largest value."""
    if not samples:
        raise CharacteriseError("no side state to pick from")
    return max(samples, key=lambda item: item[1])


def mean(values):
    values = list(values)
    if not values:
        raise CharacteriseError("no value to average")
    return sum(values) / len(values)


def assemble(cell, corner, settings, runs, results, windows):
    """Return the cell's Liberty figures from the measured runs."""
    vdd = corner.vdd

    # Leakage of each state, and the mean that energies leave out
    leakage = [(dict(run.state), leakage_power(run, results[run.number])) for run in runs if run.kind == "leakage"]
    leakage_mean = mean(value for _, value in leakage)

    # Edges of every arc run, by timing group and grid point
    groups = {}
    pins = {name: [] for name in (cell.clock, *cell.rails)}
    middle = centre(settings)
    for run in runs:
        if run.kind == "pin":
            pins[run.pin] += capacitance(run, results[run.number], vdd)
            continue
        if run.kind == "leakage":
            continue
        measured = edges(run, results[run.number], corner, settings, windows, leakage_mean)
        key = (run.arc.output, run.arc.related, run.kind)
        for name, edge in measured.items():
            groups.setdefault(key, {}).setdefault(name, {}).setdefault(run.point, []).append((run.arc, edge))
            if run.point == middle:
                pins[run.arc.related].append(charge_over_swing(run, run.arc.related, name, edge.input_charge, vdd))

    # Keep the slowest side state of each timing table, and the mean energy
    timings = []
    for (output, related, kind), by_edge in groups.items():
        tables = {}
        for name, by_point in by_edge.items():
            delays, slews, energies = {}, {}, {}
            for point, samples in by_point.items():
                delays[point] = slowest([(arc.describe(), edge.delay) for arc, edge in samples])[1]
                slews[point] = slowest([(arc.describe(), edge.slew) for arc, edge in samples])[1]
                energies[point] = mean(edge.energy for _, edge in samples)
            tables[f"cell_{name}"] = delays
            tables[f"{name}_transition"] = slews
            tables[f"{name}_power"] = energies
        timings.append(liberty.Timing(output, related, kind, tables))

    capacitances = {name: mean(figures) for name, figures in pins.items()}
    return liberty.CellFigures(
        name=cell.name,
        inputs=[cell.clock, *cell.rails],
        outputs={name: f"{cell.clock} & ({output.function})" for name, output in cell.outputs.items()},
        capacitance=capacitances,
        timings=timings,
        leakage=leakage,
    )


def characterise(cell, corner, spec, program, cell_netlist, folder, which):
    """Write and run one deck, and return the cell's figures at the corner."""
    deck = write_deck(cell, corner, spec, cell_netlist, folder, which)
    started = time.monotonic()
    try:
        text = run_deck(program, deck)
        results = parse_log(text, deck.runs)
        figures = assemble(cell, corner, spec.characterise, deck.runs, results, deck.windows)
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell.name} at {corner.name}: {error}, see "
                                f"{netlist.shown(deck.path.with_suffix('.log'))}") from None
    return figures, len(deck.runs), time.monotonic() - started


def clock_delays(cell, corner, spec, program, cell_netlist, folder):
    """Return the slowest CLK-to-output delays and slews of a cell, in ns, at the grid's centre point.

    The sizing loop and the datasheet quote this point, so the spec load
    must be its load. Returns name -> (side state, value) for rise_delay,
    rise_slew, fall_delay and fall_slew.
    """
    settings = spec.characterise
    middle = centre(settings)
    if abs(settings.loads[middle[1]] - spec.bench.load) > 1e-9:
        raise CharacteriseError(f"the delay bench runs at the grid's centre load {settings.loads[middle[1]]:g} fF, "
                                f"which differs from the spec load bench.load {spec.bench.load:g} fF")

    # Write one deck of the clock arcs
    runs = [Run(number, "clock", arc, None, settings.slews[middle[0]], settings.loads[middle[1]], middle,
                other=other_output(cell, arc.output))
            for number, arc in enumerate(clock_arcs(cell), start=1)]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = Deck(cell, corner, folder / "delay.sp", runs)
    deck.path.write_text(deck_text(cell, corner, settings, spec.bench, cell_netlist, runs, deck.windows))

    # Run it and keep the slowest side state of each figure
    try:
        results = parse_log(run_deck(program, deck), runs)
        samples = {name: [] for name in ("rise_delay", "rise_slew", "fall_delay", "fall_slew")}
        for run in runs:
            for edge_name, edge in edges(run, results[run.number], corner, settings, deck.windows, 0.0).items():
                samples[f"{edge_name}_delay"].append((run.arc.describe(), edge.delay))
                samples[f"{edge_name}_slew"].append((run.arc.describe(), edge.slew))
        return {name: slowest(values) for name, values in samples.items()}
    except CharacteriseError as error:
        raise CharacteriseError(f"{cell.name} at {corner.name}: {error}, see "
                                f"{netlist.shown(deck.path.with_suffix('.log'))}") from None


def area(cell, folder="build/lef"):
    """Return the cell's area in um2 from the SIZE of its LEF."""
    path = Path(folder) / f"{cell.name}.lef"
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read: {error.strerror}") from None
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE statement")
    try:
        return round(float(match.group(1)) * float(match.group(2)), 6)
    except ValueError:
        raise CharacteriseError(f"{path}: garbled SIZE {match.group(0).strip()!r}") from None


def committed_libraries(folder, corners):
    """Return corner name -> {cell: CellFigures} of the committed libraries."""
    libraries = {}
    for corner in corners:
        path = Path(folder) / f"{liberty.library_name(corner)}.lib"
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing; write the full tables with make lib")
        try:
            _, _, cells = liberty.read(path)
        except liberty.LibertyError as error:
            raise CharacteriseError(str(error)) from None
        libraries[corner.name] = (path, cells)
    return libraries


def main(argv=None):
    """Characterise cells at corners and write one Liberty file per corner."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.characterise", description=__doc__)
    parser.add_argument("cells", nargs="+", help="cell folders, for example cells/and2")
    parser.add_argument("--corner", action="append", required=True, metavar="NAME", help="corner to characterise")
    parser.add_argument("--points", choices=("all", "ci"), default="all",
                        help="every grid point, or the spec's ci_points written into the committed tables")
    parser.add_argument("--committed", help="folder of the committed libraries, needed with --points ci")
    parser.add_argument("--keep", metavar="FOLDER",
                        help="keep every other cell of the libraries in this folder, as they stand")
    parser.add_argument("--out", required=True, help="folder for the Liberty files")
    parser.add_argument("--work", default="build/characterise", help="folder for the decks and logs")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--lef", default="build/lef", help="folder of the LEF abstracts, for the areas")
    parser.add_argument("--spec", default="spec/kirpa.toml", help="spec file")
    arguments = parser.parse_args(argv)

    # Read the spec, the cells and their netlists
    try:
        spec = spec_module.load(arguments.spec)
        unknown = [name for name in arguments.corner if name not in spec.corners]
        if unknown:
            raise CharacteriseError(f"unknown corner {', '.join(unknown)}, the spec has {', '.join(spec.corners)}")
        corners = [spec.corners[name] for name in arguments.corner]
        if arguments.points == "ci" and not arguments.committed:
            raise CharacteriseError("--points ci needs --committed, the folder of the full tables")
        if arguments.points == "ci" and arguments.keep:
            raise CharacteriseError("--keep writes full tables; the CI path takes its cells from --committed")
        program = ngspice.program()
        cells = [dpdn.load_cell(folder) for folder in arguments.cells]
        netlists = {cell.name: extracted(cell, arguments.extracted) for cell in cells}
        areas = {cell.name: area(cell, arguments.lef) for cell in cells}
        committed = committed_libraries(arguments.committed, corners) if arguments.points == "ci" else {}
        kept = committed_libraries(arguments.keep, corners) if arguments.keep else {}
    except (CharacteriseError, ngspice.NgspiceError, spec_module.SpecError, dpdn.DpdnError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1

    # Run one deck per cell and corner on a fixed pool
    workers = spec.characterise.workers
    jobs = [(cell, corner) for corner in corners for cell in cells]
    print(f"characterise: {len(jobs)} deck{'' if len(jobs) == 1 else 's'} on {workers} workers, "
          f"{arguments.points} grid points")
    figures, failed = {}, []
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(characterise, cell, corner, spec, program, netlists[cell.name], arguments.work,
                               arguments.points): (cell, corner) for cell, corner in jobs}
        for future in as_completed(futures):
            cell, corner = futures[future]
            try:
                result, count, seconds_taken = future.result()
            except CharacteriseError as error:
                print(f"characterise: error: {error}", file=sys.stderr)
                failed.append(f"{cell.name} at {corner.name}")
                continue
            result.area = areas[cell.name]
            figures[(cell.name, corner.name)] = result
            print(f"characterise: {cell.name} at {corner.name}: {count} runs in {seconds_taken:.0f} s "
                  f"({time.monotonic() - started:.0f} s in all)")
    if failed:
        print(f"characterise: error: {len(failed)} of {len(jobs)} decks failed: {', '.join(failed)}", file=sys.stderr)
        return 1

    # Write one library per corner, merged into the committed tables on the CI path
    grid = liberty.grid_of(spec.characterise)
    points = grid_points(spec.characterise, arguments.points)
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for corner in corners:
        chosen = []
        for cell in cells:
            result = figures[(cell.name, corner.name)]
            if arguments.points == "ci":
                path, old = committed[corner.name]
                try:
                    if cell.name not in old:
                        raise CharacteriseError(f"{path} has no cell {cell.name}; write it with make lib")
                    result = liberty.merge(old[cell.name], result, points)
                except liberty.LibertyError as error:
                    print(f"characterise: error: {path}: {error}", file=sys.stderr)
                    return 1
            chosen.append(result)

        # Put the new tables in place of their cells among the kept ones, or after them
        if arguments.keep:
            fresh = {result.name: result for result in chosen}
            _, old = kept[corner.name]
            chosen = [fresh.pop(name, figures) for name, figures in old.items()] + list(fresh.values())
        path = Path(arguments.out) / f"{liberty.library_name(corner)}.lib"
        try:
            path.write_text(liberty.library_text(corner, grid, chosen, "python -m kirpa.characterise"))
        except liberty.LibertyError as error:
            print(f"characterise: error: {error}", file=sys.stderr)
            return 1
        print(f"characterise: wrote {netlist.shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
