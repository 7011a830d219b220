"""make hand: the hand model at the five corners beside the core study's AC and noise runs.

Each corner is one ngspice session of the study's point bench at the code and vwp that
the committed study report gives. A second session at tt measures the drain noise of one
nfet and one pfet at the core's bias, and the hand model takes its thermal and flicker
coefficients from there.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from sunlay import sim
from sunlay.analysis import hand
from sunlay.blocks.ota import core
from sunlay.characterisation import study
from sunlay.checks import pending
from sunlay.circuit import Circuit, spice_plain

ROOT = Path(__file__).resolve().parents[2]
STUDY_REPORT = ROOT / "doc" / "reports" / "ota_study.txt"
BENCH = ROOT / "benches" / "hand" / "device.sp"
SHIFTER, TRIM = "body", "well"
KINDS = {"nfet_01v8": "n", "pfet_01v8": "p"}
M3P_SCALE = 4
# the proof's limits at tt
GAIN_DB = 6.0
UGB_RATIO = 1.5
PM_DEG = 5.0
POLE_RATIO = 1.3
NOISE_SHARE = 0.30
CODE_LINE = re.compile(r"^body with the trim 'well', (\w+): devices at code (\d+), "
                       r"vwp = (\S+) V$")
DEVICE_LINE = re.compile(r"^device ([np]) id=(\S+) gm=(\S+)$")
SPECTRUM_LINE = re.compile(r"^spectrum ([np]) s1=(\S+) s10=(\S+) s10meg=(\S+)$")


class ReportError(RuntimeError):
    """A run or a report that the hand model cannot read."""


def calibrated(text, corners=study.CORNERS):
    """The code and vwp of each corner from the study report's device headings."""
    found = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            corner, code, lever = match.groups()
            try:
                found[corner] = (int(code), float(lever))
            except ValueError:
                raise ReportError(f"study report line not understood: {line!r}") from None
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ReportError(f"the study report gives no calibrated code for {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def coefficients(text, bias):
    """For each type, the thermal ratio to 2 q I_D, the flicker coefficient K (V^2 um^2 at
    1 Hz) and the flicker exponent, from the device run. bias maps a type to the W L of
    its device (um^2)."""
    devices, spectra = {}, {}
    for line in text.splitlines():
        line = line.strip()
        for prefix, pattern, into in (("device ", DEVICE_LINE, devices),
                                      ("spectrum ", SPECTRUM_LINE, spectra)):
            if line.startswith(prefix):
                match = pattern.match(line)
                try:
                    into[match.group(1)] = tuple(float(v) for v in match.groups()[1:])
                except (AttributeError, ValueError):
                    raise ReportError(f"device run line not understood: {line!r}") from None
    result = {}
    for kind in ("n", "p"):
        if kind not in devices or kind not in spectra:
            raise ReportError(f"the device run printed nothing for the {kind}fet")
        current, gm = devices[kind]
        s1, s10, white = (value ** 2 for value in spectra[kind])
        if not s1 > s10 > white > 0:
            raise ReportError(f"the {kind}fet's noise does not fall from 1 Hz to 10 MHz")
        exponent = math.log10((s1 - white) / (s10 - white))
        ratio = white / (2 * hand.Q * current)
        result[kind] = (ratio, (s1 - white) * bias[kind] / gm ** 2, exponent)
    return result


def device_noise_deck(devices, params):
    """The device noise bench with one device of M1n's and one of M1p's size at their
    operating point at tt."""
    lines = BENCH.read_text().splitlines()
    head = [lines[0], sim.models("tt")]
    for kind, name in (("n", "m1n"), ("p", "m1p")):
        size = getattr(params, name)
        single = Circuit(f"noise_{kind}", ports=["d", "g", "s", "b"])
        single.add("M1", f"{kind}fet_01v8", size.w, size.l, size.nf, "d", "g", "s", "b")
        head.append(spice_plain(single))
    n, p = devices["M1n"], devices["M1p"]
    head.append(f".param vgs_n={abs(n['vgs']):.4f} vds_n={abs(n['vds']):.4f} "
                f"vsg_p={abs(p['vgs']):.4f} vsd_p={abs(p['vds']):.4f}")
    return "\n".join(head + lines[1:]) + "\n"


def areas(circuit):
    return {d.name: d.w * d.l for d in circuit.devices}


def kinds(circuit):
    return {d.name: KINDS[d.model] for d in circuit.devices}


def diode_m5p(circuit):
    """The core with M5p's gate tied to its drain, the fault 'M5p diode-connected'."""
    faulted = Circuit(circuit.name, ports=list(circuit.ports))
    for d in circuit.devices:
        gate = d.net("d") if d.name == "M5p" else d.net("g")
        faulted.add_copy(d, g=gate)
    return faulted


def without_booster(d):
    """The faulted table for the hand model. M5p's gate sits on its drain, so cp drives no
    booster and the booster's gain is taken as none."""
    faulted = {name: dict(row) for name, row in d.items()}
    faulted["M5p"]["gm"] = 0.0
    return faulted


@dataclass
class Corner:
    corner: str
    code: int
    lever: float
    devices: dict
    iq: float
    vmid: float
    noise: float
    loop: dict
    m5p_diode: tuple = None
    m3p_wide: tuple = None


def point(params, corner, code, lever, folder, circuit=None):
    value = study.TRIMS[TRIM][1][code]
    names = [d.name for d in (circuit or core.circuit(params)).devices]
    text = study.point_deck(params, TRIM, corner, lever, value, circuit)
    try:
        return study.parse_point(sim.ngspice(text, folder), names)
    except (RuntimeError, study.StudyError) as error:
        raise ReportError(f"{corner}: {error}") from None


def run_corner(corner, code, lever, folder, faults=True):
    params = study.params_for(SHIFTER, TRIM)
    folder = Path(folder) / corner
    devices, (vmid, iq, _, _), noise, _, loop = point(params, corner, code, lever,
                                                      folder / "point")
    result = Corner(corner, code, lever, devices, iq, vmid, noise, loop)
    if faults:
        faulted = point(params, corner, code, lever, folder / "m5p_diode",
                        diode_m5p(core.circuit(params)))
        result.m5p_diode = (faulted[0], faulted[4]["gain_db"])
        wide = study.widened(params, M3P_SCALE)
        widened = point(wide, corner, code, lever, folder / "m3p_wide")
        result.m3p_wide = (widened[1][1], widened[1][0])
    return result


def within(model, simulated, limit, kind):
    """Whether a prediction meets its limit, as a difference (dB, degrees), a ratio either
    way, or a relative difference."""
    if kind == "difference":
        return abs(model - simulated) <= limit
    if kind == "ratio":
        return 1 / limit <= model / simulated <= limit
    if kind == "relative":
        return abs(model - simulated) <= limit * abs(simulated)
    raise ValueError(f"unknown kind of limit {kind!r}")


LIMITS = {"gain_db": (GAIN_DB, "difference"), "ugb": (UGB_RATIO, "ratio"),
          "pm": (PM_DEG, "difference"), "p4": (POLE_RATIO, "ratio"),
          "p5": (POLE_RATIO, "ratio"), "noise": (NOISE_SHARE, "relative")}


def predicted(d, coefficients, circuit):
    """The hand model's figures at one operating point."""
    noise, shares = hand.noise(d, kinds(circuit), areas(circuit), coefficients)
    return {"gain_db": hand.gain_db(d), "ugb": hand.ugb(d), "pm": hand.phase_margin(d),
            "p4": hand.p4(d), "p5": hand.p5(d), "noise": noise, "shares": shares}


def simulated(result):
    loop = result.loop
    return {"gain_db": loop["gain_db"], "ugb": loop["ugb_hz"], "pm": loop["pm_deg"],
            "p4": loop["p4_hz"], "p5": loop["p5_hz"], "noise": result.noise}


def proof(model, sim_figures):
    """Each figure of the proof with its verdict, in a fixed order."""
    rows = []
    for name, (limit, kind) in LIMITS.items():
        rows.append((name, model[name], sim_figures[name],
                     within(model[name], sim_figures[name], limit, kind)))
    return rows


def mismatch(name, model, simulated_value):
    """How much of its limit a figure's difference uses, 1 at the limit."""
    limit, kind = LIMITS[name]
    if kind == "difference":
        return abs(model - simulated_value) / limit
    if kind == "ratio":
        return abs(math.log(model / simulated_value)) / math.log(limit)
    return abs(model - simulated_value) / abs(simulated_value) / limit


def worst_corner(values):
    """The corner whose value is greatest, the first of equals on a tie."""
    if not values:
        raise ReportError("no corner to pick from")
    return max(values, key=lambda corner: values[corner])


def worst_lines(entries):
    lines = []
    for k, name in enumerate(LIMITS):
        used = {corner: mismatch(*rows[k][:3]) for corner, rows in entries}
        corner = worst_corner(used)
        lines.append(f"{UNITS[name][0]}: largest difference at {corner}, "
                     f"{used[corner] * 100:.0f} % of the limit at tt")
    return lines


def measure_coefficients(devices, params, folder):
    size = {kind: getattr(params, name).w * getattr(params, name).l
            for kind, name in (("n", "m1n"), ("p", "m1p"))}
    try:
        text = sim.ngspice(device_noise_deck(devices, params), folder)
    except RuntimeError as error:
        raise ReportError(f"device run: {error}") from None
    return coefficients(text, size)


def table(devices, circuit):
    """The point run's device rows with each device's W from the Circuit."""
    rows = {d.name: dict(devices.get(d.name, {}), w=d.w) for d in circuit.devices}
    return hand.checked(rows, names=[d.name for d in circuit.devices])


def _mhz(value):
    return f"{value / 1e6:.2f}"


UNITS = {"gain_db": ("dc gain (dB)", lambda v: f"{v:.1f}"),
         "ugb": ("unity-gain frequency (MHz)", _mhz),
         "pm": ("phase margin (deg)", lambda v: f"{v:.1f}"),
         "p4": ("p4 (MHz)", _mhz), "p5": ("p5 (MHz)", _mhz),
         "noise": ("output noise (uV rms)", lambda v: f"{v * 1e6:.1f}")}


def model_table(rows):
    lines = ["| corner | code | vwp (V) | G_m (uS) | A_v1 | A_v2 | R_up (GOhm) | R_down (GOhm) "
             "| R_out (GOhm) | gain (dB) | C_out (pF) | p1 (Hz) | UGB (MHz) | p2 cp (MHz) "
             "| p3 cn (MHz) | p4 gp (MHz) | n7 (MHz) | p5 gn (MHz) | PM (deg) |",
             "|" + "---|" * 19]
    for r, d in rows:
        lines.append(
            f"| {r.corner} | {r.code} | {r.lever:.3f} | {hand.transconductance(d) * 1e6:.2f} "
            f"| {hand.av1(d):.3f} | {hand.av2(d):.3f} | {hand.r_up(d) / 1e9:.2f} "
            f"| {hand.r_down(d) / 1e9:.2f} | {hand.r_out(d) / 1e9:.2f} | {hand.gain_db(d):.1f} "
            f"| {hand.c_out(d) * 1e12:.3f} | {hand.p1(d):.1f} | {_mhz(hand.ugb(d))} "
            f"| {_mhz(hand.p2(d))} | {_mhz(hand.p3(d))} | {_mhz(hand.p4(d))} "
            f"| {_mhz(hand.p4_n7(d))} | {_mhz(hand.p5(d))} | {hand.phase_margin(d):.1f} |")
    return "\n".join(lines)


def comparison_table(entries):
    lines = ["| corner | figure | hand | study AC | limit at tt | verdict |",
             "|---|---|---|---|---|---|"]
    for corner, rows in entries:
        for name, model, simulated_value, ok in rows:
            label, shown = UNITS[name]
            limit, kind = LIMITS[name]
            bound = {"difference": f"within {limit:g}", "ratio": f"within {limit:g} times",
                     "relative": f"within {limit * 100:g} %"}[kind]
            verdict = ("holds" if ok else "MISS") if corner == "tt" else ("inside" if ok else "outside")
            lines.append(f"| {corner} | {label} | {shown(model)} | {shown(simulated_value)} "
                         f"| {bound} | {verdict} |")
    return "\n".join(lines)


def share_table(entries):
    names = list(hand.DEVICES)
    lines = ["| device | " + " | ".join(corner for corner, _ in entries) + " |",
             "|" + "---|" * (len(entries) + 1)]
    ranked = sorted(names, key=lambda name: -entries[0][1][name])
    for name in ranked:
        lines.append(f"| {name} | " + " | ".join(f"{shares[name] * 100:.1f}"
                                                for _, shares in entries) + " |")
    return "\n".join(lines)


def fault_table(rows):
    lines = ["| corner | gain clean, hand (dB) | gain M5p diode, hand (dB) "
             "| gain M5p diode, AC (dB) | I_Q clean (uA) | I_Q M3p x4, hand (uA) "
             "| I_Q M3p x4, op (uA) | V_mid M3p x4, hand / op (mV) |",
             "|" + "---|" * 8]
    for r, d, faulted in rows:
        stack, shift = hand.stack_with_wide_m3p(d, M3P_SCALE)
        iq_hand = hand.iq_with_wide_m3p(d, r.iq, M3P_SCALE)
        iq_op, vmid_op = r.m3p_wide
        lines.append(
            f"| {r.corner} | {hand.gain_db(d):.1f} | {hand.gain_db(faulted):.1f} "
            f"| {r.m5p_diode[1]:.1f} | {r.iq * 1e6:.2f} | {iq_hand * 1e6:.2f} "
            f"| {iq_op * 1e6:.2f} | {(r.vmid + shift) * 1000:.0f} / {vmid_op * 1000:.0f} |")
    return "\n".join(lines)


def misses(rows):
    """(key, what was seen) of each figure of the proof at tt, as proof() gives them, that
    lies past its limit."""
    return [(f"sunlay:hand:tt:{name}", f"{name} by hand {model:.4g} against {simulated:.4g} "
             f"in the study's run at tt") for name, model, simulated, ok in rows if not ok]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.analysis.report")
    parser.add_argument("--corners", nargs="+", default=list(study.CORNERS))
    parser.add_argument("--out", default="build/runs/hand")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", help="also write the report to this file")
    args = parser.parse_args(argv)
    if "tt" not in args.corners:
        parser.error("the device run is at tt, so tt must be among the corners")
    unknown = [c for c in args.corners if c not in study.CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}")
    codes = calibrated(STUDY_REPORT.read_text(), args.corners)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {corner: pool.submit(run_corner, corner, *codes[corner], args.out)
                   for corner in args.corners}
    results = {corner: futures[corner].result() for corner in args.corners}
    params = study.params_for(SHIFTER, TRIM)
    circuit = core.circuit(params)
    measured = measure_coefficients(results["tt"].devices, params, Path(args.out) / "device")
    rows, entries, shares, faults = [], [], [], []
    for corner in args.corners:
        r = results[corner]
        d = table(r.devices, circuit)
        model = predicted(d, measured, circuit)
        rows.append((r, d))
        entries.append((corner, proof(model, simulated(r))))
        shares.append((corner, model["shares"]))
        faults.append((r, d, without_booster(table(r.m5p_diode[0], diode_m5p(circuit)))))
    tt = dict((name, ok) for name, _, _, ok in entries[args.corners.index("tt")][1])
    ours = hand.figure_of_merit(results["tt"].loop["ugb_hz"] / 1e6, hand.LOAD * 1e12,
                                results["tt"].iq * 1e6)
    revision = study._revision()
    text = [f"Written by python -m sunlay.analysis.report {' '.join(argv or sys.argv[1:])}, "
            f"at {revision}.",
            "\nDevice run at tt (benches/hand/device.sp), one device of M1n's and of M1p's "
            "size at their operating point\n",
            "| type | thermal noise / 2qI_D | flicker K (V^2 um^2 at 1 Hz) | flicker exponent |",
            "|---|---|---|---|"]
    for kind in ("n", "p"):
        ratio, coefficient, exponent = measured[kind]
        text.append(f"| {kind}fet | {ratio:.3f} | {coefficient:.3e} | {exponent:.3f} |")
    text += ["\nHand model at the study's calibrated code and vwp\n", model_table(rows),
             "\nHand model against the study's AC and noise runs\n", comparison_table(entries),
             "\nWhere the hand model and the study differ most\n", *worst_lines(entries),
             "\nShare of the output noise power (%), ranked at the first corner\n",
             share_table(shares),
             "\nFaults: M5p diode-connected, and the main core's M3p four times wider with "
             "the code and vwp held\n", fault_table(faults),
             "\nFigure of merit, equation (21) of the reference paper, MHz pF / mA\n",
             "| source | UGB (MHz) | C_L (pF) | I_Q (uA) | FOM |", "|---|---|---|---|---|",
             f"| paper, post-layout tt (Table 2), recomputed | 5.29 | 2.5 | 4.79 "
             f"| {hand.figure_of_merit(5.29, 2.5, 4.79):.0f} |",
             "| paper, as printed in its Table 7 | | | | 2792 |",
             f"| ours, core alone before layout, study's tt AC run | "
             f"{results['tt'].loop['ugb_hz'] / 1e6:.2f} | 2.5 | {results['tt'].iq * 1e6:.2f} "
             f"| {ours:.0f} |",
             "\nProof at tt: " + ", ".join(f"{name} {'holds' if ok else 'MISS'}"
                                           for name, ok in tt.items())]
    sim.publish(text, args.report)
    return pending.status(misses(entries[args.corners.index("tt")][1]))


if __name__ == "__main__":
    sys.exit(main())
