"""Arrays of abutted KIRPA slices"""

# An array places one cell R x C times, unflipped, at the cell's own width
# and height. Instance 0 is bottom left, and numbers run left to right,
# then up. Abutment joins a port of two neighbours where metal of that net
# meets on the common edge, and each group of joined instances is one
# array port. A port with one group keeps the cell's name, and a port with
# several gets the group number, counted in instance order (CLK_0, CLK_1
# for the spines of two columns). Supply and ground must each come out as
# one group. The array's CDL names the cell's subcircuit without holding
# it, and LVS takes that from the cell's own sized CDL.

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import gdstk

from kirpa import lef, netlist, spec as spec_module
from kirpa.layout import LayoutError
from kirpa.layout import gdstk_backend
from kirpa.layout.__main__ import build
from kirpa.layout.rules import LABELS, LAYERS, PINS, snap


class ArrayError(Exception):
    """An array that cannot be built from its cell."""


@dataclass
class Instance:
    index: int
    row: int
    column: int
    x: float
    y: float


@dataclass
class Array:
    name: str
    cell: str
    width: float
    height: float
    instances: list
    ports: list
    nets: dict


def check_shape(rows, columns):
    """Fail unless both counts are whole numbers of at least 1."""
    for word, count in (("rows", rows), ("columns", columns)):
        if not isinstance(count, int) or count < 1:
            raise ArrayError(f"{word} must be a whole number of at least 1, not {count}")


def place(canvas, rows, columns):
    """Return the instances, bottom row first and left to right in a row."""
    return [Instance(row * columns + column, row, column, snap(column * canvas.width), snap(row * canvas.height))
            for row in range(rows) for column in range(columns)]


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


def group(canvas, instances):
    """Return, for each cell port, the instance numbers that abutment joins, in groups."""
    ports = list(dict.fromkeys(pin.name for pin in canvas.pins))
    parent = {(port, instance.index): (port, instance.index) for instance in instances for port in ports}

    def root(key):
        while parent[key] != key:
            key = parent[key]
        return key

    # Join the nets of neighbours whose metal meets on the common edge
    edges = edge_shapes(canvas)
    by_place = {(instance.row, instance.column): instance for instance in instances}
    for instance in instances:
        for neighbour, near, far in ((by_place.get((instance.row, instance.column + 1)), "right", "left"),
                                     (by_place.get((instance.row + 1, instance.column)), "top", "bottom")):
            if neighbour is None:
                continue
            for net, layer, box in edges[near]:
                for other_net, other_layer, other_box in edges[far]:
                    if layer != other_layer or not meet(shifted(box, instance), shifted(other_box, neighbour)):
                        continue
                    if net != other_net:
                        raise ArrayError(
                            f"{canvas.name}: {layer} of {net} in instance {instance.index} meets {other_net} "
                            f"in instance {neighbour.index}, a short")
                    if net not in ports:
                        raise ArrayError(
                            f"{canvas.name}: inner net {net} meets itself across the edge between "
                            f"instances {instance.index} and {neighbour.index}")
                    parent[root((net, neighbour.index))] = root((net, instance.index))

    # Collect groups in instance order
    groups = {}
    for port in ports:
        found = {}
        for instance in instances:
            found.setdefault(root((port, instance.index)), []).append(instance.index)
        groups[port] = list(found.values())
    return groups


def plan(name, canvas, description, rows, columns):
    """Return the array's instances, port order and net of each instance's port."""
    check_shape(rows, columns)
    if name == canvas.name:
        raise ArrayError(f"{name}: an array needs a name other than its cell's")
    instances = place(canvas, rows, columns)
    groups = group(canvas, instances)

    # Name each group, in the cell's port order
    ports, nets = [], {}
    for port in description["ports"]:
        if port not in groups:
            raise ArrayError(f"{canvas.name}: port {port} has no pin shape")
        for number, members in enumerate(groups[port]):
            net = port if len(groups[port]) == 1 else f"{port}_{number}"
            ports.append(net)
            for index in members:
                nets[(port, index)] = net

    # Keep supply and ground whole
    for rail in (description["supply"], description["ground"]):
        if len(groups[rail]) > 1:
            raise ArrayError(f"{canvas.name}: {rail} pins do not meet across every junction, "
                             f"so the array would have {len(groups[rail])} {rail} nets")
    return Array(name, canvas.name, snap(columns * canvas.width), snap(rows * canvas.height), instances, ports, nets)


def render(canvas, array):
    """Return a gdstk library with the cell placed in the array's top cell."""
    library = gdstk_backend.render(canvas)
    cell = library.cells[0]
    top = library.new_cell(array.name)
    for instance in array.instances:
        top.add(gdstk.Reference(cell, (instance.x, instance.y)))

    # Draw the array's pins and labels in the top cell
    for instance in array.instances:
        for pin in canvas.pins:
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


def cdl_text(array, description, generator):
    """Return the array's CDL."""
    lines = [f"* Generated by {generator}; do not edit", "", f".SUBCKT {array.name} {' '.join(array.ports)}"]
    for instance in array.instances:
        nets = " ".join(array.nets[(port, instance.index)] for port in description["ports"])
        lines.append(f"X{instance.index} {nets} {array.cell}")
    lines += [f".ENDS {array.name}", ""]
    return "\n".join(lines)


def verilog_text(array, description, generator):
    """Return the array's Verilog, one instance of the cell's model per slice."""
    supplies = {description["supply"], description["ground"]}
    cell_directions = lef.directions(description)
    direction = {}
    for (port, _), net in array.nets.items():
        direction[net] = cell_directions[port]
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
                                for port in description["ports"] if port not in supplies)
        lines.append(f"  {array.cell} slice_{instance.index} ({connections});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def lef_text(canvas, description, array, generator):
    """Return the array's LEF: labelled metal as pins, all other metal as obstructions."""
    cell_directions = lef.directions(description)
    placed = [(array.nets[(pin.name, instance.index)], replace(pin, box=shifted(pin.box, instance)))
              for instance in array.instances for pin in canvas.pins]

    # Collect the pins in port order
    pins = []
    for port in array.ports:
        shapes = [pin for net, pin in placed if net == port]
        if shapes[0].name not in cell_directions:
            raise ArrayError(f"{canvas.name}: port {shapes[0].name} has no direction in the cell description")
        pins.append((port, cell_directions[shapes[0].name], shapes[0].use, [(pin.layer, pin.box) for pin in shapes]))

    # Repeat the cell's obstructions, found once on the cell
    inner = lef.obstructions(canvas)
    blocked = {layer: [shifted(box, instance) for instance in array.instances for box in boxes]
               for layer, boxes in inner.items()}
    return lef.macro_text(array.name, (array.width, array.height), pins, blocked, generator)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirpa.array", description=__doc__)
    parser.add_argument("name")
    parser.add_argument("cell_dir")
    parser.add_argument("sizes")
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--columns", type=int, required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--lef")
    parser.add_argument("--verilog")
    parser.add_argument("--spec", default="spec/kirpa.toml")
    arguments = parser.parse_args(argv)
    generator = (f"python -m kirpa.array {arguments.name} {arguments.cell_dir} {arguments.sizes} "
                 f"--rows {arguments.rows} --columns {arguments.columns}")

    try:
        # Check the shape and the cell
        check_shape(arguments.rows, arguments.columns)
        if not (Path(arguments.cell_dir) / "cell.toml").is_file():
            raise ArrayError(f"{arguments.cell_dir}: no cell.toml, so there is no cell to place")

        # Draw the cell once and plan the array
        print(f"array: drawing {arguments.cell_dir} for {arguments.name}, "
              f"{arguments.rows} x {arguments.columns}")
        canvas, description = build(arguments.cell_dir, arguments.sizes, arguments.spec)
        array = plan(arguments.name, canvas, description, arguments.rows, arguments.columns)
        print(f"array: ports {' '.join(array.ports)}")

        # Write GDS
        Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
        render(canvas, array).write_gds(arguments.gds)
        print(f"array: wrote {arguments.gds} ({array.width} x {array.height} um)")

        # Write CDL
        Path(arguments.cdl).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.cdl).write_text(cdl_text(array, description, generator))
        print(f"array: wrote {arguments.cdl}")

        # Write LEF
        if arguments.lef:
            Path(arguments.lef).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.lef).write_text(lef_text(canvas, description, array, generator))
            print(f"array: wrote {arguments.lef}")

        # Write Verilog
        if arguments.verilog:
            Path(arguments.verilog).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.verilog).write_text(verilog_text(array, description, generator))
            print(f"array: wrote {arguments.verilog}")
    except (ArrayError, LayoutError, spec_module.SpecError, netlist.NetlistError, ValueError, OSError) as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
