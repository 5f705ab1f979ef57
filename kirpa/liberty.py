"""KIRPA Liberty writer and reader."""

# Figures are kept in ns, fF, fJ and nW, and written in the Liberty units
# of the header: ns, pF, pJ and nW. The text is built and read with the
# liberty-parser package.

import re
from dataclasses import dataclass, replace
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

DELAY_TEMPLATE = "delay_template"
POWER_TEMPLATE = "energy_template"

# Table names of each timing kind, delay and slew tables first
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

# Liberty units against the figures' own
TO_LIBERTY = {"time": 1.0, "capacitance": 1e-3, "energy": 1e-3, "power": 1.0}


class LibertyError(Exception):
    """A Liberty file or figure set that cannot be written, read or merged."""


@dataclass
class Timing:
    """One arc group: output, related pin, kind, and table name -> {(slew index, load index): value}.

    The kind is "clock" or "data" when measured, and None when read from a file.
    """

    output: str
    related: str
    kind: str
    tables: dict


@dataclass
class CellFigures:
    """Everything that one cell's Liberty group holds, in the figures' units."""

    name: str
    inputs: list
    outputs: dict
    capacitance: dict
    timings: list
    leakage: list
    area: float | None = None


@dataclass(frozen=True)
class Grid:
    """Index values in ns and fF, and the thresholds in %."""

    slews: tuple
    loads: tuple
    delay_threshold: float
    slew_lower: float
    slew_upper: float


def grid_of(settings):
    """Return the Grid of the spec's characterisation settings."""
    return Grid(tuple(settings.slews), tuple(settings.loads), settings.delay_threshold,
                settings.slew_lower, settings.slew_upper)


def library_name(corner):
    """Return the kit-style library name, such as kirpa__tt_025C_1v80."""
    temp = f"n{abs(round(corner.temp)):02d}" if corner.temp < 0 else f"{round(corner.temp):03d}"
    volts = f"{corner.vdd:.2f}".replace(".", "v")
    return f"kirpa__{corner.process}_{temp}C_{volts}"


def when_text(state):
    """Return a Liberty condition such as !CLK & A & !A_N."""
    return " & ".join(name if value else f"!{name}" for name, value in state.items())


def number(value):
    """Format one table or attribute number."""
    return f"{value:.6g}"


def row_text(values):
    return ", ".join(number(value) for value in values)


def table_group(name, template, grid, values, scale):
    """Return one 2-D table group, slews down and loads across."""
    rows = []
    for i in range(len(grid.slews)):
        row = []
        for j in range(len(grid.loads)):
            if (i, j) not in values:
                raise LibertyError(f"table {name} has no value at grid point [{i}, {j}]")
            row.append(values[(i, j)] * scale)
        rows.append(EscapedString(row_text(row)))
    return Group(name, [template], [
        Attribute("index_1", [EscapedString(row_text(grid.slews))]),
        Attribute("index_2", [EscapedString(row_text(load * 1e-3 for load in grid.loads))]),
        Attribute("values", rows),
    ])


def header_attributes(corner, grid):
    """Return the library-level attributes: units, thresholds and conditions."""
    name = library_name(corner)
    quoted = EscapedString
    return [
        Attribute("technology", "cmos"),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", quoted("1ns")),
        Attribute("voltage_unit", quoted("1V")),
        Attribute("current_unit", quoted("1mA")),
        Attribute("pulling_resistance_unit", quoted("1kohm")),
        Attribute("leakage_power_unit", quoted("1nW")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("input_threshold_pct_rise", number(grid.delay_threshold)),
        Attribute("input_threshold_pct_fall", number(grid.delay_threshold)),
        Attribute("output_threshold_pct_rise", number(grid.delay_threshold)),
        Attribute("output_threshold_pct_fall", number(grid.delay_threshold)),
        Attribute("slew_lower_threshold_pct_rise", number(grid.slew_lower)),
        Attribute("slew_lower_threshold_pct_fall", number(grid.slew_lower)),
        Attribute("slew_upper_threshold_pct_rise", number(grid.slew_upper)),
        Attribute("slew_upper_threshold_pct_fall", number(grid.slew_upper)),
        Attribute("slew_derate_from_library", 1),
        Attribute("default_max_transition", number(grid.slews[-1])),
        Attribute("nom_process", 1),
        Attribute("nom_voltage", number(corner.vdd)),
        Attribute("nom_temperature", number(corner.temp)),
        Attribute("default_operating_conditions", name),
        Attribute("voltage_map", ["VDD", number(corner.vdd)]),
        Attribute("voltage_map", ["VSS", 0]),
    ]


def cell_group(figures, grid):
    """Return the Liberty group of one cell."""
    if figures.area is None:
        raise LibertyError(f"{figures.name}: the cell has no area")
    attributes = [Attribute("area", number(figures.area))]

    # Leakage: the mean as the cell's figure, then each state. The mean is
    # taken over the states as written, so that a library read back and
    # written again gives the same text.
    states = figures.leakage
    if not states:
        raise LibertyError(f"{figures.name}: no leakage state was measured")
    written = [float(number(value)) for _, value in states]
    attributes.append(Attribute("cell_leakage_power", number(sum(written) / len(written))))
    groups = [Group("leakage_power", [], [Attribute("when", EscapedString(when_text(state))),
                                          Attribute("value", number(value))]) for state, value in states]

    # Supply pins
    groups.append(Group("pg_pin", ["VDD"], [Attribute("pg_type", "primary_power"), Attribute("voltage_name", "VDD")]))
    groups.append(Group("pg_pin", ["VSS"], [Attribute("pg_type", "primary_ground"), Attribute("voltage_name", "VSS")]))

    # Input pins with their capacitance
    for pin in figures.inputs:
        if pin not in figures.capacitance:
            raise LibertyError(f"{figures.name}: input {pin} has no capacitance")
        groups.append(Group("pin", [pin], [
            Attribute("direction", "input"),
            Attribute("capacitance", number(figures.capacitance[pin] * TO_LIBERTY["capacitance"])),
            Attribute("related_power_pin", "VDD"),
            Attribute("related_ground_pin", "VSS"),
        ]))

    # Output pins with their timing and internal energy
    for pin, function in figures.outputs.items():
        inner = []
        timings = [timing for timing in figures.timings if timing.output == pin]
        if not timings:
            raise LibertyError(f"{figures.name}: output {pin} has no timing arc")
        for timing in timings:
            tables = [table_group(name, DELAY_TEMPLATE, grid, timing.tables[name], TO_LIBERTY["time"])
                      for name in TIMING_TABLES if name in timing.tables]
            inner.append(Group("timing", [], [
                Attribute("related_pin", EscapedString(timing.related)),
                Attribute("timing_sense", "positive_unate"),
                Attribute("timing_type", "combinational"),
            ], tables))
        for timing in timings:
            tables = [table_group(name, POWER_TEMPLATE, grid, timing.tables[name], TO_LIBERTY["energy"])
                      for name in POWER_TABLES if name in timing.tables]
            inner.append(Group("internal_power", [], [Attribute("related_pin", EscapedString(timing.related))],
                               tables))
        groups.append(Group("pin", [pin], [
            Attribute("direction", "output"),
            Attribute("function", EscapedString(function)),
            Attribute("max_capacitance", number(grid.loads[-1] * TO_LIBERTY["capacitance"])),
            Attribute("related_power_pin", "VDD"),
            Attribute("related_ground_pin", "VSS"),
        ], inner))
    return Group("cell", [figures.name], attributes, groups)


def library_text(corner, grid, cells, generator):
    """Return the text of one corner's library."""
    name = library_name(corner)
    groups = [
        Group("operating_conditions", [name], [
            Attribute("process", 1), Attribute("voltage", number(corner.vdd)),
            Attribute("temperature", number(corner.temp))]),
        Group("lu_table_template", [DELAY_TEMPLATE], [
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [EscapedString(row_text(grid.slews))]),
            Attribute("index_2", [EscapedString(row_text(load * 1e-3 for load in grid.loads))])]),
        Group("power_lut_template", [POWER_TEMPLATE], [
            Attribute("variable_1", "input_transition_time"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [EscapedString(row_text(grid.slews))]),
            Attribute("index_2", [EscapedString(row_text(load * 1e-3 for load in grid.loads))])]),
    ]
    groups += [cell_group(figures, grid) for figures in cells]
    library = Group("library", [name], header_attributes(corner, grid), groups)
    lower, upper = number(grid.slew_lower), number(grid.slew_upper)
    comment = [
        f"/* Generated by {generator}; do not edit */",
        "",
        f"/* Corner {corner.process}, {number(corner.vdd)} V, {number(corner.temp)} C, measured on the netlists",
        f"   that signoff extract writes. Delays run between the {number(grid.delay_threshold)} % points. A slew is",
        f"   taken from {lower} to {upper} % and every input edge is a straight ramp from rail",
        f"   to rail, so an input slew s spans s x 100 / ({upper} - {lower}). Internal energy",
        "   leaves out leakage and the CV2 that a rising output draws for its load. */",
    ]
    return "\n".join(comment) + "\n" + str(library) + "\n"


def read(path):
    """Return (library group, Grid, {cell name: CellFigures}) from a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: garbled Liberty: {error}") from None

    try:
        template = library.get_group("lu_table_template", DELAY_TEMPLATE)
        slews = tuple(float(value) for value in template.get_array("index_1")[0])
        loads = tuple(float(value) * 1e3 for value in template.get_array("index_2")[0])
        grid = Grid(slews, loads, float(library["input_threshold_pct_rise"]),
                    float(library["slew_lower_threshold_pct_rise"]), float(library["slew_upper_threshold_pct_rise"]))
        cells = {str(cell.args[0]): read_cell(cell, grid) for cell in library.get_groups("cell")}
    except (AssertionError, KeyError, TypeError, ValueError, IndexError, LibertyError) as error:
        raise LibertyError(f"{path}: {error or 'a group or attribute is missing'}") from None
    return library, grid, cells


def values_of(group, grid, scale, where):
    """Return {(i, j): value} of a table group, checking its index against the grid."""
    table = group.get_array("values")
    slews = tuple(float(value) for value in group.get_array("index_1")[0])
    loads = tuple(float(value) * 1e3 for value in group.get_array("index_2")[0])
    if not same(slews, grid.slews) or not same(loads, grid.loads) or table.shape != (len(slews), len(loads)):
        raise LibertyError(f"{where}: its index or shape differs from the library's grid")
    return {(i, j): float(table[i][j]) / scale for i in range(len(slews)) for j in range(len(loads))}


def same(first, second):
    return len(first) == len(second) and all(abs(a - b) <= 1e-9 * max(1.0, abs(b)) for a, b in zip(first, second))


def read_cell(cell, grid):
    """Return the CellFigures of one cell group."""
    name = str(cell.args[0])
    inputs, outputs, capacitance, timings = [], {}, {}, []
    for pin in cell.get_groups("pin"):
        pin_name = str(pin.args[0])
        if pin["direction"] == "input":
            inputs.append(pin_name)
            capacitance[pin_name] = float(pin["capacitance"]) / TO_LIBERTY["capacitance"]
            continue
        outputs[pin_name] = str(pin["function"].value)
        power = {str(group["related_pin"].value): group for group in pin.get_groups("internal_power")}
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"].value)
            tables = {}
            for table in TIMING_TABLES:
                if timing.get_groups(table):
                    tables[table] = values_of(timing.get_group(table), grid, TO_LIBERTY["time"],
                                              f"{name} {pin_name} from {related} {table}")
            for table in POWER_TABLES:
                if related in power and power[related].get_groups(table):
                    tables[table] = values_of(power[related].get_group(table), grid, TO_LIBERTY["energy"],
                                              f"{name} {pin_name} from {related} {table}")
            timings.append(Timing(pin_name, related, None, tables))
    leakage = [(parse_when(str(group["when"].value)), float(group["value"])) for group in cell.get_groups("leakage_power")]
    return CellFigures(name, inputs, outputs, capacitance, timings, leakage, float(cell["area"]))


def parse_when(text):
    """Return the state of a condition such as !CLK & A."""
    state = {}
    for term in text.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if not match:
            raise LibertyError(f"garbled condition {text!r}")
        state[match.group(2)] = 0 if match.group(1) else 1
    return state


def merge(committed, fresh, points):
    """Return the committed figures with the fresh ones at the given grid points.

    Leakage and every pin capacitance that the fresh figures hold are
    measured again in full, so they come from the fresh figures. A table or
    pin capacitance that the fresh figures leave out stays as committed. A
    committed cell whose arcs or tables differ from the fresh ones was
    characterised from another design and fails.
    """
    name = fresh.name
    if committed.inputs != fresh.inputs or committed.outputs != fresh.outputs:
        raise LibertyError(f"{name}: the committed pins or functions differ from the cell's; run make lib")
    old = {(timing.output, timing.related): timing for timing in committed.timings}
    new = {(timing.output, timing.related): timing for timing in fresh.timings}
    if set(old) != set(new):
        missing = sorted(set(new) - set(old))
        extra = sorted(set(old) - set(new))
        raise LibertyError(f"{name}: committed arcs differ, missing {missing}, extra {extra}; run make lib")

    timings = []
    for key, timing in new.items():
        tables = {table: dict(values) for table, values in old[key].tables.items()}
        for table, values in timing.tables.items():
            if table not in tables:
                raise LibertyError(f"{name}: committed {key[0]} from {key[1]} has no {table}; run make lib")
            for point in points:
                if point not in values:
                    raise LibertyError(f"{name}: {table} of {key[0]} from {key[1]} was not measured at {list(point)}")
                tables[table][point] = values[point]
        timings.append(replace(timing, tables=tables))
    capacitance = {**committed.capacitance, **fresh.capacitance}
    return replace(fresh, timings=timings, capacitance=capacitance, area=fresh.area)
