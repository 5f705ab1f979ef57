"""gdstk back end of the KIRPA layout interface"""

import gdstk

from kirpa.layout import LayoutError
from kirpa.layout.rules import LABELS, LAYERS, PINS, rule

NAME = "gdstk"


def merge_npc(boxes):
    """Join npc boxes closer than the npc spacing, as the kit's rule asks."""
    space = rule("npc_space")
    boxes = [list(box) for box in boxes]
    changed = True
    while changed:
        changed = False
        for first in range(len(boxes)):
            for second in range(first + 1, len(boxes)):
                a, b = boxes[first], boxes[second]
                gap_x = max(a[0], b[0]) - min(a[2], b[2])
                gap_y = max(a[1], b[1]) - min(a[3], b[3])
                if gap_x < space - 1e-9 and gap_y < space - 1e-9:
                    boxes[first] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                    del boxes[second]
                    changed = True
                    break
            if changed:
                break
    return [tuple(box) for box in boxes]


def render(canvas):
    """Return a gdstk library holding the canvas as one cell."""
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(canvas.name)

    # Draw every layer but npc as it is
    npc = []
    for shape in canvas.shapes:
        if shape.layer == "npc":
            npc.append(shape.box)
            continue
        layer, datatype = LAYERS[shape.layer]
        x0, y0, x1, y1 = shape.box
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    # Draw npc merged
    layer, datatype = LAYERS["npc"]
    for x0, y0, x1, y1 in merge_npc(npc):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    # Draw pins and their labels
    for pin in canvas.pins:
        if pin.layer not in PINS:
            raise LayoutError(f"{canvas.name}: pin {pin.name} on {pin.layer}, which takes no pin")
        x0, y0, x1, y1 = pin.box
        layer, datatype = PINS[pin.layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        layer, datatype = LABELS[pin.layer]
        cell.add(gdstk.Label(pin.name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=datatype))

    # Draw the cell boundary
    layer, datatype = LAYERS["boundary"]
    cell.add(gdstk.rectangle((0, 0), (canvas.width, canvas.height), layer=layer, datatype=datatype))
    return library


def write(canvas, path):
    """Write the canvas to a GDS file."""
    render(canvas).write_gds(str(path))
