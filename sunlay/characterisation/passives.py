"""Values of the passive test instances, from their extracted netlists beside hand values.

signoff does not compare resistor bodies or capacitor values, so each passive test
instance is extracted with `signoff extract` and simulated at tt, and its value is held to
a hand calculation: within 2 % for the ladder's end-to-end resistance and 5 % for the
capacitors. The schematic netlist is simulated too, as a second figure.
"""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from sunlay import build, sim
from sunlay.analysis import gatecap
from sunlay.primitives import mim, moscap
from sunlay.tech import sky130

CONFIG = "signoff/primitives.toml"
BENCHES = Path("benches/passives")

# 0.35 um xhigh_po at nominal, from the kit's model: 2000 ohm per square, an electrical
# width of 0.35 - 0.056 - 0.0672 * (0.69 - 0.35) um, l shortened by 0.0592 um, and a
# head of 188.2 / (0.2712 + 1.41) ohm at each end
SHEET = 2000.0
W_ELECTRICAL = 0.2712
L_LESS = 0.0592
HEAD = 111.95

# the MOS capacitor benches hold the gate 1.8 V into inversion
MOSCAP_VGS = 1.8

# instances whose hand value was committed before any run of theirs; the others' hand
# values were formed with their extracted figures in view
FIXED_BEFORE_RUN = ("moscap_n_a20_r0p5", "moscap_p_a40_r2")

TOLERANCE = {"resistor": 0.02, "moscap": 0.05, "mim": 0.05}
UNIT = {"resistor": ("kohm", 1e3), "moscap": ("fF", 1e-15), "mim": ("fF", 1e-15)}
# area per unit value: um2 per Mohm or per pF
DENSITY = {"resistor": ("um2/Mohm", 1e6), "moscap": ("um2/pF", 1e-12), "mim": ("um2/pF", 1e-12)}


def kind(name):
    params = build.PASSIVES[name]
    if isinstance(params, moscap.MoscapParams):
        return "moscap"
    if isinstance(params, mim.MimParams):
        return "mim"
    return "resistor"


def hand_resistor(params):
    """End-to-end resistance in ohm: the sum of the legs, each a body and two heads."""
    params.validate()
    leg = SHEET * (params.l - L_LESS) / W_ELECTRICAL + 2 * HEAD
    return params.legs * leg


def hand_moscap(params):
    """Gate capacitance in F at the benches' bias: the channel and overlaps from the bin's
    BSIM4 parameters, and the gate's wiring from the drawn cell (sunlay.analysis.gatecap)."""
    finger, nf, length = moscap.fold(params)
    channel, _ = gatecap.intrinsic(params.model, finger / 1000, length / 1000, nf, MOSCAP_VGS)
    wires, _ = gatecap.wiring(moscap.draw(params, "hand")[1])
    return channel + wires


def hand_mim(params):
    """Capacitance in F of the drawn capm, from the kit's area value."""
    w, l = params.validate()
    return mim.value(params.model, w / 1000, l / 1000) * 1e-15


HAND = {"resistor": hand_resistor, "moscap": hand_moscap, "mim": hand_mim}
FIGURE = {"resistor": "ohms", "moscap": "farads", "mim": "farads"}


def hand(name):
    return HAND[kind(name)](build.PASSIVES[name])


def compare(measured, expected, tolerance):
    """Relative error of a measured value against the hand value, and whether it lies
    within the tolerance. A value that is no positive number fails."""
    for value in (measured, expected):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"passives: {value!r} is no positive value")
    error = measured / expected - 1
    return error, abs(error) <= tolerance


def extract(names):
    """Runs signoff's extraction and returns each instance's extracted netlist."""
    try:
        result = subprocess.run(["signoff", "extract", CONFIG, *names], capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise RuntimeError("signoff is not installed, so nothing can be extracted") from None
    if result.returncode != 0:
        raise RuntimeError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    paths = {name: Path("build/extracted") / f"{name}.spice" for name in names}
    for name, path in paths.items():
        if not path.is_file():
            raise RuntimeError(f"signoff extract wrote no netlist for {name}: {path}")
    return paths


def area(name):
    """Bounding-box area in um2 of the built test instance, ring included."""
    path = Path("build/gds") / f"{name}.gds"
    if not path.is_file():
        raise RuntimeError(f"passives: {name} is not built: {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    box = layout.top_cells()[0].dbbox()
    return box.width() * box.height()


def measure(name, netlist, folder):
    bench = BENCHES / f"{name}.sp"
    if not bench.is_file():
        raise RuntimeError(f"passives: no bench for {name}: {bench}")
    figure = FIGURE[kind(name)]
    return sim.run(sim.deck(bench, [netlist]), folder, [figure])[figure]


def rows(names, out, jobs):
    extracted = extract(names)
    jobs_list = []
    for name in names:
        jobs_list.append((name, "schematic", Path("build/spice") / f"{name}.spice"))
        jobs_list.append((name, "extracted", extracted[name]))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        values = list(pool.map(
            lambda job: measure(job[0], job[2], Path(out) / f"{job[0]}-{job[1]}"), jobs_list))
    measured = {(job[0], job[1]): value for job, value in zip(jobs_list, values)}
    result = []
    for name in names:
        sort = kind(name)
        expected = hand(name)
        error, ok = compare(measured[(name, "extracted")], expected, TOLERANCE[sort])
        result.append((name, sort, expected, measured[(name, "schematic")],
                       measured[(name, "extracted")], error, ok, area(name)))
    return result


def report(table, revision):
    lines = [f"Passive test instances at tt, 27 C, extracted by signoff extract ({revision})", "",
             "| Instance | Unit | Hand | Hand fixed before run | Schematic | Extracted "
             "| Extracted to hand | Allowed | Area in its ring (um2) | Area per value |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, sort, expected, schematic, extracted, error, ok, drawn in table:
        unit, scale = UNIT[sort]
        per, per_scale = DENSITY[sort]
        fixed = "yes" if name in FIXED_BEFORE_RUN else "no"
        lines.append(f"| {name} | {unit} | {expected / scale:.1f} | {fixed} | "
                     f"{schematic / scale:.1f} | {extracted / scale:.1f} | {error:+.2%} | "
                     f"{TOLERANCE[sort]:.0%} "
                     f"{'met' if ok else 'MISSED'} | {drawn:.1f} | "
                     f"{drawn / (extracted / per_scale):.0f} {per} |")
    missed = [row[0] for row in table if not row[6]]
    lines += ["", "Hand values within tolerance: " + ("all" if not missed else
                                                      "no, missed by " + ", ".join(missed))]
    return lines, not missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.passives")
    parser.add_argument("--out", default="build/runs/passives")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report")
    parser.add_argument("cells", nargs="*", help="passive test instances (default: all)")
    args = parser.parse_args(argv)
    names = args.cells or list(build.PASSIVES)
    unknown = [name for name in names if name not in build.PASSIVES]
    if unknown:
        print(f"passives: no passive test instance named {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        table = rows(names, args.out, args.jobs)
    except RuntimeError as error:
        print(f"passives: {error}", file=sys.stderr)
        return 2
    lines, passed = report(table, sim.revision())
    sim.publish(lines, args.report)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
