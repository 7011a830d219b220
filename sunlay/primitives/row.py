"""Strips whose devices share one body net, in one well and one ring, and isolated p-wells
with bodies of their own side by side in one deep n-well.

A row places its strips left to right in lines no wider than asked, each line on the one
below, and draws one ring around them all. A width under the widest strip is refused. A
net that is tied to the ring is strapped to it on met1 in the lowest line and over met2 to
the ring's left side in the lines above.
"""

import numbers
from dataclasses import dataclass

from sunlay.layout.draw import Cell, new_layout
from sunlay.layout.route import via1
from sunlay.primitives import rings
from sunlay.primitives.guarded import bounds, ring_kind
from sunlay.primitives.isolated import HOLE_GAP, isolate_holes
from sunlay.primitives.strip import draw_strip
from sunlay.tech import sky130
from sunlay.tech.sky130 import rule

# between the bounds of two strips and of two lines, above nsdm.2 and psdm.2, so that
# the implants of neighbours stay apart
GAP = 400
# n-well between two p-well holes
HOLE_SPACE = rule("nwell.1")
# length of a via1's met1 pad along x
VIA_PAD = rule("via.1a") + 2 * rule("via.5a")


@dataclass
class Row:
    strips: list  # StripLayout of each strip, in the cell's coordinates
    lines: list  # line index of each strip
    outer: tuple  # the ring's outer box
    body: tuple  # a point on the ring's met1
    ring: rings.RingParams


def check(specs, ties, width):
    if not specs:
        raise ValueError("row: no strips to place")
    kinds = {spec.kind for spec in specs}
    if len(kinds) != 1:
        raise ValueError(f"row: one well holds one device type, got strips of types {sorted(kinds)}")
    if width is not None and (isinstance(width, bool) or not isinstance(width, numbers.Real)):
        raise ValueError(f"row: line width {width!r} is not a number of nm")
    if width is not None and (width <= 0 or width % sky130.GRID):
        raise ValueError(f"grid: row line width {width} nm is not a positive multiple of {sky130.GRID} nm")
    for tie in ties:
        routed = [spec.routes.get(tie) for spec in specs if tie in spec.routes]
        if not routed:
            raise ValueError(f"row: tied net {tie!r} is on no strip")
        if any(route != "down" for route in routed):
            raise ValueError(f"routing: only a net routed down can be tied to the ring, not {tie!r}")


def check_width(boxes, width):
    """Refuses a line width under the widest strip, which would draw past it."""
    if width is None:
        return
    widths = [x2 - x1 for x1, _, x2, _ in boxes]
    widest = max(range(len(widths)), key=widths.__getitem__)
    if widths[widest] > width:
        raise ValueError(
            f"row: strip at index {widest} is {widths[widest] / 1000} um wide, wider than the "
            f"{width / 1000} um line asked")


def placement(specs, width=None, boxes=None):
    """Origin of each strip and its line, and the box of all their bounds, with the first
    line's lower left bound at (0, 0). Boxes are the strips' bounds where already known."""
    boxes = boxes or [bounds(spec) for spec in specs]
    lines, current = [], []
    cursor = 0
    for index, (x1, _, x2, _) in enumerate(boxes):
        if current and width is not None and cursor + x2 - x1 > width:
            lines.append(current)
            current, cursor = [], 0
        current.append(index)
        cursor += x2 - x1 + GAP
    lines.append(current)

    origins, line_of = [None] * len(specs), [None] * len(specs)
    base, right = 0, 0
    for number, members in enumerate(lines):
        cursor, height = 0, 0
        for index in members:
            x1, y1, x2, y2 = boxes[index]
            origins[index] = (cursor - x1, base - y1)
            line_of[index] = number
            cursor += x2 - x1 + GAP
            height = max(height, y2 - y1)
        right = max(right, cursor - GAP)
        base += height + GAP
    return origins, line_of, (0, 0, right, base - GAP)


def draw_row(top, specs, ties=(), width=None, x0=0, y0=0, ring=None):
    """Draws the strips at (x0, y0) in lines of at most width nm and one ring of their
    type around them; returns the Row."""
    check(specs, ties, width)
    kind = ring_kind(specs[0])
    ring = ring or rings.RingParams(kind)
    ring.validate()
    if ring.kind != kind:
        raise ValueError(f"ring: {specs[0].kind}-type strips need a {kind} ring, not {ring.kind}")
    boxes = [bounds(spec) for spec in specs]
    check_width(boxes, width)
    origins, line_of, box = placement(specs, width, boxes)
    strips = [draw_strip(top, spec, x0 + x, y0 + y) for spec, (x, y) in zip(specs, origins)]
    inner = (x0 + box[0], y0 + box[1], x0 + box[2], y0 + box[3])
    outer, body = rings.draw(top, ring, inner)

    for spec, strip, line in zip(specs, strips, line_of):
        for tie in ties:
            if tie not in spec.routes:
                continue
            bx1, by1, bx2, by2 = strip.buses[tie]
            if line == 0:
                top.rect("met1", bx1, outer[1] + ring.width, bx2, by1)
                continue
            # over the lines below on met2, to the ring's left side
            y = (by1 + by2) // 2
            start = via1(top, bx1 + VIA_PAD // 2, y)
            end = via1(top, outer[0] + ring.width // 2, y)
            half = (by2 - by1) // 2
            top.rect("met2", end[0], start[1] - half, start[0], start[1] + half)
    return Row(strips, line_of, outer, body, ring)


def label_row(top, row, body, skip=()):
    """Labels every strip pin once, and the ring with the body net."""
    done = set(skip) | {body}
    for strip in row.strips:
        for net, (layer, x, y) in strip.pins.items():
            if net not in done:
                top.label(net, x, y, layer)
                done.add(net)
    top.label(body, *row.body)


def draw_pwells(top, groups, deep_net, x0=0, y0=0):
    """Each group, as (specs, ties, width), a row in a p+ ring of its own, the rings side by
    side in one deep n-well with n-well between them; returns the Rows and the n-well's
    outer box."""
    if not groups:
        raise ValueError("row: no p-wells to place")
    for specs, _, _ in groups:
        if any(spec.kind != "n" for spec in specs):
            raise ValueError("well: an isolated p-well holds nfets only")
    rows, cursor = [], x0
    for specs, ties, width in groups:
        scratch = draw_row(Cell(new_layout(), "scratch"), specs, ties, width)
        x1, y1, _, _ = scratch.outer
        dx, dy = cursor - x1, y0 - y1
        row = draw_row(top, specs, ties, width, dx, dy)
        rows.append(row)
        cursor = row.outer[2] + 2 * HOLE_GAP + HOLE_SPACE
    well = isolate_holes(top, [row.outer for row in rows], deep_net)
    return rows, well
