import math
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).parent.parent / "benches"
CALIBRATING = ("loop.sp", "noise.sp", "swing.sp", "settle.sp")
SANE = ("loop.sp", "noise.sp", "swing.sp", "settle.sp", "sweep.sp", "servo_loop.sp", "startup.sp",
        "calibration_proof.sp")


def block(name, begins, ends):
    text = (BENCHES / name).read_text()
    found = re.findall(rf"^[ \t]*\* {begins}.*?^[ \t]*\* {ends}\n", text, re.M | re.S)
    assert found, f"{name} holds no block from '{begins}' to '{ends}'"
    return [textwrap_dedent(part) for part in found]


def textwrap_dedent(text):
    lines = text.splitlines()
    pad = min(len(line) - len(line.lstrip()) for line in lines if line.strip())
    return "\n".join(line[pad:] for line in lines) + "\n"


def test_calibration_is_one_text_in_every_bench():
    texts = {name: block(name, "calibration begins", "calibration ends")[0] for name in CALIBRATING}
    assert len(set(texts.values())) == 1


def test_sane_operating_point_is_one_text_in_every_bench():
    texts = {(name, k): text for name in SANE
             for k, text in enumerate(block(name, "sane operating point begins",
                                            "sane operating point ends"))}
    assert len(set(texts.values())) == 1


FAKE = """calibration of a stand-in whose irep grows 1.4 times a code
* The stand-in has the block's pins and the nets that the benches read: a divider puts
* vbn at 0.7056 of vcm and vrep on vcm, and irep draws base 1.4^code.
.subckt gain_boosted_ota vin vout vcm trim0 trim1 trim2 irep vdd vss
Rladder vcm vbn 2.944k
Rtail vbn vss 7.056k
Rrep vcm vrep 1k
Birep irep vss I = {base} * exp(log(1.4) * (v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / 1.8)
Rout vout vss 1g
.ends
Vdd vdd 0 1.8
Vss vss 0 0
Vcm vcm 0 0.9
Virep irep 0 0.9
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Xdut vin vout vcm trim0 trim1 trim2 irep vdd vss gain_boosted_ota
Vm vin vout 0
.csparam supply=1.8
.csparam irep_target=43.75n
.control
{calibration}
.endc
.end
"""


def calibrate(tmp_path, base, blocks=None):
    calibration = block("loop.sp", "calibration begins", "calibration ends")[0]
    sane = block("loop.sp", "sane operating point begins", "sane operating point ends")[0]
    text = FAKE.replace("{base}", f"{base:.6e}").replace("{calibration}", calibration)
    if blocks:
        text = text.replace(sane, blocks)
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True)
    output = done.stdout + done.stderr
    found = re.search(r"^code = (\S+)", output, re.M)
    return (float(found.group(1)) if found else None), output, done.returncode


@pytest.mark.parametrize("code", [0, 3, 7])
def test_calibration_picks_the_code_nearest_in_ratio(tmp_path, code):
    # irep at the wanted code a little over the target, the code below further under
    base = 43.75e-9 * 1.1 / 1.4 ** code
    assert calibrate(tmp_path, base)[0] == code


def test_calibration_either_side_of_a_tie(tmp_path):
    # the target at the geometric mean of codes 3 and 4, nudged either way
    middle = 43.75e-9 / 1.4 ** 3.5
    assert calibrate(tmp_path, middle * 1.0001)[0] == 3
    assert calibrate(tmp_path, middle / 1.0001)[0] == 4


def test_an_operating_point_that_never_comes_sane_fails(tmp_path):
    # the replica's output tied to vss, far from vcm
    global FAKE
    saved = FAKE
    FAKE = FAKE.replace("Rrep vcm vrep 1k", "Rrep vss vrep 1k")
    try:
        code, output, status = calibrate(tmp_path, 10e-9)
    finally:
        FAKE = saved
    assert status != 0 and code is None
    assert "no way in gives a sane operating point" in output
