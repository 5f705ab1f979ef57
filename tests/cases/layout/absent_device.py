"""Layout source naming a device that the schematic lacks"""

WIDTH_PITCHES = 15


def draw(canvas, spec):
    """Place one chain whose second device is not in the schematic."""
    canvas.row("n", 0.40, +1, ["Y", "XNY", "VSS", "XMZ", "foot"], [0.33, 0.89, 1.45])
