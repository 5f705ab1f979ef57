"""KIRPA specification reader."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path


class SpecError(Exception):
    """A spec value that is missing, unknown, garbled or inconsistent."""


@dataclass(frozen=True)
class Key:
    """Dimension and lower bound of one spec key."""

    dimension: str
    above: float | None = None
    at_least: float | None = None
    many: bool = False


# Units per dimension, with the factor to the canonical unit listed first
UNITS = {
    "length": {"um": "1", "nm": "0.001"},
    "time": {"ns": "1", "ps": "0.001", "us": "1000"},
    "capacitance": {"fF": "1", "pF": "1000"},
    "voltage": {"V": "1", "mV": "0.001"},
    "temperature": {"C": "1"},
    "percent": {"%": "1"},
    "energy": {"fJ": "1", "pJ": "1000"},
}

CANONICAL = {dimension: next(iter(units)) for dimension, units in UNITS.items()}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Every expected key. A "*" component stands for a corner name.
KEYS = {
    "supply.vdd": Key("voltage", above=0),
    "corners.*.process": Key("string"),
    "corners.*.vdd": Key("voltage", above=0),
    "corners.*.temp": Key("temperature"),
    "corners.*.ci": Key("bool"),
    "devices.length": Key("length", above=0),
    "devices.width_min": Key("length", above=0),
    "devices.width_max": Key("length", above=0),
    "slice.pitch": Key("length", above=0),
    "slice.met2_pitch": Key("length", above=0),
    "slice.met1_pitch": Key("length", above=0),
    "slice.met2_pitches": Key("integer", at_least=1),
    "slice.met1_pitches": Key("integer", at_least=1),
    "slice.width_step": Key("length", above=0),
    "slice.vss_rail_width": Key("length", above=0),
    "slice.vdd_rail_width": Key("length", above=0),
    "slice.nwell_inset_min": Key("length", at_least=0),
    "slice.implant_inset_min": Key("length", at_least=0),
    "slice.clk_track": Key("integer", at_least=0),
    "slice.nfet_width_max": Key("length", above=0),
    "slice.pfet_width_max": Key("length", above=0),
    "slice.ripple_true_track": Key("integer", at_least=0),
    "slice.ripple_false_track": Key("integer", at_least=0),
    "slice.handoff.A": Key("length", above=0),
    "slice.handoff.A_N": Key("length", above=0),
    "slice.handoff.B": Key("length", above=0),
    "slice.handoff.B_N": Key("length", above=0),
    "slice.handoff.CI": Key("length", above=0),
    "slice.handoff.CI_N": Key("length", above=0),
    "bench.cycle": Key("time", above=0),
    "bench.mismatch_cycle": Key("time", above=0),
    "bench.mismatch_ripple": Key("integer", at_least=1),
    "bench.load": Key("capacitance", above=0),
    "bench.max_step": Key("time", above=0),
    "bench.ramp": Key("time", above=0),
    "bench.offsets.*.rise": Key("time", at_least=0),
    "bench.offsets.*.fall": Key("time", at_least=0),
    "bench.offsets.*.falls": Key("time", at_least=0, many=True),
    "bench.warmup_cycles": Key("integer", at_least=1),
    "bench.sample_before": Key("time", above=0),
    "bench.output_high": Key("percent", above=0),
    "bench.output_low": Key("percent", above=0),
    "bench.workers": Key("integer", at_least=1),
    "targets.energy_spread_max": Key("percent", above=0),
    "targets.energy_deviation_max": Key("percent", above=0),
    "targets.output_cap_ratio_max": Key("ratio", at_least=1),
    "targets.input_cap_ratio_max": Key("ratio", at_least=1),
    "targets.energy_max_two_pairs": Key("energy", above=0),
    "targets.energy_max_three_pairs": Key("energy", above=0),
    "targets.absolute_spread_max_two_pairs": Key("energy", above=0),
    "targets.absolute_spread_max_three_pairs": Key("energy", above=0),
    "targets.numpy_agreement_max": Key("percent", above=0),
    "targets.cross_coupling_max": Key("capacitance", above=0),
    "characterise.slews": Key("time", above=0, many=True),
    "characterise.loads": Key("capacitance", above=0, many=True),
    "characterise.ci_points": Key("points"),
    "characterise.delay_threshold": Key("percent", above=0),
    "characterise.slew_lower": Key("percent", above=0),
    "characterise.slew_upper": Key("percent", above=0),
    "characterise.start": Key("time", above=0),
    "characterise.settle": Key("time", above=0),
    "characterise.settled_within": Key("percent", above=0),
    "characterise.leakage_time": Key("time", above=0),
    "characterise.workers": Key("integer", at_least=1),
    "sizing.seed": Key("integer", at_least=0),
    "sizing.population": Key("integer", at_least=5),
    "sizing.generations": Key("integer", at_least=0),
    "sizing.workers": Key("integer", at_least=1),
    "sizing.width_grid": Key("length", above=0),
    "sizing.penalty_weight": Key("ratio", above=0),
}

PITCH_TOLERANCE = 1e-9

NUMBER = r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    ci: bool


@dataclass(frozen=True)
class Devices:
    length: float
    width_min: float
    width_max: float


@dataclass(frozen=True)
class Slice:
    pitch: float
    met2_pitch: float
    met1_pitch: float
    met2_pitches: int
    met1_pitches: int
    width_step: float
    vss_rail_width: float
    vdd_rail_width: float
    nwell_inset_min: float
    implant_inset_min: float
    clk_track: int
    nfet_width_max: float
    pfet_width_max: float
    ripple_true_track: int
    ripple_false_track: int
    handoff: dict


@dataclass(frozen=True)
class Offsets:
    """Input edges after the CLK edges, and the fall offsets of the energy sweep."""

    rise: float
    fall: float
    falls: tuple = ()


@dataclass(frozen=True)
class Bench:
    cycle: float
    mismatch_cycle: float
    mismatch_ripple: int
    load: float
    max_step: float
    ramp: float
    warmup_cycles: int
    sample_before: float
    output_high: float
    output_low: float
    workers: int
    offsets: dict


@dataclass(frozen=True)
class Targets:
    energy_spread_max: float
    energy_deviation_max: float
    output_cap_ratio_max: float
    input_cap_ratio_max: float
    energy_max_two_pairs: float
    energy_max_three_pairs: float
    absolute_spread_max_two_pairs: float
    absolute_spread_max_three_pairs: float
    numpy_agreement_max: float
    cross_coupling_max: float


@dataclass(frozen=True)
class Characterise:
    """Grid in ns and fF, grid points as (slew, load) indices, shares in %."""

    slews: tuple
    loads: tuple
    ci_points: tuple
    delay_threshold: float
    slew_lower: float
    slew_upper: float
    start: float
    settle: float
    settled_within: float
    leakage_time: float
    workers: int


@dataclass(frozen=True)
class Sizing:
    """Settings of the width optimiser; width_grid in um."""

    seed: int
    population: int
    generations: int
    workers: int
    width_grid: float
    penalty_weight: float


@dataclass(frozen=True)
class Spec:
    """Spec values in um, ns, fF, V, C, % and plain numbers."""

    path: Path
    vdd: float
    corners: dict
    devices: Devices
    slice: Slice
    bench: Bench
    targets: Targets
    characterise: Characterise
    sizing: Sizing
    values: dict

    def unit(self, key):
        """Return the canonical unit of a dotted key, or "" for none."""
        return CANONICAL.get(pattern_of(key, self.corners).dimension, "")


def flatten(table, prefix=""):
    """Return the leaves of a TOML table as dotted key -> value."""
    leaves = {}
    for name, value in table.items():
        key = f"{prefix}.{name}" if prefix else name
        # Keep an empty table as a leaf so that it is reported
        if isinstance(value, dict) and value:
            leaves.update(flatten(value, key))
        else:
            leaves[key] = value
    return leaves


def pattern_of(key, corners):
    """Return the Key of a dotted key, or None when it is not expected."""
    parts = key.split(".")
    for pattern, spec_key in KEYS.items():
        wanted = pattern.split(".")
        if len(wanted) != len(parts):
            continue
        matched = True
        for want, part in zip(wanted, parts):
            if want == "*":
                matched = part in corners
            elif want != part:
                matched = False
            if not matched:
                break
        if matched:
            return spec_key
    return None


def quantity(key, value, dimension):
    """Convert a "number unit" string to the canonical unit."""
    units = UNITS[dimension]
    expected = f"a number and a {dimension} unit ({', '.join(units)})"
    if not isinstance(value, str):
        raise SpecError(f"{key}: value {value!r} has no unit, expected {expected}")

    # Split number and unit
    match = re.fullmatch(rf"({NUMBER})\s*(.*)", value.strip())
    if not match:
        raise SpecError(f"{key}: garbled value {value!r}, expected {expected}")
    number, unit = match.groups()
    if not unit:
        raise SpecError(f"{key}: value {value!r} has no unit, expected {expected}")
    if unit not in units:
        if re.fullmatch(r"[A-Za-z%]+", unit):
            raise SpecError(f"{key}: wrong unit {unit!r} in {value!r}, expected {expected}")
        raise SpecError(f"{key}: garbled value {value!r}, expected {expected}")

    # Scale in decimal so that "150 nm" reads as exactly 0.15 um
    return float(Decimal(number) * Decimal(units[unit]))


def plain(key, value, dimension):
    """Convert a ratio, integer, bool or string value."""
    if dimension == "bool":
        if not isinstance(value, bool):
            raise SpecError(f"{key}: value {value!r} is not true or false")
        return value

    if dimension == "string":
        if not isinstance(value, str) or not value.strip():
            raise SpecError(f"{key}: value {value!r} is not a name")
        return value.strip()

    if dimension == "integer":
        if isinstance(value, int) and not isinstance(value, bool):
            return value
        if isinstance(value, str) and re.fullmatch(r"\s*[+-]?\d+\s*", value):
            return int(value)
        raise SpecError(f"{key}: garbled value {value!r}, expected an integer")

    # Ratios are bare numbers, written as TOML numbers or as strings
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    if isinstance(value, str) and re.fullmatch(NUMBER, value.strip()):
        return float(value)
    raise SpecError(f"{key}: garbled value {value!r}, expected a plain number")


def points(key, value):
    """Convert a list of [slew index, load index] pairs."""
    if not isinstance(value, list) or not value:
        raise SpecError(f"{key}: value {value!r} is not a list of [slew index, load index] pairs")
    converted = []
    for point in value:
        if (not isinstance(point, list) or len(point) != 2
                or not all(isinstance(index, int) and not isinstance(index, bool) for index in point)):
            raise SpecError(f"{key}: garbled point {point!r}, expected [slew index, load index]")
        converted.append(tuple(point))
    if len(set(converted)) != len(converted):
        raise SpecError(f"{key}: a point is listed twice in {value!r}")
    return tuple(converted)


def convert(key, value, spec_key):
    """Convert one raw TOML value to its canonical value."""
    if spec_key.dimension == "points":
        return points(key, value)
    if spec_key.many:
        if not isinstance(value, list) or not value:
            raise SpecError(f"{key}: value {value!r} is not a list of values")
        single = Key(spec_key.dimension, spec_key.above, spec_key.at_least)
        return tuple(convert(key, item, single) for item in value)
    if spec_key.dimension in UNITS:
        return quantity(key, value, spec_key.dimension)
    return plain(key, value, spec_key.dimension)


def bounds(key, value, spec_key):
    """Return a problem when a value, or any value of a list, is below its lower bound."""
    if isinstance(value, tuple):
        if spec_key.dimension == "points":
            return None
        single = Key(spec_key.dimension, spec_key.above, spec_key.at_least)
        return next(filter(None, (bounds(key, item, single) for item in value)), None)
    unit = CANONICAL.get(spec_key.dimension, "")
    if spec_key.above is not None and not value > spec_key.above:
        return f"{key}: value {show(value, unit)} must be greater than {show(spec_key.above, unit)}"
    if spec_key.at_least is not None and not value >= spec_key.at_least:
        return f"{key}: value {show(value, unit)} must be at least {show(spec_key.at_least, unit)}"
    return None


def show(value, unit=""):
    """Format a value with its unit for messages and listings."""
    if isinstance(value, tuple) and value and isinstance(value[0], tuple):
        return ", ".join(str(list(point)) for point in value)
    if isinstance(value, tuple):
        return ", ".join(show(item, unit) for item in value)
    if isinstance(value, bool):
        text = "true" if value else "false"
    elif isinstance(value, float):
        text = f"{value:.12g}"
    else:
        text = str(value)
    return f"{text} {unit}" if unit else text


def consistency(values, corners):
    """Return the problems between keys."""
    problems = []

    # Check the slice pitch against both track grids
    pitch = values["slice.pitch"]
    for layer in ("met2", "met1"):
        count = values[f"slice.{layer}_pitches"]
        step = values[f"slice.{layer}_pitch"]
        if abs(pitch - count * step) > PITCH_TOLERANCE:
            problems.append(
                f"slice.pitch: {show(pitch, 'um')} differs from slice.{layer}_pitches x "
                f"slice.{layer}_pitch = {count} x {show(step, 'um')} = {show(count * step, 'um')}"
            )

    # Check the width range
    if values["devices.width_min"] > values["devices.width_max"]:
        problems.append(
            f"devices.width_min: {show(values['devices.width_min'], 'um')} exceeds "
            f"devices.width_max = {show(values['devices.width_max'], 'um')}"
        )
    for kind in ("nfet", "pfet"):
        key = f"slice.{kind}_width_max"
        if not values["devices.width_min"] <= values[key] <= values["devices.width_max"]:
            problems.append(
                f"{key}: {show(values[key], 'um')} lies outside devices.width_min to devices.width_max, "
                f"{show(values['devices.width_min'], 'um')} to {show(values['devices.width_max'], 'um')}"
            )

    # Check the ripple tracks against each other and the CLK spine
    true, false = values["slice.ripple_true_track"], values["slice.ripple_false_track"]
    if true == false:
        problems.append(f"slice.ripple_false_track: {false} is the true rail's track as well")
    for key, track in (("slice.ripple_true_track", true), ("slice.ripple_false_track", false)):
        if track == values["slice.clk_track"]:
            problems.append(f"{key}: {track} is the CLK spine's track, slice.clk_track")

    # Check the handoff rows: on the met1 grid, clear of the rails, one rail each
    step = values["slice.met1_pitch"]
    middle = pitch / 2
    vss, vdd = values["slice.vss_rail_width"] / 2, values["slice.vdd_rail_width"] / 2
    rows = {key: value for key, value in values.items() if key.startswith("slice.handoff.")}
    for key, row in rows.items():
        index = (row - step / 2) / step
        if abs(index - round(index)) > PITCH_TOLERANCE:
            problems.append(f"{key}: {show(row, 'um')} is off the met1 grid of slice.met1_pitch {show(step, 'um')}")
        elif not (vss < row < middle - vdd or middle + vdd < row < pitch - vss):
            problems.append(f"{key}: {show(row, 'um')} lies on a supply rail")
    seen = {}
    for key, row in rows.items():
        other = next((name for name, value in seen.items() if abs(value - row) < PITCH_TOLERANCE), None)
        if other:
            problems.append(f"{key}: {show(row, 'um')} is the row of {other} as well")
        seen[key] = row

    # Check the characterisation grid and its points
    for axis in ("slews", "loads"):
        grid = values[f"characterise.{axis}"]
        if any(later <= earlier for earlier, later in zip(grid, grid[1:])):
            problems.append(f"characterise.{axis}: values must rise from first to last")
    sizes = (len(values["characterise.slews"]), len(values["characterise.loads"]))
    for point in values["characterise.ci_points"]:
        if not all(0 <= index < size for index, size in zip(point, sizes)):
            problems.append(
                f"characterise.ci_points: point {list(point)} lies outside the "
                f"{sizes[0]} x {sizes[1]} grid, whose indices start at 0"
            )
    if not values["characterise.slew_lower"] < values["characterise.slew_upper"] < 100:
        problems.append("characterise.slew_lower: the slew thresholds must rise and stay below 100 %")
    if not values["characterise.delay_threshold"] < 100:
        problems.append("characterise.delay_threshold: must stay below 100 %")

    # Check the fall sweep of each corner against its measured offset and the half cycle
    half = values["bench.cycle"] / 2
    for name in corners:
        falls = values.get(f"bench.offsets.{name}.falls")
        fall = values.get(f"bench.offsets.{name}.fall")
        if falls is None or fall is None:
            continue
        key = f"bench.offsets.{name}.falls"
        if any(later <= earlier for earlier, later in zip(falls, falls[1:])):
            problems.append(f"{key}: values must rise from first to last")
        elif not falls[0] <= fall <= falls[-1]:
            problems.append(
                f"{key}: the sweep {show(falls, 'ns')} does not reach the measured fall offset "
                f"bench.offsets.{name}.fall = {show(fall, 'ns')}"
            )
        if falls[-1] + values["bench.ramp"] / 2 > half:
            problems.append(f"{key}: the last fall offset {show(falls[-1], 'ns')} reaches into the next evaluation")
    if not values["bench.output_low"] < values["bench.output_high"] < 100:
        problems.append("bench.output_low: the output thresholds must rise and stay below 100 %")
    if not values["bench.sample_before"] < half:
        problems.append("bench.sample_before: must stay inside the half cycle")

    # Check the process names
    for name in corners:
        process = values[f"corners.{name}.process"]
        if process not in PROCESSES:
            problems.append(
                f"corners.{name}.process: unknown process {process!r}, "
                f"expected one of {', '.join(PROCESSES)}"
            )
    return problems


def load(path="spec/kirpa.toml"):
    """Read and check the spec file, returning a Spec."""
    path = Path(path)

    # Read the file once
    try:
        with open(path, "rb") as handle:
            raw = tomllib.load(handle)
    except OSError as error:
        raise SpecError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML: {error}") from None

    leaves = flatten(raw)
    corners = list(dict.fromkeys(key.split(".")[1] for key in leaves if key.startswith("corners.")))
    problems = []
    if not corners:
        problems.append("corners: no corner is defined")

    # Convert known keys and name unknown ones
    values = {}
    for key, value in leaves.items():
        spec_key = pattern_of(key, corners)
        if spec_key is None:
            problems.append(f"{key}: unknown key")
            continue
        try:
            values[key] = convert(key, value, spec_key)
        except SpecError as error:
            problems.append(str(error))
            continue
        problem = bounds(key, values[key], spec_key)
        if problem:
            problems.append(problem)

    # Name missing keys, with every corner expanded
    for pattern in KEYS:
        names = corners if "*" in pattern else [None]
        for name in names:
            key = pattern.replace("*", name) if name else pattern
            if key not in leaves:
                problems.append(f"{key}: missing key")

    if not problems:
        problems = consistency(values, corners)
    if problems:
        raise SpecError("\n".join(f"{path}: {problem}" for problem in problems))

    # Group the values
    def section(prefix):
        return {key[len(prefix) + 1:]: value for key, value in values.items()
                if key.startswith(prefix + ".") and key.count(".") == prefix.count(".") + 1}

    return Spec(
        path=path,
        vdd=values["supply.vdd"],
        corners={name: Corner(name=name, **section(f"corners.{name}")) for name in corners},
        devices=Devices(**section("devices")),
        slice=Slice(**section("slice"), handoff=section("slice.handoff")),
        bench=Bench(
            **section("bench"),
            offsets={name: Offsets(**section(f"bench.offsets.{name}")) for name in corners},
        ),
        targets=Targets(**section("targets")),
        characterise=Characterise(**section("characterise")),
        sizing=Sizing(**section("sizing")),
        values={key: values[key] for key in leaves},
    )


def main(argv=None):
    """Print the spec values, or the problems, and return the exit status."""
    parser = argparse.ArgumentParser(prog="python -m kirpa.spec", description=__doc__)
    parser.add_argument("path", nargs="?", default="spec/kirpa.toml", help="spec file")
    arguments = parser.parse_args(argv)

    try:
        spec = load(arguments.path)
    except SpecError as error:
        print(f"spec: error: {error}", file=sys.stderr)
        return 1

    print(f"spec: read {len(spec.values)} values from {spec.path}")
    for key, value in spec.values.items():
        print(f"{key} = {show(value, spec.unit(key))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
