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
