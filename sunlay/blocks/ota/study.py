"""Operating-point study of the OTA core at the five corners, one candidate P-side shifter
at a time.

Each run holds the core in unity feedback with the 2.5 pF load and fixed bias sources.
One ngspice session sweeps the servo's lever (vbp, or the P follower's well where the
candidate brings it out) over the range a servo could apply and prints V_mid at each
step. A second session, at the lever setting interpolated to 900 mV, prints every
device's operating point, the loop gain in AC, the follower poles and the output noise
integrated from 1 Hz to 10 MHz.
"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sunlay import sim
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


# the servo's lever for each candidate and the range its amplifier can drive, V
SERVO = {
    "preshift": ("vbp", _steps(0.30, 1.50)),
    "body": ("vwp", _steps(0.90, 1.80)),
    "pn": ("vbp", _steps(0.30, 1.50)),
    "direct": ("vbp", _steps(0.30, 1.50)),
}
# fixed biases, as fractions of V_cm that a diode ladder can give
BIAS = {"vbn": 0.62, "vbp": 1.075, "vb5n": 0.60, "vb6p": 0.75}
# devices meant to run in weak inversion; the rest are loads
WEAK = ("M1n", "M1p", "M4n", "M4p", "M2n", "M2p", "M7n", "M5p", "M6n")
FIELDS = ("id", "vgs", "vth", "vds", "vdsat", "gm", "gds", "cgg", "cgs", "cgb", "capbd", "capbs")
NODES = ("cp", "cn", "g4p", "g4n", "gn")
# the follower that drives M1p's gate, the gate it drives, its load, its input node, and
# whether its body sits on its source
P_SIDE = {"preshift": ("M2p", "M1p", "M3p", "n7", True),
          "body": ("M2p", "M1p", "M3p", "n7", False),
          "pn": ("M7n", "M1p", "M8n", "n2", True), "direct": None}
N_SIDE = ("M2n", "M1n", "M3n", "vin", True)
SWEEP = re.compile(r"^sweep x=(\S+) vmid=(\S+) iq=(\S+)$")
DEVICE = re.compile(r"^dev (\w+) " + " ".join(rf"{f}=(\S+)" for f in FIELDS) + "$")
LOOP = ("gain_db", "ugb_hz", "pm_deg", "p4_hz", "p5_hz")


class StudyError(RuntimeError):
    """An ngspice run of the study that cannot be read."""


def _model(circuit, name):
    kind = "nfet" if circuit.device(name).model == "nfet_01v8" else "pfet"
    return f"@m.xdut.x{name.lower()}.msky130_fd_pr__{kind}_01v8"


def fixture(params, corner, lever):
    circuit = core.circuit(params)
    port, _ = SERVO[params.shifter]
    levels = dict(BIAS, **{port: lever})
    lines = [
        f"OTA core operating point, {params.shifter}, {corner}",
        sim.models(corner),
        spice_plain(circuit),
        "Xdut " + " ".join(circuit.ports) + f" {circuit.name}",
        "Vdd vdd 0 1.8",
        "Vss vss 0 0",
        "Vprobe vout vin 0 ac 1",
        f"Cload vout 0 {LOAD_PF}p",
    ]
    for name in circuit.ports:
        if name in levels:
            lines.append(f"V{name} {name} 0 {levels[name]}")
    return circuit, lines


def sweep_deck(params, corner):
    port, steps = SERVO[params.shifter]
    _, lines = fixture(params, corner, steps[0])
    lines += [".control", "set num_threads=1",
              "foreach v " + " ".join(str(v) for v in steps),
              f"  alter v{port} dc = $v", "  op",
              "  let iq = -i(vdd)",
              '  echo "sweep x=$v vmid=$&v(vout) iq=$&iq"',
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _pole(name, out, into):
    """The -3 dB frequency of one follower, from its input node to its output node."""
    return [f"let {name}_h = mag(v({out})/v({into}))",
            f"let {name}_edge = {name}_h[0] / sqrt(2)",
            f"meas ac {name}_hz when {name}_h=$&{name}_edge fall=1"]


def point_deck(params, corner, lever):
    circuit, lines = fixture(params, corner, lever)
    lines += [".control", "set num_threads=1", "op"]
    for device in circuit.devices:
        probe = _model(circuit, device.name)
        for field in FIELDS:
            lines.append(f"let {device.name.lower()}_{field} = {probe}[{field}]")
        values = " ".join(f"{f}=$&{device.name.lower()}_{f}" for f in FIELDS)
        lines.append(f'echo "dev {device.name} {values}"')
    nodes = " ".join(f"{n}=$&v(xdut.{n})" for n in NODES)
    lines += ["let iq = -i(vdd)", 'echo "point vmid=$&v(vout) iq=$&iq"', f'echo "nodes {nodes}"']

    # loop gain through the probe; the input is a gate, so the probe is exact at dc
    lines += ["ac dec 40 1 10g",
              "let loop = -v(vout)/v(vin)",
              "let loop_db = db(loop)",
              "let loop_ph = 180 / pi * cph(loop)",
              "let gain_db = loop_db[0]",
              "meas ac ugb_hz when loop_db=0 fall=1",
              "meas ac phase_at_ugb find loop_ph at=ugb_hz",
              "let pm_deg = 180 + phase_at_ugb"]
    p_side = P_SIDE[params.shifter]
    lines += _pole("p5", "xdut.gn", N_SIDE[3])
    if p_side:
        lines += _pole("p4", "xdut.gp", f"xdut.{p_side[3]}")
    else:
        lines.append("let p4_hz = 0")
    lines.append('echo "loop ' + " ".join(f"{k}=$&{k}" for k in LOOP) + '"')
    lines += ["noise v(vout) vprobe dec 20 1 10meg", "setplot noise2",
              'echo "noise out=$&onoise_total"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    devices, point, noise, nodes, loop = {}, None, None, None, None
    for line in text.splitlines():
        line = line.strip()
        try:
            if line.startswith("dev "):
                match = DEVICE.match(line)
                if not match:
                    raise ValueError
                devices[match.group(1)] = dict(zip(FIELDS, map(float, match.groups()[1:])))
            elif line.startswith("point "):
                values = _pairs(line)
                point = (values["vmid"], values["iq"])
            elif line.startswith("nodes "):
                nodes = _pairs(line)
                if set(nodes) != set(NODES):
                    raise ValueError
            elif line.startswith("loop "):
                loop = _pairs(line)
                if set(loop) != set(LOOP):
                    raise ValueError
            elif line.startswith("noise "):
                noise = float(line.split("=", 1)[1])
        except (ValueError, KeyError):
            raise StudyError(f"line not understood: {line!r}") from None
    missing = [name for name in names if name not in devices]
    absent = missing + [name for name, value in (("point", point), ("noise", noise),
                                                  ("nodes", nodes), ("loop", loop))
                        if value is None]
    if absent:
        raise StudyError(f"the run printed no figure for {', '.join(absent)}")
    return devices, point, noise, nodes, loop


def settle(rows):
    """The lever setting where V_mid crosses the target, interpolated between the two
    sweep steps around it; without a crossing, the step nearest the target (on a tie,
    the lower setting). Returns the setting and whether the target was reached."""
    for (x0, v0, _), (x1, v1, _) in zip(rows, rows[1:]):
        if (v0 - VMID_TARGET) * (v1 - VMID_TARGET) <= 0 and v0 != v1:
            return round(x0 + (VMID_TARGET - v0) * (x1 - x0) / (v1 - v0), 4), True
    step = min(rows, key=lambda row: (abs(row[1] - VMID_TARGET), row[0]))
    return step[0], False


@dataclass
class Result:
    shifter: str
    corner: str
    lever: float
    vmid: float
    iq: float
    noise: float
    devices: dict
    sweep: list
    nodes: dict
    loop: dict

    def headroom(self):
        """Smallest |V_DS| - |V_DSAT| over all devices, with its device."""
        return min(((abs(d["vds"]) - abs(d["vdsat"]), name) for name, d in self.devices.items()))

    def strong(self):
        """Devices meant for weak inversion whose |V_GS| is not under |V_TH|."""
        return [name for name in WEAK if name in self.devices
                and abs(self.devices[name]["vgs"]) >= abs(self.devices[name]["vth"])]

    def pole(self, follower, gate, load, source, body_on_source):
        """First estimate of a follower's pole: its g_m over the capacitance on its
        output. That is the C_gg of the gate it drives, the follower's own gate
        capacitance to that node (C_gs, and C_gb when the body sits on the source),
        the follower's junction on that node (the drain junction when the body sits
        on the source, else the source junction) and the load's drain junction."""
        d = self.devices
        own = abs(d[follower]["cgs"])
        if body_on_source:
            own += abs(d[follower]["cgb"])
        junction = d[follower]["capbd"] if body_on_source else d[follower]["capbs"]
        cap = abs(d[gate]["cgg"]) + own + abs(junction) + abs(d[load]["capbd"])
        return d[follower]["gm"] / (2 * math.pi * cap)

    def p4(self):
        return self.pole(*P_SIDE[self.shifter]) if P_SIDE[self.shifter] else None

    def p5(self):
        return self.pole(*N_SIDE)

    def ugb(self):
        """First estimate of the unity-gain frequency, (g_m1n + g_m1p) over the load."""
        gm = self.devices["M1n"]["gm"] + self.devices["M1p"]["gm"]
        out = sum(abs(self.devices[name]["capbd"]) for name in ("M4n", "M4p"))
        return gm / (2 * math.pi * (LOAD_PF * 1e-12 + out))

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


def run_one(shifter, corner, folder, params=None):
    params = params or core.CoreParams(shifter=shifter)
    folder = Path(folder) / f"{shifter}_{corner}"
    _, steps = SERVO[shifter]
    sweep = parse_sweep(_ngspice(sweep_deck(params, corner), folder / "sweep"), len(steps))
    lever, _ = settle(sweep)
    names = [d.name for d in core.circuit(params).devices]
    devices, (vmid, iq), noise, nodes, loop = parse_point(
        _ngspice(point_deck(params, corner, lever), folder / "point"), names)
    return Result(shifter, corner, lever, vmid, iq, noise, devices, sweep, nodes, loop)


def _ngspice(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(output)
    if done.returncode != 0:
        raise StudyError(f"ngspice exited with {done.returncode} in {folder}")
    for line in output.splitlines():
        if sim.FAILURE.match(line.strip()):
            raise StudyError(f"ngspice in {folder}: {line.strip()}")
    return output


def _mhz(value):
    return "-" if value is None else f"{value / 1e6:.1f}"


def table(results):
    port = SERVO[results[0].shifter][0] if results else "lever"
    head = (f"| corner | {port} (V) | V_mid (mV) | I_Q (uA) | worst headroom (mV) | M4p gate (V) "
            "| p4 est. / AC (MHz) | p5 est. / AC (MHz) | UGB est. / AC (MHz) | gain (dB) "
            "| PM (deg) | noise (uV rms) | failed |")
    lines = [head, "|" + "---|" * 13]
    for r in results:
        margin, worst = r.headroom()
        loop = r.loop
        p4_ac = loop["p4_hz"] if r.p4() is not None else None
        lines.append(
            f"| {r.corner} | {r.lever:.3f} | {r.vmid * 1000:.0f} | {r.iq * 1e6:.2f} "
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


def sweep_table(results):
    port, steps = SERVO[results[0].shifter]
    lines = [f"| {port} (V) | " + " | ".join(r.corner for r in results) + " |",
             "|" + "---|" * (len(results) + 1)]
    for k, x in enumerate(steps):
        lines.append(f"| {x:.2f} | " + " | ".join(f"{r.sweep[k][1] * 1000:.0f}" for r in results) + " |")
    return "\n".join(lines)


def _revision():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                              text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown revision"
    return f"revision {done.stdout.strip()}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.blocks.ota.study")
    parser.add_argument("--out", default="build/runs/study")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--devices", action="store_true",
                        help="print every device's operating point at every corner")
    parser.add_argument("--report", help="also write the tables to this file")
    parser.add_argument("shifters", nargs="*", default=list(core.SHIFTERS))
    args = parser.parse_args(argv)
    jobs = [(s, c) for s in args.shifters for c in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run_one, *job, args.out) for job in jobs}
    status = 0
    text = [f"Written by python -m sunlay.blocks.ota.study {' '.join(argv or sys.argv[1:])}, "
            f"at {_revision()}."]
    for shifter in args.shifters:
        results = []
        for corner in CORNERS:
            try:
                results.append(futures[(shifter, corner)].result())
            except StudyError as error:
                text.append(f"{shifter} {corner}: {error}")
                status = 1
        if not results:
            continue
        port = SERVO[shifter][0]
        text += [f"\n{shifter}: operating point with {port} set for V_mid = 900 mV\n",
                 table(results),
                 f"\n{shifter}: V_mid (mV) over the servo's range of {port}\n",
                 sweep_table(results)]
        if args.devices:
            for r in results:
                text += [f"\n{shifter}, {r.corner}: devices at {port} = {r.lever:.3f} V\n",
                         device_table(r)]
    output = "\n".join(text) + "\n"
    print(output, end="")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(output)
    return status


if __name__ == "__main__":
    sys.exit(main())
