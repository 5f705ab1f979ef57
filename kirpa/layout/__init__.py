"""KIRPA layout interface"""

# A cell's layout source draws on a Canvas. The canvas places the devices
# named in the cell's sized CDL, checks each diffusion chain against the
# schematic's nets, and keeps every shape as a rectangle on a kit layer.
# A back end (gdstk or PDKMaster) turns the canvas into GDS.

from contextlib import contextmanager
from dataclasses import dataclass, field

from kirpa.layout.rules import LAYERS, rule, snap


class LayoutError(Exception):
    """A layout source that does not fit its schematic or the rules."""


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = ""


@dataclass
class Pin:
    name: str
    layer: str
    box: tuple
    use: str = "SIGNAL"


@dataclass
class Canvas:
    name: str
    width: float
    height: float
    devices: dict
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    placed: dict = field(default_factory=dict)
    contacts: list = field(default_factory=list)
    features: list = field(default_factory=list)
    mirror: bool = False

    # Map a y coordinate of the lower half into the current half
    def y(self, value):
        return snap(self.height - value) if self.mirror else snap(value)

    @contextmanager
    def mirrored(self):
        """Draw the upper half as the mirror image of lower-half coordinates."""
        previous = self.mirror
        self.mirror = True
        try:
            yield self
        finally:
            self.mirror = previous

    # Basic shapes

    def box(self, layer, x0, y0, x1, y1, net=""):
        """Add one rectangle, given in the current half's coordinates."""
        if layer not in LAYERS:
            raise LayoutError(f"{self.name}: unknown layer {layer}")
        left, right = sorted((snap(x0), snap(x1)))
        bottom, top = sorted((self.y(y0), self.y(y1)))
        if right - left <= 0 or top - bottom <= 0:
            raise LayoutError(f"{self.name}: empty {layer} box {x0} {y0} {x1} {y1}")
        self.shapes.append(Shape(layer, (left, bottom, right, top), net))

    def square(self, layer, x, y, half_x, half_y, net=""):
        """Add a rectangle centred on a point."""
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y, net)

    def hwire(self, layer, y, x0, x1, width=None, net=""):
        """Add a horizontal wire along a centre line, square ends included."""
        half = (width or rule(f"{metal_rule(layer)}_width")) / 2
        self.box(layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half, net)

    def vwire(self, layer, x, y0, y1, width=None, net=""):
        """Add a vertical wire along a centre line, square ends included."""
        half = (width or rule(f"{metal_rule(layer)}_width")) / 2
        self.box(layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half, net)

    # Contacts and vias

    def feature(self, feature_kind, **values):
        """Record a device or contact in absolute coordinates for back ends that draw their own."""
        self.features.append((feature_kind, values))

    def mcon(self, x, y, along="x", net=""):
        """Add an mcon with its li1 cover and met1 landing."""
        self.feature("mcon", x=snap(x), y=self.y(y), along=along, net=net)
        half = rule("mcon") / 2
        self.square("mcon", x, y, half, half, net)
        self.square("li1", x, y, half, half, net)
        wide = half + rule("m1_enclose_mcon_end")
        narrow = half + rule("m1_enclose_mcon")
        if along == "x":
            self.square("met1", x, y, wide, narrow, net)
        else:
            self.square("met1", x, y, narrow, wide, net)

    def via(self, x, y, along="x", net=""):
        """Add a via with its met1 and met2 landings."""
        self.feature("via", x=snap(x), y=self.y(y), along=along, net=net)
        half = rule("via") / 2
        self.square("via", x, y, half, half, net)
        wide1 = half + rule("m1_enclose_via_end")
        narrow1 = half + rule("m1_enclose_via")
        wide2 = half + rule("m2_enclose_via_end")
        narrow2 = half + rule("m2_enclose_via")
        if along == "x":
            self.square("met1", x, y, wide1, narrow1, net)
            self.square("met2", x, y, narrow2, wide2, net)
        else:
            self.square("met1", x, y, narrow1, wide1, net)
            self.square("met2", x, y, wide2, narrow2, net)

    def poly_contact(self, x, y, net=""):
        """Add a poly pad with its licon, npc and li1 pad."""
        self.feature("poly_contact", x=snap(x), y=self.y(y), net=net)
        half = rule("licon") / 2
        self.square("licon", x, y, half, half, net)
        self.square("poly", x, y, half + rule("poly_enclose_licon"), half + rule("poly_enclose_licon_end"), net)
        self.square("npc", x, y, half + rule("npc_enclose_licon"), half + rule("npc_enclose_licon"))
        self.square("li1", x, y, half, half + rule("li_enclose_licon_end") + 0.01, net)

    def diff_contacts(self, x, y0, y1, net=""):
        """Add a column of licons over diffusion between y0 and y1, with li1 over them."""
        size, space = rule("licon"), rule("licon_space")
        edge = rule("diff_enclose_contact_end")
        low, high = min(y0, y1), max(y0, y1)
        room = high - low - 2 * edge
        count = int((room + space) // (size + space) + 1e-9)
        if count < 1:
            raise LayoutError(f"{self.name}: no room for a contact at x={x} between {y0} and {y1}")
        span = count * size + (count - 1) * space
        start = low + (high - low - span) / 2
        for index in range(count):
            bottom = start + index * (size + space)
            self.box("licon", x - size / 2, bottom, x + size / 2, bottom + size, net)
        enclose = rule("li_enclose_licon_end")
        self.box("li1", x - size / 2, start - enclose, x + size / 2, start + span + enclose, net)
        self.feature("diff_contacts", x=snap(x), y0=min(self.y(low), self.y(high)),
                     y1=max(self.y(low), self.y(high)), count=count, net=net)
        self.contacts.append((x, self.y(start - enclose), self.y(start + span + enclose), net))
        return start - enclose, start + span + enclose

    # Devices

    def row(self, kind, base, grow, items, positions):
        """Place a diffusion chain of devices from the schematic.

        items alternates nets and device names, as in ["Y", "XNY", "VSS"],
        and positions gives the x of every net's contact column. The
        diffusion starts at y = base and grows by the device width in the
        direction grow (+1 or -1). Returns the contact extents by net.
        """
        nets, names = items[0::2], items[1::2]
        if len(items) % 2 == 0 or len(positions) != len(nets):
            raise LayoutError(f"{self.name}: row {items} needs one position per net")

        # Check each device against the schematic
        widths = []
        for index, name in enumerate(names):
            if name not in self.devices:
                raise LayoutError(f"{self.name}: layout names device {name}, which the schematic does not have")
            if name in self.placed:
                raise LayoutError(f"{self.name}: device {name} is placed twice")
            device = self.devices[name]
            if device.kind != f"{kind}fet":
                raise LayoutError(f"{self.name}: device {name} is a {device.kind}, placed in a row of {kind}fets")
            ends = {nets[index], nets[index + 1]}
            if ends != {device.drain, device.source}:
                raise LayoutError(
                    f"{self.name}: device {name} joins {device.drain} and {device.source} "
                    f"in the schematic, but sits between {nets[index]} and {nets[index + 1]} in the layout"
                )
            width = snap(device.width)
            if abs(width - device.width) > 1e-9:
                raise LayoutError(f"{self.name}: device {name} width {device.width} um is off the layout grid")
            widths.append(width)
            self.placed[name] = (kind, positions[index], positions[index + 1])

        # Keep a narrow gate clear of a wider neighbour's diffusion
        contact_half = rule("licon") / 2
        inner = contact_half + rule("diff_enclose_contact")
        outer = contact_half + rule("diff_enclose_contact_end")
        clearance = inner + rule("poly_to_diff") + rule("poly_width") / 2
        for index, width in enumerate(widths):
            gate = (positions[index] + positions[index + 1]) / 2
            for side, neighbour in ((index, index - 1), (index + 1, index + 1)):
                if 0 <= neighbour < len(widths) and widths[neighbour] > width + 1e-9:
                    if abs(gate - positions[side]) < clearance - 1e-9:
                        raise LayoutError(
                            f"{self.name}: gate of {names[index]} is {abs(gate - positions[side]):.3f} um from the "
                            f"contact it shares with the wider {names[neighbour]}; it needs {clearance:.3f} um")

        # Draw diffusion, one rectangle per device
        for index, width in enumerate(widths):
            left = positions[index] - (outer if index == 0 else inner)
            right = positions[index + 1] + (outer if index == len(widths) - 1 else inner)
            self.box("diff", left, base, right, base + grow * width)

        # Draw the gates
        endcap = rule("poly_endcap")
        gates = {}
        for index, (name, width) in enumerate(zip(names, widths)):
            x = (positions[index] + positions[index + 1]) / 2
            gap = positions[index + 1] - positions[index]
            least = rule("poly_width") + 2 * rule("licon_to_gate") + rule("licon")
            if gap < least - 1e-9:
                raise LayoutError(f"{self.name}: contacts around {name} are {gap:.3f} um apart, less than {least:.3f}")
            half = rule("poly_width") / 2
            self.box("poly", x - half, base - grow * endcap, x + half, base + grow * (width + endcap),
                     self.devices[name].gate)
            self.feature("mos", name=name, kind=kind, x=snap(x), y0=min(self.y(base), self.y(base + grow * width)),
                         y1=max(self.y(base), self.y(base + grow * width)), width=width,
                         length=rule("poly_width"), left=nets[index], right=nets[index + 1])
            gates[name] = x

        # Draw the contact columns over the widest neighbour
        extents = {}
        for index, net in enumerate(nets):
            neighbours = [widths[i] for i in (index - 1, index) if 0 <= i < len(widths)]
            extents.setdefault(net, []).append(
                (positions[index], self.diff_contacts(positions[index], base, base + grow * max(neighbours), net)))
        return gates, extents

    def gate_link(self, x, y0, y1, net=""):
        """Extend a gate's poly vertically to a pad."""
        half = rule("poly_width") / 2
        self.box("poly", x - half, y0, x + half, y1, net)

    # Wells, implants and taps

    def tap(self, kind, x0, y0, x1, y1, net):
        """Add a tap with its contacts and li1."""
        self.box("tap", x0, y0, x1, y1, net)
        self.feature("tap", kind=kind, box=(snap(x0), min(self.y(y0), self.y(y1)), snap(x1),
                                            max(self.y(y0), self.y(y1))), net=net)
        implant = "psdm" if kind == "p" else "nsdm"
        grow = rule("implant_enclose_diff")
        self.box(implant, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        return self.diff_contacts((x0 + x1) / 2, y0, y1, net)

    # Pins

    def pin(self, name, layer, x0, y0, x1, y1, use="SIGNAL"):
        """Mark a metal rectangle as the port name."""
        left, right = sorted((snap(x0), snap(x1)))
        bottom, top = sorted((self.y(y0), self.y(y1)))
        self.pins.append(Pin(name, layer, (left, bottom, right, top), use))

    # Completion

    def check_complete(self):
        """Fail unless every schematic device is placed exactly once."""
        missing = sorted(set(self.devices) - set(self.placed))
        if missing:
            raise LayoutError(f"{self.name}: devices not placed: {' '.join(missing)}")


def metal_rule(layer):
    """Return the rule prefix of a routing layer."""
    return {"li1": "li", "met1": "m1", "met2": "m2", "poly": "poly"}[layer]
