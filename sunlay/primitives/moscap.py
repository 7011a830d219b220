"""A MOS capacitor: one strip of gate fingers without end dummies, the gate on one net and
source, drain and body on the other. The fingers are folded to a gate area and an outline
aspect (width over height)."""

import functools
import math
from dataclasses import dataclass

from sunlay.circuit import Circuit
from sunlay.primitives import guarded
from sunlay.primitives.strip import REGION, StripSpec
from sunlay.tech import sky130
from sunlay.tech.sky130 import rule

# realised gate area to the one asked for
AREA_TOLERANCE = 0.01
MAX_FINGERS = 200


@dataclass(frozen=True)
class MoscapParams:
    model: str = "nfet_01v8"
    area: float = 100.0  # gate area, um2
    aspect: float = 1.0  # outline width over height
    l: float = 4.0  # gate length of each finger, um
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        sky130.check_model(self.model)
        length = sky130.check_length(self.l)
        if not self.area > 0:
            raise ValueError(f"moscap: gate area {self.area} um2 must be positive")
        if not self.aspect > 0:
            raise ValueError(f"moscap: aspect {self.aspect} must be positive")
        least = rule("difftap.2") * length / 1e6
        if self.area < least * (1 - AREA_TOLERANCE):
            raise ValueError(
                f"difftap.2: {self.area} um2 at L = {self.l} um needs a finger under "
                f"{rule('difftap.2') / 1000} um wide, the least is {least:.3f} um2")
        return length

    @property
    def kind(self):
        return sky130.DEVICES[self.model]["type"]


def strip_spec(kind, finger, length, nf):
    return StripSpec(
        kind=kind, finger=finger, length=length, gates=("g",) * nf,
        regions=("b",) * (nf + 1), rows=("g",), routes={"b": "down"}, down_gap=0,
        dummies=False)


@functools.lru_cache(maxsize=None)
def _least_strip(kind, length):
    x1, y1, x2, y2 = guarded.bounds(strip_spec(kind, rule("difftap.2"), length, 1))
    return x2 - x1, y2 - y1


def outline(kind, finger, length, nf):
    """Width and height (nm) of the drawn strip. Each finger adds a gate and a region to
    the width, and the finger width adds to the height, so one drawn strip gives all."""
    width, height = _least_strip(kind, length)
    return (width + (nf - 1) * (length + REGION), height + finger - rule("difftap.2"))


def fold(params):
    """Finger width (nm) and count whose realised area lies within AREA_TOLERANCE and
    whose drawn outline comes nearest the aspect; fewer fingers on a tie."""
    length = params.validate()
    best = None
    for nf in range(1, MAX_FINGERS + 1):
        finger = round(params.area * 1e6 / (nf * length) / sky130.GRID) * sky130.GRID
        if finger < rule("difftap.2"):
            break
        realised = nf * finger * length / 1e6
        if abs(realised - params.area) > AREA_TOLERANCE * params.area:
            continue
        width, height = outline(params.kind, finger, length, nf)
        miss = abs(math.log(width / height / params.aspect))
        if best is None or miss < best[0] - 1e-9:
            best = (miss, finger, nf)
    if best is None:
        raise ValueError(
            f"grid: no finger count up to {MAX_FINGERS} gives {params.area} um2 within "
            f"{AREA_TOLERANCE:.0%} at L = {params.l} um on the {sky130.GRID} nm grid")
    return best[1], best[2]


def circuit(params, name, device="M1"):
    finger, nf = fold(params)
    result = Circuit(name, ports=["g", "b"])
    result.add(device, params.model, finger * nf / 1000, params.l, nf, "b", "g", "b", "b")
    return result


def draw(params, name, ring=None):
    """The capacitor in the ring of its type, the ring tied to source, drain and body."""
    finger, nf = fold(params)
    result = circuit(params, name)
    spec = strip_spec(params.kind, finger, params.validate(), nf)
    return result, guarded.guard(result, spec, "b", tie="b", ring=ring)
