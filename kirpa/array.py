"""Arrays of abutted KIRPA slices"""

# An array places cells unflipped in R rows of C columns. Instance 0 is
# bottom left, and numbers run left to right, then up. Each instance names
# its cell, or one cell stands for every instance. Every row is one slice
# high, and each column is as wide as its widest cell, so a narrower cell in
# a stacked column leaves empty space on its right. Abutment joins a port of
# two neighbours where metal of that net meets on the common edge, and each
# group of joined instances is one array port. A port with one group keeps
# the cell's name, and a port with several gets the group number, counted in
# instance order (CLK_0, CLK_1 for the spines of two columns). Supply and
# ground must each come out as one group. The array's CDL names each cell's
# subcircuit without holding it, and LVS takes that from the cell's own
# sized CDL.
#
# A cell's [ripple] table declares ripple joins. CO = "CI" says that the
# output at its top edge feeds that input at the bottom edge of the cell
# above, and only the lower cell's table counts at a junction. Where
# their metals meet, abutment joins the two into one net, which belongs to
# the output's groups, so it takes the output's name, numbered with the
# output's other groups in the order of their lowest instances. Two carries
# stacked give CI at the bottom, CO_0 from instance 0 into instance 1 and
# CO_1 at the top. The joined net is an array port with the output's
# direction. A declared pair whose metals do not meet is an error, and so
# is every other meeting of two different nets.

import argparse
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

from kirpa import lef, netlist, spec as spec_module
from kirpa.layout import LayoutError
from kirpa.layout import gdstk_backend
from kirpa.layout.__main__ import build
from kirpa.layout.rules import LABELS, LAYERS, PINS, snap


class ArrayError(Exception):
    """An array that cannot be built from its cells."""


@dataclass
class Instance:
    index: int
    row: int
    column: int
    x: float
    y: float
    canvas: object
    description: dict


@dataclass
class Array:
    name: str
    width: float
    height: float
    instances: list
    ports: list
    nets: dict
    joins: list = field(default_factory=list)


def check_shape(rows, columns):
    """Fail unless both counts are whole numbers of at least 1."""
    for word, count in (("rows", rows), ("columns", columns)):
        if not isinstance(count, int) or count < 1:
            raise ArrayError(f"{word} must be a whole number of at least 1, not {count}")


def check_count(count, rows, columns):
    """Fail unless there is one cell for all instances or one for each."""
    if count not in (1, rows * columns):
        raise ArrayError(f"{count} cells for {rows} x {columns} instances; "
                         f"name one cell for all of them or one for each of the {rows * columns}")


def distinct(instances):
    """Return each instance's cell once, as (canvas, description), in instance order."""
    found = {}
    for instance in instances:
        found.setdefault(instance.canvas.name, (instance.canvas, instance.description))
    return list(found.values())


def place(cells, rows, columns):
    """Return the instances, bottom row first and left to right in a row."""
    cells = cells * (rows * columns) if len(cells) == 1 else cells
    widths = [max(cells[row * columns + column][0].width for row in range(rows)) for column in range(columns)]
    height = cells[0][0].height
    instances = []
    for row in range(rows):
        for column in range(columns):
            index = row * columns + column
            canvas, description = cells[index]
            x = snap(sum(widths[:column]))
            instances.append(Instance(index, row, column, x, snap(row * height), canvas, description))
    return instances


def shifted(box, instance):
    """Return a cell box moved to an instance."""
    x0, y0, x1, y1 = box
    return (snap(x0 + instance.x), snap(y0 + instance.y), snap(x1 + instance.x), snap(y1 + instance.y))


def meet(first, second):
    """Return whether two boxes share an edge or area, corners aside."""
    overlap_x = min(first[2], second[2]) - max(first[0], second[0])
    overlap_y = min(first[3], second[3]) - max(first[1], second[1])
    return overlap_x >= -1e-9 and overlap_y >= -1e-9 and max(overlap_x, overlap_y) > 1e-9


def edge_shapes(canvas):
    """Return the named metal boxes on each edge of the cell, as (net, layer, box)."""
    named = [(shape.net, shape.layer, shape.box) for shape in canvas.shapes
             if shape.net and shape.layer in lef.METALS]
    named += [(pin.name, pin.layer, pin.box) for pin in canvas.pins]
    return {
        "left": [item for item in named if item[2][0] <= 1e-9],
        "right": [item for item in named if item[2][2] >= canvas.width - 1e-9],
        "bottom": [item for item in named if item[2][1] <= 1e-9],
        "top": [item for item in named if item[2][3] >= canvas.height - 1e-9],
    }


def ripple_joins(description, name):
    """Return a cell's declared ripple joins, output to input, failing on a garbled table."""
    table = description.get("ripple", {})
    if not isinstance(table, dict):
        raise ArrayError(f"{name}: ripple must be a table of output = input, not {table!r}")
    ports = description["ports"]

    # Check each entry names two different ports
    for output, target in table.items():
        if not isinstance(target, str) or not re.fullmatch(r"[A-Za-z_]\w*", target):
            raise ArrayError(f"{name}: ripple.{output} = {target!r} is not a port name")
        if output not in ports:
            raise ArrayError(f"{name}: ripple output {output} is no port of the cell")
        if target not in ports:
            raise ArrayError(f"{name}: ripple input {target} of {output} is no port of the cell")
        if target == output:
            raise ArrayError(f"{name}: ripple output {output} feeds itself")

    # Keep outputs and inputs apart, each input fed once
    fed = {}
    for output, target in table.items():
        if output in table.values():
            raise ArrayError(f"{name}: ripple port {output} is both an output and an input")
        if target in fed:
            raise ArrayError(f"{name}: ripple input {target} is fed by both {fed[target]} and {output}")
        fed[target] = output
    return dict(table)


def group(instances):
    """Return the groups of (port, instance number) that abutment joins, by owning port, and the ripple joins.

    A group belongs to the port of its members, or to the output of the
    first ripple join in it.
    """
    ports = list(dict.fromkeys(pin.name for instance in instances for pin in instance.canvas.pins))
    parent = {(pin.name, instance.index): (pin.name, instance.index)
              for instance in instances for pin in instance.canvas.pins}

    def root(key):
        while parent[key] != key:
            key = parent[key]
        return key

    # Find each cell's edge metal and ripple joins once
    edges = {canvas.name: edge_shapes(canvas) for canvas, _ in distinct(instances)}
    ripples = {canvas.name: ripple_joins(description, canvas.name) for canvas, description in distinct(instances)}

    # Join the nets of neighbours whose metal meets on the common edge
    joins = []
    by_place = {(instance.row, instance.column): instance for instance in instances}
    for instance in instances:
        for neighbour, near, far in ((by_place.get((instance.row, instance.column + 1)), "right", "left"),
                                     (by_place.get((instance.row + 1, instance.column)), "top", "bottom")):
            if neighbour is None:
                continue
            ripple = ripples[instance.canvas.name] if near == "top" else {}
            met = set()
            for net, layer, box in edges[instance.canvas.name][near]:
                for other_net, other_layer, other_box in edges[neighbour.canvas.name][far]:
                    first, second = shifted(box, instance), shifted(other_box, neighbour)
                    if layer != other_layer or not meet(first, second):
                        continue
                    joined = (net, instance.index) in parent and (other_net, neighbour.index) in parent
                    if net != other_net and ripple.get(net) == other_net and joined:
                        met.add(net)
                        parent[root((other_net, neighbour.index))] = root((net, instance.index))
                        continue
                    if net != other_net:
                        raise ArrayError(
                            f"{instance.canvas.name}: {layer} of {net} at {first} in instance {instance.index} "
                            f"meets {other_net} of {neighbour.canvas.name} at {second} in instance "
                            f"{neighbour.index}, a short")
                    if (net, instance.index) not in parent or (net, neighbour.index) not in parent:
                        raise ArrayError(
                            f"{instance.canvas.name}: inner net {net} meets itself across the edge between "
                            f"instances {instance.index} and {neighbour.index}")
                    parent[root((net, neighbour.index))] = root((net, instance.index))

            # Fail on a declared join whose metals miss
            for output, target in ripple.items():
                if output not in met:
                    raise ArrayError(
                        f"{instance.canvas.name}: ripple output {output} of instance {instance.index} meets no "
                        f"{target} of {neighbour.canvas.name} in instance {neighbour.index} on the edge between them")
                joins.append(((output, instance.index), (target, neighbour.index)))

    # Give each joined group to its output
    owner = {}
    for output_key, _ in joins:
        owner.setdefault(root(output_key), output_key[0])

    # Collect groups in instance order
    groups = {port: {} for port in ports}
    for instance in instances:
        for port in ports:
            key = (port, instance.index)
            if key in parent:
                top = root(key)
                groups[owner.get(top, port)].setdefault(top, []).append(key)
    return {port: list(found.values()) for port, found in groups.items()}, joins


def check_cells(name, cells):
    """Fail unless the cells can share an array of the given name."""
    canvases = {}
    for canvas, description in cells:
        if name == canvas.name:
            raise ArrayError(f"{name}: an array needs a name other than its cell's")
        if canvases.setdefault(canvas.name, canvas) is not canvas:
            raise ArrayError(f"{name}: two different drawings of {canvas.name}, which one GDS cannot hold")

        # Match pins and ports
        pins = {pin.name for pin in canvas.pins}
        for port in description["ports"]:
            if port not in pins:
                raise ArrayError(f"{canvas.name}: port {port} has no pin shape")
        for pin in sorted(pins - set(description["ports"])):
            raise ArrayError(f"{canvas.name}: pin {pin} is no port of the cell description")

    # Keep one slice height and one pair of rails
    first, first_description = cells[0]
    for canvas, description in cells[1:]:
        if abs(canvas.height - first.height) > 1e-9:
            raise ArrayError(f"{name}: {canvas.name} is {canvas.height} um high and {first.name} "
                             f"{first.height} um, but every row of an array is one height")
        for rail in ("supply", "ground"):
            if description[rail] != first_description[rail]:
                raise ArrayError(f"{name}: {canvas.name} names its {rail} {description[rail]} and "
                                 f"{first.name} {first_description[rail]}")


def plan(name, cells, rows, columns):
    """Return the array's instances, port order and net of each instance's port.

    cells holds a (canvas, description) pair for each instance, or one pair
    that every instance takes.
    """
    check_shape(rows, columns)
    check_count(len(cells), rows, columns)
    check_cells(name, cells)
    instances = place(cells, rows, columns)
    groups, joins = group(instances)

    # Name each group, in the cells' port order
    ports, nets = [], {}
    order = dict.fromkeys(port for _, description in distinct(instances) for port in description["ports"])
    for port in order:
        for number, members in enumerate(groups[port]):
            net = port if len(groups[port]) == 1 else f"{port}_{number}"
            ports.append(net)
            for key in members:
                nets[key] = net

    # Keep supply and ground whole
    description = instances[0].description
    for rail in (description["supply"], description["ground"]):
        if len(groups[rail]) > 1:
            split = ", ".join(str([index for _, index in members]) for members in groups[rail])
            raise ArrayError(f"{name}: {rail} pins do not meet across every junction, so the array would have "
                             f"{len(groups[rail])} {rail} nets, of instances {split}")

    # Bound the array by its widest row
    width = snap(max(instance.x + instance.canvas.width for instance in instances))
    return Array(name, width, snap(rows * instances[0].canvas.height), instances, ports, nets, joins)


def render(array):
    """Return a gdstk library with the cells placed in the array's top cell."""
    library, cells = None, {}
    for canvas, _ in distinct(array.instances):
        drawn = gdstk_backend.render(canvas)
        if library is None:
            library = drawn
        else:
            library.add(*drawn.cells)
        cells[canvas.name] = drawn.cells[0]
    top = library.new_cell(array.name)
    for instance in array.instances:
        top.add(gdstk.Reference(cells[instance.canvas.name], (instance.x, instance.y)))

    # Draw the array's pins and labels in the top cell
    for instance in array.instances:
        for pin in instance.canvas.pins:
            x0, y0, x1, y1 = shifted(pin.box, instance)
            layer, datatype = PINS[pin.layer]
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
            layer, datatype = LABELS[pin.layer]
            top.add(gdstk.Label(array.nets[(pin.name, instance.index)], ((x0 + x1) / 2, (y0 + y1) / 2),
                                layer=layer, texttype=datatype))

    # Draw the array boundary
    layer, datatype = LAYERS["boundary"]
    top.add(gdstk.rectangle((0, 0), (array.width, array.height), layer=layer, datatype=datatype))
    return library


def cdl_text(array, generator):
    """Return the array's CDL."""
    lines = [f"* Generated by {generator}; do not edit", "", f".SUBCKT {array.name} {' '.join(array.ports)}"]
    for instance in array.instances:
        nets = " ".join(array.nets[(port, instance.index)] for port in instance.description["ports"])
        lines.append(f"X{instance.index} {nets} {instance.canvas.name}")
    lines += [f".ENDS {array.name}", ""]
    return "\n".join(lines)


def directions(array):
    """Return the LEF direction of each array port, which every cell on it must give alike.

    A ripple input reads its joined net, which takes the direction of the
    output that drives it, and so does every other input that abutment
    joins to that net, as the sum beside a carry takes its CI pair.
    """
    cell_directions = {canvas.name: lef.directions(description) for canvas, description in distinct(array.instances)}
    drivers = {output for output, _ in array.joins}
    readers = {target for _, target in array.joins}
    ripple_nets = {array.nets[key] for key in drivers}
    result, source = {}, {}
    for instance in array.instances:
        name = instance.canvas.name
        for port in instance.description["ports"]:
            if port not in cell_directions[name]:
                raise ArrayError(f"{name}: port {port} has no direction in the cell description")
            key = (port, instance.index)
            net, direction = array.nets[key], cell_directions[name][port]

            # Check both ends of each ripple join
            if key in drivers and direction != "OUTPUT":
                raise ArrayError(f"{name}: ripple output {port} is {direction}, not OUTPUT")
            if key in readers:
                if direction != "INPUT":
                    raise ArrayError(f"{name}: ripple input {port} is {direction}, not INPUT")
                continue

            # Let any other port on a ripple net only read it
            if net in ripple_nets and key not in drivers:
                if direction != "INPUT":
                    raise ArrayError(f"{name}: {port} is {direction} on the ripple net {net}, "
                                     f"which another output drives")
                continue

            if result.setdefault(net, direction) != direction:
                raise ArrayError(f"{array.name}: {net} is {direction} in {name} and {result[net]} in {source[net]}")
            source.setdefault(net, name)
    return result


def verilog_text(array, generator):
    """Return the array's Verilog, one instance of its cell's model per slice."""
    description = array.instances[0].description
    supplies = {description["supply"], description["ground"]}
    direction = directions(array)
    ports = [port for port in array.ports if port not in supplies and direction[port] != "INOUT"]
    inputs = [port for port in ports if direction[port] == "INPUT"]
    outputs = [port for port in ports if direction[port] == "OUTPUT"]
    lines = [
        f"// Generated by {generator}; do not edit",
        "",
        f"module {array.name} ({', '.join(ports)});",
        f"  input {', '.join(inputs)};",
        f"  output {', '.join(outputs)};",
        "",
    ]
    for instance in array.instances:
        connections = ", ".join(f".{port}({array.nets[(port, instance.index)]})"
                                for port in instance.description["ports"] if port not in supplies)
        lines.append(f"  {instance.canvas.name} slice_{instance.index} ({connections});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def lef_text(array, generator):
    """Return the array's LEF: labelled metal as pins, all other metal as obstructions."""
    direction = directions(array)
    placed = [(array.nets[(pin.name, instance.index)], replace(pin, box=shifted(pin.box, instance)))
              for instance in array.instances for pin in instance.canvas.pins]

    # Collect the pins in port order
    pins = []
    for port in array.ports:
        shapes = [pin for net, pin in placed if net == port]
        pins.append((port, direction[port], shapes[0].use, [(pin.layer, pin.box) for pin in shapes]))

    # Repeat each cell's obstructions, found once on the cell
    inner = {canvas.name: lef.obstructions(canvas) for canvas, _ in distinct(array.instances)}
    blocked = {layer: [shifted(box, instance) for instance in array.instances
                       for box in inner[instance.canvas.name][layer]]
               for layer in lef.METALS}
    return lef.macro_text(array.name, (array.width, array.height), pins, blocked, generator)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirpa.array", description=__doc__)
    parser.add_argument("name")
    parser.add_argument("cells", nargs="+", metavar="cell_dir sizes",
                        help="a cell folder and its sizes, once for every instance or once for all")
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--columns", type=int, required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--lef")
    parser.add_argument("--verilog")
    parser.add_argument("--spec", default="spec/kirpa.toml")
    arguments = parser.parse_args(argv)
    generator = (f"python -m kirpa.array {arguments.name} {' '.join(arguments.cells)} "
                 f"--rows {arguments.rows} --columns {arguments.columns}")

    try:
        # Check the shape and the cells
        check_shape(arguments.rows, arguments.columns)
        if len(arguments.cells) % 2:
            raise ArrayError(f"{len(arguments.cells)} cell arguments; give a cell folder and its sizes for each cell")
        pairs = list(zip(arguments.cells[::2], arguments.cells[1::2]))
        check_count(len(pairs), arguments.rows, arguments.columns)
        for cell_dir, _ in pairs:
            if not (Path(cell_dir) / "cell.toml").is_file():
                raise ArrayError(f"{cell_dir}: no cell.toml, so there is no cell to place")

        # Draw each cell once and plan the array
        print(f"array: drawing {', '.join(dict.fromkeys(cell_dir for cell_dir, _ in pairs))} "
              f"for {arguments.name}, {arguments.rows} x {arguments.columns}")
        drawn = {}
        for pair in pairs:
            if pair not in drawn:
                drawn[pair] = build(pair[0], pair[1], arguments.spec)
        array = plan(arguments.name, [drawn[pair] for pair in pairs], arguments.rows, arguments.columns)
        print(f"array: ports {' '.join(array.ports)}")

        # Write GDS
        Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
        render(array).write_gds(arguments.gds)
        print(f"array: wrote {arguments.gds} ({array.width} x {array.height} um)")

        # Write CDL
        Path(arguments.cdl).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.cdl).write_text(cdl_text(array, generator))
        print(f"array: wrote {arguments.cdl}")

        # Write LEF
        if arguments.lef:
            Path(arguments.lef).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.lef).write_text(lef_text(array, generator))
            print(f"array: wrote {arguments.lef}")

        # Write Verilog
        if arguments.verilog:
            Path(arguments.verilog).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.verilog).write_text(verilog_text(array, generator))
            print(f"array: wrote {arguments.verilog}")
    except (ArrayError, LayoutError, spec_module.SpecError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
