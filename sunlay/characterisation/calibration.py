"""The trim's per-bit check: each bit's step in irep at codes where the servo holds.

The code sweep reads irep at every code. For each bit, every pair of codes that differ
in that bit alone and where the servo holds at both gives one step, and a step outside
the bit's window flags the bit. A bit with no such pair at a corner cannot be judged
there. The windows come from the tap spacing and the sweep's spread over the corners.
"""

import argparse
import sys
from pathlib import Path

from sunlay.characterisation import study, sweep

# least and greatest step of irep for each bit (trim0, trim1, trim2)
WINDOWS = ((1.15, 1.55), (1.50, 2.15), (2.60, 3.90))


def check(codes, windows=WINDOWS):
    """For each bit: (steps judged, steps outside the window) over the unrailed pairs."""
    result = []
    for bit, (low, high) in enumerate(windows):
        steps = [codes[k | 1 << bit].irep / codes[k].irep for k in range(len(codes))
                 if not k & 1 << bit and not codes[k].railed() and not codes[k | 1 << bit].railed()]
        result.append((steps, [s for s in steps if not low <= s <= high]))
    return result


def verdict(found, windows=WINDOWS):
    """Lines to print and whether every judged bit steps inside its window."""
    lines, ok = [], True
    for bit, ((steps, outside), (low, high)) in enumerate(zip(found, windows)):
        if not steps:
            lines.append(f"trim{bit}: not judged, the servo rails at every pair of codes")
        elif outside:
            ok = False
            lines.append(f"trim{bit} stuck or wrong: step {min(outside, key=lambda s: abs(s - 1)):.2f} "
                         f"outside {low:g} to {high:g} ({len(outside)} of {len(steps)} pairs)")
        else:
            lines.append(f"trim{bit}: {len(steps)} pairs step {min(steps):.2f} to {max(steps):.2f}, "
                         f"inside {low:g} to {high:g}")
    return lines, ok


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.calibration")
    parser.add_argument("--corner", default="ff", choices=study.CORNERS)
    parser.add_argument("--out", default="build/runs/calibration")
    args = parser.parse_args(argv)
    try:
        codes = sweep.run(args.corner, Path(args.out))
    except sweep.SweepError as error:
        print(f"calibration: {error}")
        return 2
    lines, ok = verdict(check(codes))
    for line in lines:
        print(f"calibration at {args.corner}: {line}")
    print(f"calibration at {args.corner}: " + ("every judged bit steps as expected" if ok else "FAIL"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
