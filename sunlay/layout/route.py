"""Vias, straps on met2 and met3 between placed cells, and port labels on met2.

Straps run straight, met2 across (along x) and met3 up and down (along y), so that a
route between two points is one met2 strap, a via2 and one met3 strap. Every via carries
its pads, and a strap is grown at each end to cover the pad of the via there.
"""

from sunlay.tech import sky130
from sunlay.tech.sky130 import rule

# via1 with its met1 and met2 pads: via.4a and m2.4 across, via.5a and m2.5 along x
VIA1 = rule("via.1a")
VIA1_ACROSS = rule("m2.4")
VIA1_ALONG = rule("m2.5")
# via2 with its pads: via2.4 across and via2.5 along x on met2, m3.4 all round on met3
VIA2 = rule("via2.1a")
VIA2_ACROSS = rule("via2.4")
VIA2_ALONG = rule("via2.5")
VIA2_M3 = rule("m3.4")
# strap widths that hold a via2 with its enclosure
M2_WIDTH = VIA2 + 2 * VIA2_ACROSS
M3_WIDTH = VIA2 + 2 * VIA2_M3
LAYERS = ("met1", "met2", "met3")
SIDES = ("left", "right", "bottom", "top")


def _snap(value):
    return value - value % sky130.GRID


def _centred(x, y, size):
    """Lower left corner of a cut of the given size centred on the grid point nearest (x, y)."""
    half = size // 2
    return _snap(x) - half - half % sky130.GRID, _snap(y) - half - half % sky130.GRID


def via1(cell, x, y):
    """A via1 centred near (x, y) with met1 and met2 pads around it; returns its centre."""
    x1, y1 = _centred(x, y, VIA1)
    cell.rect("via", x1, y1, x1 + VIA1, y1 + VIA1)
    for metal in ("met1", "met2"):
        cell.rect(metal, x1 - VIA1_ALONG, y1 - VIA1_ACROSS, x1 + VIA1 + VIA1_ALONG,
                  y1 + VIA1 + VIA1_ACROSS)
    return x1 + VIA1 // 2, y1 + VIA1 // 2


def via2(cell, x, y):
    """A via2 centred near (x, y) with its met2 and met3 pads; returns its centre."""
    x1, y1 = _centred(x, y, VIA2)
    cell.rect("via2", x1, y1, x1 + VIA2, y1 + VIA2)
    cell.rect("met2", x1 - VIA2_ALONG, y1 - VIA2_ACROSS, x1 + VIA2 + VIA2_ALONG,
              y1 + VIA2 + VIA2_ACROSS)
    cell.rect("met3", x1 - VIA2_M3, y1 - VIA2_M3, x1 + VIA2 + VIA2_M3, y1 + VIA2 + VIA2_M3)
    return x1 + VIA2 // 2, y1 + VIA2 // 2


def stack(cell, x, y, low, high):
    """Vias from metal low up to metal high at (x, y), met1 to met3 at most."""
    if low not in LAYERS or high not in LAYERS or LAYERS.index(low) > LAYERS.index(high):
        raise ValueError(f"routing: no via stack from {low!r} up to {high!r}, only within {LAYERS}")
    first, last = LAYERS.index(low), LAYERS.index(high)
    if first == 0 and last >= 1:
        x, y = via1(cell, x, y)
    if first <= 1 < last:
        x, y = via2(cell, x, y)
    return x, y


# each strap layer's direction, half width and growth beyond a via2 centre at each end
STRAPS = {
    "met2": ("x", M2_WIDTH // 2, VIA2 // 2 + VIA2_ALONG),
    "met3": ("y", M3_WIDTH // 2, VIA2 // 2 + VIA2_M3),
}


def strap(cell, layer, start, end):
    """A straight strap from start to end, met2 along x and met3 along y, grown at each
    end to cover the pad of a via2 there; returns its box."""
    if layer not in STRAPS:
        raise ValueError(f"routing: straps run on met2 or met3, not {layer!r}")
    axis, half, grow = STRAPS[layer]
    along, across = (0, 1) if axis == "x" else (1, 0)
    if start[across] != end[across]:
        raise ValueError(f"routing: a {layer} strap runs along {axis}, not from {start} to {end}")
    low, high = sorted((start[along], end[along]))
    middle = start[across]
    box = [0, 0, 0, 0]
    box[along], box[along + 2] = low - grow, high + grow
    box[across], box[across + 2] = middle - half, middle + half
    for value in box:
        if value % sky130.GRID:
            raise ValueError(f"grid: strap end {start} or {end} puts an edge off the {sky130.GRID} nm grid")
    return cell.rect(layer, *box)


def route(cell, start, end, low="met1", high="met1"):
    """A met2 strap from start across to end's x, then a met3 strap to end, with vias down
    to metal low at start and metal high at end; returns the corner."""
    if low not in ("met1", "met2") or high not in LAYERS:
        raise ValueError(f"routing: a route starts on met1 or met2 and ends on {LAYERS}, "
                         f"not {low!r} and {high!r}")
    start = stack(cell, *start, low, "met2")
    if high != "met3":
        end = stack(cell, *end, high, "met2")
        if start[1] == end[1]:
            strap(cell, "met2", start, end)
            return end
        via2(cell, *end)
    end = (_snap(end[0]), _snap(end[1]))
    corner = via2(cell, end[0], start[1])
    strap(cell, "met2", start, corner)
    strap(cell, "met3", corner, end)
    return corner


def edge_pin(cell, net, point, side, edge, low="met1"):
    """A port on met2 from a point on metal low out to the cell's edge on one side, the
    edge being that side's coordinate, labelled at the edge; returns the label's place."""
    if side not in SIDES:
        raise ValueError(f"routing: unknown side {side!r}, not one of {SIDES}")
    if edge % sky130.GRID:
        raise ValueError(f"grid: edge {edge} nm is off the {sky130.GRID} nm grid")
    x, y = stack(cell, *point, low, "met2") if low != "met2" else point
    half = M2_WIDTH // 2
    if side in ("left", "right"):
        if (side == "left") != (edge < x):
            raise ValueError(f"routing: the {side} edge at {edge} nm does not lie {side} of {x} nm")
        cell.rect("met2", edge, y - half, x, y + half)
        at = (edge + half if side == "left" else edge - half, y)
    else:
        # a met3 riser carries a pin out to the bottom or top edge
        if (side == "bottom") != (edge < y):
            raise ValueError(f"routing: the {side} edge at {edge} nm does not lie {side} of {y} nm")
        x, y = via2(cell, x, y)
        inward = M3_WIDTH // 2 + VIA2
        end_y = edge + inward if side == "bottom" else edge - inward
        strap(cell, "met3", (x, y), (x, end_y))
        via2(cell, x, end_y)
        grow = VIA2 // 2 + VIA2_ALONG
        cell.rect("met2", x - grow, min(edge, end_y), x + grow, max(edge, end_y))
        at = (x, edge + half if side == "bottom" else edge - half)
    cell.label(net, *at, "met2.label")
    return at
