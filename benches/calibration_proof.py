"""Command bench of signoff/ota.toml: calibration's pick against a full code sweep.

Every code is set in turn. At each the operating point gives irep, the main core's stack
current, V_mid and I_Q, and double injection at vin gives the loop's gain, unity-gain
frequency and phase margin. Calibration's rule picks the code whose irep lies nearest
its target in ratio. The sweep's rule picks, among the codes that meet every binding row,
the one whose main stack current lies nearest the stack's target in ratio. Both picks
are printed with their currents, and 'agree' is 1 where they are one code.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

IREP_TARGET = 43.75e-9
STACK_TARGET = 1.4e-6
ROWS = {"gain": (80, None), "ugb": (2e6, None), "pm": (60, None), "iq": (None, 8e-6),
        "vmid": (0.84, 0.96)}
LINE = re.compile(r"^proof code=(\d) (.*)$")
FIELDS = ("irep", "stack", "vmid", "iq", "gain", "ugb", "pm")


def nearest(values, target):
    """Index of the value nearest the target in ratio, the lower index on a tie."""
    return min(range(len(values)), key=lambda k: (abs(math.log(values[k] / target)), k))


def passes(figures):
    return all((low is None or figures[name] >= low) and (high is None or figures[name] <= high)
               for name, (low, high) in ROWS.items())


def parse(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        pairs = dict(item.split("=") for item in match.group(2).split())
        if set(pairs) != set(FIELDS):
            raise ValueError(f"proof line not understood: {line.strip()!r}")
        found[int(match.group(1))] = {key: float(value) for key, value in pairs.items()}
    missing = [code for code in range(8) if code not in found]
    if missing:
        raise ValueError(f"the proof printed nothing for code {missing[0]}")
    return [found[code] for code in range(8)]


def picks(codes):
    calibrated = nearest([c["irep"] for c in codes], IREP_TARGET)
    meeting = [k for k, c in enumerate(codes) if passes(c)]
    swept = meeting[nearest([codes[k]["stack"] for k in meeting], STACK_TARGET)] if meeting else None
    return calibrated, swept, meeting


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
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
    except ValueError as error:
        sys.exit(f"calibration proof: {error}")
    calibrated, swept, meeting = picks(codes)
    print(f"cal_code = {calibrated}")
    print(f"cal_stack_ua = {codes[calibrated]['stack'] * 1e6:.6g}")
    print(f"meeting_codes = {len(meeting)}")
    if swept is None:
        print("agree = 0")
        return
    print(f"sweep_code = {swept}")
    print(f"sweep_stack_ua = {codes[swept]['stack'] * 1e6:.6g}")
    print(f"agree = {int(calibrated == swept)}")


if __name__ == "__main__":
    main()
