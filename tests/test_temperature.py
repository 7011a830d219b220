import math

import pytest

from sunlay.characterisation import temperature


def test_span_stops_at_a_failure_on_either_side():
    verdicts = {-40: True, 0: False, 20: True, 27: True, 40: True, 50: False, 70: True}
    assert temperature.span(verdicts) == (20, 40)


def test_span_in_any_order_of_runs():
    ordered = {0: True, 27: True, 45: True, 60: False}
    shuffled = {60: False, 27: True, 45: True, 0: True}
    assert temperature.span(ordered) == temperature.span(shuffled) == (0, 45)


def test_a_run_without_figures_ends_the_span():
    assert temperature.span({10: True, 20: None, 27: True, 35: True}) == (27, 35)


@pytest.mark.parametrize("verdicts", [{20: True, 35: True}, {27: False, 35: True},
                                      {27: None}])
def test_no_span_without_a_holding_run_at_27(verdicts):
    with pytest.raises(temperature.SpanError):
        temperature.span(verdicts)


ROWS = {"gain": (80.0, None), "ugb": (2e6, None), "pm": (60.0, None), "iq": (None, 8e-6),
        "vmid": (0.84, 0.96)}
GOOD = {"gain_db": 100.0, "ugb_mhz": 3.0, "pm_deg": 75.0, "iq_ua": 6.0, "vmid_mv": 900.0}


@pytest.mark.parametrize("change, broken", [
    ({}, []), ({"iq_ua": 8.001}, ["iq"]), ({"iq_ua": 7.999}, []), ({"ugb_mhz": 1.999}, ["ugb"]),
    ({"vmid_mv": 960.1}, ["vmid"]), ({"vmid_mv": 839.9}, ["vmid"]), ({"pm_deg": 59.9}, ["pm"])])
def test_rows_just_either_side_of_their_limits(change, broken):
    assert temperature.failing(dict(GOOD, **change), ROWS) == broken


BAD = [("ugb_mhz", math.nan), ("iq_ua", -math.inf)]


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
@pytest.mark.parametrize("figure, value", BAD)
def test_a_figure_that_is_no_number_is_refused_first_or_last(figure, value, first):
    others = {name: number for name, number in GOOD.items() if name != figure}
    figures = {figure: value, **others} if first else {**others, figure: value}
    with pytest.raises(ValueError, match=f"{figure} is not a finite number"):
        temperature.failing(figures, ROWS)


@pytest.mark.parametrize("bad", [20, 35], ids=["first", "last"])
@pytest.mark.parametrize("figure, value", BAD)
def test_a_run_with_a_figure_that_is_no_number_ends_the_span(figure, value, bad, monkeypatch,
                                                             capsys):
    def stand_in(corner, temp, folder):
        return dict(GOOD, code=4, **({figure: value} if temp == bad else {}))

    monkeypatch.setattr(temperature, "run", stand_in)
    monkeypatch.setattr(temperature, "binding_rows", lambda: ROWS)
    monkeypatch.setattr(temperature.study, "_revision", lambda: "revision test")
    # the span is still written, and the run fails on the run that gave no figures
    assert temperature.main(["--corners", "tt", "--temps", "20", "27", "35"]) == 1
    said = capsys.readouterr().out
    assert f"| tt | {bad} | no figures: {figure} is not a finite number" in said
    assert ("| tt | 27 | 35 |" if bad == 20 else "| tt | 20 | 27 |") in said


def test_the_binding_rows_come_from_the_specification():
    assert temperature.binding_rows() == ROWS


def test_an_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        temperature.main(["--corners", "nokit"])


@pytest.mark.parametrize("verdicts", [
    {-20: False, 0: True, 27: True, 60: True, 70: False, 85: None},
    {85: None, 70: False, 60: True, 27: True, 0: True, -20: False},
])
def test_rows_failing_outside_the_span_are_misses_cold_and_hot(verdicts):
    assert temperature.outside("tt", verdicts, 0, 60) == [
        ("sunlay:temperature:cold", "tt at -20 C: a binding row fails"),
        ("sunlay:temperature:hot", "tt at 70 C: a binding row fails")]
