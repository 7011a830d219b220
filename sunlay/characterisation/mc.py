"""make mc: the loop bench over many mismatch samples at tt, through 'signoff sim', with
the mean, sigma and a histogram of each figure."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

from sunlay import sim
from sunlay.characterisation import study

FOLDER = Path("build/signoff/ota.sim.loop/spec/loop")
FIGURES = (("vmid_mv", "V_mid (mV)"), ("gain_db", "dc gain (dB)"), ("ugb_mhz", "UGB (MHz)"),
           ("pm_deg", "phase margin (deg)"), ("iq_ua", "I_Q (uA)"), ("code", "calibrated code"))
BINS = 12


class McError(RuntimeError):
    """A sample whose figures cannot be read."""


def read(text):
    """The sample's figures, as sunlay.sim reads any bench's 'name = number' lines."""
    try:
        return sim.figures(text, [name for name, _ in FIGURES])
    except RuntimeError as error:
        raise McError(str(error)) from None


def statistics(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise McError(f"{len(values)} values, too few for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def histogram(values, bins=BINS):
    """Rows of (low, high, count) over equal bins from the least to the greatest value."""
    low, high = min(values), max(values)
    if high == low:
        return [(low, high, len(values))]
    width = (high - low) / bins
    counts = [0] * bins
    for v in values:
        counts[min(int((v - low) / width), bins - 1)] += 1
    return [(low + k * width, low + (k + 1) * width, counts[k]) for k in range(bins)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.mc")
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    done = subprocess.run(["signoff", "sim", "signoff/ota.toml", "loop", "--schematic", "--corner", "tt",
                           "--samples", str(args.samples)], capture_output=True, text=True)
    if done.returncode != 0:
        print(f"mc: signoff sim failed: {done.stdout[-400:]}{done.stderr[-400:]}")
        return 1
    samples, failed = [], []
    for k in range(1, args.samples + 1):
        log = FOLDER / f"tt_sample_{k}" / "run.log"
        try:
            samples.append(read(log.read_text()))
        except (OSError, McError) as error:
            failed.append(f"sample {k}: {error}")
    lines = [f"Written by python -m sunlay.characterisation.mc {' '.join(argv or sys.argv[1:])}, at "
             f"{study._revision()}.",
             f"\nThe loop bench at tt over {args.samples} mismatch samples of 'signoff sim', sample k "
             f"with seed k. {len(samples)} samples were read, {len(failed)} failed.\n",
             "| figure | mean | sigma | least | greatest |", "|---|---|---|---|---|"]
    for name, label in FIGURES:
        values = [s[name] for s in samples]
        mean, sigma = statistics(values)
        lines.append(f"| {label} | {mean:.4g} | {sigma:.3g} | {min(values):.4g} | {max(values):.4g} |")
    for name, label in FIGURES:
        values = [s[name] for s in samples]
        lines += [f"\nHistogram of {label}\n", "| from | to | samples |", "|---|---|---|"]
        lines += [f"| {a:.4g} | {b:.4g} | {n} |" for a, b, n in histogram(values)]
    lines += [f"failed: {f}" for f in failed]
    sim.publish(lines, args.report)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
