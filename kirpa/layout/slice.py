"""KIRPA slice helpers for the cells' layout sources"""

from contextlib import nullcontext

from kirpa.layout.rules import rule


def track_x(spec, index):
    """Return the x of a met2 track."""
    return round(spec.slice.met2_pitch / 2 + index * spec.slice.met2_pitch, 4)


def nfet_top(spec):
    """Return the height of the nsdm band over the nfet row's base: the widest nfet and its implant enclosure."""
    return round(spec.slice.nfet_width_max + rule("implant_enclose_diff"), 3)


def half(canvas, upper):
    """Return the drawing context of one half."""
    return canvas.mirrored() if upper else nullcontext()
