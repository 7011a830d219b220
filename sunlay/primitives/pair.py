"""Two matched devices A and B in common centroid, sharing their source."""

from dataclasses import dataclass

from sunlay.circuit import Circuit
from sunlay.layout.draw import Cell, new_layout
from sunlay.layout.route import via1
from sunlay.primitives import rings
from sunlay.primitives.strip import StripSpec, draw_strip
from sunlay.tech import sky130

PATTERNS = ("abba", "abba_baab")
PORTS = ["da", "db", "ga", "gb", "s", "b"]
PAD_STEP = 600
ROW_GAP = 400  # between the facing buses of the two rows
RISER = 260  # met2 width of a riser, holding a via1 with its enclosure


@dataclass(frozen=True)
class PairParams:
    model: str = "nfet_01v8"
    w: float = 2.0  # each device
    l: float = 1.0
    nf: int = 4  # fingers of each device
    pattern: str = "abba"
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        sky130.check_model(self.model)
        if self.pattern not in PATTERNS:
            raise ValueError(f"pattern: unknown pattern {self.pattern!r}, not one of {PATTERNS}")
        if not isinstance(self.nf, int) or self.nf < 1:
            raise ValueError(f"fingers: nf = {self.nf!r}, at least one finger is needed")
        step = 2 if self.pattern == "abba" else 4
        if self.nf % step:
            raise ValueError(f"fingers: pattern {self.pattern} needs nf a multiple of {step}, got {self.nf}")
        finger = sky130.check_fingers(self.w, self.nf)
        return finger, sky130.check_length(self.l)

    @property
    def kind(self):
        return sky130.DEVICES[self.model]["type"]


def circuit(params, name):
    params.validate()
    result = Circuit(name, ports=list(PORTS))
    for letter in "ab":
        result.add(f"M{letter}", params.model, params.w, params.l, params.nf,
                   f"d{letter}", f"g{letter}", "s", "b")
    return result


def regions(gates):
    """Drain or source of each region between the fingers, sources shared by A and B.
    Two fingers that meet in a drain region must belong to the same device."""
    nf = len(gates)
    for start in (0, 1):  # ends in sources, then in drains
        owners = []
        for k in range(nf + 1):
            if (k + start) % 2 == 0:
                owners.append("s")
                continue
            near = {gates[i] for i in (k - 1, k) if 0 <= i < nf}
            if len(near) != 1:
                break
            owners.append("d" + near.pop()[1])
        else:
            return tuple(owners)
    raise ValueError(f"pattern: fingers {gates} cannot share drains within one device")


def strip_spec(params, letters, finger, length):
    per = params.nf // 2 if params.pattern == "abba" else params.nf // 4
    gates = tuple(f"g{letter}" for letter in letters for _ in range(per))
    nets = regions(gates)
    down = "db" if "db" in nets and letters[0] == "a" else "da"
    up = "da" if down == "db" else "db"
    routes = {up: "up", down: "down", "s": "over"}
    return StripSpec(
        kind=params.kind, finger=finger, length=length, gates=gates, regions=nets,
        rows=("ga", "gb"), routes=routes, balanced=True, pad_step=PAD_STEP)


def draw(params, name):
    finger, length = params.validate()
    result = circuit(params, name)
    layout = new_layout()
    top = Cell(layout, name)
    if params.pattern == "abba":
        strip = draw_strip(top, strip_spec(params, "abba", finger, length))
        for net, (label, x, y) in strip.pins.items():
            top.label(net, x, y, label)
    else:
        two_rows(top, params, finger, length)

    ring = rings.RingParams("substrate" if params.kind == "n" else "nwell")
    inner = top.bbox("diff", "poly", "li1", "met1", "met2", "nsdm", "psdm")
    _, body = rings.draw(top, ring, inner)
    top.label("b", *body)
    return result, top


def two_rows(top, params, finger, length):
    upper_spec = strip_spec(params, "abba", finger, length)
    lower_spec = strip_spec(params, "baab", finger, length)
    upper = draw_strip(top, upper_spec)
    lower_cell = Cell(top.layout, top.name + "_lower")
    lower = draw_strip(lower_cell, lower_spec)

    # Mirror the lower row below the upper one, so that both gate rows face outwards and
    # the two down buses face each other.
    facing_upper = upper.buses["db"][1]
    facing_lower = lower.buses["da"][1]  # mirroring puts this lower edge at -y
    dy = facing_upper - ROW_GAP + facing_lower
    dy -= dy % sky130.GRID
    top.place(lower_cell, 0, dy, mirror=True)
    top.cell.flatten(-1, True)

    def moved(box):
        x1, y1, x2, y2 = box
        return (x1, dy - y2, x2, dy - y1)

    lower_buses = {net: moved(box) for net, box in lower.buses.items()}
    width = upper.width

    # drain risers, B left and A right, equally far out
    reach = 2 * PAD_STEP + 700
    left, right = -reach, width + reach
    for net, x, outer, inner in (("da", right, upper.buses["da"], lower_buses["da"]),
                                 ("db", left, lower_buses["db"], upper.buses["db"])):
        for box in (outer, inner):
            x1, y1, x2, y2 = box
            top.rect("met1", min(x1, x - RISER // 2), y1, max(x2, x + RISER // 2), y2)
        ys = [(outer[1] + outer[3]) // 2, (inner[1] + inner[3]) // 2]
        for y in ys:
            via1(top, x, y)
        top.rect("met2", x - RISER // 2, min(ys) - RISER // 2, x + RISER // 2, max(ys) + RISER // 2)

    # gate and source risers
    for net in ("ga", "gb"):
        a, b = upper.buses[net], lower_buses[net]
        x = (a[0] + a[2]) // 2
        ys = [(a[1] + a[3]) // 2, (b[1] + b[3]) // 2]
        for y in ys:
            via1(top, x, y)
        top.rect("met2", x - RISER // 2, min(ys), x + RISER // 2, max(ys))
    a, b = upper.buses["s"], lower_buses["s"]
    x = (a[0] + a[2]) // 2
    x -= x % sky130.GRID
    top.rect("met2", x - RISER // 2, b[1], x + RISER // 2, a[3])

    for net, (label, x, y) in upper.pins.items():
        top.label(net, x, y, label)
