"""The shared drawing of one diffusion strip of gate fingers, used by every MOS primitive.

Each gate net has a contacted row above the strip that ends in a met1 pad at the left,
and each contacted region is routed by its net to a bus or into its own gate row. The
dummy finger at each end takes the net of the region beside it and is thereby shorted;
a MOS capacitor's strip has none.
"""

from dataclasses import dataclass, field, replace

from sunlay.layout.draw import contact_row, cut, snap_down
from sunlay.tech import sky130
from sunlay.tech.sky130 import rule

REGION = rule("licon.1") + 2 * 60
BUS = 300
ROW_FIRST = 390
ROW_PITCH = 560
DOWN_GAP = 600
PAD = (320, 290)
PAD_RIGHT = -300
DUMMY_CONTACT = (-420, -250)
DUMMY_POLY = (-500, -170)
VIA = 150
VIA_M1 = 55
VIA_M1_END = 85
BUS_LEAST = 400
OVER_HALF = 170


@dataclass(frozen=True)
class StripSpec:
    kind: str  # "n" or "p"
    finger: int  # finger width, nm
    length: int  # gate length, nm
    gates: tuple  # net of each active gate, left to right
    regions: tuple  # net of each region between and beside them, None for uncontacted
    rows: tuple  # gate nets, nearest row first
    routes: dict = field(default_factory=dict)  # net: "up", "down", "over" or "gate"
    up_gap: int = 0  # least distance from the strip to the up bus, 0 for just above the rows
    down_gap: int = DOWN_GAP
    lengths: tuple = ()  # gate length of each active gate where they differ, nm
    balanced: bool = False  # down bus as far below the strip as the up bus is above, and as long
    pad_step: int = 0  # each row's gate pad this much further left than the row below
    region: int = REGION  # length of a source or drain region along the strip, nm
    dummies: bool = True  # a shorted dummy finger at each end


@dataclass
class StripLayout:
    pins: dict  # net: (label layer, x, y)
    buses: dict  # net: met1 or met2 box reaching that net
    diff: tuple
    width: int


def check(spec):
    nf = len(spec.gates)
    if spec.region < REGION or spec.region % sky130.GRID:
        raise ValueError(
            f"licon.11: a region of {spec.region} nm cannot hold a licon with "
            f"{rule('licon.11')} nm to each gate and poly.7 beside it, the least is {REGION} nm")
    if spec.lengths and len(spec.lengths) != nf:
        raise ValueError(f"strip: {nf} gates need {nf} lengths, got {len(spec.lengths)}")
    if len(spec.regions) != nf + 1:
        raise ValueError(f"strip: {nf} gates need {nf + 1} regions, got {len(spec.regions)}")
    if set(spec.rows) != set(spec.gates) or len(set(spec.rows)) != len(spec.rows):
        raise ValueError(f"strip: rows {spec.rows} must name each gate net once")
    for end in (spec.regions[0], spec.regions[-1]):
        if end is None:
            raise ValueError("strip: an end region must be contacted, its dummy takes its net")
    routes = {}
    for net in dict.fromkeys(n for n in spec.regions if n is not None):
        route = spec.routes.get(net)
        if route not in ("up", "down", "over", "gate"):
            raise ValueError(f"routing: net {net!r} has no route up, down, over or gate")
        if route == "gate" and (net not in spec.rows or spec.rows.index(net) != 0):
            raise ValueError(f"routing: diode net {net!r} must be the gate row nearest the strip")
        routes.setdefault(route, []).append(net)
    for route in ("up", "down", "over"):
        if len(routes.get(route, [])) > 1:
            raise ValueError(f"routing: only one net can go {route}, got {routes[route]}")
    return routes


class _Strip:
    """One strip being drawn at (x0, y0), with the positions that its steps share."""

    def __init__(self, cell, spec, x0, y0):
        self.cell, self.spec, self.x0, self.y0 = cell, spec, x0, y0
        self.nf = len(spec.gates)
        self.first = 1 if spec.dummies else 0
        ends = [spec.regions[0]], [spec.regions[-1]]
        active = list(spec.lengths) or [spec.length] * self.nf
        if spec.dummies:
            self.nets = ends[0] + list(spec.regions) + ends[1]
            self.lengths = active[:1] + active + active[-1:]
        else:
            self.nets = list(spec.regions)
            self.lengths = active
        self.count = len(self.nets)
        self.region_x = [0]
        for gate_length in self.lengths:
            self.region_x.append(self.region_x[-1] + spec.region + gate_length)
        self.width = self.region_x[-1] + spec.region
        self.gate_x = [self.region_x[j] + spec.region for j in range(self.count - 1)]
        self.row_y = {net: spec.finger + ROW_FIRST + r * ROW_PITCH for r, net in enumerate(spec.rows)}
        self.top_row = spec.finger + ROW_FIRST + (len(spec.rows) - 1) * ROW_PITCH + rule("licon.1")
        self.pins, self.buses = {}, {}
        self.columns = {}

    def box(self, name, x1, y1, x2, y2):
        return self.cell.rect(name, self.x0 + x1, self.y0 + y1, self.x0 + x2, self.y0 + y2)

    def cut(self, name, x, y):
        cut(self.cell, name, self.x0 + x, self.y0 + y)

    def active(self):
        spec, finger = self.spec, self.spec.finger
        self.box("diff", 0, 0, self.width, finger)
        grow = rule("nsd.5a")
        self.box("nsdm" if spec.kind == "n" else "psdm", -grow, -grow, self.width + grow, finger + grow)
        if spec.kind == "p":
            well = rule("difftap.8")
            self.box("nwell", -well, -well, self.width + well, finger + well)

    def gate_rows(self):
        """Each gate net's poly row with its contacts, li1 run and met1 pad; returns the
        outermost row contacts, which the npc covers."""
        spec, lengths, first = self.spec, self.lengths, self.first
        least = rule("licon.1") + 2 * rule("licon.8a")
        row_cuts = []
        for r, net in enumerate(spec.rows):
            y = self.row_y[net]
            low, high = y - rule("licon.8"), y + rule("licon.1") + rule("licon.8")
            active = [a for a in range(self.nf) if spec.gates[a] == net]
            for a in active:
                x = self.gate_x[a + first]
                self.box("poly", x, -rule("poly.8"), x + lengths[a + first], low)
            # Cut every row but the top one between its runs of adjacent fingers, where
            # higher rows pass through.
            last_row = r == len(spec.rows) - 1
            runs = []
            for a in active:
                if runs and (last_row or runs[-1][-1] == a - 1):
                    runs[-1].append(a)
                else:
                    runs.append([a])
            cuts = []
            for run in runs:
                x1 = self.gate_x[run[0] + first]
                x2 = self.gate_x[run[-1] + first] + lengths[run[-1] + first]
                if x2 - x1 < least:
                    extra = (least - (x2 - x1) + 1) // 2
                    extra += (-extra) % sky130.GRID
                    beside = [spec.gates[a] for a in (run[0] - 1, run[-1] + 1) if 0 <= a < self.nf]
                    higher = any(spec.rows.index(other) > r for other in beside)
                    if extra > spec.region - rule("poly.2") and higher:
                        raise ValueError(
                            f"poly.2: a lone {(x2 - x1) / 1000} um gate in row {net!r} cannot be "
                            f"widened to hold its contact")
                    x1, x2 = x1 - extra, x2 + extra
                self.box("poly", x1, low, x2, high)
                for offset in contact_row(x2 - x1, rule("licon.1"), rule("ct.2"), rule("licon.8a")):
                    cuts.append(x1 + offset)
                    self.cut("licon1", x1 + offset, y)
            row_cuts += [cuts[0], cuts[-1]]
            self.row_pad(r, net, y, cuts[-1] + rule("licon.1") + rule("li.5"))
        return row_cuts

    def row_pad(self, r, net, y, right):
        """The row's li1 run to its met1 pad at the left, and the pad's pin."""
        pad_right = PAD_RIGHT - r * self.spec.pad_step
        pad_x1 = pad_right - PAD[0]
        self.box("li1", pad_x1 + 30, y, right, y + rule("licon.1"))
        mcon_x = snap_down(pad_x1 + (PAD[0] - rule("ct.1")) // 2)
        self.cut("mcon", mcon_x, y)
        pad_y1 = snap_down(y - (PAD[1] - rule("licon.1")) // 2)
        self.buses[net] = self.box("met1", pad_x1, pad_y1, pad_right, pad_y1 + PAD[1])
        self.pins[net] = ("met1.label", self.x0 + (pad_x1 + pad_right) // 2,
                          self.y0 + pad_y1 + PAD[1] // 2)

    def row_npc(self, row_cuts):
        # one npc over all rows, because the rows sit closer than npc.2
        npc = rule("npc.enclosure")
        self.box("npc", min(row_cuts) - npc, self.row_y[self.spec.rows[0]] - npc,
                 max(row_cuts) + rule("licon.1") + npc, self.top_row + npc)

    def region_columns(self):
        """Each contacted region's licon column, li1 and met1 towards its route."""
        spec, finger = self.spec, self.spec.finger
        rows = contact_row(finger, rule("licon.1"), rule("ct.2"), rule("licon.5c"))
        if not rows:
            raise ValueError(f"difftap.2: finger width {finger / 1000} um holds no contact")
        low, high = rows[0], rows[-1] + rule("licon.1")
        up_y = max(self.top_row + 360, finger + spec.up_gap)
        self.up_bus = (up_y, up_y + BUS)
        down_gap = self.up_bus[0] - finger if spec.balanced else spec.down_gap
        self.down_bus = (-down_gap - BUS, -down_gap)
        self.middle = snap_down(finger // 2 - VIA // 2)
        dummy_ends = (0, 1, self.count - 2, self.count - 1) if spec.dummies else ()
        for index, net in enumerate(self.nets):
            if net is None:
                continue
            x = self.region_x[index] + (spec.region - rule("licon.1")) // 2
            self.columns[index] = x
            route = spec.routes[net]
            for y in rows:
                self.cut("licon1", x, y)
                if route != "gate":
                    self.cut("mcon", x, y)
            li_low, li_high = low - rule("li.5"), high + rule("li.5")
            if index in dummy_ends:
                li_low = DUMMY_CONTACT[0]
            if route == "gate":
                li_high = self.row_y[net] + rule("licon.1")
            self.box("li1", x, li_low, x + rule("licon.1"), li_high)
            if route != "gate":
                self.column_metal(x, route, low, high)

    def column_metal(self, x, route, low, high):
        enclosure = rule("m1.4")
        x1, x2 = x - enclosure, x + rule("ct.1") + enclosure
        if route == "up":
            self.box("met1", x1, low - rule("m1.5"), x2, self.up_bus[0])
        elif route == "down":
            self.box("met1", x1, self.down_bus[1], x2, high + rule("m1.5"))
        else:
            side = (VIA + 2 * VIA_M1 - (x2 - x1)) // 2
            side += side % sky130.GRID
            # Make the pad tall enough for via.5a above and below the via and for m1.6.
            reach = max(VIA // 2 + VIA_M1_END, OVER_HALF)
            centre = self.middle + VIA // 2
            self.box("met1", x1 - side, min(low - rule("m1.5"), centre - reach),
                     x2 + side, max(high + rule("m1.5"), centre + reach))
            via_x = x + (rule("ct.1") - VIA) // 2
            self.box("via", via_x, self.middle, via_x + VIA, self.middle + VIA)

    def net_buses(self):
        spec, columns, nets = self.spec, self.columns, self.nets
        vertical = [columns[i] for i in columns if spec.routes[nets[i]] in ("up", "down")]
        for net in dict.fromkeys(n for n in nets if n is not None):
            route = spec.routes[net]
            xs = [columns[i] for i in columns if nets[i] == net]
            if spec.balanced and route in ("up", "down"):
                xs = [min(vertical), max(vertical)]
            x1 = xs[0] - rule("m1.4")
            x2 = max(xs[-1] + rule("ct.1") + rule("m1.4"), x1 + BUS_LEAST)
            if route in ("up", "down"):
                y1, y2 = self.up_bus if route == "up" else self.down_bus
                self.buses[net] = self.box("met1", x1, y1, x2, y2)
                self.pins[net] = ("met1.label", self.x0 + (x1 + x2) // 2, self.y0 + (y1 + y2) // 2)
            elif route == "over":
                half = VIA // 2 + VIA_M1
                y1, y2 = self.middle + VIA // 2 - half, self.middle + VIA // 2 + half
                x1 = xs[0] + (rule("ct.1") - VIA) // 2 - VIA_M1_END
                x2 = max(xs[-1] + (rule("ct.1") + VIA) // 2 + VIA_M1_END, x1 + BUS_LEAST)
                self.buses[net] = self.box("met2", x1, y1, x2, y2)
                self.pins[net] = ("met2.label", self.x0 + (x1 + x2) // 2, self.y0 + (y1 + y2) // 2)

    def end_dummies(self):
        """Each end dummy's poly, its contact below the strip and the li1 that shorts it
        to the region beside it."""
        finger, count, columns = self.spec.finger, self.count, self.columns
        npc = rule("npc.enclosure")
        for gate_index, outer, inner in ((0, 0, 1), (count - 2, count - 1, count - 2)):
            x = self.gate_x[gate_index]
            length = self.lengths[gate_index]
            self.box("poly", x, DUMMY_POLY[1], x + length, finger + rule("poly.8"))
            centre = x + length // 2
            half = max(length, rule("licon.1") + 2 * rule("licon.8")) // 2
            x1 = snap_down(centre - half)
            x2 = x1 + 2 * half + (2 * half) % sky130.GRID
            x1, x2 = min(x1, x), max(x2, x + length)
            self.box("poly", x1, DUMMY_POLY[0], x2, DUMMY_POLY[1])
            licon_x = snap_down(centre - rule("licon.1") // 2)
            self.cut("licon1", licon_x, DUMMY_CONTACT[0])
            self.box("npc", licon_x - npc, DUMMY_CONTACT[0] - npc, licon_x + rule("licon.1") + npc,
                     DUMMY_CONTACT[1] + npc)
            left = min(columns[outer], columns[inner])
            right = max(columns[outer], columns[inner]) + rule("licon.1")
            self.box("li1", left, DUMMY_CONTACT[0], right, DUMMY_CONTACT[1])


def draw_strip(cell, spec, x0=0, y0=0):
    check(spec)
    strip = _Strip(cell, spec, x0, y0)
    strip.active()
    strip.row_npc(strip.gate_rows())
    strip.region_columns()
    strip.net_buses()
    if spec.dummies:
        strip.end_dummies()
    return StripLayout(strip.pins, strip.buses, (x0, y0, x0 + strip.width, y0 + spec.finger),
                       strip.width)


def renamed(spec, nets):
    """The same strip with its nets renamed by the mapping nets; a net not named keeps its
    name. Two nets that meet under one name must not need two routes."""
    def name(net):
        return None if net is None else nets.get(net, net)

    routes = {}
    for net, route in spec.routes.items():
        if routes.setdefault(name(net), route) != route:
            raise ValueError(f"routing: nets renamed to {name(net)!r} need routes "
                             f"{routes[name(net)]} and {route}")
    rows = tuple(dict.fromkeys(name(net) for net in spec.rows))
    if len(rows) != len(spec.rows):
        raise ValueError(f"strip: gate rows {spec.rows} would merge under {rows}")
    return replace(spec, gates=tuple(name(n) for n in spec.gates),
                   regions=tuple(name(n) for n in spec.regions), rows=rows, routes=routes)
