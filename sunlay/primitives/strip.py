"""The shared drawing of one diffusion strip of gate fingers, used by every MOS primitive.

Each gate net has a contacted row above the strip that ends in a met1 pad at the left,
and each contacted region is routed by its net to a bus or into its own gate row. The
dummy finger at each end takes the net of the region beside it and is thereby shorted.
"""

from dataclasses import dataclass, field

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


def draw_strip(cell, spec, x0=0, y0=0):
    check(spec)
    finger = spec.finger
    nf = len(spec.gates)
    nets = [spec.regions[0]] + list(spec.regions) + [spec.regions[-1]]
    count = len(nets)
    active_lengths = list(spec.lengths) or [spec.length] * nf
    lengths = [active_lengths[0]] + active_lengths + [active_lengths[-1]]
    region = spec.region
    region_x = [0]
    for gate_length in lengths:
        region_x.append(region_x[-1] + region + gate_length)
    width = region_x[-1] + region

    def box(name, x1, y1, x2, y2):
        return cell.rect(name, x0 + x1, y0 + y1, x0 + x2, y0 + y2)

    # diffusion, implant and well
    box("diff", 0, 0, width, finger)
    grow = rule("nsd.5a")
    box("nsdm" if spec.kind == "n" else "psdm", -grow, -grow, width + grow, finger + grow)
    if spec.kind == "p":
        well = rule("difftap.8")
        box("nwell", -well, -well, width + well, finger + well)

    # gate rows
    gate_x = [region_x[j] + region for j in range(count - 1)]
    row_y = {net: finger + ROW_FIRST + r * ROW_PITCH for r, net in enumerate(spec.rows)}
    top_row = finger + ROW_FIRST + (len(spec.rows) - 1) * ROW_PITCH + rule("licon.1")
    least = rule("licon.1") + 2 * rule("licon.8a")
    pins, buses = {}, {}
    row_cuts = []
    for r, net in enumerate(spec.rows):
        y = row_y[net]
        low, high = y - rule("licon.8"), y + rule("licon.1") + rule("licon.8")
        active = [a for a in range(nf) if spec.gates[a] == net]
        for a in active:
            x = gate_x[a + 1]
            box("poly", x, -rule("poly.8"), x + lengths[a + 1], low)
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
            x1, x2 = gate_x[run[0] + 1], gate_x[run[-1] + 1] + lengths[run[-1] + 1]
            if x2 - x1 < least:
                extra = (least - (x2 - x1) + 1) // 2
                extra += (-extra) % sky130.GRID
                beside = [spec.gates[a] for a in (run[0] - 1, run[-1] + 1) if 0 <= a < nf]
                higher = any(spec.rows.index(other) > r for other in beside)
                if extra > region - rule("poly.2") and higher:
                    raise ValueError(
                        f"poly.2: a lone {(x2 - x1) / 1000} um gate in row {net!r} cannot be "
                        f"widened to hold its contact")
                x1, x2 = x1 - extra, x2 + extra
            box("poly", x1, low, x2, high)
            for offset in contact_row(x2 - x1, rule("licon.1"), rule("ct.2"), rule("licon.8a")):
                cuts.append(x1 + offset)
                cut(cell, "licon1", x0 + x1 + offset, y0 + y)
        row_cuts += [cuts[0], cuts[-1]]
        right = cuts[-1] + rule("licon.1") + rule("li.5")
        pad_right = PAD_RIGHT - r * spec.pad_step
        pad_x1 = pad_right - PAD[0]
        box("li1", pad_x1 + 30, y, right, y + rule("licon.1"))
        mcon_x = snap_down(pad_x1 + (PAD[0] - rule("ct.1")) // 2)
        cut(cell, "mcon", x0 + mcon_x, y0 + y)
        pad_y1 = y - (PAD[1] - rule("licon.1")) // 2
        pad_y1 = snap_down(pad_y1)
        buses[net] = box("met1", pad_x1, pad_y1, pad_right, pad_y1 + PAD[1])
        pins[net] = ("met1.label", x0 + (pad_x1 + pad_right) // 2, y0 + pad_y1 + PAD[1] // 2)

    # Draw one npc over all rows, because the rows sit closer than npc.2.
    npc = rule("npc.enclosure")
    box("npc", min(row_cuts) - npc, row_y[spec.rows[0]] - npc,
        max(row_cuts) + rule("licon.1") + npc, top_row + npc)

    # region columns
    rows = contact_row(finger, rule("licon.1"), rule("ct.2"), rule("licon.5c"))
    if not rows:
        raise ValueError(f"difftap.2: finger width {finger / 1000} um holds no contact")
    low, high = rows[0], rows[-1] + rule("licon.1")
    up_y = max(top_row + 360, finger + spec.up_gap)
    up_bus = (up_y, up_y + BUS)
    down_gap = up_bus[0] - finger if spec.balanced else spec.down_gap
    down_bus = (-down_gap - BUS, -down_gap)
    middle = snap_down(finger // 2 - VIA // 2)
    columns = {}
    for index, net in enumerate(nets):
        if net is None:
            continue
        x = region_x[index] + (region - rule("licon.1")) // 2
        columns[index] = x
        route = spec.routes[net]
        for y in rows:
            cut(cell, "licon1", x0 + x, y0 + y)
            if route != "gate":
                cut(cell, "mcon", x0 + x, y0 + y)
        li_low, li_high = low - rule("li.5"), high + rule("li.5")
        if index in (0, 1, count - 2, count - 1):
            li_low = DUMMY_CONTACT[0]
        if route == "gate":
            li_high = row_y[net] + rule("licon.1")
        box("li1", x, li_low, x + rule("licon.1"), li_high)
        if route == "gate":
            continue
        enclosure = rule("m1.4")
        x1, x2 = x - enclosure, x + rule("ct.1") + enclosure
        if route == "up":
            box("met1", x1, low - rule("m1.5"), x2, up_bus[0])
        elif route == "down":
            box("met1", x1, down_bus[1], x2, high + rule("m1.5"))
        else:
            side = (VIA + 2 * VIA_M1 - (x2 - x1)) // 2
            side += side % sky130.GRID
            # Make the pad tall enough for via.5a above and below the via and for m1.6.
            reach = max(VIA // 2 + VIA_M1_END, OVER_HALF)
            centre = middle + VIA // 2
            box("met1", x1 - side, min(low - rule("m1.5"), centre - reach),
                x2 + side, max(high + rule("m1.5"), centre + reach))
            via_x = x + (rule("ct.1") - VIA) // 2
            box("via", via_x, middle, via_x + VIA, middle + VIA)

    # buses and pins
    vertical = [columns[i] for i in columns if spec.routes[nets[i]] in ("up", "down")]
    for net in dict.fromkeys(n for n in nets if n is not None):
        route = spec.routes[net]
        xs = [columns[i] for i in columns if nets[i] == net]
        if spec.balanced and route in ("up", "down"):
            xs = [min(vertical), max(vertical)]
        x1 = xs[0] - rule("m1.4")
        x2 = max(xs[-1] + rule("ct.1") + rule("m1.4"), x1 + BUS_LEAST)
        if route in ("up", "down"):
            y1, y2 = up_bus if route == "up" else down_bus
            buses[net] = box("met1", x1, y1, x2, y2)
            pins[net] = ("met1.label", x0 + (x1 + x2) // 2, y0 + (y1 + y2) // 2)
        elif route == "over":
            half = VIA // 2 + VIA_M1
            y1, y2 = middle + VIA // 2 - half, middle + VIA // 2 + half
            x1 = xs[0] + (rule("ct.1") - VIA) // 2 - VIA_M1_END
            x2 = max(xs[-1] + (rule("ct.1") + VIA) // 2 + VIA_M1_END, x1 + BUS_LEAST)
            buses[net] = box("met2", x1, y1, x2, y2)
            pins[net] = ("met2.label", x0 + (x1 + x2) // 2, y0 + (y1 + y2) // 2)

    # end dummies
    npc = rule("npc.enclosure")
    for gate_index, outer, inner in ((0, 0, 1), (count - 2, count - 1, count - 2)):
        x = gate_x[gate_index]
        length = lengths[gate_index]
        box("poly", x, DUMMY_POLY[1], x + length, finger + rule("poly.8"))
        centre = x + length // 2
        half = max(length, rule("licon.1") + 2 * rule("licon.8")) // 2
        x1 = snap_down(centre - half)
        x2 = x1 + 2 * half + (2 * half) % sky130.GRID
        x1, x2 = min(x1, x), max(x2, x + length)
        box("poly", x1, DUMMY_POLY[0], x2, DUMMY_POLY[1])
        licon_x = snap_down(centre - rule("licon.1") // 2)
        cut(cell, "licon1", x0 + licon_x, y0 + DUMMY_CONTACT[0])
        box("npc", licon_x - npc, DUMMY_CONTACT[0] - npc, licon_x + rule("licon.1") + npc,
            DUMMY_CONTACT[1] + npc)
        left = min(columns[outer], columns[inner])
        right = max(columns[outer], columns[inner]) + rule("licon.1")
        box("li1", left, DUMMY_CONTACT[0], right, DUMMY_CONTACT[1])

    return StripLayout(pins, buses, (x0, y0, x0 + width, y0 + finger), width)

