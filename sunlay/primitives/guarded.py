"""A strip of devices inside the guard ring of its type, as a top cell with its ports labelled."""

from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import mos, rings
from sunlay.primitives.strip import draw_strip


def guard(circuit, spec, body, tie=None, ring=None):
    """Draw the strip in a ring tied to the net body; the strip's net tie, if given, is
    strapped to the ring on met1 from its bus below the strip."""
    kind = "substrate" if spec.kind == "n" else "nwell"
    ring = ring or rings.RingParams(kind)
    ring.validate()
    if ring.kind != kind:
        raise ValueError(f"ring: a {spec.kind}-type strip needs a {kind} ring, not {ring.kind}")
    layout = new_layout()
    top = Cell(layout, circuit.name)
    device = Cell(layout, circuit.name + "_strip")
    strip = draw_strip(device, spec)
    top.place(device)
    inner = device.bbox("diff", "poly", "li1", "met1", "met2", "nsdm", "psdm")
    outer, body_at = rings.draw(top, ring, inner)
    if tie is not None:
        if spec.routes.get(tie) != "down":
            raise ValueError(f"ring: only a net routed down can be tied to the ring, not {tie!r}")
        x1, y1, x2, _ = strip.buses[tie]
        top.rect("met1", x1, outer[1] + ring.width, x2, y1)
    top.cell.flatten(-1, True)
    for net, (label, x, y) in strip.pins.items():
        if net != tie:
            top.label(net, x, y, label)
    top.label(body, *body_at)
    return top


def guarded_mos(params, name, ring=None):
    """An nfet in a substrate ring or a pfet in an n-well ring, ports d g s b."""
    params.validate()
    circuit = mos.circuit(params, name)
    return circuit, guard(circuit, mos.spec(params), "b", ring=ring)
