"""make temperature: the span of temperature over which every binding row holds, at the
corners where I_Q or the unity-gain frequency binds.

The loop bench runs as signoff runs it, calibrating at each temperature, one ngspice a
run. Each run's figures are held to the binding loop rows of the specification, and the
span at a corner is the unbroken range of temperatures around 27 C where all of them hold.
"""

import argparse
import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sunlay import sim
from sunlay.analysis.block import bench_deck
from sunlay.blocks.ota import bias
from sunlay.characterisation import study
from sunlay.checks import pending
from sunlay.circuit import spice_plain

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
CORNERS = ("tt", "ff", "fs")
TEMPS = (-40, -20, 0, 10, 20, 27, 35, 40, 45, 50, 55, 60, 70, 85)
HOME = 27
# the loop bench's figures by the calibration proof's row names, with their scale
FIGURES = {"gain": ("gain_db", 1.0), "ugb": ("ugb_mhz", 1e6), "pm": ("pm_deg", 1.0),
           "iq": ("iq_ua", 1e-6), "vmid": ("vmid_mv", 1e-3)}


class SpanError(RuntimeError):
    """Runs that give no span."""


def binding_rows():
    spec = importlib.util.spec_from_file_location("calibration_proof",
                                                  ROOT / "benches" / "calibration_proof.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.rows(LIMITS.read_text())


def failing(figures, rows):
    """Names of the rows that one run's figures break. A figure that is not a finite
    number fails with a ValueError naming it."""
    found = []
    for name, (low, high) in sorted(rows.items()):
        figure, scale = FIGURES[name]
        value = sim.finite(figures[figure], figure) * scale
        if (low is not None and value < low) or (high is not None and value > high):
            found.append(name)
    return found


def span(verdicts, home=HOME):
    """The least and greatest temperature of the unbroken run around home where every
    row holds. verdicts maps temperature to True where all rows hold, False where one
    fails and None where the run gave no figures; either of the last two ends the span."""
    if home not in verdicts:
        raise SpanError(f"no run at {home} C")
    if verdicts[home] is not True:
        raise SpanError(f"the rows do not hold at {home} C")
    temps = sorted(verdicts)
    k = temps.index(home)
    low = high = k
    while low > 0 and verdicts[temps[low - 1]] is True:
        low -= 1
    while high < len(temps) - 1 and verdicts[temps[high + 1]] is True:
        high += 1
    return temps[low], temps[high]


def run(corner, temp, folder):
    folder = Path(folder) / f"{corner}_{temp}C"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "gain_boosted_ota.spice"
    netlist.write_text(spice_plain(bias.circuit()))
    lines = bench_deck("loop.sp", corner, netlist).splitlines()
    text = "\n".join(lines[:3] + [f".temp {temp}"] + lines[3:]) + "\n"
    output = sim.ngspice(text, folder)
    return sim.figures(output, [figure for figure, _ in FIGURES.values()] + ["code"])


def outside(corner, verdicts, low, high):
    """(key, what was seen) for each temperature measured below or above the span where
    some binding row fails. A run that gave no figures is no miss: main fails on it."""
    return [(f"sunlay:temperature:{'cold' if temp < low else 'hot'}",
             f"{corner} at {temp} C: a binding row fails")
            for temp, ok in sorted(verdicts.items())
            if ok is False and (temp < low or temp > high)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.temperature")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=study.CORNERS)
    parser.add_argument("--temps", nargs="+", type=float, default=list(TEMPS))
    parser.add_argument("--out", default="build/runs/temperature")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    temps = [int(t) if t == int(t) else t for t in args.temps]
    try:
        rows = binding_rows()
    except (OSError, ValueError) as error:
        print(f"temperature: {error}")
        return 1
    jobs = [(c, t) for c in args.corners for t in temps]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run, *job, args.out) for job in jobs}
    lines = [f"Written by python -m sunlay.characterisation.temperature {' '.join(argv or sys.argv[1:])}, "
             f"at {study._revision()}.",
             "\nThe loop bench at each temperature, calibrated there, against the binding rows "
             "of the specification.\n",
             "| corner | temp (C) | code | gain (dB) | UGB (MHz) | PM (deg) | I_Q (uA) | V_mid (mV) "
             "| rows failed |", "|" + "---|" * 9]
    verdicts = {corner: {} for corner in args.corners}
    for corner, temp in jobs:
        try:
            f = futures[(corner, temp)].result()
            broken = failing(f, rows)
        except (RuntimeError, ValueError) as error:
            verdicts[corner][temp] = None
            lines.append(f"| {corner} | {temp} | no figures: {str(error)[:80]} |||||||")
            continue
        verdicts[corner][temp] = not broken
        lines.append(f"| {corner} | {temp} | {f['code']:.0f} | {f['gain_db']:.1f} | "
                     f"{f['ugb_mhz']:.2f} | {f['pm_deg']:.1f} | {f['iq_ua']:.2f} | "
                     f"{f['vmid_mv']:.1f} | {', '.join(broken) or 'none'} |")
    lines += ["", "| corner | every binding row holds from (C) | to (C) |", "|---|---|---|"]
    status, misses = 0, []
    for corner in args.corners:
        try:
            low, high = span(verdicts[corner])
            lines.append(f"| {corner} | {low} | {high} |")
        except SpanError as error:
            lines.append(f"| {corner} | {error} | |")
            status = 1
            continue
        misses += outside(corner, verdicts[corner], low, high)
        if any(ok is None for ok in verdicts[corner].values()):
            status = 1
    sim.publish(lines, args.report)
    return max(status, pending.status(misses))


if __name__ == "__main__":
    sys.exit(main())
