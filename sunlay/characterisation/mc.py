"""make mc: calibration over many mismatch samples at one corner, through 'signoff sim' of
the calibration bench, with the mean, sigma and a histogram of each figure.

The calibration bench sets every code of each sample in turn, so it reads the main
stack's current and irep at the code that calibration picks, beside the loop's figures
there. The sigma of ln(I_stack / irep) over the samples is calibration's error, the
figure that the mismatch model predicts.
"""

import argparse
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

from sunlay import sim
from sunlay.analysis import mismatch
from sunlay.characterisation import study, target
from sunlay.checks import pending

FOLDER = Path("build/signoff/ota.sim.calibration/spec/calibration")
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
# the binding loop rows, as the calibration bench reads them, in its figures' units
ROW_FIGURES = {"gain": ("cal_gain_db", 1.0), "ugb": ("cal_ugb_mhz", 1e6), "pm": ("cal_pm_deg", 1.0),
               "iq": ("cal_iq_ua", 1e-6), "vmid": ("cal_vmid_mv", 1e-3)}
FIGURES = (("cal_vmid_mv", "V_mid (mV)"), ("cal_gain_db", "dc gain (dB)"),
           ("cal_ugb_mhz", "UGB (MHz)"), ("cal_pm_deg", "phase margin (deg)"),
           ("cal_iq_ua", "I_Q (uA)"), ("cal_code", "calibrated code"),
           ("cal_stack_ua", "stack current (uA)"), ("cal_irep_na", "irep (nA)"))
BINS = 12


class McError(RuntimeError):
    """A sample whose figures cannot be read."""


def read(text, run="the sample"):
    """The sample's figures, as sunlay.sim reads any bench's 'name = number' lines, with
    ln(I_stack / irep) added. A failure names the run."""
    try:
        found = sim.figures(text, [name for name, _ in FIGURES])
    except RuntimeError as error:
        raise McError(f"{run}: {error}") from None
    if not found["cal_stack_ua"] > 0 or not found["cal_irep_na"] > 0:
        raise McError(f"{run}: a stack current or irep that is not positive: "
                      f"{found['cal_stack_ua']} uA, {found['cal_irep_na']} nA")
    found["ln_ratio"] = math.log(found["cal_stack_ua"] * 1e-6 / (found["cal_irep_na"] * 1e-9))
    return found


def statistics(values, name="value"):
    """Mean and sample standard deviation of values that must be finite numbers."""
    if len(values) < 2:
        raise McError(f"{len(values)} values, too few for a sigma")
    try:
        values = [sim.finite(v, name) for v in values]
    except ValueError as error:
        raise McError(str(error)) from None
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


def summary(samples):
    """Calibration's error and the calibrated stack: sigma of ln(I_stack / irep), and the
    stack's and the unity-gain frequency's sigma over their mean."""
    _, ratio = statistics([s["ln_ratio"] for s in samples], "ln_ratio")
    stack_mean, stack_sigma = statistics([s["cal_stack_ua"] for s in samples], "cal_stack_ua")
    ugb_mean, ugb_sigma = statistics([s["cal_ugb_mhz"] for s in samples], "cal_ugb_mhz")
    code_mean, code_sigma = statistics([s["cal_code"] for s in samples], "cal_code")
    return {"sigma_ratio": ratio, "stack_sigma": stack_sigma / stack_mean,
            "ugb_sigma": ugb_sigma / ugb_mean, "code_mean": code_mean, "code_sigma": code_sigma}


MODEL_LINES = {"sigma_ratio": r"\| sigma of ln\(I_stack / irep\) \| (\S+) \|",
               "stack_sigma": r"\| calibrated stack \(uA\), mean and sigma over mean \| \S+, (\S+) \|",
               "code_mean": r"\| calibrated code, mean and sigma \| (\S+), \S+ \|"}


def model_figures(text, corner):
    """The mismatch model's figures for the corner from its report (make mismatch)."""
    sections = re.split(r"^(\w+), calibrated code \d at the nominal point$", text, flags=re.M)
    found = dict(zip(sections[1::2], sections[2::2]))
    if corner not in found:
        raise McError(f"the model's report has no section for {corner}")
    figures = {}
    for name, pattern in MODEL_LINES.items():
        match = re.search(pattern, found[corner])
        try:
            figures[name] = float(match.group(1))
        except (AttributeError, ValueError):
            raise McError(f"the model's report gives no {name} at {corner}") from None
    return figures


def held_lines(model, simulated):
    """The model beside this run, and whether it holds: the calibrated stack's sigma
    within 25 % and the code's mean within 0.2."""
    stack_ok = mismatch.held(model["stack_sigma"], simulated["stack_sigma"])
    code_ok = mismatch.held_code(model["code_mean"], simulated["code_mean"])
    lines = ["| figure | model | this run | holds |", "|---|---|---|---|",
             f"| sigma of ln(I_stack / irep) | {model['sigma_ratio']:.4f} | "
             f"{simulated['sigma_ratio']:.4f} | |",
             f"| calibrated stack, sigma over mean | {model['stack_sigma']:.4f} | "
             f"{simulated['stack_sigma']:.4f} | {'yes' if stack_ok else 'MISS'} (25 %) |",
             f"| calibrated code, mean | {model['code_mean']:.2f} | {simulated['code_mean']:.3f} | "
             f"{'yes' if code_ok else 'MISS'} (0.2) |"]
    return lines, stack_ok and code_ok


def binding_rows(text):
    """The binding loop rows of the limits, read by the calibration bench's own rule."""
    spec = importlib.util.spec_from_file_location("calibration_proof",
                                                  ROOT / "benches" / "calibration_proof.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.rows(text)


def largest_stack(numbered):
    """(sample number, stack current) of the sample with the largest calibrated stack; on
    a tie, the lower number."""
    try:
        return target.greatest((k, s["cal_stack_ua"]) for k, s in numbered)
    except target.TargetError as error:
        raise McError(str(error)) from None


def misses(samples, rows):
    """(sample number, row name, value) for every figure outside its row's limits. A
    figure that is not a finite number fails, naming its sample."""
    found = []
    for number, sample in samples:
        for name, (low, high) in sorted(rows.items()):
            figure, scale = ROW_FIGURES[name]
            try:
                value = sim.finite(sample[figure], figure) * scale
            except ValueError as error:
                raise McError(f"sample {number}: {error}") from None
            if (low is not None and value < low) or (high is not None and value > high):
                found.append((number, name, sample[figure]))
    return found


def keyed(corner, missed, held):
    """(key, what was seen) of each sample outside a binding row, as misses() gives them,
    and of a mismatch model not held to the run."""
    found = [(f"sunlay:mc:{corner}:{name}", f"sample {k}: {name} {value:.4g}")
             for k, name, value in missed]
    if not held:
        found.append((f"sunlay:mc:{corner}:model", "the mismatch model is not held to this run"))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.characterisation.mc")
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--corner", default="tt", choices=study.CORNERS)
    parser.add_argument("--report")
    parser.add_argument("--read-only", action="store_true",
                        help="read the runs already in the folder, without running signoff")
    parser.add_argument("--model", help="the mismatch model's report to hold to this run")
    args = parser.parse_args(argv)
    if not args.read_only:
        done = subprocess.run(["signoff", "sim", "signoff/ota.toml", "calibration", "--schematic",
                               "--corner", args.corner, "--samples", str(args.samples)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            print(f"mc: signoff sim failed: {done.stdout[-400:]}{done.stderr[-400:]}")
            return 1
    try:
        rows = binding_rows(LIMITS.read_text())
    except (OSError, ValueError) as error:
        print(f"mc: {error}")
        return 1
    numbered, failed = [], []
    for k in range(1, args.samples + 1):
        log = FOLDER / f"{args.corner}_sample_{k}" / "command.log"
        try:
            numbered.append((k, read(log.read_text(), f"sample {k}")))
        except OSError as error:
            failed.append(f"sample {k}: {error}")
        except McError as error:
            failed.append(str(error))
    samples = [s for _, s in numbered]
    if len(samples) < 2:
        print(f"mc: {len(samples)} samples read, too few")
        for line in failed:
            print(f"failed: {line}")
        return 1
    found = summary(samples)
    lines = [f"Written by python -m sunlay.characterisation.mc {' '.join(argv or sys.argv[1:])}, at "
             f"{study._revision()}.",
             f"\nThe calibration bench at {args.corner} over {args.samples} mismatch samples of "
             "'signoff sim', sample k with seed k, every figure at the code that calibration "
             f"picks. {len(samples)} samples were read, {len(failed)} failed.\n",
             f"sigma of ln(I_stack / irep) = {found['sigma_ratio']:.4f}",
             f"calibrated stack, sigma over mean = {found['stack_sigma']:.4f}",
             f"unity-gain frequency, sigma over mean = {found['ugb_sigma']:.4f}",
             f"calibrated code, mean {found['code_mean']:.3f}, sigma {found['code_sigma']:.3f}\n",
             "| figure | mean | sigma | least | greatest |", "|---|---|---|---|---|"]
    for name, label in FIGURES:
        values = [s[name] for s in samples]
        mean, sigma = statistics(values, name)
        lines.append(f"| {label} | {mean:.4g} | {sigma:.3g} | {min(values):.4g} | {max(values):.4g} |")
    for name, label in FIGURES:
        values = [s[name] for s in samples]
        lines += [f"\nHistogram of {label}\n", "| from | to | samples |", "|---|---|---|"]
        lines += [f"| {a:.4g} | {b:.4g} | {n} |" for a, b, n in histogram(values)]
    held = True
    if args.model:
        try:
            model = model_figures(Path(args.model).read_text(), args.corner)
        except (OSError, McError) as error:
            print(f"mc: {error}")
            return 1
        compared, held = held_lines(model, found)
        lines += [f"\nThe mismatch model ({args.model}) against this run at {args.corner}\n"] + compared
    sample, stack = largest_stack(numbered)
    rule = target.largest(target.STACK_TARGET, target.STEP, target.SIGMA)
    lines += [f"\nLargest calibrated stack {stack:.3f} uA, in sample {sample}; the target's rule "
              f"puts the largest that calibration can pick at {rule:.3f} uA of the stack that irep "
              "stands for"]
    missed = misses(numbered, rows)
    lines += ["\nSamples outside a binding row of the specification, at the calibrated code\n"]
    lines += [f"miss: sample {k} {name} {value:.4g}" for k, name, value in missed] or ["none"]
    lines += [f"failed: {f}" for f in failed]
    sim.publish(lines, args.report)
    return max(1 if failed else 0, pending.status(keyed(args.corner, missed, held)))


if __name__ == "__main__":
    sys.exit(main())
