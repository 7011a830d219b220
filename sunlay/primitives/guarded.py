"""Strips of devices inside guard rings of their type, in a top cell with its ports labelled."""

from dataclasses import dataclass

from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import mos, rings
from sunlay.primitives.strip import draw_strip


@dataclass
class Guarded:
    strip: object  # StripLayout, in the top cell's coordinates
    outer: tuple  # the ring's outer box
    body: tuple  # a point on the ring's met1
    ring: rings.RingParams


def ring_kind(spec):
    return "substrate" if spec.kind == "n" else "nwell"


def bounds(spec):
    """The strip's box over the layers that the ring keeps its clearance from."""
    scratch = Cell(new_layout(), "scratch")
    draw_strip(scratch, spec)
    return scratch.bbox("diff", "poly", "li1", "met1", "met2", "nsdm", "psdm")


def guard_strip(top, spec, x0=0, y0=0, tie=None, ring=None):
    """Draws one strip at (x0, y0) with its ring around it. A net tie routed down is
    strapped to the ring on met1."""
    kind = ring_kind(spec)
    ring = ring or rings.RingParams(kind)
    ring.validate()
    if ring.kind != kind:
        raise ValueError(f"ring: a {spec.kind}-type strip needs a {kind} ring, not {ring.kind}")
    if tie is not None and spec.routes.get(tie) != "down":
        raise ValueError(f"ring: only a net routed down can be tied to the ring, not {tie!r}")
    strip = draw_strip(top, spec, x0, y0)
    x1, y1, x2, y2 = bounds(spec)
    outer, body = rings.draw(top, ring, (x1 + x0, y1 + y0, x2 + x0, y2 + y0))
    if tie is not None:
        bx1, by1, bx2, _ = strip.buses[tie]
        top.rect("met1", bx1, outer[1] + ring.width, bx2, by1)
    return Guarded(strip, outer, body, ring)


def label_pins(top, guarded, skip=()):
    for net, (label, x, y) in guarded.strip.pins.items():
        if net not in skip:
            top.label(net, x, y, label)


def guard(circuit, spec, body, tie=None, ring=None):
    """One strip in one ring tied to the net body, as the top cell of the circuit."""
    layout = new_layout()
    top = Cell(layout, circuit.name)
    guarded = guard_strip(top, spec, tie=tie, ring=ring)
    label_pins(top, guarded, skip=(tie,))
    top.label(body, *guarded.body)
    return top


def guarded_mos(params, name, ring=None):
    """An nfet in a substrate ring or a pfet in an n-well ring, ports d g s b."""
    params.validate()
    circuit = mos.circuit(params, name)
    return circuit, guard(circuit, mos.spec(params), "b", ring=ring)
