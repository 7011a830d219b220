"""An nfet in an isolated p-well, its deep n-well tied to a net of its own."""

from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import mos, rings
from sunlay.primitives.guarded import guard_strip, label_pins
from sunlay.tech.sky130 import rule

# p+ ring to n-well hole, above difftap.11
HOLE_GAP = 300
# The n-well ring reaches 1.1 um inside the deep n-well's edge (nwell.6 asks for 1.03)
# and 0.5 um outside it (nwell.5a asks for 0.4).
INSIDE = 1100
OUTSIDE = 500
TAP_FROM_HOLE = 630


def isolate(top, guarded, deep_net):
    """Draw the n-well ring and deep n-well around a strip already in its p+ ring."""
    x1, y1, x2, y2 = guarded.outer
    hole = (x1 - HOLE_GAP, y1 - HOLE_GAP, x2 + HOLE_GAP, y2 + HOLE_GAP)
    deep = tuple(v + d for v, d in zip(hole, (-INSIDE, -INSIDE, INSIDE, INSIDE)))
    well = tuple(v + d for v, d in zip(deep, (-OUTSIDE, -OUTSIDE, OUTSIDE, OUTSIDE)))
    if deep[2] - deep[0] < rule("dnwell.2") or deep[3] - deep[1] < rule("dnwell.2"):
        raise ValueError(f"dnwell.2: deep n-well {deep} is narrower than {rule('dnwell.2')} nm")
    top.rect("dnwell", *deep)
    hx1, hy1, hx2, hy2 = hole
    wx1, wy1, wx2, wy2 = well
    # n-well around the hole
    for box in ((wx1, wy1, wx2, hy1), (wx1, hy2, wx2, wy2), (wx1, hy1, hx1, hy2), (hx2, hy1, wx2, hy2)):
        top.rect("nwell", *box)
    ring = rings.RingParams("nwell", clearance=TAP_FROM_HOLE, well=False)
    outer, at = rings.draw(top, ring, hole)
    if outer[0] - wx1 < rule("difftap.10"):
        raise ValueError("difftap.10: the n+ ring sits too near the n-well's outer edge")
    top.label(deep_net, *at)
    return well


def guarded_isolated(params, name, deep_net="vdd"):
    """An nfet in an isolated p-well, ports d g s b and the deep n-well's net."""
    params.validate()
    if params.kind != "n":
        raise ValueError(f"well: an isolated p-well holds an nfet, not {params.model}")
    circuit = mos.circuit(params, name)
    circuit.ports.append(deep_net)
    layout = new_layout()
    top = Cell(layout, name)
    guarded = guard_strip(top, mos.spec(params))
    isolate(top, guarded, deep_net)
    label_pins(top, guarded)
    top.label("b", *guarded.body)
    return circuit, top
