"""KIRPA differential pull-down network checks."""

import argparse
import itertools
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from kirpa import netlist as netlist_module
from kirpa import spec as spec_module

WIDTH_TOLERANCE = 1e-6

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|()]))")


class DpdnError(Exception):
    """A cell description or network that cannot be checked."""


@dataclass(frozen=True)
class Output:
    name: str
    function: str
    top: str
    expression: tuple


@dataclass(frozen=True)
class Network:
    true_top: str
    false_top: str
    foot: str


@dataclass(frozen=True)
class Cell:
    """A cell.toml description."""

    name: str
    ports: tuple
    clock: str
    supply: str
    ground: str
    pairs: tuple
    network: Network
    outputs: dict

    @property
    def rails(self):
        return tuple(rail for pair in self.pairs for rail in pair)


@dataclass(frozen=True)
class Mismatch:
    state: str
    output: str
    expected: bool
    got: bool

    def __str__(self):
        return f"{self.state}: {self.output} expected {int(self.expected)}, network gives {int(self.got)}"


@dataclass(frozen=True)
class Overlap:
    vector: str
    tops: tuple

    def __str__(self):
        if self.tops:
            return f"{self.vector}: both {' and '.join(self.tops)} reach the foot"
        return f"{self.vector}: neither top reaches the foot"


@dataclass(frozen=True)
class Floating:
    vector: str
    nodes: tuple

    def __str__(self):
        verb = "reaches" if len(self.nodes) == 1 else "reach"
        return f"{self.vector}: {', '.join(self.nodes)} {verb} neither top"


@dataclass(frozen=True)
class Imbalance:
    pair: tuple
    true_width: str
    false_width: str

    def __str__(self):
        return f"pair {self.pair[0]}/{self.pair[1]}: {self.true_width} on {self.pair[0]}, {self.false_width} on {self.pair[1]}"


@dataclass
class CheckResult:
    name: str
    title: str
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures


def parse_function(text, rails, where="function"):
    """Parse a function of rails with &, | and parentheses into a tree."""
    if not isinstance(text, str):
        raise DpdnError(f"{where}: {text!r} is not a string")

    # Split into tokens
    tokens = []
    position = 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match:
            column = len(text) - len(text[position:].lstrip()) + 1
            raise DpdnError(f"{where}: garbled function {text!r} at column {column}")
        tokens.append((match.group(1) or match.group(2), match.start(match.lastindex) + 1))
        position = match.end()
    tokens.append(("", len(text) + 1))

    # Parse ors of ands of rails and bracketed terms
    index = 0

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def fail(token):
        found = f"{token[0]!r}" if token[0] else "end of text"
        raise DpdnError(f"{where}: garbled function {text!r}, unexpected {found} at column {token[1]}")

    def either():
        terms = [both()]
        while tokens[index][0] == "|":
            take()
            terms.append(both())
        return terms[0] if len(terms) == 1 else ("|", tuple(terms))

    def both():
        terms = [atom()]
        while tokens[index][0] == "&":
            take()
            terms.append(atom())
        return terms[0] if len(terms) == 1 else ("&", tuple(terms))

    def atom():
        token = take()
        if token[0] == "(":
            inner = either()
            if take()[0] != ")":
                fail(tokens[index - 1])
            return inner
        if re.fullmatch(r"[A-Za-z_]\w*", token[0]):
            if token[0] not in rails:
                raise DpdnError(f"{where}: unknown rail {token[0]!r} in {text!r}, rails are {', '.join(rails)}")
            return ("rail", token[0])
        fail(token)

    tree = either()
    if tokens[index][0]:
        fail(tokens[index])
    return tree


def evaluate(tree, values):
    """Evaluate a function tree on rail values of 0 and 1."""
    kind, operand = tree
    if kind == "rail":
        return bool(values[operand])
    if kind == "&":
        return all(evaluate(term, values) for term in operand)
    return any(evaluate(term, values) for term in operand)


def load_cell(cell_dir):
    """Read cell_dir/cell.toml into a Cell."""
    path = Path(cell_dir) / "cell.toml"
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except OSError as error:
        raise DpdnError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DpdnError(f"{path}: not valid TOML: {error}") from None

    def need(table, key, kind, where):
        if key not in table:
            raise DpdnError(f"{path}: missing key {where}")
        if not isinstance(table[key], kind):
            raise DpdnError(f"{path}: key {where} has the wrong type")
        return table[key]

    # Read the names
    names = {key: need(raw, key, str, key) for key in ("name", "clock", "supply", "ground")}
    ports = tuple(need(raw, "ports", list, "ports"))
    if not all(isinstance(port, str) for port in ports):
        raise DpdnError(f"{path}: ports must be names")

    # Read the pairs
    pairs = []
    for pair in need(raw, "pairs", list, "pairs"):
        if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(rail, str) for rail in pair):
            raise DpdnError(f"{path}: pairs entry {pair!r} is not [true rail, false rail]")
        pairs.append(tuple(pair))
    rails = [rail for pair in pairs for rail in pair]
    if not pairs:
        raise DpdnError(f"{path}: pairs is empty")
    if len(set(rails)) != len(rails):
        raise DpdnError(f"{path}: a rail appears in two pairs")

    # Read the network nets
    table = need(raw, "network", dict, "network")
    network = Network(**{key: need(table, key, str, f"network.{key}") for key in ("true_top", "false_top", "foot")})

    # Read and parse the outputs
    outputs = {}
    for name, output in need(raw, "outputs", dict, "outputs").items():
        if not isinstance(output, dict):
            raise DpdnError(f"{path}: outputs.{name} is not a table")
        function = need(output, "function", str, f"outputs.{name}.function")
        top = need(output, "top", str, f"outputs.{name}.top")
        tree = parse_function(function, rails, f"{path}: outputs.{name}.function")
        outputs[name] = Output(name, function, top, tree)
    if not outputs:
        raise DpdnError(f"{path}: outputs is empty")

    return Cell(ports=ports, pairs=tuple(pairs), network=network, outputs=outputs, **names)


def check_structure(subckt, cell):
    """Stop when the netlist and the description do not belong together."""
    problems = []
    if subckt.name != cell.name:
        problems.append(f"subcircuit {subckt.name} is not cell {cell.name}")
    if tuple(subckt.ports) != tuple(cell.ports):
        problems.append(f"ports {' '.join(subckt.ports)} differ from cell.toml ports {' '.join(cell.ports)}")
    for net in (*cell.rails, cell.clock, cell.supply, cell.ground, *cell.outputs):
        if net not in cell.ports:
            problems.append(f"{net} is not a port")

    # Check the tops and foot against the switches
    tops = (cell.network.true_top, cell.network.false_top)
    nets = {net for device in switches(subckt, cell) for net in (device.drain, device.source)}
    for net in (*tops, cell.network.foot):
        if net not in nets:
            problems.append(f"network net {net} is on no DPDN switch")
    for output in cell.outputs.values():
        if output.top not in tops:
            problems.append(f"output {output.name} has top {output.top}, which is neither network top")
    if problems:
        raise DpdnError("\n".join(f"{cell.name}: {problem}" for problem in problems))


def network_devices(subckt, cell):
    """Return the DPDN devices: nfets gated by an input rail, dummies included."""
    rails = set(cell.rails)
    return [d for d in subckt.devices if d.kind == "nfet" and d.gate in rails]


def switches(subckt, cell):
    """Return the DPDN devices that conduct, leaving out dummies."""
    return [d for d in network_devices(subckt, cell) if d.drain != d.source]


def states(pairs):
    """Yield every input state: each pair at (1, 0), (0, 1) or (0, 0)."""
    for choice in itertools.product(((1, 0), (0, 1), (0, 0)), repeat=len(pairs)):
        yield {rail: value for pair, values in zip(pairs, choice) for rail, value in zip(pair, values)}


def vectors(pairs):
    """Yield every complete input vector: each pair at (1, 0) or (0, 1)."""
    for choice in itertools.product(((1, 0), (0, 1)), repeat=len(pairs)):
        yield {rail: value for pair, values in zip(pairs, choice) for rail, value in zip(pair, values)}


def evaluates_early(cell):
    """Return whether an output's function holds in some state with a pair not yet arrived."""
    for values in states(cell.pairs):
        waiting = any(not values[true] and not values[false] for true, false in cell.pairs)
        if waiting and any(evaluate(output.expression, values) for output in cell.outputs.values()):
            return True
    return False


def describe(values):
    """Format rail values as A=1 A_N=0."""
    return " ".join(f"{rail}={value}" for rail, value in values.items())


def groups(devices, values):
    """Return net -> group representative over the conducting switches."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        find(device.drain)
        find(device.source)
        if values[device.gate]:
            parent[find(device.drain)] = find(device.source)
    return {net: find(net) for net in list(parent)}


def check_function(subckt, cell):
    """Compare each output's top-to-foot path with its function on all 3^n states."""
    result = CheckResult("function", f"function over {3 ** len(cell.pairs)} states")
    devices = switches(subckt, cell)
    foot = cell.network.foot
    for values in states(cell.pairs):
        group = groups(devices, values)
        for output in cell.outputs.values():
            expected = evaluate(output.expression, values)
            got = group.get(output.top, output.top) == group.get(foot, foot)
            if expected != got:
                result.failures.append(Mismatch(describe(values), output.name, expected, got))
    return result


def check_exclusive(subckt, cell):
    """Check that exactly one top reaches the foot on every complete vector."""
    result = CheckResult("exclusivity", f"exclusivity over {2 ** len(cell.pairs)} vectors")
    devices = switches(subckt, cell)
    tops = (cell.network.true_top, cell.network.false_top)
    for values in vectors(cell.pairs):
        group = groups(devices, values)
        foot = group.get(cell.network.foot, cell.network.foot)
        reached = tuple(top for top in tops if group.get(top, top) == foot)
        if len(reached) != 1:
            result.failures.append(Overlap(describe(values), reached))
    return result


def internal_nodes(subckt, cell):
    """Return the channel nets of the DPDN devices other than the tops and the foot."""
    network = cell.network
    outside = {network.true_top, network.false_top, network.foot}
    nets = (net for device in network_devices(subckt, cell) for net in (device.drain, device.source))
    return [net for net in dict.fromkeys(nets) if net not in outside]


def check_connected(subckt, cell):
    """Check that every internal node reaches a top on every complete vector."""
    nodes = internal_nodes(subckt, cell)
    count = f"{len(nodes)} internal node{'' if len(nodes) == 1 else 's'}"
    result = CheckResult("connected", f"fully connected over {2 ** len(cell.pairs)} vectors, {count}")
    devices = switches(subckt, cell)
    tops = (cell.network.true_top, cell.network.false_top)
    for values in vectors(cell.pairs):
        group = groups(devices, values)
        reachable = {group.get(top, top) for top in tops}
        floating = tuple(node for node in nodes if group.get(node, node) not in reachable)
        if floating:
            result.failures.append(Floating(describe(values), floating))
    return result


def gate_width(subckt, rail):
    """Return the widths of every gate on a rail, nfets and pfets alike."""
    return [device.width for device in subckt.devices if device.gate == rail]


def total(widths, numeric):
    """Format summed widths, or the parameter names while any width is symbolic."""
    if numeric:
        return f"{sum(widths):.6g} um"
    return " + ".join(sorted(str(width) for width in widths)) or "no gate"


def check_gate_width(subckt, cell):
    """Check that both rails of each pair carry the same summed gate width."""
    result = CheckResult("gate width", f"equal gate width on {len(cell.pairs)} pairs")
    for pair in cell.pairs:
        true_widths, false_widths = (gate_width(subckt, rail) for rail in pair)
        numeric = all(isinstance(width, float) for width in true_widths + false_widths)

        # Compare sums when sized, parameter names otherwise
        if numeric:
            equal = abs(sum(true_widths) - sum(false_widths)) <= WIDTH_TOLERANCE
        else:
            equal = Counter(map(str, true_widths)) == Counter(map(str, false_widths))
        if not equal:
            result.failures.append(Imbalance(pair, total(true_widths, numeric), total(false_widths, numeric)))
    return result


CHECKS = (check_function, check_exclusive, check_connected, check_gate_width)


def run_checks(subckt, cell, report=print):
    """Run every check, reporting a line per check, and return the results."""
    check_structure(subckt, cell)
    results = []
    for check in CHECKS:
        result = check(subckt, cell)
        verdict = "ok" if result.ok else f"FAILED ({len(result.failures)})"
        report(f"dpdn: {result.title} ... {verdict}")
        for failure in result.failures:
            report(f"  {failure}")
        results.append(result)
    return results


def main(argv=None):
    """Check the DPDN of a cell and return the exit status."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.dpdn", description=__doc__)
    parser.add_argument("cell_dir", help="cell directory, for example cells/and2")
    parser.add_argument("sizes", nargs="?", help="sizes file; widths stay symbolic without it")
    parser.add_argument("--spec", default="spec/kirpa.toml", help="spec file, read with a sizes file")
    arguments = parser.parse_args(argv)

    try:
        cell = load_cell(arguments.cell_dir)
        subckt = netlist_module.parse(netlist_module.cell_netlist(arguments.cell_dir))
        if arguments.sizes:
            subckt = netlist_module.size(subckt, arguments.sizes, spec_module.load(arguments.spec))
        widths = "sized from " + arguments.sizes if arguments.sizes else "symbolic widths"
        print(f"dpdn: {cell.name}, {len(network_devices(subckt, cell))} DPDN devices, {widths}", flush=True)
        results = run_checks(subckt, cell, report=lambda line: print(line, flush=True))
    except (DpdnError, netlist_module.NetlistError, spec_module.SpecError) as error:
        print(f"dpdn: error: {error}", file=sys.stderr)
        return 1

    failed = [result.name for result in results if not result.ok]
    if failed:
        print(f"dpdn: {len(failed)} of {len(results)} checks failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"dpdn: all {len(results)} checks passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
