"""Calibration's target from the unity-gain row, and the reach of the trim's codes.

The target is set at the worst corner, (2.3 MHz / k_slow) x sqrt(step) x exp(2.8 sigma):
the nearest code in ratio leaves up to the square root of one step, and the least of 200
mismatch samples lies about 2.8 sigma of ln(I_stack / irep) low. The same rule gives the
largest stack that calibration can pick, which the I_Q budget at ff must pay for. The
code sweep's reach check refuses taps that leave a corner's code at an end.
"""

import argparse
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

from sunlay import sim
from sunlay.checks import pending

# the unity-gain frequency that the sizing keeps before extraction, MHz
UGB_KEPT = 2.3
# sigmas from the mean to the least of 200 samples
SPREAD = 2.8
# the specification's limit on I_Q, uA
IQ_LIMIT = 8.0


# The block's terms, each from the run named in the design note "Target and trim". irep
# copies a quarter of the replica, an eighth of the core, but the main stack carries
# STACK_PER_IREP times irep at tt, not 32. K_SLOW is the least unity-gain frequency over
# the corners per uA of the stack that irep stands for (STACK_PER_IREP irep), STEP the
# largest step of irep beside a corner's calibrated code, SIGMA the mismatch model's
# greatest sigma of ln(I_stack / irep).
STACK_PER_IREP = 29.9
K_SLOW = 1.965
STEP = 1.374
SIGMA = 0.1064
IREP_SHARE = 1 / STACK_PER_IREP


class TargetError(ValueError):
    """Terms or currents that give no target or no reach."""


def _positive(**terms):
    for name, value in terms.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TargetError(f"{name} must be a positive number, not {value!r}")


def _sigma(sigma):
    if not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma < 0:
        raise TargetError(f"sigma must be a number of at least 0, not {sigma!r}")


def target(k_slow, step, sigma, ugb=UGB_KEPT, spread=SPREAD):
    """Stack target (uA) from k_slow (MHz per uA), the trim's step and sigma."""
    _positive(k_slow=k_slow, step=step, ugb=ugb, spread=spread)
    _sigma(sigma)
    if step <= 1:
        raise TargetError(f"step {step} must be over 1")
    return ugb / k_slow * math.sqrt(step) * math.exp(spread * sigma)


def largest(stack_target, step, sigma, spread=SPREAD):
    """The largest stack (uA) that calibration can pick: a code half a step over the
    target in ratio, in a sample whose replica reads spread sigma low."""
    _positive(stack_target=stack_target, step=step)
    _sigma(sigma)
    if step <= 1:
        raise TargetError(f"step {step} must be over 1")
    return stack_target * math.sqrt(step) * math.exp(spread * sigma)


def cap(outside, slope, limit=IQ_LIMIT):
    """The largest stack (uA) that I_Q = outside + slope x stack leaves under the limit."""
    _positive(slope=slope, limit=limit)
    if outside >= limit:
        raise TargetError(f"the current outside the stack, {outside} uA, is already over {limit} uA")
    return (limit - outside) / slope


def _checked(values, what):
    values = list(values)
    if not values:
        raise TargetError(f"no values to take the {what} of")
    for name, value in values:
        _positive(**{str(name): value})
    return values


def least(values):
    """The least of (name, value) pairs, as (name, value)."""
    return min(_checked(values, "least"), key=lambda pair: pair[1])


def greatest(values):
    """The greatest of (name, value) pairs, as (name, value)."""
    return max(_checked(values, "greatest"), key=lambda pair: pair[1])


def nearest(currents, aim):
    """Index of the current nearest the aim in ratio; on a tie, the lower index."""
    return min(range(len(currents)), key=lambda k: (abs(math.log(currents[k] / aim)), k))


def reach(currents, aim, sigma, spread=SPREAD):
    """What keeps one corner's codes from serving calibration, as a list of reasons.

    currents are irep at each code in order, aim the irep that calibration aims for. The
    nominal code must keep a code beyond it on each side, and a sample whose replica reads
    exp(spread sigma) high or low must still find the target within half a step of an end
    code, so that calibration is not held at an end."""
    if len(currents) < 3:
        raise TargetError(f"{len(currents)} codes, the reach check needs at least 3")
    _positive(aim=aim)
    _sigma(sigma)
    for k, value in enumerate(currents):
        _positive(**{f"irep at code {k}": value})
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise TargetError(f"irep does not rise with the code: {currents}")
    top = len(currents) - 1
    reasons = []
    code = nearest(currents, aim)
    if not 1 <= code <= top - 1:
        reasons.append(f"the nominal code {code} is an end code")
    low_edge = currents[0] / math.sqrt(currents[1] / currents[0])
    high_edge = currents[top] * math.sqrt(currents[top] / currents[top - 1])
    factor = math.exp(spread * sigma)
    if aim / factor < low_edge:
        reasons.append(f"a replica {factor:.3f} times high needs a code under code 0 "
                       f"(aim {aim * 1e9:.2f} nA over {factor:.3f} against "
                       f"{low_edge * 1e9:.2f} nA)")
    if aim * factor > high_edge:
        reasons.append(f"a replica {factor:.3f} times low needs a code over code {top} "
                       f"(aim {aim * 1e9:.2f} nA times {factor:.3f} against "
                       f"{high_edge * 1e9:.2f} nA)")
    return reasons


def steps(currents, railed=None):
    """Ratios of irep between neighbouring codes, leaving out pairs where either code
    has the servo railed."""
    railed = railed or [False] * len(currents)
    return [b / a for a, b, r, s in zip(currents, currents[1:], railed, railed[1:])
            if not r and not s]


# the block's stack target, uA
STACK_TARGET = round(target(K_SLOW, STEP, SIGMA), 3)


SECTION = re.compile(r"^(\w+), calibrated code \d at the nominal point$", re.M)
SIGMA_LINE = re.compile(r"^\| sigma of ln\(I_stack / irep\) \| (\S+) \|$", re.M)
# the corners of make mismatch, whose greatest sigma sets the target
SIGMA_CORNERS = ("tt", "fs")


def sigma_from(text, corners=SIGMA_CORNERS):
    """The greatest sigma of ln(I_stack / irep) over the corners of a mismatch model
    report. A corner whose section is missing, repeated or gives no sigma fails, since
    the report prints a corner's error in place of its section."""
    parts = SECTION.split(text)
    headings = parts[1::2]
    sections = dict(zip(headings, parts[2::2]))
    found = []
    for corner in corners:
        if corner not in headings:
            raise TargetError(f"the mismatch report has no section for {corner}")
        if headings.count(corner) > 1:
            raise TargetError(f"the mismatch report has {headings.count(corner)} sections for {corner}")
        match = SIGMA_LINE.search(sections[corner])
        if not match:
            raise TargetError(f"the mismatch report gives no sigma of ln(I_stack / irep) at {corner}")
        try:
            found.append(sim.finite(match.group(1), f"sigma of ln(I_stack / irep) at {corner}"))
        except ValueError as error:
            raise TargetError(f"the mismatch report's {error}") from None
    return max(found)


FOLDER = Path("build/signoff/ota.sim.calibration/spec/calibration")
CORNERS = ("tt", "ss", "ff", "fs", "sf")
# the block's target must follow from the runs of its terms within this share
AGREEMENT = 0.01


def _bench():
    root = Path(__file__).resolve().parents[2]
    spec = importlib.util.spec_from_file_location("calibration_proof",
                                                  root / "benches" / "calibration_proof.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def _figure(codes, k, name):
    """One figure of the code table as a positive finite number, or a failure naming the
    code and the figure."""
    try:
        value = sim.finite(codes[k][name], f"{name} at code {k}")
    except ValueError as error:
        raise TargetError(str(error)) from None
    if value <= 0:
        raise TargetError(f"{name} at code {k} is {value:g}, not positive")
    return value


def corner_terms(codes, code):
    """One corner's figures at the calibrated code: unity-gain frequency per uA of stack
    and per uA of the stack that irep stands for, stack over irep, and irep's steps
    beside the code."""
    if not 0 <= code < len(codes):
        raise TargetError(f"calibrated code {code} is not one of the {len(codes)} codes")
    ugb, stack, irep = (_figure(codes, code, name) for name in ("ugb", "stack", "irep"))
    beside = [_figure(codes, k + 1, "irep") / _figure(codes, k, "irep")
              for k in (code - 1, code) if 0 <= k < len(codes) - 1]
    return {"k_stack": ugb / 1e6 / (stack * 1e6), "k_irep": ugb / 1e6 / (STACK_PER_IREP * irep * 1e6),
            "ratio": stack / irep, "steps": beside}


def measured(terms, sigma):
    """The terms that the runs give: least k over the corners, greatest step beside a
    calibrated code, and the target they make."""
    k_corner, k_slow = least((c, t["k_irep"]) for c, t in terms.items())
    step_corner, step = greatest((c, max(t["steps"])) for c, t in terms.items() if t["steps"])
    return {"k_slow": k_slow, "k_corner": k_corner, "step": step, "step_corner": step_corner,
            "target": target(k_slow, step, sigma)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.target")
    parser.add_argument("--mismatch", default="doc/reports/mismatch.txt")
    parser.add_argument("--read-only", action="store_true",
                        help="read the runs already in the folder, without running signoff")
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    from sunlay.characterisation import study
    command = ["signoff", "sim", "signoff/ota.toml", "calibration", "--schematic", "--corner",
               ",".join(CORNERS)]
    if not args.read_only:
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            print(f"target: signoff sim failed: {done.stdout[-400:]}{done.stderr[-400:]}")
            return 1
    bench = _bench()
    terms, rows = {}, {}
    try:
        sigma = sigma_from(Path(args.mismatch).read_text())
        for corner in CORNERS:
            try:
                code = int(sim.figures((FOLDER / corner / "command.log").read_text(),
                                       ["cal_code"])["cal_code"])
                codes = bench.parse((FOLDER / corner / "proof.log").read_text())
                terms[corner] = corner_terms(codes, code)
            except (RuntimeError, ValueError) as error:
                raise TargetError(f"{corner}: {error}") from None
            rows[corner] = (code, codes)
        found = measured(terms, sigma)
        ff_code, ff_codes = rows["ff"]
        k = ff_code if ff_code < len(ff_codes) - 1 else ff_code - 1
        slope = ((ff_codes[k + 1]["iq"] - ff_codes[k]["iq"])
                 / (ff_codes[k + 1]["stack"] - ff_codes[k]["stack"]))
        outside = (ff_codes[k]["iq"] - slope * ff_codes[k]["stack"]) * 1e6
        room = cap(outside, slope)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"target: {error}")
        return 1
    top = largest(STACK_TARGET, STEP, SIGMA) * terms["ff"]["ratio"] * IREP_SHARE
    share = found["target"] / STACK_TARGET - 1
    lines = [f"Written by python -m sunlay.characterisation.target {' '.join(argv or sys.argv[1:])}, "
             f"at {study._revision()}.",
             f"\n{' '.join(command)}, the calibration bench at each corner's calibrated code, with "
             f"irep aiming at {STACK_TARGET * IREP_SHARE * 1e3:.2f} nA.\n",
             "| corner | code | stack (uA) | irep (nA) | stack over irep | UGB (MHz) | MHz per uA of "
             f"stack | MHz per uA of {STACK_PER_IREP:g} irep | steps beside the code |",
             "|" + "---|" * 9]
    for corner in CORNERS:
        code, codes = rows[corner]
        t, c = terms[corner], codes[code]
        lines.append(f"| {corner} | {code} | {c['stack'] * 1e6:.3f} | {c['irep'] * 1e9:.2f} | "
                     f"{t['ratio']:.2f} | {c['ugb'] / 1e6:.3f} | {t['k_stack']:.3f} | "
                     f"{t['k_irep']:.3f} | {', '.join(f'{x:.3f}' for x in t['steps'])} |")
    lines += ["", "| term | the block's | these runs' |", "|---|---|---|",
              f"| stack over irep at tt | {STACK_PER_IREP:g} | {terms['tt']['ratio']:.2f} |",
              f"| k_slow (MHz/uA) | {K_SLOW:g} | {found['k_slow']:.3f} at {found['k_corner']} |",
              f"| step | {STEP:g} | {found['step']:.3f} at {found['step_corner']} |",
              f"| sigma | {SIGMA:g} | {sigma:.4f} ({args.mismatch}) |",
              f"| target (uA) | {STACK_TARGET:.3f} | {found['target']:.3f} |",
              "",
              f"The target from these runs' terms lies {share * 100:+.2f} % from the block's "
              f"({'within' if abs(share) <= AGREEMENT else 'OUTSIDE'} {AGREEMENT * 100:g} %).",
              f"I_Q at ff: {outside:.3f} uA outside the stack and {slope:.3f} per uA of it leave "
              f"{room:.3f} uA of stack under {IQ_LIMIT:g} uA; the largest stack that calibration "
              f"can pick there is {top:.3f} uA, so the budget {'holds' if top <= room else 'is MISSED'}."]
    sim.publish(lines, args.report)
    misses = [("sunlay:target:agreement", f"the target from these runs lies {share * 100:+.2f} % "
                                          f"from the block's")] if abs(share) > AGREEMENT else []
    if top > room:
        misses.append(("sunlay:target:budget", f"the largest pick {top:.3f} uA over the room of "
                                               f"{room:.3f} uA at ff"))
    return pending.status(misses)


if __name__ == "__main__":
    sys.exit(main())
