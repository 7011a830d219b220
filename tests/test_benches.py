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


def test_proven_operating_point_is_one_text_in_every_bench():
    texts = {(name, k): text for name in SANE
             for k, text in enumerate(block(name, "proven operating point begins",
                                            "proven operating point ends"))}
    assert len(set(texts.values())) == 1


def test_every_bench_names_its_vwp_before_the_proof():
    for name in SANE:
        text = (BENCHES / name).read_text()
        assert re.search(r"^set op_wp = (xdut\.)?vwp$", text, re.M), name
        assert text.index("set op_wp") < text.index("proven operating point begins"), name


FAKE = """calibration of a stand-in whose irep grows 1.4 times a code
* The stand-in has the block's pins and the nets that the benches read: a divider puts
* vbn at 0.7056 of vcm and vrep on vcm, vwn and vwp hang from vdd, the supply draws
* about 1 uA, and irep draws base 1.4^code.
.subckt gain_boosted_ota vin vout vcm trim0 trim1 trim2 irep vdd vss
Rladder vcm vbn 2.944k
Rtail vbn vss 7.056k
Rrep vcm vrep 1k
Birep irep vss I = {base} * exp(log(1.4) * (v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / 1.8)
Rout vout vss 1g
Rwn vdd vwn 1meg
Rwn2 vwn vss 1meg
Rwp vdd vwp 1meg
Cwp vwp vss 1p
Rsupply vdd vss 1.8meg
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
set op_wp = xdut.vwp
{calibration}
.endc
.end
"""


def calibrate(tmp_path, base, changes=()):
    """Runs calibration on the stand-in with some lines of the deck replaced."""
    calibration = block("loop.sp", "calibration begins", "calibration ends")[0]
    text = FAKE.replace("{base}", f"{base:.6e}").replace("{calibration}", calibration)
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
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
    code, output, status = calibrate(tmp_path, 10e-9, [("Rrep vcm vrep 1k", "Rrep vss vrep 1k")])
    assert status != 0 and code is None
    assert re.findall(r"^operating point of way (\d) not sane", output, re.M) == ["0", "1", "2", "3"]
    assert "no way in gives a proven operating point" in output


# the proof of the operating point, on the stand-in

def prove(tmp_path, changes=()):
    """Calibrates the stand-in with some lines of the deck replaced; the output, ngspice's
    exit status and the ways that were proven or refused, in order."""
    code, output, status = calibrate(tmp_path, 43.75e-9, changes)
    ways = re.findall(r"^operating point (?:proven by way (\d)|of way (\d) (still moving|not sane))",
                      output, re.M)
    return output, status, ways


def test_the_stand_in_is_proven_by_way_0_at_every_code(tmp_path):
    output, status, ways = prove(tmp_path)
    assert status == 0 and ways == [("0", "", "")] * 8


# every way a transient alone, as where gmin and source stepping fail
TRANSIENTS_ONLY = [("optran 0 1 1 1u 10m 1m", "optran 0 0 0 1u 10m 1m")]


def test_a_node_that_the_transient_leaves_moving_is_refused_and_fails(tmp_path):
    # vwp charges through 1 s: every transient way in stops with it still moving
    output, status, ways = prove(tmp_path, [("Cwp vwp vss 1p", "Cwp vwp vss 1u")] + TRANSIENTS_ONLY)
    assert ways == [("", "0", "still moving"), ("", "1", "still moving"),
                    ("", "2", "still moving"), ("", "3", "still moving")]
    assert status != 0 and "no way in gives a proven operating point" in output
    assert "code = " not in output


def test_a_node_slower_than_the_first_ways_is_proven_by_a_later_way(tmp_path):
    # vwp charges through 3 ms: 10 ms of transient leave it moving more than 0.1 mV in the
    # next 2 ms, 30 ms less
    output, status, ways = prove(tmp_path, [("Cwp vwp vss 1p", "Cwp vwp vss 3n")] + TRANSIENTS_ONLY)
    assert ways[:3] == [("", "0", "still moving"), ("", "1", "still moving"), ("2", "", "")]
    assert status == 0


@pytest.mark.parametrize("slope, proven", [(0.049, True), (0.051, False)])
def test_a_node_drifting_just_under_and_just_past_0p1_mv_in_2_ms(tmp_path, slope, proven):
    # vwp driven by a ramp: the operating point sees its start, the 2 ms transient the ramp
    drift = f"Vwp vwp vss dc 1 PWL(0 1 1 {1 + slope})"
    output, status, ways = prove(tmp_path, [("Rwp vdd vwp 1meg", drift), ("Cwp vwp vss 1p", "")])
    assert (ways[0] == ("0", "", "")) == proven
    if not proven:
        assert ways[0] == ("", "0", "still moving")


@pytest.mark.parametrize("rate, proven", [(8.6, True), (11.6, False)])
def test_a_supply_current_drifting_just_under_and_just_past_1_percent(tmp_path, rate, proven):
    # the supply's only current grows by rate per second: from 1 ms to 2 ms of the
    # transient, that is 0.85 % or 1.15 %
    drift = f"Bsupply vdd vss I = 1u * (1 + {rate} * time)"
    output, status, ways = prove(tmp_path, [("Rsupply vdd vss 1.8meg", drift),
                                            ("Rwn vdd vwn 1meg", "Rwn vcm vwn 1meg")])
    assert (ways[0] == ("0", "", "")) == proven
    if not proven:
        assert ways[0] == ("", "0", "still moving")


def test_a_missing_node_fails_the_run(tmp_path):
    from sunlay import sim
    output, status, ways = prove(tmp_path, [("Rwn vdd vwn 1meg", "Rwn vdd vwx 1meg"),
                                            ("Rwn2 vwn vss 1meg", "Rwn2 vwx vss 1meg")])
    with pytest.raises(RuntimeError):
        sim.figures(output, ["code"])


@pytest.mark.parametrize("name, begins, ends", [
    ("loop.sp", "calibration begins", "calibration ends"),
    ("sweep.sp", "while code < 8", "let code = code + 1"),
    ("calibration_proof.sp", "while proof_code < 8", "let proof_code = proof_code + 1")])
def test_every_code_loop_proves_its_operating_point_before_reading_irep(name, begins, ends):
    # calibration's loop (the same text in loop, noise, swing and settle), the sweep's and
    # the proof's: the proof stands inside the loop, ahead of every reading of irep
    text = (BENCHES / name).read_text()
    loop = text[text.index(begins):text.index(ends)]
    before, rest = loop.split("* proven operating point begins", 1)
    inside, after = rest.split("* proven operating point ends", 1)
    assert "i(virep)" not in before and "op_irep" not in before, name
    assert "op_irep" in after and "i(virep)" not in after, name


ALL_BENCHES = sorted(BENCHES.rglob("*.sp"))


@pytest.mark.parametrize("path", ALL_BENCHES, ids=lambda p: str(p.relative_to(BENCHES)))
def test_every_bench_proves_its_operating_point_or_turns_the_fallback_off(path):
    # a bench either proves each point by the shared block, or accepts only a converged
    # Newton solution: ngspice's transient fallback off before its first analysis
    text = path.read_text()
    first = re.search(r"^\s*(op|ac|noise|tran|dc)\b", text, re.M)
    assert first, path
    if "* proven operating point begins" in text:
        assert text.index("* proven operating point begins") < first.start(), path
    else:
        fallback_off = re.search(r"^optran 1 1 1 0 0 0$", text, re.M)
        assert fallback_off and fallback_off.start() < first.start(), path
