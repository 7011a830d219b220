"""Command bench of signoff/ota.toml: calibration's pick against a full code sweep.

Every code is set in turn. At each the operating point gives irep, the main core's stack
current, V_mid and I_Q, and double injection at vin gives the loop's gain, unity-gain
frequency and phase margin. Calibration's rule picks the code whose irep lies nearest
its target in ratio. The sweep's rule picks, among the codes that meet every binding row,
the one whose main stack current lies nearest the stack's target in ratio. Both picks
are printed with their currents, and 'agree' is 1 where they are one code. The binding
rows come from the specification's limits file, signoff/ota.limits.toml: every row on a
loop figure with no samples, no other condition and stretch not set true.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sunlay import sim  # noqa: E402
from sunlay.characterisation.sweep import IREP_SHARE, STACK_TARGET, SweepError, pick  # noqa: E402

IREP_TARGET = STACK_TARGET * IREP_SHARE
LIMITS = Path(__file__).parent.parent / "signoff" / "ota.limits.toml"
# the loop bench's figures as the proof prints them: name and scale to the proof's unit
FIGURES = {"loop.gain_db": ("gain", 1.0), "loop.ugb_mhz": ("ugb", 1e6), "loop.pm_deg": ("pm", 1.0),
           "loop.iq_ua": ("iq", 1e-6), "loop.vmid_mv": ("vmid", 1e-3)}
LINE = re.compile(r"^proof code=(\d) (.*)$")
FIELDS = ("irep", "stack", "vmid", "iq", "gain", "ugb", "pm")


def rows(text):
    """The binding loop rows of a limits file's text, as {proof name: (least, greatest)}."""
    try:
        specs = tomllib.loads(text).get("spec")
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"limits not understood: {error}") from None
    if not isinstance(specs, list):
        raise ValueError("the limits hold no [[spec]] rows")
    found = {}
    for spec in specs:
        figure = spec.get("figure", "")
        if not figure.startswith("loop."):
            continue
        stretch = spec.get("stretch", False)
        if not isinstance(stretch, bool):
            raise ValueError(f"the row on {figure} has stretch = {stretch!r}, not true or false")
        if stretch or set(spec) & {"samples", "at", "corners"}:
            continue
        if figure not in FIGURES:
            raise ValueError(f"the proof has no figure for the row on {figure}")
        name, scale = FIGURES[figure]
        if "min" not in spec and "max" not in spec:
            raise ValueError(f"the row on {figure} has no limit")
        low, high = found.get(name, (None, None))
        if "min" in spec:
            low = float(spec["min"]) * scale if low is None else max(low, float(spec["min"]) * scale)
        if "max" in spec:
            high = float(spec["max"]) * scale if high is None else min(high, float(spec["max"]) * scale)
        found[name] = (low, high)
    missing = [name for name, _ in FIGURES.values() if name not in found]
    if missing:
        raise ValueError(f"the limits hold no binding row on {missing[0]}")
    return found


def passes(figures, limits):
    return all((low is None or figures[name] >= low) and (high is None or figures[name] <= high)
               for name, (low, high) in limits.items())


def parse(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        pairs = dict(item.split("=") for item in match.group(2).split())
        if set(pairs) != set(FIELDS):
            raise ValueError(f"proof line not understood: {line.strip()!r}")
        code = int(match.group(1))
        found[code] = {}
        for key, value in pairs.items():
            try:
                found[code][key] = sim.finite(value, key)
            except ValueError as error:
                raise ValueError(f"code {code}: {error}") from None
    missing = [code for code in range(8) if code not in found]
    if missing:
        raise ValueError(f"the proof printed nothing for code {missing[0]}")
    return [found[code] for code in range(8)]


def picks(codes, limits):
    calibrated = pick([c["irep"] for c in codes], IREP_TARGET)
    meeting = [k for k, c in enumerate(codes) if passes(c, limits)]
    swept = meeting[pick([codes[k]["stack"] for k in meeting], STACK_TARGET)] if meeting else None
    return calibrated, swept, meeting


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        limits = rows(LIMITS.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"calibration proof: {error}")
    body = (Path(__file__).with_name("calibration_proof.sp")).read_text()
    deck = folder / "proof.sp"
    deck.write_text(f"calibration proof\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n" + body)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "proof.log").write_text(output)
    if done.returncode != 0 or re.search(r"^Error", output, re.M):
        sys.exit("calibration proof: ngspice failed, see proof.log")
    try:
        codes = parse(output)
        calibrated, swept, meeting = picks(codes, limits)
    except (ValueError, SweepError) as error:
        sys.exit(f"calibration proof: {error}")
    chosen = codes[calibrated]
    print(f"cal_code = {calibrated}")
    print(f"cal_stack_ua = {chosen['stack'] * 1e6:.6g}")
    # the calibrated code's other figures, for make mc
    print(f"cal_irep_na = {chosen['irep'] * 1e9:.6g}")
    print(f"cal_vmid_mv = {chosen['vmid'] * 1e3:.6g}")
    print(f"cal_iq_ua = {chosen['iq'] * 1e6:.6g}")
    print(f"cal_gain_db = {chosen['gain']:.6g}")
    print(f"cal_ugb_mhz = {chosen['ugb'] / 1e6:.6g}")
    print(f"cal_pm_deg = {chosen['pm']:.6g}")
    print(f"meeting_codes = {len(meeting)}")
    if swept is None:
        print("agree = 0")
        return
    print(f"sweep_code = {swept}")
    print(f"sweep_stack_ua = {codes[swept]['stack'] * 1e6:.6g}")
    print(f"agree = {int(calibrated == swept)}")


if __name__ == "__main__":
    main()
