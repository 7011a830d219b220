"""One MOS device in fingers on a single diffusion strip, with a dummy finger at each end."""

from dataclasses import dataclass

from sunlay.circuit import Circuit
from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives.strip import StripSpec, draw_strip
from sunlay.tech import sky130


@dataclass(frozen=True)
class MosParams:
    model: str = "nfet_01v8"
    w: float = 4.0
    l: float = 1.0
    nf: int = 4
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        sky130.check_model(self.model)
        finger = sky130.check_fingers(self.w, self.nf)
        return finger, sky130.check_length(self.l)

    @property
    def kind(self):
        return sky130.DEVICES[self.model]["type"]


def circuit(params, name, nets=("d", "g", "s", "b"), device="M1"):
    params.validate()
    d, g, s, b = nets
    result = Circuit(name, ports=list(dict.fromkeys(nets)))
    result.add(device, params.model, params.w, params.l, params.nf, d, g, s, b)
    return result


def region_nets(nf):
    """Net of each diffusion region, from the outer left dummy region to the outer right.
    A dummy takes the net of the strip end beside it, the source when nf is even."""
    inner = ["s" if k % 2 == 0 else "d" for k in range(nf + 1)]
    return [inner[0]] + inner + [inner[-1]]


def spec(params):
    finger, length = params.validate()
    return StripSpec(
        kind=params.kind, finger=finger, length=length,
        gates=("g",) * params.nf, regions=tuple(region_nets(params.nf)[1:-1]),
        rows=("g",), routes={"s": "down", "d": "up"})


def draw(params, layout, name):
    """Draws the device in a cell of its own and returns the cell and the drawn strip."""
    strip_spec = spec(params)
    cell = Cell(layout, name)
    drawn = draw_strip(cell, strip_spec)
    return cell, drawn


def layout(params, name):
    params.validate()
    return draw(params, new_layout(), name)
