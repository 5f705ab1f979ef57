"""KIRPA rail capacitance balance."""

import argparse
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from kirpa import dpdn
from kirpa import netlist as netlist_module

# Dynamic nodes of the shared core
DYNAMIC = ("dy", "dyn")

# SPICE scale factors, longest first so that meg and mil win over m, then
# an optional F for farads, as in 1.2fF
SCALES = {
    "meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
VALUE = re.compile(
    rf"({netlist_module.NUMBER.pattern})({'|'.join(SCALES)})?f?",
    re.IGNORECASE,
)

# Element letters that carry no capacitance and are passed over
DEVICES = ("x", "m")

FEMTO = 1e-15


class BalanceError(Exception):
    """A netlist that cannot be read or a net that cannot be judged."""


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float
    line: int


@dataclass(frozen=True)
class Pair:
    """Summed capacitance of two nets, in F, and their ratio."""

    name: str
    true_net: str
    false_net: str
    true_sum: float
    false_sum: float

    @property
    def ratio(self):
        return max(self.true_sum, self.false_sum) / min(self.true_sum, self.false_sum)


def value(text):
    """Return a SPICE capacitor value in F, failing on anything else."""
    match = VALUE.fullmatch(text)
    if not match:
        raise BalanceError(f"garbled value {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    farads = float(match.group(1)) * scale
    if farads < 0:
        raise BalanceError(f"negative value {text!r}")
    return farads


def subcircuit_lines(path, cell_name):
    """Return (line number, text) of the cell's subcircuit body, and the other subcircuit names."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"{path} is missing; write it with signoff extract signoff/kirpa.toml {cell_name}")
    try:
        lines = list(netlist_module.logical_lines(path.read_text()))
    except netlist_module.NetlistError as error:
        raise BalanceError(f"{path}: {error}") from None

    body, others = None, set()
    inside = False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()

        # Open a subcircuit, ours or another
        if keyword == ".subckt":
            if inside:
                raise BalanceError(f"{path}: line {number}: a .subckt inside {cell_name}, nested subcircuits are not read")
            name = words[1] if len(words) > 1 else ""
            if name.lower() != cell_name.lower():
                others.add(name.lower())
                continue
            if body is not None:
                raise BalanceError(f"{path}: line {number}: a second {cell_name} subcircuit")
            body, inside = [], True
            continue

        # Close ours
        if keyword == ".ends":
            inside = False
            continue

        if inside:
            body.append((number, line))

    if body is None:
        raise BalanceError(f"{path} holds no {cell_name} subcircuit")
    if inside:
        raise BalanceError(f"{path}: subcircuit {cell_name} has no .ends")
    return body, others


def read_capacitors(path, cell_name):
    """Return the capacitors of the cell's subcircuit in the netlist."""
    body, others = subcircuit_lines(path, cell_name)
    capacitors = []
    for number, line in body:
        words = line.split()
        letter = words[0][0].lower()

        # Pass over devices, unless they call a subcircuit of this file
        if letter in DEVICES:
            nodes_and_model = [word for word in words[1:] if "=" not in word]
            if letter == "x" and nodes_and_model and nodes_and_model[-1].lower() in others:
                raise BalanceError(f"{path}: line {number}: {words[0]} calls subcircuit {nodes_and_model[-1]} "
                                   f"of this file, whose capacitors a flat reader would miss")
            continue

        # Read name, two nets and a value
        if letter != "c":
            raise BalanceError(f"{path}: line {number}: cannot read: {line}")
        if len(words) != 4:
            raise BalanceError(f"{path}: line {number}: capacitor line needs name, two nets and a value: {line}")
        try:
            farads = value(words[3])
        except BalanceError as error:
            raise BalanceError(f"{path}: line {number}: capacitor {words[0]}: {error}") from None
        capacitors.append(Capacitor(words[0], words[1], words[2], farads, number))
    return capacitors


def net_sums(capacitors):
    """Return net -> (summed F, count) and the capacitors from a net to itself.

    SPICE net names are not case-sensitive, so nets are keyed in lower case.
    """
    sums = defaultdict(lambda: [0.0, 0])
    looped = []
    for capacitor in capacitors:
        first, second = capacitor.first.lower(), capacitor.second.lower()
        if first == second:
            looped.append(capacitor)
            continue
        for net in (first, second):
            sums[net][0] += capacitor.farads
            sums[net][1] += 1
    return {net: tuple(entry) for net, entry in sums.items()}, looped


def pair(name, sums, true_net, false_net):
    """Return the Pair of two nets, failing on a net with no capacitor or a zero sum."""
    for net in (true_net, false_net):
        if net.lower() not in sums:
            raise BalanceError(f"{name} pair: net {net} has no capacitor")
        if sums[net.lower()][0] <= 0:
            raise BalanceError(f"{name} pair: net {net} sums to zero")
    return Pair(name, true_net, false_net, sums[true_net.lower()][0], sums[false_net.lower()][0])


def output_nets(cell):
    """Return the two outputs of the cell, true output first."""
    names = list(cell.outputs)
    if len(names) != 2:
        raise BalanceError(f"{cell.name}: cell.toml lists {len(names)} outputs, an output pair needs 2")
    return names[0], names[1]


def measure(cell, path):
    """Return the output, dynamic-node and network-top pairs of a cell, and the capacitor count."""
    capacitors = read_capacitors(path, cell.name)
    sums, looped = net_sums(capacitors)

    # Report capacitors that join a net to itself
    for capacitor in looped:
        print(f"balance: {capacitor.name} on line {capacitor.line} joins {capacitor.first} to itself, "
              f"{capacitor.farads / FEMTO:.4g} fF left out", file=sys.stderr)

    pairs = [
        pair("output", sums, *output_nets(cell)),
        pair("dynamic", sums, *DYNAMIC),
        pair("top", sums, cell.network.true_top, cell.network.false_top),
    ]

    # Report the sums of each pair
    for entry in pairs:
        for net in (entry.true_net, entry.false_net):
            farads, count = sums[net.lower()]
            print(f"balance: {entry.name} {net}: {farads / FEMTO:.4f} fF from {count} "
                  f"capacitor{'' if count == 1 else 's'}", file=sys.stderr)
    return pairs, len(capacitors)


def figures(pairs):
    """Return the figure lines: ratios, the bound ratio and the sums in fF."""
    by_name = {entry.name: entry for entry in pairs}
    lines = [f"{entry.name}_ratio = {entry.ratio:.4f}" for entry in pairs]

    # Bind the worse of the output and dynamic pairs; the tops are reported only
    worse = max(by_name["output"].ratio, by_name["dynamic"].ratio)
    lines.append(f"ratio = {worse:.4f}")

    for entry in pairs:
        lines.append(f"{entry.true_net}_ff = {entry.true_sum / FEMTO:.4f}")
        lines.append(f"{entry.false_net}_ff = {entry.false_sum / FEMTO:.4f}")
    return lines


def default_netlist(cell):
    """Return the netlist the sign-off gives a bench, or else the one signoff extract writes."""
    if "SIGNOFF_NETLIST" not in os.environ:
        return f"build/extracted/{cell.name}.spice"

    # Refuse an empty name rather than fall back to another netlist
    if not os.environ["SIGNOFF_NETLIST"]:
        raise BalanceError("SIGNOFF_NETLIST is set but empty")
    return os.environ["SIGNOFF_NETLIST"]


def main(argv=None):
    """Print the rail capacitance ratios of one cell and return the exit status."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.balance", description=__doc__)
    parser.add_argument("cell_dir", help="cell directory, for example cells/and2")
    parser.add_argument("netlist", nargs="?",
                        help="extracted netlist; default $SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    arguments = parser.parse_args(argv)

    try:
        cell = dpdn.load_cell(arguments.cell_dir)
        path = arguments.netlist or default_netlist(cell)
        print(f"balance: {cell.name} from {netlist_module.shown(path)}", file=sys.stderr)
        pairs, count = measure(cell, path)
    except (BalanceError, dpdn.DpdnError) as error:
        print(f"balance: error: {error}", file=sys.stderr)
        return 1

    # Print the figures, the only lines on stdout
    print(f"balance: {count} capacitors read", file=sys.stderr)
    for line in figures(pairs):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
