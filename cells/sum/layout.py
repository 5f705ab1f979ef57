"""kirpa_sum_1 layout"""

from kirpa.layout import LayoutError
from kirpa.layout.rules import rule
from kirpa.layout.slice import dynamic_nodes, frame, half, implants, network_tops, reach_row, strap, track_x

# The true half (dy, sy, S) lies below the VDD rail and the false half
# (dyn, syn, S_N) above it, as its mirror image with every rail swapped for
# its partner. The six input rails come in through the left edge on the
# carry's handoff rows, so the left of the cell holds one met2 track per
# rail, the tree comes next, then the foot and the inverter, and the strip
# (top bridge and cross-coupled nfet) with its pfets (top precharge and
# cross-coupled pfet) sits on the right.
#
# The network row runs a1, x0, sy, x1, a1, foot from the left below and
# a0, x0, syn, x1, a0, foot above, so x0 and x1 sit on the same columns in
# both halves and rise on straight met2. Each B and CI rail gates one
# device in each half. Its own gate lies at the end of its handoff row,
# the B pair on row 8 and the CI pair on row 6. Its other gate, in the far
# half, takes a stub from its met2 track, the CI pair on row 5 and the B
# pair on row 7. Each A rail crosses to its one gate in the far half on a
# stub on row 4. Both rails of a pair run the same met1 and met2 lengths,
# and the CI pair's and the B pair's stubs run on to the left where their
# tracks differ. The stubs run beside rails of other pairs, and the
# coupling between pairs that this leaves is not balanced yet (design
# review R34).
#
# CLK reaches the foot, the precharge, the node precharge and the top
# precharge through the poly bar on the VDD line, from a pad on the spine
# in each half, because the handoff rows leave no met1 row free across the
# tree. The top precharge pfet of each half shares the cross-coupled
# pfet's VDD contact and takes the top bridge's column, so each bridge
# gate ends on its own VDD pad below the pfet row.

WIDTH_PITCHES = 25

# Contact columns of the network row
K0, K1, K2, K3, K4, K5, K6, K7 = 3.91, 4.47, 5.03, 5.59, 6.15, 7.14, 7.70, 8.26

# Contact columns of the strip, and of the node precharge pfets: x0 and
# x1 in the lower half, a1 and a0 in their own halves
S0, S1, S2 = 8.95, 9.55, 10.15
N0, N1, N2 = K1, K2, K3
A0, A1 = K4, 6.58

# Gates, midway between their contacts
G0, G1, G2, G3, G4, G5, G6 = [
    round((a + b) / 2, 3) for a, b in ((K0, K1), (K1, K2), (K2, K3), (K3, K4), (K4, K5), (K5, K6), (K6, K7))]
GS0, GS1 = round((S0 + S1) / 2, 3), round((S1 + S2) / 2, 3)
GN0, GN1, GA = round((N0 + N1) / 2, 3), round((N1 + N2) / 2, 3), round((A0 + A1) / 2, 3)

# Diffusion edges
NFET_BASE = 0.40
PFET_BASE = 3.495

# The inverter's pad sits 0.1 um toward the VSS column, clear of the S lane
INVERTER_PAD = round(G6 - 0.1, 3)

# Met1 rows, 0.34 um apart from 0.17 um, and the row of the node
# precharge drains, off the grid to clear the B pad's mcon on row 8
R1, R2, R3, R4, R5, R6, R7, R8, R9 = 0.51, 0.85, 1.19, 1.53, 1.87, 2.21, 2.55, 2.89, 3.23
NODE_ROW = 3.35

# Bridge gate pad, between the top precharge gate's endcap above and the
# strip pad on row 5 below, clear of both
BRIDGE_PAD = 2.55

# Taps
TAP_LEFT, TAP_RIGHT = 10.565, 10.835

# Met2 tracks by use: the crossing track of each input rail, then the
# network tops and the dynamic nodes
TRACKS = {"A_N": 1, "A": 3, "B_N": 4, "B": 5, "CI_N": 6, "CI": 7, "sy": 19, "syn": 20, "dy": 22, "dyn": 23}

# The VDD strap's track; x1 rises where the other cells have it, on track 12
VDD_TRACK = 16

# Rails of the lower half and their partners in the upper half
PARTNER = {"A": "A_N", "B": "B_N", "CI": "CI_N", "A_N": "A", "B_N": "B", "CI_N": "CI"}

# Handoff rows of the lower half, from the left edge; the upper half takes
# the partner rails on the same rows
HANDOFF = {"CI": R6, "A_N": R7, "B": R8}

# Own gates of the lower half, at the end of their handoff rows: gate x,
# pad row and mcon row
OWN = {"B": (G0, R7, R8), "CI": (G1, R6, R6)}

# Far gate of each pair
FAR_GATE = {"A": G4, "B": G3, "CI": G2}

# Stub rows of the far rails in each half, lower half first. A stub on row
# 4 rises to its pad on row 5 at its gate.
STUBS = ({"CI_N": R5, "B_N": R7, "A": R4}, {"CI": R5, "B": R7, "A_N": R4})


def pair_of(rail):
    """Return the true rail of a rail's pair."""
    return rail.removesuffix("_N")


def pads(upper):
    """Return the network gate pads of one half as (gate x, pad row, mcon row, net)."""
    found = []
    for rail, (x, row, contact) in OWN.items():
        found.append((x, row, contact, PARTNER[rail] if upper else rail))
    for net, row in STUBS[upper].items():
        pad = R5 if row == R4 else row
        found.append((FAR_GATE[pair_of(net)], pad, pad, net))
    return found


def check_tracks(spec):
    """Fail if the spec's grids no longer hold the rows and tracks drawn here."""
    pitch = spec.slice.met1_pitch
    for value in (R1, R2, R3, R4, R5, R6, R7, R8, R9):
        index = (value - pitch / 2) / pitch
        if abs(index - round(index)) > 1e-6:
            raise LayoutError(f"kirpa_sum_1: row at {value} um is off the met1 grid of slice.met1_pitch {pitch} um")
    handoff = spec.slice.handoff
    height = spec.slice.pitch
    for rail, row in HANDOFF.items():
        for name, value in ((rail, row), (PARTNER[rail], height - row)):
            if abs(handoff[name] - value) > 1e-6:
                raise LayoutError(f"kirpa_sum_1: {name} comes in through the left edge on row {value:.2f} um, "
                                  f"but slice.handoff puts it at {handoff[name]} um")
    used = set(TRACKS.values()) | {0, spec.slice.clk_track, VDD_TRACK}
    if len(used) != len(TRACKS) + 3:
        raise LayoutError(f"kirpa_sum_1: the CLK spine on met2 track {spec.slice.clk_track} "
                          f"meets another met2 track of the cell")


def tracks(spec):
    """Return the x of every met2 track by use."""
    return {name: track_x(spec, index) for name, index in TRACKS.items()}


def draw_devices(canvas):
    """Place every schematic device in its half."""

    # Lower half: the true half of the tree
    canvas.row("n", NFET_BASE, +1,
               ["a1", "XMB1", "x0", "XMC1", "sy", "XMCN1", "x1", "XMBN1", "a1", "XMA", "foot", "XNF1", "VSS",
                "XNS", "S"],
               [K0, K1, K2, K3, K4, K5, K6, K7])
    canvas.row("n", NFET_BASE, +1, ["syn", "XN5", "sy", "XN3", "dy"], [S0, S1, S2])
    canvas.row("p", PFET_BASE, -1, ["x0", "XP8", "VDD", "XP7", "x1"], [N0, N1, N2])
    canvas.row("p", PFET_BASE, -1, ["VDD", "XP5", "a1"], [A0, A1])
    canvas.row("p", PFET_BASE, -1, ["dy", "XP1", "VDD", "XPS", "S"], [K5, K6, K7])
    canvas.row("p", PFET_BASE, -1, ["sy", "XP9", "VDD", "XP3", "dy"], [S0, S1, S2])

    # Upper half: the false half, the same columns with the partner rails
    with canvas.mirrored():
        canvas.row("n", NFET_BASE, +1,
                   ["a0", "XMBN2", "x0", "XMCN2", "syn", "XMC2", "x1", "XMB2", "a0", "XMAN", "foot", "XNF2",
                    "VSS", "XNSN", "S_N"],
                   [K0, K1, K2, K3, K4, K5, K6, K7])
        canvas.row("n", NFET_BASE, +1, ["sy", "XN6", "syn", "XN4", "dyn"], [S0, S1, S2])
        canvas.row("p", PFET_BASE, -1, ["VDD", "XP6", "a0"], [A0, A1])
        canvas.row("p", PFET_BASE, -1, ["dyn", "XP2", "VDD", "XPSN", "S_N"], [K5, K6, K7])
        canvas.row("p", PFET_BASE, -1, ["syn", "XP10", "VDD", "XP4", "dyn"], [S0, S1, S2])


def draw_gates(canvas, spec):
    """Draw the gate pads, the CLK pads and bar, and the top bridges' VDD gates."""
    middle = canvas.height / 2
    bar = rule("poly_width") / 2
    clock = track_x(spec, spec.slice.clk_track)
    for upper in (False, True):
        with half(canvas, upper):
            # Network pads, with li1 up to the mcon row where it differs
            for x, row, contact, net in pads(upper):
                canvas.poly_contact(x, row, net)
                canvas.gate_link(x, NFET_BASE, row)
                if contact != row:
                    canvas.box("li1", x - 0.085, row, x + 0.085, contact + 0.085, net)

            # Inverter pad and the gates that nfet and pfet share
            canvas.poly_contact(INVERTER_PAD, R5, "dyn" if upper else "dy")
            canvas.gate_link(G6, NFET_BASE, PFET_BASE)
            canvas.gate_link(G5, NFET_BASE, PFET_BASE)
            canvas.gate_link(GS1, NFET_BASE, PFET_BASE)

            # Strip pad of the cross-coupled pair, gated by the other half's node
            canvas.poly_contact(GS1, R5, "dy" if upper else "dyn")

            # CLK pad on the spine, and the precharge gates up to the bar
            canvas.poly_contact(clock, R9, "CLK")
            for x in (clock, G5, GA, GS0):
                canvas.gate_link(x, R9 if x == clock else PFET_BASE, middle + bar)

            # Top bridge's gate up to its pad, joined to the strip pfet's VDD
            # column with li1 as tall as the pad's, so that no notch stays between them
            canvas.gate_link(GS0, NFET_BASE, BRIDGE_PAD)
            canvas.poly_contact(GS0, BRIDGE_PAD, "VDD")
            canvas.box("li1", GS0 - 0.085, BRIDGE_PAD - 0.175, S1 + 0.085, BRIDGE_PAD + 0.175, "VDD")
            canvas.box("li1", S1 - 0.085, BRIDGE_PAD, S1 + 0.085, 3.05, "VDD")
        canvas.gate_link(GN0, PFET_BASE, middle + bar)
        canvas.gate_link(GN1, PFET_BASE, middle + bar)

    # Join the precharge gates on the VDD line, under the rail
    canvas.box("poly", clock - bar, middle - bar, GS0 + bar, middle + bar, "CLK")


def draw_supplies(canvas, spec):
    """Draw the slice frame, the implants and the source contacts."""
    middle = canvas.height / 2
    frame(canvas, spec, TAP_LEFT, TAP_RIGHT, vdd_track=VDD_TRACK)

    # Implants
    implants(canvas, spec, TAP_LEFT, S2, NFET_BASE, PFET_BASE)

    # Sources to the VSS half rails
    for upper in (False, True):
        with half(canvas, upper):
            canvas.mcon(K6, 0.185, net="VSS")
            canvas.box("li1", K6 - 0.085, 0.10, K6 + 0.085, 0.60, "VSS")

    # Sources to the VDD rail; the node precharge of x0 and x1 sits in the lower half only
    for upper in (False, True):
        with half(canvas, upper):
            for x in (A0, K6, S1) + (() if upper else (N1,)):
                canvas.box("li1", x - 0.085, 3.05, x + 0.085, middle + 0.085, "VDD")
    for x in (N1, A0, K6, S1):
        canvas.mcon(x, middle, net="VDD")


def draw_inputs(canvas, spec):
    """Route the three input pairs: handoff rows, crossings, far stubs and pins."""
    height = canvas.height
    t = tracks(spec)

    # Pad mcons, both halves
    for upper in (False, True):
        with half(canvas, upper):
            for x, row, contact, net in pads(upper):
                canvas.mcon(x, contact, net=net)

    # Handoff rows from the left edge, to the own gate or to the crossing via
    for upper in (False, True):
        with half(canvas, upper):
            for rail, row in HANDOFF.items():
                net = PARTNER[rail] if upper else rail
                end = OWN[pair_of(rail)][0] if pair_of(rail) in OWN else t[net]
                canvas.hwire("met1", row, 0.07, end, net=net)
                canvas.via(t[net], row, net=net)

    # Far stubs from each crossing track to the far gate. The stubs of the
    # B pair and the CI pair start from the left of the pair's two tracks,
    # so that both rails of a pair run the same length.
    for upper in (False, True):
        with half(canvas, upper):
            for net, row in STUBS[upper].items():
                gate = FAR_GATE[pair_of(net)]
                start = min(t[net], t[PARTNER[net]]) if pair_of(net) in OWN else t[net]
                canvas.hwire("met1", row, start, gate, net=net)
                canvas.via(t[net], row, net=net)
                if row == R4:
                    canvas.vwire("met1", gate, R4, R5, net=net)

    # Crossings: each rail from its handoff row in its own half to its stub in the far half
    for rail, row in HANDOFF.items():
        partner = PARTNER[rail]
        canvas.vwire("met2", t[rail], row, height - STUBS[True][rail], net=rail)
        canvas.vwire("met2", t[partner], STUBS[False][partner], height - row, net=partner)

    # Pins on the left edge, true rails of A_N, B and CI below
    for upper in (False, True):
        with half(canvas, upper):
            for rail, row in HANDOFF.items():
                net = PARTNER[rail] if upper else rail
                canvas.pin(net, "met1", 0, row - 0.07, 0.3, row + 0.07)


def draw_outputs(canvas):
    """Draw the output lanes on li1, nfet drain to pfet drain."""
    top = PFET_BASE + 0.02
    for upper, name in ((False, "S"), (True, "S_N")):
        with half(canvas, upper):
            canvas.box("li1", K7 - 0.085, 0.445, K7 + 0.085, top, name)
            canvas.pin(name, "li1", K7 - 0.085, 0.445, K7 + 0.085, top)


def draw_dynamic(canvas, spec):
    """Route dy and dyn: inverter pad, pfet drains, strip drain and the far gates."""
    dynamic_nodes(canvas, tracks(spec), INVERTER_PAD, K5, S2, GS1, (R1, R4, R5, R9))


def draw_nets(canvas, spec):
    """Route the foot, the internal nodes and the network tops."""
    height = canvas.height
    t = tracks(spec)

    # CLK pads to the spine
    clock = track_x(spec, spec.slice.clk_track)
    for upper in (False, True):
        with half(canvas, upper):
            canvas.mcon(clock, R9, net="CLK")
            canvas.via(clock, R9, net="CLK")

    # Foot, x0 and x1: one column in both halves, stacked contacts on row 2, straight met2
    for x, net in ((K5, "foot"), (K1, "x0"), (K3, "x1")):
        for upper in (False, True):
            with half(canvas, upper):
                reach_row(canvas, x, R2, net)
                canvas.mcon(x, R2, net=net)
                canvas.via(x, R2, net=net)
        canvas.vwire("met2", x, R2, height - R2, net=net)

    # Node precharge of x0 and x1 in the lower half, on their met2
    for x, net in ((N0, "x0"), (N2, "x1")):
        canvas.mcon(x, NODE_ROW, net=net)
        canvas.via(x, NODE_ROW, net=net)

    # a1 and a0: both columns on row 3, then a local track up to the precharge drain
    for upper, net in ((False, "a1"), (True, "a0")):
        with half(canvas, upper):
            for x in (K0, K4):
                reach_row(canvas, x, R3, net)
                canvas.mcon(x, R3, net=net)
            canvas.hwire("met1", R3, K0, A1, net=net)
            strap(canvas, K4, A1, R3, net)
            canvas.via(A1, R3, net=net)
            canvas.vwire("met2", A1, R3, NODE_ROW, net=net)
            canvas.via(A1, NODE_ROW, net=net)
            canvas.mcon(A1, NODE_ROW, net=net)

    # Network tops
    network_tops(canvas, t, K2, S0, S1, (R1, R3))

    # Top precharge drains on row 9. Each half runs met1 as tall as a via
    # landing from the drain to past the syn track, so that both tops carry
    # the same met1 whichever track their via takes.
    landing = rule("via") / 2 + rule("m1_enclose_via")
    start = S0 - rule("mcon") / 2 - rule("m1_enclose_mcon_end")
    reach = t["syn"] + rule("via") / 2 + rule("m1_enclose_via_end")
    for upper, net in ((False, "sy"), (True, "syn")):
        with half(canvas, upper):
            canvas.mcon(S0, R9, net=net)
            canvas.box("met1", start, R9 - landing, reach, R9 + landing, net)
            canvas.via(t[net], R9, net=net)


def draw(canvas, spec):
    """Draw kirpa_sum_1 on the canvas."""
    check_tracks(spec)
    draw_devices(canvas)
    draw_gates(canvas, spec)
    draw_supplies(canvas, spec)
    draw_inputs(canvas, spec)
    draw_outputs(canvas)
    draw_dynamic(canvas, spec)
    draw_nets(canvas, spec)
