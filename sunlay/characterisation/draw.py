"""make draw: the loop bench in 40 mismatch samples at each corner, against the margins
that the block keeps before layout.

One 'signoff sim' of the loop bench draws the samples at all five corners with a seed;
each sample's unity-gain frequency and I_Q are read back from its run folder. The least
unity-gain frequency and the greatest I_Q at each corner are held to the margins.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from sunlay import sim
from sunlay.characterisation import study

FOLDER = Path("build/signoff/ota.sim.loop/spec/loop")
SAMPLES = 40
# margins over the own rows' 2 MHz and 8 uA, kept for extraction
UGB_LEAST = 2.1
IQ_GREATEST = 7.6
RUN = re.compile(r"^(\w+)_sample_(\d+)$")


class DrawError(RuntimeError):
    """A draw whose samples cannot all be read."""


def read_samples(folder, corners, samples):
    """{corner: [(seed, ugb_mhz, iq_ua)]} from the run folders, and the runs that gave no
    figures, as (run, reason). Every corner must have exactly the samples asked for."""
    found = {corner: [] for corner in corners}
    failed, counts = [], {corner: 0 for corner in corners}
    for run in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        match = RUN.match(run.name)
        if not match or match.group(1) not in found:
            continue
        counts[match.group(1)] += 1
        try:
            figures = sim.figures((run / "run.log").read_text(), ("ugb_mhz", "iq_ua"))
        except (OSError, RuntimeError) as error:
            failed.append((run.name, str(error)))
            continue
        found[match.group(1)].append((int(match.group(2)), figures["ugb_mhz"], figures["iq_ua"]))
    for corner, count in counts.items():
        if count != samples:
            raise DrawError(f"{corner}: {count} samples run, {samples} asked for")
    return found, failed


def extremes(rows):
    """(seed, least UGB) and (seed, greatest I_Q) of one corner's samples."""
    if not rows:
        raise DrawError("no samples")
    for seed, ugb, iq in rows:
        try:
            sim.finite(ugb, "ugb_mhz")
            sim.finite(iq, "iq_ua")
        except ValueError as error:
            raise DrawError(f"sample {seed}: {error}") from None
    low = min(rows, key=lambda row: (row[1], row[0]))
    high = max(rows, key=lambda row: (row[2], -row[0]))
    return (low[0], low[1]), (high[0], high[2])


def verdict(found, ugb_least=UGB_LEAST, iq_greatest=IQ_GREATEST):
    """Table lines and whether every corner keeps both margins."""
    lines = ["| corner | samples | least UGB (MHz) | its sample | greatest I_Q (uA) | its sample "
             "| margins |", "|---|---|---|---|---|---|---|"]
    ok = True
    for corner, rows in found.items():
        try:
            (ugb_seed, ugb), (iq_seed, iq) = extremes(rows)
        except DrawError as error:
            raise DrawError(f"{corner}: {error}") from None
        misses = ([f"UGB under {ugb_least}"] if ugb < ugb_least else []) + (
            [f"I_Q over {iq_greatest}"] if iq > iq_greatest else [])
        ok = ok and not misses
        lines.append(f"| {corner} | {len(rows)} | {ugb:.3f} | {ugb_seed} | {iq:.3f} | {iq_seed} "
                     f"| {', '.join(misses) or 'held'} |")
    return lines, ok


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.draw")
    parser.add_argument("--seed", type=int, help="signoff's seed; its own when not given")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corners", nargs="+", default=list(study.CORNERS))
    parser.add_argument("--read-only", action="store_true",
                        help="read the runs already in the folder, without running signoff")
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    command = ["signoff", "sim", "signoff/ota.toml", "loop", "--schematic", "--corner",
               ",".join(args.corners), "--samples", str(args.samples)]
    if args.seed is not None:
        command += ["--seed", str(args.seed)]
    if not args.read_only:
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            # a sample without figures fails signoff, so the folder is still read to list them
            print(f"draw: signoff sim failed with exit status {done.returncode}")
            print("\n".join(done.stdout.splitlines()[-10:] + done.stderr.splitlines()[-10:]))
            try:
                for run, reason in read_samples(FOLDER, args.corners, args.samples)[1]:
                    print(f"no figures from {run}: {reason[:300]}")
            except DrawError as error:
                print(f"draw: {error}")
            return 1
    try:
        found, failed = read_samples(FOLDER, args.corners, args.samples)
        lines, ok = verdict({c: rows for c, rows in found.items()})
    except DrawError as error:
        print(f"draw: {error}")
        return 1
    ok = ok and not failed
    text = [f"Written by python -m sunlay.characterisation.draw {' '.join(argv or sys.argv[1:])}, "
            f"at {study._revision()}.",
            f"\n{' '.join(command)}: the least unity-gain frequency and the greatest I_Q in "
            f"{args.samples} samples at each corner, against the margins of at least "
            f"{UGB_LEAST} MHz and at most {IQ_GREATEST} uA that the block keeps before layout.\n"]
    text += lines + [f"\nno figures from {run}: {reason[:300]}" for run, reason in failed]
    text += ["", "every corner keeps both margins" if ok else
             "a margin is MISSED, or a sample gave no figures"]
    sim.publish(text, args.report)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
