"""The Circuit that every generator builds, and its two netlist writers."""

import io
import re
from dataclasses import dataclass, field

from sunlay.tech import sky130

TERMINALS = ("d", "g", "s", "b")
RESISTOR_TERMINALS = ("r0", "r1", "sub")
# the kit's MIM terminals, top plate first
CAPACITOR_TERMINALS = ("c0", "c1")

# S/D region length as the strip generator draws it, um
REGION_UM = 0.29


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float  # um, total over all fingers
    l: float  # um
    nf: int
    nets: dict
    # the terminals, of "d" and "s", whose diffusion is an uncontacted region shared with
    # the next unit of a series chain, so that each side of it has half the region
    shared: tuple = ()

    @property
    def kind(self):
        if self.model in sky130.RESISTORS:
            return "resistor"
        return "capacitor" if self.model in sky130.CAPACITORS else "mos"

    @property
    def terminals(self):
        return {"resistor": RESISTOR_TERMINALS, "capacitor": CAPACITOR_TERMINALS}.get(
            self.kind, TERMINALS)

    def net(self, terminal):
        if terminal not in self.terminals:
            raise KeyError(f"{self.name} has no terminal {terminal!r}, only {self.terminals}")
        return self.nets[terminal]


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    internal: list = field(default_factory=list)

    def add(self, name, model, w, l, nf, d, g, s, b, shared=()):
        """A MOS device; shared names the terminals whose diffusion is the uncontacted
        region between two units in series on one strip (single-finger units only)."""
        if model not in sky130.DEVICES:
            raise ValueError(f"device: unknown model {model!r}")
        shared = tuple(shared)
        if any(t not in ("d", "s") for t in shared) or len(set(shared)) != len(shared):
            raise ValueError(f"device {name}: shared = {shared!r}, only 'd' and 's' can be shared")
        if shared and nf != 1:
            raise ValueError(f"device {name}: only a single-finger unit shares a region, "
                             f"not nf = {nf}")
        return self._append(Device(name, model, w, l, nf, {"d": d, "g": g, "s": s, "b": b},
                                   shared))

    def add_copy(self, device, **nets):
        """A copy of a device of another circuit, its shared regions kept, with the nets
        given here in place of its own."""
        unknown = set(nets) - set(device.terminals)
        if unknown:
            raise KeyError(f"{device.name} has no terminal {sorted(unknown)}")
        terminal = {t: nets.get(t, device.nets[t]) for t in device.terminals}
        if device.kind == "resistor":
            return self.add_resistor(device.name, device.model, device.l, *terminal.values())
        if device.kind == "capacitor":
            return self.add_capacitor(device.name, device.model, device.w, device.l,
                                      *terminal.values())
        return self.add(device.name, device.model, device.w, device.l, device.nf,
                        *terminal.values(), shared=device.shared)

    def add_resistor(self, name, model, l, r0, r1, sub):
        sky130.check_resistor(model)
        if l <= 0:
            raise ValueError(f"resistor: length l = {l} um must be positive")
        sky130.to_nm(l)
        width = sky130.RESISTORS[model]["w"]
        return self._append(Device(name, model, width, l, 1, {"r0": r0, "r1": r1, "sub": sub}))

    def add_capacitor(self, name, model, w, l, top, bottom):
        """A MIM capacitor of w by l um, its top plate first as the kit's model has it."""
        sky130.check_capacitor(model)
        for value in (w, l):
            if not value > 0:
                raise ValueError(f"capacitor: w = {w}, l = {l} um must be positive")
            sky130.to_nm(value)
        return self._append(Device(name, model, w, l, 1, {"c0": top, "c1": bottom}))

    def _append(self, device):
        if any(other.name == device.name for other in self.devices):
            raise ValueError(f"device: name {device.name!r} used twice")
        for net in device.nets.values():
            if net not in self.ports and net not in self.internal:
                self.internal.append(net)
        self.devices.append(device)
        return device

    @property
    def nets(self):
        return list(self.ports) + list(self.internal)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def _number(value):
    return f"{value:.6g}"


def instance_params(device):
    """Parameters of one kit device, written as one finger with m = nf.

    ngspice picks the model bin from the whole W but evaluates BSIM4 per finger when
    nf > 1, which at W = 4 um, L = 1 um, nf = 4 lands in a bin whose Dsub is negative.
    One finger with m = nf avoids that and is also the form Magic extracts. Areas and
    perimeters are written as numbers, because the kit's default expressions name w and
    nf and ngspice reads those in the calling netlist.
    """
    nf = device.nf
    finger = device.w / nf
    # regions a finger: a region shared with the next unit in series counts half, as Magic
    # splits it between the two, area and perimeter alike
    drains = 0.5 if "d" in device.shared else (nf + 1) // 2
    sources = 0.5 if "s" in device.shared else (nf + 2) // 2
    values = [
        ("w", finger), ("l", device.l), ("nf", 1),
        ("ad", drains * finger * REGION_UM / nf),
        ("As", sources * finger * REGION_UM / nf),
        ("pd", 2 * drains * (finger + REGION_UM) / nf),
        ("ps", 2 * sources * (finger + REGION_UM) / nf),
        ("nrd", REGION_UM / finger), ("nrs", REGION_UM / finger),
        ("sa", 0), ("sb", 0), ("sd", 0), ("mult", nf), ("m", nf),
    ]
    return [(key, float(_number(value))) for key, value in values]


def spice_plain(circuit):
    """SPICE text of the circuit without importing Hdl21, for machines where it cannot be installed."""
    lines = [f"* {circuit.name}, written by sunlay.circuit.spice_plain", ""]
    lines.append(f".SUBCKT {circuit.name} " + " ".join(circuit.ports))
    for device in circuit.devices:
        if device.kind == "resistor":
            nets = " ".join(device.nets[t] for t in RESISTOR_TERMINALS)
            spice = sky130.RESISTORS[device.model]["spice"]
            lines.append(f"x{device.name} {nets} {spice} l='{_number(device.l)}' mult='1'")
            continue
        if device.kind == "capacitor":
            nets = " ".join(device.nets[t] for t in CAPACITOR_TERMINALS)
            spice = sky130.CAPACITORS[device.model]["spice"]
            lines.append(f"x{device.name} {nets} {spice} w='{_number(device.w)}' "
                         f"l='{_number(device.l)}' mult='1'")
            continue
        nets = " ".join(device.nets[t] for t in TERMINALS)
        params = " ".join(f"{key}='{_number(value)}'" for key, value in instance_params(device))
        spice = sky130.DEVICES[device.model]["spice"]
        lines.append(f"x{device.name} {nets} {spice} {params}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def hdl21_module(circuit):
    import hdl21 as h
    import sky130_hdl21 as pdk

    primitive = {
        "nfet_01v8": pdk.primitives.NMOS_1p8V_STD,
        "pfet_01v8": pdk.primitives.PMOS_1p8V_STD,
        "res_xhigh_po_0p35": pdk.primitives.PM_PREC_0p35,
        "cap_mim_m3_1": pdk.primitives.MIM_M3,
    }
    module = h.Module(name=circuit.name)
    for port in circuit.ports:
        module.add(h.Port(name=port))
    for net in circuit.internal:
        module.add(h.Signal(name=net))
    for device in circuit.devices:
        if device.kind == "resistor":
            # the kit's ports r0 r1 sub are Hdl21's p n b, in the same order
            params = pdk.Sky130PrecResParams(l=device.l, mult=1)
            conns = {port: module.get(device.nets[t])
                     for port, t in zip(("p", "n", "b"), RESISTOR_TERMINALS)}
            module.add(primitive[device.model](params)(**conns), name=device.name)
            continue
        if device.kind == "capacitor":
            # the kit's ports c0 c1 are Hdl21's p n
            params = pdk.Sky130MimParams(w=device.w, l=device.l, mf=1)
            conns = {port: module.get(device.nets[t])
                     for port, t in zip(("p", "n"), CAPACITOR_TERMINALS)}
            module.add(primitive[device.model](params)(**conns), name=device.name)
            continue
        params = pdk.Sky130MosParams(**dict(instance_params(device)))
        conns = {t: module.get(device.nets[t]) for t in TERMINALS}
        module.add(primitive[device.model](params)(**conns), name=device.name)
    return module


def spice_hdl21(circuit):
    import hdl21 as h

    buffer = io.StringIO()
    h.netlist(hdl21_module(circuit), buffer, fmt="spice")
    return buffer.getvalue()


def spice(circuit):
    """The schematic netlist: Hdl21 where it is installed, else the plain writer."""
    try:
        import hdl21  # noqa: F401
        import sky130_hdl21  # noqa: F401
    except ImportError:
        return spice_plain(circuit)
    return spice_hdl21(circuit)


def _param(word):
    key, value = word.split("=", 1)
    value = value.strip("'")
    # Hdl21 names the MIM's multiplier mf, the kit's model mult
    if key.lower() == "mf":
        key = "mult"
    try:
        value = _number(float(value))
    except ValueError:
        pass
    return f"{key.lower()}={value}"


def cards(text):
    """Sorted instance and subcircuit cards of a netlist, with continuations joined
    and comments dropped, so that two writers can be compared."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"netlist: continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    result = []
    for card in joined:
        words = re.findall(r"\S+='[^']*'|\S+", card)
        head = words[0].lower()
        if head == ".subckt":
            result.append(("subckt", words[1], tuple(words[2:])))
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            params = [_param(w) for w in words if "=" in w]
            # A missing m reads as SPICE's default of 1. Hdl21 writes m='1' on the
            # resistor, which the plain writer leaves out.
            if not any(p.startswith("m=") for p in params):
                params.append("m=1")
            params = tuple(sorted(params))
            plain = [w for w in words if "=" not in w]
            result.append(("instance", plain[0].lower(), tuple(plain[1:-1]), plain[-1], params))
        else:
            raise ValueError(f"netlist: card not understood: {card!r}")
    return sorted(result)
