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


def frame(canvas, spec, tap_left, tap_right, vdd_track=12):
    """Draw the slice frame that every cell shares: rails, nwell, taps, straps, the CLK spine and the supply pins.

    The p-taps sit at tap_left to tap_right in each half, the n-tap under
    the VDD rail at the same x. The VSS strap, the CLK spine and the VDD
    strap sit on fixed met2 tracks, so that every cell stacks on every other.
    """
    width, height = canvas.width, canvas.height
    middle = height / 2
    vss = spec.slice.vss_rail_width / 2
    vdd = spec.slice.vdd_rail_width / 2

    # Rails and well
    canvas.box("met1", 0, middle - vdd, width, middle + vdd, "VDD")
    canvas.box("nwell", 0, 2.30, width, height - 2.30)
    for upper in (False, True):
        with half(canvas, upper):
            canvas.box("met1", 0, 0, width, vss, "VSS")

    # Substrate taps to the VSS half rails
    tap_x = (tap_left + tap_right) / 2
    for upper in (False, True):
        with half(canvas, upper):
            canvas.tap("p", tap_left, 0.40, tap_right, 0.40 + 0.84, "VSS")
            canvas.mcon(tap_x, 0.185, along="y", net="VSS")
            canvas.box("met1", tap_x - 0.145, 0, tap_x + 0.145, 0.30, "VSS")
            canvas.box("li1", tap_x - 0.085, 0.10, tap_x + 0.085, 0.60, "VSS")

    # Nwell tap under the VDD rail
    canvas.tap("n", tap_left, 3.50, tap_right, 4.32, "VDD")
    canvas.mcon(tap_x, middle, net="VDD")

    # VSS strap joining the two half rails
    strap = track_x(spec, 0)
    canvas.box("met2", strap - 0.07, 0, strap + 0.07, height, "VSS")
    for upper in (False, True):
        with half(canvas, upper):
            canvas.via(strap, 0.185, net="VSS")
            canvas.box("met1", strap - 0.16, 0, strap + 0.16, 0.315, "VSS")

            # Run the via's met2 landing to the edge, so that stacked landings merge
            canvas.box("met2", strap - 0.13, 0, strap + 0.13, 0.345, "VSS")

    # VDD strap, so that stacked slices share one VDD
    vdd_strap = track_x(spec, vdd_track)
    canvas.box("met2", vdd_strap - 0.07, 0, vdd_strap + 0.07, height, "VDD")
    canvas.via(vdd_strap, middle, net="VDD")

    # CLK spine
    clock = track_x(spec, spec.slice.clk_track)
    canvas.box("met2", clock - 0.07, 0, clock + 0.07, height, "CLK")
    canvas.pin("CLK", "met2", clock - 0.07, 0, clock + 0.07, height)

    # Supply pins
    canvas.pin("VDD", "met1", 0, middle - vdd, width, middle + vdd, use="POWER")
    canvas.pin("VSS", "met1", 0, 0, width, vss, use="GROUND")
    canvas.pin("VSS", "met1", 0, height - vss, width, height, use="GROUND")
