"""KIRPA core mutants of the extracted AND2."""

# Each file in tests/cases/mutants/ plants one deliberate test bug in
# kirpa_and2_1, the complete AND2 tree: a schematic device deleted, or one
# of its terminals moved to another net. The schematic device is found in
# the extracted netlist by its type, terminal nets and width, the change is
# made in a copy, and the energy bench and the CLK-to-output delay deck run
# the copy at tt.
#
# Each file names its origin. "review" marks the core mutants of the
# design review's mutation probe, "deletion" the deletion of every other
# device, and "layout" a drain, gate or source moved to a neighbouring net.
# A terminal's neighbouring nets are those that a misplaced contact, via or
# wire in the drawn layout (cells/and2/layout.py) would most likely join it
# to. A drain or source takes the nets of the contact columns on either
# side of its own, along its half's line of nfet or pfet contacts, the VSS
# tap column included. A gate takes the nets of the gate pads on either
# side of its own along its pad row. A gate without a pad of its own, as
# XP5 and XP6 reach CLK through the poly bar on the VDD line, takes its own
# drain and source nets. A move to the net the terminal already has is left
# out, since the run refuses it, as it refuses a net that the extracted
# netlist lacks. A drain or source is not moved onto its own device's other
# terminal either: the device then joins that net to itself, which its
# deletion covers but for the gate load that it keeps.
#
# The extracted netlist carries wire resistance, so a net comes in pieces,
# NET__SUFFIX, joined to the net's own node NET by resistors. A device
# terminal on a piece counts as on its net.
#
# A mutant is caught by the energy bench's function check, by a bounding
# energy row of the sign-off configuration that passes on the intact cell
# and fails on the mutant, or by a CLK-to-output rise delay that moves more
# than the sign-off's arcs tolerance from the intact cell's. Stretch rows
# bind nothing and catch nothing.

import argparse
import math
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

from kirpa import balance, characterise, dpdn, ngspice, records
from kirpa import netlist as netlist_module
from kirpa import spec as spec_module

ROOT = Path(__file__).resolve().parents[1]
CELL_DIR = ROOT / "cells" / "and2"
MUTANTS = ROOT / "tests" / "cases" / "mutants"
SCHEMATIC = ROOT / "build" / "cdl" / "kirpa_and2_1.cdl"
EXTRACTED = ROOT / "build" / "extracted" / "kirpa_and2_1.spice"
SIGNOFF = ROOT / "signoff" / "kirpa.toml"
SPEC = ROOT / "spec" / "kirpa.toml"
WORK = ROOT / "build" / "mutants"
REPORT = ROOT / "reports" / "core_mutants.md"

BENCH = "energy_and2"
CORNER = "tt"
INTACT = "intact"

# ngspice processes at once, one a core of the 8. Each energy bench runs
# bench.workers decks of the spec side by side and each delay deck one, so
# two benches beside two delay decks keep to eight with the spec's three.
PROCESSES = 8
WORKERS = 2
DELAY_WORKERS = 2

# Relative delay move that catches a mutant, the arcs check's tolerance
DELAY_TOLERANCE = 0.05

ACTIONS = ("delete", "move")
TERMINALS = ("drain", "gate", "source")
KEYS = {"delete": {"device", "action", "origin"}, "move": {"device", "action", "terminal", "net", "origin"}}

# Origins of a mutant, with how each was made, as the report tells them
ORIGINS = {
    "review": "the core mutants of the design review's mutation probe, which the network checks do not catch",
    "deletion": "every other device of the schematic deleted, so that each device is deleted once",
    "layout": "a drain, gate or source moved to a neighbouring net of the drawn layout",
}

# Token positions of an extracted device line
POSITIONS = {"drain": 1, "gate": 2, "source": 3, "body": 4}

# Widths agree to the nm; the layout grid is 5 nm
WIDTH_TOLERANCE = 1e-3

# Energy bench message of a wrong output
FUNCTION_ERROR = re.compile(r".*: cycle \d+, vector [^:]+: \w+ = \S+ V near the end of \w+, expected (high|low)")
FIGURE = re.compile(r"(\w+) = (\S+)")

# Delay deck messages of an output that did not switch: a measure that
# never triggered, an output left away from its rail, or an edge outside
# its window. Any other failure is a deck that could not run or be read.
NO_SWITCH = re.compile(
    r"measure \w+ did not trigger"
    r"|\w+_level is \S+ V, more than \S+ V from (VDD|ground)"
    r"|(rise|fall) (delay|slew) \S+ ps lies outside"
)

# Figures shown for each mutant: figure, heading, format
SHOWN = (
    ("mean_fj", "mean fJ", "{:.1f}"),
    ("spread_fj", "spread fJ", "{:.2f}"),
    ("ned_pct", "NED %", "{:.2f}"),
    ("nsd_pct", "NSD %", "{:.2f}"),
    ("input_ratio", "input ratio", "{:.3f}"),
    ("skew_wrong_cycles", "skew wrong cycles", "{:.0f}"),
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
    origin: str | None = None


@dataclass(frozen=True)
class Device:
    """One transistor line of the extracted netlist: the nets of its terminals and its nodes as written."""

    name: str
    line: int
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    nodes: tuple


@dataclass(frozen=True)
class Extracted:
    """The physical lines of an extracted netlist, its devices, its nets and the net of each node.

    nets maps a lower-case net name to the net as written, and pieces maps
    every lower-case node name, a net's own node or a piece, to its net.
    """

    path: Path
    lines: tuple
    devices: tuple
    nets: dict
    pieces: dict


@dataclass(frozen=True)
class Mapping:
    """A mutant, its schematic device, the extracted device that stands for it, and every match in file order."""

    mutant: Mutant
    schematic: netlist_module.Device
    device: Device
    matches: tuple
    siblings: tuple

    @property
    def twins(self):
        """Return the other matching extracted devices, which stay in parallel."""
        return tuple(name for name in self.matches if name != self.device.name)

    def describe(self):
        """Return the change in schematic terms, such as XN3 source sy to A."""
        if self.mutant.action == "delete":
            return f"{self.mutant.device} deleted"
        old = getattr(self.schematic, self.mutant.terminal)
        return f"{self.mutant.device} {self.mutant.terminal} {old} to {self.mutant.net}"

    def where(self):
        """Return the extracted device, with its place among identical matches."""
        if not self.twins:
            return self.device.name
        place = self.matches.index(self.device.name) + 1
        return f"{self.device.name} (match {place} of {', '.join(self.matches)})"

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
class Delay:
    """What the delay deck made of one netlist: the slowest CLK-to-output rise in ns and its arc.

    stuck holds the message of an output that did not switch, error that of
    a deck that could not run or be read.
    """

    name: str
    ns: float | None
    arc: str | None
    stuck: str | None
    error: str | None
    seconds: float


@dataclass(frozen=True)
class Row:
    """One row of the sign-off configuration on a figure of the energy bench."""

    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool = False

    def passes(self, figures):
        value = figures[self.figure]
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum

    def catches(self, intact, figures):
        """Return whether the row binds, passes on the intact cell and fails on the mutant."""
        return not self.stretch and self.passes(intact) and not self.passes(figures)

    def bound(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.minimum is not None:
            parts.append(f"min {self.minimum:g}{unit}")
        if self.maximum is not None:
            parts.append(f"max {self.maximum:g}{unit}")
        if self.stretch:
            parts.append("stretch")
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
    """Read one mutant file, failing on a missing or unknown key, action, terminal or origin."""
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
    if raw["origin"] not in ORIGINS:
        raise MutantError(f"{path}: unknown origin {raw['origin']!r}, a mutant comes from "
                          f"{', '.join(ORIGINS)}")
    return Mutant(path.stem, path, raw["device"], action, raw.get("terminal"), raw.get("net"), raw["origin"])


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


def piece_nets(nodes, resistors):
    """Return lower-case node name -> net as written, joining each piece to its net through the resistors.

    The rail-balance reader's rules apply: every group of joined nodes holds
    one net's own node, and every piece carries that net's name.
    """
    try:
        nets, owner = balance.join_pieces((), resistors, nodes)
    except balance.BalanceError as error:
        raise MutantError(str(error)) from None
    return {node: nets[net].name for node, net in owner.items()}


def read_extracted(path, cell_name):
    """Read the cell's subcircuit from an extracted netlist, failing on any line it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise MutantError(f"{path} is missing; write it with signoff extract signoff/kirpa.toml {cell_name}")
    lines = tuple(path.read_text().splitlines())
    transistors, nodes, resistors = [], [], []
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
            nodes.extend(words[2:])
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
            transistors.append((words[0], number, words[5], tuple(words[1:5]), width))
            nodes.extend(words[1:5])
            continue

        # Read a capacitor's nodes
        if keyword.startswith("c") and len(words) == 4:
            nodes.extend(words[1:3])
            continue

        # Read a wire resistor's nodes
        if keyword.startswith("r"):
            if len(words) != 4:
                raise MutantError(f"{path}: line {number}: a resistor line needs a name, two nodes and a value: "
                                  f"{line.strip()}")
            try:
                ohms = balance.resistance(words[3])
            except balance.BalanceError as error:
                raise MutantError(f"{path}: line {number}: resistor {words[0]}: {error}") from None
            resistors.append(balance.Resistor(words[0], words[1], words[2], ohms, number))
            continue

        raise MutantError(f"{path}: line {number}: cannot read: {line.strip()}")

    if not found:
        raise MutantError(f"{path} holds no {cell_name} subcircuit")
    if inside:
        raise MutantError(f"{path}: subcircuit {cell_name} has no .ends")
    if not transistors:
        raise MutantError(f"{path}: subcircuit {cell_name} has no transistors")

    # Map every node to its net
    try:
        pieces = piece_nets(nodes, resistors)
    except MutantError as error:
        raise MutantError(f"{path}: {error}") from None
    devices = tuple(Device(name, number, model, *(pieces[node.lower()] for node in written), width, written)
                    for name, number, model, written, width in transistors)
    nets = {net.lower(): net for net in pieces.values()}
    return Extracted(path, lines, devices, nets, pieces)


def same_device(schematic, device):
    """Return whether a device has the schematic device's type, nets and width; the nets of pieces count."""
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
    """Return the mapping of a mutant onto its extracted device.

    Identical schematic devices, such as XNF1 and XNF2, match the same
    extracted devices. They are paired in order: the schematic's first
    stands for the first match in file order, its second for the second.
    """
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

    # Pair the identical schematic devices with the matches in order
    siblings = [other for other in schematic.devices if same_device(other, device)]
    if len(siblings) != len(matches):
        raise MutantError(
            f"{mutant.path}: {len(matches)} devices of {extracted.path} ({', '.join(match.name for match in matches)}) "
            f"match {mutant.device}, whose identical schematic devices are {len(siblings)} "
            f"({', '.join(sibling.name for sibling in siblings)}); they can only be paired one to one"
        )
    chosen = matches[[sibling.name for sibling in siblings].index(device.name)]

    # Check the new net of a moved terminal
    if mutant.action == "move":
        if mutant.net.lower() not in extracted.nets:
            raise MutantError(f"{mutant.path}: net {mutant.net} is not a net of {extracted.path}")
        if mutant.net.lower() == getattr(device, mutant.terminal).lower():
            raise MutantError(f"{mutant.path}: the {mutant.terminal} of {mutant.device} is already on {mutant.net}")
    return Mapping(mutant, device, chosen, tuple(match.name for match in matches),
                   tuple(sibling.name for sibling in siblings))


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

    # Put the moved terminal on the new net's own node, not on one of its
    # pieces. Every net has that node, it keeps its name when a new
    # extraction numbers the pieces differently, and a wrong connection in
    # a layout could land on any piece, so none is more right than another.
    position = moved_position(mapping)
    spans = [match.span() for match in re.finditer(r"\S+", lines[index])]
    start, end = spans[position]
    net = extracted.nets[mapping.mutant.net.lower()]
    lines[index] = lines[index][:start] + net + lines[index][end:]
    return lines


def header(mapping):
    """Return the comment lines that open a mutated copy."""
    device = mapping.device
    lines = [
        f"* Deliberate test bug: {mapping.describe()}, written by python -m kirpa.mutants",
        f"* from {netlist_module.shown(mapping.mutant.path)}. The schematic's {mapping.mutant.device} is "
        f"{device.name} on line {device.line}.",
    ]
    if mapping.twins:
        place = mapping.siblings.index(mapping.mutant.device) + 1
        lines.append(f"* {', '.join(mapping.siblings)} are identical and match {', '.join(mapping.matches)}, "
                     f"paired in order, so {mapping.mutant.device} (number {place}) is {device.name}.")
    if mapping.mutant.action == "move":
        old = device.nodes[moved_position(mapping) - 1]
        lines.append(f"* Its node {old} is now {mapping.mutant.net}, the new net's own node.")
    return lines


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
    """Return the rows of the sign-off configuration on the bench's figures, stretch rows included."""
    raw = read_toml(path)

    rows = []
    for entry in raw.get("spec", []):
        owner, _, figure = entry.get("figure", "").partition(".")
        if owner != bench:
            continue
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise MutantError(f"{path}: a row on {bench}.{figure} has no name")

        # Check the stretch flag, the bounds and the unit
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            raise MutantError(f"{path}: row {name}: stretch = {stretch!r} is not true or false")
        for key in ("min", "max"):
            if key in entry and (isinstance(entry[key], bool) or not isinstance(entry[key], (int, float))):
                raise MutantError(f"{path}: row {name}: {key} = {entry[key]!r} is not a number")
        if not stretch and "min" not in entry and "max" not in entry:
            raise MutantError(f"{path}: row {name} binds {bench}.{figure} with no min or max")
        unit = entry.get("unit", "")
        if not isinstance(unit, str):
            raise MutantError(f"{path}: row {name}: unit = {unit!r} is not a word")
        rows.append(Row(name, figure, entry.get("min"), entry.get("max"), unit, stretch))
    if not any(not row.stretch for row in rows):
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


def finite(value):
    """Return whether a value is a finite number."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def run_delay(name, cell, corner, spec, program, cell_netlist, folder):
    """Run the CLK-to-output delay deck at the grid's centre on one netlist and return its Delay.

    The deck is kirpa.characterise's, as the sizing loop runs it, and the
    delay is its slowest rise over both outputs and every side state.
    """
    started = time.monotonic()
    try:
        figures = characterise.clock_delays(cell, corner, spec, program, cell_netlist, folder)
    except characterise.CharacteriseError as error:
        seconds = time.monotonic() - started
        if NO_SWITCH.search(str(error)):
            return Delay(name, None, None, str(error), None, seconds)
        return Delay(name, None, None, None, str(error), seconds)
    except (ngspice.NgspiceError, OSError) as error:
        return Delay(name, None, None, None, str(error), time.monotonic() - started)
    seconds = time.monotonic() - started

    # Take the rise, failing on a missing or garbled value
    entry = figures.get("rise_delay") if isinstance(figures, dict) else None
    if not isinstance(entry, tuple) or len(entry) != 2:
        return Delay(name, None, None, None, f"the delay deck gave no rise delay, but {entry!r}", seconds)
    arc, value = entry
    if not finite(value):
        return Delay(name, None, None, None, f"the delay deck gave a garbled rise delay {value!r}", seconds)
    return Delay(name, value, arc, None, None, seconds)


def delay_moved(delay_ns, intact_ns):
    """Return whether a delay lies more than the tolerance from the intact cell's, failing on a garbled value."""
    if not finite(intact_ns) or intact_ns <= 0:
        raise MutantError(f"the intact cell's delay {intact_ns!r} is not a delay")
    if not finite(delay_ns):
        raise MutantError(f"the mutant's delay {delay_ns!r} is not a delay")
    return abs(delay_ns - intact_ns) > DELAY_TOLERANCE * intact_ns


def judge(outcome, rows, intact, delay, intact_delay):
    """Return (result, caught by) of a mutant against the intact cell's figures and delay in ns.

    A deck in which the output does not switch catches the mutant as a delay
    move, unless the function check has caught it already.
    """
    if outcome.bench_error:
        return "bench failed", "none"

    # Judge the function check, or the binding rows on the figures
    caught = []
    if outcome.function_error:
        caught.append("function check")
    else:
        missing = [row.figure for row in rows if row.figure not in outcome.figures]
        if missing:
            raise MutantError(f"{outcome.name}: the bench printed no {', '.join(missing)}")
        caught += [row.name for row in rows if row.catches(intact, outcome.figures)]

    # Judge the delay
    if delay.error is None:
        if delay.stuck is not None:
            if not outcome.function_error:
                caught.append("delay")
        elif delay_moved(delay.ns, intact_delay):
            caught.append("delay")

    if caught:
        return "caught", ", ".join(caught)
    if delay.error is not None:
        return "bench failed", "none"
    return "not caught", "none"


def figure_cells(figures):
    """Return the shown figures as table cells."""
    if figures is None:
        return ["" for _ in SHOWN]
    missing = [name for name, _, _ in SHOWN if name not in figures]
    if missing:
        raise MutantError(f"the bench printed no {', '.join(missing)}")
    return [style.format(figures[name]) for name, _, style in SHOWN]


def delay_cells(delay, intact_ns):
    """Return the delay in ps and its change in % as table cells."""
    if delay.error is not None:
        return ["bench failed", ""]
    if delay.stuck is not None:
        return ["does not switch", ""]
    if delay.name == INTACT:
        return [f"{delay.ns * 1000:.1f}", ""]
    return [f"{delay.ns * 1000:.1f}", f"{(delay.ns / intact_ns - 1) * 100:+.2f}"]


def row_state(row, intact):
    """Return what a row does on the intact cell."""
    if row.stretch:
        return "stretch row, binds nothing"
    return "passes" if row.passes(intact) else "fails, so it catches no mutant"


def report_text(mappings, outcomes, delays, rows, intact, spec, state):
    """Return the generated report."""
    intact_delay = delays[INTACT]
    settings = spec.characterise
    slew_index, load_index = characterise.centre(settings)
    lines = [
        "<!-- Generated by python -m kirpa.mutants; do not edit -->",
        "# Core mutants of kirpa_and2_1",
        "",
        "kirpa_and2_1 is the complete AND2 tree (design review R29). Each mutant plants one deliberate "
        "single-device bug in a copy of the extracted cell, a device deleted or one of its terminals moved to "
        "another net, and the run judges the copy by the energy bench and the CLK-to-output delay deck at tt. "
        "The column \"from\" of the results tells where each mutant comes from.",
        "",
        "| from | mutants | how they were made |",
        "| --- | --- | --- |",
    ]

    # Count the mutants of each origin
    for origin, how in ORIGINS.items():
        count = sum(mapping.mutant.origin == origin for mapping in mappings)
        lines.append(f"| {origin} | {count} | {how} |")
    lines += [
        "",
        "A terminal's neighbouring nets are those that a misplaced contact, via or wire in the drawn layout "
        "(`cells/and2/layout.py`) would most likely join it to. A drain or source takes the nets of the contact "
        "columns on either side of its own, along its half's line of nfet or pfet contacts, the VSS tap "
        "column included. A gate takes the nets of the gate pads on either side of its own along its pad row. A "
        "gate without a pad of its own, as XP5 and XP6 reach CLK through the poly bar on the VDD line, takes "
        "its own drain and source nets. A move to the net the terminal already has is left out, and so is a "
        "drain or source moved onto its own device's other terminal, which joins that net to itself as the "
        "device's deletion does, but for the gate load that it keeps. A review "
        "mutant that the rule also gives keeps the mark review.",
        "",
        "The review mutants come from the mutation probe of the design review of the KIRPA plan (section "
        "\"Mutation probe at the same review\"), which left single-device mutations of the bridged AND2 that "
        "the network checks do not catch, all in the sense-amplifier core that the tree keeps. They are the "
        "project's reading of the review's sentence. \"XN3 or XN4 deleted or with its source moved (to A, VSS "
        "or dy)\" is read as XN3 or XN4 deleted, the source of XN3 on A or VSS, and the source of XN4 on dy or "
        "VSS. \"A foot device\" is read as XNF1.",
        "",
        f"Made by make mutants at tt on the extracted netlist of {state}.",
        "",
        "## How a mutant is judged",
        "",
        "Each file in `tests/cases/mutants/` names a schematic device, and the device is found in the "
        "extracted netlist by its type, gate, body, drain and source (in either order) and width. The "
        "extracted netlist carries wire resistance, so a terminal may sit on a piece of its net, named "
        "NET__SUFFIX, which resistors join to the net's own node NET. A piece counts as its net. A moved "
        "terminal goes to the new net's own node.",
    ]

    # Name the identical parallel devices
    twins = sorted({mapping.siblings for mapping in mappings if len(mapping.siblings) > 1})
    if twins:
        lines[-1] += (
            f" Identical parallel devices ({', '.join(' and '.join(group) for group in twins)}) match the same "
            "extracted devices, so they are paired in order: the first in the schematic stands for the first "
            "match in file order, the second for the second. Deleting one of them leaves its twin in parallel, "
            "so it only weakens the cell."
        )
    lines += [
        "",
        "| check | catches a mutant when |",
        "| --- | --- |",
        "| function check | the energy bench finds a wrong output in the clock or offset arrival case |",
        "| an energy row | the row has a bound, passes on the intact cell and fails on the mutant |",
        f"| delay | the CLK-to-output rise moves more than {DELAY_TOLERANCE * 100:g} % from the intact "
        "cell's, or an output of the delay deck does not switch where the function check passed |",
        "",
        "Each energy figure is the worst over the clock and offset arrival cases and the spec's three fall "
        "offsets, and skew_wrong_cycles counts the wrong cycles of every skew case. Stretch rows have no "
        "bound and catch nothing. The delay is kirpa.characterise's slowest CLK-to-output rise over both "
        f"outputs and every side state, at the centre of the Liberty grid ({settings.slews[slew_index] * 1000:g} "
        f"ps input slew, {settings.loads[load_index]:g} fF load), as the sizing loop measures it. "
        f"{DELAY_TOLERANCE * 100:g} % is the relative tolerance of the sign-off's arcs check. On the intact "
        f"cell it is {intact_delay.ns * 1000:.1f} ps, on {intact_delay.arc}.",
        "",
        "| row | figure | bound | intact cell | on the intact cell |",
        "| --- | --- | --- | --- | --- |",
    ]
    for row in rows:
        lines.append(f"| {row.name} | {row.figure} | {row.bound()} | {intact[row.figure]:.4g} | "
                     f"{row_state(row, intact)} |")

    # Tabulate the mutants
    lines += [
        "",
        "## Results",
        "",
        "| mutant | from | what it does | extracted device | result | caught by | delay ps | delay change % | "
        + " | ".join(heading for _, heading, _ in SHOWN) + " |",
        "| --- " * (8 + len(SHOWN)) + "|",
        "| intact | | no change | | reference | | " + " | ".join(delay_cells(intact_delay, intact_delay.ns)) + " | "
        + " | ".join(figure_cells(intact)) + " |",
    ]
    for mapping in mappings:
        name = mapping.mutant.name
        outcome, delay = outcomes[name], delays[name]
        result, caught_by = judge(outcome, rows, intact, delay, intact_delay.ns)
        if mapping.weakens_only:
            result += f", weakens only ({', '.join(mapping.twins)} stays in parallel)"
        lines.append(f"| {name} | {mapping.mutant.origin} | {mapping.describe()} | {mapping.where()} | {result} | "
                     f"{caught_by} | "
                     + " | ".join(delay_cells(delay, intact_delay.ns)) + " | "
                     + " | ".join(figure_cells(outcome.figures)) + " |")

    # Give the benches' messages
    wrong = [mapping.mutant.name for mapping in mappings if outcomes[mapping.mutant.name].function_error]
    if wrong:
        lines += ["", "## Wrong outputs", "",
                  "The energy bench stops at the first wrong output, so these mutants have no energy figures.", ""]
        lines += [f"* {name}: {outcomes[name].function_error}" for name in wrong]
    stuck = [mapping.mutant.name for mapping in mappings if delays[mapping.mutant.name].stuck]
    if stuck:
        lines += ["", "## Delay decks whose outputs do not switch", ""]
        lines += [f"* {name}: {delays[name].stuck}" for name in stuck]
    failed = [(mapping.mutant.name, message) for mapping in mappings
              for message in (outcomes[mapping.mutant.name].bench_error, delays[mapping.mutant.name].error)
              if message]
    if failed:
        lines += ["", "## Bench failures", "",
                  "These benches could not run or be read, and a mutant that nothing else caught counts as "
                  "neither caught nor passed.", ""]
        lines += [f"* {name}: {message}" for name, message in failed]

    # List the survivors
    survivors = [mapping.mutant.name for mapping in mappings
                 if judge(outcomes[mapping.mutant.name], rows, intact, delays[mapping.mutant.name],
                          intact_delay.ns)[0] == "not caught"]
    lines += ["", "## Not caught", ""]
    if survivors:
        lines += ["No check catches these mutants. Each survivor goes on the pending list, `signoff/pending`.", "",
                  ", ".join(survivors)]
    else:
        lines.append("Every mutant that the benches could judge is caught.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    """Run every core mutant through the energy bench and the delay deck and return the exit status."""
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
        # Read the spec, the cell, the schematic, the netlist, the rows and the mutants
        spec = spec_module.load(SPEC)
        if WORKERS * spec.bench.workers + DELAY_WORKERS > PROCESSES:
            raise MutantError(f"{WORKERS} energy benches of {spec.bench.workers} decks and {DELAY_WORKERS} delay "
                              f"decks at once exceed {PROCESSES} ngspice processes; lower WORKERS")
        corner = spec.corners[CORNER]
        program = ngspice.program()
        cell = dpdn.load_cell(CELL_DIR)
        schematic = netlist_module.parse(SCHEMATIC)
        extracted = read_extracted(arguments.netlist, cell.name)
        rows = read_rows()
        mutants = read_mutants()
        state = records.source_state(("tests/cases/mutants",))
        say(f"{len(mutants)} mutants of {cell.name} from {netlist_module.shown(MUTANTS)}, "
            f"netlist {netlist_module.shown(extracted.path)}, sources of {state}")

        # Map every mutant before anything runs
        mappings = [map_mutant(mutant, schematic, extracted) for mutant in mutants]
        copies = {INTACT: extracted.path.resolve()}
        for mapping in mappings:
            path = write_copy(extracted, mapping, work / mapping.mutant.name)
            copies[mapping.mutant.name] = path.resolve()
            say(f"{mapping.mutant.name} ({mapping.mutant.origin}): {mapping.describe()} on {mapping.where()}, "
                f"wrote {netlist_module.shown(path)}")
    except (MutantError, dpdn.DpdnError, netlist_module.NetlistError, records.RecordError,
            spec_module.SpecError, ngspice.NgspiceError) as error:
        print(f"mutants: error: {error}", file=sys.stderr)
        return 1

    # Run the energy benches and the delay decks, one of each at a time
    outcomes, delays = {}, {}
    with ThreadPoolExecutor(max_workers=WORKERS) as benches, \
            ThreadPoolExecutor(max_workers=DELAY_WORKERS) as decks:
        jobs = []
        for name, path in copies.items():
            jobs.append(benches.submit(run_bench, name, path, work / name))
            jobs.append(decks.submit(run_delay, name, cell, corner, spec, program, path, work / name / "delay"))
        for job in as_completed(jobs):
            result = job.result()
            if isinstance(result, Delay):
                delays[result.name] = result
                if result.error:
                    state_line = f"delay deck failed: {result.error}"
                elif result.stuck:
                    state_line = f"delay deck: an output does not switch: {result.stuck}"
                else:
                    state_line = f"delay {result.ns * 1000:.1f} ps on {result.arc}"
            else:
                outcomes[result.name] = result
                if result.bench_error:
                    state_line = f"bench failed: {result.bench_error}"
                elif result.function_error:
                    state_line = f"wrong output: {result.function_error}"
                else:
                    state_line = "figures " + ", ".join(f"{name} {result.figures[name]:.4g}" for name, _, _ in SHOWN
                                                        if name in result.figures)
            say(f"{result.name}: {state_line} ({result.seconds:.1f} s)")

    # Judge against the intact cell
    intact, intact_delay = outcomes[INTACT], delays[INTACT]
    try:
        if intact.figures is None:
            raise MutantError(f"the intact cell gives no figures: {intact.bench_error or intact.function_error}")
        if intact_delay.ns is None:
            raise MutantError(f"the intact cell gives no delay: {intact_delay.error or intact_delay.stuck}")
        missing = [row.figure for row in rows if row.figure not in intact.figures]
        if missing:
            raise MutantError(f"the bench printed no {', '.join(missing)} for the intact cell")
        for mapping in mappings:
            name = mapping.mutant.name
            result, caught_by = judge(outcomes[name], rows, intact.figures, delays[name], intact_delay.ns)
            say(f"{name}: {result}, by {caught_by}")
        text = report_text(mappings, outcomes, delays, rows, intact.figures, spec, state)
    except MutantError as error:
        print(f"mutants: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.report).write_text(text)
    say(f"wrote {netlist_module.shown(arguments.report)} after {time.monotonic() - started:.1f} s")

    failed = sorted({name for name, outcome in outcomes.items() if outcome.bench_error}
                    | {name for name, delay in delays.items() if delay.error})
    if failed:
        print(f"mutants: error: a bench failed on {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
