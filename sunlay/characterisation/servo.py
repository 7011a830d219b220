"""make settle: the replica servo's stability and start-up at the five corners.

At codes 0 and 7 and the code that the sweep marks, one ngspice session steps vcm by
10 mV and back, and a second breaks the servo at vwp and the main loop at vout for their
loop gains. At the marked code the block powers up from zero three times, with vwp free
and held at each end of its range until release. The probe copy of the block used for
the loop gains and the start-up is a test fixture written into the run folder.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sunlay import sim
from sunlay.blocks.ota import bias
from sunlay.characterisation import settling, study
from sunlay.checks import pending
from sunlay.circuit import Circuit, spice_plain

BENCHES = Path(__file__).resolve().parents[2] / "benches"
SWEEP_REPORT = Path(__file__).resolve().parents[2] / "doc" / "reports" / "bias_sweep.txt"
# the project's own limits on the servo
PM_MIN = 60.0
RATIO_MAX = 0.5
SETTLE_MAX_US = 200.0
START_WINDOW = 0.01
# V_mid moved by 61 mV over 0.9 V of vwp at tt in the core study (make study)
LEVER = 0.061 / 0.9
HAND_RATIO = 1.5
# vwp held at the top of its range and under its floor (0.3 V under M2p's source)
STARTS = (("free", 0, 1.8), ("vdd", 1, 1.8), ("low", 1, 0.55))
MARKED_LINE = re.compile(r"^\| (tt|ss|ff|fs|sf) \| (\d) \| ")
SERVO_LINE = re.compile(r"^servo dc_db=(\S+) fc=(\S+) pm=(\S+)$")
MAIN_LINE = re.compile(r"^main dc_db=(\S+) ugb=(\S+) pm=(\S+)$")
POINT_LINE = re.compile(r"^point vwp=(\S+) vmid=(\S+) gm_pair=(\S+) c_vwp=(\S+)$")


class ServoError(RuntimeError):
    """A run of the servo benches that cannot be read."""


def marked_codes(text):
    """The code the sweep marked at each corner, from its report's summary table."""
    found, inside = {}, False
    for line in text.splitlines():
        if line.startswith("Marked code"):
            inside = True
        match = MARKED_LINE.match(line)
        if inside and match:
            found[match.group(1)] = int(match.group(2))
    missing = [corner for corner in study.CORNERS if corner not in found]
    if missing:
        raise ServoError(f"the sweep report marks no code at {', '.join(missing)}")
    return found


def probe_circuit():
    """The block with its servo amplifier's output split from vwp, both on ports."""
    block = bias.circuit()
    probe = Circuit("gain_boosted_ota_probe", ports=list(block.ports) + ["vwpa", "vwp"])
    for d in block.devices:
        probe.add_copy(d, **({"d": "vwpa"} if d.name in ("Ms2", "Ms4") else {}))
    return probe


def deck(bench, corner, netlist, parameters):
    lines = (BENCHES / bench).read_text().splitlines()
    body = lines[1:]
    for key, value in parameters.items():
        body = [re.sub(rf"\b{key}=\S+", f"{key}={value}", line) if line.startswith(".param")
                else line for line in body]
    head = [lines[0], sim.models(corner), ".param vdd=1.8", f".include {Path(netlist).resolve()}"]
    return "\n".join(head + body) + "\n"


def _netlists(folder):
    folder.mkdir(parents=True, exist_ok=True)
    block, probe = folder / "gain_boosted_ota.spice", folder / "probe.spice"
    block.write_text(spice_plain(bias.circuit()))
    probe.write_text(spice_plain(probe_circuit()))
    return block, probe


def _line(pattern, text, what):
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                return tuple(float(v) for v in match.groups())
            except ValueError:
                raise ServoError(f"{what} line not understood: {line.strip()!r}") from None
    raise ServoError(f"the run printed no {what} line")


def parse_loops(text):
    """Servo (dc gain dB, crossing Hz, margin deg), main loop (dc gain, UGB, margin) and
    the point (vwp, V_mid, the pair's g_m, the capacitor's C_gg)."""
    return _line(SERVO_LINE, text, "servo"), _line(MAIN_LINE, text, "main"), _line(POINT_LINE, text, "point")


def hand_crossing(gm_pair, c_vwp, overlap=0.0, lever=LEVER):
    """The servo's crossing by hand: the pair's g_m times the lever over the capacitance
    on vwp, which the amplifier's output conductance and the other poles leave alone."""
    return gm_pair * lever / (2 * math.pi * (c_vwp + overlap))


def run_code(corner, code, folder):
    folder = Path(folder) / f"{corner}_code{code}"
    block, probe = _netlists(folder)
    try:
        sim.ngspice(deck("settle.sp", corner, block, {"code": code}), folder / "settle")
        times, (vmid, irep) = settling.read_wrdata((folder / "settle" / "settle.dat").read_text(), 2)
        settle = settling.figures(times, vmid, irep)
        loops = parse_loops(sim.ngspice(deck("servo_loop.sp", corner, probe, {"code": code}),
                                        folder / "loop"))
    except (RuntimeError, settling.SettleError, OSError) as error:
        raise ServoError(f"{corner} code {code}: {error}") from None
    return settle, loops


def run_start(corner, code, start, folder):
    name, force, held = start
    folder = Path(folder) / f"{corner}_code{code}_start_{name}"
    _, probe = _netlists(folder)
    wanted = ["vmid_op", "vwp_op", "irep_op", "vmid_end", "vwp_end", "irep_end", "vwp_held"]
    try:
        return sim.run(deck("startup.sp", corner, probe, {"code": code, "force": force,
                                                           "vforce": held}), folder, wanted)
    except RuntimeError as error:
        raise ServoError(f"{corner} code {code} start {name}: {error}") from None


def started(figures):
    """Whether V_mid, vwp and irep end within 1 % of the operating point."""
    return all(abs(figures[f"{name}_end"] - figures[f"{name}_op"]) <= START_WINDOW * abs(figures[f"{name}_op"])
               for name in ("vmid", "vwp", "irep"))


def verdicts(settle, servo):
    """The project's limits at one code. A servo whose loop gain stays under one has no
    crossing and cannot ring, so its margin is not judged."""
    crossing = servo[1] > 0
    return {"pm": not crossing or servo[2] >= PM_MIN, "ringing": settle["peak_ratio"] < RATIO_MAX,
            "settle": max(settle["settle_vmid_us"], settle["settle_irep_us"]) < SETTLE_MAX_US}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.servo")
    parser.add_argument("--corners", nargs="+", default=list(study.CORNERS))
    parser.add_argument("--out", default="build/runs/servo")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", help="also write the report to this file")
    args = parser.parse_args(argv)
    unknown = [c for c in args.corners if c not in study.CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}")
    marked = marked_codes(SWEEP_REPORT.read_text())
    codes = {corner: sorted({0, 7, marked[corner]}) for corner in args.corners}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        loops = {(c, k): pool.submit(run_code, c, k, args.out) for c in args.corners for k in codes[c]}
        starts = {(c, s[0]): pool.submit(run_start, c, marked[c], s, args.out)
                  for c in args.corners for s in STARTS}
    status, misses = 0, []
    text = [f"Written by python -m sunlay.characterisation.servo {' '.join(argv or sys.argv[1:])}, "
            f"at {study._revision()}.",
            f"\nServo and main loop by double injection, and vcm stepped by 10 mV and back. Limits: "
            f"servo margin at least {PM_MIN:g} deg, ratio of the last two ringing peaks under "
            f"{RATIO_MAX:g}, settling into 1 % of the step within {SETTLE_MAX_US:g} us.\n",
            "| corner | code | servo dc gain (dB) | servo crossing (kHz) | by hand (kHz) "
            "| servo margin (deg) | main UGB (MHz) | main margin (deg) | settle V_mid, irep (us) "
            "| overshoot (%) | peak ratio | failed |", "|" + "---|" * 12]
    for corner in args.corners:
        for code in codes[corner]:
            try:
                settle, (servo, main_loop, point) = loops[(corner, code)].result()
            except ServoError as error:
                text.append(f"| {corner} | {code} | {error} |")
                status = 1
                continue
            hand = hand_crossing(point[2], point[3])
            failed = [name for name, ok in verdicts(settle, servo).items() if not ok]
            misses += [(f"sunlay:servo:{corner}:code{code}:{name}", f"{corner}, code {code}: "
                        f"{name} fails") for name in failed]
            mark = " (marked)" if code == marked[corner] else ""
            crossing = f"{servo[1] / 1e3:.2f}" if servo[1] > 0 else "none, gain under one"
            margin = f"{servo[2]:.1f}" if servo[1] > 0 else "-"
            text.append(
                f"| {corner} | {code}{mark} | {servo[0]:.1f} | {crossing} | {hand / 1e3:.2f} "
                f"| {margin} | {main_loop[1] / 1e6:.2f} | {main_loop[2]:.1f} "
                f"| {settle['settle_vmid_us']:.1f}, {settle['settle_irep_us']:.1f} "
                f"| {settle['overshoot_pct']:.2f} | {settle['peak_ratio']:.2f} | {', '.join(failed) or 'none'} |")
    if "tt" in args.corners:
        tt = loops[("tt", marked["tt"])]
        if not tt.exception():
            _, (servo_tt, _, point) = tt.result()
            hand = hand_crossing(point[2], point[3])
            ratio = servo_tt[1] / hand if hand > 0 else float("inf")
            held = 1 / HAND_RATIO <= ratio <= HAND_RATIO
            text.append(f"\nServo crossing at tt, code {marked['tt']}: {servo_tt[1] / 1e3:.2f} kHz in AC "
                        f"against {hand / 1e3:.2f} kHz by hand (the pair's g_m {point[2] * 1e6:.3f} uS "
                        f"times a lever of {LEVER:.4f} over 2 pi {point[3] * 1e12:.3f} pF), "
                        f"{ratio:.2f} times; within {HAND_RATIO:g} times: "
                        f"{'holds' if held else 'MISS'}")
            if not held:
                misses.append(("sunlay:servo:tt:hand-crossing", f"the crossing is {ratio:.2f} "
                               f"times the hand value, past {HAND_RATIO:g} times"))
    text += ["\nStart-up at the marked code: vdd and vcm ramped over 10 us from zero, every node "
             "at 0 V, vwp free or held at 1.8 V or 0.55 V until 30 us; each must end within 1 % "
             "of the operating point (V_mid, vwp, irep)\n",
             "| corner | code | start | vwp held (V) | V_mid op / end (mV) | vwp op / end (V) "
             "| irep op / end (nA) | result |", "|" + "---|" * 8]
    for corner in args.corners:
        for start in STARTS:
            try:
                f = starts[(corner, start[0])].result()
            except ServoError as error:
                text.append(f"| {corner} | {marked[corner]} | {start[0]} | {error} |")
                status = 1
                continue
            held = f"{f['vwp_held']:.3f}" if start[1] else "-"
            if not started(f):
                misses.append((f"sunlay:servo:{corner}:start-{start[0]}", f"{corner}, start "
                               f"{start[0]}: the point is not reached"))
            text.append(
                f"| {corner} | {marked[corner]} | {start[0]} | {held} "
                f"| {f['vmid_op'] * 1e3:.2f} / {f['vmid_end'] * 1e3:.2f} "
                f"| {f['vwp_op']:.4f} / {f['vwp_end']:.4f} "
                f"| {f['irep_op'] * 1e9:.3f} / {f['irep_end'] * 1e9:.3f} "
                f"| {'reaches the point' if started(f) else 'MISS'} |")
    sim.publish(text, args.report)
    return max(status, pending.status(misses))


if __name__ == "__main__":
    sys.exit(main())
