import math

import pytest

from sunlay.characterisation import target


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


# the decks and the block agree with the target and the taps

def test_every_deck_aims_at_the_target_and_sets_the_taps():
    import re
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


@pytest.mark.parametrize("order", [("tt", "fs"), ("fs", "tt")])
def test_measured_terms_take_the_least_k_and_the_greatest_step_in_either_order(order):
    terms = {"tt": {"k_irep": 2.00, "steps": [1.33, 1.34]},
             "fs": {"k_irep": 1.96, "steps": [1.33, 1.37]}}
    found = target.measured({c: terms[c] for c in order}, 0.1)
    assert (found["k_corner"], found["k_slow"]) == ("fs", 1.96)
    assert (found["step_corner"], found["step"]) == ("fs", 1.37)
    assert found["target"] == pytest.approx(target.target(1.96, 1.37, 0.1))
