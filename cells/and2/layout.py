"""kirpa_and2_1 layout"""

from kirpa.layout import LayoutError
from kirpa.layout.slice import frame, half, nfet_top, track_x

# The true half (dy, sy, Y) lies below the VDD rail and the false half
# (dyn, syn, Y_N) above it. Each half is drawn in lower-half coordinates,
# the false half under a mirror about the VDD line. Contacts sit at least
# 0.48 um apart, because at the 0.46 um met2 pitch two poly pads in one
# row would be 0.19 um apart, short of poly.2. A narrow device next to a
# wider one keeps its gate 0.28 um from the shared contact.

WIDTH_PITCHES = 13

# Contact columns
K0, K1, K2, K3, K4, K5, K6 = 0.33, 0.89, 1.45, 2.01, 2.57, 3.05, 3.61
K7, K8, K9 = 3.77, 4.25, 4.73

# Gates, midway between their contacts
G0, G1, G2, G3, G4, G5 = [round((a + b) / 2, 3) for a, b in ((K0, K1), (K1, K2), (K2, K3), (K3, K4), (K4, K5), (K5, K6))]
G7, G8 = round((K7 + K8) / 2, 3), round((K8 + K9) / 2, 3)

# Diffusion edges and gate pad rows
NFET_BASE = 0.40
PFET_BASE = 3.505
PAD_N = 1.87
PAD_P = 2.55
INVERTER_PAD = 0.71
PAD_HALF = 0.175

# Met1 tracks, 0.34 um apart from 0.17 um
T1, T2, T3, T4, T5, T9 = 0.51, 0.85, 1.19, 1.53, 2.21, 3.23

# Taps
TAP_LEFT, TAP_RIGHT = 5.15, 5.42
NTAP_BOTTOM, NTAP_TOP = 3.50, 4.32

# Gate pads: gate x, pad row, side of the device it serves, net
LOWER_PADS = [
    (G0, PAD_N, "n", "dy"),
    (G1, PAD_P, "p", "CLK"),
    (G2, PAD_N, "n", "A"),
    (G2, PAD_P, "p", "dyn"),
    (G3, PAD_P, "n", "B"),
    (G4, PAD_N, "n", "A"),
    (G5, PAD_N, "n", "VDD"),
    (G8, PAD_P, "n", "dyn"),
]
UPPER_PADS = [
    (G0, PAD_N, "n", "dyn"),
    (G1, PAD_P, "p", "CLK"),
    (G2, PAD_N, "n", "A_N"),
    (G2, PAD_P, "p", "dy"),
    (G3, PAD_N, "n", "A_N"),
    (G7, PAD_P, "n", "B_N"),
    (G8, PAD_P, "n", "dy"),
]


def check_tracks(spec):
    """Fail if the spec's met1 grid no longer holds the tracks drawn here."""
    pitch = spec.slice.met1_pitch
    for value in (T1, T2, T3, T4, T5, T9):
        index = (value - pitch / 2) / pitch
        if abs(index - round(index)) > 1e-6:
            raise LayoutError(f"kirpa_and2_1: track at {value} um is off the met1 grid of slice.met1_pitch {pitch} um")


def draw_devices(canvas):
    """Place every schematic device in its half."""

    # Lower half: the true branch
    canvas.row("n", NFET_BASE, +1,
               ["Y", "XNY", "VSS", "XNF1", "foot", "XMD", "foot", "XMB", "n1", "XMA", "sy", "XN5", "syn"],
               [K0, K1, K2, K3, K4, K5, K6])
    canvas.row("n", NFET_BASE, +1, ["sy", "XN3", "dy"], [K8, K9])
    canvas.row("p", PFET_BASE, -1, ["Y", "XPY", "VDD", "XP1", "dy", "XP3", "VDD"], [K0, K1, K2, K3])

    # Upper half: the false branch
    with canvas.mirrored():
        canvas.row("n", NFET_BASE, +1,
                   ["Y_N", "XNYN", "VSS", "XNF2", "foot", "XMAN", "syn", "XMBR", "n1"],
                   [K0, K1, K2, K3, K4])
        canvas.row("n", NFET_BASE, +1, ["foot", "XMBN", "syn", "XN4", "dyn"], [K7, K8, K9])
        canvas.row("p", PFET_BASE, -1, ["Y_N", "XPYN", "VDD", "XP2", "dyn", "XP4", "VDD"], [K0, K1, K2, K3])


def draw_gates(canvas):
    """Draw the gate pads and the poly that reaches them."""
    for upper, pads in ((False, LOWER_PADS), (True, UPPER_PADS)):
        with half(canvas, upper):
            for x, row, side, net in pads:
                canvas.poly_contact(INVERTER_PAD if x == G0 else x, row, net)
                canvas.gate_link(x, NFET_BASE if side == "n" else PFET_BASE, row)

            # Join nfet and pfet gates of the inverter and the clock
            canvas.gate_link(G0, NFET_BASE, PFET_BASE)
            canvas.gate_link(G1, NFET_BASE, PFET_BASE)


def draw_supplies(canvas, spec):
    """Draw the slice frame, the implants and the source contacts."""
    height = canvas.height
    middle = height / 2
    frame(canvas, spec, TAP_LEFT, TAP_RIGHT)

    # Implants
    for upper in (False, True):
        with half(canvas, upper):
            canvas.box("nsdm", 0, 0.275, TAP_LEFT - 0.125, NFET_BASE + nfet_top(spec))
            canvas.box("psdm", 0, 2.75, K3 + 0.145 + 0.125, 3.63)

    # Sources to the VSS half rails
    for upper in (False, True):
        with half(canvas, upper):
            canvas.mcon(K1, 0.185, along="y", net="VSS")
            canvas.box("met1", K1 - 0.145, 0, K1 + 0.145, 0.30, "VSS")
            canvas.box("li1", K1 - 0.085, 0.10, K1 + 0.085, 0.60, "VSS")

    # Sources to the VDD rail
    for upper in (False, True):
        with half(canvas, upper):
            for x in (K1, K3):
                canvas.box("li1", x - 0.085, 3.05, x + 0.085, middle + 0.085, "VDD")
    for x in (K1, K3):
        canvas.mcon(x, middle, net="VDD")

    # Always-on bridge gate to VDD
    canvas.box("li1", G5 - 0.085, PAD_N, G5 + 0.085, middle + 0.085, "VDD")
    canvas.mcon(G5, middle, net="VDD")


def draw_inputs(canvas):
    """Draw the input bars and pins.

    The A_N bar runs as far as the A bar, so that both rails of the pair
    carry the same length of li1.
    """
    canvas.box("li1", G2 - 0.085, PAD_N - PAD_HALF, G4 + 0.085, PAD_N + PAD_HALF, "A")
    canvas.pin("A", "li1", G2 - 0.085, PAD_N - PAD_HALF, G4 + 0.085, PAD_N + PAD_HALF)
    canvas.pin("B", "li1", G3 - 0.085, PAD_P - PAD_HALF, G3 + 0.085, PAD_P + PAD_HALF)
    with canvas.mirrored():
        canvas.box("li1", G2 - 0.085, PAD_N - PAD_HALF, G4 + 0.085, PAD_N + PAD_HALF, "A_N")
        canvas.pin("A_N", "li1", G2 - 0.085, PAD_N - PAD_HALF, G4 + 0.085, PAD_N + PAD_HALF)
        canvas.pin("B_N", "li1", G7 - 0.085, PAD_P - PAD_HALF, G7 + 0.085, PAD_P + PAD_HALF)


def draw_outputs(canvas):
    """Draw the output lanes on li1, nfet drain to pfet drain."""
    for upper, name in ((False, "Y"), (True, "Y_N")):
        with half(canvas, upper):
            canvas.box("li1", K0 - 0.085, 0.445, K0 + 0.085, 3.525, name)
            canvas.pin(name, "li1", K0 - 0.085, 0.445, K0 + 0.085, 3.525)


def draw_dynamic(canvas, name, local_track, reach):
    """Draw one dynamic node in its own half: its drains, its inverter and its met2 crossing.

    The half is drawn in local coordinates under the current mirror. The
    track wire runs on to reach, so that dy and dyn carry equal lengths of
    met1 although they cross on different met2 tracks.
    """

    # Inverter pad, pfet drain and nfet drain of this half
    canvas.mcon(INVERTER_PAD, PAD_N, net=name)
    canvas.vwire("met1", INVERTER_PAD, T4, T9, net=name)
    canvas.hwire("met1", T9, INVERTER_PAD, K2, net=name)
    canvas.mcon(K2, T9, net=name)
    canvas.hwire("met1", T4, INVERTER_PAD, max(local_track, reach), net=name)

    # Reach the cross-coupled nfet's drain column at any width
    canvas.box("li1", K9 - 0.085, 0.70, K9 + 0.085, T3, name)
    canvas.mcon(K9, T3, net=name)
    canvas.box("met1", min(K9, local_track) - 0.07, T3 - 0.07, max(K9, local_track) + 0.07, T4 + 0.07, name)
    canvas.via(local_track, T4, net=name)


def draw_far_gates(canvas, name, cross_track, reach):
    """Draw the pads of the cross-coupled pfet and nfet gated by a node from the other half."""
    canvas.mcon(G2, PAD_P, along="y", net=name)
    canvas.vwire("met1", G2, T5, PAD_P, width=0.23, net=name)
    canvas.hwire("met1", T5, G2, max(G8, cross_track, reach), net=name)
    canvas.vwire("met1", G8, T5, PAD_P, width=0.23, net=name)
    canvas.mcon(G8, PAD_P, along="y", net=name)
    canvas.via(cross_track, T5, net=name)

    # Fill the notch between the pad riser and the via landing
    canvas.box("met1", min(G8, cross_track), T5 - 0.13, max(G8, cross_track), T5 + 0.13, name)


def draw_nets(canvas, spec):
    """Route the internal nets."""
    height = canvas.height
    clock = track_x(spec, spec.slice.clk_track)
    foot_track, n1_track, syn_track = track_x(spec, 1), track_x(spec, 4), track_x(spec, 6)
    dyn_track, dy_track = track_x(spec, 9), track_x(spec, 10)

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

    # Foot: the dummy's columns, then across to the false branch. The
    # risers join narrow columns to the strap and its mcon at any width.
    for x in (K2, K3):
        canvas.box("li1", x - 0.085, 0.70, x + 0.085, 1.155, "foot")
    canvas.box("li1", K2 - 0.085, 0.985, K3 + 0.085, 1.155, "foot")
    canvas.mcon(K2, T2, net="foot")
    canvas.hwire("met1", T2, foot_track, K2, net="foot")
    canvas.via(foot_track, T2, net="foot")
    canvas.vwire("met2", foot_track, T2, height - T2, net="foot")
    with canvas.mirrored():
        canvas.mcon(K2, T2, net="foot")
        canvas.mcon(K7, T2, net="foot")
        canvas.hwire("met1", T2, foot_track, K7, net="foot")
        canvas.via(foot_track, T2, net="foot")

    # Internal node n1 between the tree and the bridge
    canvas.mcon(K4, T2, net="n1")
    canvas.hwire("met1", T2, n1_track, K4, net="n1")
    canvas.via(n1_track, T2, net="n1")
    canvas.vwire("met2", n1_track, T2, height - T3, net="n1")
    with canvas.mirrored():
        canvas.box("li1", K4 - 0.085, 0.70, K4 + 0.085, 1.20, "n1")
        canvas.mcon(K4, T3, net="n1")
        canvas.hwire("met1", T3, n1_track, K4, net="n1")
        canvas.via(n1_track, T3, net="n1")

    # Network top sy
    canvas.mcon(K5, T1, net="sy")
    canvas.mcon(K8, T1, net="sy")
    canvas.hwire("met1", T1, K5, K8, net="sy")

    # Network top syn, from the top bridge to the false branch
    canvas.box("li1", K6 - 0.085, 0.70, K6 + 0.085, 1.20, "syn")
    canvas.mcon(K6, T3, net="syn")
    canvas.hwire("met1", T3, syn_track, K6, net="syn")
    canvas.via(syn_track, T3, net="syn")
    canvas.vwire("met2", syn_track, T3, height - T1, net="syn")
    with canvas.mirrored():
        canvas.mcon(K3, T1, net="syn")
        canvas.mcon(K8, T1, net="syn")
        canvas.hwire("met1", T1, K3, K8, net="syn")
        canvas.via(syn_track, T1, net="syn")


def draw(canvas, spec):
    """Draw kirpa_and2_1 on the canvas."""
    check_tracks(spec)
    draw_devices(canvas)
    draw_gates(canvas)
    draw_supplies(canvas, spec)
    draw_inputs(canvas)
    draw_outputs(canvas)
    draw_nets(canvas, spec)
