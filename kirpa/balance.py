"""KIRPA rail capacitance balance."""

import argparse
import itertools
import os
import re
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy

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

# A resistance takes the same scale factors and no unit
RESISTANCE = re.compile(
    rf"({netlist_module.NUMBER.pattern})({'|'.join(SCALES)})?",
    re.IGNORECASE,
)

# Magic names each piece of an RC-extracted net NET__SUFFIX
PIECE_MARK = "__"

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
class Resistor:
    name: str
    first: str
    second: str
    ohms: float
    line: int


@dataclass(frozen=True)
class Net:
    """One named net with the pieces and resistors that its wiring joins."""

    name: str
    pieces: tuple
    resistors: tuple


@dataclass(frozen=True)
class Parasitics:
    """The elements of one subcircuit, its nets and the net of each piece.

    Nets and pieces are keyed in lower case, since SPICE names are not
    case-sensitive.
    """

    capacitors: list
    resistors: list
    nets: dict
    owner: dict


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


@dataclass(frozen=True)
class Coupling:
    """Coupling in F between the rails of two input pairs, (X, X_N) and (Y, Y_N).

    A rising rail charges its coupling to every rail that stays low, so the
    cycles in which the two pairs agree pay C(X, Y_N) + C(X_N, Y) and those
    in which they differ pay C(X, Y) + C(X_N, Y_N) (design review R33).
    """

    first: tuple
    second: tuple
    terms: dict

    @property
    def name(self):
        return f"{self.first[0]}_{self.second[0]}".lower()

    @property
    def agree(self):
        (x, x_n), (y, y_n) = self.first, self.second
        return self.terms[x, y_n] + self.terms[x_n, y]

    @property
    def differ(self):
        (x, x_n), (y, y_n) = self.first, self.second
        return self.terms[x, y] + self.terms[x_n, y_n]

    @property
    def difference(self):
        return abs(self.agree - self.differ)


@dataclass(frozen=True)
class Measurement:
    """Everything the balance bench reports of one cell."""

    pairs: list
    nodes: list
    couplings: list
    count: int


def scaled(text, pattern):
    """Return a SPICE number with its scale factor applied, failing on anything else."""
    match = pattern.fullmatch(text)
    if not match:
        raise BalanceError(f"garbled value {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    number = float(match.group(1)) * scale
    if number < 0:
        raise BalanceError(f"negative value {text!r}")
    return number


def value(text):
    """Return a SPICE capacitor value in F, failing on anything else."""
    return scaled(text, VALUE)


def resistance(text):
    """Return a SPICE resistor value in ohms, failing on anything else."""
    return scaled(text, RESISTANCE)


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


def read_elements(path, cell_name):
    """Return the capacitors and resistors of the cell's subcircuit in the netlist."""
    body, others = subcircuit_lines(path, cell_name)
    capacitors, resistors = [], []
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
        if letter not in ("c", "r"):
            raise BalanceError(f"{path}: line {number}: cannot read: {line}")
        kind = "capacitor" if letter == "c" else "resistor"
        if len(words) != 4:
            raise BalanceError(f"{path}: line {number}: {kind} line needs name, two nets and a value: {line}")
        try:
            amount = value(words[3]) if letter == "c" else resistance(words[3])
        except BalanceError as error:
            raise BalanceError(f"{path}: line {number}: {kind} {words[0]}: {error}") from None

        if letter == "c":
            capacitors.append(Capacitor(words[0], words[1], words[2], amount, number))
        else:
            resistors.append(Resistor(words[0], words[1], words[2], amount, number))
    return capacitors, resistors


def effective_resistance(parasitics, start, end):
    """Return the effective resistance in ohms between two pieces of the resistor network.

    A rail's wiring holds loops, so this solves the network's node
    equations with 1 A into start and end held at 0 V. A piece to itself
    is 0 ohms, and two pieces that no resistor path joins fail.
    """
    if start.lower() == end.lower():
        return 0.0

    # Take the pieces that the resistors join to start
    neighbours = defaultdict(set)
    for resistor in parasitics.resistors:
        first, second = resistor.first.lower(), resistor.second.lower()
        neighbours[first].add(second)
        neighbours[second].add(first)
    joined, waiting = {start.lower()}, [start.lower()]
    while waiting:
        for other in neighbours[waiting.pop()]:
            if other not in joined:
                joined.add(other)
                waiting.append(other)
    if end.lower() not in joined:
        raise BalanceError(f"no resistor path joins {start} to {end}")
    nodes = sorted(joined)
    place = {node: index for index, node in enumerate(nodes)}

    # Solve the node equations of that network
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for resistor in parasitics.resistors:
        if resistor.first.lower() not in joined:
            continue
        if resistor.ohms <= 0:
            raise BalanceError(f"resistor {resistor.name} on line {resistor.line} has no resistance")
        first, second = place[resistor.first.lower()], place[resistor.second.lower()]
        for one, other in ((first, second), (second, first)):
            conductance[one, one] += 1 / resistor.ohms
            conductance[one, other] -= 1 / resistor.ohms
    current = numpy.zeros(len(nodes))
    current[place[start.lower()]] = 1.0

    # Hold end at 0 V by dropping its row and column
    keep = [index for index in range(len(nodes)) if index != place[end.lower()]]
    voltages = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current[keep])
    return float(voltages[keep.index(place[start.lower()])])


def device_wires(path, cell_name, output, kind, rail):
    """Return the output-side and rail-side wire resistance in ohms of the one device of a kind from output to rail."""
    parasitics = read_parasitics(path, cell_name)
    model = f"sky130_fd_pr__{kind}_01v8"
    found = []
    body, _ = subcircuit_lines(path, cell_name)
    for _, line in body:
        words = line.split()
        if words[0][0].lower() != "x" or len(words) < 6 or words[5] != model:
            continue
        ends = {parasitics.owner.get(words[1].lower()): words[1], parasitics.owner.get(words[3].lower()): words[3]}
        if output.lower() in ends and rail.lower() in ends:
            found.append(ends)
    if len(found) != 1:
        raise BalanceError(f"{path}: expected one {kind} from {output} to {rail}, found {len(found)}")
    ends = found[0]
    return (effective_resistance(parasitics, ends[output.lower()], output),
            effective_resistance(parasitics, ends[rail.lower()], rail))


def plural(count, word):
    """Return a count and its word, in the plural unless the count is 1."""
    return f"{count} {word}{'' if count == 1 else 's'}"


def cited(resistors, most=3):
    """Return the first few resistors as words for a message."""
    if not resistors:
        return "no resistor"
    words = ", ".join(f"{resistor.name} on line {resistor.line}" for resistor in resistors[:most])
    if len(resistors) > most:
        words += f" and {len(resistors) - most} more"
    return words


def join_pieces(capacitors, resistors, nodes=()):
    """Return the nets that the resistors join, and the net of each piece.

    A piece belongs to the net its resistors join it to. Each group of pieces
    must hold exactly one named net, a name without the piece mark, and every
    other piece's name must begin with that net's name and the mark. Nodes
    adds pieces that only devices touch, such as the ports of a subcircuit.
    """
    # Spell each piece as the netlist first does
    spelled = {}
    for element in (*resistors, *capacitors):
        for piece in (element.first, element.second):
            spelled.setdefault(piece.lower(), piece)
    for piece in nodes:
        spelled.setdefault(piece.lower(), piece)

    # Join the two pieces of every resistor
    parent = {piece: piece for piece in spelled}

    def root(piece):
        while parent[piece] != piece:
            parent[piece] = parent[parent[piece]]
            piece = parent[piece]
        return piece

    for resistor in resistors:
        parent[root(resistor.first.lower())] = root(resistor.second.lower())

    # Group the pieces and the resistors of each group
    groups = defaultdict(list)
    for piece in sorted(spelled):
        groups[root(piece)].append(piece)
    inside = defaultdict(list)
    for resistor in resistors:
        inside[root(resistor.first.lower())].append(resistor)

    nets, owner = {}, {}
    for key in sorted(groups, key=lambda key: groups[key][0]):
        pieces, joined = groups[key], inside[key]
        named = [piece for piece in pieces if PIECE_MARK not in piece]

        # Refuse two named nets in one group, or none
        if len(named) > 1:
            raise BalanceError(f"resistors join the named nets {' and '.join(spelled[net] for net in named)} "
                               f"into one ({cited(joined)})")
        if not named:
            raise BalanceError(f"piece {spelled[pieces[0]]} is joined to no named net "
                               f"(group of {plural(len(pieces), 'piece')}, {cited(joined)})")
        net = named[0]

        # Check that every piece's name agrees with its net
        for piece in pieces:
            prefix = piece.split(PIECE_MARK)[0]
            if piece != net and prefix != net:
                touching = [resistor for resistor in joined if piece in (resistor.first.lower(), resistor.second.lower())]
                raise BalanceError(f"piece {spelled[piece]} is named for net {spelled.get(prefix, prefix)} "
                                   f"but its resistors join it to {spelled[net]} ({cited(touching)})")
            owner[piece] = net
        nets[net] = Net(spelled[net], tuple(spelled[piece] for piece in pieces),
                        tuple(resistor.name for resistor in joined))
    return nets, owner


def read_parasitics(path, cell_name):
    """Return the Parasitics of the cell's subcircuit in the netlist."""
    capacitors, resistors = read_elements(path, cell_name)
    try:
        nets, owner = join_pieces(capacitors, resistors)
    except BalanceError as error:
        raise BalanceError(f"{path}: {error}") from None
    return Parasitics(capacitors, resistors, nets, owner)


def net_sums(capacitors, owner):
    """Return net -> (summed F, count) and the capacitors from a net to itself.

    Owner gives the lower-case net of each lower-case piece, and a capacitor
    between two pieces of one net joins that net to itself.
    """
    sums = defaultdict(lambda: [0.0, 0])
    looped = []
    for capacitor in capacitors:
        first, second = owner[capacitor.first.lower()], owner[capacitor.second.lower()]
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


def node_pairs(cell_dir, cell):
    """Return the internal-node pairs that the cell's cell.toml names in network.node_pairs.

    Each entry names two nodes of the network that mirror each other
    between the two halves. An empty list says that the network has no such
    pair.
    """
    path = Path(cell_dir) / "cell.toml"
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except OSError as error:
        raise BalanceError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BalanceError(f"{path}: not valid TOML: {error}") from None

    # Take the key, which every cell must state
    network = raw.get("network")
    if not isinstance(network, dict) or "node_pairs" not in network:
        raise BalanceError(f"{path}: missing key network.node_pairs")
    entries = network["node_pairs"]
    if not isinstance(entries, list):
        raise BalanceError(f"{path}: key network.node_pairs is not a list of [node, mirror node]")

    # Check each entry and refuse a node named twice or outside the network
    outside = {net.lower() for net in (*cell.ports, cell.network.true_top, cell.network.false_top,
                                       cell.network.foot, *DYNAMIC)}
    pairs, seen = [], set()
    for entry in entries:
        if (not isinstance(entry, list) or len(entry) != 2
                or not all(isinstance(node, str) and node for node in entry)):
            raise BalanceError(f"{path}: network.node_pairs entry {entry!r} is not [node, mirror node]")
        for node in entry:
            if node.lower() in outside:
                raise BalanceError(f"{path}: network.node_pairs names {node}, which is no internal node")
            if node.lower() in seen:
                raise BalanceError(f"{path}: network.node_pairs names {node} twice")
            seen.add(node.lower())
        pairs.append(tuple(entry))
    return tuple(pairs)


def mutual(capacitors, owner):
    """Return the summed capacitance in F between every two nets, keyed by the set of both."""
    between = defaultdict(float)
    for capacitor in capacitors:
        first, second = owner[capacitor.first.lower()], owner[capacitor.second.lower()]
        if first != second:
            between[frozenset((first, second))] += capacitor.farads
    return between


def couplings(cell, sums, between):
    """Return the Coupling of every two input pairs of the cell, in the order of cell.toml.

    Two rails with no capacitor between them couple by 0 F, but a rail
    with no capacitor at all is missing from the netlist and fails.
    """
    for rail in cell.rails:
        if rail.lower() not in sums:
            raise BalanceError(f"cross coupling: net {rail} has no capacitor")

    found = []
    for first, second in itertools.combinations(cell.pairs, 2):
        terms = {(one, other): between.get(frozenset((one.lower(), other.lower())), 0.0)
                 for one in first for other in second}
        found.append(Coupling(first, second, terms))
    return found


def worst_coupling(found):
    """Return the Coupling with the largest difference, the first of equals."""
    return max(found, key=lambda coupling: coupling.difference)


def worst_node_pair(nodes):
    """Return the internal-node Pair with the largest ratio, the first of equals."""
    return max(nodes, key=lambda entry: entry.ratio)


def node_name(entry):
    """Return the figure stem of an internal-node pair, as node_n1_n3."""
    return f"node_{entry.true_net}_{entry.false_net}".lower()


def report_net(entry, name, sums, parasitics):
    """Print the sum of one net of a pair with its capacitors, pieces and resistors."""
    farads, count = sums[name.lower()]
    net = parasitics.nets[name.lower()]
    print(f"balance: {entry.name} {name}: {farads / FEMTO:.4f} fF from {plural(count, 'capacitor')} "
          f"on {plural(len(net.pieces), 'piece')} joined by {plural(len(net.resistors), 'resistor')}",
          file=sys.stderr)


def report_coupling(coupling):
    """Print the four couplings of two input pairs, both terms and which is larger."""
    (x, x_n), (y, y_n) = coupling.first, coupling.second

    def term(one, other):
        return f"C({one}, {other}) {coupling.terms[one, other] / FEMTO:.4f}"

    if coupling.agree == coupling.differ:
        larger = "equal"
    else:
        larger = f"{'agree' if coupling.agree > coupling.differ else 'differ'} larger by " \
                 f"{coupling.difference / FEMTO:.4f} fF"
    print(f"balance: cross {x}/{x_n} with {y}/{y_n}: agree {term(x, y_n)} + {term(x_n, y)} = "
          f"{coupling.agree / FEMTO:.4f} fF, differ {term(x, y)} + {term(x_n, y_n)} = "
          f"{coupling.differ / FEMTO:.4f} fF, {larger}", file=sys.stderr)


def measure(cell, path, nodes=()):
    """Return the Measurement of a cell: its pairs, internal-node pairs and input-pair couplings.

    Nodes holds the internal-node pairs as node_pairs returns them.
    """
    parasitics = read_parasitics(path, cell.name)
    sums, looped = net_sums(parasitics.capacitors, parasitics.owner)
    joining = "joins" if len(parasitics.resistors) == 1 else "join"
    print(f"balance: {plural(len(parasitics.resistors), 'resistor')} {joining} {plural(len(parasitics.owner), 'piece')} "
          f"into {plural(len(parasitics.nets), 'net')}", file=sys.stderr)

    # Report capacitors that join a net to itself
    for capacitor in looped:
        if capacitor.first.lower() == capacitor.second.lower():
            joined = f"{capacitor.first} to itself"
        else:
            net = parasitics.nets[parasitics.owner[capacitor.first.lower()]].name
            joined = f"{capacitor.first} and {capacitor.second}, two pieces of {net}"
        print(f"balance: {capacitor.name} on line {capacitor.line} joins {joined}, "
              f"{capacitor.farads / FEMTO:.4g} fF left out", file=sys.stderr)

    pairs = [
        pair("output", sums, *output_nets(cell)),
        pair("dynamic", sums, *DYNAMIC),
        pair("top", sums, cell.network.true_top, cell.network.false_top),
    ]
    node_entries = [pair("node", sums, first, second) for first, second in nodes]
    found = couplings(cell, sums, mutual(parasitics.capacitors, parasitics.owner))

    # Report the sums of each pair, with the pieces and resistors of each net
    for entry in (*pairs, *node_entries):
        for name in (entry.true_net, entry.false_net):
            report_net(entry, name, sums, parasitics)
    if not nodes:
        print("balance: cell.toml names no internal-node pair", file=sys.stderr)
    for entry in node_entries:
        print(f"balance: node pair {entry.true_net}/{entry.false_net}: ratio {entry.ratio:.4f}", file=sys.stderr)

    # Report the couplings of every two input pairs and name the worst
    for coupling in found:
        report_coupling(coupling)
    if found:
        worst = worst_coupling(found)
        print(f"balance: worst cross coupling {worst.first[0]}/{worst.first[1]} with "
              f"{worst.second[0]}/{worst.second[1]}, {worst.difference / FEMTO:.4f} fF", file=sys.stderr)
    return Measurement(pairs, node_entries, found, len(parasitics.capacitors))


def sum_lines(entry):
    """Return the figure lines of both nets' sums of a pair, in fF."""
    return [f"{entry.true_net}_ff = {entry.true_sum / FEMTO:.4f}",
            f"{entry.false_net}_ff = {entry.false_sum / FEMTO:.4f}"]


def figures(measurement):
    """Return the figure lines: ratios and sums in fF of the pairs, then the couplings in fF."""
    pairs = measurement.pairs
    by_name = {entry.name: entry for entry in pairs}
    lines = [f"{entry.name}_ratio = {entry.ratio:.4f}" for entry in pairs]

    # Bind the worse of the output and dynamic pairs; the tops are reported only
    worse = max(by_name["output"].ratio, by_name["dynamic"].ratio)
    lines.append(f"ratio = {worse:.4f}")

    for entry in pairs:
        lines += sum_lines(entry)

    # Report the internal-node pairs and the worst of them
    for entry in measurement.nodes:
        lines.append(f"{node_name(entry)}_ratio = {entry.ratio:.4f}")
        lines += sum_lines(entry)
    if measurement.nodes:
        lines.append(f"node_ratio = {worst_node_pair(measurement.nodes).ratio:.4f}")

    # Give both terms of every two input pairs, their difference and the worst
    for coupling in measurement.couplings:
        lines.append(f"cross_{coupling.name}_agree_ff = {coupling.agree / FEMTO:.4f}")
        lines.append(f"cross_{coupling.name}_differ_ff = {coupling.differ / FEMTO:.4f}")
        lines.append(f"cross_{coupling.name}_ff = {coupling.difference / FEMTO:.4f}")
    if measurement.couplings:
        lines.append(f"cross_coupling_ff = {worst_coupling(measurement.couplings).difference / FEMTO:.4f}")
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
    """Print the rail capacitance ratios and input-pair couplings of one cell and return the exit status."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.balance", description=__doc__)
    parser.add_argument("cell_dir", help="cell directory, for example cells/and2")
    parser.add_argument("netlist", nargs="?",
                        help="extracted netlist; default $SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    arguments = parser.parse_args(argv)

    try:
        cell = dpdn.load_cell(arguments.cell_dir)
        nodes = node_pairs(arguments.cell_dir, cell)
        path = arguments.netlist or default_netlist(cell)
        print(f"balance: {cell.name} from {netlist_module.shown(path)}", file=sys.stderr)
        measurement = measure(cell, path, nodes)
    except (BalanceError, dpdn.DpdnError) as error:
        print(f"balance: error: {error}", file=sys.stderr)
        return 1

    # Print the figures, the only lines on stdout
    print(f"balance: {measurement.count} capacitors read", file=sys.stderr)
    for line in figures(measurement):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
