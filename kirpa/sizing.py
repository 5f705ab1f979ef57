"""KIRPA width optimiser"""

# make size CELL=NAME runs scipy's differential evolution over the width
# groups of one cell. Every candidate is checked by kirpa.dpdn, sized,
# drawn by the cell's layout source and extracted by signoff extract in its
# worker's own folder, then runs through the energy bench (both bounded
# arrival cases at every fall offset of the spec) and a CLK-to-output delay
# deck at tt and ss, all fourteen decks side by side.
#
# Cost of a scored candidate, in fJ ns:
#   energy-delay product  mean energy per evaluation x slowest CLK-to-output
#                         rise, at the corner where it is larger
#   penalty factor        1 + weight x the excess of NED, NSD and the absolute
#                         spread over half their bounds, and of the mean
#                         energy and the input
#                         ratio over its bound, each the worst over both
#                         arrival cases, the fall sweep and both corners, as
#                         the rows take them
# A candidate whose network check, layout, extraction or bench fails is
# recorded as failed with its reason and costs FAILED_COST, so that it never
# wins. The cost leaves the skew cases out, so before the run adopts its
# best candidate it draws it again and runs every skew case at every fall
# offset and corner, and passes over a candidate with a wrong cycle for the
# next in cost (design review R35).

import argparse
import math
import queue
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from kirpa import characterise, dpdn, energy, netlist, ngspice, records
from kirpa import spec as spec_module

ROOT = Path(__file__).resolve().parents[1]

# Corners at which every candidate is scored
CORNERS = ("tt", "ss")

# Cost of a failed candidate, far above any energy-delay product in fJ ns
FAILED_COST = 1e9

# Figures of a candidate at one corner
FIGURES = ("mean_fj", "spread_fj", "ned_pct", "nsd_pct", "input_ratio", "delay_ns", "slew_ns")


class SizingError(Exception):
    """A cell, setting or run that cannot be sized."""


class CandidateError(Exception):
    """A candidate that failed in one stage, with the reason."""

    def __init__(self, stage, reason):
        super().__init__(f"{stage}: {reason}")
        self.stage = stage
        self.reason = reason


@dataclass(frozen=True)
class Group:
    """One width parameter of the schematic and the devices that it sizes."""

    name: str
    kind: str
    devices: tuple
    low: float
    high: float
    length: float


@dataclass(frozen=True)
class Problem:
    """The width groups of one cell: free ones, tied ones and their orders."""

    cell: dpdn.Cell
    cell_dir: Path
    groups: dict
    free: tuple
    tied: dict
    orders: tuple
    grid: float

    def bounds(self):
        return [(self.groups[name].low, self.groups[name].high) for name in self.free]


@dataclass(frozen=True)
class Limits:
    """Bounds of the rows that the cost protects."""

    ned_pct: float
    nsd_pct: float
    spread_fj: float
    input_ratio: float
    mean_fj: float


@dataclass
class Candidate:
    """One distinct set of widths, numbered in the order of its first request."""

    number: int
    generation: int
    widths: dict
    figures: dict = field(default_factory=dict)
    failure: str = ""
    cost: float = FAILED_COST
    edp: float = math.nan
    penalty: float = math.nan
    seconds: float = 0.0
    skew_wrong: int | None = None
    skew_first: str = ""

    @property
    def failed(self):
        return bool(self.failure)


def groups_of(subckt, spec):
    """Return parameter -> Group of an unsized schematic, with the slice's width bounds."""
    groups = {}
    for name in subckt.parameters:
        devices = [device for device in subckt.devices if device.width == name]
        kinds = {device.kind for device in devices}
        if len(kinds) != 1:
            raise SizingError(f"{subckt.name}: width {name} sizes both nfets and pfets")
        lengths = {device.length for device in devices}
        if len(lengths) != 1:
            raise SizingError(f"{subckt.name}: width {name} sizes devices of different lengths")
        kind = kinds.pop()
        high = spec.slice.nfet_width_max if kind == "nfet" else spec.slice.pfet_width_max
        groups[name] = Group(name, kind, tuple(device.name for device in devices), spec.devices.width_min, high,
                             lengths.pop())
    return groups


def read_rules(cell_dir, groups):
    """Return the tied widths and the orders of the cell's [sizing] table."""
    path = Path(cell_dir) / "cell.toml"
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle).get("sizing", {})
    except OSError as error:
        raise SizingError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML: {error}") from None
    if not isinstance(table, dict):
        raise SizingError(f"{path}: sizing is not a table")
    unknown = sorted(set(table) - {"tied", "at_least"})
    if unknown:
        raise SizingError(f"{path}: unknown key sizing.{unknown[0]}")

    def pairs(key):
        entries = table.get(key, [])
        if not isinstance(entries, list):
            raise SizingError(f"{path}: sizing.{key} is not a list of pairs")
        result = []
        for entry in entries:
            if not (isinstance(entry, list) and len(entry) == 2 and all(isinstance(name, str) for name in entry)):
                raise SizingError(f"{path}: sizing.{key} entry {entry!r} is not a pair of width names")
            for name in entry:
                if name not in groups:
                    raise SizingError(f"{path}: sizing.{key} names {name}, which no device of the schematic uses")
            result.append(tuple(entry))
        return result

    # Tied widths copy a free width of the same kind
    tied = {}
    for name, source in pairs("tied"):
        if name == source or name in tied or source in dict(pairs("tied")):
            raise SizingError(f"{path}: sizing.tied entry [{name}, {source}] ties a width twice or to a tied width")
        if groups[name].kind != groups[source].kind:
            raise SizingError(f"{path}: sizing.tied entry [{name}, {source}] ties an nfet width to a pfet width")
        tied[name] = source

    # Orders hold between free widths
    orders = pairs("at_least")
    for wider, narrower in orders:
        if wider in tied or narrower in tied:
            raise SizingError(f"{path}: sizing.at_least entry [{wider}, {narrower}] names a tied width")
        if wider == narrower:
            raise SizingError(f"{path}: sizing.at_least entry [{wider}, {narrower}] orders a width against itself")
    return tied, tuple(orders)


def load_problem(cell_dir, spec):
    """Return the sizing problem of a cell folder."""
    try:
        cell = dpdn.load_cell(cell_dir)
        subckt = netlist.parse(netlist.cell_netlist(cell_dir))
    except (dpdn.DpdnError, netlist.NetlistError) as error:
        raise SizingError(str(error)) from None
    groups = groups_of(subckt, spec)
    if not groups:
        raise SizingError(f"{subckt.name}: the schematic has no width parameters")
    tied, orders = read_rules(cell_dir, groups)
    free = tuple(name for name in groups if name not in tied)
    return Problem(cell, Path(cell_dir), groups, free, tied, orders, spec.sizing.width_grid)


def widths_of(problem, vector):
    """Return parameter -> width in um: each free value put on the grid inside its bounds, then the ties."""
    if len(vector) != len(problem.free):
        raise SizingError(f"{len(vector)} values for {len(problem.free)} free widths")
    widths = {}
    for name, value in zip(problem.free, vector):
        group = problem.groups[name]
        steps = round(float(value) / problem.grid)
        low, high = math.ceil(group.low / problem.grid - 1e-9), math.floor(group.high / problem.grid + 1e-9)
        widths[name] = round(min(max(steps, low), high) * problem.grid, 6)
    for _ in range(len(problem.orders) + 1):
        for wider, narrower in problem.orders:
            widths[wider] = max(widths[wider], widths[narrower])
    for name, source in problem.tied.items():
        widths[name] = widths[source]
    return {name: widths[name] for name in problem.groups}


def vector_of(problem, widths):
    """Return the free values of a widths table."""
    missing = [name for name in problem.free if name not in widths]
    if missing:
        raise SizingError(f"no width for {', '.join(missing)}")
    return numpy.array([widths[name] for name in problem.free], dtype=float)


def repair(problem, member):
    """Raise each wider free value of an order to its narrower partner's."""
    member = numpy.array(member, dtype=float)
    for _ in range(len(problem.orders) + 1):
        for wider, narrower in problem.orders:
            first, second = problem.free.index(wider), problem.free.index(narrower)
            member[first] = max(member[first], member[second])
    return member


def first_generation(problem, settings, start):
    """Return the initial population: the starting widths, then a Latin hypercube from the seed."""
    from scipy.stats import qmc

    bounds = numpy.array(problem.bounds())
    sampler = qmc.LatinHypercube(d=len(problem.free), rng=numpy.random.default_rng(settings.seed))
    members = qmc.scale(sampler.random(settings.population), bounds[:, 0], bounds[:, 1])
    members[0] = vector_of(problem, start)
    return numpy.array([repair(problem, member) for member in members])


def limits_of(spec, cell):
    """Return the row bounds of a cell with two or three input pairs."""
    targets = spec.targets
    spreads = {2: targets.absolute_spread_max_two_pairs, 3: targets.absolute_spread_max_three_pairs}
    budgets = {2: targets.energy_max_two_pairs, 3: targets.energy_max_three_pairs}
    if len(cell.pairs) not in spreads:
        raise SizingError(f"{cell.name} has {len(cell.pairs)} input pairs; the spec bounds cells of two or three")
    return Limits(targets.energy_spread_max, targets.energy_deviation_max, spreads[len(cell.pairs)],
                  targets.input_cap_ratio_max, budgets[len(cell.pairs)])


def excesses(figures, limits):
    """Return row -> its worst figure over the corners beyond the point where its penalty starts, as a share."""
    worst = {name: max(figures[corner][name] for corner in CORNERS)
             for name in ("ned_pct", "nsd_pct", "spread_fj", "input_ratio", "mean_fj")}
    starts = {
        "ned_pct": limits.ned_pct / 2,
        "nsd_pct": limits.nsd_pct / 2,
        "spread_fj": limits.spread_fj / 2,
        "input_ratio": limits.input_ratio,
        "mean_fj": limits.mean_fj,
    }
    return {name: max(0.0, worst[name] / starts[name] - 1.0) for name in starts}


def cost_of(figures, limits, weight):
    """Return (cost, energy-delay product, penalty factor) of a candidate's figures by corner."""
    missing = [f"{corner} {name}" for corner in CORNERS for name in FIGURES if name not in figures.get(corner, {})]
    if missing:
        raise SizingError(f"figures missing: {', '.join(missing)}")
    edp = max(figures[corner]["mean_fj"] * figures[corner]["delay_ns"] for corner in CORNERS)
    penalty = 1.0 + weight * sum(excesses(figures, limits).values())
    return edp * penalty, edp, penalty


def best(candidates):
    """Return the scored candidate of least cost, the earlier one on a tie."""
    scored = [candidate for candidate in candidates if not candidate.failed]
    if not scored:
        raise SizingError("no candidate was scored")
    return min(scored, key=lambda candidate: (candidate.cost, candidate.number))


def gate_area(problem, widths):
    """Return the summed gate area W x L of every device, in um2."""
    return sum(widths[name] * group.length * len(group.devices) for name, group in problem.groups.items())


def sizes_text(problem, widths, heading):
    """Return a sizes file for the widths."""
    lines = ["# Generated by python -m kirpa.sizing; do not edit", f"# Chosen widths of {problem.cell.name}, in um",
             ""]
    lines += [f"# {line}" for line in heading]
    lines += ["", "[widths]"]
    lines += [f"{name} = {widths[name]:g}" for name in problem.groups]
    return "\n".join(lines) + "\n"


def run_step(command, cwd, log):
    """Run one build step, failing with the last line of its output."""
    completed = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        lines = (completed.stderr or completed.stdout).strip().splitlines()
        raise RuntimeError(lines[-1] if lines else f"exit status {completed.returncode}")


class Worker:
    """One worker's folder: its sizes, build tree and sign-off configuration."""

    def __init__(self, folder, problem):
        self.folder = Path(folder)
        self.problem = problem
        shutil.rmtree(self.folder, ignore_errors=True)
        for part in ("sizes", "build/cdl", "build/gds", "build/lef", "signoff"):
            (self.folder / part).mkdir(parents=True, exist_ok=True)
        for path in (ROOT / "signoff").glob("*.toml"):
            shutil.copy(path, self.folder / "signoff" / path.name)

    def build(self, widths):
        """Write the sizes, draw and extract, and return the extracted netlist."""
        name = self.problem.cell.name
        sizes = self.folder / "sizes" / f"{name}.toml"
        sizes.write_text(sizes_text(self.problem, widths, ["A candidate of the sizing loop"]))
        python = sys.executable
        steps = [
            ("network", [python, "-m", "kirpa.dpdn", str(self.problem.cell_dir), str(sizes)], ROOT),
            ("netlist", [python, "-m", "kirpa.netlist", str(self.problem.cell_dir), str(sizes),
                         str(self.folder / "build" / "cdl" / f"{name}.cdl")], ROOT),
            ("layout", [python, "-m", "kirpa.layout", str(self.problem.cell_dir), str(sizes),
                        "--gds", str(self.folder / "build" / "gds" / f"{name}.gds"),
                        "--lef", str(self.folder / "build" / "lef" / f"{name}.lef")], ROOT),
            ("extraction", ["signoff", "extract", "signoff/kirpa.toml", name], self.folder),
        ]
        extracted = self.folder / "build" / "extracted" / f"{name}.spice"
        extracted.unlink(missing_ok=True)
        for stage, command, cwd in steps:
            try:
                run_step([str(part) for part in command], cwd, self.folder / f"{stage}.out")
            except (RuntimeError, OSError) as error:
                raise CandidateError(stage, str(error)) from None
        try:
            return energy.extracted(self.problem.cell, extracted)
        except energy.EnergyError as error:
            raise CandidateError("extraction", str(error)) from None


def bench_figures(problem, spec, program, cell_netlist, folder, corners=CORNERS):
    """Run the energy sweep and the delay deck of every corner side by side and return figures by corner."""
    cell = problem.cell
    folder = Path(folder)
    jobs = []
    decks = len(energy.BOUNDED) * len(spec.bench.offsets[corners[0]].falls) + 1
    with ThreadPoolExecutor(max_workers=len(corners) * decks) as pool:
        for name in corners:
            corner = spec.corners[name]
            bounded = [arrival for arrival in energy.arrivals(cell, spec, name) if arrival.name in energy.BOUNDED]
            for arrival in bounded:
                for number, fall in enumerate(spec.bench.offsets[name].falls, start=1):
                    deck = energy.write_deck(cell, corner, spec, cell_netlist,
                                             folder / name / arrival.name / f"fall{number}", fall, arrival)
                    jobs.append((name, "energy", pool.submit(energy.run_deck, program, deck, spec.bench)))
            jobs.append((name, "delay", pool.submit(characterise.clock_delays, cell, corner, spec, program,
                                                    cell_netlist, folder / name / "delay")))

        # Collect every deck, naming the first that failed
        results = {name: [] for name in corners}
        delays = {}
        errors = []
        for name, kind, job in jobs:
            try:
                value = job.result()
            except (energy.EnergyError, characterise.CharacteriseError, ngspice.NgspiceError, OSError) as error:
                errors.append(f"{name} {kind}: {error}")
                continue
            if kind == "energy":
                results[name].append(value)
            else:
                delays[name] = value
    if errors:
        raise CandidateError("bench", errors[0])

    figures = {}
    for name in corners:
        worst = energy.worst(results[name])
        figures[name] = {key: worst[key][0] for key in ("mean_fj", "spread_fj", "ned_pct", "nsd_pct", "input_ratio")}
        figures[name]["delay_ns"] = delays[name]["rise_delay"][1]
        figures[name]["slew_ns"] = delays[name]["rise_slew"][1]
    return figures


def skew_wrong_cycles(problem, spec, program, cell_netlist, folder, corners=CORNERS):
    """Run every skew case at every fall offset and corner side by side; return the wrong cycles and the first one."""
    cell = problem.cell
    folder = Path(folder)
    jobs = []
    with ThreadPoolExecutor(max_workers=2 * len(cell.pairs) * len(spec.bench.offsets[corners[0]].falls)) as pool:
        for name in corners:
            corner = spec.corners[name]
            skewed = [arrival for arrival in energy.arrivals(cell, spec, name) if arrival.name not in energy.BOUNDED]
            for arrival in skewed:
                for number, fall in enumerate(spec.bench.offsets[name].falls, start=1):
                    deck = energy.write_deck(cell, corner, spec, cell_netlist,
                                             folder / name / arrival.name / f"fall{number}", fall, arrival)
                    jobs.append(pool.submit(energy.run_deck, program, deck, spec.bench))

        # Collect every deck, naming the first that failed
        results, errors = [], []
        for job in jobs:
            try:
                results.append(job.result())
            except (energy.EnergyError, ngspice.NgspiceError, OSError) as error:
                errors.append(str(error))
    if errors:
        raise CandidateError("skew bench", errors[0])
    if not results:
        raise CandidateError("skew bench", f"{cell.name} has no skew case")
    first = energy.first_wrong(results)
    return sum(result.wrong_cycles for result in results), first[0] if first else ""


def adopt(candidates, check, report=print):
    """Return the scored candidate of least cost whose skew cases give no wrong cycle, and those passed over.

    check(candidate) sets the candidate's skew_wrong and skew_first, or
    raises CandidateError when its skew bench cannot run.
    """
    passed = []
    for candidate in sorted((each for each in candidates if not each.failed),
                            key=lambda each: (each.cost, each.number)):
        try:
            check(candidate)
        except CandidateError as error:
            raise SizingError(f"candidate {candidate.number}: {error}") from None
        if candidate.skew_wrong is None:
            raise SizingError(f"candidate {candidate.number}: the skew check gave no count")
        report(f"skew check: candidate {candidate.number}, {candidate.skew_wrong} wrong cycles"
               + (f", first {candidate.skew_first}" if candidate.skew_first else ""))
        if candidate.skew_wrong == 0:
            return candidate, passed
        passed.append(candidate)
    if not passed:
        raise SizingError("no candidate was scored")
    raise SizingError(f"every scored candidate gave a wrong cycle under skew, {len(passed)} checked")


class Loop:
    """The archive of candidates and the pool of worker folders."""

    def __init__(self, problem, spec, program, work, report=print):
        self.problem = problem
        self.spec = spec
        self.program = program
        self.limits = limits_of(spec, problem.cell)
        self.report = report
        self.candidates = {}
        self.generation = 0
        self.lock = threading.Lock()
        self.folders = queue.Queue()
        for number in range(1, spec.sizing.workers + 1):
            self.folders.put(Worker(Path(work) / f"worker{number}", problem))

    def key(self, vector):
        return tuple(widths_of(self.problem, vector).values())

    def register(self, vector):
        """Return the candidate of a vector, numbering a new one."""
        key = self.key(vector)
        with self.lock:
            if key not in self.candidates:
                widths = dict(zip(self.problem.groups, key))
                self.candidates[key] = Candidate(len(self.candidates) + 1, self.generation, widths)
                return self.candidates[key], True
            return self.candidates[key], False

    def evaluate(self, candidate):
        """Draw, extract and simulate one candidate in a free worker folder, recording its outcome."""
        worker = self.folders.get()
        started = time.monotonic()
        try:
            cell_netlist = worker.build(candidate.widths)
            candidate.figures = bench_figures(self.problem, self.spec, self.program, cell_netlist,
                                              worker.folder / "bench")
            candidate.cost, candidate.edp, candidate.penalty = cost_of(candidate.figures, self.limits,
                                                                       self.spec.sizing.penalty_weight)
        except CandidateError as error:
            candidate.failure = str(error)
            candidate.cost = FAILED_COST
        finally:
            candidate.seconds = time.monotonic() - started
            self.folders.put(worker)
        self.report(describe(candidate))
        return candidate

    def skew_check(self, candidate):
        """Draw and extract a candidate again in a free worker folder and count its wrong cycles under skew."""
        worker = self.folders.get()
        try:
            cell_netlist = worker.build(candidate.widths)
            candidate.skew_wrong, candidate.skew_first = skew_wrong_cycles(
                self.problem, self.spec, self.program, cell_netlist, worker.folder / "skew")
        finally:
            self.folders.put(worker)

    def map(self, function, vectors):
        """Score a generation: new widths in parallel on the workers, then every vector through scipy's function."""
        vectors = list(vectors)
        fresh = []
        for vector in vectors:
            candidate, new = self.register(vector)
            if new:
                fresh.append(candidate)
        self.report(f"generation {self.generation}: {len(vectors)} members, {len(fresh)} new candidates")
        with ThreadPoolExecutor(max_workers=self.spec.sizing.workers) as pool:
            list(pool.map(self.evaluate, fresh))
        self.generation += 1
        return [function(vector) for vector in vectors]

    def cost(self, vector):
        """Return the recorded cost of a vector, scoring it now if it is new."""
        candidate, new = self.register(vector)
        if new:
            self.evaluate(candidate)
        return candidate.cost


def describe(candidate):
    """Return one progress line of a candidate."""
    widths = " ".join(f"{value:g}" for value in candidate.widths.values())
    if candidate.failed:
        return f"candidate {candidate.number} [{widths}]: failed in {candidate.failure}"
    figures = candidate.figures
    return (f"candidate {candidate.number} [{widths}]: cost {candidate.cost:.2f}, "
            + ", ".join(f"{corner} {figures[corner]['mean_fj']:.1f} fJ {figures[corner]['delay_ns'] * 1000:.0f} ps "
                        f"NED {figures[corner]['ned_pct']:.2f} % NSD {figures[corner]['nsd_pct']:.2f} %"
                        for corner in CORNERS)
            + f" ({candidate.seconds:.0f} s)")


def optimise(loop, settings, start):
    """Run differential evolution from the first generation and return the archive's candidates."""
    from scipy.optimize import differential_evolution

    problem = loop.problem
    differential_evolution(
        loop.cost, problem.bounds(), maxiter=settings.generations, init=first_generation(problem, settings, start),
        rng=numpy.random.default_rng(settings.seed), polish=False, updating="deferred", workers=loop.map,
        tol=0.0, atol=0.0,
    )
    return sorted(loop.candidates.values(), key=lambda candidate: candidate.number)


def corner_cells(candidate, corner):
    """Return the figure cells of one corner."""
    if candidate.failed:
        return ["", "", "", "", ""]
    figures = candidate.figures[corner]
    return [f"{figures['delay_ns'] * 1000:.1f}", f"{figures['mean_fj']:.2f}", f"{figures['spread_fj']:.2f}",
            f"{figures['ned_pct']:.2f}", f"{figures['nsd_pct']:.2f}"]


def table(header, rows):
    """Return a Markdown table."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def report_text(problem, spec, candidates, chosen, run_line, plot_name, passed=()):
    """Return the generated sizing report, with the candidates that the skew check passed over."""
    name = problem.cell.name
    limits = limits_of(spec, problem.cell)
    failed = [candidate for candidate in candidates if candidate.failed]
    lines = [
        "<!-- Generated by python -m kirpa.sizing; do not edit -->",
        f"# Sizing of {name}",
        "",
        f"This report lists every candidate that `make size CELL={name}` scored. Each candidate was sized, drawn by "
        "the layout source, extracted by `signoff extract` and run through the energy bench's clock and offset "
        "arrival cases at every fall offset of the spec and through a CLK-to-output delay deck, at tt and ss, with "
        "the kit's combined models.",
        "",
        f"Run: {run_line}",
        "",
        f"Chosen candidate: {chosen.number} of {len(candidates)}",
        "",
        "## Chosen widths",
        "",
    ]
    lines += table(["group", "devices", "width (um)"],
                   [[group.name, " ".join(group.devices), f"{chosen.widths[group.name]:g}"]
                    for group in problem.groups.values()])
    ties = [f"{tied} follows {source}" for tied, source in problem.tied.items()]
    orders = [f"{wider} is at least {narrower}" for wider, narrower in problem.orders]
    lines += [
        "",
        "## Cost",
        "",
        "The cost is the energy-delay product in fJ ns at the corner where it is larger, times a penalty factor. "
        "Energy is the mean energy per evaluation with every charge counted. Delay is the slowest CLK-to-output "
        f"rise at {spec.characterise.slews[characterise.centre(spec.characterise)[0]] * 1000:g} ps input slew and "
        f"{spec.bench.load:g} fF load. The penalty factor is 1 plus {spec.sizing.penalty_weight:g} times the sum of "
        "each row's excess, taken as the rows take it (worst over both arrival cases, the fall sweep and both "
        "corners).",
        "",
    ]
    lines += table(["row", "bound", "penalty starts above"], [
        ["energy spread (NED)", f"{limits.ned_pct:g} %", f"{limits.ned_pct / 2:g} %"],
        ["energy deviation (NSD)", f"{limits.nsd_pct:g} %", f"{limits.nsd_pct / 2:g} %"],
        ["absolute spread", f"{limits.spread_fj:g} fJ", f"{limits.spread_fj / 2:g} fJ"],
        ["input balance", f"{limits.input_ratio:g}", f"{limits.input_ratio:g}"],
        ["energy budget", f"{limits.mean_fj:g} fJ", f"{limits.mean_fj:g} fJ"],
    ])
    lines += [
        "",
        f"Widths run from {spec.devices.width_min:g} um to the widest that the slice draws "
        f"({spec.slice.nfet_width_max:g} um for nfets, {spec.slice.pfet_width_max:g} um for pfets) on a "
        f"{problem.grid:g} um grid. The layout source needs "
        + ", ".join(ties + orders) + ".",
        "",
        f"![NED against energy-delay product]({plot_name})",
        "",
        "## Candidates",
        "",
        f"{len(candidates)} candidates, {len(failed)} failed. Gate area is the summed W x L of every device; the "
        "cell's area is fixed by the slice.",
        "",
    ]
    rows = []
    for candidate in candidates:
        state = "failed" if candidate.failed else ("**chosen**" if candidate is chosen else "scored")
        cost = "" if candidate.failed else f"{candidate.cost:.2f}"
        rows.append([str(candidate.number), str(candidate.generation)]
                    + [f"{candidate.widths[name]:g}" for name in problem.groups]
                    + [f"{gate_area(problem, candidate.widths):.3f}", cost, state])
    lines += table(["#", "gen", *problem.groups, "gate area (um2)", "cost", "state"], rows)
    lines += ["", "Figures at each corner: delay in ps, energy per evaluation and absolute spread in fJ, NED and NSD "
              "in %.", ""]
    rows = []
    for candidate in candidates:
        ratio = "" if candidate.failed else f"{max(candidate.figures[c]['input_ratio'] for c in CORNERS):.3f}"
        edp = "" if candidate.failed else f"{candidate.edp:.2f}"
        penalty = "" if candidate.failed else f"{candidate.penalty:.3f}"
        rows.append([str(candidate.number)] + corner_cells(candidate, "tt") + corner_cells(candidate, "ss")
                    + [ratio, edp, penalty])
    header = ["#"] + [f"{corner} {name}" for corner in CORNERS
                      for name in ("delay", "energy", "spread", "NED", "NSD")] + ["input ratio", "EDP", "penalty"]
    lines += table(header, rows)
    if failed:
        lines += ["", "## Failed candidates", ""]
        lines += table(["#", "reason"], [[str(candidate.number), candidate.failure.replace("|", "/")]
                                         for candidate in failed])

    # List the skew check of each candidate it reached, in cost order
    checked = [*passed, chosen]
    lines += [
        "",
        "## Skew check",
        "",
        "The cost leaves the skew cases out, so the run drew the best candidate again and ran every skew case of "
        "the energy bench at every fall offset, at tt and ss, before it adopted it. A candidate with a wrong cycle "
        "is passed over for the next in cost (design review R35).",
        "",
    ]
    lines += table(["#", "cost", "wrong cycles under skew", "first wrong cycle", "state"],
                   [[str(candidate.number), f"{candidate.cost:.2f}", str(candidate.skew_wrong),
                     candidate.skew_first.replace("|", "/"), "chosen" if candidate is chosen else "passed over"]
                    for candidate in checked])
    return "\n".join(lines) + "\n"


def plot(candidates, chosen, path):
    """Draw NED against energy-delay product at both corners into a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner, marker in zip(CORNERS, ("o", "s")):
        scored = [candidate for candidate in candidates if not candidate.failed]
        points = [(c.figures[corner]["mean_fj"] * c.figures[corner]["delay_ns"], c.figures[corner]["ned_pct"])
                  for c in scored]
        axes.scatter([x for x, _ in points], [y for _, y in points], s=12, marker=marker, alpha=0.6, label=corner)
        figures = chosen.figures[corner]
        axes.scatter([figures["mean_fj"] * figures["delay_ns"]], [figures["ned_pct"]], s=60, marker=marker,
                     facecolors="none", edgecolors="black")
    axes.set_xlabel("energy-delay product (fJ ns)")
    axes.set_ylabel("NED, worst over arrival cases and fall sweep (%)")
    axes.legend(title="corner (circled: chosen)", fontsize=8, title_fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv=None):
    """Size one cell and write its sizes file, report and plot."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.sizing", description=__doc__)
    parser.add_argument("cell_dir", help="cell folder, for example cells/and2")
    parser.add_argument("--spec", default=str(ROOT / "spec" / "kirpa.toml"), help="spec file")
    parser.add_argument("--population", type=int, help="candidates per generation, in place of the spec's")
    parser.add_argument("--generations", type=int, help="generations after the first, in place of the spec's")
    parser.add_argument("--work", help="folder of the worker copies, default build/sizing/CELL")
    parser.add_argument("--out", default=str(ROOT), help="folder that receives sizes/ and reports/sizing/")
    arguments = parser.parse_args(argv)

    def report(line):
        print(f"sizing: {line}", flush=True)

    started = time.monotonic()
    try:
        # Read the spec, the cell and its starting widths
        spec = spec_module.load(arguments.spec)
        settings = spec.sizing
        given = {"population": arguments.population, "generations": arguments.generations}
        settings = spec_module.Sizing(**{**settings.__dict__,
                                         **{key: value for key, value in given.items() if value is not None}})
        if settings.population < 5:
            raise SizingError(f"population {settings.population} is below the 5 that differential evolution needs")
        if settings.generations < 0:
            raise SizingError(f"generations {settings.generations} is below 0")
        problem = load_problem(arguments.cell_dir, spec)
        name = problem.cell.name
        out = Path(arguments.out)
        sizes_path = out / "sizes" / f"{name}.toml"
        start = netlist.read_sizes(ROOT / "sizes" / f"{name}.toml")
        program = ngspice.program()
        state = records.source_state()
        work = Path(arguments.work or ROOT / "build" / "sizing" / name)
        report(f"{name}: {len(problem.free)} free widths, population {settings.population}, "
               f"{settings.generations} generations, seed {settings.seed}, {settings.workers} workers in {work}")

        # Run the optimiser
        loop = Loop(problem, spec, program, work, report)
        candidates = optimise(loop, settings, start)
        chosen, passed = adopt(candidates, loop.skew_check, report)
        minutes = (time.monotonic() - started) / 60
        report(f"chose candidate {chosen.number} of {len(candidates)} after {minutes:.1f} min")

        # Write the sizes, the report and the plot
        command = f"python -m kirpa.sizing {arguments.cell_dir}"
        run_line = (f"`{command}` at {state}, seed {settings.seed}, population {settings.population}, "
                    f"{settings.generations} generations, {len(candidates)} candidates in {minutes:.0f} min "
                    f"on {settings.workers} workers.")
        heading = [f"Chosen by {command} at {state}",
                   f"seed {settings.seed}, population {settings.population}, {settings.generations} generations: "
                   f"candidate {chosen.number} of {len(candidates)}, cost {chosen.cost:.3f} fJ ns"]
        sizes_path.parent.mkdir(parents=True, exist_ok=True)
        sizes_path.write_text(sizes_text(problem, chosen.widths, heading))
        report_path = out / "reports" / "sizing" / f"{name}.md"
        report_path.parent.mkdir(parents=True, exist_ok=True)
        plot_path = report_path.with_suffix(".png")
        plot(candidates, chosen, plot_path)
        report_path.write_text(report_text(problem, spec, candidates, chosen, run_line, plot_path.name, passed))
        for path in (sizes_path, report_path, plot_path):
            report(f"wrote {netlist.shown(path)}")
    except (SizingError, spec_module.SpecError, netlist.NetlistError, ngspice.NgspiceError, records.RecordError,
            OSError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
