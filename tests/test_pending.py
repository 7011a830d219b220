import io

import pytest

from sunlay.checks import pending


def listed(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_no_miss_passes(tmp_path):
    assert pending.status([], listed(tmp_path, "sunlay:a   why\n"), io.StringIO()) == 0


def test_a_listed_miss_passes_and_is_printed(tmp_path):
    out = io.StringIO()
    assert pending.status([("sunlay:a", "seen")], listed(tmp_path, "sunlay:a   why\n"), out) == 0
    assert out.getvalue().startswith("listed miss sunlay:a: seen")


def test_a_miss_not_listed_fails(tmp_path):
    out = io.StringIO()
    assert pending.status([("sunlay:b", "seen")], listed(tmp_path, "sunlay:a   why\n"), out) == 1
    assert out.getvalue().startswith("MISS sunlay:b: seen")


@pytest.mark.parametrize("misses", [
    [("sunlay:a", "x"), ("sunlay:b", "y")], [("sunlay:b", "y"), ("sunlay:a", "x")],
])
def test_one_miss_not_listed_fails_in_either_order(tmp_path, misses):
    assert pending.status(misses, listed(tmp_path, "sunlay:a   why\n"), io.StringIO()) == 1


def test_a_key_only_like_a_row_fails(tmp_path):
    # a longer key is another key, not the row
    path = listed(tmp_path, "sunlay:a   why\n")
    assert pending.status([("sunlay:a:tt", "x")], path, io.StringIO()) == 1


@pytest.mark.parametrize("text, match", [
    ("sunlay:a\n", "no key and reason"),
    ("sunlay:a   why\nsunlay:a   again\n", "listed twice"),
])
def test_garbled_list_fails(tmp_path, text, match):
    with pytest.raises(pending.PendingError, match=match):
        pending.status([], listed(tmp_path, text), io.StringIO())


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="cannot be read"):
        pending.status([], tmp_path / "none", io.StringIO())


@pytest.mark.parametrize("key", ["ota:spec:area", "sunlay:", "sunlay:a b", ""])
def test_a_miss_without_a_key_of_ours_fails(tmp_path, key):
    with pytest.raises(pending.PendingError, match="no key of ours"):
        pending.status([(key, "x")], listed(tmp_path, "sunlay:a   why\n"), io.StringIO())


def test_the_project_list_reads():
    assert "sunlay:area:floorplan" in pending.rows()
