"""A device inside the guard ring of its type, as a top cell with its ports labelled."""

from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import mos, rings


def guarded_mos(params, name, ring=None):
    """An nfet in a substrate ring or a pfet in an n-well ring, ports d g s b."""
    params.validate()
    kind = "substrate" if params.kind == "n" else "nwell"
    ring = ring or rings.RingParams(kind)
    ring.validate()
    if ring.kind != kind:
        raise ValueError(f"ring: a {params.model} needs a {kind} ring, not {ring.kind}")
    circuit = mos.circuit(params, name)

    layout = new_layout()
    top = Cell(layout, name)
    device, strip = mos.draw(params, layout, name + "_device")
    top.place(device)
    inner = device.bbox("diff", "poly", "li1", "met1", "met2", "nsdm", "psdm")
    _, body = rings.draw(top, ring, inner)
    top.cell.flatten(-1, True)
    for net, (label, x, y) in strip.pins.items():
        top.label(net, x, y, label)
    top.label("b", *body)
    return circuit, top
