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


def reach_row(canvas, x, row, net):
    """Run a contact column's li1 up to a met1 row, for narrow devices."""
    canvas.box("li1", x - 0.085, 0.70, x + 0.085, row + 0.085, net)


def strap(canvas, x0, x1, y, net):
    """Join an mcon and a via on one row with met1 as tall as the mcon's, so that no notch stays between them."""
    canvas.box("met1", min(x0, x1) - 0.145, y - 0.115, max(x0, x1) + 0.145, y + 0.115, net)


def dynamic_nodes(canvas, tracks, inverter_pad, precharge_drain, strip_drain, far_gate, rows):
    """Route dy and dyn of a cell whose strip sits on the right: inverter pad, pfet drains, strip drain, far gates.

    tracks maps dy and dyn to their met2 x, and rows gives the met1 rows
    (R1, R4, R5, R9) in lower-half coordinates. Each half's inverter pad
    on row 5 rises to the precharge pfet's drain on row 9, row 4 runs to
    the tracks from the strip's nfet drain, and the far gate pad of the
    strip on row 5 runs to the other node's track, so that both nodes
    carry the same met1.
    """
    row1, row4, row5, row9 = rows
    height = canvas.height
    reach = max(tracks["dy"], tracks["dyn"])
    for upper, name, far in ((False, "dy", "dyn"), (True, "dyn", "dy")):
        with half(canvas, upper):
            # Inverter pad up to the precharge pfet's drain on row 9
            canvas.mcon(inverter_pad, row5, net=name)
            canvas.vwire("met1", inverter_pad, row4, row9, net=name)
            canvas.hwire("met1", row9, inverter_pad, precharge_drain, net=name)
            canvas.mcon(precharge_drain, row9, net=name)

            # Row 4 to the tracks, up from the strip's drain
            canvas.hwire("met1", row4, inverter_pad, reach, net=name)
            canvas.mcon(strip_drain, row1, net=name)
            canvas.vwire("met1", strip_drain, row1, row4, net=name)

            # Strip pfet's drain on row 9
            canvas.mcon(strip_drain, row9, net=name)
            canvas.hwire("met1", row9, strip_drain, reach, net=name)

            # Far gate pad of the strip, run to the far node's track
            canvas.mcon(far_gate, row5, net=far)
            canvas.hwire("met1", row5, far_gate, reach, net=far)

    # Lower half: dy's vias, dyn's via at the pad
    canvas.via(tracks["dy"], row4, net="dy")
    canvas.via(tracks["dy"], row9, net="dy")
    canvas.via(tracks["dyn"], row5, net="dyn")
    with canvas.mirrored():
        canvas.via(tracks["dyn"], row4, net="dyn")
        canvas.via(tracks["dyn"], row9, net="dyn")
        canvas.via(tracks["dy"], row5, net="dy")
    canvas.vwire("met2", tracks["dy"], row4, height - row5, net="dy")
    canvas.vwire("met2", tracks["dyn"], row5, height - row4, net="dyn")


def network_tops(canvas, tracks, own_column, bridge_column, strip_column, rows):
    """Route sy and syn of a cell whose strip sits on the right.

    Each half joins its own network column and strip column on row 1 and
    the other half's bridge column on row 3, run on as far as the syn
    track, so that both tops carry the same met1. rows gives (R1, R3).
    """
    row1, row3 = rows
    height = canvas.height
    for upper, own, other in ((False, "sy", "syn"), (True, "syn", "sy")):
        with half(canvas, upper):
            canvas.mcon(own_column, row1, net=own)
            canvas.mcon(strip_column, row1, net=own)
            canvas.hwire("met1", row1, own_column, strip_column, net=own)
            canvas.via(tracks[own], row1, net=own)
            reach_row(canvas, bridge_column, row3, other)
            canvas.mcon(bridge_column, row3, net=other)
            canvas.hwire("met1", row3, bridge_column, tracks["syn"], net=other)
    canvas.via(tracks["syn"], row3, net="syn")
    with canvas.mirrored():
        canvas.via(tracks["sy"], row3, net="sy")
    canvas.vwire("met2", tracks["sy"], row1, height - row3, net="sy")
    canvas.vwire("met2", tracks["syn"], row3, height - row1, net="syn")


def implants(canvas, spec, tap_left, last_pfet_column, nfet_base, pfet_base):
    """Draw nsdm over each half's nfet row up to the taps, and psdm over its pfet row up to the last pfet column."""
    implant = rule("implant_enclose_diff")
    pfet_right = last_pfet_column + rule("licon") / 2 + rule("diff_enclose_contact_end") + implant
    for upper in (False, True):
        with half(canvas, upper):
            canvas.box("nsdm", 0, 0.275, tap_left - implant, nfet_base + nfet_top(spec))
            canvas.box("psdm", 0, pfet_base - spec.slice.pfet_width_max - implant, pfet_right, pfet_base + implant)
