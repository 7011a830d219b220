"""The OTA's bias generator, trim and replica servo, and the block gain_boosted_ota.

A ladder of high-resistance poly from vcm to vss gives the NMOS load gates and the eight
trim taps as fixed fractions of V_cm. A binary tree of pass-gate multiplexers on trim0 to
trim2 puts one tap on vwn, M2n's p-well. A replica of the core at an eighth of its size
sits at its own midpoint, and a small amplifier compares that with vcm and drives vwp,
the n-well of both cores' M2p, with a MOS capacitor there as the servo's dominant pole.
"""

from dataclasses import dataclass, field, fields

from sunlay.blocks.ota import core
from sunlay.blocks.ota.core import Size
from sunlay.circuit import Circuit
from sunlay.tech import sky130

PORTS = ["vin", "vout", "vcm", "trim0", "trim1", "trim2", "irep", "vdd", "vss"]
RESISTOR = "res_xhigh_po_0p35"
# body resistance of the 0.35 um xhigh_po, head included, at tt and 27 C (ohm per um)
OHM_PER_UM = 7370.0
SEGMENT_MIN_UM = 2.0
TAP_COUNT = 8
# core ports fed by the bias generator, and by the block's own pins
CORE_NETS = {"vin": "vin", "vout": "vout", "vbn": "vbn", "vcm": "vcm", "vb5n": "vb5n",
             "vwp": "vwp", "vwn": "vwn", "vdd": "vdd", "vss": "vss"}


def _default(w, l, nf=1):
    return field(default_factory=lambda: Size(w, l, nf))


@dataclass(frozen=True)
class BiasParams:
    vcm: float = 0.9  # V_cm the fractions are set for
    ladder_ua: float = 0.1
    # 55 mV apart, about 1.33 times in stack current a code, with fs one code below the
    # top (design note "Target and trim")
    taps: tuple = (0.447, 0.502, 0.557, 0.612, 0.667, 0.722, 0.777, 0.832)
    vbn: float = 0.635
    vb5n: float = 0.60
    replica: int = 8
    # Gate area of the replica's devices and of the irep copy, as arrays of the same
    # unit: k times the chains and k times the units in series give k squared the area
    # at the same W/L, and a k times smaller threshold sigma.
    replica_area: tuple = (("M7n", 3), ("M3p", 3), ("M3n", 2), ("M1p", 2), ("M1n", 2))
    irep_area: int = 2
    switch_n: Size = _default(0.42, 0.15)
    switch_p: Size = _default(0.42, 0.15)
    inverter_n: Size = _default(0.42, 0.15)
    inverter_p: Size = _default(0.42, 0.15)
    # servo amplifier
    pair: Size = _default(4.0, 1.0)
    mirror: Size = _default(1.0, 2.0)
    tail: Size = _default(0.5, 4.0)
    # MOS capacitors on vwp, vbn, vb5n, vwn and the replica's output
    cap_vwp: Size = _default(10.0, 12.0)
    cap_vbn: Size = _default(10.0, 12.0)
    cap_vb5n: Size = _default(5.0, 6.0)
    cap_vwn: Size = _default(10.0, 12.0)
    cap_replica: Size = _default(6.0, 6.0)
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        if not self.ladder_ua > 0:
            raise ValueError(f"ladder: current {self.ladder_ua} uA must be positive")
        if len(self.taps) != TAP_COUNT:
            raise ValueError(f"trim: {len(self.taps)} taps, the 3-bit trim needs {TAP_COUNT}")
        if any(b <= a for a, b in zip(self.taps, self.taps[1:])):
            raise ValueError(f"trim: taps {self.taps} do not rise")
        for name, value in [("tap", v) for v in self.taps] + [("vbn", self.vbn), ("vb5n", self.vb5n)]:
            if not 0 < value < self.vcm:
                raise ValueError(f"ladder: {name} {value} V lies outside 0 to V_cm = {self.vcm} V")
        points = self.points()
        for low, high in zip(points, points[1:]):
            length = segment_length(self, high[0] - low[0])
            if length < SEGMENT_MIN_UM:
                raise ValueError(f"ladder: the segment from {low[1]} to {high[1]} is {length:.2f} um, "
                                 f"under {SEGMENT_MIN_UM} um")
        if self.replica < 2:
            raise ValueError(f"replica: ratio {self.replica} must be at least 2")
        names = [entry[0] for entry in self.replica_area]
        if len(set(names)) != len(names):
            raise ValueError(f"replica_area: a device named twice in {names}")
        for entry in list(self.replica_area) + [("irep copy", self.irep_area)]:
            if len(entry) not in (2, 3):
                raise ValueError(f"replica_area: {entry!r} is not (device, k) or (device, chains "
                                 "times, series times)")
            for k in entry[1:]:
                if not isinstance(k, int) or isinstance(k, bool) or k < 1:
                    raise ValueError(f"replica_area: {entry[0]} factor {k!r} must be a whole "
                                     "number of at least 1")
        for item in fields(self):
            size = getattr(self, item.name)
            if isinstance(size, Size):
                sky130.check_length(size.l, f"{item.name} L")
                sky130.check_fingers(size.w, size.nf)

    def points(self):
        """Ladder nodes from vss up to vcm, as (voltage, net)."""
        inner = [(v, f"t{k}") for k, v in enumerate(self.taps)]
        inner += [(self.vbn, "vbn"), (self.vb5n, "vb5n")]
        if len({v for v, _ in inner}) != len(inner):
            raise ValueError("ladder: two taps at one voltage")
        return [(0.0, "vss")] + sorted(inner) + [(self.vcm, "vcm")]


def segment_length(params, volts):
    """Length (um, on the 5 nm grid) of a ladder segment that drops volts."""
    ohms = volts / (params.ladder_ua * 1e-6)
    return round(ohms / OHM_PER_UM * 200) / 200


def ladder(c, params):
    points = params.points()
    for k, (low, high) in enumerate(zip(points, points[1:])):
        c.add_resistor(f"Rlad{k}", RESISTOR, segment_length(params, high[0] - low[0]),
                       high[1], low[1], "vss")


def _gate(c, name, size, model, d, g, s, b):
    c.add(name, model, size.w, size.l, size.nf, d, g, s, b)


def trim(c, params):
    n, p = "nfet_01v8", "pfet_01v8"
    for bit in range(3):
        _gate(c, f"Minv{bit}n", params.inverter_n, n, f"trim{bit}b", f"trim{bit}", "vss", "vss")
        _gate(c, f"Minv{bit}p", params.inverter_p, p, f"trim{bit}b", f"trim{bit}", "vdd", "vdd")
    level = [f"t{k}" for k in range(TAP_COUNT)]
    for bit in range(3):
        chosen = []
        for j in range(0, len(level), 2):
            out = "vwn" if len(level) == 2 else f"mux{bit}_{j // 2}"
            # the lower input passes with the bit low, the upper with it high
            for half, source, on, off in (("a", level[j], f"trim{bit}b", f"trim{bit}"),
                                          ("b", level[j + 1], f"trim{bit}", f"trim{bit}b")):
                _gate(c, f"Mx{bit}_{j}{half}n", params.switch_n, n, out, on, source, "vss")
                _gate(c, f"Mx{bit}_{j}{half}p", params.switch_p, p, out, off, source, "vdd")
            chosen.append(out)
        level = chosen


def servo(c, params):
    n, p = "nfet_01v8", "pfet_01v8"
    # vrep sits on the mirror's diode side, so vwp rises when the replica's midpoint does
    _gate(c, "Ms1", params.pair, n, "sdiode", "vrep", "stail", "vss")
    _gate(c, "Ms2", params.pair, n, "vwp", "vcm", "stail", "vss")
    _gate(c, "Ms3", params.mirror, p, "sdiode", "sdiode", "vdd", "vdd")
    _gate(c, "Ms4", params.mirror, p, "vwp", "sdiode", "vdd", "vdd")
    _gate(c, "Ms5", params.tail, n, "stail", "vb5n", "vss", "vss")


def capacitors(c, params):
    n, p = "nfet_01v8", "pfet_01v8"
    # pfets with their channel on vdd stay inverted for every gate voltage under 0.8 V
    _gate(c, "Mcvbn", params.cap_vbn, p, "vdd", "vbn", "vdd", "vdd")
    _gate(c, "Mcvb5n", params.cap_vb5n, p, "vdd", "vb5n", "vdd", "vdd")
    _gate(c, "Mcvwn", params.cap_vwn, p, "vdd", "vwn", "vdd", "vdd")
    _gate(c, "Mcvwp", params.cap_vwp, n, "vss", "vwp", "vss", "vss")
    _gate(c, "Mcrep", params.cap_replica, n, "vss", "vrep", "vss", "vss")


def replica_size(name, size, ratio):
    """The replica's counterpart of one core device, as (unit size, chains in parallel,
    units in series in each chain)."""
    unit = Size(size.w / size.nf, size.l, 1)
    if size.nf % ratio == 0:
        return unit, size.nf // ratio, size.series
    if ratio % size.nf == 0:
        return unit, 1, size.series * ratio // size.nf
    raise ValueError(f"replica: {name} has {size.nf} units, which {ratio} neither divides nor "
                     "is divided by")


def replica(c, core_params, ratio, area=()):
    """The core at 1/ratio, its input on its output (vrep), its nets prefixed R. A device
    named in area is drawn k times wider and k times longer in its own units."""
    nets = dict(CORE_NETS, vin="vrep", vout="vrep")
    sides = {entry[0]: (entry[1], entry[-1]) for entry in area}
    unknown = sorted(set(sides) - {d.name for d in core.circuit(core_params).devices})
    if unknown:
        raise ValueError(f"replica_area: {unknown[0]} is no device of the core")
    for device in core.circuit(core_params).devices:
        def net(terminal):
            name = device.net(terminal)
            return nets.get(name, "R" + name)
        size = getattr(core_params, device.name.lower())
        unit, chains, series = replica_size(device.name, size, ratio)
        more_chains, more_series = sides.get(device.name, (1, 1))
        core.array(c, "R" + device.name, device.model, unit, chains * more_chains,
                   series * more_series, net("d"), net("g"), net("s"), net("b"))


def irep_copy(c, core_params, ratio, k=1):
    """A quarter of the replica's M1n, on its gate, to the pin irep: units of M1n, in
    parallel or in series, in a square array of side k."""
    size = core_params.m1n
    unit, chains, series = replica_size("M1n", size, ratio)
    units = chains / (4 * series)
    if units >= 1 and units == int(units):
        chains, series = int(units), 1
    elif abs(round(1 / units) - 1 / units) < 1e-9:
        chains, series = 1, round(1 / units)
    else:
        raise ValueError(f"irep: a quarter of the replica's M1n is {units} units, not a whole "
                         "number of units or of units in series")
    core.array(c, "Mirep", "nfet_01v8", unit, chains * k, series * k, "irep", "Rgn", "vss", "vss",
               inner="irep")


def circuit(core_params=core.BLOCK_CORE, params=BiasParams(), name="gain_boosted_ota"):
    params.validate()
    core_params.validate()
    if (core_params.p_gates not in ("vcm", "split") or core_params.shifter != "body"
            or core_params.n_body != "port"):
        raise ValueError("block: the core must be the body candidate with its p-well on vwn and "
                         "its PMOS loads on vcm")
    c = Circuit(name, ports=list(PORTS))
    for device in core.expanded(core_params).devices:
        c.add_copy(device, **{t: CORE_NETS.get(device.net(t), device.net(t)) for t in "dgsb"})
    replica(c, core_params, params.replica, params.replica_area)
    irep_copy(c, core_params, params.replica, params.irep_area)
    ladder(c, params)
    trim(c, params)
    servo(c, params)
    capacitors(c, params)
    return c
