"""make proof: calibration's pick against a full code sweep at every corner and in the
first eight mismatch samples of each, through signoff's runs of the bench calibration.

Each corner is one 'signoff sim' of signoff/ota.toml's command bench calibration with
eight samples, and the figures each run prints are read back from its folder.
"""

import argparse
import subprocess
import sys
from pathlib import Path

from sunlay import sim
from sunlay.characterisation import study
from sunlay.checks import pending
from sunlay.characterisation.sweep import IREP_SHARE, STACK_TARGET

IREP_TARGET = STACK_TARGET * IREP_SHARE

FOLDER = Path("build/signoff/ota.sim.calibration/spec/calibration")
FIGURES = ("cal_code", "cal_stack_ua", "meeting_codes", "sweep_code", "sweep_stack_ua", "agree")


class ProofError(RuntimeError):
    """A proof run that failed or printed too little."""


def read(text):
    """The proof's figures; the sweep's code and stack only where some code meets every row."""
    try:
        found = sim.figures(text, ("cal_code", "cal_stack_ua", "meeting_codes", "agree"))
        if found["meeting_codes"] > 0:
            found = sim.figures(text, FIGURES)
    except RuntimeError as error:
        raise ProofError(str(error)) from None
    return found


def _sim(corner, samples):
    command = ["signoff", "sim", "signoff/ota.toml", "calibration", "--schematic", "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ProofError(f"{corner}: signoff sim failed: {done.stdout[-300:]}{done.stderr[-300:]}")


def _log(corner, label, name):
    log = FOLDER / name / "command.log"
    if not log.is_file():
        raise ProofError(f"{corner} {label}: no command log at {log}")
    return read(log.read_text())


def run_corner(corner, samples):
    """The nominal run and then the samples, one 'signoff sim' each, since each empties
    the folder of the one before."""
    _sim(corner, 0)
    rows = [("nominal", _log(corner, "nominal", corner))]
    _sim(corner, samples)
    rows += [(f"sample {k}", _log(corner, f"sample {k}", f"{corner}_sample_{k}"))
             for k in range(1, samples + 1)]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.proof")
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--corners", nargs="+", default=list(study.CORNERS))
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    lines = [f"Written by python -m sunlay.characterisation.proof {' '.join(argv or sys.argv[1:])}, "
             f"at {study._revision()}.",
             f"\nCalibration's code (irep nearest {IREP_TARGET * 1e9:.2f} nA in ratio) and the "
             "sweep's code (among the codes that meet every binding row, the main stack nearest "
             f"{STACK_TARGET * 1e6:.3f} uA in ratio)\n",
             "| corner | run | calibration's code | its stack (uA) | codes meeting every row "
             "| sweep's code | its stack (uA) | agree |", "|" + "---|" * 8]
    misses, total = [], 0
    for corner in args.corners:
        for label, f in run_corner(corner, args.samples):
            total += 1
            agree = f["agree"] == 1
            sweep_code = f"{f['sweep_code']:.0f}" if "sweep_code" in f else "none"
            sweep_stack = f"{f['sweep_stack_ua']:.3f}" if "sweep_stack_ua" in f else "-"
            lines.append(f"| {corner} | {label} | {f['cal_code']:.0f} | {f['cal_stack_ua']:.3f} "
                         f"| {f['meeting_codes']:.0f} | {sweep_code} | {sweep_stack} "
                         f"| {'yes' if agree else 'MISS'} |")
            if not agree:
                misses.append(f"{corner} {label}: calibration {f['cal_code']:.0f}, sweep {sweep_code}")
    lines.append(f"\n{total - len(misses)} of {total} runs agree.")
    lines += [f"miss: {m}" for m in misses]
    sim.publish(lines, args.report)
    return pending.status([("sunlay:calibration-proof", m) for m in misses])


if __name__ == "__main__":
    sys.exit(main())
