"""PDKMaster back end of the KIRPA layout interface"""

# PDKMaster's layout factory for the c4m-pdk-sky130 technology generates
# every device, contact, via and tap that the canvas recorded, each at the
# canvas's coordinates. The canvas's other shapes go on the technology's
# masks as plain rectangles. Where PDKMaster's rule values differ from the
# project rule table, PDKMaster's stand, and differences() lists them.
#
# c4m-pdk-sky130 maps diffusion and taps to one GDS layer (65/20) and has
# no npc mask, so the GDS written here holds no tap layer (65/44) and no npc.

from kirpa.layout import Canvas, LayoutError
from kirpa.layout.rules import rule

try:
    import pya
    from c4m.pdk import sky130
    from pdkmaster.io.klayout import export2db
    from pdkmaster.technology import geometry, primitive
except ImportError as error:
    raise LayoutError(
        f"the pdkmaster back end needs PDKMaster, c4m-pdk-sky130 and pdkmaster-io-klayout: {error}"
    ) from error

NAME = "pdkmaster"

TECH = sky130.tech
PRIMITIVES = TECH.primitives
MOSFETS = {"n": PRIMITIVES["nfet_01v8"], "p": PRIMITIVES["pfet_01v8"]}
IMPLANTS = {"n": PRIMITIVES["nsdm"], "p": PRIMITIVES["psdm"]}
DIFFTAP = PRIMITIVES["difftap"]
POLY = PRIMITIVES["poly"]
NWELL = PRIMITIVES["nwm"]
LICON = PRIMITIVES["licon"]
MCON = PRIMITIVES["mcon"]
VIA = PRIMITIVES["via"]

# Technology mask of each canvas layer, None where the technology has none
MASKS = {
    "nwell": NWELL,
    "diff": DIFFTAP,
    "tap": DIFFTAP,
    "poly": POLY,
    "licon": LICON,
    "npc": None,
    "nsdm": PRIMITIVES["nsdm"],
    "psdm": PRIMITIVES["psdm"],
    "li1": PRIMITIVES["li"],
    "mcon": MCON,
    "met1": PRIMITIVES["m1"],
    "via": VIA,
    "met2": PRIMITIVES["m2"],
    "boundary": PRIMITIVES["prBoundary"],
}

# Layers that only recorded features may put shapes on
GENERATED = {"diff", "tap", "licon", "mcon", "via"}

# Largest distance from a contact column to the gate it serves
NEIGHBOUR = 0.6


def spacing(first, second):
    """Return the value of the technology's extra spacing rule between two primitives."""
    for item in PRIMITIVES.__iter_type__(primitive.Spacing):
        if first in item.primitives1 and second in item.primitives2:
            return item.min_space
    raise LayoutError(f"c4m-pdk-sky130 has no spacing rule from {first.name} to {second.name}")


def comparisons():
    """Return (what, kit rule, PDKMaster value, project value) for each rule PDKMaster can draw by."""
    diff_enclosure = LICON.min_bottom_enclosure[LICON.bottom.index(DIFFTAP)].spec
    poly_enclosure = LICON.min_bottom_enclosure[LICON.bottom.index(POLY)].spec
    li_enclosure = LICON.min_top_enclosure[0].spec
    mcon_enclosure = MCON.min_top_enclosure[0].spec
    via_bottom = VIA.min_bottom_enclosure[0].spec
    via_top = VIA.min_top_enclosure[0].spec
    nfet = MOSFETS["n"]
    poly_licon = LICON.in_(POLY)
    return [
        ("diff enclosure of licon, side", "licon.5a", diff_enclosure[0], rule("diff_enclose_contact")),
        ("diff enclosure of licon, end", "licon.5c, PDKMaster takes licon.7",
         diff_enclosure[1], rule("diff_enclose_contact_end")),
        ("poly enclosure of licon, side", "licon.8", poly_enclosure[0], rule("poly_enclose_licon")),
        ("poly enclosure of licon, end", "licon.8a", poly_enclosure[1], rule("poly_enclose_licon_end")),
        ("li1 enclosure of licon, end", "li.5", li_enclosure[1], rule("li_enclose_licon_end")),
        ("met1 enclosure of mcon, side", "m1.4", mcon_enclosure[0], rule("m1_enclose_mcon")),
        ("met1 enclosure of mcon, end", "m1.5", mcon_enclosure[1], rule("m1_enclose_mcon_end")),
        ("met1 enclosure of via, side", "via.4a", via_bottom[0], rule("m1_enclose_via")),
        ("met1 enclosure of via, end", "via.5a", via_bottom[1], rule("m1_enclose_via_end")),
        ("met2 enclosure of via, side", "m2.4", via_top[0], rule("m2_enclose_via")),
        ("met2 enclosure of via, end", "m2.5", via_top[1], rule("m2_enclose_via_end")),
        ("diff past gate", "poly.7", nfet.computed.min_sd_width, rule("diff_past_gate")),
        ("poly endcap", "poly.8", nfet.computed.min_polyactive_extension, rule("poly_endcap")),
        ("licon to gate", "licon.11", nfet.computed.min_contactgate_space, rule("licon_to_gate")),
        ("poly to diff", "poly.4", spacing(DIFFTAP, POLY), rule("poly_to_diff")),
        ("poly licon to diff", "licon.14", spacing(LICON, DIFFTAP), rule("poly_licon_to_ndiff")),
        ("poly licon to psdm (project: to p-diff)", "licon.9 + psdm.5a",
         spacing(poly_licon, IMPLANTS["p"]), rule("poly_licon_to_pdiff")),
        ("npc enclosure of poly licon (no npc layer in PDKMaster)", "licon.15", None, rule("npc_enclose_licon")),
        ("implant enclosure of diff", "psdm.5a",
         DIFFTAP.min_implant_enclosure[0].max(), rule("implant_enclose_diff")),
        ("nwell enclosure of p-diff", "difftap.8", DIFFTAP.min_well_enclosure[0].max(), rule("nwell_enclose_pdiff")),
        ("nwell to n-diff", "difftap.9", DIFFTAP.min_substrate_enclosure.max(), rule("nwell_to_ndiff")),
    ]


def differences():
    """Return the comparisons whose PDKMaster value differs from the project's."""
    return [item for item in comparisons() if item[2] is None or abs(item[2] - item[3]) > 1e-9]


def replay(canvas, feature_kind, values):
    """Return the shapes that the canvas drew for one recorded feature."""
    scratch = Canvas(canvas.name, canvas.width, canvas.height, canvas.devices)
    if feature_kind == "mos":
        half = values["length"] / 2
        endcap = rule("poly_endcap")
        scratch.box("poly", values["x"] - half, values["y0"] - endcap, values["x"] + half, values["y1"] + endcap)
    elif feature_kind == "diff_contacts":
        scratch.diff_contacts(values["x"], values["y0"], values["y1"], values["net"])
    elif feature_kind == "poly_contact":
        scratch.poly_contact(values["x"], values["y"], values["net"])
    elif feature_kind == "mcon":
        scratch.mcon(values["x"], values["y"], values["along"], values["net"])
    elif feature_kind == "via":
        scratch.via(values["x"], values["y"], values["along"], values["net"])
    elif feature_kind == "tap":
        scratch.tap(values["kind"], *values["box"], values["net"])
    else:
        raise LayoutError(f"{canvas.name}: unknown feature {feature_kind}")
    return scratch.shapes


def same_box(first, second):
    """Tell whether two boxes agree within one grid step."""
    return all(abs(a - b) <= rule("grid") + 1e-9 for a, b in zip(first, second))


def overlaps(box, other):
    """Tell whether two boxes share area."""
    return box[0] < other[2] and other[0] < box[2] and box[1] < other[3] and other[1] < box[3]


def plain_shapes(canvas):
    """Return the canvas shapes that no recorded feature drew."""
    remaining = list(canvas.shapes)

    # Remove each feature's own shapes
    for feature_kind, values in canvas.features:
        for drawn in replay(canvas, feature_kind, values):
            for index, shape in enumerate(remaining):
                if shape.layer == drawn.layer and same_box(shape.box, drawn.box):
                    del remaining[index]
                    break

    # Remove the diffusion under recorded gates
    channels = [
        (values["x"] - values["length"] / 2, values["y0"], values["x"] + values["length"] / 2, values["y1"])
        for feature_kind, values in canvas.features if feature_kind == "mos"
    ]
    remaining = [
        shape for shape in remaining
        if not (shape.layer == "diff" and any(overlaps(shape.box, channel) for channel in channels))
    ]

    # Refuse shapes that PDKMaster cannot draw as they are
    for shape in remaining:
        if shape.layer in GENERATED:
            raise LayoutError(
                f"{canvas.name}: {shape.layer} box {shape.box} belongs to no recorded device or contact; "
                "the pdkmaster back end draws that layer only from recorded features"
            )
        if MASKS[shape.layer] is None:
            raise LayoutError(
                f"{canvas.name}: {shape.layer} box {shape.box} has no mask in the c4m-pdk-sky130 technology"
            )
    return remaining


def column_kind(canvas, values):
    """Return the implant kind and the well net of a contact column."""
    x, y0, y1 = values["x"], values["y0"], values["y1"]

    # Find a tap around the column
    for feature_kind, tap in canvas.features:
        if feature_kind == "tap":
            left, bottom, right, top = tap["box"]
            if left <= x <= right and bottom - 1e-9 <= y0 and y1 <= top + 1e-9:
                return tap["kind"], tap["net"] if tap["kind"] == "n" else None

    # Find the nearest gate beside the column
    nearest = None
    for feature_kind, mos in canvas.features:
        if feature_kind == "mos" and mos["y0"] < y1 and y0 < mos["y1"]:
            distance = abs(mos["x"] - x)
            if distance <= NEIGHBOUR and (nearest is None or distance < abs(nearest["x"] - x)):
                nearest = mos
    if nearest is None:
        raise LayoutError(f"{canvas.name}: contact column at x={x} serves no recorded device or tap")
    well_net = canvas.devices[nearest["name"]].body if nearest["kind"] == "p" else None
    return nearest["kind"], well_net


def build(canvas):
    """Return PDKMaster's layout of the canvas and the notes on what differs from the canvas."""
    circuit = sky130.cktfab.new_circuit(name=canvas.name)
    ports = {pin.name for pin in canvas.pins}
    nets = {}
    notes = []

    # Name nets on demand
    def net(name):
        if not name:
            return None
        if name not in nets:
            nets[name] = circuit.new_net(name=name, external=name in ports)
        return nets[name]

    boundary = geometry.Rect(left=0.0, bottom=0.0, right=canvas.width, top=canvas.height)
    layout = sky130.layoutfab.new_layout(boundary=boundary)

    # Generate the recorded devices, contacts, vias and taps
    for feature_kind, values in canvas.features:
        if feature_kind == "mos":
            device = canvas.devices[values["name"]]
            layout.add_primitive(
                MOSFETS[values["kind"]], x=values["x"], y=(values["y0"] + values["y1"]) / 2,
                l=values["length"], w=values["width"],
                portnets={"sourcedrain1": net(values["left"]), "gate": net(device.gate),
                          "sourcedrain2": net(values["right"]), "bulk": net(device.body)},
            )
        elif feature_kind == "diff_contacts":
            kind, well_net = column_kind(canvas, values)
            arguments = {"bottom": DIFFTAP, "bottom_implant": IMPLANTS[kind],
                         "bottom_height": round(values["y1"] - values["y0"], 4)}
            if well_net:
                arguments.update(bottom_well=NWELL, well_net=net(well_net))
            generated = layout.add_primitive(
                LICON, x=values["x"], y=(values["y0"] + values["y1"]) / 2,
                portnets={"conn": net(values["net"])}, **arguments,
            )
            count = sum(1 for _ in generated.filter_polygons(mask=LICON.mask, split=True))
            if count != values["count"]:
                notes.append(
                    f"contact column {values['net']} at x={values['x']}, y={values['y0']}..{values['y1']}: "
                    f"PDKMaster places {count} licon, the canvas {values['count']}"
                )
        elif feature_kind == "poly_contact":
            layout.add_primitive(LICON, x=values["x"], y=values["y"], bottom=POLY,
                                 portnets={"conn": net(values["net"])})
        elif feature_kind == "mcon":
            layout.add_primitive(MCON, x=values["x"], y=values["y"], portnets={"conn": net(values["net"])},
                                 top_enclosure="wide" if values["along"] == "x" else "tall")
        elif feature_kind == "via":
            along_x = values["along"] == "x"
            layout.add_primitive(VIA, x=values["x"], y=values["y"], portnets={"conn": net(values["net"])},
                                 bottom_enclosure="wide" if along_x else "tall",
                                 top_enclosure="tall" if along_x else "wide")
        elif feature_kind == "tap":
            left, bottom, right, top = values["box"]
            arguments = {"implant": IMPLANTS[values["kind"]]}
            if values["kind"] == "n":
                arguments.update(well=NWELL, well_net=net(values["net"]))
            layout.add_primitive(
                DIFFTAP, x=(left + right) / 2, y=(bottom + top) / 2,
                width=round(right - left, 4), height=round(top - bottom, 4),
                portnets={"conn": net(values["net"])}, **arguments,
            )
        else:
            raise LayoutError(f"{canvas.name}: unknown feature {feature_kind}")

    # Draw the plain shapes
    for shape in plain_shapes(canvas):
        x0, y0, x1, y1 = shape.box
        layout.add_shape(layer=MASKS[shape.layer], net=net(shape.net),
                         shape=geometry.Rect(left=x0, bottom=y0, right=x1, top=y1))

    # Draw the pins, which PDKMaster labels with their net
    for pin in canvas.pins:
        mask = MASKS.get(pin.layer)
        if mask is None or getattr(mask, "pin", None) is None:
            raise LayoutError(f"{canvas.name}: pin {pin.name} on {pin.layer}, which takes no pin")
        x0, y0, x1, y1 = pin.box
        layout.add_shape(layer=mask.pin, net=net(pin.name),
                         shape=geometry.Rect(left=x0, bottom=y0, right=x1, top=y1))

    # Draw the cell boundary
    layout.add_shape(layer=MASKS["boundary"], net=None, shape=boundary)
    return layout, notes


def export(layout, name):
    """Return a KLayout layout holding a PDKMaster layout as one cell, pins labelled."""
    return export2db(layout, gds_layers=sky130.gds_layers, cell_name=name, add_pin_label=True, merge=True)


def render(canvas):
    """Return a KLayout layout holding the canvas as one cell."""
    layout, _ = build(canvas)
    return export(layout, canvas.name)


def write(canvas, path):
    """Write the canvas to a GDS file and print where PDKMaster differs from the project rules."""
    layout, notes = build(canvas)

    # Name the format, since the caller may write to a temporary name
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    export(layout, canvas.name).write(str(path), options)

    # Report the differences
    for what, kit_rule, theirs, ours in differences():
        shown = "none" if theirs is None else theirs
        print(f"pdkmaster: {what} ({kit_rule}): PDKMaster {shown}, project rule table {ours}")
    for note in notes:
        print(f"pdkmaster: {note}")
