"""The sweep's own checks, on the figures that ngspice printed for the code sweep at tt
(tests/cases/sweep_tt.txt), each run standing in for any corner."""

from pathlib import Path

import pytest

from sunlay.blocks.ota import bias
from sunlay.characterisation import sweep, target
from sunlay.checks import pending

CASE = Path(__file__).parent / "cases" / "sweep_tt.txt"


@pytest.fixture
def printed(monkeypatch, tmp_path):
    """sweep.main on the stored tt figures, with a list of open items of its own."""
    codes = sweep.parse(CASE.read_text(), sweep.units_read(bias.circuit()))
    monkeypatch.setattr(sweep, "run", lambda corner, out, temp=27: codes)
    listed = tmp_path / "pending"
    listed.write_text("sunlay:other   a row of another check\n")
    monkeypatch.setattr(pending, "PENDING", listed)
    return listed


def test_the_stored_sweep_holds_every_check(printed, capsys):
    assert sweep.main(["--corners", "tt", "ff", "--out", str(printed.parent)]) == 0
    out, err = capsys.readouterr()
    assert "the budget holds" in out and "MISS" not in err


@pytest.mark.parametrize("ratio, status", [(11.0, 1), (10.95, 0)])
def test_a_failed_check_at_the_marked_code_fails_the_run(printed, capsys, monkeypatch, ratio,
                                                         status):
    # n7 at tt lies at 39.1 MHz, 10.977 unity-gain frequencies of 3.56 MHz
    monkeypatch.setattr(sweep, "N7_RATIO", ratio)
    assert sweep.main(["--corners", "tt", "--out", str(printed.parent)]) == status
    out, err = capsys.readouterr()
    assert ("| n7 |" in out) == bool(status)
    assert ("MISS sunlay:sweep:tt:n7" in err) == bool(status)


@pytest.mark.parametrize("limit, status", [(6.36, 1), (6.37, 0)])
def test_a_missed_budget_fails_the_run(printed, capsys, monkeypatch, limit, status):
    # with tt's figures standing for ff, I_Q is 2.964 uA outside the stack and 1.165 per
    # uA of it, and the largest pick 2.919 uA of stack, so the budget holds down to 6.365 uA
    monkeypatch.setattr(target, "IQ_LIMIT", limit)
    assert sweep.main(["--corners", "ff", "--out", str(printed.parent)]) == status
    out, err = capsys.readouterr()
    assert ("budget is MISSED" in out) == bool(status)
    assert ("MISS sunlay:sweep:ff:budget" in err) == bool(status)


def test_a_miss_that_is_a_row_of_the_list_is_printed_and_passes(printed, capsys, monkeypatch):
    monkeypatch.setattr(target, "IQ_LIMIT", 6.36)
    printed.write_text("sunlay:sweep:ff:budget   a listed miss for the test\n")
    assert sweep.main(["--corners", "ff", "--out", str(printed.parent)]) == 0
    assert "listed miss sunlay:sweep:ff:budget" in capsys.readouterr().err


def test_a_target_out_of_reach_fails_the_run(printed, capsys, monkeypatch):
    monkeypatch.setattr(target, "SIGMA", 0.5)
    assert sweep.main(["--corners", "tt", "--out", str(printed.parent)]) == 1
    assert "MISS sunlay:sweep:tt:reach" in capsys.readouterr().err


def test_a_figure_that_is_no_number_fails_the_read():
    text = CASE.read_text()
    line = next(x for x in text.splitlines() if x.startswith("node 0 "))
    with pytest.raises(sweep.SweepError, match="not understood"):
        sweep.parse(text.replace(line, " ".join(line.split()[:3] + ["nan"])),
                    sweep.units_read(bias.circuit()))
