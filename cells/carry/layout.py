"""kirpa_carry_1 layout"""

from kirpa.layout import LayoutError
from kirpa.layout.rules import rule
from kirpa.layout.slice import dynamic_nodes, frame, half, implants, network_tops, reach_row, strap, track_x

# The true half (dy, sy, CO) lies below the VDD rail and the false half
# (dyn, syn, CO_N) above it, as its mirror image. The inverter and the foot
# sit on the left, the network in the middle, and the strip (top bridge and
# cross-coupled nfet) with its pfet on the right, so that the six input
# rails leave through the right edge on met1 rows that cross no core wiring.
#
# Each input pair has gates in both halves at mirrored columns, a true gate
# below where the false rail has one above. Both rails of a pair cross on
# met2 tracks of equal length and run one stub in each half, on the same
# rows for both rails, and a stub runs on where needed, so that both rails'
# stubs add up to the same length.
#
# The ripple pair follows the floorplan: CI and CI_N enter at the bottom
# edge on met2 tracks 6 and 5, and CO and CO_N leave at the top edge on the
# same tracks, each straight up from its stub on row 3. CI and CI_N jog over
# the bottom rail to tracks 7 and 4, as mirror images of each other. Dummy
# met1 on CO_N and on CI makes up for the differences.
#
# The top precharge pfets sit in the pfet rows between the A_N track and the
# tops' tracks, their gates on the CLK bar. Each drain runs on row 9 across
# both tops' tracks, with a via landing's met1 over each, so that sy and syn
# carry the same met1.

WIDTH_PITCHES = 23

# Contact columns of the network row
K0, K1, K2, K3, K4, K5 = 0.33, 0.89, 1.45, 3.47, 4.03, 4.71
K6, K7, K8, K9 = 5.27, 5.83, 6.39, 7.39

# Contact columns of the strip, the pfet rows and the top precharge
S0, S1, S2 = 8.03, 8.63, 9.23
Q0, Q1, Q2, Q3 = 4.25, 4.71, 5.29, 5.75
T0, T1 = 7.13, 7.59

# Gates, midway between their contacts
G0, G1, G2, G3, G4, G5, G6, G7, G8 = [
    round((a + b) / 2, 3)
    for a, b in ((K0, K1), (K1, K2), (K2, K3), (K3, K4), (K4, K5), (K5, K6), (K6, K7), (K7, K8), (K8, K9))]
GS0, GS1 = round((S0 + S1) / 2, 3), round((S1 + S2) / 2, 3)
GQ0, GQ1 = round((Q0 + Q1) / 2, 3), round((Q2 + Q3) / 2, 3)
GT = round((T0 + T1) / 2, 3)

# Diffusion edges and pad rows
NFET_BASE = 0.40
PFET_BASE = 3.495
INVERTER_PAD = 0.71

# Met1 rows, 0.34 um apart from 0.17 um, and the row of the node
# precharge drains, off the grid to clear the B pads' mcons on row 8
R1, R2, R3, R4, R5, R6, R7, R8, R9 = 0.51, 0.85, 1.19, 1.53, 1.87, 2.21, 2.55, 2.89, 3.23
NODE_ROW = 3.35

# Dummy met1 on CO_N's lane that balances CO's longer stub
CO_N_DUMMY = 1.2

# CI's row 6 runs on to the left by this much, the length that CI_N's
# lower stub has over CI's jog and upper stub
CI_EXTRA = 0.78

# Taps
TAP_LEFT, TAP_RIGHT = 9.645, 9.915

# Met2 tracks by use
TRACKS = {"CO": 6, "CO_N": 5, "CI_N_inner": 4, "CI_inner": 7, "n1": 11, "A_N": 15,
          "sy": 17, "syn": 18, "dy": 20, "dyn": 21}

# Met2 wires off the track grid: the foot clear of the mcons and vias on
# rows 1 and 3, n2 over its second column, and A where its via clears the
# B_N pad's mcon. Tracks 3 and 8 stay empty, so that the inner tracks of
# CI_N and CI have like neighbours.
FOOT_X = 4.25
A_X = 6.57

# Gate pads of the lower half: gate x, pad row, row of its mcon, side of
# the device it serves, and the nets below and above; the upper half takes
# the same rows
PADS = [
    (G1, R7, R7, "n", ("CLK", "CLK")),
    (G2, R5, R5, "n", ("CI_N", "CI")),
    (G3, R7, R8, "n", ("B", "B_N")),
    (G4, R5, R5, "n", ("A", "A_N")),
    (G5, R5, R6, "n", ("CI", "CI_N")),
    (G6, R5, R5, "n", ("A", "A_N")),
    (G7, R7, R8, "n", ("B", "B_N")),
    (G8, R5, R7, "n", ("A_N", "A")),
    (GS1, R5, R5, "n", ("dyn", "dy")),
]


def check_tracks(spec):
    """Fail if the spec's grids no longer hold the rows and tracks drawn here."""
    pitch = spec.slice.met1_pitch
    for value in (R1, R2, R3, R4, R5, R6, R7, R8, R9):
        index = (value - pitch / 2) / pitch
        if abs(index - round(index)) > 1e-6:
            raise LayoutError(f"kirpa_carry_1: row at {value} um is off the met1 grid of slice.met1_pitch {pitch} um")
    handoff = spec.slice.handoff
    expected = {"CI": R6, "A_N": R7, "B": R8}
    for rail, row in expected.items():
        if abs(handoff[rail] - row) > 1e-6:
            raise LayoutError(f"kirpa_carry_1: {rail} leaves the right edge on row {row} um, "
                              f"but slice.handoff puts it at {handoff[rail]} um")
    height = spec.slice.pitch
    for rail, row in {"CI_N": R6, "A": R7, "B_N": R8}.items():
        if abs(handoff[rail] - (height - row)) > 1e-6:
            raise LayoutError(f"kirpa_carry_1: {rail} leaves the right edge on row {height - row:.2f} um, "
                              f"but slice.handoff puts it at {handoff[rail]} um")
    for rail, index in (("CO", spec.slice.ripple_true_track), ("CO_N", spec.slice.ripple_false_track)):
        if TRACKS[rail] != index:
            raise LayoutError(f"kirpa_carry_1: the ripple pair crosses the slice edge on met2 track "
                              f"{TRACKS[rail]}, but the spec puts it on {index}")


def tracks(spec):
    """Return the x of every met2 wire by use."""
    found = {name: track_x(spec, index) for name, index in TRACKS.items()}
    return {**found, "foot": FOOT_X, "n2": K5, "A": A_X}


def draw_devices(canvas):
    """Place every schematic device in its half."""

    # Lower half: the true branch
    canvas.row("n", NFET_BASE, +1,
               ["CO", "XNCO", "VSS", "XNF1", "foot", "XBC1", "n2", "XMB2", "foot", "XMA2", "n2", "XMC", "sy",
                "XMA1", "n1", "XMB1", "foot", "XBA1", "n1"],
               [K0, K1, K2, K3, K4, K5, K6, K7, K8, K9])
    canvas.row("n", NFET_BASE, +1, ["syn", "XN5", "sy", "XN3", "dy"], [S0, S1, S2])
    canvas.row("p", PFET_BASE, -1, ["CO", "XPCO", "VDD", "XP1", "dy"], [K0, K1, K2])
    canvas.row("p", PFET_BASE, -1, ["VDD", "XP7", "n2"], [Q0, Q1])
    canvas.row("p", PFET_BASE, -1, ["n1", "XP5", "VDD"], [Q2, Q3])
    canvas.row("p", PFET_BASE, -1, ["VDD", "XP9", "sy"], [T0, T1])
    canvas.row("p", PFET_BASE, -1, ["VDD", "XP3", "dy"], [S1, S2])

    # Upper half: the false branch
    with canvas.mirrored():
        canvas.row("n", NFET_BASE, +1,
                   ["CO_N", "XNCON", "VSS", "XNF2", "foot", "XBC2", "n4", "XMBN2", "foot", "XMAN2", "n4", "XMCN",
                    "syn", "XMAN1", "n3", "XMBN1", "foot", "XBA2", "n3"],
                   [K0, K1, K2, K3, K4, K5, K6, K7, K8, K9])
        canvas.row("n", NFET_BASE, +1, ["sy", "XN6", "syn", "XN4", "dyn"], [S0, S1, S2])
        canvas.row("p", PFET_BASE, -1, ["CO_N", "XPCON", "VDD", "XP2", "dyn"], [K0, K1, K2])
        canvas.row("p", PFET_BASE, -1, ["VDD", "XP8", "n4"], [Q0, Q1])
        canvas.row("p", PFET_BASE, -1, ["n3", "XP6", "VDD"], [Q2, Q3])
        canvas.row("p", PFET_BASE, -1, ["VDD", "XP10", "syn"], [T0, T1])
        canvas.row("p", PFET_BASE, -1, ["VDD", "XP4", "dyn"], [S1, S2])


def draw_gates(canvas):
    """Draw the gate pads, the poly that reaches them, the CLK bar and the top bridges' VDD gate."""
    middle = canvas.height / 2
    bar = rule("poly_width") / 2
    for upper in (False, True):
        with half(canvas, upper):
            for x, row, contact, side, nets in PADS:
                net = nets[1] if upper else nets[0]
                canvas.poly_contact(x, row, net)
                canvas.gate_link(x, NFET_BASE, row)
                if contact != row:
                    canvas.box("li1", x - 0.085, row, x + 0.085, contact + 0.175, net)

            # Inverter pad, and the gates that nfet and pfet share
            canvas.poly_contact(INVERTER_PAD, R5, "dyn" if upper else "dy")
            canvas.gate_link(G0, NFET_BASE, PFET_BASE)
            canvas.gate_link(G1, NFET_BASE, PFET_BASE)
            canvas.gate_link(GS1, NFET_BASE, PFET_BASE)

            # Run the precharge gates up to the bar
            for x in (G1, GQ0, GQ1, GT):
                canvas.gate_link(x, PFET_BASE, middle + bar)

    # Join the precharge gates on the VDD line, under the rail
    canvas.box("poly", G1 - bar, middle - bar, GT + bar, middle + bar, "CLK")

    # Run the top bridges' gates through the middle to one contact under the VDD rail
    canvas.gate_link(GS0, NFET_BASE, canvas.height - NFET_BASE)
    canvas.poly_contact(GS0, middle, "VDD")
    canvas.box("li1", GS0 - 0.085, middle - 0.265, S1 + 0.085, middle + 0.265, "VDD")


def draw_supplies(canvas, spec):
    """Draw the slice frame, the implants and the source contacts."""
    height = canvas.height
    middle = height / 2
    frame(canvas, spec, TAP_LEFT, TAP_RIGHT)

    # Implants
    implants(canvas, spec, TAP_LEFT, S2, NFET_BASE, PFET_BASE)

    # Sources to the VSS half rails
    for upper in (False, True):
        with half(canvas, upper):
            canvas.mcon(K1, 0.185, net="VSS")
            canvas.box("li1", K1 - 0.085, 0.10, K1 + 0.085, 0.60, "VSS")

    # Sources to the VDD rail
    for upper in (False, True):
        with half(canvas, upper):
            for x in (K1, Q0, Q3, T0, S1):
                canvas.box("li1", x - 0.085, 3.05, x + 0.085, middle + 0.085, "VDD")
    for x in (K1, Q0, Q3, T0, S1):
        canvas.mcon(x, middle, net="VDD")


def draw_inputs(canvas, spec):
    """Route the three input pairs: crossings, stubs, handoffs to the right edge and pins."""
    width, height = canvas.width, canvas.height
    t = tracks(spec)
    ci_n_edge = t["CO_N"]

    # Run the handoff rows to the right edge, square ends included
    edge = width - 0.07

    # Pad mcons, both halves
    for upper in (False, True):
        with half(canvas, upper):
            for x, row, contact, side, nets in PADS[1:8]:
                canvas.mcon(x, contact, net=nets[1] if upper else nets[0])

    # A pair: the link over the A gates on row 5 and the stub from the A_N gate on row 7
    canvas.hwire("met1", R5, G4, t["A"], net="A")
    canvas.via(t["A"], R5, net="A")
    canvas.hwire("met1", R7, G8, edge, net="A_N")
    canvas.via(t["A_N"], R7, net="A_N")
    canvas.vwire("met2", t["A"], R5, height - R7, net="A")
    canvas.vwire("met2", t["A_N"], R7, height - R5, net="A_N")
    with canvas.mirrored():
        canvas.hwire("met1", R5, G4, t["A_N"], net="A_N")
        canvas.via(t["A_N"], R5, net="A_N")
        canvas.hwire("met1", R7, t["A"] - (t["A_N"] - G8), edge, net="A")
        strap(canvas, t["A"], G8, R7, "A")
        canvas.via(t["A"], R7, net="A")

    # B pair: each rail stays in its half, on row 8 to the right edge
    canvas.hwire("met1", R8, G3, edge, net="B")
    with canvas.mirrored():
        canvas.hwire("met1", R8, G3, edge, net="B_N")

    # CI: in on its edge track, over the bottom rail to its inner track,
    # row 6 to the right edge below and row 5 to its gate above
    ci_edge, ci_inner = t["CO"], t["CI_inner"]
    canvas.box("met2", ci_edge - 0.07, 0, ci_edge + 0.07, R1, "CI")
    canvas.via(ci_edge, R1, net="CI")
    canvas.hwire("met1", R1, ci_edge, ci_inner, net="CI")
    canvas.via(ci_inner, R1, net="CI")
    canvas.vwire("met2", ci_inner, R1, height - R5, net="CI")
    canvas.hwire("met1", R6, ci_inner - CI_EXTRA, edge, net="CI")
    canvas.via(ci_inner, R6, net="CI")
    with canvas.mirrored():
        canvas.hwire("met1", R5, G2, ci_inner, net="CI")
        canvas.via(ci_inner, R5, net="CI")

    # CI_N: in on its edge track, over the bottom rail to its inner track,
    # the mirror image of CI's jog, row 5 to its gate below and row 6 to
    # the right edge above
    inner = t["CI_N_inner"]
    canvas.box("met2", ci_n_edge - 0.07, 0, ci_n_edge + 0.07, R1, "CI_N")
    canvas.via(ci_n_edge, R1, net="CI_N")
    canvas.hwire("met1", R1, inner, ci_n_edge, net="CI_N")
    canvas.via(inner, R1, net="CI_N")
    canvas.vwire("met2", inner, R1, height - R5, net="CI_N")
    strap(canvas, inner, G2, R5, "CI_N")
    canvas.via(inner, R5, net="CI_N")
    with canvas.mirrored():
        canvas.hwire("met1", R6, inner, edge, net="CI_N")
        canvas.via(inner, R6 + 0.03, net="CI_N")

    # Pins: the ripple inputs on the bottom edge, the handoffs on the right edge
    canvas.pin("CI", "met2", ci_edge - 0.07, 0, ci_edge + 0.07, 0.5)
    canvas.pin("CI_N", "met2", ci_n_edge - 0.07, 0, ci_n_edge + 0.07, 0.5)
    for name, row in (("CI", R6), ("A_N", R7), ("B", R8)):
        canvas.pin(name, "met1", width - 0.3, row - 0.07, width, row + 0.07)
    with canvas.mirrored():
        for name, row in (("CI_N", R6), ("A", R7), ("B_N", R8)):
            canvas.pin(name, "met1", width - 0.3, row - 0.07, width, row + 0.07)


def draw_outputs(canvas, spec):
    """Draw the output lanes, their stubs and the ripple pair's exit through the top edge."""
    height = canvas.height
    top = PFET_BASE + 0.02
    t = tracks(spec)

    # Lanes on li1, with a stub on row 3 from each to its track
    for upper, name in ((False, "CO"), (True, "CO_N")):
        with half(canvas, upper):
            canvas.box("li1", K0 - 0.085, 0.445, K0 + 0.085, top, name)
            canvas.mcon(K0, R3, net=name)
            canvas.hwire("met1", R3, K0, t[name], net=name)
            canvas.via(t[name], R3, net=name)

    # Both run straight to the top edge, CO_N from the lower half as well
    canvas.vwire("met2", t["CO"], R3, height - 0.07, net="CO")
    canvas.vwire("met2", t["CO_N"], R3, height - 0.07, net="CO_N")

    # Dummy met1 on CO_N's lane, for CO's longer stub
    with canvas.mirrored():
        canvas.vwire("met1", K0, R3, R3 + CO_N_DUMMY, net="CO_N")

    # Pins on the top edge
    canvas.pin("CO", "met2", t["CO"] - 0.07, height - 0.5, t["CO"] + 0.07, height)
    canvas.pin("CO_N", "met2", t["CO_N"] - 0.07, height - 0.5, t["CO_N"] + 0.07, height)


def draw_dynamic(canvas, spec):
    """Route dy and dyn: inverter pad, pfet drains, strip drain and the far gates."""
    dynamic_nodes(canvas, tracks(spec), INVERTER_PAD, K2, S2, GS1, (R1, R4, R5, R9))


def draw_nets(canvas, spec):
    """Route the foot, the internal nodes and the network tops."""
    height = canvas.height
    t = tracks(spec)

    # CLK pads to the spine
    clock = track_x(spec, spec.slice.clk_track)
    for upper in (False, True):
        with half(canvas, upper):
            canvas.mcon(G1, R7, net="CLK")
            canvas.via(clock, R7, net="CLK")

    # Foot: each half's three columns on row 2 to one track
    for upper in (False, True):
        with half(canvas, upper):
            for x in (K2, K4, K8):
                canvas.mcon(x, R2, net="foot")
            canvas.hwire("met1", R2, K2, K8, net="foot")
            canvas.via(t["foot"], R2, net="foot")
    canvas.vwire("met2", t["foot"], R2, height - R2, net="foot")



    # Internal nodes: two columns on row 3, a local track up to the node precharge drain
    for upper, first, second in ((False, "n2", "n1"), (True, "n4", "n3")):
        with half(canvas, upper):
            for node, columns, track, drain in ((first, (K3, K5), t["n2"], Q1), (second, (K7, K9), t["n1"], Q2)):
                for x in columns:
                    reach_row(canvas, x, R3, node)
                    canvas.mcon(x, R3, net=node)
                canvas.hwire("met1", R3, min(columns[0], track), columns[1], net=node)
                canvas.via(track, R3, net=node)
                canvas.vwire("met2", track, R3, NODE_ROW, net=node)
                canvas.via(track, NODE_ROW, net=node)
                canvas.mcon(drain, NODE_ROW, net=node)

    # Network tops
    network_tops(canvas, t, K6, S0, S1, (R1, R3))

    # Top precharge drains on row 9, to a via on their own track and a
    # landing's met1 over the other top's track
    landing_x = rule("via") / 2 + rule("m1_enclose_via_end")
    landing_y = rule("via") / 2 + rule("m1_enclose_via")
    for upper, top, other in ((False, "sy", "syn"), (True, "syn", "sy")):
        with half(canvas, upper):
            canvas.mcon(T1, R9, net=top)
            canvas.hwire("met1", R9, T1, t["syn"], net=top)
            canvas.via(t[top], R9, net=top)
            canvas.square("met1", t[other], R9, landing_x, landing_y, top)


def draw(canvas, spec):
    """Draw kirpa_carry_1 on the canvas."""
    check_tracks(spec)
    draw_devices(canvas)
    draw_gates(canvas)
    draw_supplies(canvas, spec)
    draw_inputs(canvas, spec)
    draw_outputs(canvas, spec)
    draw_dynamic(canvas, spec)
    draw_nets(canvas, spec)
