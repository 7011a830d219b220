import pytest

from sunlay import sim

PRINTED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ratio = 3.999000e+00
ratio_error_pct = 2.500000e-02
"""


def test_figures_read():
    found = sim.figures(PRINTED, ["ratio", "ratio_error_pct"])
    assert found == {"ratio": 3.999, "ratio_error_pct": 0.025}


def test_missing_figure_fails():
    with pytest.raises(RuntimeError, match="no value printed for gain_db"):
        sim.figures(PRINTED, ["ratio", "gain_db"])


def test_garbled_figure_fails():
    with pytest.raises(RuntimeError, match="not understood"):
        sim.figures("ratio = 4.0e+0x\n", ["ratio"])


def test_ngspice_error_fails():
    with pytest.raises(RuntimeError, match="ngspice: Error"):
        sim.figures("Error: no such vector ratio\nratio = 4\n", ["ratio"])


def test_empty_output_fails():
    with pytest.raises(RuntimeError, match="no value printed"):
        sim.figures("", ["ratio"])


def test_figure_printed_twice_with_different_values_fails():
    with pytest.raises(RuntimeError, match="ratio printed twice, as 4 and 3.9"):
        sim.figures("ratio = 4\nratio = 3.9\n", ["ratio"])
    with pytest.raises(RuntimeError, match="printed twice, as 3.9 and 4"):
        sim.figures("ratio = 3.9\nratio = 4\n", ["ratio"])
    assert sim.figures("ratio = 4\nratio = 4.0\n", ["ratio"]) == {"ratio": 4.0}


def test_failed_measure_leaves_an_empty_value():
    # what ngspice 45 prints when a measure found nothing and a later echo reads it
    printed = "Error: &t: no such variable.\nt = \n"
    with pytest.raises(RuntimeError, match="no such variable"):
        sim.figures(printed, ["t"])
    with pytest.raises(RuntimeError, match="no value printed for t"):
        sim.figures("t = \n", ["t"])


class Finished:
    def __init__(self, returncode, stdout="", stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def fake_ngspice(monkeypatch, finished):
    monkeypatch.setattr(sim.subprocess, "run", lambda *args, **kwargs: finished)


def test_ngspice_non_zero_exit_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, Finished(1, "ratio = 4\n"))
    with pytest.raises(RuntimeError, match="exited with 1"):
        sim.ngspice("title\n.end\n", tmp_path / "run")


def test_ngspice_error_line_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, Finished(0, "ratio = 4\n", "Error: &t: no such variable.\n"))
    with pytest.raises(RuntimeError, match="Error: &t: no such variable"):
        sim.ngspice("title\n.end\n", tmp_path / "run")


def test_ngspice_aborted_simulation_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, Finished(0, "doAnalyses: TRAN:  Timestep too small\n"
                                          "tran simulation(s) aborted\n"))
    with pytest.raises(RuntimeError, match=r"simulation\(s\) aborted"):
        sim.ngspice("title\n.end\n", tmp_path / "run")


def test_ngspice_clean_run_returns_its_output(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, Finished(0, "ratio = 4\n"))
    assert sim.ngspice("title\n.end\n", tmp_path / "run") == "ratio = 4\n"
    assert (tmp_path / "run" / "deck.sp").read_text() == "title\n.end\n"


def test_real_ngspice_error_fails(tmp_path):
    deck = "failed measure\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 1u\n" \
           "meas tran t when v(a)=5\necho \"t = $&t\"\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="Error"):
        sim.ngspice(deck, tmp_path / "run")


def test_models_without_pdk_root_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        sim.models("tt")


def test_models_without_the_library_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="model library is missing"):
        sim.models("tt")


def test_models_name_the_corner(monkeypatch, tmp_path):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert sim.models("sf") == f".lib {library} sf"


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_a_figure_that_is_no_finite_number_fails(value):
    with pytest.raises(RuntimeError, match="gain_db is not a finite number"):
        sim.figures(f"gain_db = {value}\n", ["gain_db"])
