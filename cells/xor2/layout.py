"""kirpa_xor2_1 layout"""

from kirpa.layout import LayoutError
from kirpa.layout.rules import rule
from kirpa.layout.slice import frame, half, implants, reach_row, track_x

# The true half (dy, sy, Y) lies below the VDD rail and the false half
# (dyn, syn, Y_N) above it. Each half is drawn in lower-half coordinates,
# the false half under a mirror about the VDD line. Both halves order
# their network row the same way (foot, then the B device, the A_N device,
# the top and the A device), so the A and A_N gates sit on one met2 track
# each and rise straight through the middle. The internal nodes swap
# columns between the halves instead. n1 sits on K3 below and on K5 above,
# n2 the other way round, so both nodes jog once in the upper half, on
# rows that are 0.68 um apart.

WIDTH_PITCHES = 15

# Contact columns of the network row; K3 and K5 sit on met2 tracks 4 and 8
K0, K1, K2, K3, K4, K5 = 0.33, 0.89, 1.45, 2.07, 2.99, 3.91

# Contact columns of the strip (bridge and cross-coupled nfet) and the pfet
# row; the bridge rises beside S0 on met2 track 9
S0, S1, S2 = 4.55, 5.11, 5.72
P2, P3, P4 = 1.45, 2.01, 2.57

# Gates, midway between their contacts; G3 and G4 sit on met2 tracks 5 and 7
G0, G1, G2, G3, G4 = [round((a + b) / 2, 3) for a, b in ((K0, K1), (K1, K2), (K2, K3), (K3, K4), (K4, K5))]
GS0, GS1 = round((S0 + S1) / 2, 3), round((S1 + S2) / 2, 3)
GP2, GP3 = round((P2 + P3) / 2, 3), round((P3 + P4) / 2, 3)

# Diffusion edges and gate pad rows. The pfet row ends 0.01 um lower than
# the AND2's, so that the CLK poly bar on the VDD line keeps 0.21 um from
# the cross-coupled pfet's end cap.
NFET_BASE = 0.40
PFET_BASE = 3.495
PAD_N = 1.87
PAD_P = 2.55
INVERTER_PAD = 0.71
PAD_HALF = 0.175

# Met1 rows, 0.34 um apart from 0.17 um
R1, R2, R3, T4, T5, T9 = 0.51, 0.85, 1.19, 1.53, 2.21, 3.23

# Taps
TAP_LEFT, TAP_RIGHT = 6.135, 6.405
NTAP_BOTTOM, NTAP_TOP = 3.50, 4.32

# Gate pads: gate x, pad row, side of the device it serves, net
LOWER_PADS = [
    (G0, PAD_N, "n", "dy"),
    (G1, PAD_P, "p", "CLK"),
    (G2, PAD_N, "n", "B"),
    (GP2, PAD_P, "p", "dyn"),
    (G3, PAD_N, "n", "A_N"),
    (G4, PAD_N, "n", "A"),
    (GS0, PAD_P, "n", "VDD"),
    (GS1, PAD_P, "n", "dyn"),
]
UPPER_PADS = [
    (G0, PAD_N, "n", "dyn"),
    (G1, PAD_P, "p", "CLK"),
    (G2, PAD_N, "n", "B_N"),
    (GP2, PAD_P, "p", "dy"),
    (G3, PAD_N, "n", "A_N"),
    (G4, PAD_N, "n", "A"),
    (GS0, PAD_P, "n", "VDD"),
    (GS1, PAD_P, "n", "dy"),
]


def check_tracks(spec):
    """Fail if the spec's grids no longer hold the rows and stacked columns drawn here."""
    pitch = spec.slice.met1_pitch
    for value in (R1, R2, R3, T4, T5, T9):
        index = (value - pitch / 2) / pitch
        if abs(index - round(index)) > 1e-6:
            raise LayoutError(f"kirpa_xor2_1: row at {value} um is off the met1 grid of slice.met1_pitch {pitch} um")
    for value, index in ((K3, 4), (G3, 5), (G4, 7), (K5, 8)):
        if abs(track_x(spec, index) - value) > 1e-6:
            raise LayoutError(f"kirpa_xor2_1: column at {value} um is off met2 track {index}")


def draw_devices(canvas):
    """Place every schematic device in its half."""

    # Lower half: the true branch
    canvas.row("n", NFET_BASE, +1,
               ["Y", "XNY", "VSS", "XNF1", "foot", "XMB", "n1", "XMAN", "sy", "XMA", "n2"],
               [K0, K1, K2, K3, K4, K5])
    canvas.row("n", NFET_BASE, +1, ["bridge", "XN5", "sy", "XN3", "dy"], [S0, S1, S2])
    canvas.row("p", PFET_BASE, -1, ["Y", "XPY", "VDD", "XP1", "dy", "XP3", "VDD", "XP5", "n1"],
               [K0, K1, P2, P3, P4])

    # Upper half: the false branch
    with canvas.mirrored():
        canvas.row("n", NFET_BASE, +1,
                   ["Y_N", "XNYN", "VSS", "XNF2", "foot", "XMBN", "n2", "XMANF", "syn", "XMAF", "n1"],
                   [K0, K1, K2, K3, K4, K5])
        canvas.row("n", NFET_BASE, +1, ["bridge", "XN6", "syn", "XN4", "dyn"], [S0, S1, S2])
        canvas.row("p", PFET_BASE, -1, ["Y_N", "XPYN", "VDD", "XP2", "dyn", "XP4", "VDD", "XP6", "n2"],
                   [K0, K1, P2, P3, P4])


def draw_gates(canvas):
    """Draw the gate pads, the poly that reaches them and the CLK poly bar."""
    middle = canvas.height / 2
    bar = rule("poly_width") / 2
    for upper, pads in ((False, LOWER_PADS), (True, UPPER_PADS)):
        with half(canvas, upper):
            for x, row, side, net in pads:
                canvas.poly_contact(INVERTER_PAD if x == G0 else x, row, net)
                canvas.gate_link(x, NFET_BASE if side == "n" else PFET_BASE, row)

            # Join nfet and pfet gates of the inverter and the clock
            canvas.gate_link(G0, NFET_BASE, PFET_BASE)
            canvas.gate_link(G1, NFET_BASE, PFET_BASE)

            # Run the precharge gates up to the bar
            canvas.gate_link(G1, PFET_BASE, middle + bar)
            canvas.gate_link(GP3, PFET_BASE, middle + bar)

    # Join the four precharge gates on the VDD line, under the rail
    canvas.box("poly", G1 - bar, middle - bar, GP3 + bar, middle + bar, "CLK")


def draw_supplies(canvas, spec):
    """Draw the slice frame, the implants and the source contacts."""
    height = canvas.height
    middle = height / 2
    frame(canvas, spec, TAP_LEFT, TAP_RIGHT)

    # Implants
    implants(canvas, spec, TAP_LEFT, P4, NFET_BASE, PFET_BASE)

    # Sources to the VSS half rails
    for upper in (False, True):
        with half(canvas, upper):
            canvas.mcon(K1, 0.185, along="y", net="VSS")
            canvas.box("met1", K1 - 0.145, 0, K1 + 0.145, 0.30, "VSS")
            canvas.box("li1", K1 - 0.085, 0.10, K1 + 0.085, 0.60, "VSS")

    # Sources to the VDD rail
    for upper in (False, True):
        with half(canvas, upper):
            for x in (K1, P3):
                canvas.box("li1", x - 0.085, 3.05, x + 0.085, middle + 0.085, "VDD")
    for x in (K1, P3):
        canvas.mcon(x, middle, net="VDD")

    # Bridge gates of both halves to VDD, one li1 bar through the middle
    canvas.box("li1", GS0 - 0.085, PAD_P, GS0 + 0.085, height - PAD_P, "VDD")
    canvas.mcon(GS0, middle, net="VDD")


def draw_inputs(canvas):
    """Draw the input pins and the A pair's straight crossings.

    Each A rail rises on its own met2 track from its lower pad to its
    upper pad, so both rails of the pair carry the same wire.
    """
    height = canvas.height
    for x in (G3, G4):
        net = "A_N" if x == G3 else "A"
        for upper in (False, True):
            with half(canvas, upper):
                canvas.mcon(x, PAD_N, net=net)
                canvas.via(x, PAD_N, net=net)
        canvas.vwire("met2", x, PAD_N, height - PAD_N, net=net)

    # Pins on the pads, true rails below and false rails above
    canvas.pin("A", "li1", G4 - 0.085, PAD_N - PAD_HALF, G4 + 0.085, PAD_N + PAD_HALF)
    canvas.pin("B", "li1", G2 - 0.085, PAD_N - PAD_HALF, G2 + 0.085, PAD_N + PAD_HALF)
    with canvas.mirrored():
        canvas.pin("A_N", "li1", G3 - 0.085, PAD_N - PAD_HALF, G3 + 0.085, PAD_N + PAD_HALF)
        canvas.pin("B_N", "li1", G2 - 0.085, PAD_N - PAD_HALF, G2 + 0.085, PAD_N + PAD_HALF)


def draw_outputs(canvas):
    """Draw the output lanes on li1, nfet drain to pfet drain."""
    top = PFET_BASE + 0.02
    for upper, name in ((False, "Y"), (True, "Y_N")):
        with half(canvas, upper):
            canvas.box("li1", K0 - 0.085, 0.445, K0 + 0.085, top, name)
            canvas.pin(name, "li1", K0 - 0.085, 0.445, K0 + 0.085, top)


def draw_dynamic(canvas, name, local_track, reach):
    """Draw one dynamic node in its own half: its drains, its inverter and its met2 crossing.

    The half is drawn in local coordinates under the current mirror. The
    track wire runs on to reach, so that dy and dyn carry equal lengths of
    met1 although they cross on different met2 tracks.
    """

    # Inverter pad, pfet drain and nfet drain of this half
    canvas.mcon(INVERTER_PAD, PAD_N, net=name)
    canvas.vwire("met1", INVERTER_PAD, T4, T9, net=name)
    canvas.hwire("met1", T9, INVERTER_PAD, P2, net=name)
    canvas.mcon(P2, T9, net=name)
    canvas.hwire("met1", T4, INVERTER_PAD, max(local_track, reach), net=name)

    # Reach the cross-coupled nfet's drain column on the lowest row, clear of the tops' jogs
    canvas.mcon(S2, R1, net=name)
    canvas.vwire("met1", S2, R1, T4, net=name)
    canvas.via(local_track, T4, net=name)


def draw_far_gates(canvas, name, cross_track, reach):
    """Draw the pads of the cross-coupled pfet and nfet gated by a node from the other half."""
    canvas.mcon(GP2, PAD_P, along="y", net=name)
    canvas.vwire("met1", GP2, T5, PAD_P, width=0.23, net=name)
    canvas.hwire("met1", T5, GP2, max(GS1, cross_track, reach), net=name)
    canvas.vwire("met1", GS1, T5, PAD_P, width=0.23, net=name)
    canvas.mcon(GS1, PAD_P, along="y", net=name)
    canvas.via(cross_track, T5, net=name)

    # Fill the notch between the pad riser and the via landing, on to reach in both halves
    canvas.box("met1", min(GS1, cross_track), T5 - 0.13, max(GS1, cross_track, reach), T5 + 0.13, name)


def draw_nets(canvas, spec):
    """Route the internal nets."""
    height = canvas.height
    clock = track_x(spec, spec.slice.clk_track)
    foot_track, n1_track, n2_track = track_x(spec, 1), track_x(spec, 4), track_x(spec, 8)
    bridge_track = track_x(spec, 9)
    dy_track, dyn_track = track_x(spec, 13), track_x(spec, 14)

    # Dynamic nodes: dy drives the upper half's gates, dyn the lower half's
    reach = max(dy_track, dyn_track)
    draw_dynamic(canvas, "dy", dy_track, reach)
    canvas.vwire("met2", dy_track, T4, height - T5, net="dy")
    with canvas.mirrored():
        draw_far_gates(canvas, "dy", dy_track, reach)
        draw_dynamic(canvas, "dyn", dyn_track, reach)
    canvas.vwire("met2", dyn_track, T5, height - T4, net="dyn")
    draw_far_gates(canvas, "dyn", dyn_track, reach)

    # CLK pads to the spine
    for upper in (False, True):
        with half(canvas, upper):
            canvas.mcon(G1, PAD_P, net="CLK")
            canvas.via(clock, PAD_P, along="y", net="CLK")

    # Foot: each half's foot column to one track
    for upper in (False, True):
        with half(canvas, upper):
            canvas.mcon(K2, R2, net="foot")
            canvas.hwire("met1", R2, foot_track, K2, net="foot")
            canvas.via(foot_track, R2, net="foot")
    canvas.vwire("met2", foot_track, R2, height - R2, net="foot")

    # Internal nodes: stacked contacts below, jogs above
    for x in (K3, K5):
        reach_row(canvas, x, R2, "n1" if x == K3 else "n2")
        canvas.mcon(x, R2, net="n1" if x == K3 else "n2")
        canvas.via(x, R2, net="n1" if x == K3 else "n2")
    with canvas.mirrored():
        canvas.mcon(K3, R1, net="n2")
        canvas.hwire("met1", R1, K3, n2_track, net="n2")
        canvas.via(n2_track, R1, net="n2")
        reach_row(canvas, K5, R3, "n1")
        canvas.mcon(K5, R3, net="n1")
        canvas.hwire("met1", R3, n1_track, K5, net="n1")
        canvas.via(n1_track, R3, net="n1")
    canvas.vwire("met2", n1_track, R2, height - R3, net="n1")
    canvas.vwire("met2", n2_track, R2, height - R1, net="n2")

    # Node precharge drains to their tracks
    canvas.mcon(P4, T9, net="n1")
    canvas.hwire("met1", T9, n1_track, P4, net="n1")
    canvas.via(n1_track, T9, net="n1")
    with canvas.mirrored():
        canvas.mcon(P4, T9, net="n2")
        canvas.hwire("met1", T9, P4, n2_track, net="n2")
        canvas.via(n2_track, T9, net="n2")

    # Network top sy: its own half's network and strip columns
    canvas.mcon(K4, R1, net="sy")
    canvas.mcon(S1, R1, net="sy")
    canvas.hwire("met1", R1, K4, S1, net="sy")

    # Network top syn: the mirror, one row higher where the node jogs run
    with canvas.mirrored():
        reach_row(canvas, K4, R2, "syn")
        canvas.mcon(K4, R2, net="syn")
        reach_row(canvas, S1, R2, "syn")
        canvas.mcon(S1, R2, net="syn")
        canvas.hwire("met1", R2, K4, S1, net="syn")

    # Join both halves' outer bridge contacts across the VDD rail on one track
    for upper in (False, True):
        with half(canvas, upper):
            reach_row(canvas, S0, R3, "bridge")
            canvas.mcon(S0, R3, net="bridge")
            canvas.hwire("met1", R3, S0, bridge_track, net="bridge")
            canvas.via(bridge_track, R3, net="bridge")
    canvas.vwire("met2", bridge_track, R3, height - R3, net="bridge")


def draw(canvas, spec):
    """Draw kirpa_xor2_1 on the canvas."""
    check_tracks(spec)
    draw_devices(canvas)
    draw_gates(canvas)
    draw_supplies(canvas, spec)
    draw_inputs(canvas)
    draw_outputs(canvas)
    draw_nets(canvas, spec)
