import math

import pytest

from sunlay.characterisation import mc

SAMPLE = {"cal_code": "5", "cal_vmid_mv": "903", "cal_iq_ua": "5", "cal_gain_db": "102",
          "cal_ugb_mhz": "3", "cal_pm_deg": "80", "cal_stack_ua": "1.4", "cal_irep_na": "43.75"}
ROWS = {"ugb": (2e6, None), "iq": (None, 8e-6), "vmid": (0.84, 0.96)}
BAD = [("cal_ugb_mhz", "nan"), ("cal_iq_ua", "-inf")]


def log(figure, value, first):
    lines = [f"{name} = {number}" for name, number in SAMPLE.items() if name != figure]
    bad = f"{figure} = {value}"
    return "\n".join([bad] + lines if first else lines + [bad]) + "\n"


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
@pytest.mark.parametrize("figure, value", BAD)
def test_read_refuses_a_figure_that_is_no_number_first_or_last(figure, value, first):
    with pytest.raises(mc.McError, match=f"{figure} is not a finite number"):
        mc.read(log(figure, value, first))
    with pytest.raises(mc.McError, match=f"^sample 3: .*{figure}"):
        mc.read(log(figure, value, first), "sample 3")


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
@pytest.mark.parametrize("figure, value", BAD)
def test_misses_refuses_a_figure_that_is_no_number_first_or_last(figure, value, first):
    good = {name: float(number) for name, number in SAMPLE.items()}
    numbered = [(1, dict(good, **{figure: float(value)})), (2, good)]
    with pytest.raises(mc.McError, match=f"sample 1: {figure} is not a finite number"):
        mc.misses(numbered if first else numbered[::-1], ROWS)


@pytest.mark.parametrize("first", [True, False], ids=["first", "last"])
@pytest.mark.parametrize("value", [math.nan, -math.inf])
def test_statistics_refuses_a_value_that_is_no_number_first_or_last(value, first):
    values = [value, 2.0, 3.0] if first else [2.0, 3.0, value]
    with pytest.raises(mc.McError, match="not a finite number"):
        mc.statistics(values)
    with pytest.raises(mc.McError, match="cal_ugb_mhz is not a finite number"):
        mc.statistics(values, "cal_ugb_mhz")


def test_misses_and_a_model_not_held_are_keyed_by_corner():
    found = mc.keyed("fs", [(28, "ugb", 1.973), (272, "ugb", 1.991)], False)
    assert [key for key, _ in found] == ["sunlay:mc:fs:ugb", "sunlay:mc:fs:ugb",
                                         "sunlay:mc:fs:model"]
    assert found[0][1] == "sample 28: ugb 1.973"
    assert mc.keyed("tt", [], True) == []
