"""The calibration proof's reader, its limits from the specification's file, and its picks."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("calibration_proof",
                                              ROOT / "benches" / "calibration_proof.py")
proof = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(proof)

LIMITS = (ROOT / "signoff" / "ota.limits.toml").read_text()
GOOD = {"irep": 43e-9, "stack": 1.4e-6, "vmid": 0.9, "iq": 6e-6, "gain": 95.0, "ugb": 2.5e6,
        "pm": 75.0}


def test_rows_come_from_the_specification():
    assert proof.rows(LIMITS) == {"gain": (80.0, None), "ugb": (2e6, None), "pm": (60.0, None),
                                  "iq": (None, 8e-6), "vmid": (0.84, 0.96)}


def test_rows_skip_mismatch_stretch_and_hot_rows():
    # the mismatch rows bind the same figures as the nominal ones; a tighter copy would show
    extra = ('\n[[spec]]\nname = "x"\nfigure = "loop.gain_db"\nmin = 200\nsamples = 40\n'
             '\n[[spec]]\nname = "y"\nfigure = "loop.gain_db"\nmin = 200\nstretch = true\n'
             '\n[[spec]]\nname = "z"\nfigure = "loop.gain_db"\nmin = 200\nat = {temp = 70}\n')
    assert proof.rows(LIMITS + extra)["gain"] == (80.0, None)


@pytest.mark.parametrize("name, inside, outside", [
    ("gain", 80.0, 79.99), ("ugb", 2.0e6, 1.999e6), ("pm", 60.0, 59.99),
    ("iq", 8.0e-6, 8.001e-6), ("vmid", 0.84, 0.8399), ("vmid", 0.96, 0.9601)])
def test_a_figure_just_past_its_limit_fails(name, inside, outside):
    limits = proof.rows(LIMITS)
    assert proof.passes({**GOOD, name: inside}, limits)
    assert not proof.passes({**GOOD, name: outside}, limits)


def test_two_rows_on_one_figure_keep_the_tighter_bound_in_either_order():
    first = '\n[[spec]]\nname = "a"\nfigure = "loop.iq_ua"\nmax = 7\n'
    assert proof.rows(LIMITS + first)["iq"] == (None, 7e-6)
    assert proof.rows(first + LIMITS.replace('kind = "analog"', ""))["iq"] == (None, 7e-6)


def test_a_missing_row_fails():
    text = LIMITS.replace('figure = "loop.pm_deg"', 'figure = "noise.out_uv"')
    with pytest.raises(ValueError, match="no binding row on pm"):
        proof.rows(text)


def test_garbled_limits_fail():
    with pytest.raises(ValueError, match="limits not understood"):
        proof.rows(LIMITS.replace("min = 80", "min = = 80", 1))
    with pytest.raises(ValueError, match="no \\[\\[spec\\]\\] rows"):
        proof.rows('kind = "analog"\n')


def test_a_loop_row_the_proof_cannot_read_fails():
    with pytest.raises(ValueError, match="no figure for the row on loop.slew_vus"):
        proof.rows(LIMITS + '\n[[spec]]\nname = "s"\nfigure = "loop.slew_vus"\nmin = 1\n')


def test_a_current_that_is_not_positive_fails_the_pick():
    # the picks use the sweep's rule (nearest in ratio, the lower code on a tie), whose
    # orders and tie tests/test_bias.py holds; a zero irep cannot be placed in ratio
    codes = [dict(GOOD) for _ in range(8)]
    codes[3]["irep"] = 0.0
    with pytest.raises(proof.SweepError, match="not a positive finite number"):
        proof.picks(codes, proof.rows(LIMITS))


def lines(codes):
    return "\n".join(f"proof code={k} " + " ".join(f"{f}={c[f]}" for f in proof.FIELDS)
                     for k, c in enumerate(codes))


def test_picks_of_calibration_and_of_the_sweep():
    codes = [dict(GOOD, irep=proof.IREP_TARGET * 1.4 ** (k - 3),
                  stack=proof.STACK_TARGET * 1.4 ** (k - 5)) for k in range(8)]
    codes[5]["gain"] = 79.0
    calibrated, swept, meeting = proof.picks(proof.parse(lines(codes)), proof.rows(LIMITS))
    assert calibrated == 3 and 5 not in meeting and swept in (4, 6)


def test_a_code_missing_or_a_garbled_line_fails():
    codes = [dict(GOOD) for _ in range(8)]
    text = lines(codes)
    with pytest.raises(ValueError, match="nothing for code 7"):
        proof.parse("\n".join(text.splitlines()[:7]))
    with pytest.raises(ValueError, match="not understood"):
        proof.parse(text.replace("pm=75.0", "phase=75.0", 1))


@pytest.mark.parametrize("field", proof.FIELDS)
@pytest.mark.parametrize("code", [0, 5])
@pytest.mark.parametrize("bad", ["nan", "inf"])
def test_a_value_that_is_no_finite_number_fails_naming_code_and_field(field, code, bad):
    # irep = nan at code 0 turned calibration's pick from code 3 to code 0, and NaN in a
    # row's figure counted as a missed row rather than an error
    codes = [dict(GOOD, irep=proof.IREP_TARGET * 1.4 ** (k - 3)) for k in range(8)]
    text = lines(codes).splitlines()
    text[code] = re.sub(rf"\b{field}=\S+", f"{field}={bad}", text[code])
    with pytest.raises(ValueError, match=f"code {code}: {field} is not a finite number"):
        proof.parse("\n".join(text))


def test_a_value_that_is_no_number_fails_naming_code_and_field():
    text = lines([dict(GOOD) for _ in range(8)]).replace("gain=95.0", "gain=9x5", 1)
    with pytest.raises(ValueError, match="code 0: gain is not a number"):
        proof.parse(text)


def test_a_binding_row_written_with_stretch_false_is_held():
    tight = '\n[[spec]]\nname = "t"\nfigure = "loop.gain_db"\nmin = 90\nstretch = false\n'
    assert proof.rows(LIMITS + tight)["gain"] == (90.0, None)
    loose = tight.replace("stretch = false", "stretch = true")
    assert proof.rows(LIMITS + loose)["gain"] == (80.0, None)


def test_a_stretch_that_is_not_true_or_false_fails():
    odd = '\n[[spec]]\nname = "t"\nfigure = "loop.gain_db"\nmin = 90\nstretch = "yes"\n'
    with pytest.raises(ValueError, match="not true or false"):
        proof.rows(LIMITS + odd)


@pytest.mark.parametrize("listed, status", [("sunlay:other", 1), ("sunlay:calibration-proof", 0)])
def test_runs_that_disagree_fail_the_proof_unless_listed(listed, status, tmp_path, monkeypatch,
                                                         capsys):
    from sunlay.characterisation import proof as command
    from sunlay.checks import pending
    figures = {"cal_code": 4, "cal_stack_ua": 1.8, "meeting_codes": 3, "sweep_code": 4,
               "sweep_stack_ua": 1.8, "agree": 1}
    monkeypatch.setattr(command, "run_corner", lambda corner, samples: [
        ("nominal", figures), ("sample 1", dict(figures, sweep_code=5, agree=0))])
    rows = tmp_path / "pending"
    rows.write_text(f"{listed}   a row for the test\n")
    monkeypatch.setattr(pending, "PENDING", rows)
    assert command.main(["--corners", "tt"]) == status
    captured = capsys.readouterr()
    assert "1 of 2 runs agree" in captured.out
    assert "sunlay:calibration-proof: tt sample 1: calibration 4, sweep 5" in captured.err
