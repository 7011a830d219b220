"""A MOS capacitor: one strip of gate fingers without end dummies, the gate on one net and
source, drain and body on the other. The fingers are folded to a gate area and an outline
aspect (width over height). Where no gate length is given, the generator picks the length
nearest 4 um that draws the aspect; a given length is kept."""

import functools
import math
from dataclasses import dataclass

from sunlay.circuit import Circuit
from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import guarded
from sunlay.primitives.strip import REGION, StripSpec
from sunlay.tech import sky130
from sunlay.tech.sky130 import rule

# realised gate area to the one asked for
AREA_TOLERANCE = 0.01
MAX_FINGERS = 200
# drawn outline's aspect to the one asked for, either way
ASPECT_TOLERANCE = 1.25
# The hand value (sunlay.analysis.gatecap) holds within 5 % of the extracted value down
# to one 0.42 um finger at L = 4 um, 1.68 um2, and down to L = 0.5 um. It missed by
# 16.5 % at 0.063 um2 (L = 0.15 um) and by 7.6 % at 5 um2 with L = 0.15 um; the design
# note's section on the passives gives the runs.
LEAST_AREA = 1.68
LEAST_L = 0.5
# the lengths a free L is picked from, nearest the first first, um
PREFERRED_L = 4.0
LONGEST_L = 20.0
L_STEP = 0.5


@dataclass(frozen=True)
class MoscapParams:
    model: str = "nfet_01v8"
    area: float = 100.0  # gate area, um2
    aspect: float = 1.0  # outline width over height
    l: float = None  # gate length of each finger, um; None lets the generator pick it
    kit: str = "sky130"

    def validate(self):
        """The gate lengths (nm) to fold at, nearest PREFERRED_L first."""
        sky130.check_kit(self.kit)
        sky130.check_model(self.model)
        if not self.area > 0:
            raise ValueError(f"moscap: gate area {self.area} um2 must be positive")
        if not self.aspect > 0:
            raise ValueError(f"moscap: aspect {self.aspect} must be positive")
        if self.area < LEAST_AREA:
            raise ValueError(f"moscap: {self.area} um2 is under {LEAST_AREA} um2, where the "
                             f"hand value of the capacitance no longer holds within 5 %")
        if self.l is not None:
            sky130.check_length(self.l)
            if self.l < LEAST_L:
                raise ValueError(f"moscap: L = {self.l} um is under {LEAST_L} um, where the "
                                 f"hand value of the capacitance no longer holds within 5 %")
            lengths = [sky130.to_nm(self.l)]
        else:
            steps = round((LONGEST_L - LEAST_L) / L_STEP)
            lengths = sorted((sky130.to_nm(LEAST_L + k * L_STEP) for k in range(steps + 1)),
                             key=lambda nm: (abs(nm - PREFERRED_L * 1000), nm))
        # one finger is the widest the area can be folded to
        lengths = [nm for nm in lengths
                   if round(self.area * 1e6 / nm / sky130.GRID) * sky130.GRID
                   >= rule("difftap.2")]
        if not lengths:
            shortest = sky130.to_nm(self.l if self.l is not None else LEAST_L)
            widest = round(self.area * 1e6 / shortest / sky130.GRID) * sky130.GRID
            raise ValueError(
                f"difftap.2: {self.area} um2 at L = {shortest / 1000} um needs a finger of "
                f"{widest / 1000} um or narrower, under {rule('difftap.2') / 1000} um; the "
                f"least is {rule('difftap.2') * shortest / 1e6:.3f} um2")
        return lengths

    @property
    def kind(self):
        return sky130.DEVICES[self.model]["type"]


def strip_spec(kind, finger, length, nf):
    return StripSpec(
        kind=kind, finger=finger, length=length, gates=("g",) * nf,
        regions=("b",) * (nf + 1), rows=("g",), routes={"b": "down"}, down_gap=0,
        dummies=False)


@functools.lru_cache(maxsize=None)
def _least_cell(kind, length):
    """Width and height (nm) of the drawn cell, ring and n-well included, of one least
    finger at the length."""
    top = Cell(new_layout(), "scratch")
    guarded.guard_strip(top, strip_spec(kind, rule("difftap.2"), length, 1), tie="b")
    x1, y1, x2, y2 = top.bbox()
    return x2 - x1, y2 - y1


def outline(kind, finger, length, nf):
    """Width and height (nm) of the drawn cell. Each finger adds a gate and a region to
    the width, and the finger width adds to the height, so one drawn cell gives all."""
    width, height = _least_cell(kind, length)
    return (width + (nf - 1) * (length + REGION), height + finger - rule("difftap.2"))


def nearest_at(params, length):
    """(miss, finger nm, nf, drawn aspect) of the fold at one length whose realised area
    lies within AREA_TOLERANCE and whose outline comes nearest the aspect; fewer fingers
    on a tie. None where no finger count gives the area."""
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
            best = (miss, finger, nf, width / height)
    return best


def nearest(params):
    """Finger width (nm), finger count, length (nm) and drawn aspect of the fold that
    comes nearest the aspect: at the first length that draws within ASPECT_TOLERANCE, or
    over all lengths where none does."""
    found = []
    for length in params.validate():
        best = nearest_at(params, length)
        if best is None:
            continue
        if best[0] <= math.log(ASPECT_TOLERANCE) + 1e-12:
            return best[1], best[2], length, best[3]
        found.append((best[0], best[1], best[2], length, best[3]))
    if not found:
        raise ValueError(
            f"grid: no finger count up to {MAX_FINGERS} gives {params.area} um2 within "
            f"{AREA_TOLERANCE:.0%} on the {sky130.GRID} nm grid")
    miss, finger, nf, length, drawn = min(found, key=lambda entry: entry[0])
    return finger, nf, length, drawn


def fold(params):
    """Finger width (nm), finger count and length (nm) of a fold that draws within a
    factor ASPECT_TOLERANCE of the aspect asked for."""
    finger, nf, length, drawn = nearest(params)
    if abs(math.log(drawn / params.aspect)) > math.log(ASPECT_TOLERANCE) + 1e-12:
        at = f"at L = {params.l} um " if params.l is not None else ""
        raise ValueError(
            f"moscap: {params.area} um2 {at}draws no outline within {ASPECT_TOLERANCE}x of "
            f"aspect {params.aspect}; the nearest that draws is {drawn:.3f}"
            f"{'' if params.l is not None else f' (L = {length / 1000} um)'}")
    return finger, nf, length


def circuit(params, name, device="M1", folded=None):
    """The capacitor's netlist, at the fold given or at its own fold."""
    finger, nf, length = folded or fold(params)
    result = Circuit(name, ports=["g", "b"])
    result.add(device, params.model, finger * nf / 1000, length / 1000, nf, "b", "g", "b", "b")
    return result


def draw(params, name, ring=None):
    """The capacitor in the ring of its type, the ring tied to source, drain and body."""
    finger, nf, length = fold(params)
    result = circuit(params, name, folded=(finger, nf, length))
    spec = strip_spec(params.kind, finger, length, nf)
    return result, guarded.guard(result, spec, "b", tie="b", ring=ring)
