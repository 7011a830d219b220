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
* about 1 uA, and irep draws base 1.4^code. Each watched node carries two offsets, added
* by a behavioural source: shift_vout and so on, there at every time, and late_vout and
* so on, which come in after 1 s, later than any way in, so that the transient way's
* point lies that far from where the circuit ends up.
.param shift_vout=0 shift_vrep=0 shift_vbn=0 shift_vwn=0 shift_vwp=0
.param late_vout=0 late_vrep=0 late_vbn=0 late_vwn=0 late_vwp=0
.subckt gain_boosted_ota vin vout vcm trim0 trim1 trim2 irep vdd vss
Rladder vcm vbnf 2.944k
Rtail vbnf vss 7.056k
Bbn vbn vbnf V = {shift_vbn} + {late_vbn} * u(time - 1)
Rrep vcm vrepf 1k
Brep vrep vrepf V = {shift_vrep} + {late_vrep} * u(time - 1)
Birep irep vss I = {base} * exp(log(1.4) * (v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / 1.8)
Rout voutf vss 1g
Bout vout voutf V = {shift_vout} + {late_vout} * u(time - 1)
Rwn vdd vwnf 1meg
Rwn2 vwnf vss 1meg
Bwn vwn vwnf V = {shift_vwn} + {late_vwn} * u(time - 1)
Rwp vdd vwpf 1meg
Cwp vwpf vss 1p
Bwp vwp vwpf V = {shift_vwp} + {late_vwp} * u(time - 1)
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
.options noopiter rshunt=1e12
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
        assert old in text, old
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
    code, output, status = calibrate(tmp_path, 10e-9, [("Rrep vcm vrepf 1k", "Rrep vss vrepf 1k")])
    assert status != 0 and code is None
    assert re.findall(r"^operating point of way (\d) not sane", output, re.M) == ["0", "1", "2", "3"]
    assert "no way in gives a proven operating point" in output


# the proof of the operating point, on the stand-in

REFUSED = "is no dc solution"


def prove(tmp_path, changes=()):
    """Calibrates the stand-in with some lines of the deck replaced; the output, ngspice's
    exit status and the ways that were proven or refused, in order."""
    code, output, status = calibrate(tmp_path, 43.75e-9, changes)
    ways = re.findall(r"^operating point (?:proven by way (\d)|of way (\d) "
                      rf"({REFUSED}|not sane))", output, re.M)
    return output, status, ways


def offsets(kind, **values):
    """The stand-in's offsets of one kind (shift or late), in volts."""
    line = f".param {kind}_vout=0 {kind}_vrep=0 {kind}_vbn=0 {kind}_vwn=0 {kind}_vwp=0"
    new = line
    for name, value in values.items():
        new = new.replace(f"{kind}_{name}=0", f"{kind}_{name}={value:.9g}")
    return (line, new)


def test_the_stand_in_is_proven_by_way_0_at_every_code(tmp_path):
    output, status, ways = prove(tmp_path)
    assert status == 0 and ways == [("0", "", "")] * 8


def transients_only():
    """Way 0 of the calibration block as a transient alone, as where gmin and source
    stepping fail."""
    text = block("loop.sp", "calibration begins", "calibration ends")[0]
    way = re.search(r"^\s*(optran 0 1 1 (\S+ \S+ \S+))$", text, re.M)
    assert way, "the calibration block has no way 0"
    return [(way.group(1), f"optran 0 0 0 {way.group(2)}")]


# every way a transient alone
TRANSIENTS_ONLY = transients_only()


def test_a_point_found_by_a_transient_alone_is_proven(tmp_path):
    output, status, ways = prove(tmp_path, TRANSIENTS_ONLY)
    assert status == 0 and ways == [("0", "", "")] * 8


def test_a_slow_node_far_from_its_dc_solution_is_refused_and_fails(tmp_path):
    # vwp charges through 100 s: every transient way in leaves it near 0.2 mV while its dc
    # solution is 1.8 V, though it moves less than 0.1 mV in 2 ms
    output, status, ways = prove(tmp_path, [("Cwp vwpf vss 1p", "Cwp vwpf vss 100u")]
                                 + TRANSIENTS_ONLY)
    assert ways == [("", str(way), REFUSED) for way in range(4)]
    assert status != 0 and "no way in gives a proven operating point" in output
    assert "code = " not in output


def test_the_same_slow_node_found_by_gmin_stepping_is_proven(tmp_path):
    output, status, ways = prove(tmp_path, [("Cwp vwpf vss 1p", "Cwp vwpf vss 100u")])
    assert status == 0 and ways == [("0", "", "")] * 8


def test_a_node_slower_than_the_first_ways_is_proven_by_a_later_way(tmp_path):
    # vwp charges through 2 ms: 10 ms of transient leave it 16 mV or more short of its dc
    # solution, 30 ms a few microvolts
    output, status, ways = prove(tmp_path, [("Cwp vwpf vss 1p", "Cwp vwpf vss 2n")]
                                 + TRANSIENTS_ONLY)
    assert ways[:3] == [("", "0", REFUSED), ("", "1", REFUSED), ("2", "", "")]
    assert status == 0


@pytest.mark.parametrize("node", ["vout", "vrep", "vbn", "vwn", "vwp"])
@pytest.mark.parametrize("offset, proven", [(0.099e-3, True), (0.101e-3, False),
                                            (-0.099e-3, True), (-0.101e-3, False)])
def test_a_watched_node_just_inside_and_just_past_0p1_mv_of_its_dc_solution(tmp_path, node,
                                                                         offset, proven):
    output, status, ways = prove(tmp_path, [offsets("late", **{node: offset})])
    if proven:
        assert status == 0 and ways == [("0", "", "")] * 8
    else:
        assert ways == [("", str(way), REFUSED) for way in range(4)] and status != 0


@pytest.mark.parametrize("name, offset, sane", [
    # vbn at 0.635 V above 0.05 vcm (45 mV) and below vcm (0.9 V); vrep within 0.1 V of vcm
    ("vbn", 0.0451 - 0.63504, True), ("vbn", 0.0449 - 0.63504, False),
    ("vbn", 0.8999 - 0.63504, True), ("vbn", 0.9001 - 0.63504, False),
    ("vrep", 0.0999, True), ("vrep", 0.1001, False),
    ("vrep", -0.0999, True), ("vrep", -0.1001, False)])
def test_a_point_just_inside_and_just_past_each_bound_of_sanity(tmp_path, name, offset, sane):
    # the offset stands at every time, so every way in finds the same point
    output, status, ways = prove(tmp_path, [offsets("shift", **{name: offset})])
    if sane:
        assert status == 0 and ways == [("0", "", "")] * 8
    else:
        assert ways == [("", str(way), "not sane") for way in range(4)] and status != 0


def proving_line(text):
    """The analysis of the calibration block that proves its point: the 2 ms transient
    of the block as it stood at d88fa98, or the 10 s transient of this one."""
    found = re.findall(r"^[ \t]*(tran 20u 2m|tran 20m 10 0 20m)$", text, re.M)
    assert len(found) == 1, found
    return found[0]


def cut_short(line):
    """The proving analysis ending a thousandth short of its length."""
    if line == "tran 20u 2m":
        return "tran 20u 1.998m"
    return "tran 20m 9.99 0 20m"


def test_a_proving_analysis_that_fails_refuses_the_point(tmp_path):
    line = proving_line(block("loop.sp", "calibration begins", "calibration ends")[0])
    output, status, ways = prove(tmp_path, [(line, "dc vnosuch 1 2 1")] + TRANSIENTS_ONLY)
    assert not [way for way in ways if way[0]], "a point was proven without its analysis"
    assert status != 0 and "code = " not in output


def test_a_proving_analysis_that_stops_part_way_refuses_the_point(tmp_path):
    line = proving_line(block("loop.sp", "calibration begins", "calibration ends")[0])
    output, status, ways = prove(tmp_path, [(line, cut_short(line))] + TRANSIENTS_ONLY)
    assert not [way for way in ways if way[0]], "a point was proven from a part of its analysis"
    assert status != 0 and "code = " not in output


@pytest.mark.parametrize("ways_in", [[], TRANSIENTS_ONLY], ids=["gmin", "transient"])
def test_a_missing_watched_node_refuses_the_point(tmp_path, ways_in):
    # the block itself refuses; ngspice's error lines on the missing node are not needed
    output, status, ways = prove(tmp_path, [("Bwn vwn vwnf V = {shift_vwn} + {late_vwn} * u(time - 1)", "Bwn vwx vwnf V = {shift_vwn} + {late_vwn} * u(time - 1)")]
                                 + ways_in)
    assert ways == [("", str(way), REFUSED) for way in range(4)]
    assert status != 0 and "code = " not in output


def test_a_missing_node_fails_the_run(tmp_path):
    from sunlay import sim
    output, status, ways = prove(tmp_path, [("Bwn vwn vwnf V = {shift_vwn} + {late_vwn} * u(time - 1)", "Bwn vwx vwnf V = {shift_vwn} + {late_vwn} * u(time - 1)")])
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


SOURCES_AFTER = """sources after a transient way in
V1 a 0 1.8
R1 a b 1meg
C1 b 0 1p
.options noopiter rshunt=1e12
.control
{way}
op
optran 0 1 1 0 0 0
op
print v(b)
.endc
.end
"""


def ways_of_the_block():
    text = block("loop.sp", "proven operating point begins", "proven operating point ends")[0]
    return re.findall(r"^\s*(optran \S+ \S+ \S+ \S+ \S+ \S+)$", text, re.M)


def test_the_block_has_its_four_ways_in():
    assert len(ways_of_the_block()) == 4


@pytest.mark.parametrize("way", range(4))
def test_a_gmin_step_after_each_way_in_solves_with_the_sources_whole(tmp_path, way):
    # ngspice leaves the sources at 0.5 (1 - cos(pi t / ramp)) after a ramped transient way
    # in, which is zero where t / ramp is even; gmin stepping then solves v(b) as 0
    deck = tmp_path / "deck.sp"
    deck.write_text(SOURCES_AFTER.replace("{way}", ways_of_the_block()[way]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True)
    found = re.search(r"^v\(b\) = (\S+)", done.stdout, re.M)
    assert found and float(found.group(1)) == pytest.approx(1.8, rel=1e-4)


@pytest.mark.parametrize("final, ramp, whole", [("11m", "1m", True), ("10m", "1m", False)])
def test_the_sources_after_a_way_of_odd_and_of_even_ratio(tmp_path, final, ramp, whole):
    deck = tmp_path / "deck.sp"
    deck.write_text(SOURCES_AFTER.replace("{way}", f"optran 0 0 0 1u {final} {ramp}"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                          text=True)
    value = float(re.search(r"^v\(b\) = (\S+)", done.stdout, re.M).group(1))
    assert (value == pytest.approx(1.8, rel=1e-4)) == whole
