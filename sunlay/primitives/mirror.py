"""A 1:N current mirror of unit devices, reference and output interleaved on one strip."""

from dataclasses import dataclass

from sunlay.circuit import Circuit
from sunlay.primitives.strip import StripSpec
from sunlay.tech import sky130


@dataclass(frozen=True)
class MirrorParams:
    model: str = "nfet_01v8"
    unit_w: float = 1.0
    l: float = 1.0
    ratio: int = 4
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        sky130.check_model(self.model)
        if not isinstance(self.ratio, int) or self.ratio < 1:
            raise ValueError(f"ratio: 1:{self.ratio!r} is no mirror, N must be a whole number of at least 1")
        # A unit is two fingers around one drain, so that each drain region belongs
        # wholly to the reference or to the output.
        finger = sky130.check_fingers(self.unit_w, 2)
        return finger, sky130.check_length(self.l)

    @property
    def kind(self):
        return sky130.DEVICES[self.model]["type"]


def drains(ratio):
    """Owner of each drain region, the reference in the middle."""
    owners = ["out"] * ratio
    owners.insert((ratio + 1) // 2, "ref")
    return owners


def circuit(params, name, source):
    params.validate()
    result = Circuit(name, ports=["ref", "out", source])
    body = source
    result.add("Mref", params.model, params.unit_w, params.l, 2, "ref", "ref", source, body)
    result.add("Mout", params.model, params.ratio * params.unit_w, params.l, 2 * params.ratio,
               "out", "ref", source, body)
    return result


def spec(params, source):
    finger, length = params.validate()
    regions = [source]
    for owner in drains(params.ratio):
        regions += [owner, source]
    # reference drain tied to the gate row on li1
    return StripSpec(
        kind=params.kind, finger=finger, length=length,
        gates=("ref",) * (len(regions) - 1), regions=tuple(regions), rows=("ref",),
        routes={source: "down", "out": "up", "ref": "gate"})
