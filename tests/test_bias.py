import math
from dataclasses import replace

import pytest

from sunlay.blocks.ota import bias, core
from sunlay.characterisation import sweep
from sunlay.blocks.ota.core import Size
from sunlay.circuit import cards, spice_hdl21, spice_plain

PARAMS = bias.BiasParams()


def test_block_has_the_specification_ports_and_no_ideal_element():
    circuit = bias.circuit()
    assert circuit.ports == ["vin", "vout", "vcm", "trim0", "trim1", "trim2", "irep", "vdd", "vss"]
    models = {d.model for d in circuit.devices}
    assert models == {"nfet_01v8", "pfet_01v8", "res_xhigh_po_0p35"}


def test_block_writers_agree():
    circuit = bias.circuit()
    assert cards(spice_hdl21(circuit)) == cards(spice_plain(circuit))


def test_ladder_divides_vcm_at_the_taps():
    circuit = bias.circuit()
    resistors = [d for d in circuit.devices if d.kind == "resistor"]
    total = sum(d.l for d in resistors)
    below = {}
    length = 0.0
    for d in resistors:
        length += d.l
        below[d.net("r0")] = length
    for k, tap in enumerate(PARAMS.taps):
        assert below[f"t{k}"] / total * PARAMS.vcm == pytest.approx(tap, abs=1e-3)
    assert below["vbn"] / total * PARAMS.vcm == pytest.approx(PARAMS.vbn, abs=1e-3)
    # 0.9 V over the ladder at 0.1 uA and 7370 ohm/um
    assert total == pytest.approx(0.9 / 0.1e-6 / bias.OHM_PER_UM, rel=1e-3)


def test_mux_tree_selects_one_tap_per_code():
    circuit = bias.circuit()
    switches = [d for d in circuit.devices if d.name.startswith("Mx")]
    assert len(switches) == 7 * 2 * 2
    # follow the tree from vwn down for code 5 (trim0 high, trim1 low, trim2 high)
    high = {"trim0": True, "trim1": False, "trim2": True}
    net = "vwn"
    for bit in (2, 1, 0):
        on = [d for d in switches if d.net("d") == net and d.model == "nfet_01v8"
              and (d.net("g") == f"trim{bit}") == high[f"trim{bit}"]]
        assert len(on) == 1
        net = on[0].net("s")
    assert net == "t5"


def ratio_of(devices, prefix):
    """W/L of an array: chains of units in series, each chain ending on a net of its own."""
    if len(devices) == 1:
        return devices[0].w / devices[0].l
    chains = sum(not d.net("d").startswith(f"{prefix}_") for d in devices)
    series = len(devices) // chains
    return chains * devices[0].w / (series * devices[0].l)


def test_replica_takes_an_eighth_of_each_device():
    circuit = bias.circuit()
    for device in core.circuit(core.BLOCK_CORE).devices:
        prefix = "R" + device.name
        replica = [d for d in circuit.devices if d.name == prefix or d.name.startswith(f"{prefix}_")]
        size = getattr(core.BLOCK_CORE, device.name.lower())
        # every unit is the core's own, and the whole carries an eighth of its W/L
        assert all(d.w / d.nf == pytest.approx(size.w / size.nf) and d.l == size.l for d in replica)
        assert ratio_of(replica, prefix) == pytest.approx(device.w / device.l / 8), device.name
    assert circuit.device("RM1n_0_1").net("d") == "Rcn"


def test_replica_ratio_that_fits_no_device_fails():
    with pytest.raises(ValueError, match="replica: M1p has 8 units, which 6"):
        bias.circuit(params=replace(PARAMS, replica=6))


def test_irep_copies_a_quarter_of_the_replica_stack():
    circuit = bias.circuit()
    copy = [d for d in circuit.devices if d.name.startswith("Mirep")]
    replica = [d for d in circuit.devices if d.name.startswith("RM1n")]
    assert all(d.net("g") == "Rgn" for d in copy)
    assert ratio_of(copy, "irep") == pytest.approx(ratio_of(replica, "RM1n") / 4)
    assert {d.net("d") for d in copy if not d.net("d").startswith("irep_")} == {"irep"}
    # a side of one gives the two units in series of the first block
    single = bias.circuit(params=replace(PARAMS, irep_area=1, replica_area=()))
    copy = [d for d in single.devices if d.name.startswith("Mirep")]
    assert len(copy) == 2 and {copy[0].net("s"), copy[1].net("d")} == {"vss", "irep"}


@pytest.mark.parametrize("change, match", [
    ({"ladder_ua": 0.0}, "current 0.0 uA must be positive"),
    ({"ladder_ua": -0.1}, "must be positive"),
    ({"taps": PARAMS.taps[:7]}, "7 taps"),
    ({"taps": (0.18, 0.258, 0.25, 0.414, 0.492, 0.57, 0.648, 0.726)}, "do not rise"),
    ({"taps": (0.18, 0.258, 0.336, 0.414, 0.492, 0.57, 0.648, 0.9)}, "outside 0 to V_cm"),
    ({"vbn": 0.0}, "vbn 0.0 V lies outside"),
    ({"vb5n": 0.612}, "two taps at one voltage"),
    ({"replica": 1}, "ratio 1"),
    ({"pair": Size(0.41, 1.0)}, "difftap.2"),
    ({"tail": Size(0.5, 0.145)}, "poly.1a"),
    ({"kit": "nokit"}, "nokit"),
])
def test_bias_parameters_refused(change, match):
    with pytest.raises(ValueError, match=match):
        replace(PARAMS, **change).validate()


def test_short_segment_edges():
    # at 0.1 uA and 7370 ohm/um a 2 um segment drops 1.474 mV
    edge = bias.SEGMENT_MIN_UM * bias.OHM_PER_UM * 0.1e-6
    inside = replace(PARAMS, vb5n=PARAMS.taps[5] + edge * 1.01)
    inside.validate()
    past = replace(PARAMS, vb5n=PARAMS.taps[5] + edge * 0.97)
    with pytest.raises(ValueError, match="under 2.0 um"):
        past.validate()


def test_block_needs_the_chosen_core():
    with pytest.raises(ValueError, match="block: the core"):
        bias.circuit(core_params=core.CoreParams())


# the sweep's reader and pick

def sweep_text(drop_code=None, drop_figure=None, garble=None):
    lines = []
    for code in range(sweep.CODES):
        if code == drop_code:
            continue
        pairs = {name: 1e-6 * (code + 1) for name in sweep.FIGURES}
        pairs.update(vmid=0.9, vrep=0.9, vwp=1.2, gp=1.0, vwn=0.3)
        if drop_figure:
            del pairs[drop_figure]
        lines.append(f"code {code} " + " ".join(f"{k}={v:.6g}" for k, v in pairs.items()))
        lines += [f"node {code} {n} 0.5" for n in sweep.NODES]
        for name in sweep.DEVICES:
            for field in sweep.study.FIELDS:
                lines.append(f"dev {code} {name.lower()} {field} 1e-06")
    for name in sweep.DEVICES:
        lines += [f"overlap {name.lower()}", "  cgso  2.4e-10", "  cgdo  2.4e-10", "  cf  1e-12"]
    lines.append("overlap end")
    if garble:
        lines.append(garble)
    return "\n".join(lines)


def test_sweep_read():
    codes = sweep.parse(sweep_text())
    assert len(codes) == 8 and codes[3].istack == 4e-6 and codes[3].vwp == 1.2
    assert codes[0].devices["M1n"]["overlap"] == pytest.approx(2.41e-10)


def test_sweep_missing_code_fails():
    with pytest.raises(sweep.SweepError, match="no figures for code 6"):
        sweep.parse(sweep_text(drop_code=6))


def test_sweep_missing_figure_fails():
    with pytest.raises(sweep.SweepError, match="not understood"):
        sweep.parse(sweep_text(drop_figure="iwell"))


@pytest.mark.parametrize("garble", ["code 2 vmid=0.9", "code x vmid=1", "node 2 vq 0.4",
                                    "dev 2 m9n id 1e-6", "dev 2 m1n id 1e-6x", "overlap m9n"])
def test_sweep_garbled_line_fails(garble):
    with pytest.raises(sweep.SweepError, match="not understood"):
        sweep.parse(sweep_text(garble=garble))


def test_sweep_without_output_fails():
    with pytest.raises(sweep.SweepError, match="code 0"):
        sweep.parse("")


def test_pick_nearest_in_ratio_in_either_order():
    target = 40e-9
    # 30 nA is 1.333 times under, 52 nA 1.3 times over: the ratio rule takes 52 nA,
    # where the difference alone would take 30 nA
    assert sweep.pick([30e-9, 52e-9], target) == 1
    assert sweep.pick([52e-9, 30e-9], target) == 0


def test_pick_tie_goes_to_the_lower_code():
    target = 40e-9
    assert sweep.pick([20e-9, 80e-9], target) == 0
    assert sweep.pick([80e-9, 20e-9], target) == 0


def test_pick_refuses_a_current_that_is_not_positive():
    with pytest.raises(sweep.SweepError, match="not a positive finite number"):
        sweep.pick([1e-9, -1e-9], 1e-9)
    with pytest.raises(sweep.SweepError, match="no code"):
        sweep.pick([], 1e-9)


def code(**figures):
    values = {name: 0.0 for name in sweep.FIGURES}
    values.update(vmid=0.9, vrep=0.9, vwp=1.2, gp=1.0, ivdd=5e-6)
    values.update(figures)
    return sweep.Code(0, values, {}, {})


def test_iq_counts_each_current_where_it_enters():
    # a ladder from vdd to vcm returns its current out through vcm
    assert code(ivdd=5e-6, ivcm=-0.1e-6, irep=40e-9).iq == pytest.approx(5.04e-6)
    assert code(ivdd=5e-6, ivcm=0.1e-6, irep=40e-9).iq == pytest.approx(5.14e-6)


@pytest.mark.parametrize("figures, failed", [
    ({"vmid": 0.9299, "vrep": 0.9299}, None), ({"vmid": 0.9301, "vrep": 0.9301}, "vmid"),
    ({"vmid": 0.8699, "vrep": 0.8699}, "vmid"),
    ({"ivdd": 7.19e-6}, None), ({"ivdd": 7.21e-6}, "iq"),
    ({"vwp": 1.699}, None), ({"vwp": 1.701}, "servo"),
    ({"vwp": 0.701}, None), ({"vwp": 0.699}, "servo"),
    ({"vrep": 0.9099}, None), ({"vrep": 0.9101}, "replica"),
    ({"iwell": 0.99e-9}, None), ({"iwell": 1.01e-9}, "well"),
])
def test_marked_code_limits(figures, failed):
    found = [name for name, ok in sweep.checks(code(**figures)).items() if not ok]
    assert found == ([failed] if failed else [])


def test_railed_sides():
    assert code(vwp=1.75).railed() == "high"
    assert code(vwp=0.65, gp=1.0).railed() == "low"
    assert code(vwp=1.0).railed() == ""
    assert math.isclose(code(vwp=1.0).vwp, 1.0)


def codes_with(ireps, railed=()):
    result = []
    for k, value in enumerate(ireps):
        c = code(irep=value, vwp=1.75 if k in railed else 1.2)
        c.code = k
        result.append(c)
    return result


def test_bit_steps_skip_railed_codes():
    ireps = [1.4 ** k for k in range(8)]
    found = sweep.steps(codes_with(ireps, railed=(0, 1)))
    # trim0 pairs (2,3), (4,5), (6,7); trim1 pairs (4,6), (5,7); trim2 pairs (2,6), (3,7)
    assert found[0] == (pytest.approx(1.4), pytest.approx(1.4), 3)
    assert found[1] == (pytest.approx(1.96), pytest.approx(1.96), 2)
    assert found[2][2] == 2
    assert sweep.steps(codes_with(ireps, railed=range(8)))[0] is None


def test_branch_sum_by_hand():
    c = code(istack=1.0e-6, i5p=0.1e-6, i6p=0.1e-6, i2n=0.8e-6, i7n=0.4e-6, i2p=0.6e-6,
             rstack=0.125e-6, r5p=0.0125e-6, r6p=0.0125e-6, r2n=0.1e-6, r7n=0.05e-6,
             r2p=0.075e-6, itail=0.05e-6, irep=0.03e-6)
    # 3.0 uA in the core, 0.375 uA in the replica, 50 nA of servo, 30 nA of irep and
    # the ladder's 0.9 V over 9 MOhm (lengths rounded to the grid)
    assert sweep.branch_sum(c) == pytest.approx(3.0e-6 + 0.375e-6 + 0.05e-6 + 0.03e-6 + 0.1e-6,
                                                rel=1e-4)


def test_prediction_overrides():
    from sunlay.analysis import predict
    params = predict.sizing(["m1n=112:0.35:16", "M3n=2:1:4"])
    assert params.m1n == Size(112.0, 0.35, 16) and params.m3n == Size(2.0, 1.0, 4)
    with pytest.raises(ValueError, match="names no device"):
        predict.sizing(["m9n=1:1:1"])
    with pytest.raises(ValueError, match="not understood"):
        predict.sizing(["m1n=112:0.35"])


def test_per_bit_check_edges():
    from sunlay.characterisation import calibration
    for bit, (low, high) in enumerate(calibration.WINDOWS):
        for step, flagged in ((low * 1.001, False), (low * 0.999, True), (high * 0.999, False),
                              (high * 1.001, True)):
            ireps = [1.0] * 8
            for k in range(8):
                if k & 1 << bit:
                    ireps[k] = step
            found = calibration.check(codes_with(ireps))
            assert bool(found[bit][1]) is flagged, (bit, step)


def test_per_bit_check_of_a_stuck_bit_and_a_railed_corner():
    from sunlay.characterisation import calibration
    ireps = [1.33 ** (k & 3) for k in range(8)]
    lines, ok = calibration.verdict(calibration.check(codes_with(ireps)))
    assert not ok and lines[2].startswith("trim2 stuck or wrong: step 1.00")
    lines, ok = calibration.verdict(calibration.check(codes_with(ireps, railed=range(8))))
    assert ok and all("not judged" in line for line in lines)


def test_mc_statistics_and_histogram():
    from sunlay.characterisation import mc
    mean, sigma = mc.statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5 and sigma == pytest.approx(math.sqrt(5 / 3))
    rows = mc.histogram([1.0, 1.5, 2.0, 4.0], bins=3)
    assert [n for _, _, n in rows] == [2, 1, 1] and rows[0][0] == 1.0 and rows[-1][1] == 4.0
    with pytest.raises(mc.McError, match="too few"):
        mc.statistics([1.0])


MC_SAMPLE = ("cal_code = 5\ncal_vmid_mv = 903\ncal_iq_ua = 5\ncal_gain_db = 102\ncal_ugb_mhz = 3\n"
             "cal_pm_deg = 80\ncal_stack_ua = 1.4\ncal_irep_na = 43.75\n")


def test_mc_reader_fails_on_missing_or_garbled():
    from sunlay.characterisation import mc
    found = mc.read(MC_SAMPLE)
    assert found["cal_code"] == 5
    # 1.4 uA against 43.75 nA is exactly 32
    assert found["ln_ratio"] == pytest.approx(math.log(32))
    with pytest.raises(mc.McError, match="no value printed for cal_pm_deg"):
        mc.read(MC_SAMPLE.replace("cal_pm_deg = 80\n", ""))
    with pytest.raises(mc.McError, match="not understood"):
        mc.read(MC_SAMPLE.replace("cal_ugb_mhz = 3", "cal_ugb_mhz = 3x"))
    with pytest.raises(mc.McError, match="not positive"):
        mc.read(MC_SAMPLE.replace("cal_irep_na = 43.75", "cal_irep_na = 0"))
    with pytest.raises(mc.McError, match="cal_irep_na is not a finite number"):
        mc.read(MC_SAMPLE.replace("cal_irep_na = 43.75", "cal_irep_na = nan"))


def test_mc_summary_against_hand_values():
    from sunlay.characterisation import mc
    # two samples: stack 1 and 2 uA at one irep, so ln ratio differs by ln 2
    one = mc.read(MC_SAMPLE.replace("cal_stack_ua = 1.4", "cal_stack_ua = 1"))
    two = mc.read(MC_SAMPLE.replace("cal_stack_ua = 1.4", "cal_stack_ua = 2").replace(
        "cal_code = 5", "cal_code = 6").replace("cal_ugb_mhz = 3", "cal_ugb_mhz = 6"))
    for order in ([one, two], [two, one]):
        found = mc.summary(order)
        assert found["sigma_ratio"] == pytest.approx(math.log(2) / math.sqrt(2))
        assert found["stack_sigma"] == pytest.approx((1 / math.sqrt(2)) / 1.5)
        assert found["ugb_sigma"] == pytest.approx((3 / math.sqrt(2)) / 4.5)
        assert found["code_mean"] == 5.5


def test_proof_reader():
    from sunlay.characterisation import proof
    text = "cal_code = 4\ncal_stack_ua = 1.2\nmeeting_codes = 4\nsweep_code = 4\nsweep_stack_ua = 1.2\nagree = 1\n"
    assert proof.read(text)["agree"] == 1
    with pytest.raises(proof.ProofError, match="no value printed for sweep_code"):
        proof.read(text.replace("sweep_code = 4\n", ""))
    with pytest.raises(proof.ProofError, match="not understood"):
        proof.read(text.replace("agree = 1", "agree = yes"))


SERIES_CORE = replace(core.BLOCK_CORE, m3p=Size(3.36, 0.5, 8, 2))


def test_core_device_in_series_is_drawn_as_its_units():
    logical = core.circuit(SERIES_CORE).device("M3p")
    # the long device it stands for: W over the chains, L over the units in series
    assert (logical.w, logical.l, logical.nf) == (3.36, 1.0, 8)
    units = [d for d in core.expanded(SERIES_CORE).devices if d.name.startswith("M3p")]
    assert len(units) == 16 and all(d.w == pytest.approx(0.42) and d.l == 0.5 for d in units)
    first = {d.name: d for d in units}
    assert first["M3p_0_0"].net("s") == "vdd" and first["M3p_0_0"].net("d") == "M3p_0_1"
    assert first["M3p_0_1"].net("s") == "M3p_0_1" and first["M3p_0_1"].net("d") == "gp"
    # chains keep inner nodes of their own
    assert first["M3p_1_1"].net("s") == "M3p_1_1"
    with pytest.raises(ValueError, match="series: m3p series = 0"):
        replace(SERIES_CORE, m3p=Size(3.36, 0.5, 8, 0)).validate()


def test_replica_of_a_device_in_series_and_its_arrays():
    plain = replace(PARAMS, replica_area=(), irep_area=1)
    circuit = bias.circuit(core_params=SERIES_CORE, params=plain)
    # eight chains of two at an eighth: one chain of two
    assert [d.name for d in circuit.devices if d.name.startswith("RM3p")] == ["RM3p_0", "RM3p_1"]
    arrays = replace(plain, replica_area=(("M3p", 2), ("M7n", 3, 1)), irep_area=2)
    circuit = bias.circuit(core_params=SERIES_CORE, params=arrays)
    rm3p = [d for d in circuit.devices if d.name.startswith("RM3p")]
    assert len(rm3p) == 8 and sum(d.net("d") == "Rgp" for d in rm3p) == 2
    # three chains of one unit are one device of three fingers
    assert circuit.device("RM7n").nf == 3
    copy = [d for d in circuit.devices if d.name.startswith("Mirep")]
    assert len(copy) == 8 and sum(d.net("d") == "irep" for d in copy) == 2


@pytest.mark.parametrize("area, match", [
    ((("M3p", 0),), "factor 0"),
    ((("M3p", 2, 1, 1),), "is not"),
    ((("M3p", 2), ("M3p", 3)), "named twice"),
    ((("M3p", True),), "factor True"),
])
def test_replica_arrays_refused(area, match):
    with pytest.raises(ValueError, match=match):
        replace(PARAMS, replica_area=area).validate()


def test_replica_array_of_no_core_device_fails():
    with pytest.raises(ValueError, match="M9n is no device of the core"):
        bias.circuit(params=replace(PARAMS, replica_area=(("M9n", 2),)))


def test_sweep_reads_a_device_in_series_at_its_drain_unit():
    block = bias.circuit(core_params=SERIES_CORE)
    reads = sweep.units_read(block)
    assert reads == {"M3p": ("M3p_0_1", 8)}
    deck = sweep.deck("tt", "x.spice", circuit=block)
    assert "m3p_0_1" in next(line for line in deck.splitlines() if line.startswith("set pfets"))
    text = sweep_text().replace("dev 0 m3p ", "dev 0 m3p_0_1 ")
    for k in range(1, sweep.CODES):
        text = text.replace(f"dev {k} m3p ", f"dev {k} m3p_0_1 ")
    text = text.replace("overlap m3p\n", "overlap m3p_0_1\n")
    codes = sweep.parse(text, reads)
    # extensive fields add up over the eight chains, voltages do not
    assert codes[0].devices["M3p"]["id"] == pytest.approx(8e-6)
    assert codes[0].devices["M3p"]["vds"] == pytest.approx(1e-6)
    with pytest.raises(sweep.SweepError, match="no device M9p"):
        sweep.units_read(bias.circuit(core_params=SERIES_CORE), names=("M3p", "M9p"))


def test_mc_misses_against_the_binding_rows_just_past_each_limit():
    from sunlay.characterisation import mc
    rows = {"ugb": (2e6, None), "iq": (None, 8e-6), "vmid": (0.84, 0.96)}
    inside = mc.read(MC_SAMPLE.replace("cal_ugb_mhz = 3", "cal_ugb_mhz = 2.001").replace(
        "cal_iq_ua = 5", "cal_iq_ua = 7.999"))
    past = mc.read(MC_SAMPLE.replace("cal_ugb_mhz = 3", "cal_ugb_mhz = 1.999").replace(
        "cal_iq_ua = 5", "cal_iq_ua = 8.001").replace("cal_vmid_mv = 903", "cal_vmid_mv = 960.1"))
    assert mc.misses([(1, inside)], rows) == []
    assert mc.misses([(1, inside), (2, past)], rows) == [(2, "iq", 8.001), (2, "ugb", 1.999),
                                                           (2, "vmid", 960.1)]
    assert mc.misses([(2, past), (1, inside)], rows)[0][0] == 2


def test_mc_reads_the_binding_rows_of_the_limits():
    from sunlay.characterisation import mc
    rows = mc.binding_rows(mc.LIMITS.read_text())
    assert rows["ugb"][0] == pytest.approx(2e6) and rows["iq"][1] == pytest.approx(8e-6)
    with pytest.raises(ValueError):
        mc.binding_rows("not toml [")


MODEL_REPORT = """Written by python -m sunlay.analysis.mismatch

tt, calibrated code 5 at the nominal point

| figure | model |
|---|---|
| sigma of ln(I_stack / irep) | 0.0987 |
| calibrated code, mean and sigma | 4.93, 0.31 |
| calibrated stack (uA), mean and sigma over mean | 1.355, 0.1311 |

fs, calibrated code 6 at the nominal point

| sigma of ln(I_stack / irep) | 0.1004 |
| calibrated code, mean and sigma | 6.48, 0.50 |
| calibrated stack (uA), mean and sigma over mean | 1.320, 0.1858 |
"""


def test_mc_reads_the_model_and_holds_it():
    from sunlay.characterisation import mc
    model = mc.model_figures(MODEL_REPORT, "fs")
    assert model == {"sigma_ratio": 0.1004, "stack_sigma": 0.1858, "code_mean": 6.48}
    with pytest.raises(mc.McError, match="no section for sf"):
        mc.model_figures(MODEL_REPORT, "sf")
    with pytest.raises(mc.McError, match="no code_mean at tt"):
        mc.model_figures(MODEL_REPORT.replace("4.93, 0.31", "4.9x, 0.31"), "tt")
    tt = mc.model_figures(MODEL_REPORT, "tt")
    run = {"sigma_ratio": 0.095, "stack_sigma": 0.1311 / 1.24, "code_mean": 4.75}
    assert mc.held_lines(tt, run)[1]
    assert not mc.held_lines(tt, dict(run, stack_sigma=0.1311 / 1.26))[1]
    assert not mc.held_lines(tt, dict(run, code_mean=4.72))[1]


@pytest.mark.parametrize("numbered", [[(1, {"cal_stack_ua": 2.1}), (2, {"cal_stack_ua": 2.6})],
                                      [(2, {"cal_stack_ua": 2.6}), (1, {"cal_stack_ua": 2.1})]])
def test_mc_largest_stack_in_either_order(numbered):
    from sunlay.characterisation import mc
    assert mc.largest_stack(numbered) == (2, 2.6)


def test_mc_largest_stack_of_nothing_or_a_bad_current_fails():
    from sunlay.characterisation import mc
    with pytest.raises(mc.McError):
        mc.largest_stack([])
    with pytest.raises(mc.McError):
        mc.largest_stack([(1, {"cal_stack_ua": -1.0})])


@pytest.mark.parametrize("p4, p5, n7, failed", [
    (3.001, 3.001, 5.001, []), (2.999, 3.001, 5.001, ["p4"]), (3.001, 2.999, 5.001, ["p5"]),
    (3.001, 3.001, 4.999, ["n7"])])
def test_pole_budgets_just_either_side(p4, p5, n7, failed):
    from sunlay.characterisation import study
    ratio = study.POLE_RATIO
    found = sweep.pole_checks(p4 / 3 * ratio * 1e6, p5 / 3 * ratio * 1e6, n7 * 1e6, 1e6)
    assert [name for name, ok in found.items() if not ok] == failed


def test_split_load_gates_put_m6p_on_vb5n_and_m3p_on_vcm():
    from dataclasses import replace
    from sunlay.blocks.ota import core
    split = {d.name: d for d in core.circuit(core.BLOCK_CORE).devices}
    assert split["M6p"].net("g") == "vb5n" and split["M3p"].net("g") == "vcm"
    both = {d.name: d for d in core.circuit(replace(core.BLOCK_CORE, p_gates="vcm")).devices}
    assert both["M6p"].net("g") == "vcm" and both["M3p"].net("g") == "vcm"
    with pytest.raises(ValueError, match="p_gates"):
        core.circuit(replace(core.BLOCK_CORE, p_gates="floating"))


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0])
@pytest.mark.parametrize("at", [0, 1])
def test_pick_refuses_a_current_that_is_no_positive_finite_number_at_any_code(bad, at):
    # a NaN at code 0 used to win min() and be picked; at code 1 it passed unseen
    currents = [40e-9, 60e-9]
    currents[at] = bad
    with pytest.raises(sweep.SweepError, match=f"code {at}'s current"):
        sweep.pick(currents, 50e-9)


@pytest.mark.parametrize("target", [float("nan"), float("inf"), -1e-9])
def test_pick_refuses_a_target_that_is_no_positive_finite_number(target):
    with pytest.raises(sweep.SweepError, match="the target"):
        sweep.pick([40e-9, 60e-9], target)
