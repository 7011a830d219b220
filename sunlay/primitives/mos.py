"""One MOS device in fingers on a single diffusion strip, with a dummy finger at each end.

Gates run vertically and join in a poly bar above the strip, which is contacted along
its length and carried on li1 to a met1 gate pad at the left. Source columns drop on
met1 to a source bus below the strip and drain columns rise to a drain bus above it.
Each dummy takes the net of the strip end it sits against on all three terminals, so
it is shorted and LVS drops it; with an even finger count that net is the source.
"""

from dataclasses import dataclass

from sunlay.circuit import Circuit
from sunlay.layout.draw import Cell, contact_row, cut, new_layout, snap_down
from sunlay.tech import sky130
from sunlay.tech.sky130 import rule, to_nm

# source or drain region between two gates: one licon column with licon.11 to each gate
REGION = rule("licon.1") + 2 * 60
BUS = 300
SOURCE_GAP = 600
DRAIN_GAP = 750
GATE_PAD = (320, 290)
# the gate contacts sit high enough that the poly bar keeps poly.2 from the dummy gates
# even where a short bar has to be widened to hold one contact
GATE_CONTACT = 390


@dataclass(frozen=True)
class MosParams:
    model: str = "nfet_01v8"
    w: float = 4.0
    l: float = 1.0
    nf: int = 4
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        if self.model not in sky130.DEVICES:
            raise ValueError(f"device: unknown device {self.model!r}")
        if not isinstance(self.nf, int) or self.nf < 1:
            raise ValueError(f"fingers: nf = {self.nf!r}, at least one finger is needed")
        length = to_nm(self.l)
        if length < rule("poly.1a"):
            raise ValueError(f"poly.1a: L = {self.l} um is under {rule('poly.1a') / 1000} um")
        total = round(self.w * 1000)
        if total % self.nf or (total // self.nf) % sky130.GRID:
            raise ValueError(f"grid: W/nf = {self.w}/{self.nf} um is off the 5 nm grid")
        finger = total // self.nf
        if finger < rule("difftap.2"):
            raise ValueError(
                f"difftap.2: finger width W/nf = {finger / 1000} um is under "
                f"{rule('difftap.2') / 1000} um")
        return finger, length

    @property
    def kind(self):
        return sky130.DEVICES[self.model]["type"]


def circuit(params, name, nets=("d", "g", "s", "b"), device="M1"):
    params.validate()
    d, g, s, b = nets
    result = Circuit(name, ports=list(dict.fromkeys(nets)))
    result.add(device, params.model, params.w, params.l, params.nf, d, g, s, b)
    return result


class MosLayout:
    """The drawn device and the places where its nets can be reached on met1."""

    def __init__(self, cell, pins, diff):
        self.cell = cell
        self.pins = pins
        self.diff = diff


def region_nets(nf):
    """Net of each diffusion region, from the outer left dummy region to the outer right."""
    inner = ["s" if k % 2 == 0 else "d" for k in range(nf + 1)]
    return [inner[0]] + inner + [inner[-1]]


def draw(params, layout, name):
    finger, length = params.validate()
    cell = Cell(layout, name)
    pitch = REGION + length
    regions = params.nf + 3
    nets = region_nets(params.nf)
    width = regions * REGION + (regions - 1) * length

    cell.rect("diff", 0, 0, width, finger)
    implant = "nsdm" if params.kind == "n" else "psdm"
    grow = rule("nsd.5a")
    cell.rect(implant, -grow, -grow, width + grow, finger + grow)
    if params.kind == "p":
        well = rule("difftap.8")
        cell.rect("nwell", -well, -well, width + well, finger + well)

    # source and drain columns
    rows = contact_row(finger, rule("licon.1"), rule("ct.2"), rule("licon.5c"))
    if not rows:
        raise ValueError(f"difftap.2: finger width {finger / 1000} um holds no contact")
    low, high = rows[0], rows[-1] + rule("licon.1")
    columns = {}
    for index in range(regions):
        x = index * pitch + (REGION - rule("licon.1")) // 2
        columns[index] = x
        for y in rows:
            cut(cell, "licon1", x, y)
            cut(cell, "mcon", x, y)
    source_bus = (-SOURCE_GAP - BUS, -SOURCE_GAP)
    drain_bus = (finger + DRAIN_GAP, finger + DRAIN_GAP + BUS)
    for index, x in columns.items():
        li_low = low - rule("li.5")
        if index in (0, 1, regions - 2, regions - 1):
            li_low = -420
        cell.rect("li1", x, li_low, x + rule("licon.1"), high + rule("li.5"))
        enclosure = rule("m1.4")
        x1, x2 = x - enclosure, x + rule("ct.1") + enclosure
        if nets[index] == "s":
            cell.rect("met1", x1, source_bus[1], x2, high + rule("m1.5"))
        else:
            cell.rect("met1", x1, low - rule("m1.5"), x2, drain_bus[0])

    for net, (y1, y2) in (("s", source_bus), ("d", drain_bus)):
        xs = [columns[i] for i in range(regions) if nets[i] == net]
        cell.rect("met1", xs[0] - rule("m1.4"), y1, xs[-1] + rule("ct.1") + rule("m1.4"), y2)

    # gates and the poly bar
    contact_y = finger + GATE_CONTACT
    bar_low = contact_y - rule("licon.8")
    bar_high = contact_y + rule("licon.1") + rule("licon.8")
    gates = [index * pitch + REGION for index in range(regions - 1)]
    for x in gates[1:-1]:
        cell.rect("poly", x, -rule("poly.8"), x + length, bar_low)
    bar_x1, bar_x2 = gates[1], gates[-2] + length
    least = rule("licon.1") + 2 * rule("licon.8a")
    if bar_x2 - bar_x1 < least:
        extra = snap_down((least - (bar_x2 - bar_x1) + 2 * sky130.GRID - 1) // 2)
        bar_x1, bar_x2 = bar_x1 - extra, bar_x2 + extra
        while bar_x2 - bar_x1 < least:
            bar_x1, bar_x2 = bar_x1 - sky130.GRID, bar_x2 + sky130.GRID
    cell.rect("poly", bar_x1, bar_low, bar_x2, bar_high)
    offsets = contact_row(bar_x2 - bar_x1, rule("licon.1"), rule("ct.2"), rule("licon.8a"))
    for offset in offsets:
        cut(cell, "licon1", bar_x1 + offset, contact_y)
    first = bar_x1 + offsets[0]
    last = bar_x1 + offsets[-1] + rule("licon.1")
    npc = rule("npc.enclosure")
    cell.rect("npc", first - npc, contact_y - npc, last + npc, contact_y + rule("licon.1") + npc)

    # gate on li1 to a met1 pad left of the strip
    pad_x2 = -300
    pad_x1 = pad_x2 - GATE_PAD[0]
    pad_y1 = contact_y - (GATE_PAD[1] - rule("licon.1")) // 2
    pad_y1 = snap_down(pad_y1)
    cell.rect("li1", pad_x1 + 30, contact_y, last + rule("li.5"), contact_y + rule("licon.1"))
    mcon_x = pad_x1 + (GATE_PAD[0] - rule("ct.1")) // 2
    mcon_x = snap_down(mcon_x)
    cut(cell, "mcon", mcon_x, contact_y)
    cell.rect("met1", pad_x1, pad_y1, pad_x2, pad_y1 + GATE_PAD[1])

    # end dummies, contacted below the strip and tied to their end region
    pad_low, pad_high = -500, -170
    for gate_index, outer, inner in ((0, 0, 1), (regions - 2, regions - 1, regions - 2)):
        x = gates[gate_index]
        cell.rect("poly", x, pad_high, x + length, finger + rule("poly.8"))
        centre = x + length // 2
        half = max(length, rule("licon.1") + 2 * rule("licon.8")) // 2
        x1 = snap_down(centre - half)
        x2 = x1 + 2 * half + (2 * half) % sky130.GRID
        x1, x2 = min(x1, x), max(x2, x + length)
        cell.rect("poly", x1, pad_low, x2, pad_high)
        licon_x = snap_down(centre - rule("licon.1") // 2)
        cut(cell, "licon1", licon_x, -420)
        cell.rect("npc", licon_x - npc, -420 - npc, licon_x + rule("licon.1") + npc, -250 + npc)
        left = min(columns[outer], columns[inner])
        right = max(columns[outer], columns[inner]) + rule("licon.1")
        cell.rect("li1", left, -420, right, -250)

    xs_s = [columns[i] for i in range(regions) if nets[i] == "s"]
    xs_d = [columns[i] for i in range(regions) if nets[i] == "d"]
    pins = {
        "s": ((xs_s[0] + xs_s[-1]) // 2 + 100, sum(source_bus) // 2),
        "d": ((xs_d[0] + xs_d[-1]) // 2 + 100, sum(drain_bus) // 2),
        "g": ((pad_x1 + pad_x2) // 2, pad_y1 + GATE_PAD[1] // 2),
    }
    return MosLayout(cell, pins, (0, 0, width, finger))


def layout(params, name):
    params.validate()
    drawing = new_layout()
    return draw(params, drawing, name)
