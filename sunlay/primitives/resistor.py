"""A ladder of 0.35 um xhigh_po legs side by side, joined in series on li1.

Each leg is a vertical poly stripe with a contacted head at each end. Leg k runs up when k
is even and down when it is odd, so boundary k (between legs k - 1 and k) lies at the top
for odd k and at the bottom for even k. Chosen boundaries, both ends among them, get a
met1 pad. A dummy leg at each end has both heads tied to the substrate ring.
"""

from dataclasses import dataclass

from sunlay.circuit import Circuit
from sunlay.layout.draw import Cell, cut, new_layout
from sunlay.primitives import rings
from sunlay.tech import sky130
from sunlay.tech.sky130 import rule

# The kit's model takes l from contact edge to contact edge, which is the resistor
# marker's length. The marker reaches this far into each head (Magic's extraction adds
# the same back as l = l + 0.16).
MARKER_INTO_HEAD = 80
# least l, as the kit's Magic generator has it for the 0.35 um xhigh_po
LEAST_L = 500
PAD_WIDTH = rule("ct.1") + 2 * rule("m1.5")
PAD_HEIGHT = 580
TIE_HEIGHT = 350


@dataclass(frozen=True)
class ResistorParams:
    l: float = 10.0  # length of each leg, contact edge to contact edge, um
    legs: int = 4
    taps: tuple = (("a", 0), ("b", 4))  # (net, boundary) of each met1 pad
    body: str = "sub"  # net of the substrate under the ladder and of its ring
    model: str = "res_xhigh_po_0p35"
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        sky130.check_resistor(self.model)
        length = sky130.to_nm(self.l)
        if length < LEAST_L:
            raise ValueError(f"resistor: l = {self.l} um is under the kit generator's least "
                             f"{LEAST_L / 1000} um")
        if not isinstance(self.legs, int) or self.legs < 1:
            raise ValueError(f"resistor: legs = {self.legs!r}, at least one leg is needed")
        names = [name for name, _ in self.taps]
        boundaries = [boundary for _, boundary in self.taps]
        if len(set(names)) != len(names) or len(set(boundaries)) != len(boundaries):
            raise ValueError(f"resistor: taps {self.taps} name a net or a boundary twice")
        for name, boundary in self.taps:
            if not isinstance(boundary, int) or not 0 <= boundary <= self.legs:
                raise ValueError(f"resistor: tap {name!r} at boundary {boundary!r} lies outside "
                                 f"0 to {self.legs}")
        if 0 not in boundaries or self.legs not in boundaries:
            raise ValueError(f"resistor: both ends (boundaries 0 and {self.legs}) need a tap")
        inner = {inner_net(k) for k in range(self.legs + 1)}
        clash = [name for name in names + [self.body] if name in inner]
        if self.body in names or clash:
            raise ValueError(f"resistor: net names {sorted(set(clash) | {self.body} & set(names))} "
                             f"clash with the body or the inner nets")
        return length

    def net(self, boundary):
        return dict((b, n) for n, b in self.taps).get(boundary, inner_net(boundary))


def inner_net(boundary):
    return f"mid{boundary}"


def circuit(params, name):
    params.validate()
    ports = [n for n, _ in sorted(params.taps, key=lambda tap: tap[1])] + [params.body]
    result = Circuit(name, ports=ports)
    for k in range(params.legs):
        result.add_resistor(f"R{k}", params.model, params.l, params.net(k), params.net(k + 1),
                            params.body)
    return result


@dataclass
class Ladder:
    pins: dict  # net: (label layer, x, y)
    dummy_heads: list  # li1 boxes of the dummies' heads
    box: tuple  # poly, li1 and met1 extent


class _Drawing:
    """The ladder's shapes, legs at x = position * pitch for positions 0 (dummy) to
    legs + 1 (dummy), bodies from y = 0 up."""

    def __init__(self, cell, params):
        self.cell, self.params = cell, params
        self.width = round(sky130.RESISTORS[params.model]["w"] * 1000)
        self.pitch = self.width + rule("poly.2")
        self.body = params.validate() - 2 * MARKER_INTO_HEAD
        self.head = rule("xpc.extend")
        self.positions = params.legs + 2

    def heads(self, position):
        """The bottom and top head boxes of the stripe at a position."""
        x = position * self.pitch
        return ((x, -self.head, x + self.width, 0),
                (x, self.body, x + self.width, self.body + self.head))

    def stripes(self):
        slot = rule("licon.1b")
        inset = (self.width - slot) // 2
        for position in range(self.positions):
            x = position * self.pitch
            self.cell.rect("poly", x, -self.head, x + self.width, self.body + self.head)
            self.cell.rect("poly.res", x, -MARKER_INTO_HEAD, x + self.width,
                           self.body + MARKER_INTO_HEAD)
            for x1, y1, x2, y2 in self.heads(position):
                self.cell.rect("licon1", x1 + inset, y1 + rule("li.5"), x2 - inset, y2 - rule("li.5"))
                self.cell.rect("li1", x1, y1, x2, y2)

    def implants(self):
        x2 = self.positions * self.pitch - rule("poly.2")
        y1, y2 = -self.head, self.body + self.head
        for name, grow in (("urpm", rule("urpm.enclosure")), ("npc", rule("npc.poly_res")),
                           ("psdm", rule("psdm.poly_res"))):
            self.cell.rect(name, -grow, y1 - grow, x2 + grow, y2 + grow)

    def boundary_box(self, k):
        """The li1 at boundary k: a bridge between two heads, or an end's own head."""
        top = k % 2 == 1
        left = self.heads(k)[1 if top else 0] if k > 0 else None
        right = self.heads(k + 1)[1 if top else 0] if k < self.params.legs else None
        if left and right:
            return (left[0], left[1], right[2], right[3])
        return left or right

    def series(self):
        for k in range(1, self.params.legs):
            self.cell.rect("li1", *self.boundary_box(k))

    def pads(self):
        pins = {}
        for name, k in self.params.taps:
            x1, y1, x2, y2 = self.boundary_box(k)
            centre_x = (x1 + x2) // 2
            centre_x -= centre_x % sky130.GRID
            centre_y = (y1 + y2) // 2
            centre_y -= centre_y % sky130.GRID
            mcon = centre_x - rule("ct.1") // 2
            mcon -= mcon % sky130.GRID
            cut(self.cell, "mcon", mcon, centre_y - rule("ct.1") // 2)
            px = mcon - rule("m1.5")
            py = centre_y - PAD_HEIGHT // 2
            self.cell.rect("met1", px, py, px + PAD_WIDTH, py + PAD_HEIGHT)
            pins[name] = ("met1.label", px + PAD_WIDTH // 2, centre_y)
        return pins

    def draw(self):
        self.stripes()
        self.implants()
        self.series()
        pins = self.pads()
        dummies = [self.heads(0), self.heads(self.positions - 1)]
        box = (0, -self.head, self.positions * self.pitch - rule("poly.2"), self.body + self.head)
        return Ladder(pins, [head for pair in dummies for head in pair], box)


def draw_ladder(cell, params):
    return _Drawing(cell, params).draw()


def draw(params, name):
    """The ladder in a substrate ring on the body net, with the dummies tied to the ring."""
    result = circuit(params, name)
    top = Cell(new_layout(), name)
    ladder = draw_ladder(top, params)
    ring = rings.RingParams("substrate", clearance=rule("poly.9"))
    outer, at = rings.draw(top, ring, ladder.box)
    # one psdm over the ring and the ladder, closing the gap under psdm.2 between them
    grow = rule("nsd.5a")
    top.rect("psdm", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)

    # dummy heads to the ring on li1
    for x1, y1, x2, y2 in ladder.dummy_heads:
        middle = (y1 + y2) // 2
        middle -= middle % sky130.GRID
        band = (middle - TIE_HEIGHT // 2, middle + TIE_HEIGHT // 2)
        if x1 == ladder.box[0]:
            top.rect("li1", outer[0], band[0], x2, band[1])
        else:
            top.rect("li1", x1, band[0], outer[2], band[1])

    for net, (layer, x, y) in ladder.pins.items():
        top.label(net, x, y, layer)
    top.label(params.body, *at)
    return result, top
