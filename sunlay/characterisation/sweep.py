"""make sweep: every trim code of gain_boosted_ota at the five corners.

One ngspice session a corner steps the code with alter and finds the operating point at
each. The code whose irep lies nearest the target in ratio is marked, as calibration will
pick it, and the marked code is held to the limits of the bias step and to the core
study's pass conditions.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sunlay import sim
from sunlay.analysis import hand
from sunlay.blocks.ota import bias
from sunlay.checks import pending
from sunlay.characterisation import study, target
from sunlay.circuit import spice_plain
from sunlay.tech import sky130

BENCH = Path(__file__).resolve().parents[2] / "benches" / "sweep.sp"
CODES = 8
# the stack current that calibration aims for, and irep's share of it
STACK_TARGET = target.STACK_TARGET * 1e-6
IREP_SHARE = target.IREP_SHARE
VMID = 0.9
VMID_WINDOW = 0.030
IQ_MAX = 7.2e-6
REPLICA_WINDOW = 0.010
# the pre-shifter's pole on M2p's gate, in unity-gain frequencies
N7_RATIO = 5
WELL_MAX = 1e-9
# the servo's range: vwp within 0.1 V of vdd, or more than 0.3 V under M2p's source
RAIL_TOP = 0.1
RAIL_UNDER_SOURCE = 0.3
FIGURES = ("vmid", "vrep", "vwp", "gp", "vwn", "irep", "ivdd", "ivcm", "istack", "rstack",
           "i2n", "i7n", "i2p", "r2n", "r7n", "r2p", "i5p", "i6p", "r5p", "r6p", "itail", "iwell")
NODES = ("cp", "cn", "g4p", "g4n", "gn")
CORE = ("M1n", "M4n", "M5n", "M6n", "M2n", "M3n", "M7n", "M8n", "M1p", "M4p", "M5p", "M6p",
        "M2p", "M3p")
SERVO = ("Ms1", "Ms2", "Mcvwp", "Ms3", "Ms4")
DEVICES = CORE + SERVO
CODE_LINE = re.compile(r"^code (\d+) (.*)$")
# the replica's branch currents the bench reads, by the core device each copies
REPLICA_READS = {"rstack": "M1n", "r2n": "M2n", "r7n": "M7n", "r2p": "M2p", "r5p": "M5p", "r6p": "M6p"}
# and the main core's, which may be drawn in series too
MAIN_READS = {"istack": "M1n", "i2n": "M2n", "i7n": "M7n", "i2p": "M2p", "i5p": "M5p", "i6p": "M6p"}


class SweepError(RuntimeError):
    """A sweep run that cannot be read."""


# fields that add up over a device's chains
EXTENSIVE = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgb", "capbd", "capbs")


def units_read(circuit, names=DEVICES):
    """For each device of the names that the circuit draws in series, the unit the bench
    reads in its place, at the drain of one chain, and the number of chains."""
    present = {d.name for d in circuit.devices}
    found = {}
    for name in names:
        if name in present:
            continue
        units = [d for d in circuit.devices if d.name.startswith(f"{name}_")]
        tops = [d for d in units if not d.net("d").startswith(f"{name}_")]
        if not tops:
            raise SweepError(f"the block has no device {name}")
        found[name] = (min(tops, key=lambda d: d.name).name, len(tops))
    return found


def parse(text, reads=None):
    """Figures, node voltages and device tables at each code, in code order. A device in
    series is read at one unit at the drain, its extensive fields times its chains. A
    missing code, figure, node or device field, a value that is no finite number, or a line
    that cannot be read, fails."""
    figures, nodes, devices, overlaps, current = {}, {}, {}, {}, None
    reads = reads or {}
    wanted = {reads.get(name, (name, 1))[0].lower(): name for name in DEVICES}
    chains = {name: reads.get(name, (name, 1))[1] for name in DEVICES}
    for raw in text.splitlines():
        line = raw.strip()
        try:
            if line.startswith("code "):
                match = CODE_LINE.match(line)
                code = int(match.group(1))
                pairs = dict(item.split("=") for item in match.group(2).split())
                if set(pairs) != set(FIGURES):
                    raise ValueError
                figures[code] = {key: sim.finite(value, key) for key, value in pairs.items()}
            elif line.startswith("node "):
                _, code, node, value = line.split()
                if node not in NODES:
                    raise ValueError
                nodes.setdefault(int(code), {})[node] = sim.finite(value, node)
            elif line.startswith("dev "):
                _, code, device, field, value = line.split()
                if device not in wanted or field not in study.FIELDS:
                    raise ValueError
                scale = chains[wanted[device]] if field in EXTENSIVE else 1
                devices.setdefault(int(code), {}).setdefault(wanted[device], {})[field] = (
                    sim.finite(value, field) * scale)
            elif line.startswith("overlap "):
                _, device = line.split()
                if device != "end" and device not in wanted:
                    raise ValueError
                current = wanted.get(device)
            elif current and study.OVERLAP.match(line):
                key, value = study.OVERLAP.match(line).groups()
                overlaps.setdefault(current, {})[key] = sim.finite(value, key)
        except (ValueError, AttributeError, TypeError):
            raise SweepError(f"sweep line not understood: {line!r}") from None
    missing = [code for code in range(CODES) if code not in figures]
    if missing:
        raise SweepError(f"the sweep printed no figures for code {missing[0]}")
    for code in range(CODES):
        absent = [node for node in NODES if node not in nodes.get(code, {})]
        absent += [f"{name} {field}" for name in DEVICES for field in study.FIELDS
                   if field not in devices.get(code, {}).get(name, {})]
        if absent:
            raise SweepError(f"code {code}: the sweep printed nothing for {absent[0]}")
    for name in DEVICES:
        found = overlaps.get(name, {})
        if set(found) != {"cgso", "cgdo", "cf"}:
            raise SweepError(f"the sweep printed no overlap for {name}")
        for code in range(CODES):
            devices[code][name]["overlap"] = (found["cgso"] + found["cgdo"]) / 2 + found["cf"]
    return [Code(k, figures[k], nodes[k], devices[k]) for k in range(CODES)]


@dataclass
class Code:
    code: int
    figures: dict
    nodes: dict
    devices: dict

    def __getattr__(self, name):
        try:
            return self.__dict__["figures"][name]
        except KeyError:
            raise AttributeError(name) from None

    @property
    def iq(self):
        """Every current that enters the block, each counted at the pin where it enters."""
        return self.ivdd + max(self.ivcm, 0.0) + max(self.irep, 0.0)

    def railed(self, vdd=1.8):
        if self.vwp > vdd - RAIL_TOP:
            return "high"
        if self.vwp < self.gp - RAIL_UNDER_SOURCE:
            return "low"
        return ""


def pick(currents, target):
    """Index of the current nearest the target in ratio; on a tie, the lower index."""
    if not currents:
        raise SweepError("no code to pick from")
    # a NaN passes any comparison's negation and wins min(), so each value is held to be
    # a finite number greater than zero
    bad = [k for k, value in enumerate(currents) if not (math.isfinite(value) and value > 0)]
    if bad or not (math.isfinite(target) and target > 0):
        where = f"code {bad[0]}'s current {currents[bad[0]]}" if bad else f"the target {target}"
        raise SweepError(f"a current or the target is not a positive finite number: {where}")
    return min(range(len(currents)), key=lambda k: (abs(math.log(currents[k] / target)), k))


def core_checks(code, circuit):
    """The core study's pass conditions at one code, the poles from the hand model."""
    rows = {d.name: dict(code.devices[d.name], w=d.w) for d in circuit.devices}
    d = hand.checked(rows, names=[d.name for d in circuit.devices])
    headroom = min((abs(v["vds"]) - abs(v["vdsat"]), name) for name, v in code.devices.items()
                   if name in CORE)
    strong = [name for name in study.WEAK
              if abs(code.devices[name]["vgs"]) >= abs(code.devices[name]["vth"])]
    ugb = hand.ugb(d)
    return {
        "weak": not strong,
        "headroom": headroom[0] >= study.HEADROOM,
        "m4p_gate": code.nodes["g4p"] >= study.M4P_GATE_MIN,
        **pole_checks(hand.p4(d), hand.p5(d), hand.p4_n7(d), ugb),
    }, headroom, strong, (hand.p4(d), hand.p5(d), ugb, hand.p4_n7(d))


def pole_checks(p4, p5, n7, ugb):
    """The followers' poles against their budgets in unity-gain frequencies."""
    return {"p4": p4 >= study.POLE_RATIO * ugb, "p5": p5 >= study.POLE_RATIO * ugb,
            "n7": n7 >= N7_RATIO * ugb}


def checks(code):
    """The bias step's own limits at the marked code."""
    return {
        "vmid": abs(code.vmid - VMID) <= VMID_WINDOW,
        "iq": code.iq <= IQ_MAX,
        "servo": not code.railed(),
        "replica": abs(code.vrep - code.vmid) <= REPLICA_WINDOW,
        "well": abs(code.iwell) < WELL_MAX,
    }


def reach(codes):
    """The target's reach check at one corner: the reasons it fails, none if it holds."""
    try:
        return target.reach([c.irep for c in codes], STACK_TARGET * IREP_SHARE, target.SIGMA)
    except target.TargetError as error:
        return [str(error)]


def near_steps(codes, marked):
    """irep's steps from the code below the marked one and to the code above it."""
    ireps = [c.irep for c in codes]
    return [ireps[k + 1] / ireps[k] for k in (marked - 1, marked) if 0 <= k < len(ireps) - 1]


def iq_line(codes, marked):
    """I_Q as outside + slope x stack, from the marked code and the one above it (or below
    it at the top code): (outside in A, slope)."""
    k = marked if marked < len(codes) - 1 else marked - 1
    low, high = codes[k], codes[k + 1]
    slope = (high.iq - low.iq) / (high.istack - low.istack)
    return low.iq - slope * low.istack, slope


def replica_read(circuit, device, prefix="R"):
    """The current of the replica's copy of a core device (or with no prefix, of the core
    device itself): the sum over its chains, each read at its lowest unit."""
    name = prefix + device
    units = [d for d in circuit.devices if d.name == name or d.name.startswith(f"{name}_")]
    lowest = [d for d in units if not d.net("s").startswith(f"{name}_")]
    if not lowest:
        raise SweepError(f"the block has no {'replica of ' if prefix else ''}{device}")
    return " + ".join(f"@m.xdut.x{d.name.lower()}.m{sky130.DEVICES[d.model]['spice']}[id]"
                      for d in lowest)


def well_read(circuit):
    """The current into the p-well of M2n and its replica, forward positive: the bulk
    currents of every unit of both."""
    units = [d for d in circuit.devices if d.name in ("M2n", "RM2n")
             or d.name.startswith(("M2n_", "RM2n_"))]
    if not any(d.name.startswith("M2n") for d in units) or not any(
            d.name.startswith("RM2n") for d in units):
        raise SweepError("the block has no M2n or no replica of it")
    return " + ".join(f"@m.xdut.x{d.name.lower()}.m{sky130.DEVICES[d.model]['spice']}[{field}]"
                      for d in units for field in ("ibs", "ibd"))


def adapt(text, circuit):
    """The sweep bench's text with its reads of the replica's branches and of any device
    in series made for the circuit's own devices."""
    lines = text.splitlines()
    reads = {name.lower(): unit.lower() for name, (unit, _) in units_read(circuit).items()}
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) > 2 and words[0] == "let" and words[1] in REPLICA_READS:
            lines[k] = f"  let {words[1]} = {replica_read(circuit, REPLICA_READS[words[1]])}"
        if len(words) > 2 and words[0] == "let" and words[1] == "iwell":
            lines[k] = f"  let iwell = {well_read(circuit)}"
        if len(words) > 2 and words[0] == "let" and words[1] in MAIN_READS:
            lines[k] = f"  let {words[1]} = {replica_read(circuit, MAIN_READS[words[1]], '')}"
        if words[:2] in (["set", "nfets"], ["set", "pfets"]):
            lines[k] = " ".join(reads.get(word, word) for word in words)
    return "\n".join(lines) + "\n"


def deck(corner, netlist, temp=27, circuit=None):
    lines = adapt(BENCH.read_text(), circuit or bias.circuit()).splitlines()
    head = [lines[0], sim.models(corner), ".param vdd=1.8", f".temp {temp}",
            f".include {Path(netlist).resolve()}"]
    return "\n".join(head + lines[1:]) + "\n"


def run(corner, folder, temp=27, circuit=None):
    folder = Path(folder) / (corner if temp == 27 else f"{corner}_{temp}C")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "gain_boosted_ota.spice"
    circuit = circuit or bias.circuit()
    netlist.write_text(spice_plain(circuit))
    try:
        return parse(sim.ngspice(deck(corner, netlist, temp, circuit), folder), units_read(circuit))
    except RuntimeError as error:
        raise SweepError(f"{corner}: {error}") from None


def _ua(value):
    return f"{value * 1e6:.3f}"


def code_table(codes, marked):
    lines = ["| code | V_mid (mV) | replica (mV) | vwp (V) | railed | vwn (V) | irep (nA) "
             "| stack (uA) | I_Q (uA) | vdd, vcm, irep in (uA) | M2n, M7n, M2p (uA) "
             "| replica M2n, M7n, M2p (uA) | boosters M5p, M6p (uA) | p-well (pA) |",
             "|" + "---|" * 14]
    for c in codes:
        mark = " *" if c.code == marked else ""
        lines.append(
            f"| {c.code}{mark} | {c.vmid * 1e3:.1f} | {c.vrep * 1e3:.1f} | {c.vwp:.3f} "
            f"| {c.railed() or 'no'} | {c.vwn:.3f} | {c.irep * 1e9:.2f} | {_ua(c.istack)} "
            f"| {_ua(c.iq)} | {_ua(c.ivdd)}, {_ua(c.ivcm)}, {_ua(c.irep)} "
            f"| {_ua(c.i2n)}, {_ua(c.i7n)}, {_ua(c.i2p)} | {_ua(c.r2n)}, {_ua(c.r7n)}, {_ua(c.r2p)} "
            f"| {_ua(c.i5p)}, {_ua(c.i6p)} | {c.iwell * 1e12:.1f} |")
    return "\n".join(lines)


def steps(codes):
    """irep's step for each bit, from every code without it to the same code with it,
    where the servo holds at both: (least, greatest, how many) or None."""
    result = {}
    for bit in range(3):
        ratios = [codes[k | 1 << bit].irep / codes[k].irep for k in range(CODES)
                  if not k & 1 << bit and not codes[k].railed() and not codes[k | 1 << bit].railed()]
        result[bit] = (min(ratios), max(ratios), len(ratios)) if ratios else None
    return result


def branch_sum(code, params=bias.BiasParams()):
    """I_Q by hand: every branch from vdd, the ladder from vcm by Ohm's law at the nominal
    sheet resistance, and irep."""
    length = sum(bias.segment_length(params, high[0] - low[0])
                 for low, high in zip(params.points(), params.points()[1:]))
    ladder = params.vcm / (length * bias.OHM_PER_UM)
    core_branches = code.istack + code.i5p + code.i6p + code.i2n + code.i7n + code.i2p
    replica_branches = code.rstack + code.r5p + code.r6p + code.r2n + code.r7n + code.r2p
    return core_branches + replica_branches + code.itail + ladder + code.irep


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.sweep")
    parser.add_argument("--corners", nargs="+", default=list(study.CORNERS))
    parser.add_argument("--out", default="build/runs/sweep")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--hot", action="store_true", help="also run ff at 70 C for the top tap's well")
    parser.add_argument("--report", help="also write the report to this file")
    args = parser.parse_args(argv)
    unknown = [c for c in args.corners if c not in study.CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}")
    jobs = [(corner, 27) for corner in args.corners] + ([("ff", 70)] if args.hot else [])
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run, job[0], args.out, job[1]) for job in jobs}
    status = 0
    circuit_core = bias.core.circuit(bias.core.BLOCK_CORE)
    text = [f"Written by python -m sunlay.characterisation.sweep {' '.join(argv or sys.argv[1:])}, "
            f"at {study._revision()}.",
            f"\nTarget stack current {STACK_TARGET * 1e6:.2f} uA, so irep aims for "
            f"{STACK_TARGET * IREP_SHARE * 1e9:.2f} nA. A star marks the code whose irep lies "
            "nearest that in ratio.\n"]
    summary = ["| corner | code | V_mid (mV) | replica (mV) | I_Q (uA) | vwp (V) | vwp - M2p source (V) "
               "| p-well (pA) | stack (uA) | p4, p5, n7, UGB (MHz) | worst headroom (mV) | failed |",
               "|" + "---|" * 12]
    step_lines = ["| corner | trim0 | trim1 | trim2 |", "|---|---|---|---|"]
    iq_lines = ["| corner | code | I_Q from the pins (uA) | sum of the branches by hand (uA) |",
                "|---|---|---|---|"]
    reach_lines = ["| corner | code | irep over its aim | steps below and above | well at code 7 (pA) "
                   "| p4, p5 over UGB at code 7 | reach |", "|---|---|---|---|---|---|---|"]
    nearby, ff_line, misses = {}, None, []
    for job in jobs:
        corner, temp = job
        label = corner if temp == 27 else f"{corner} at {temp} C"
        try:
            codes = futures[job].result()
        except SweepError as error:
            text.append(f"{label}: {error}")
            status = 1
            continue
        marked = pick([c.irep for c in codes], STACK_TARGET * IREP_SHARE)
        text += [f"\n{label}\n", code_table(codes, marked)]
        if temp != 27:
            continue
        c = codes[marked]
        own = checks(c)
        problems = reach(codes)
        if problems:
            own["reach"] = False
        top_poles = core_checks(codes[-1], circuit_core)[3]
        reach_lines.append(f"| {corner} | {marked} | {c.irep / (STACK_TARGET * IREP_SHARE):.3f} "
                           f"| {', '.join(f'{x:.3f}' for x in near_steps(codes, marked))} "
                           f"| {codes[-1].iwell * 1e12:.1f} "
                           f"| {top_poles[0] / top_poles[2]:.2f}, {top_poles[1] / top_poles[2]:.2f} "
                           f"| {'; '.join(problems) or 'holds'} |")
        nearby[corner] = near_steps(codes, marked)
        if corner == "ff":
            ff_line = iq_line(codes, marked) + (c.istack * IREP_SHARE / c.irep,)
        study_checks, headroom, _, poles = core_checks(c, circuit_core)
        failed = [name for name, ok in {**own, **study_checks}.items() if not ok]
        misses += [(f"sunlay:sweep:{corner}:{name}", f"{corner}, code {marked}: "
                    + ("; ".join(problems) if name == "reach" else f"{name} fails"))
                   for name in failed]
        summary.append(
            f"| {corner} | {marked} | {c.vmid * 1e3:.1f} | {c.vrep * 1e3:.1f} | {_ua(c.iq)} "
            f"| {c.vwp:.3f} | {c.vwp - c.gp:.3f} | {c.iwell * 1e12:.1f} | {_ua(c.istack)} "
            f"| {poles[0] / 1e6:.1f}, {poles[1] / 1e6:.1f}, {poles[3] / 1e6:.1f}, {poles[2] / 1e6:.2f} "
            f"| {headroom[0] * 1e3:.0f} ({headroom[1]}) | {', '.join(failed) or 'none'} |")
        cells = ["railed at every pair" if found is None else
                 f"{found[0]:.2f} to {found[1]:.2f} ({found[2]} pairs)" for found in steps(codes).values()]
        step_lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        iq_lines.append(f"| {corner} | {marked} | {_ua(c.iq)} | {_ua(branch_sum(c))} |")
    text += ["\nMarked code at each corner, with the bias step's limits and the core study's "
             "pass conditions\n", "\n".join(summary),
             "\nStep of irep for each bit, over every pair of codes that differ in that bit "
             "alone, where the servo holds at both\n", "\n".join(step_lines),
             "\nI_Q from the pins against a hand sum of the branch currents at the marked code\n",
             "\n".join(iq_lines),
             f"\nThe target's reach: the marked code keeps a code beyond it on each side, and a "
             f"replica {target.SPREAD} sigma ({target.SIGMA}) high or low still finds a code\n",
             "\n".join(reach_lines)]
    if nearby:
        name, largest_step = target.greatest((c, max(v)) for c, v in nearby.items() if v)
        text.append(f"\nLargest step beside a marked code: {largest_step:.3f} at {name}")
    if ff_line:
        outside, slope, share = ff_line
        room = target.cap(outside * 1e6, slope, target.IQ_LIMIT)
        pick_top = target.largest(STACK_TARGET * 1e6, target.STEP, target.SIGMA) * share
        text.append(f"I_Q at ff: {outside * 1e6:.3f} uA outside the stack and {slope:.3f} per uA "
                    f"of it, which leaves {room:.3f} uA of stack under {target.IQ_LIMIT:g} uA; "
                    f"the largest stack that calibration can pick there is {pick_top:.3f} uA "
                    f"({share:.3f} of the stack irep stands for), so the budget "
                    f"{'holds' if pick_top <= room else 'is MISSED'}")
        if pick_top > room:
            misses.append(("sunlay:sweep:ff:budget", f"the largest pick {pick_top:.3f} uA over "
                                                     f"the room of {room:.3f} uA at ff"))
    sim.publish(text, args.report)
    return max(status, pending.status(misses))


if __name__ == "__main__":
    sys.exit(main())
