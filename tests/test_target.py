import math
import re

import pytest

from sunlay.characterisation import target
from sunlay.checks import pending


# the plan's table of sigma, step and target (section "Accuracy of the calibrated stack"),
# worked by hand with k_slow = 2.0 MHz/uA and 5.07 uA outside the stack at ff

@pytest.mark.parametrize("sigma, step, aim, top, iq", [
    (0.10, 1.45, 1.83, 2.92, 8.49),
    (0.10, 1.30, 1.73, 2.62, 8.13),
    (0.08, 1.30, 1.64, 2.34, 7.81),
    (0.06, 1.25, 1.52, 2.01, 7.42),
])
def test_target_and_largest_pick_match_the_hand_table(sigma, step, aim, top, iq):
    found = target.target(2.0, step, sigma)
    assert found == pytest.approx(aim, abs=0.006)
    largest = target.largest(found, step, sigma)
    assert largest == pytest.approx(top, abs=0.006)
    assert 5.07 + 1.17 * largest == pytest.approx(iq, abs=0.01)


def test_the_budget_leaves_two_and_a_half_microamps_at_sizing_d():
    assert target.cap(5.07, 1.17) == pytest.approx(2.504, abs=0.001)


@pytest.mark.parametrize("call", [
    lambda: target.target(0, 1.3, 0.1),
    lambda: target.target(2.0, 1.0, 0.1),
    lambda: target.target(2.0, 1.3, -0.001),
    lambda: target.target(2.0, float("nan"), 0.1),
    lambda: target.target("2.0", 1.3, 0.1),
    lambda: target.largest(1.8, 1.0, 0.1),
    lambda: target.cap(8.0, 1.17),
    lambda: target.cap(5.0, 0),
])
def test_terms_that_give_no_target_are_refused(call):
    with pytest.raises(target.TargetError):
        call()


def test_the_cap_just_under_the_limit_still_leaves_a_little():
    assert target.cap(7.999, 1.0) == pytest.approx(0.001)


@pytest.mark.parametrize("pairs", [[("tt", 2.04), ("fs", 1.98)], [("fs", 1.98), ("tt", 2.04)]])
def test_least_and_greatest_in_either_order(pairs):
    assert target.least(pairs) == ("fs", 1.98)
    assert target.greatest(pairs) == ("tt", 2.04)


@pytest.mark.parametrize("pairs", [[], [("tt", float("nan"))], [("tt", "2")], [("tt", -1.0)]])
def test_least_of_nothing_or_of_garbage_fails(pairs):
    with pytest.raises(target.TargetError):
        target.least(pairs)
    with pytest.raises(target.TargetError):
        target.greatest(pairs)


# reach: eight codes 1.33 times apart

STEP = 1.33
CODES = [10e-9 * STEP ** k for k in range(8)]


def test_a_corner_in_the_middle_with_room_passes():
    assert target.reach(CODES, CODES[4], 0.10) == []


@pytest.mark.parametrize("code", [0, 7])
def test_a_nominal_code_at_an_end_is_refused(code):
    reasons = target.reach(CODES, CODES[code], 0.0)
    assert any("end code" in reason for reason in reasons)


# a sigma of 0.25 spreads 2.01 times, over two steps, so the nominal code is not at an end

def test_room_for_the_spread_is_judged_just_either_side_of_the_top_edge():
    edge = CODES[7] * math.sqrt(STEP)
    factor = math.exp(2.8 * 0.25)
    assert target.reach(CODES, edge / factor * 0.999, 0.25) == []
    reasons = target.reach(CODES, edge / factor * 1.001, 0.25)
    assert len(reasons) == 1 and "over code 7" in reasons[0]


def test_room_for_the_spread_is_judged_just_either_side_of_the_bottom_edge():
    edge = CODES[0] / math.sqrt(STEP)
    factor = math.exp(2.8 * 0.25)
    assert target.reach(CODES, edge * factor * 1.001, 0.25) == []
    reasons = target.reach(CODES, edge * factor * 0.999, 0.25)
    assert len(reasons) == 1 and "under code 0" in reasons[0]


def test_a_step_too_coarse_for_the_range_leaves_both_ends_short():
    # four codes 1.15 apart cannot hold 2.8 sigma of 0.10 on either side
    codes = [10e-9 * 1.15 ** k for k in range(4)]
    reasons = target.reach(codes, codes[1] * math.sqrt(1.15), 0.10)
    assert any("under code 0" in r for r in reasons) and any("over code 3" in r for r in reasons)


@pytest.mark.parametrize("codes", [[1e-9, 2e-9], CODES[:3][::-1], [1e-9, 0.0, 2e-9],
                                   [1e-9, float("nan"), 2e-9]])
def test_garbled_currents_fail(codes):
    with pytest.raises(target.TargetError):
        target.reach(codes, 1.5e-9, 0.1)


def test_steps_leave_out_railed_pairs():
    found = target.steps([1.0, 1.3, 1.7, 2.2], [True, False, False, False])
    assert found == pytest.approx([1.7 / 1.3, 2.2 / 1.7])


REPORT = """tt, calibrated code 5 at the nominal point

| sigma of ln(I_stack / irep) | {a} |

fs, calibrated code 6 at the nominal point

| sigma of ln(I_stack / irep) | {b} |
"""


@pytest.mark.parametrize("a, b", [("0.0987", "0.1004"), ("0.1004", "0.0987")])
def test_sigma_is_the_greatest_of_the_report_in_either_order(a, b):
    assert target.sigma_from(REPORT.format(a=a, b=b)) == pytest.approx(0.1004)


def test_a_report_without_sigma_fails():
    with pytest.raises(target.TargetError):
        target.sigma_from("| sigma of ln(I_stack / irep) | n/a |\n")


@pytest.mark.parametrize("a, b, corner", [("nan", "0.1004", "tt"), ("0.0987", "nan", "fs")])
def test_a_sigma_that_is_no_finite_number_fails_naming_its_corner(a, b, corner):
    with pytest.raises(target.TargetError, match=f"irep\\) at {corner} is not a finite number"):
        target.sigma_from(REPORT.format(a=a, b=b))


# the head and the figure tables of make mismatch's report (doc/reports/mismatch.txt)
MISMATCH_HEAD = ("Written by python -m sunlay.analysis.mismatch --jobs 2 --corners tt fs --report "
                 "doc/reports/mismatch.txt, at revision 7ca3c59-dirty.\n")
MISMATCH_SECTIONS = {"tt": """
tt, calibrated code 4 at the nominal point

| figure | model |
|---|---|
| sigma of ln(I_stack / irep) | 0.1054 |
| sigma of ln(I_stack) at one code | 0.1318 |
| sigma of V_mid (mV) | 7.10 |
| calibrated code, mean and sigma | 4.04, 0.42 |
""", "fs": """
fs, calibrated code 6 at the nominal point

| figure | model |
|---|---|
| sigma of ln(I_stack / irep) | 0.1063 |
| sigma of ln(I_stack) at one code | 0.1238 |
| sigma of V_mid (mV) | 6.85 |
| calibrated code, mean and sigma | 6.23, 0.45 |
"""}


def mismatch_report(corner=None, error=True):
    """The report with the corner's section in place, or replaced by the error line that
    make mismatch prints for a failed corner, or left out."""
    failed = f"\n{corner}: the mismatch session printed nothing for code 3\n" if error else ""
    return MISMATCH_HEAD + "".join(failed if name == corner else text
                                   for name, text in MISMATCH_SECTIONS.items())


@pytest.mark.parametrize("corner", ["tt", "fs"])
@pytest.mark.parametrize("error", [True, False])
def test_a_corner_failed_or_missing_in_the_mismatch_report_is_named(corner, error):
    assert target.sigma_from(mismatch_report()) == pytest.approx(0.1063)
    with pytest.raises(target.TargetError, match=f"no section for {corner}"):
        target.sigma_from(mismatch_report(corner, error))


def calibration_runs(folder):
    """Calibration runs at the five corners that give the block's own terms: code 4,
    steps of 1.374 in irep, 29.9 times irep in the stack, 1.965 MHz per uA of it."""
    for corner in target.CORNERS:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "command.log").write_text("cal_code = 4\n")
        lines = []
        for k in range(8):
            irep = 61.8e-9 * 1.374 ** (k - 4)
            stack = target.STACK_PER_IREP * irep
            lines.append(f"proof code={k} irep={irep:.6g} stack={stack:.6g} vmid=0.9 "
                         f"iq={4e-6 + 1.17 * stack:.6g} gain=80 ugb={1.965e12 * stack:.6g} pm=70")
        (folder / corner / "proof.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("corner", ["tt", "fs"])
def test_the_target_run_fails_on_a_mismatch_report_without_a_corner(corner, tmp_path, monkeypatch,
                                                                     capsys):
    calibration_runs(tmp_path / "runs")
    monkeypatch.setattr(target, "FOLDER", tmp_path / "runs")
    report = tmp_path / "mismatch.txt"
    report.write_text(mismatch_report())
    assert target.main(["--read-only", "--mismatch", str(report)]) == 0
    assert "(within 1 %)" in capsys.readouterr().out
    for error in (True, False):
        report.write_text(mismatch_report(corner, error))
        assert target.main(["--read-only", "--mismatch", str(report)]) == 1
        said = capsys.readouterr().out
        assert f"no section for {corner}" in said and "within" not in said


# the first and the last corner read, with the nan beside the calibrated code on either side
@pytest.mark.parametrize("corner, k", [("tt", 3), ("sf", 5)])
def test_the_target_run_fails_on_a_nan_irep_naming_the_corner_and_code(corner, k, tmp_path, monkeypatch,
                                                                         capsys):
    calibration_runs(tmp_path / "runs")
    monkeypatch.setattr(target, "FOLDER", tmp_path / "runs")
    log = tmp_path / "runs" / corner / "proof.log"
    lines = log.read_text().splitlines()
    lines[k] = re.sub(r"irep=\S+", "irep=nan", lines[k])
    log.write_text("\n".join(lines) + "\n")
    report = tmp_path / "mismatch.txt"
    report.write_text(mismatch_report())
    assert target.main(["--read-only", "--mismatch", str(report)]) == 1
    said = capsys.readouterr().out
    assert f"target: {corner}: " in said and f"code {k}: irep is not a finite number" in said


# the decks and the block agree with the target and the taps

def test_every_deck_aims_at_the_target_and_sets_the_taps():
    from pathlib import Path
    from sunlay.blocks.ota import bias
    decks = sorted((Path(__file__).parent.parent / "benches").glob("*.sp"))
    aims, taps = 0, 0
    for deck in decks:
        text = deck.read_text()
        for value in re.findall(r"^\.csparam irep_target=(\S+)n$", text, re.M):
            assert float(value) == pytest.approx(target.STACK_TARGET * target.IREP_SHARE * 1e3,
                                                 abs=0.005), deck.name
            aims += 1
        found = dict(re.findall(r"v\(xdut\.t(\d)\)=(\S+)", text))
        if found:
            assert [float(found[str(k)]) for k in range(8)] == list(bias.BiasParams().taps), deck.name
            taps += 1
    assert aims >= 4 and taps >= 8


def test_the_block_target_follows_its_terms():
    assert target.STACK_TARGET == pytest.approx(target.target(target.K_SLOW, target.STEP,
                                                              target.SIGMA), abs=0.0005)


# the terms read from the calibration bench

def codes_of(ireps, stack_per_irep=30.0, ugb_per_stack=2.0):
    return [{"irep": i, "stack": i * stack_per_irep, "ugb": i * stack_per_irep * ugb_per_stack * 1e12,
             "iq": 4e-6 + 1.17 * i * stack_per_irep} for i in ireps]


def test_corner_terms_at_a_middle_and_an_end_code():
    codes = codes_of([40e-9 * 1.3 ** k for k in range(8)])
    middle = target.corner_terms(codes, 4)
    assert middle["k_stack"] == pytest.approx(2.0) and middle["ratio"] == pytest.approx(30.0)
    assert middle["k_irep"] == pytest.approx(2.0 * 30.0 / target.STACK_PER_IREP)
    assert middle["steps"] == pytest.approx([1.3, 1.3])
    assert target.corner_terms(codes, 0)["steps"] == pytest.approx([1.3])


@pytest.mark.parametrize("code, ireps", [(8, [1e-9] * 8), (-1, [1e-9] * 8), (2, [1e-9, 2e-9, 0.0])])
def test_corner_terms_refuse_a_bad_code_or_current(code, ireps):
    with pytest.raises(target.TargetError):
        target.corner_terms(codes_of(ireps), code)


# a bad irep on either side of code 4, and a bad figure at the code itself
@pytest.mark.parametrize("k, figure, value, said", [
    (3, "irep", float("nan"), "is not a finite number"), (5, "irep", float("nan"), "is not a finite number"),
    (3, "irep", 0.0, "is 0, not positive"), (5, "irep", 0.0, "is 0, not positive"),
    (3, "irep", -1e-9, "is -1e-09, not positive"), (5, "irep", -1e-9, "is -1e-09, not positive"),
    (4, "ugb", float("nan"), "is not a finite number")])
def test_corner_terms_refuse_a_bad_figure_naming_its_code(k, figure, value, said):
    codes = codes_of([40e-9 * 1.3 ** k for k in range(8)])
    codes[k][figure] = value
    with pytest.raises(target.TargetError, match=f"^{figure} at code {k} {said}"):
        target.corner_terms(codes, 4)


@pytest.mark.parametrize("order", [("tt", "fs"), ("fs", "tt")])
def test_measured_terms_take_the_least_k_and_the_greatest_step_in_either_order(order):
    terms = {"tt": {"k_irep": 2.00, "steps": [1.33, 1.34]},
             "fs": {"k_irep": 1.96, "steps": [1.33, 1.37]}}
    found = target.measured({c: terms[c] for c in order}, 0.1)
    assert (found["k_corner"], found["k_slow"]) == ("fs", 1.96)
    assert (found["step_corner"], found["step"]) == ("fs", 1.37)
    assert found["target"] == pytest.approx(target.target(1.96, 1.37, 0.1))


@pytest.mark.parametrize("listed, status", [("sunlay:other", 1), ("sunlay:target:agreement", 0)])
def test_a_target_outside_the_agreement_fails_unless_listed(listed, status, tmp_path, monkeypatch,
                                                            capsys):
    calibration_runs(tmp_path / "runs")
    monkeypatch.setattr(target, "FOLDER", tmp_path / "runs")
    monkeypatch.setattr(target, "AGREEMENT", 0.0)
    rows = tmp_path / "pending"
    rows.write_text(f"{listed}   a row for the test\n")
    monkeypatch.setattr(pending, "PENDING", rows)
    report = tmp_path / "mismatch.txt"
    report.write_text(mismatch_report())
    assert target.main(["--read-only", "--mismatch", str(report)]) == status
    captured = capsys.readouterr()
    assert "(OUTSIDE 0 %)" in captured.out and "sunlay:target:agreement" in captured.err
