"""The OTA core, a main inverter stack with two boosters and two level-shifter paths.

M1n's gate is driven by the NMOS follower M2n and M1p's gate by a P-side shifter, which is
one of four candidates. Every bias arrives on a port. In the block the PMOS loads' gates
sit on vcm, and the bias generator drives the other ports.
"""

from dataclasses import dataclass, field, fields

from sunlay.circuit import Circuit
from sunlay.primitives import stack
from sunlay.tech import sky130
from sunlay.tech.sky130 import rule

SHIFTERS = ("preshift", "body", "pn", "direct")
PORTS = ["vin", "vout", "vbn", "vbp", "vb5n", "vb6p", "vdd", "vss"]
# P-follower well port by candidate
WELL_PORT = {"body": "vwp"}
# N-follower p-well tie, its source or the trim's port
N_BODIES = ("source", "port")
# PMOS load gates: each on a port of its own (the study), both on vcm, or M3p's on vcm
# and the N booster's load M6p on vb5n, where its V_SG of about 1.2 V puts it near strong
# inversion and its current moves about 2 times over the corners instead of 9 (the block)
P_GATES = ("ports", "vcm", "split")
# widest follower finger the wells fit, um
FOLLOWER_FINGER_MAX = 10.0


@dataclass(frozen=True)
class Size:
    w: float  # total over the chains in parallel, um
    l: float  # of each unit, um
    nf: int = 1  # chains in parallel
    series: int = 1  # units in series in each chain


def _default(w, l, nf):
    return field(default_factory=lambda: Size(w, l, nf))


@dataclass(frozen=True)
class CoreParams:
    shifter: str = "body"
    n_body: str = "port"
    m1n: Size = _default(128.0, 0.35, 16)
    m4n: Size = _default(24.0, 0.5, 4)
    m1p: Size = _default(32.0, 0.35, 8)
    m4p: Size = _default(48.0, 0.5, 8)
    m2n: Size = _default(48.0, 0.5, 8)
    m3n: Size = _default(2.0, 2.0, 1)
    m2p: Size = _default(24.0, 0.18, 6)
    m3p: Size = _default(2.0, 0.18, 1)
    m7n: Size = _default(6.0, 0.5, 2)
    m8n: Size = _default(2.0, 2.0, 1)
    m5p: Size = _default(4.0, 0.15, 1)
    m5n: Size = _default(1.0, 4.0, 1)
    m6n: Size = _default(4.0, 0.5, 1)
    m6p: Size = _default(1.0, 4.0, 1)
    p_gates: str = "ports"
    kit: str = "sky130"

    def validate(self):
        sky130.check_kit(self.kit)
        if self.shifter not in SHIFTERS:
            raise ValueError(f"shifter: unknown P-side shifter {self.shifter!r}, not one of {SHIFTERS}")
        if self.n_body not in N_BODIES:
            raise ValueError(f"n_body: unknown body connection {self.n_body!r}, not one of {N_BODIES}")
        if self.p_gates not in P_GATES:
            raise ValueError(f"p_gates: unknown PMOS load gate {self.p_gates!r}, not one of {P_GATES}")
        for item in fields(self):
            size = getattr(self, item.name)
            if not isinstance(size, Size):
                continue
            name = item.name
            if size.l * 1000 < rule("poly.1a"):
                raise ValueError(f"poly.1a: {name} L = {size.l} um is under {rule('poly.1a') / 1000} um")
            if not isinstance(size.nf, int) or size.nf < 1:
                raise ValueError(f"fingers: {name} nf = {size.nf!r}")
            if not isinstance(size.series, int) or size.series < 1:
                raise ValueError(f"series: {name} series = {size.series!r}")
            if size.w / size.nf * 1000 < rule("difftap.2"):
                raise ValueError(
                    f"difftap.2: {name} finger width {size.w / size.nf:.3f} um is under "
                    f"{rule('difftap.2') / 1000} um")
            if name in FOLLOWERS and size.w / size.nf > FOLLOWER_FINGER_MAX:
                raise ValueError(
                    f"well: follower {name} finger width {size.w / size.nf:.2f} um is wider than "
                    f"the {FOLLOWER_FINGER_MAX} um its well is drawn for")


# Followers are drawn in wells of their own, because their sources sit well above the
# rail. The body sits on the source unless the well is the servo's or the trim's lever.
FOLLOWERS = ("m2n", "m2p", "m7n")


def array(c, name, model, unit, chains, series, d, g, s, b, inner=None):
    """chains in parallel of series units each, between s and d. Parallel units alone
    are one device of chains fingers; a single chain is name_0 upward from the source,
    and several are name_j_0 upward, each chain with inner nodes of its own."""
    if series == 1:
        c.add(name, model, unit.w * chains, unit.l, chains, d, g, s, b)
        return
    inner = inner or name
    for j in range(chains):
        label = "" if chains == 1 else f"_{j}"
        nodes = [s] + [f"{inner}{label}_{k}" for k in range(1, series)] + [d]
        for k in range(series):
            c.add(f"{name}{label}_{k}", model, unit.w, unit.l, 1, nodes[k + 1], g, nodes[k], b,
                  shared=stack.inner_sides(k, series))


def expanded(params, name="ota_core"):
    """The core with every device in series drawn as its units, as the netlist has it."""
    logical = circuit(params, name)
    c = Circuit(logical.name, ports=list(logical.ports))
    for device in logical.devices:
        size = getattr(params, device.name.lower())
        unit = Size(size.w / size.nf, size.l)
        array(c, device.name, device.model, unit, size.nf, size.series,
              *(device.net(t) for t in "dgsb"))
    return c


def circuit(params, name="ota_core"):
    """The core with one device for each name: W over its chains and L over its units in
    series, the long device it stands for. expanded() draws its units."""
    params.validate()
    ports = list(PORTS)
    vbp, vb6p = "vbp", "vb6p"
    if params.p_gates in ("vcm", "split"):
        ports = [port for port in ports if port not in ("vbp", "vb6p")]
        ports.insert(ports.index("vb5n"), "vcm")
        vbp = vb6p = "vcm"
        if params.p_gates == "split":
            vb6p = "vb5n"
    if params.shifter in WELL_PORT:
        ports.insert(-2, WELL_PORT[params.shifter])
    if params.n_body == "port":
        ports.insert(-2, "vwn")
    c = Circuit(name, ports=ports)

    def add(device, model, d, g, s, b):
        size = getattr(params, device.lower())
        c.add(device, model, size.w, size.l * size.series, size.nf, d, g, s, b)

    n, p = "nfet_01v8", "pfet_01v8"
    # main stack
    add("M1p", p, "cp", "gp" if params.shifter != "direct" else "vin", "vdd", "vdd")
    add("M4p", p, "vout", "g4p", "cp", "cp")
    add("M4n", n, "vout", "g4n", "cn", "vss")
    add("M1n", n, "cn", "gn", "vss", "vss")
    # boosters
    add("M5p", p, "g4p", "cp", "vdd", "vdd")
    add("M5n", n, "g4p", "vb5n", "vss", "vss")
    add("M6n", n, "g4n", "cn", "vss", "vss")
    add("M6p", p, "g4n", vb6p, "vdd", "vdd")
    # N side follower in its isolated p-well
    add("M2n", n, "vdd", "vin", "gn", "gn" if params.n_body == "source" else "vwn")
    add("M3n", n, "gn", "vbn", "vss", "vss")
    # P side shifter
    if params.shifter in ("preshift", "body"):
        add("M7n", n, "vdd", "vin", "n7", "n7")
        add("M8n", n, "n7", "vbn", "vss", "vss")
        add("M2p", p, "vss", "n7", "gp", WELL_PORT.get(params.shifter, "gp"))
        add("M3p", p, "gp", vbp, "vdd", "vdd")
    elif params.shifter == "pn":
        add("M2p", p, "vss", "vin", "n2", "n2")
        add("M3p", p, "n2", vbp, "vdd", "vdd")
        add("M7n", n, "vdd", "n2", "gp", "gp")
        add("M8n", n, "gp", "vbn", "vss", "vss")
    return c


# The block's core. Every device is drawn as unit fingers, so that the replica can take an
# eighth of it. M3p's gate sits on vcm, at L = 0.5 um, where a fixed V_SG of 0.9 V gives
# it a useful current. M6p's sits on vb5n, one long unit near strong inversion, so that
# the N booster's current moves about 2 times over the corners and not 9 (sizing B1,
# design note "Target and trim"). M1n and M2n are narrower than at sizing A4 and M2n
# shorter, for less capacitance on gn, and the pre-shifter carries two thirds as much.
BLOCK_CORE = CoreParams(
    shifter="body", n_body="port", p_gates="split",
    m1n=Size(96.0, 0.35, 16), m4n=Size(24.0, 0.5, 4), m1p=Size(32.0, 0.35, 8),
    m4p=Size(48.0, 0.5, 8), m2n=Size(40.0, 0.35, 8), m3n=Size(2.0, 1.0, 4),
    m2p=Size(24.0, 0.18, 8), m3p=Size(3.36, 0.5, 8, 2), m7n=Size(4.0, 0.5, 8),
    m8n=Size(2.0, 9.0, 4), m5p=Size(4.0, 0.15, 8), m5n=Size(1.0, 4.0, 2),
    m6n=Size(4.0, 0.5, 8), m6p=Size(0.42, 8.0, 1))
