"""Operating-point study of the OTA core at the five corners, one candidate P-side shifter
at a time.

Each run holds the core in unity feedback with the 2.5 pF load and fixed bias sources.
One ngspice session sweeps the P-side bias vbp over the range a servo could apply and
prints V_mid at each step; a second session, at the step nearest 900 mV, prints every
device's operating point and integrates the output noise from 1 Hz to 10 MHz.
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
SERVO_RANGE = tuple(round(0.40 + 0.05 * k, 2) for k in range(15))  # vbp, V
BIAS = {"vbn": 0.62, "vb5n": 0.60, "vb6p": 0.75}
# devices meant to run in weak inversion; the rest are loads
WEAK = ("M1n", "M1p", "M4n", "M4p", "M2n", "M2p", "M7n", "M5p", "M6n")
FIELDS = ("id", "vgs", "vth", "vds", "vdsat", "gm", "gds", "cgg", "cdd")
NODES = ("cp", "cn", "g4p", "g4n", "gn")
# the follower that drives M1p's gate, the gate it drives and its load, for p4
P_SIDE = {"preshift": ("M2p", "M1p", "M3p"), "pn": ("M7n", "M1p", "M8n"), "direct": None}
SWEEP = re.compile(r"^sweep vbp=(\S+) vmid=(\S+) iq=(\S+)$")
DEVICE = re.compile(r"^dev (\w+) " + " ".join(rf"{f}=(\S+)" for f in FIELDS) + "$")


class StudyError(RuntimeError):
    """An ngspice run of the study that cannot be read."""


def _model(circuit, name):
    kind = "nfet" if circuit.device(name).model == "nfet_01v8" else "pfet"
    return f"@m.xdut.x{name.lower()}.msky130_fd_pr__{kind}_01v8"


def fixture(params, corner, vbp):
    circuit = core.circuit(params)
    lines = [
        f"OTA core operating point, {params.shifter}, {corner}",
        sim.models(corner),
        spice_plain(circuit),
        "Xdut vin vout vbn vbp vb5n vb6p vdd vss ota_core",
        "Vdd vdd 0 1.8",
        "Vss vss 0 0",
        "Vprobe vout vin 0 ac 1",
        f"Cload vout 0 {LOAD_PF}p",
        f"Vbn vbn 0 {BIAS['vbn']}",
        f"Vbp vbp 0 {vbp}",
        f"Vb5n vb5n 0 {BIAS['vb5n']}",
        f"Vb6p vb6p 0 {BIAS['vb6p']}",
    ]
    return circuit, lines


def sweep_deck(params, corner):
    _, lines = fixture(params, corner, SERVO_RANGE[0])
    lines += [".control", "set num_threads=1",
              "foreach v " + " ".join(str(v) for v in SERVO_RANGE),
              "  alter vbp dc = $v", "  op",
              "  let iq = -i(vdd)",
              '  echo "sweep vbp=$v vmid=$&v(vout) iq=$&iq"',
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_deck(params, corner, vbp):
    circuit, lines = fixture(params, corner, vbp)
    lines += [".control", "set num_threads=1", "op"]
    for device in circuit.devices:
        probe = _model(circuit, device.name)
        for field in FIELDS:
            lines.append(f"let {device.name.lower()}_{field} = {probe}[{field}]")
        values = " ".join(f"{f}=$&{device.name.lower()}_{f}" for f in FIELDS)
        lines.append(f'echo "dev {device.name} {values}"')
    nodes = " ".join(f"{n}=$&v(xdut.{n})" for n in NODES)
    lines += ["let iq = -i(vdd)", 'echo "point vmid=$&v(vout) iq=$&iq"', f'echo "nodes {nodes}"',
              "noise v(vout) vprobe dec 20 1 10meg", "setplot noise2",
              'echo "noise out=$&onoise_total"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_sweep(text):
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
    if len(rows) != len(SERVO_RANGE):
        raise StudyError(f"the sweep printed {len(rows)} of {len(SERVO_RANGE)} steps")
    return rows


def parse_point(text, names):
    devices, point, noise, nodes = {}, None, None, None
    for line in text.splitlines():
        line = line.strip()
        try:
            if line.startswith("dev "):
                match = DEVICE.match(line)
                if not match:
                    raise ValueError
                devices[match.group(1)] = dict(zip(FIELDS, map(float, match.groups()[1:])))
            elif line.startswith("point "):
                values = dict(item.split("=") for item in line.split()[1:])
                point = (float(values["vmid"]), float(values["iq"]))
            elif line.startswith("nodes "):
                nodes = {k: float(v) for k, v in (item.split("=") for item in line.split()[1:])}
                if set(nodes) != set(NODES):
                    raise ValueError
            elif line.startswith("noise "):
                noise = float(line.split("=", 1)[1])
        except (ValueError, KeyError):
            raise StudyError(f"line not understood: {line!r}") from None
    missing = [name for name in names if name not in devices]
    absent = missing + [name for name, value in (("point", point), ("noise", noise),
                                                  ("nodes", nodes)) if value is None]
    if absent:
        raise StudyError(f"the run printed no figure for {', '.join(absent)}")
    return devices, point, noise, nodes


def nearest(rows):
    """The sweep step whose V_mid lies nearest the target; on a tie, the lower vbp."""
    return min(rows, key=lambda row: (abs(row[1] - VMID_TARGET), row[0]))


@dataclass
class Result:
    shifter: str
    corner: str
    vbp: float
    vmid: float
    iq: float
    noise: float
    devices: dict
    sweep: list
    nodes: dict

    def headroom(self):
        """Smallest |V_DS| - |V_DSAT| over all devices, with its device."""
        return min(((abs(d["vds"]) - abs(d["vdsat"]), name) for name, d in self.devices.items()))

    def strong(self):
        """Devices meant for weak inversion whose |V_GS| is not under |V_TH|."""
        return [name for name in WEAK if name in self.devices
                and abs(self.devices[name]["vgs"]) >= abs(self.devices[name]["vth"])]

    def pole(self, follower, gate, load):
        d = self.devices
        if follower not in d:
            return None
        cap = abs(d[gate]["cgg"]) + abs(d[load]["cdd"])
        return d[follower]["gm"] / (2 * math.pi * cap)

    def ugb(self):
        gm = self.devices["M1n"]["gm"] + self.devices["M1p"]["gm"]
        return gm / (2 * math.pi * (LOAD_PF * 1e-12 + abs(self.devices["M4n"]["cdd"])
                                    + abs(self.devices["M4p"]["cdd"])))

    def checks(self):
        margin, worst = self.headroom()
        p5 = self.pole("M2n", "M1n", "M3n")
        p4 = self.pole(*P_SIDE[self.shifter]) if P_SIDE[self.shifter] else None
        ugb = self.ugb()
        gate4p = self.nodes["g4p"]
        return {
            "vmid": abs(self.vmid - VMID_TARGET) <= VMID_WINDOW,
            "weak": not self.strong(),
            "headroom": margin >= HEADROOM,
            "m4p_gate": gate4p >= 0.2,
            "iq": self.iq * 1e6 < IQ_MAX_UA,
            "p4": p4 is None or p4 >= 3 * ugb,
            "p5": p5 is not None and p5 >= 3 * ugb,
        }


def run_one(shifter, corner, folder, params=None):
    params = params or core.CoreParams(shifter=shifter)
    folder = Path(folder) / f"{shifter}_{corner}"
    sweep = parse_sweep(_ngspice(sweep_deck(params, corner), folder / "sweep"))
    vbp, _, _ = nearest(sweep)
    names = [d.name for d in core.circuit(params).devices]
    devices, (vmid, iq), noise, nodes = parse_point(
        _ngspice(point_deck(params, corner, vbp), folder / "point"), names)
    return Result(shifter, corner, vbp, vmid, iq, noise, devices, sweep, nodes)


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


def table(results):
    head = ("| corner | vbp (V) | V_mid (mV) | I_Q (uA) | worst headroom (mV) | M4p gate (V) "
            "| p4 (MHz) | p5 (MHz) | UGB est. (MHz) | noise (uV rms) | failed |")
    lines = [head, "|" + "---|" * 11]
    for r in results:
        margin, worst = r.headroom()
        p4 = r.pole(*P_SIDE[r.shifter]) if P_SIDE[r.shifter] else None
        p5 = r.pole("M2n", "M1n", "M3n")
        failed = [name for name, ok in r.checks().items() if not ok]
        lines.append(
            f"| {r.corner} | {r.vbp:.2f} | {r.vmid * 1000:.0f} | {r.iq * 1e6:.2f} "
            f"| {margin * 1000:.0f} ({worst}) | {r.nodes['g4p']:.2f} "
            f"| {'-' if p4 is None else f'{p4 / 1e6:.1f}'} | {p5 / 1e6:.1f} | {r.ugb() / 1e6:.2f} "
            f"| {r.noise * 1e6:.0f} | {', '.join(failed) or 'none'} |")
    return "\n".join(lines)


def sweep_table(results):
    lines = ["| vbp (V) | " + " | ".join(r.corner for r in results) + " |",
             "|" + "---|" * (len(results) + 1)]
    for k, vbp in enumerate(SERVO_RANGE):
        lines.append(f"| {vbp:.2f} | " + " | ".join(f"{r.sweep[k][1] * 1000:.0f}" for r in results) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.blocks.ota.study")
    parser.add_argument("--out", default="build/runs/study")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("shifters", nargs="*", default=list(core.SHIFTERS))
    args = parser.parse_args(argv)
    jobs = [(s, c) for s in args.shifters for c in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run_one, *job, args.out) for job in jobs}
    status = 0
    for shifter in args.shifters:
        results = []
        for corner in CORNERS:
            try:
                results.append(futures[(shifter, corner)].result())
            except StudyError as error:
                print(f"{shifter} {corner}: {error}")
                status = 1
        print(f"\n{shifter}: operating point at the vbp step nearest 900 mV\n")
        print(table(results))
        print(f"\n{shifter}: V_mid (mV) over the servo's range of vbp\n")
        print(sweep_table(results))
    return status


if __name__ == "__main__":
    sys.exit(main())
