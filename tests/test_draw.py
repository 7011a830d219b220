import math
import subprocess

import pytest

from sunlay.characterisation import draw


def write(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "run.log").write_text(text)


def sample(ugb, iq):
    return f"code = 4\nugb_mhz = {ugb}\niq_ua = {iq}\n"


@pytest.mark.parametrize("rows", [[(1, 2.5, 7.0), (2, 2.2, 7.3)], [(2, 2.2, 7.3), (1, 2.5, 7.0)]])
def test_extremes_in_either_order(rows):
    assert draw.extremes(rows) == ((2, 2.2), (2, 7.3))


@pytest.mark.parametrize("ugb, iq, held", [
    (2.101, 7.599, True), (2.099, 7.599, False), (2.101, 7.601, False)])
def test_margins_just_either_side(ugb, iq, held):
    lines, ok = draw.verdict({"ff": [(1, ugb, iq), (2, 3.0, 6.0)]})
    assert ok is held


def test_samples_are_read_per_corner(tmp_path):
    write(tmp_path, "ff_sample_11", sample(2.4, 7.2))
    write(tmp_path, "ff_sample_12", sample(2.3, 7.4))
    write(tmp_path, "ff", sample(9.0, 9.0))
    write(tmp_path, "ff_temp_70", sample(9.0, 9.0))
    found, failed = draw.read_samples(tmp_path, ["ff"], 2)
    assert sorted(found["ff"]) == [(11, 2.4, 7.2), (12, 2.3, 7.4)] and failed == []


def test_a_missing_sample_fails_and_a_missing_figure_is_listed(tmp_path):
    write(tmp_path, "tt_sample_1", sample(2.4, 7.2))
    with pytest.raises(draw.DrawError, match="1 samples run, 2 asked for"):
        draw.read_samples(tmp_path, ["tt"], 2)
    write(tmp_path, "tt_sample_2", "ugb_mhz = 2.5\n")
    found, failed = draw.read_samples(tmp_path, ["tt"], 2)
    assert len(found["tt"]) == 1 and failed[0][0] == "tt_sample_2" and "iq_ua" in failed[0][1]


def test_a_garbled_or_failed_run_is_listed(tmp_path):
    write(tmp_path, "tt_sample_1", "ugb_mhz = fast\niq_ua = 7\n")
    write(tmp_path, "tt_sample_2", "Error: The operating point could not be simulated\n")
    found, failed = draw.read_samples(tmp_path, ["tt"], 2)
    assert found["tt"] == [] and [run for run, _ in failed] == ["tt_sample_1", "tt_sample_2"]


def test_a_corner_with_no_figures_at_all_fails_the_verdict():
    with pytest.raises(draw.DrawError):
        draw.verdict({"tt": []})


def test_no_folder_reads_no_samples(tmp_path):
    with pytest.raises(draw.DrawError, match="0 samples"):
        draw.read_samples(tmp_path / "none", ["tt"], 40)


@pytest.mark.parametrize("rows", [[(1, math.nan, 7.0), (2, 1.5, 7.0)],
                                  [(2, 1.5, 7.0), (1, math.nan, 7.0)]], ids=["first", "last"])
def test_a_ugb_that_is_no_number_is_refused_first_or_last(rows):
    with pytest.raises(draw.DrawError, match="sample 1: ugb_mhz is not a finite number"):
        draw.extremes(rows)
    with pytest.raises(draw.DrawError, match="ff: sample 1: ugb_mhz"):
        draw.verdict({"ff": rows})


@pytest.mark.parametrize("rows", [[(1, 2.5, -math.inf), (2, 2.5, 7.0)],
                                  [(2, 2.5, 7.0), (1, 2.5, -math.inf)]], ids=["first", "last"])
def test_an_iq_that_is_no_number_is_refused_first_or_last(rows):
    with pytest.raises(draw.DrawError, match="tt: sample 1: iq_ua is not a finite number"):
        draw.verdict({"tt": rows})


@pytest.mark.parametrize("rows", [[(1, 1.5, 7.0), (2, 2.5, 7.0)], [(2, 2.5, 7.0), (1, 1.5, 7.0)]])
def test_the_lower_of_two_finite_ugbs_in_either_order(rows):
    assert draw.extremes(rows)[0] == (1, 1.5)
    lines, ok = draw.verdict({"tt": rows})
    assert not ok and "UGB under 2.1" in lines[-1]


@pytest.mark.parametrize("bad", [1, 2], ids=["first", "last"])
def test_a_run_log_with_a_nan_ugb_is_listed_by_run_and_field(tmp_path, bad):
    for k in (1, 2):
        write(tmp_path, f"tt_sample_{k}", sample("nan" if k == bad else 2.4, 7.2))
    found, failed = draw.read_samples(tmp_path, ["tt"], 2)
    assert found["tt"] == [(3 - bad, 2.4, 7.2)]
    assert [run for run, _ in failed] == [f"tt_sample_{bad}"] and "ugb_mhz" in failed[0][1]


def signoff_exits(monkeypatch, tmp_path, status):
    def stand_in(command, **options):
        assert command[:2] == ["signoff", "sim"]
        return subprocess.CompletedProcess(command, status, stdout="loop: 2 samples run\n",
                                           stderr="error: tt_sample_2 gave no ugb_mhz\n")

    monkeypatch.setattr(draw, "FOLDER", tmp_path)
    monkeypatch.setattr(draw.subprocess, "run", stand_in)
    monkeypatch.setattr(draw.study, "_revision", lambda: "revision test")


def test_a_failed_signoff_run_fails_the_draw_and_lists_its_samples(tmp_path, monkeypatch, capsys):
    write(tmp_path, "tt_sample_1", sample(2.4, 7.2))
    write(tmp_path, "tt_sample_2", "iq_ua = 7.2\n")
    signoff_exits(monkeypatch, tmp_path, 1)
    assert draw.main(["--corners", "tt", "--samples", "2"]) == 1
    said = capsys.readouterr().out
    assert "signoff sim failed with exit status 1" in said and "gave no ugb_mhz" in said
    assert "no figures from tt_sample_2" in said and "held" not in said


def test_a_failed_signoff_run_fails_the_draw_with_good_runs(tmp_path, monkeypatch, capsys):
    write(tmp_path, "tt_sample_1", sample(2.4, 7.2))
    write(tmp_path, "tt_sample_2", sample(2.3, 7.4))
    signoff_exits(monkeypatch, tmp_path, 2)
    assert draw.main(["--corners", "tt", "--samples", "2"]) == 1
    said = capsys.readouterr().out
    assert "exit status 2" in said and "held" not in said and "keeps both margins" not in said


def test_a_signoff_run_that_passes_is_read(tmp_path, monkeypatch, capsys):
    write(tmp_path, "tt_sample_1", sample(2.4, 7.2))
    write(tmp_path, "tt_sample_2", sample(2.3, 7.4))
    signoff_exits(monkeypatch, tmp_path, 0)
    assert draw.main(["--corners", "tt", "--samples", "2"]) == 0
    said = capsys.readouterr().out
    assert "| tt | 2 | 2.300 | 2 | 7.400 | 2 | held |" in said and "every corner keeps" in said
