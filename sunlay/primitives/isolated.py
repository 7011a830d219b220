"""An nfet in an isolated p-well, its deep n-well tied to a net of its own."""

import klayout.db as kdb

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


def isolate_holes(top, outers, deep_net):
    """Draw one deep n-well under p+ rings already drawn, with the n-well around a hole for
    each ring and one n+ ring around all the holes; returns the n-well's outer box."""
    holes = [(x1 - HOLE_GAP, y1 - HOLE_GAP, x2 + HOLE_GAP, y2 + HOLE_GAP) for x1, y1, x2, y2 in outers]
    span = (min(h[0] for h in holes), min(h[1] for h in holes),
            max(h[2] for h in holes), max(h[3] for h in holes))
    deep = tuple(v + d for v, d in zip(span, (-INSIDE, -INSIDE, INSIDE, INSIDE)))
    well = tuple(v + d for v, d in zip(deep, (-OUTSIDE, -OUTSIDE, OUTSIDE, OUTSIDE)))
    if deep[2] - deep[0] < rule("dnwell.2") or deep[3] - deep[1] < rule("dnwell.2"):
        raise ValueError(f"dnwell.2: deep n-well {deep} is narrower than {rule('dnwell.2')} nm")
    frame = kdb.Region(kdb.Box(*well))
    cut = kdb.Region()
    for hole in holes:
        cut.insert(kdb.Box(*hole))
    if cut.merged().count() != len(holes):
        raise ValueError("nwell.1: two p-well holes overlap or touch, so their p-wells merge")
    between = (frame - cut).width_check(rule("nwell.1"))
    if not between.is_empty():
        raise ValueError(f"nwell.1: the n-well between two p-well holes is under {rule('nwell.1')} nm")
    top.rect("dnwell", *deep)
    for piece in (frame - cut).decompose_trapezoids_to_region(0).each():
        box = piece.bbox()
        top.rect("nwell", box.left, box.bottom, box.right, box.top)
    ring = rings.RingParams("nwell", clearance=TAP_FROM_HOLE, well=False)
    outer, at = rings.draw(top, ring, span)
    if outer[0] - well[0] < rule("difftap.10"):
        raise ValueError("difftap.10: the n+ ring sits too near the n-well's outer edge")
    top.label(deep_net, *at)
    return well


def isolate(top, guarded, deep_net):
    """Draw the n-well ring and deep n-well around a strip already in its p+ ring."""
    return isolate_holes(top, [guarded.outer], deep_net)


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
