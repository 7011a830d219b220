"""Operating-point study of the OTA core at the five corners, one P-side shifter at a time.

Each run holds the core in unity feedback with its 2.5 pF load. One ngspice session sweeps
the servo's lever at every trim code, and calibration is emulated by the code whose stack
current, with V_mid settled, lies nearest the target. A second session at that code and
lever gives the operating points, loop gain, follower poles and output noise.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from sunlay import sim
from sunlay.analysis import hand
from sunlay.blocks.ota import core
from sunlay.circuit import spice_plain

CORNERS = ("tt", "ss", "ff", "fs", "sf")
LOAD_PF = 2.5
VMID_TARGET = 0.9
VMID_WINDOW = 0.030
UT = 0.0259
HEADROOM = 4 * UT
IQ_MAX_UA = 6.0
M4P_GATE_MIN = 0.2
POLE_RATIO = 3.0


def _steps(first, last, step=0.05):
    return tuple(round(first + step * k, 3) for k in range(round((last - first) / step) + 1))


# servo lever and range, V
SERVO = {
    "preshift": ("vbp", _steps(0.30, 1.50)),
    "body": ("vwp", _steps(0.90, 1.80)),
    "pn": ("vbp", _steps(0.30, 1.50)),
    "direct": ("vbp", _steps(0.30, 1.50)),
}
# The fixed biases are fractions of V_cm that a diode ladder can give.
BIAS = {"vbn": 0.635, "vbp": 1.06, "vb5n": 0.60, "vb6p": 0.75}
# N-side trim port and codes
TRIMS = {
    "none": ("vbn", (BIAS["vbn"],)),
    "current": ("vbn", _steps(0.56, 0.70, 0.02)),
    "well": ("vwn", _steps(0.12, 0.54, 0.06)),
}
# Calibration aims for this stack current, which gives 2.3 MHz of unity gain at tt.
STACK_TARGET = 1.2e-6
# weak-inversion devices, all but loads
WEAK = ("M1n", "M1p", "M4n", "M4p", "M2n", "M2p", "M7n", "M5p", "M6n")
FIELDS = ("id", "vgs", "vth", "vds", "vdsat", "gm", "gds", "gmbs", "cgg", "cgs", "cgb", "capbd",
          "capbs")
OVERLAP = re.compile(r"^(cgso|cgdo|cf)\s+(\S+)$")
NODES = ("cp", "cn", "g4p", "g4n", "gn")
# the follower that drives a stack gate: device, gate driven, load, input node
P_SIDE = {"preshift": ("M2p", "M1p", "M3p", "n7"), "body": ("M2p", "M1p", "M3p", "n7"),
          "pn": ("M7n", "M1p", "M8n", "n2"), "direct": None}
N_SIDE = ("M2n", "M1n", "M3n", "vin")
# follower stages from vin to each stack gate, with their loads
P_PATHS = {"preshift": (("M7n", "M8n"), ("M2p", "M3p")), "body": (("M7n", "M8n"), ("M2p", "M3p")),
           "pn": (("M2p", "M3p"), ("M7n", "M8n")), "direct": ()}
N_PATH = (("M2n", "M3n"),)
SWEEP = re.compile(r"^sweep t=(\S+) x=(\S+) vmid=(\S+) iq=(\S+) istack=(\S+)$")
LOOP = ("gain_db", "ugb_hz", "pm_deg", "p4_hz", "p5_hz")


class StudyError(RuntimeError):
    """An ngspice run of the study that cannot be read."""


BENCHES = Path(__file__).resolve().parents[2] / "benches" / "study"


def _range(steps):
    step = round(steps[1] - steps[0], 6) if len(steps) > 1 else 1.0
    return steps[0], steps[-1], step


def dut(params, trim, corner, lever, code, circuit=None):
    """The candidate's part of a study deck, with the core, its sources and ranges, and
    the device lists that the bench's control block walks. A circuit given in place of
    the candidate's own keeps the candidate's sources."""
    circuit = circuit or core.circuit(params)
    port, steps = SERVO[params.shifter]
    trim_port, codes = TRIMS[trim]
    lines = [f"* the {params.shifter} candidate with the trim '{trim}' at {corner}, "
             "written by sunlay.characterisation.study",
             spice_plain(circuit),
             "Xdut " + " ".join(circuit.ports) + f" {circuit.name}"]
    for name in circuit.ports:
        if name == port:
            lines.append(f"Vlever {name} 0 {lever}")
        elif name == trim_port:
            lines.append(f"Vtrim {name} 0 {code}")
        elif name in BIAS:
            lines.append(f"V{name} {name} 0 {BIAS[name]}")
    lines.append(".csparam first={} last={} step={}".format(*_range(steps)))
    lines.append(".csparam tfirst={} tlast={} tstep={}".format(*_range(codes)))
    kinds = {"nfet_01v8": [], "pfet_01v8": []}
    for device in circuit.devices:
        kinds[device.model].append(device.name.lower())
    lines += [".control",
              "set nfets = ( " + " ".join(kinds["nfet_01v8"]) + " )",
              "set pfets = ( " + " ".join(kinds["pfet_01v8"]) + " )",
              f"set p5_in = {N_SIDE[3]}", "set p5_out = xdut.gn"]
    if P_SIDE[params.shifter]:
        lines += [f"set p4_in = xdut.{P_SIDE[params.shifter][3]}", "set p4_out = xdut.gp"]
    lines.append(".endc")
    return "\n".join(lines)


def deck(bench, params, trim, corner, lever, code, circuit=None):
    """A study bench with the kit's models and the candidate put in below its title."""
    text = (BENCHES / bench).read_text().splitlines()
    head = [text[0], sim.models(corner), dut(params, trim, corner, lever, code, circuit)]
    return "\n".join(head + text[1:]) + "\n"


def sweep_deck(params, trim, corner):
    return deck("sweep.sp", params, trim, corner, SERVO[params.shifter][1][0], TRIMS[trim][1][0])


def point_deck(params, trim, corner, lever, code, circuit=None):
    return deck("point.sp", params, trim, corner, lever, code, circuit)


def parse_sweep(text, count):
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("sweep"):
            match = SWEEP.match(line)
            if not match:
                raise StudyError(f"sweep line not understood: {line!r}")
            try:
                rows.append(tuple(float(v) for v in match.groups()))
            except ValueError:
                raise StudyError(f"sweep line not understood: {line!r}") from None
    if len(rows) != count:
        raise StudyError(f"the sweep printed {len(rows)} of {count} steps")
    return rows


def _pairs(line):
    values = {}
    for item in line.split()[1:]:
        key, value = item.split("=")
        values[key] = float(value)
    return values


def parse_point(text, names):
    """Devices, point (V_mid, I_Q, trim and lever currents), noise, node voltages and loop
    figures of a point run. A missing figure fails, and so does a line that starts like a
    figure but cannot be read."""
    wanted = {name.lower(): name for name in names}
    devices, point, noise, nodes, loop = {}, None, None, {}, None
    overlaps, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        try:
            if line.startswith("overlap "):
                _, device = line.split()
                if device != "end" and device not in wanted:
                    raise ValueError
                current = wanted.get(device)
            elif current and OVERLAP.match(line):
                key, value = OVERLAP.match(line).groups()
                overlaps.setdefault(current, {})[key] = float(value)
            elif line.startswith("dev "):
                _, device, field, value = line.split()
                if device not in wanted or field not in FIELDS:
                    raise ValueError
                devices.setdefault(wanted[device], {})[field] = float(value)
            elif line.startswith("node "):
                _, node, value = line.split()
                if node not in NODES:
                    raise ValueError
                nodes[node] = float(value)
            elif line.startswith("point "):
                values = _pairs(line)
                point = (values["vmid"], values["iq"], values["itrim"], values["ilever"])
            elif line.startswith("loop "):
                loop = _pairs(line)
                if set(loop) != set(LOOP):
                    raise ValueError
            elif line.startswith("noise "):
                _, separator, value = line.partition("=")
                if not separator:
                    raise ValueError
                noise = float(value)
        except (ValueError, KeyError):
            raise StudyError(f"line not understood: {line!r}") from None
    absent = [f"{name} {field}" for name in names for field in FIELDS
              if field not in devices.get(name, {})]
    absent += [f"{name} overlap" for name in names
               if set(overlaps.get(name, {})) != {"cgso", "cgdo", "cf"}]
    absent += [f"node {node}" for node in NODES if node not in nodes]
    absent += [name for name, value in (("point", point), ("noise", noise), ("loop", loop))
               if value is None]
    if absent:
        shown = ", ".join(absent[:6]) + (", ..." if len(absent) > 6 else "")
        raise StudyError(f"the run printed no figure for {shown}")
    for name, found in overlaps.items():
        devices[name]["overlap"] = (found["cgso"] + found["cgdo"]) / 2 + found["cf"]
    return devices, point, noise, nodes, loop


def settle(rows):
    """The lever setting where V_mid crosses the target, whether it reached the target,
    and the stack current there.

    Rows are (lever, V_mid, stack current). A crossing is interpolated between the two
    steps around it. Without one, the step nearest the target is taken, the lower setting
    on a tie."""
    for (x0, v0, i0), (x1, v1, i1) in zip(rows, rows[1:]):
        if (v0 - VMID_TARGET) * (v1 - VMID_TARGET) <= 0 and v0 != v1:
            share = (VMID_TARGET - v0) / (v1 - v0)
            return round(x0 + share * (x1 - x0), 4), True, i0 + share * (i1 - i0)
    step = min(rows, key=lambda row: (abs(row[1] - VMID_TARGET), row[0]))
    return step[0], step[1] == VMID_TARGET, step[2]


@dataclass
class Code:
    """One trim code of the calibration: its voltage, the lever that brings V_mid to
    the target (or nearest it) and the stack current there."""
    value: float
    lever: float
    reached: bool
    stack: float


def calibrate(rows, codes, steps):
    """Settles the lever at every code and picks the code whose stack current lies
    nearest the target. Only codes that reach the V_mid target compete unless none does,
    and a tie goes to the lower code. Rows are the sweep's, code by code."""
    if len(rows) != len(codes) * steps:
        raise StudyError(f"the sweep printed {len(rows)} of {len(codes) * steps} steps")
    found = []
    for k, value in enumerate(codes):
        chunk = [(x, vmid, stack) for _, x, vmid, _, stack in rows[k * steps:(k + 1) * steps]]
        found.append(Code(value, *settle(chunk)))
    pool = [code for code in found if code.reached] or found
    best = min(pool, key=lambda code: (abs(code.stack - STACK_TARGET), code.value))
    return found.index(best), found


@dataclass
class Result:
    shifter: str
    trim: str
    corner: str
    code: int
    codes: list
    vmid: float
    iq: float
    noise: float
    devices: dict
    sweep: list
    nodes: dict
    loop: dict
    sources: tuple = (0.0, 0.0)

    @property
    def lever(self):
        return self.codes[self.code].lever

    def headroom(self):
        """Smallest |V_DS| - |V_DSAT| over all devices, with its device."""
        return min(((abs(d["vds"]) - abs(d["vdsat"]), name) for name, d in self.devices.items()))

    def strong(self):
        """Devices meant for weak inversion whose |V_GS| is not under |V_TH|."""
        return [name for name in WEAK if name in self.devices
                and abs(self.devices[name]["vgs"]) >= abs(self.devices[name]["vth"])]

    def table(self):
        """The device rows for the hand model, each with its W from the Circuit."""
        circuit = core.circuit(params_for(self.shifter, self.trim))
        rows = {d.name: dict(self.devices[d.name], w=d.w) for d in circuit.devices
                if d.name in self.devices}
        return circuit, hand.checked(rows, names=[d.name for d in circuit.devices])

    def paths(self, circuit):
        def stages(pairs):
            return tuple((f, load, circuit.device(f).net("b") == circuit.device(f).net("s"))
                         for f, load in pairs)
        return stages(P_PATHS[self.shifter]), stages(N_PATH)

    def pole(self, side):
        circuit, d = self.table()
        follower, gate, load, _ = side
        body = circuit.device(follower).net("b") == circuit.device(follower).net("s")
        cascode = "M4p" if gate == "M1p" else "M4n"
        return hand.follower_pole(d, follower, load, gate, cascode, body)

    def p4(self):
        return self.pole(P_SIDE[self.shifter]) if P_SIDE[self.shifter] else None

    def p5(self):
        return self.pole(N_SIDE)

    def ugb(self):
        """The hand model's unity-gain frequency for this candidate's paths."""
        circuit, d = self.table()
        p_path, n_path = self.paths(circuit)
        inputs = tuple(path[0] for path in (p_path, n_path) if path)
        gates = () if p_path else (("M1p", "M4p"),)
        return hand.ugb(d, p_path, n_path, inputs, gates)

    def checks(self):
        margin, _ = self.headroom()
        p4, p5, ugb = self.p4(), self.p5(), self.ugb()
        return {
            "vmid": abs(self.vmid - VMID_TARGET) <= VMID_WINDOW,
            "weak": not self.strong(),
            "headroom": margin >= HEADROOM,
            "m4p_gate": self.nodes["g4p"] >= M4P_GATE_MIN,
            "iq": self.iq * 1e6 < IQ_MAX_UA,
            "p4": p4 is None or p4 >= POLE_RATIO * ugb,
            "p5": p5 >= POLE_RATIO * ugb,
        }

    def failed(self):
        return [name for name, ok in self.checks().items() if not ok]


def params_for(shifter, trim):
    return core.CoreParams(shifter=shifter, n_body="port" if TRIMS[trim][0] == "vwn" else "source")


def widened(params, scale):
    """The parameters with the core's M3p made scale times wider, finger by finger."""
    m3p = params.m3p
    return replace(params, m3p=core.Size(m3p.w * scale, m3p.l, m3p.nf * scale))


def run_widened(result, scale, folder):
    """The point run again with M3p scale times wider in this core only, at the code and
    lever that calibration and the servo found for the clean core. This is the fault
    'M3p four times wider' with the servo's replica left clean, so the lever holds."""
    params = widened(params_for(result.shifter, result.trim), scale)
    folder = Path(folder) / f"{result.shifter}_{result.trim}_{result.corner}_m3p{scale}"
    names = [d.name for d in core.circuit(params).devices]
    code = TRIMS[result.trim][1][result.code]
    _, (vmid, iq, _, _), _, _, _ = parse_point(
        _ngspice(point_deck(params, result.trim, result.corner, result.lever, code), folder),
        names)
    return vmid, iq


def run_one(shifter, trim, corner, folder, params=None):
    params = params or params_for(shifter, trim)
    folder = Path(folder) / f"{shifter}_{trim}_{corner}"
    _, steps = SERVO[shifter]
    _, codes = TRIMS[trim]
    rows = parse_sweep(_ngspice(sweep_deck(params, trim, corner), folder / "sweep"),
                       len(steps) * len(codes))
    code, found = calibrate(rows, codes, len(steps))
    sweep = [(x, vmid, iq) for _, x, vmid, iq, _ in rows[code * len(steps):(code + 1) * len(steps)]]
    names = [d.name for d in core.circuit(params).devices]
    devices, (vmid, iq, itrim, ilever), noise, nodes, loop = parse_point(
        _ngspice(point_deck(params, trim, corner, found[code].lever, codes[code]),
                 folder / "point"), names)
    return Result(shifter, trim, corner, code, found, vmid, iq, noise, devices, sweep, nodes,
                  loop, (itrim, ilever))


def _ngspice(text, folder):
    try:
        return sim.ngspice(text, folder)
    except RuntimeError as error:
        raise StudyError(str(error)) from None


def _mhz(value):
    return "-" if value is None else f"{value / 1e6:.1f}"


def table(results):
    port = SERVO[results[0].shifter][0] if results else "lever"
    head = (f"| corner | code | {port} (V) | V_mid (mV) | I_Q (uA) | worst headroom (mV) | M4p gate (V) "
            "| p4 est. / AC (MHz) | p5 est. / AC (MHz) | UGB est. / AC (MHz) | gain (dB) "
            "| PM (deg) | noise (uV rms) | failed |")
    lines = [head, "|" + "---|" * 14]
    for r in results:
        margin, worst = r.headroom()
        loop = r.loop
        p4_ac = loop["p4_hz"] if r.p4() is not None else None
        lines.append(
            f"| {r.corner} | {r.code} | {r.lever:.3f} | {r.vmid * 1000:.0f} | {r.iq * 1e6:.2f} "
            f"| {margin * 1000:.0f} ({worst}) | {r.nodes['g4p']:.2f} "
            f"| {_mhz(r.p4())} / {_mhz(p4_ac)} | {_mhz(r.p5())} / {_mhz(loop['p5_hz'])} "
            f"| {r.ugb() / 1e6:.2f} / {loop['ugb_hz'] / 1e6:.2f} | {loop['gain_db']:.1f} "
            f"| {loop['pm_deg']:.1f} | {r.noise * 1e6:.0f} | {', '.join(r.failed()) or 'none'} |")
    return "\n".join(lines)


def device_table(result):
    lines = ["| device | I_D (nA) | V_GS (V) | V_TH (V) | V_DS (V) | V_DSAT (V) | gm/I_D (1/V) "
             "| weak |", "|" + "---|" * 8]
    for name, d in result.devices.items():
        current = abs(d["id"])
        ratio = d["gm"] / current if current else float("nan")
        weak = "yes" if abs(d["vgs"]) < abs(d["vth"]) else "no"
        lines.append(f"| {name} | {current * 1e9:.1f} | {abs(d['vgs']):.3f} | {abs(d['vth']):.3f} "
                     f"| {abs(d['vds']):.3f} | {abs(d['vdsat']):.3f} | {ratio:.1f} | {weak} |")
    return "\n".join(lines)


def code_table(results):
    """Stack current (uA) at every trim code with V_mid settled, '*' where the lever
    could not reach the target."""
    port = TRIMS[results[0].trim][0]
    lines = [f"| code | {port} (V) | " + " | ".join(r.corner for r in results) + " |",
             "|" + "---|" * (len(results) + 2)]
    for k, code in enumerate(results[0].codes):
        cells = [f"{r.codes[k].stack * 1e6:.2f}" + ("" if r.codes[k].reached else "*")
                 for r in results]
        lines.append(f"| {k} | {code.value:.2f} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def widened_table(results, scale, folder):
    lines = ["| corner | I_Q clean (uA) | I_Q widened (uA) | V_mid widened (mV) |",
             "|---|---|---|---|"]
    for r in results:
        vmid, iq = run_widened(r, scale, folder)
        lines.append(f"| {r.corner} | {r.iq * 1e6:.2f} | {iq * 1e6:.2f} | {vmid * 1000:.0f} |")
    return "\n".join(lines)


def sweep_table(results):
    port, steps = SERVO[results[0].shifter]
    lines = [f"| {port} (V) | " + " | ".join(r.corner for r in results) + " |",
             "|" + "---|" * (len(results) + 1)]
    for k, x in enumerate(steps):
        lines.append(f"| {x:.2f} | " + " | ".join(f"{r.sweep[k][1] * 1000:.0f}" for r in results) + " |")
    return "\n".join(lines)


LENGTH = re.compile(r"^length l=(\S+) vgs_n=(\S+) vsg_p=(\S+)$")


def parse_lengths(text, count=6):
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("length"):
            match = LENGTH.match(line)
            try:
                rows.append(tuple(float(v) for v in match.groups()))
            except (AttributeError, ValueError):
                raise StudyError(f"length line not understood: {line!r}") from None
    if len(rows) != count:
        raise StudyError(f"the device run printed {len(rows)} of {count} lengths")
    return rows


def length_table(folder):
    """|V_GS| of each device type at 20 nA/um over length, one ngspice session a corner."""
    bench = (BENCHES / "devices.sp").read_text().splitlines()
    columns = {}
    for corner in CORNERS:
        text = "\n".join([bench[0], sim.models(corner)] + bench[1:]) + "\n"
        columns[corner] = parse_lengths(_ngspice(text, Path(folder) / f"devices_{corner}"))
    lines = ["| L (um) | " + " | ".join(f"nfet {c}" for c in CORNERS) + " | "
             + " | ".join(f"pfet {c}" for c in CORNERS) + " |", "|" + "---|" * 11]
    for k, (length, _, _) in enumerate(columns["tt"]):
        cells = [f"{columns[c][k][1]:.3f}" for c in CORNERS] + [f"{columns[c][k][2]:.3f}" for c in CORNERS]
        lines.append(f"| {length:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def _revision():
    found = sim.revision()
    return "an unknown revision" if found == "no revision" else f"revision {found}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.study")
    parser.add_argument("--out", default="build/runs/study")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--devices", action="store_true",
                        help="print every device's operating point at every corner")
    parser.add_argument("--report", help="also write the tables to this file")
    parser.add_argument("--widen-m3p", type=int, metavar="SCALE",
                        help="also run each corner with the core's M3p SCALE times wider")
    parser.add_argument("runs", nargs="*", default=list(core.SHIFTERS) + ["body:current", "body:well"],
                        help="candidates, each as SHIFTER or SHIFTER:TRIM")
    args = parser.parse_args(argv)
    revision = _revision()
    runs = [tuple(run.split(":")) if ":" in run else (run, "none") for run in args.runs]
    for shifter, trim in runs:
        if shifter not in core.SHIFTERS or trim not in TRIMS:
            parser.error(f"unknown candidate or trim: {shifter}:{trim}")
    jobs = [(shifter, trim, corner) for shifter, trim in runs for corner in CORNERS]
    status = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run_one, *job, args.out) for job in jobs}
    text = [f"Written by python -m sunlay.characterisation.study {' '.join(argv or sys.argv[1:])}, "
            f"at {revision}."]
    try:
        text += ["\n|V_GS| (V) of a diode-connected device, W = 5 um, at 20 nA/um, "
                 "by length and corner\n", length_table(args.out)]
    except StudyError as error:
        text.append(f"devices: {error}")
        status = 1
    for shifter, trim in runs:
        results = []
        for corner in CORNERS:
            try:
                results.append(futures[(shifter, trim, corner)].result())
            except StudyError as error:
                text.append(f"{shifter} {trim} {corner}: {error}")
                status = 1
        if not results:
            continue
        port = SERVO[shifter][0]
        name = shifter if trim == "none" else f"{shifter} with the trim '{trim}'"
        text += [f"\n{name}: operating point with {port} set for V_mid = 900 mV\n",
                 table(results)]
        if len(TRIMS[trim][1]) > 1:
            text += [f"\n{name}: stack current (uA) at each code, V_mid settled by {port}\n",
                     code_table(results)]
        if args.widen_m3p and P_SIDE[shifter]:
            text += [f"\n{name}: M3p {args.widen_m3p} times wider in the core, code and "
                     f"{port} held\n", widened_table(results, args.widen_m3p, args.out)]
        text += [f"\n{name}: V_mid (mV) over the servo's range of {port}\n",
                 sweep_table(results)]
        if args.devices:
            # Print what each well source draws, because the top well codes sit up to
            # about 0.1 V above the follower's source.
            for r in results:
                text += [f"\n{name}, {r.corner}: devices at code {r.code}, "
                         f"{port} = {r.lever:.3f} V\n", device_table(r),
                         f"\nCurrent of the trim source {r.sources[0] * 1e12:.1f} pA, "
                         f"of the lever source {r.sources[1] * 1e12:.1f} pA."]
    sim.publish(text, args.report)
    return status


if __name__ == "__main__":
    sys.exit(main())
