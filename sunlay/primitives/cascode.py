"""An input device and its cascode, on one strip or side by side in wells of their own."""

from dataclasses import dataclass

from sunlay.circuit import Circuit
from sunlay.layout.draw import Cell, new_layout
from sunlay.layout.route import via1
from sunlay.primitives import rings
from sunlay.primitives.guarded import bounds, guard, guard_strip, label_pins
from sunlay.primitives.isolated import HOLE_GAP, INSIDE, OUTSIDE, isolate
from sunlay.primitives.strip import StripSpec
from sunlay.tech import sky130

FORMS = ("shared", "separate")
# The rings of the separate form sit this far apart to hold nwell.2a between the wells
# plus each well's overhang of its ring. An isolated p-well adds its n-well ring.
RING_GAP = 2000
ISOLATION = HOLE_GAP + INSIDE + OUTSIDE


@dataclass(frozen=True)
class CascodeParams:
    model: str = "nfet_01v8"
    w: float = 2.0  # each device, total over its fingers
    l_in: float = 1.0
    l_cas: float = 0.5
    nf: int = 2  # fingers of each device
    form: str = "shared"
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        sky130.check_model(self.model)
        if self.form not in FORMS:
            raise ValueError(f"form: unknown cascode form {self.form!r}, not one of {FORMS}")
        if self.form == "shared" and isinstance(self.nf, int) and self.nf % 2:
            raise ValueError(f"fingers: the pattern i c c i needs an even nf, got {self.nf}")
        lengths = [sky130.check_length(self.l_in, "l_in"), sky130.check_length(self.l_cas, "l_cas")]
        return sky130.check_fingers(self.w, self.nf), lengths

    @property
    def kind(self):
        return sky130.DEVICES[self.model]["type"]


PORTS = ["d", "gin", "gcas", "s", "b"]


def circuit(params, name):
    params.validate()
    result = Circuit(name, ports=list(PORTS))
    finger = params.w / params.nf
    if params.form == "shared":
        # one series pair per input finger
        for j in range(params.nf):
            mid = f"mid{j}"
            result.add(f"Min{j}", params.model, finger, params.l_in, 1, mid, "gin", "s", "b")
            result.add(f"Mcas{j}", params.model, finger, params.l_cas, 1, "d", "gcas", mid, "b")
    else:
        result.add("Min", params.model, params.w, params.l_in, params.nf, "mid", "gin", "s", "b")
        result.add("Mcas", params.model, params.w, params.l_cas, params.nf, "d", "gcas", "mid", "mid")
        # deep n-well port of an nfet cascode
        if params.kind == "n":
            result.ports.append("vdd")
    return result


def shared_spec(params):
    finger, (l_in, l_cas) = params.validate()
    units = params.nf // 2
    gates, lengths, regions = [], [], ["s"]
    for _ in range(units):
        gates += ["gin", "gcas", "gcas", "gin"]
        lengths += [l_in, l_cas, l_cas, l_in]
        regions += [None, "d", None, "s"]
    return StripSpec(
        kind=params.kind, finger=finger, length=l_in, gates=tuple(gates),
        regions=tuple(regions), rows=("gin", "gcas"), routes={"s": "down", "d": "up"},
        lengths=tuple(lengths))


def device_spec(params, length, gate, source, drain):
    finger, _ = params.validate()
    regions = [source if k % 2 == 0 else drain for k in range(params.nf + 1)]
    return StripSpec(
        kind=params.kind, finger=finger, length=length, gates=(gate,) * params.nf,
        regions=tuple(regions), rows=(gate,), routes={source: "down", drain: "up"})


def draw(params, name):
    circuit_ = circuit(params, name)
    if params.form == "shared":
        return circuit_, guard(circuit_, shared_spec(params), "b")

    _, (l_in, l_cas) = params.validate()
    lower = device_spec(params, l_in, "gin", "s", "mid")
    upper = device_spec(params, l_cas, "gcas", "mid", "d")
    layout = new_layout()
    top = Cell(layout, name)
    first = guard_strip(top, lower)

    # cascode in its own ring
    ring = rings.RingParams(first.ring.kind)
    x1, _, _, _ = bounds(upper)
    gap = RING_GAP + (ISOLATION if params.kind == "n" else 0)
    dx = first.outer[2] + gap + ring.width + ring.clearance - x1
    dx -= dx % sky130.GRID
    second = guard_strip(top, upper, dx, 0, tie="mid")
    if params.kind == "n":
        isolate(top, second, "vdd")

    # middle node on met2
    bx1, by1, bx2, by2 = first.strip.buses["mid"]
    y = (by1 + by2) // 2
    start = via1(top, bx2 - 150, y)
    end = via1(top, second.outer[0] + ring.width // 2, y)
    top.rect("met2", start[0] - 160, y - 130, end[0] + 160, y + 130)

    label_pins(top, first, skip=("mid",))
    label_pins(top, second, skip=("mid",))
    top.label("b", *first.body)
    return circuit_, top
