import math
import subprocess

import pytest

from sunlay import build
from sunlay.analysis import gatecap
from sunlay.characterisation import passives
from sunlay.primitives import mim, moscap
from sunlay.primitives.resistor import ResistorParams


@pytest.mark.parametrize("tolerance", [0.02, 0.05])
@pytest.mark.parametrize("sense", [1, -1])
def test_just_past_the_tolerance_fails(tolerance, sense):
    inside = passives.compare(1 + sense * (tolerance - 1e-4), 1.0, tolerance)
    past = passives.compare(1 + sense * (tolerance + 1e-4), 1.0, tolerance)
    assert inside[1] and not past[1]
    assert past[0] * sense > 0


@pytest.mark.parametrize("measured", [0.0, -1.0, math.nan, math.inf, None, "1.0"])
def test_no_value_fails(measured):
    with pytest.raises(ValueError, match="no positive value"):
        passives.compare(measured, 1.0, 0.02)


def test_resistor_hand_value():
    # 7370 ohm per um of the 0.35 um body at tt, heads included
    ladder = passives.hand_resistor(ResistorParams(10.0, 12, (("a", 0), ("b", 12))))
    assert abs(ladder / (12 * 10.0 * 7370) - 1) < 0.005
    single = passives.hand_resistor(ResistorParams(10.0, 1, (("a", 0), ("b", 1))))
    assert math.isclose(ladder, 12 * single)


def test_mim_hand_value():
    params = mim.MimParams(1000.0, 1.5)
    w, l = params.validate()
    assert math.isclose(passives.hand_mim(params), 2e-15 * (w / 1000 + 0.15) * (l / 1000 + 0.15))


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8"])
def test_moscap_hand_value_is_near_the_oxide(model):
    params = moscap.MoscapParams(model, 100.0)
    card = gatecap.card(model, 9.525, 3.5)
    oxide = 100e-12 * 3.9 * 8.854e-12 / card["toxe"]
    assert 0.9 < passives.hand_moscap(params) / oxide < 1.0


def test_moscap_hand_value_adds_the_wiring():
    params = moscap.MoscapParams("nfet_01v8", 1.68, 2.4, 4.0)
    channel, _ = gatecap.intrinsic("nfet_01v8", 0.42, 4.0, 1)
    wires, _ = gatecap.wiring(moscap.draw(params, "x")[1])
    assert 1e-15 < wires < 3e-15
    assert math.isclose(passives.hand_moscap(params), channel + wires)


def table_row(name, error, ok):
    return (name, passives.kind(name), 1.0, 1.0, 1.0 + error, error, ok, 100.0)


def test_report_names_a_miss():
    lines, passed = passives.report([table_row("resistor_l10_x12", 0.001, True),
                                     table_row("mim_1000f_r1p5", 0.08, False)], "abc")
    assert not passed
    assert any("mim_1000f_r1p5" in line and "MISSED" in line for line in lines)
    assert lines[-1].endswith("missed by mim_1000f_r1p5")
    lines, passed = passives.report([table_row("resistor_l10_x12", 0.001, True)], "abc")
    assert passed and lines[-1].endswith("all")


def test_every_passive_has_a_bench():
    for name in build.PASSIVES:
        assert (passives.BENCHES / f"{name}.sp").is_file(), name
        assert passives.kind(name) in passives.TOLERANCE


def test_missing_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(passives, "BENCHES", tmp_path)
    with pytest.raises(RuntimeError, match="no bench"):
        passives.measure("mim_1000f_r1p5", tmp_path / "x.spice", tmp_path / "run")


def test_extraction_that_fails_or_writes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)

    def failing(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, "", "SIGNOFF ERROR")

    def silent(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, "", "")

    def absent(*args, **kwargs):
        raise FileNotFoundError("signoff")

    for stand_in, says in ((failing, "SIGNOFF ERROR"), (silent, "no netlist"),
                           (absent, "not installed")):
        monkeypatch.setattr(passives.subprocess, "run", stand_in)
        with pytest.raises(RuntimeError, match=says):
            passives.extract(["mim_1000f_r1p5"])


def test_unknown_instance_fails(capsys):
    assert passives.main(["nocell"]) == 2
    assert "no passive test instance named nocell" in capsys.readouterr().err


def test_area_of_an_unbuilt_instance_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match="not built"):
        passives.area("mim_1000f_r1p5")


def test_area_per_value_in_the_report():
    row = ("mim_1000f_r1p5", "mim", 1e-12, 1e-12, 2e-12, 1.0, False, 500.0)
    lines, _ = passives.report([row], "abc")
    assert "| 500.0 | 250 um2/pF |" in lines[4]
    row = ("resistor_l10_x12", "resistor", 1e6, 1e6, 0.5e6, -0.5, False, 100.0)
    lines, _ = passives.report([row], "abc")
    assert "| 100.0 | 200 um2/Mohm |" in lines[4]
