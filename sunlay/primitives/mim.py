"""A MIM capacitor on met3 and met4 only, so that it can sit over other cells.

The capm is contacted by two via3 columns along its right edge under a met4 strip, which
leaves the rest of met4 above it free for routing. The met3 bottom plate surrounds the
capm and runs out to the left into a tab where a via2 from below can land clear of it.
"""

import math
from dataclasses import dataclass

from sunlay.circuit import Circuit
from sunlay.layout.draw import Cell, contact_row, new_layout
from sunlay.primitives import rings
from sunlay.tech import sky130
from sunlay.tech.sky130 import rule

# realised value to the one asked for
VALUE_TOLERANCE = 0.01
# largest side, as the kit's Magic generator has it
LARGEST = 30000
# via3 columns along the capm's right edge
COLUMNS = 2
# bottom plate beyond the capm on the tab's side: via2 (0.2 um) with met3 around it and
# 0.1 um to the capm, which Magic asks of a via2
TAB = 600


@dataclass(frozen=True)
class MimParams:
    value: float = 1000.0  # fF
    aspect: float = 1.0  # capm width over height
    model: str = "cap_mim_m3_1"
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        sky130.check_capacitor(self.model)
        if not self.value > 0:
            raise ValueError(f"capacitor: value {self.value} fF must be positive")
        if not self.aspect > 0:
            raise ValueError(f"capacitor: aspect {self.aspect} must be positive")
        w, l = plate(self)
        for side, name in ((w, "width"), (l, "height")):
            if side < rule("capm.1"):
                raise ValueError(f"capm.1: {self.value} fF at aspect {self.aspect} gives a capm "
                                 f"{name} of {side / 1000} um, under {rule('capm.1') / 1000} um")
            if side > LARGEST:
                raise ValueError(f"capacitor: {self.value} fF at aspect {self.aspect} gives a capm "
                                 f"{name} of {side / 1000} um, over the kit generator's "
                                 f"{LARGEST / 1000} um")
        realised = value(self.model, w / 1000, l / 1000)
        if abs(realised - self.value) > VALUE_TOLERANCE * self.value:
            raise ValueError(f"grid: {self.value} fF is drawn as {realised:.1f} fF on the "
                             f"{sky130.GRID} nm grid")
        return w, l


def value(model, w, l):
    """The kit model's nominal value in fF of a w by l um capm."""
    data = sky130.CAPACITORS[model]
    return data["ff_per_um2"] * (w + data["dw"]) * (l + data["dw"])


def plate(params):
    """Width and height of the capm in nm, on the grid, for the value at the aspect."""
    data = sky130.CAPACITORS[params.model]
    area, dw, aspect = params.value / data["ff_per_um2"], data["dw"], params.aspect
    # (aspect * l + dw) * (l + dw) = area
    linear = dw * (1 + aspect)
    l = (-linear + math.sqrt(linear ** 2 - 4 * aspect * (dw ** 2 - area))) / (2 * aspect)
    snap = sky130.GRID
    return round(aspect * l * 1000 / snap) * snap, round(l * 1000 / snap) * snap


def circuit(params, name, nets=("top", "bottom")):
    w, l = params.validate()
    result = Circuit(name, ports=list(nets))
    result.add_capacitor("C1", params.model, w / 1000, l / 1000, *nets)
    return result


def draw_mim(cell, params, x0=0, y0=0):
    """The capacitor with its capm's lower left corner at (x0, y0). Returns the pins and
    the met3 box."""
    w, l = params.validate()
    cell.rect("capm", x0, y0, x0 + w, y0 + l)
    edge = rule("capm.3")
    bottom = cell.rect("met3", x0 - edge - TAB, y0 - edge, x0 + w + edge, y0 + l + edge)

    # via3 columns and the top plate's met4 strip
    size, space, inset = rule("via3.1"), rule("via3.2"), rule("capm.4")
    xs = [w - inset - size - k * (size + space) for k in reversed(range(COLUMNS))]
    ys = contact_row(l, size, space, inset)
    if xs[0] < inset or not ys:
        raise ValueError(f"capm.4: a {w / 1000} by {l / 1000} um capm holds no {COLUMNS} "
                         f"via3 columns")
    for x in xs:
        for y in ys:
            cell.rect("via3", x0 + x, y0 + y, x0 + x + size, y0 + y + size)
    grow = rule("m4.3")
    top = cell.rect("met4", x0 + xs[0] - grow, y0 + ys[0] - grow,
                    x0 + xs[-1] + size + grow, y0 + ys[-1] + size + grow)

    middle_y = y0 + (l // 2) - (l // 2) % sky130.GRID
    tab_x = x0 - edge - TAB // 2
    pins = {
        "top": ("met4.label", (top[0] + top[2]) // 2 - ((top[0] + top[2]) // 2) % sky130.GRID,
                middle_y),
        "bottom": ("met3.label", tab_x - tab_x % sky130.GRID, middle_y),
    }
    return pins, bottom


def draw(params, name, body="vss"):
    """The capacitor in a substrate ring on the net body, which the schematic leaves
    unconnected."""
    result = circuit(params, name)
    result.ports.append(body)
    top = Cell(new_layout(), name)
    pins, box = draw_mim(top, params)
    _, at = rings.draw(top, rings.RingParams("substrate"), box)
    for net, (layer, x, y) in pins.items():
        top.label(net, x, y, layer)
    top.label(body, *at)
    return result, top
