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
