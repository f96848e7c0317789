from dataclasses import dataclass, field

from agcell7 import rules
from agcell7 import template as t
from agcell7.magic import LayoutError, to_units

POWER_PORTS = ("VGND", "VNB", "VPB", "VPWR")
PORT_USE = {"VGND": "ground", "VNB": "ground", "VPB": "power", "VPWR": "power"}


def column(x, low, high):
    """A minimum-width li1 column on x."""
    half = rules.LI_WIDTH // 2
    return (x - half, low, x + half, high)


def across(x, low, high):
    """li1 over a contact with the li.5 margin on both sides of the column."""
    half = rules.LICON_SIZE // 2
    end = rules.LI_ENCLOSE_LICON_END
    return (x - half - end, low, x + half + end, high)


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = None


@dataclass
class Label:
    layer: str
    box: tuple
    text: str
    port: int
    use: str
    direction: str


@dataclass
class Cell:
    """A row cell drawn on the template: rails, well and implants come with it."""

    name: str
    sites: int
    inputs: tuple = ()
    outputs: tuple = ()
    well_tap: bool = False
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    hints: dict = field(default_factory=dict)

    def __post_init__(self):
        self.width = t.width_of(self.sites)
        self.height = t.ROW_HEIGHT
        self.ports = tuple(self.inputs) + tuple(self.outputs) + POWER_PORTS
        self.draw_rails()
        self.draw_wells()

    # FRAME
    def draw_rails(self):
        half = t.RAIL_WIDTH // 2
        li_half = t.LI_RAIL_WIDTH // 2
        for net, y in (("VGND", 0), ("VPWR", self.height)):
            self.add("met1", (0, y - half, self.width, y + half), net)
            self.add("li1", (0, y - li_half, self.width, y + li_half), net)
            for k in range(self.sites):
                self.mcon(t.li_track_x(k), y, net)
            self.label("met1", (0, y - half, self.width, y + half), net)

    def draw_wells(self):
        top = self.height + t.NWELL_OVERHANG
        self.add("nwell", (-t.NWELL_OVERHANG, t.NWELL_Y, self.width + t.NWELL_OVERHANG, top), "VPB")
        self.label("nwell", (0, t.NWELL_Y, self.width, top), "VPB")
        pwell_top = t.NWELL_Y - rules.PTAP_TO_NWELL
        self.add("pwell", (0, 0, self.width, pwell_top), "VNB")
        self.label("pwell", (0, 0, self.width, pwell_top), "VNB")

    def properties(self):
        def band(*edges):
            return property_boxes([(0, low, self.width, high) for low, high in edges])

        box = property_boxes([(0, 0, self.width, self.height)])
        bottom = -t.IMPLANT_OVERHANG
        top = self.height + t.IMPLANT_OVERHANG
        if self.well_tap:
            low = t.TAP_IMPLANT_MARGIN
            high = self.height - t.TAP_IMPLANT_MARGIN
            swap = t.TAP_IMPLANT_Y
            nsdm = band((bottom, low), (swap, high))
            psdm = band((low, swap), (high, top))
        else:
            nsdm = band((bottom, t.IMPLANT_Y))
            psdm = band((t.IMPLANT_Y, top))
        extra = [(f"MASKHINTS_{layer}", property_boxes(boxes)) for layer, boxes in sorted(self.hints.items())]
        return [
            ("FIXED_BBOX", box),
            ("MASKHINTS_STDCELL", box),
            ("MASKHINTS_NSDM", nsdm),
            ("MASKHINTS_PSDM", psdm),
        ] + extra

    # PRIMITIVES
    def hint(self, layer, box):
        """A mask layer that Magic adds to what it derives, such as NPC."""
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} hint {box}")
        self.hints.setdefault(layer, []).append(tuple(box))

    def add(self, layer, box, net=None):
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} box {box}")
        self.shapes.append(Shape(layer, tuple(box), net))

    def label(self, layer, box, text):
        if text not in self.ports:
            raise LayoutError(f"{self.name}: label {text} is not a port")
        index = self.ports.index(text) + 1
        if text in PORT_USE:
            use, direction = PORT_USE[text], "bidirectional"
        elif text in self.inputs:
            use, direction = "signal", "input"
        else:
            use, direction = "signal", "output"
        self.labels.append(Label(layer, tuple(box), text, index, use, direction))

    def mcon(self, x, y, net):
        half = rules.MCON_SIZE // 2
        self.add("mcon", (x - half, y - half, x + half, y + half), net)

    def contacts(self, layer, x, y_low, y_high, net, align="centre", count=None):
        """A column of licons on x within y_low..y_high, centred or pushed to one end."""
        size = rules.LICON_SIZE
        pitch = size + rules.LICON_SPACE
        room = (y_high - y_low - size) // pitch + 1
        count = min(count or room, room)
        if count < 1:
            raise LayoutError(f"{self.name}: no room for a contact at x={x} in {y_low}..{y_high}")
        span = count * size + (count - 1) * rules.LICON_SPACE
        if align == "low":
            start = y_low
        elif align == "high":
            start = y_high - span
        else:
            start = y_low + (y_high - y_low - span) // 2
            start -= start % 5
        boxes = []
        for i in range(count):
            y = start + i * pitch
            box = (x - size // 2, y, x + size // 2, y + size)
            self.add(layer, box, net)
            boxes.append(box)
        return boxes[0][1], boxes[-1][3]

    def terminal(self, layer, x, y_low, y_high, net, align="centre", count=None, across=False):
        """Contacts on x with their li1 cover; returns the cover's box.

        The cover overlaps the end contacts by the li.5 margin along the column,
        or across it where across is set, which keeps it short near other li1.
        """
        half = rules.LICON_SIZE // 2
        first, last = self.contacts(layer, x, y_low, y_high, net, align, count)
        end = rules.LI_ENCLOSE_LICON_END
        if across:
            box = (x - half - end, first, x + half + end, last)
        else:
            box = (x - half, first - end, x + half, last + end)
        self.li(box, net)
        return box

    # TRANSISTORS
    def nfets(self, x_low, x_high, width, gates):
        """An n diffusion from x_low to x_high, width tall from the n band's bottom."""
        rules.check_nfet(width)
        if width > t.WN_MAX:
            raise rules.RuleError(f"{self.name}: nfet {width} nm is wider than the n band")
        self._diffusion("ndiff", x_low, x_high, t.NDIFF_BOTTOM, t.NDIFF_BOTTOM + width, gates, "nfet")

    def pfets(self, x_low, x_high, width, gates, bottom=None):
        """A p diffusion from x_low to x_high, width tall down from the p band's top.

        With bottom set, the diffusion rises from that edge instead, which leaves
        room above a narrow pfet for a gate contact.
        """
        rules.check_pfet(width)
        if width > t.WP_MAX:
            raise rules.RuleError(f"{self.name}: pfet {width} nm is wider than the p band")
        y_low = t.PDIFF_TOP - width if bottom is None else bottom
        if y_low < t.PDIFF_BOTTOM or y_low + width > t.PDIFF_TOP:
            raise rules.RuleError(f"{self.name}: pfet {y_low}..{y_low + width} leaves the p band")
        self._diffusion("pdiff", x_low, x_high, y_low, y_low + width, gates, "pfet")

    def _diffusion(self, layer, x_low, x_high, y_low, y_high, gates, kind):
        rules.check_diffusion_edge(min(y_low, self.height - y_high))
        if x_low < rules.DIFF_SPACE // 2 or self.width - x_high < rules.DIFF_SPACE // 2:
            raise rules.RuleError(f"{self.name}: {layer} {x_low}..{x_high} too near the cell side")
        self.add(layer, (x_low, y_low, x_high, y_high))
        for x, net in gates:
            self.devices.append((kind, x, y_high - y_low, net))

    def gate(self, x, y_low, y_high, net):
        half = rules.POLY_WIDTH // 2
        self.add("poly", (x - half, y_low, x + half, y_high), net)

    def gate_through(self, x, net, n=True, p=True):
        """A gate across the n band, the gap and the p band, ending in endcaps."""
        low = t.NDIFF_BOTTOM - rules.POLY_ENDCAP if n else t.GATE_CONTACT_Y
        high = t.PDIFF_TOP + rules.POLY_ENDCAP if p else t.GATE_CONTACT_Y
        self.gate(x, low, high, net)

    def gate_contact(self, x, y, net, pad=None):
        """A polycont at (x, y) with its poly pad and li1 cover; pad widens the poly."""
        half = rules.LICON_SIZE // 2
        self.add("polycont", (x - half, y - half, x + half, y + half), net)
        pad = pad or (
            x - half - rules.POLY_ENCLOSE_LICON,
            y - half - rules.POLY_ENCLOSE_LICON_END,
            x + half + rules.POLY_ENCLOSE_LICON,
            y + half + rules.POLY_ENCLOSE_LICON_END,
        )
        self.add("poly", pad, net)

    def gate_contact_to(self, centre, gate_x, net):
        """A polycont at centre with its poly pad reaching across to the gate on gate_x."""
        x, y = centre
        half = rules.LICON_SIZE // 2
        side = half + rules.POLY_ENCLOSE_LICON
        end = half + rules.POLY_ENCLOSE_LICON_END
        gate_half = rules.POLY_WIDTH // 2
        self.gate_contact(x, y, net, pad=(
            min(x - side, gate_x - gate_half), y - end, max(x + side, gate_x + gate_half), y + end))

    def via(self, x, y, net):
        """An mcon with its met1 cover, long along the track."""
        self.mcon(x, y, net)
        half = rules.MCON_SIZE // 2
        side = half + rules.MET1_ENCLOSE_MCON
        end = half + rules.MET1_ENCLOSE_MCON_END
        self.add("met1", (x - end, y - side, x + end, y + side), net)

    def wire(self, x0, y0, x1, y1, net):
        """A minimum-width met1 wire between two track points."""
        half = rules.MET1_WIDTH // 2
        self.add("met1", (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half), net)

    def li(self, box, net):
        self.add("li1", box, net)

    def pin(self, box, net):
        """A li1 pin area, labelled; it must hold a track crossing with room for an mcon."""
        self.add("li1", box, net)
        self.label("li1", box, net)
        if not self.track_crossings(box):
            raise LayoutError(f"{self.name}: pin {net} {box} holds no li1 track crossing")

    def track_crossings(self, box):
        x0, y0, x1, y1 = box
        half = rules.MCON_SIZE // 2
        found = []
        for i in range(self.sites):
            for k in range(2, t.TRACKS_PER_ROW):
                x, y = t.li_track_x(i), t.track_y(k)
                if x0 <= x - half and x + half <= x1 and y0 <= y - half and y + half <= y1:
                    found.append((x, y))
        return found

    # VIEWS
    def boxes(self, layer, net=None):
        return [s.box for s in self.shapes if s.layer == layer and (net is None or s.net == net)]


def property_boxes(boxes):
    """Boxes in nm as a Magic property value, in Magic units."""
    return " ".join(" ".join(str(to_units(v)) for v in box) for box in boxes)
