"""KIRPA cell netlist reader and sizer."""

import argparse
import dataclasses
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kirpa import spec as spec_module


class NetlistError(Exception):
    """A netlist or sizes file that cannot be read, sized or written."""


# Device models and their types
MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
}

WIDTH_TOLERANCE = 1e-9

NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")
PARAMETER = re.compile(r"\{([A-Za-z_][A-Za-z0-9_]*)\}")


@dataclass(frozen=True)
class Device:
    """One transistor. A width is in um, or a parameter name before sizing."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float | str
    length: float

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def sized(self):
        return not isinstance(self.width, str)


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple

    def device(self, name):
        """Return the device with this name."""
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    @property
    def parameters(self):
        """Return the width parameter names in order of first use."""
        return list(dict.fromkeys(d.width for d in self.devices if not d.sized))


def logical_lines(text):
    """Yield (line number, text) with continuation lines joined."""
    pending = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()

        # Join a "+" line to the statement above it
        if stripped.startswith("+"):
            if pending is None:
                raise NetlistError(f"line {number}: continuation line with nothing to continue")
            pending = (pending[0], pending[1] + " " + stripped[1:].strip())
            continue

        if pending is not None:
            yield pending
            pending = None
        if not stripped or stripped.startswith("*"):
            continue
        pending = (number, stripped)
    if pending is not None:
        yield pending


def parse_device(number, text):
    """Parse one X line into a Device."""
    # Glue "W = 1" into "W=1"
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    if len(tokens) < 6:
        raise NetlistError(f"line {number}: device line needs name, d g s b, model and W, L: {text}")
    name, drain, gate, source, body, model = tokens[:6]
    if model not in MODELS:
        raise NetlistError(f"line {number}: device {name} uses unknown model {model}")

    # Read W and L
    values = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        key = key.upper()
        if not equals or key not in ("W", "L"):
            raise NetlistError(f"line {number}: device {name}: unexpected {token!r}, only W= and L= are read")
        if key in values:
            raise NetlistError(f"line {number}: device {name}: {key} given twice")
        values[key] = value
    for key in ("W", "L"):
        if key not in values:
            raise NetlistError(f"line {number}: device {name}: missing {key}=")

    parameter = PARAMETER.fullmatch(values["W"])
    if parameter:
        width = parameter.group(1)
    elif NUMBER.fullmatch(values["W"]):
        width = float(values["W"])
    else:
        raise NetlistError(f"line {number}: device {name}: W={values['W']} is neither a number nor {{parameter}}")
    if not NUMBER.fullmatch(values["L"]):
        raise NetlistError(f"line {number}: device {name}: L={values['L']} is not a number")

    return Device(name, model, drain, gate, source, body, width, float(values["L"]))


def parse_text(text, source="<text>"):
    """Parse CDL text holding one subcircuit."""
    name = None
    ports = None
    devices = []
    ended = False
    try:
        for number, line in logical_lines(text):
            words = line.split()
            keyword = words[0].upper()

            # Open the subcircuit
            if keyword == ".SUBCKT":
                if name is not None:
                    raise NetlistError(f"line {number}: a second .SUBCKT, one subcircuit per file is read")
                if len(words) < 2:
                    raise NetlistError(f"line {number}: .SUBCKT without a name")
                name, ports = words[1], tuple(words[2:])
                if len(set(ports)) != len(ports):
                    raise NetlistError(f"line {number}: subcircuit {name} lists a port twice")
                continue

            # Close the subcircuit
            if keyword == ".ENDS":
                if name is None or ended:
                    raise NetlistError(f"line {number}: .ENDS without an open .SUBCKT")
                if len(words) > 1 and words[1] != name:
                    raise NetlistError(f"line {number}: .ENDS {words[1]} closes subcircuit {name}")
                ended = True
                continue

            # Read a device inside the subcircuit
            if keyword.startswith("X") and name is not None and not ended:
                device = parse_device(number, line)
                if any(other.name == device.name for other in devices):
                    raise NetlistError(f"line {number}: device {device.name} defined twice")
                devices.append(device)
                continue

            raise NetlistError(f"line {number}: cannot parse: {line}")

        if name is None:
            raise NetlistError("no .SUBCKT found")
        if not ended:
            raise NetlistError(f"subcircuit {name} has no .ENDS")
        if not devices:
            raise NetlistError(f"subcircuit {name} has no devices")
    except NetlistError as error:
        raise NetlistError(f"{source}: {error}") from None

    return Subcircuit(name, ports, tuple(devices))


def parse(path):
    """Parse a CDL file holding one subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read: {error.strerror}") from None
    return parse_text(text, str(path))


def cell_netlist(cell_dir):
    """Return the CDL path of a cell directory, named by its cell.toml."""
    description = Path(cell_dir) / "cell.toml"
    try:
        with open(description, "rb") as handle:
            name = tomllib.load(handle).get("name")
    except OSError as error:
        raise NetlistError(f"{description}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{description}: not valid TOML: {error}") from None
    if not isinstance(name, str) or not name:
        raise NetlistError(f"{description}: missing key name")
    return Path(cell_dir) / f"{name}.cdl"


def read_sizes(sizes_path):
    """Read the [widths] table of a sizes file."""
    try:
        with open(sizes_path, "rb") as handle:
            raw = tomllib.load(handle)
    except OSError as error:
        raise NetlistError(f"{sizes_path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{sizes_path}: not valid TOML: {error}") from None

    problems = [f"unknown key {key}" for key in raw if key != "widths"]
    widths = raw.get("widths")
    if not isinstance(widths, dict):
        problems.append("missing table [widths]")
        widths = {}
    for name, value in widths.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            problems.append(f"width {name} = {value!r} is not a number in um")
    if problems:
        raise NetlistError("\n".join(f"{sizes_path}: {problem}" for problem in problems))
    return {name: float(value) for name, value in widths.items()}


def size(subckt, sizes_path, spec):
    """Return the subcircuit with every width parameter replaced by its size."""
    widths = read_sizes(sizes_path)
    used = subckt.parameters
    low, high = spec.devices.width_min, spec.devices.width_max
    problems = []

    # Match parameters and sizes
    for name in used:
        if name not in widths:
            problems.append(f"parameter {name} has no size")
    for name in widths:
        if name not in used:
            problems.append(f"size {name} is used by no device")

    # Check the sizes against the spec bounds and the width grid
    for name, width in widths.items():
        if not low - WIDTH_TOLERANCE <= width <= high + WIDTH_TOLERANCE:
            problems.append(f"parameter {name} = {width:g} um is outside [{low:g}, {high:g}] um")
        elif not on_grid(width):
            problems.append(f"parameter {name} = {width!r} um is not on the 0.001 um grid")

    # Check fixed widths and lengths device by device
    for device in subckt.devices:
        if device.sized and not low - WIDTH_TOLERANCE <= device.width <= high + WIDTH_TOLERANCE:
            problems.append(f"device {device.name}: W={device.width:g} um is outside [{low:g}, {high:g}] um")
        if abs(device.length - spec.devices.length) > WIDTH_TOLERANCE:
            problems.append(
                f"device {device.name}: L={device.length:g} um differs from the spec length {spec.devices.length:g} um"
            )

    if problems:
        raise NetlistError("\n".join(f"{subckt.name} with {sizes_path}: {problem}" for problem in problems))

    devices = tuple(
        device if device.sized else dataclasses.replace(device, width=widths[device.width])
        for device in subckt.devices
    )
    return dataclasses.replace(subckt, devices=devices)


def on_grid(value):
    """Tell whether a value in um is a whole number of nm."""
    return abs(value * 1000 - round(value * 1000)) < 1e-6


def format_um(value):
    """Format um with up to 3 decimals and at least 2, as in 0.42, 3.00, 0.425."""
    if not on_grid(value):
        raise NetlistError(f"{value!r} um is not on the 0.001 um grid")
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def sized_text(subckt, generator):
    """Return the sized CDL text."""
    lines = [f"* Generated by {generator}; do not edit", ""]
    lines.append(" ".join([".SUBCKT", subckt.name, *subckt.ports]))
    for device in subckt.devices:
        if not device.sized:
            raise NetlistError(f"device {device.name}: width {{{device.width}}} is not sized")
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
            f"W={format_um(device.width)} L={format_um(device.length)}"
        )
    lines.append(f".ENDS {subckt.name}")
    return "\n".join(lines) + "\n"


def write_sized(subckt, path, generator):
    """Write the sized CDL, replacing the file only once it is complete."""
    text = sized_text(subckt, generator)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # Write a temporary file next to the target, then rename it
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.", delete=False)
    try:
        with handle:
            handle.write(text)

        # Undo the owner-only mode of temporary files
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise


def shown(path):
    """Return a path relative to the working directory when it lies below it."""
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def main(argv=None):
    """Write the sized CDL of a cell and return the exit status."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.netlist", description=__doc__)
    parser.add_argument("cell_dir", help="cell directory, for example cells/and2")
    parser.add_argument("sizes", help="sizes file, for example sizes/kirpa_and2_1.toml")
    parser.add_argument("out", help="sized CDL to write, for example views/cdl/kirpa_and2_1.cdl")
    parser.add_argument("--spec", default="spec/kirpa.toml", help="spec file")
    arguments = parser.parse_args(argv)

    try:
        spec = spec_module.load(arguments.spec)
        source = cell_netlist(arguments.cell_dir)
        subckt = parse(source)
        print(f"netlist: read {subckt.name} with {len(subckt.devices)} devices from {shown(source)}")
        sized = size(subckt, arguments.sizes, spec)
        print(f"netlist: sized {len(subckt.parameters)} parameters from {shown(arguments.sizes)}")
        generator = f"python -m kirpa.netlist from {shown(source)} and {shown(arguments.sizes)}"
        write_sized(sized, arguments.out, generator)
    except (NetlistError, spec_module.SpecError) as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        print(f"netlist: wrote nothing to {arguments.out}", file=sys.stderr)
        return 1

    print(f"netlist: wrote {shown(arguments.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
