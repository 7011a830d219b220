"""Units of one W and L in series on one strip under one gate, the inner diffusions shared
and uncontacted, with one pair of end dummies for the whole strip."""

from dataclasses import dataclass

from sunlay.circuit import Circuit
from sunlay.primitives import guarded
from sunlay.primitives.strip import StripSpec
from sunlay.tech import sky130

PORTS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class StackParams:
    model: str = "nfet_01v8"
    w: float = 0.5  # width of each unit, um
    l: float = 4.0  # gate length of each unit, um
    units: int = 4  # units in series, source first
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        sky130.check_model(self.model)
        if not isinstance(self.units, int) or self.units < 1:
            raise ValueError(f"stack: units = {self.units!r}, at least one unit is needed")
        return sky130.check_fingers(self.w, 1), sky130.check_length(self.l)

    @property
    def kind(self):
        return sky130.DEVICES[self.model]["type"]


def inner_nets(params, d="d"):
    """The nets between the units, from the source side up."""
    return [f"{d}_{k}" for k in range(1, params.units)]


def inner_sides(k, units):
    """The terminals of unit k of units in series that face an uncontacted inner region."""
    return (("s",) if k > 0 else ()) + (("d",) if k < units - 1 else ())


def circuit(params, name, nets=PORTS, device="M"):
    """One single-finger device per unit, named device0 from the source side up."""
    params.validate()
    d, g, s, b = nets
    result = Circuit(name, ports=list(dict.fromkeys(nets)))
    nodes = [s] + inner_nets(params, d) + [d]
    for k in range(params.units):
        result.add(f"{device}{k}", params.model, params.w, params.l, 1, nodes[k + 1], g, nodes[k], b,
                   shared=inner_sides(k, params.units))
    return result


def spec(params):
    finger, length = params.validate()
    inner = (None,) * (params.units - 1)
    return StripSpec(
        kind=params.kind, finger=finger, length=length, gates=("g",) * params.units,
        regions=("s",) + inner + ("d",), rows=("g",), routes={"s": "down", "d": "up"})


def draw(params, name, ring=None):
    """The stack in the ring of its type, ports d g s b."""
    result = circuit(params, name)
    return result, guarded.guard(result, spec(params), "b", ring=ring)
