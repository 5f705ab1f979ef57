"""KIRPA core mutants of the extracted AND2."""

# Each file in tests/cases/mutants/ plants one deliberate test bug in the
# sense-amplifier core of kirpa_and2_1: a schematic device deleted, or one
# of its terminals moved to another net. The schematic device is found in
# the extracted netlist by its type, terminal nets and width, the change is
# made in a copy, and the energy bench runs the copy at tt. A mutant is
# caught by the bench's function check, or by an energy row of the sign-off
# configuration that passes on the intact cell and fails on the mutant.

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from kirpa import dpdn, records
from kirpa import netlist as netlist_module

ROOT = Path(__file__).resolve().parents[1]
CELL_DIR = ROOT / "cells" / "and2"
MUTANTS = ROOT / "tests" / "cases" / "mutants"
SCHEMATIC = ROOT / "build" / "cdl" / "kirpa_and2_1.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "kirpa_and2_1.spice"
SIGNOFF = ROOT / "signoff" / "kirpa.toml"
WORK = ROOT / "build" / "mutants"
REPORT = ROOT / "reports" / "core_mutants.md"

BENCH = "energy_and2"
CORNER = "tt"
INTACT = "intact"

# Each bench runs its three fall offsets side by side, so two benches at
# once keep to six ngspice processes
WORKERS = 2

ACTIONS = ("delete", "move")
TERMINALS = ("drain", "gate", "source")
KEYS = {"delete": {"device", "action"}, "move": {"device", "action", "terminal", "net"}}

# Token positions of an extracted device line
POSITIONS = {"drain": 1, "gate": 2, "source": 3, "body": 4}

# Widths agree to the nm; the layout grid is 5 nm
WIDTH_TOLERANCE = 1e-3

# Energy bench message of a wrong output
FUNCTION_ERROR = re.compile(r".*: cycle \d+, vector [^:]+: \w+ = \S+ V near the end of \w+, expected (high|low)")
FIGURE = re.compile(r"(\w+) = (\S+)")

# Figures shown for each mutant: figure, heading, format
SHOWN = (
    ("mean_fj", "mean fJ", "{:.1f}"),
    ("spread_fj", "spread fJ", "{:.2f}"),
    ("ned_pct", "NED %", "{:.2f}"),
    ("nsd_pct", "NSD %", "{:.2f}"),
    ("input_ratio", "input ratio", "{:.3f}"),
)


class MutantError(Exception):
    """A mutant file, netlist or bench run that cannot be read or used."""


@dataclass(frozen=True)
class Mutant:
    """One deliberate test bug, named by a schematic device."""

    name: str
    path: Path
    device: str
    action: str
    terminal: str | None = None
    net: str | None = None


@dataclass(frozen=True)
class Device:
    """One transistor line of the extracted netlist."""

    name: str
    line: int
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float


@dataclass(frozen=True)
class Extracted:
    """The physical lines of an extracted netlist, its devices and its nets by lower-case name."""

    path: Path
    lines: tuple
    devices: tuple
    nets: dict


@dataclass(frozen=True)
class Mapping:
    """A mutant, its schematic device and the extracted device that stands for it."""

    mutant: Mutant
    schematic: netlist_module.Device
    device: Device
    twins: tuple

    def describe(self):
        """Return the change in schematic terms, such as XN3 source sy to A."""
        if self.mutant.action == "delete":
            return f"{self.mutant.device} deleted"
        old = getattr(self.schematic, self.mutant.terminal)
        return f"{self.mutant.device} {self.mutant.terminal} {old} to {self.mutant.net}"

    @property
    def weakens_only(self):
        """Deleting one of two identical parallel devices leaves the circuit intact."""
        return self.mutant.action == "delete" and bool(self.twins)


@dataclass(frozen=True)
class Outcome:
    """What the energy bench made of one netlist."""

    name: str
    figures: dict | None
    function_error: str | None
    bench_error: str | None
    seconds: float


@dataclass(frozen=True)
class Row:
    """One energy row of the sign-off configuration."""

    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str

    def passes(self, figures):
        value = figures[self.figure]
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum

    def bound(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.minimum is not None:
            parts.append(f"min {self.minimum:g}{unit}")
        if self.maximum is not None:
            parts.append(f"max {self.maximum:g}{unit}")
        return ", ".join(parts)


def read_toml(path):
    """Read a TOML file, failing with its name."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise MutantError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MutantError(f"{path}: not valid TOML: {error}") from None


def read_mutant(path):
    """Read one mutant file, failing on a missing or unknown key, action or terminal."""
    path = Path(path)
    raw = read_toml(path)

    # Check the device and the action
    for key in ("device", "action"):
        if key not in raw:
            raise MutantError(f"{path}: missing key {key}")
    for key, value in raw.items():
        if not isinstance(value, str) or not value:
            raise MutantError(f"{path}: key {key} must be a name")
    action = raw["action"]
    if action not in ACTIONS:
        raise MutantError(f"{path}: unknown action {action!r}, a mutant can {' or '.join(ACTIONS)}")

    # Check the keys of the action
    unknown = sorted(set(raw) - KEYS[action])
    if unknown:
        raise MutantError(f"{path}: unknown key {', '.join(unknown)} for action {action}")
    missing = sorted(KEYS[action] - set(raw))
    if missing:
        raise MutantError(f"{path}: missing key {', '.join(missing)} for action {action}")
    if action == "move" and raw["terminal"] not in TERMINALS:
        raise MutantError(f"{path}: unknown terminal {raw['terminal']!r}, a mutant moves the "
                          f"{', '.join(TERMINALS)}")
    return Mutant(path.stem, path, raw["device"], action, raw.get("terminal"), raw.get("net"))


def read_mutants(folder=MUTANTS):
    """Read every mutant file of the folder in name order; subfolders are not read."""
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise MutantError(f"{folder} holds no mutant files")
    return [read_mutant(path) for path in paths]


def parse_width(path, number, name, tokens):
    """Return the w= value of an extracted device line in um."""
    values = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise MutantError(f"{path}: line {number}: device {name}: cannot read {token!r}")
        values[key.lower()] = value
    if "w" not in values:
        raise MutantError(f"{path}: line {number}: device {name}: missing w=")
    if not netlist_module.NUMBER.fullmatch(values["w"]):
        raise MutantError(f"{path}: line {number}: device {name}: w={values['w']} is not a number")
    return float(values["w"])


def read_extracted(path, cell_name):
    """Read the cell's subcircuit from an extracted netlist, failing on any line it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise MutantError(f"{path} is missing; write it with signoff extract signoff/kirpa.toml {cell_name}")
    lines = tuple(path.read_text().splitlines())
    devices, nets = [], {}
    found, inside = False, False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        # Open and close the one subcircuit
        if keyword == ".subckt":
            if found:
                raise MutantError(f"{path}: line {number}: a second subcircuit, one per file is read")
            if len(words) < 2 or words[1].lower() != cell_name.lower():
                raise MutantError(f"{path}: line {number}: subcircuit {' '.join(words[1:2])} is not {cell_name}")
            found, inside = True, True
            nets.update((port.lower(), port) for port in words[2:])
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if not inside:
            raise MutantError(f"{path}: line {number}: cannot read outside the subcircuit: {line.strip()}")

        # Read a transistor
        if keyword.startswith("x"):
            if len(words) < 6 or words[5] not in netlist_module.MODELS:
                raise MutantError(f"{path}: line {number}: not a transistor of a known model: {line.strip()}")
            width = parse_width(path, number, words[0], words[6:])
            devices.append(Device(words[0], number, words[5], *words[1:5], width))
            nets.update((net.lower(), net) for net in words[1:5])
            continue

        # Read a capacitor's nets
        if keyword.startswith("c") and len(words) == 4:
            nets.update((net.lower(), net) for net in words[1:3])
            continue

        raise MutantError(f"{path}: line {number}: cannot read: {line.strip()}")

    if not found:
        raise MutantError(f"{path} holds no {cell_name} subcircuit")
    if inside:
        raise MutantError(f"{path}: subcircuit {cell_name} has no .ends")
    if not devices:
        raise MutantError(f"{path}: subcircuit {cell_name} has no transistors")
    return Extracted(path, lines, tuple(devices), nets)


def same_device(schematic, device):
    """Return whether an extracted device has the schematic device's type, nets and width."""
    def names(*nets):
        return sorted(net.lower() for net in nets)

    return (
        device.model == schematic.model
        and device.gate.lower() == schematic.gate.lower()
        and device.body.lower() == schematic.body.lower()
        and names(device.drain, device.source) == names(schematic.drain, schematic.source)
        and abs(device.width - schematic.width) <= WIDTH_TOLERANCE
    )


def map_mutant(mutant, schematic, extracted):
    """Return the mapping of a mutant onto the first matching extracted device in file order."""
    try:
        device = schematic.device(mutant.device)
    except KeyError:
        raise MutantError(f"{mutant.path}: schematic {schematic.name} has no device {mutant.device}") from None

    # Match by type, gate, body, drain and source in either order, and width
    matches = [candidate for candidate in extracted.devices if same_device(device, candidate)]
    if not matches:
        raise MutantError(
            f"{mutant.path}: no device of {extracted.path} matches {mutant.device} "
            f"({device.drain} {device.gate} {device.source} {device.body} {device.model} W={device.width:g})"
        )

    # Check the new net of a moved terminal
    if mutant.action == "move":
        if mutant.net.lower() not in extracted.nets:
            raise MutantError(f"{mutant.path}: net {mutant.net} is not a net of {extracted.path}")
        if mutant.net.lower() == getattr(device, mutant.terminal).lower():
            raise MutantError(f"{mutant.path}: the {mutant.terminal} of {mutant.device} is already on {mutant.net}")
    return Mapping(mutant, device, matches[0], tuple(match.name for match in matches[1:]))


def moved_position(mapping):
    """Return the token position that carries the schematic's net of the moved terminal.

    Drain and source may be swapped in the extracted line. When both carry
    the same net, the terminal keeps its own position.
    """
    terminal = mapping.mutant.terminal
    net = getattr(mapping.schematic, terminal).lower()
    if terminal == "gate":
        return POSITIONS["gate"]
    other = "source" if terminal == "drain" else "drain"
    for name in (terminal, other):
        if getattr(mapping.device, name).lower() == net:
            return POSITIONS[name]
    raise MutantError(f"{mapping.device.name} carries no {net} on its drain or source")


def mutate(extracted, mapping):
    """Return the lines of the netlist with the mutant's change made."""
    lines = list(extracted.lines)
    index = mapping.device.line - 1
    if mapping.mutant.action == "delete":
        del lines[index]
        return lines

    # Replace the one token in place, keeping the rest of the line as it is
    position = moved_position(mapping)
    spans = [match.span() for match in re.finditer(r"\S+", lines[index])]
    start, end = spans[position]
    net = extracted.nets[mapping.mutant.net.lower()]
    lines[index] = lines[index][:start] + net + lines[index][end:]
    return lines


def header(mapping):
    """Return the comment lines that open a mutated copy."""
    twins = ""
    if mapping.twins:
        twins = f", the first of {mapping.device.name} and {', '.join(mapping.twins)} in file order"
    return [
        f"* Deliberate test bug: {mapping.describe()}, written by python -m kirpa.mutants",
        f"* from {netlist_module.shown(mapping.mutant.path)}. The schematic's {mapping.mutant.device} is "
        f"{mapping.device.name} on line {mapping.device.line}{twins}.",
    ]


def write_copy(extracted, mapping, folder):
    """Write the mutated copy into its own folder and return its path."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    path = folder / extracted.path.name
    path.write_text("\n".join(header(mapping) + mutate(extracted, mapping)) + "\n")
    return path


def read_rows(path=SIGNOFF, bench=BENCH):
    """Return the rows of the sign-off configuration that bind the bench's figures."""
    raw = read_toml(path)

    rows = []
    for entry in raw.get("spec", []):
        owner, _, figure = entry.get("figure", "").partition(".")
        if owner != bench:
            continue
        if "min" not in entry and "max" not in entry:
            raise MutantError(f"{path}: row {entry.get('name')} binds {bench}.{figure} with no min or max")
        rows.append(Row(entry["name"], figure, entry.get("min"), entry.get("max"), entry.get("unit", "")))
    if not rows:
        raise MutantError(f"{path}: no row binds a figure of {bench}")
    return rows


def parse_figures(text, log):
    """Return figure -> value from the bench's stdout, failing on any line it cannot read."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise MutantError(f"cannot read the bench line {line!r}, see {log}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MutantError(f"garbled figure {line!r}, see {log}") from None
    if not figures:
        raise MutantError(f"the bench printed no figures, see {log}")
    return figures


def run_bench(name, cell_netlist, folder):
    """Run the energy bench at tt on one netlist and return its outcome."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "kirpa.energy", netlist_module.shown(CELL_DIR), "--corner", CORNER,
               "--netlist", str(cell_netlist), "--work", str(folder / "energy")]

    # Keep a sign-off's settings away from the bench, so that it reads the kit's models at tt
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    started = time.monotonic()
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    seconds = time.monotonic() - started
    (folder / "energy.out").write_text(completed.stdout)
    (folder / "energy.err").write_text(completed.stderr)
    log = netlist_module.shown(folder / "energy.err")

    if completed.returncode == 0:
        try:
            return Outcome(name, parse_figures(completed.stdout, log), None, None, seconds)
        except MutantError as error:
            return Outcome(name, None, None, str(error), seconds)

    # Tell a wrong output from a bench that could not run
    errors = [line.removeprefix("energy: error: ") for line in completed.stderr.splitlines()
              if line.startswith("energy: error: ")]
    if len(errors) == 1 and FUNCTION_ERROR.fullmatch(errors[0]):
        return Outcome(name, None, errors[0], None, seconds)
    message = errors[-1] if errors else f"exit status {completed.returncode} with no error line"
    return Outcome(name, None, None, f"{message}, see {log}", seconds)


def judge(outcome, rows, intact):
    """Return (result, caught by) of a mutant against the rows that pass on the intact cell."""
    if outcome.bench_error:
        return "bench failed", "none"
    if outcome.function_error:
        return "caught", "function check"
    missing = [row.figure for row in rows if row.figure not in outcome.figures]
    if missing:
        raise MutantError(f"{outcome.name}: the bench printed no {', '.join(missing)}")
    caught = [row.name for row in rows if row.passes(intact) and not row.passes(outcome.figures)]
    if caught:
        return "caught", ", ".join(caught)
    return "not caught", "none"


def figure_cells(figures):
    """Return the shown figures as table cells."""
    if figures is None:
        return ["" for _ in SHOWN]
    return [style.format(figures[name]) for name, _, style in SHOWN]


def report_text(mappings, outcomes, rows, intact):
    """Return the generated report."""
    lines = [
        "<!-- Generated by python -m kirpa.mutants; do not edit -->",
        "# Core mutants of kirpa_and2_1",
        "",
        "The mutation probe of the design review of the KIRPA plan (section \"Mutation probe at the same "
        "review\") left 17 single-device mutations of the AND2 schematic that the network checks do not "
        "catch, all in the sense-amplifier core. This report applies each of them to a copy of the "
        "extracted kirpa_and2_1 and runs the energy bench on it at tt.",
        "",
        "The 17 are the project's reading of the review's sentence. \"XN3 or XN4 deleted or with its source "
        "moved (to A, VSS or dy)\" is read as XN3 or XN4 deleted, the source of XN3 on A or VSS, and the "
        "source of XN4 on dy or VSS. \"A foot device\" is read as XNF1.",
        "",
        f"Made by make mutants at tt on the extracted netlist of {records.source_state(('tests/cases/mutants',))}.",
        "",
        "## How a mutant is judged",
        "",
        "Each file in `tests/cases/mutants/` names a schematic device, and the device is found in the "
        "extracted netlist by its type, gate, body, drain and source (in either order) and width. "
        "XNF1 and XNF2 are identical, so XNF1 stands for the first match in file order. A moved terminal "
        "renames the extracted terminal that carries the schematic's net. The energy bench checks every "
        "cycle's outputs against the cell's function, and a wrong output catches the mutant. Otherwise "
        "a mutant is caught by each energy row that passes on the intact cell and fails on the mutant. "
        "Each figure is the worst over the spec's three fall offsets.",
        "",
        "| row | figure | bound | intact cell | on the intact cell |",
        "| --- | --- | --- | --- | --- |",
    ]
    for row in rows:
        state = "passes" if row.passes(intact) else "fails, so it catches no mutant"
        lines.append(f"| {row.name} | {row.figure} | {row.bound()} | {intact[row.figure]:.4g} | {state} |")

    # Tabulate the mutants
    lines += [
        "",
        "## Results",
        "",
        "| mutant | what it does | extracted device | result | caught by | "
        + " | ".join(heading for _, heading, _ in SHOWN) + " |",
        "| --- " * (5 + len(SHOWN)) + "|",
        "| intact | no change | | reference | | " + " | ".join(figure_cells(intact)) + " |",
    ]
    for mapping in mappings:
        outcome = outcomes[mapping.mutant.name]
        result, caught_by = judge(outcome, rows, intact)
        if mapping.weakens_only:
            result += f", weakens only ({', '.join(mapping.twins)} stays in parallel)"
        device = mapping.device.name
        if mapping.twins:
            device += f" (first of {device}, {', '.join(mapping.twins)})"
        lines.append(f"| {mapping.mutant.name} | {mapping.describe()} | {device} | {result} | {caught_by} | "
                     + " | ".join(figure_cells(outcome.figures)) + " |")

    # Give the bench's messages
    caught = [mapping for mapping in mappings if outcomes[mapping.mutant.name].function_error]
    if caught:
        lines += ["", "## Wrong outputs", "",
                  "The energy bench stops at the first wrong output, so these mutants have no figures.", ""]
        lines += [f"* {mapping.mutant.name}: {outcomes[mapping.mutant.name].function_error}" for mapping in caught]
    failed = [mapping for mapping in mappings if outcomes[mapping.mutant.name].bench_error]
    if failed:
        lines += ["", "## Bench failures", "",
                  "The bench could not judge these mutants, so they count as neither caught nor passed.", ""]
        lines += [f"* {mapping.mutant.name}: {outcomes[mapping.mutant.name].bench_error}" for mapping in failed]

    # List the survivors
    survivors = [mapping.mutant.name for mapping in mappings
                 if judge(outcomes[mapping.mutant.name], rows, intact)[0] == "not caught"]
    lines += ["", "## Not caught", ""]
    lines.append(", ".join(survivors) if survivors else "Every mutant that the bench could judge is caught.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    """Run every core mutant through the energy bench and return the exit status."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.mutants", description=__doc__)
    parser.add_argument("--netlist", default=str(EXTRACTED), help="extracted netlist of kirpa_and2_1")
    parser.add_argument("--work", default=str(WORK), help="folder for the mutated copies and bench runs")
    parser.add_argument("--report", default=str(REPORT), help="report to write")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)

    def say(line):
        print(f"mutants: {line}", flush=True)

    started = time.monotonic()
    try:
        # Read the cell, the schematic, the netlist, the rows and the mutants
        cell = dpdn.load_cell(CELL_DIR)
        schematic = netlist_module.parse(SCHEMATIC)
        extracted = read_extracted(arguments.netlist, cell.name)
        rows = read_rows()
        mutants = read_mutants()
        say(f"{len(mutants)} mutants of {cell.name} from {netlist_module.shown(MUTANTS)}, "
            f"netlist {netlist_module.shown(extracted.path)}")

        # Map every mutant before anything runs
        mappings = [map_mutant(mutant, schematic, extracted) for mutant in mutants]
        copies = {}
        for mapping in mappings:
            twins = f" (first of {mapping.device.name}, {', '.join(mapping.twins)})" if mapping.twins else ""
            copies[mapping.mutant.name] = write_copy(extracted, mapping, work / mapping.mutant.name)
            say(f"{mapping.mutant.name}: {mapping.describe()} on {mapping.device.name}{twins}, "
                f"wrote {netlist_module.shown(copies[mapping.mutant.name])}")
    except (MutantError, dpdn.DpdnError, netlist_module.NetlistError, records.RecordError) as error:
        print(f"mutants: error: {error}", file=sys.stderr)
        return 1

    # Run the intact netlist and every copy, two benches at a time
    outcomes = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pool.submit(run_bench, INTACT, extracted.path.resolve(), work / INTACT): INTACT}
        for name, path in copies.items():
            jobs[pool.submit(run_bench, name, path.resolve(), work / name)] = name
        for job in as_completed(jobs):
            outcome = job.result()
            outcomes[outcome.name] = outcome
            if outcome.bench_error:
                state = f"bench failed: {outcome.bench_error}"
            elif outcome.function_error:
                state = f"wrong output: {outcome.function_error}"
            else:
                state = "figures " + ", ".join(f"{name} {outcome.figures[name]:.4g}" for name, _, _ in SHOWN)
            say(f"{outcome.name}: {state} ({outcome.seconds:.1f} s)")

    # Judge against the intact cell
    intact = outcomes[INTACT]
    try:
        if intact.figures is None:
            raise MutantError(f"the intact cell gives no figures: {intact.bench_error or intact.function_error}")
        missing = [row.figure for row in rows if row.figure not in intact.figures]
        if missing:
            raise MutantError(f"the bench printed no {', '.join(missing)} for the intact cell")
        for mapping in mappings:
            result, caught_by = judge(outcomes[mapping.mutant.name], rows, intact.figures)
            say(f"{mapping.mutant.name}: {result}, by {caught_by}")
        text = report_text(mappings, outcomes, rows, intact.figures)
    except MutantError as error:
        print(f"mutants: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.report).write_text(text)
    say(f"wrote {netlist_module.shown(arguments.report)} after {time.monotonic() - started:.1f} s")

    failed = [name for name, outcome in outcomes.items() if outcome.bench_error]
    if failed:
        print(f"mutants: error: the bench failed on {', '.join(sorted(failed))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
