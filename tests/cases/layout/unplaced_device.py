"""Layout source that leaves most schematic devices unplaced"""

WIDTH_PITCHES = 15


def draw(canvas, spec):
    """Place only the output inverter's nfet."""
    canvas.row("n", 0.40, +1, ["Y", "XNY", "VSS"], [0.33, 0.89])
