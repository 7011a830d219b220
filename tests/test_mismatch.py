import math
import re

import numpy
import pytest

from sunlay.analysis import mismatch
from sunlay.blocks.ota import bias
from sunlay.circuit import Circuit

CODES = "\n".join(f"code {k} istack={1e-7 * 2 ** k:g} irep={1e-7 * 2 ** k / 32:g} iq={3e-6 + 1e-7 * 2 ** k:g} "
                  f"vmid=0.9 vwp=1.1 ugb={1e6 * 2 ** k:g}" for k in range(8))


def session_text(devices=("MA", "MB"), steps=None):
    steps = steps or {"MA": ((1.01, 1.0, 0.901), (0.99, 1.0, 0.899)),
                      "MB": ((1.0, 1.02, 0.9), (1.0, 0.98, 0.9))}
    lines = [CODES, "calibrated 5", "sens base + istack=1 irep=1 vmid=0.9"]
    for name in devices:
        for step, (stack, irep, vmid) in zip(("0.001", "-0.001"), steps[name]):
            lines.append(f"sens {name.lower()} {step} istack={stack} irep={irep} vmid={vmid}")
    lines.append("sens base - istack=1 irep=1 vmid=0.9")
    return "\n".join(lines) + "\n"


def test_quadrature_of_two_devices_by_hand():
    # 2/V at 10 mV and 3/V at 20 mV: 0.02 and 0.06 in quadrature
    assert mismatch.quadrature([(2.0, 0.01), (3.0, 0.02)]) == pytest.approx(math.sqrt(0.0004 + 0.0036))
    session = mismatch.parse(session_text(), ["MA", "MB"])
    rows = mismatch.sensitivities(session)
    assert rows["MA"]["stack"] == pytest.approx(math.log(1.01 / 0.99) / 0.002)
    assert rows["MB"]["irep"] == pytest.approx(math.log(1.02 / 0.98) / 0.002)
    assert rows["MA"]["vmid"] == pytest.approx(1.0)


def test_threshold_sigma_from_the_kit_rule():
    # pfet: the coefficient over the root of the area, 5.856 mV um at 1 um2
    assert mismatch.sigma_vt("pfet_01v8", 1.0, 1.0, 1, 5.856e-3) == pytest.approx(5.856e-3)
    # four fingers halve it
    assert mismatch.sigma_vt("pfet_01v8", 1.0, 1.0, 4, 5.856e-3) == pytest.approx(2.928e-3)
    # nfet: the kit's geometry terms at W = 7, L = 0.35
    factor = (0.064 / 0.35 + 0.992) * (0.245 / 7 + 0.965) * (0.056 / 2.45 + 0.999)
    assert mismatch.sigma_vt("nfet_01v8", 7.0, 0.35, 2, 3.356e-3) == pytest.approx(
        3.356e-3 / math.sqrt(4.9) * factor)


@pytest.mark.parametrize("w, l, units", [(None, 1.0, 1), (0.0, 1.0, 1), (1.0, None, 1), (1.0, 0.0, 1),
                                         (1.0, 1.0, 0), (1.0, 1.0, None)])
def test_threshold_sigma_refuses_a_missing_size(w, l, units):
    with pytest.raises(mismatch.MismatchError, match="mismatch cannot be given"):
        mismatch.sigma_vt("nfet_01v8", w, l, units, 3.356e-3)


def test_coefficients_read_and_refused(tmp_path):
    folder = tmp_path / mismatch.GLOBALS.parent
    folder.mkdir(parents=True)
    path = tmp_path / mismatch.GLOBALS
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
                    "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n")
    found = mismatch.coefficients(tmp_path)
    assert found["nfet_01v8"] == 3.356e-3 and found["pfet_01v8"] == 5.856e-3
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
    with pytest.raises(mismatch.MismatchError, match="no mismatch coefficient for sky130_fd_pr__pfet"):
        mismatch.coefficients(tmp_path)
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.3x\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5\n")
    with pytest.raises(mismatch.MismatchError, match="not understood"):
        mismatch.coefficients(tmp_path)
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.coefficients(tmp_path / "nokit")


def test_least_and_greatest_in_groups_in_both_orders():
    low_first = [1.0, 5.0, 3.0, 2.0, 4.0, 6.0]
    for values in (low_first, low_first[::-1]):
        # groups of three: least 1 and 2, greatest 5 and 6, in either order
        assert mismatch.least_in_groups(values, 3) == pytest.approx(1.5)
        assert mismatch.greatest_in_groups(values, 3) == pytest.approx(5.5)
    with pytest.raises(mismatch.MismatchError, match="do not fill one group"):
        mismatch.least_in_groups([1.0, 2.0], 3)


def test_pick_takes_the_nearest_in_ratio_and_the_lower_on_a_tie():
    assert list(mismatch.pick([[1.0, 2.0, 4.0], [4.0, 8.0, 16.0]], 2.0)) == [1, 0]
    # 1 and 4 lie equally far from 2 in ratio
    assert list(mismatch.pick([[1.0, 4.0]], 2.0)) == [0]
    assert list(mismatch.pick([[4.0, 1.0]], 2.0)) == [0]
    with pytest.raises(mismatch.MismatchError, match="not a positive finite number"):
        mismatch.pick([[1.0, 0.0]], 2.0)
    with pytest.raises(mismatch.MismatchError, match="no irep"):
        mismatch.pick([], 2.0)


def test_model_held_to_the_simulation_just_inside_and_past_the_bound():
    assert mismatch.held(0.1249, 0.1)
    assert not mismatch.held(0.1251, 0.1)
    assert mismatch.held(0.0751, 0.1)
    assert not mismatch.held(0.0749, 0.1)
    with pytest.raises(mismatch.MismatchError, match="not positive"):
        mismatch.held(0.1, 0.0)
    # the code's mean within 0.2, in either order
    assert mismatch.held_code(4.93, 4.74) and mismatch.held_code(4.74, 4.93)
    assert not mismatch.held_code(4.93, 4.72) and not mismatch.held_code(4.72, 4.93)


def test_parse_refuses_missing_garbled_and_unrecovered():
    good = session_text()
    assert mismatch.parse(good, ["MA", "MB"]).calibrated == 5
    with pytest.raises(mismatch.MismatchError, match="nothing for code 3"):
        mismatch.parse(good.replace("code 3 ", "cod 3 "), ["MA", "MB"])
    with pytest.raises(mismatch.MismatchError, match="nothing for MB -"):
        mismatch.parse(good.replace("sens mb -0.001", "sens mc -0.001"), ["MA", "MB"])
    with pytest.raises(mismatch.MismatchError, match="not understood"):
        mismatch.parse(good.replace("irep=1.02", "irep=1.0x"), ["MA", "MB"])
    with pytest.raises(mismatch.MismatchError, match="printed twice, with other values"):
        mismatch.parse(good.replace("sens mb -0.001", "sens mb 0.001"), ["MA", "MB"])
    # the same line twice, as ngspice's output sometimes repeats its tail, is read once
    tail = "sens base - istack=1 irep=1 vmid=0.9\n"
    assert mismatch.parse(good + tail, ["MA", "MB"]).calibrated == 5
    with pytest.raises(mismatch.MismatchError, match="code 3 printed twice"):
        mismatch.parse(good + "code 3 istack=1 irep=1 iq=1 vmid=1 vwp=1 ugb=1\n", ["MA", "MB"])
    with pytest.raises(mismatch.MismatchError, match="did not come back"):
        mismatch.parse(good.replace("sens base - istack=1 ", "sens base - istack=1.01 "), ["MA", "MB"])
    with pytest.raises(mismatch.MismatchError, match="calibrated code"):
        mismatch.parse(good.replace("calibrated 5\n", ""), ["MA", "MB"])
    # a failed way in is mended by the next, whose point is then printed; any other error fails
    failed = "Error: Transient op failed, timestep too small\n"
    steps_at = good.index("sens ma")
    assert mismatch.parse(good[:steps_at] + failed + good[steps_at:], ["MA", "MB"]).calibrated == 5
    assert mismatch.parse(failed + good, ["MA", "MB"]).calibrated == 5
    # the sane test after a failed point finds no vector, and the next way is tried
    lost = 'Error: RHS "(v(xdut.vbn) gt 0.05 * v(vcm))" invalid\n'
    assert mismatch.parse(lost + good, ["MA", "MB"]).calibrated == 5
    # a stepping sweep that fails is done again one step at a time
    aborted = "dc simulation(s) aborted\n"
    assert mismatch.parse(good[:steps_at] + aborted + good[steps_at:], ["MA", "MB"]).calibrated == 5
    with pytest.raises(mismatch.MismatchError, match="singular"):
        mismatch.parse(good[:steps_at] + "Error: singular matrix\n" + good[steps_at:], ["MA", "MB"])
    with pytest.raises(mismatch.MismatchError, match="no operating point near"):
        mismatch.parse(good + "Error: no operating point near the unstepped one at the end\n",
                       ["MA", "MB"])


def with_nan(text, start, figure):
    lines = text.splitlines()
    k = next(k for k, line in enumerate(lines) if line.startswith(start))
    lines[k] = re.sub(rf"\b{figure}=\S+", f"{figure}=nan", lines[k])
    return "\n".join(lines) + "\n"


# the first and the last line of the codes, the steps and the unstepped point
@pytest.mark.parametrize("start, figure, where", [
    ("code 0 ", "ugb", "code 0"), ("code 7 ", "ugb", "code 7"),
    ("sens ma 0.001 ", "istack", "MA 0.001"), ("sens mb -0.001 ", "istack", "MB -0.001"),
    ("sens base + ", "istack", "base +"), ("sens base - ", "vmid", "base -")])
def test_parse_refuses_a_nan_naming_its_line_and_figure(start, figure, where):
    with pytest.raises(mismatch.MismatchError,
                       match=re.escape(f"line of {where} not understood: {figure} is not a finite number")):
        mismatch.parse(with_nan(session_text(), start, figure), ["MA", "MB"])


class FixedDraws:
    """Stands in for the seeded generator, so that predict draws these shifts in sigmas."""

    def __init__(self, draws):
        self.draws = numpy.asarray(draws, dtype=float)

    def standard_normal(self, shape):
        return self.draws.reshape(shape)


def test_prediction_moves_the_least_ugb_down_and_the_greatest_iq_up_by_hand(monkeypatch):
    # one device of 10 mV that moves the stack by 2 per volt and irep not at all, so
    # calibration keeps code 5 in every draw; one group of 40 with draws -2 and +3 sigma
    session = mismatch.parse(session_text(), ["MA", "MB"])
    rows = [mismatch.Device("MA", 0.01, stack=2.0, irep=0.0, vmid=0.0)]
    draws = [-2.0, 3.0] + [0.0] * (mismatch.GROUP - 2)
    monkeypatch.setattr(mismatch.numpy.random, "default_rng", lambda seed: FixedDraws(draws))
    found = mismatch.predict(session, rows, 1e-7, set(), draws=mismatch.GROUP)
    assert found.code_mean == 5 and found.code_sigma == 0
    assert found.sigma_stack == pytest.approx(0.02)

    # code 5 gives 32 MHz and 3.2 uA of stack, with I_Q 6.2 uA rising one for one with it
    assert found.least_ugb == pytest.approx(32e6 * math.exp(-0.04)) and found.least_ugb < 32e6
    assert found.greatest_iq == pytest.approx(6.2e-6 + 3.2e-6 * (math.exp(0.06) - 1))
    assert found.greatest_iq > 6.2e-6


def test_prediction_of_a_two_device_case():
    session = mismatch.parse(session_text(), ["MA", "MB"])
    rows = [mismatch.Device("MA", 0.01, **mismatch.sensitivities(session)["MA"]),
            mismatch.Device("MB", 0.02, **mismatch.sensitivities(session)["MB"])]
    found = mismatch.predict(session, rows, 1e-7 * 2 ** 5 / 32, {"MA"}, draws=400)
    expected = mismatch.quadrature([(d.stack - d.irep, d.sigma) for d in rows])
    assert found.sigma_ratio == pytest.approx(expected)
    assert sum(found.shares.values()) == pytest.approx(1.0)
    # codes step by two, so calibration holds code 5 in nearly every draw
    assert 4.8 <= found.code_mean <= 5.2


def test_probed_block_feeds_every_gate_through_a_source():
    block = bias.circuit()
    probed, sources = mismatch.probed(block)
    mos = [d for d in block.devices if d.kind == "mos"]
    assert len(sources) == len(mos)
    assert all(probed.device(d.name).net("g") == f"mm_{d.name}" for d in mos)
    assert "vmm_m1n mm_M1n gn dc 0" in sources
    text = mismatch.netlist(block)
    assert text.rstrip().endswith(".ENDS") and "vmm_mirep_0" in text
    capacitor = Circuit("c", ports=["a"])
    capacitor.add_capacitor("C1", "cap_mim_m3_1", 10.0, 10.0, "a", "b")
    with pytest.raises(mismatch.MismatchError, match="no mismatch model for a capacitor"):
        mismatch.probed(capacitor)


def test_candidate_sizes_from_the_options():
    import argparse
    from sunlay.analysis import predict
    parser = argparse.ArgumentParser()
    predict.size_options(parser)
    core_params, params = predict.sizes(parser.parse_args(
        ["--set", "m3p=1.68:0.5:4", "--replica-area", "M7n:2", "--irep-area", "1"]))
    assert core_params.m3p.series == 1 and params.replica_area == (("M7n", 2),)
    assert params.irep_area == 1
    # without the options, the block's own sizing
    core_params, params = predict.sizes(parser.parse_args([]))
    assert core_params.m3p.series == 2 and params.irep_area == 2
    for words, match in ((["--replica-area", "M7n"], "area not understood"),
                         (["--replica-area", "M7n:x"], "area not understood"),
                         (["--irep-area", "0"], "factor 0"),
                         (["--set", "m3p=1:0.5:4:2:2"], "override not understood")):
        with pytest.raises(ValueError, match=match):
            predict.sizes(parser.parse_args(words))
