"""Closed tap rings, a p+ ring on the substrate or an n+ ring in its n-well."""

from dataclasses import dataclass

from sunlay.layout.draw import contact_row, cut, snap_down
from sunlay.tech import sky130
from sunlay.tech.sky130 import rule

WIDTH = 340
PITCH = 510
CLEARANCE = 300


@dataclass(frozen=True)
class RingParams:
    kind: str  # "substrate" (p+ tap) or "nwell" (n+ tap in n-well)
    clearance: int = CLEARANCE
    width: int = WIDTH
    well: bool = True  # an n-well ring draws the n-well over itself and all inside
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        if self.kind not in ("substrate", "nwell"):
            raise ValueError(f"ring: unknown ring kind {self.kind!r}")
        least = rule("licon.1") + 2 * rule("licon.5c")
        if self.width < least or self.width % sky130.GRID:
            raise ValueError(f"licon.5c: ring width {self.width} nm is under {least} nm or off grid")
        if self.clearance < rule("difftap.3") or self.clearance % sky130.GRID:
            raise ValueError(
                f"difftap.3: ring clearance {self.clearance} nm is under {rule('difftap.3')} nm")


def sides(outer, width):
    x1, y1, x2, y2 = outer
    return [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1, x1 + width, y2),
        (x2 - width, y1, x2, y2),
    ]


def draw(cell, params, inner):
    """Draws the ring around the box inner and returns its outer box and a point on its met1."""
    params.validate()
    w = params.width
    x1, y1, x2, y2 = inner
    outer = (x1 - params.clearance - w, y1 - params.clearance - w,
             x2 + params.clearance + w, y2 + params.clearance + w)
    implant = "psdm" if params.kind == "substrate" else "nsdm"
    grow = rule("nsd.5a")
    # four overlapping sides of tap, li1 and met1
    for box in sides(outer, w):
        for name in ("tap", "li1", "met1"):
            cell.rect(name, *box)
        bx1, by1, bx2, by2 = box
        cell.rect(implant, bx1 - grow, by1 - grow, bx2 + grow, by2 + grow)
    if params.kind == "nwell" and params.well:
        well = rule("difftap.10") + 20
        ox1, oy1, ox2, oy2 = outer
        cell.rect("nwell", ox1 - well, oy1 - well, ox2 + well, oy2 + well)

    # contacts along every side
    size = rule("licon.1")
    across = (w - size) // 2
    across -= across % sky130.GRID
    space = PITCH - size
    ox1, oy1, ox2, oy2 = outer
    for offset in contact_row(ox2 - ox1, size, space, max(across, rule("licon.7"))):
        for y in (oy1 + across, oy2 - across - size):
            cut(cell, "licon1", ox1 + offset, y)
            cut(cell, "mcon", ox1 + offset, y)
    inner_span = (oy1 + w, oy2 - w)
    for offset in contact_row(inner_span[1] - inner_span[0], size, space, rule("ct.2")):
        for x in (ox1 + across, ox2 - across - size):
            cut(cell, "licon1", x, inner_span[0] + offset)
            cut(cell, "mcon", x, inner_span[0] + offset)
    return outer, (snap_down((ox1 + ox2) // 2), snap_down(oy1 + w // 2))
