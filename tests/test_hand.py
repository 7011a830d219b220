import math

import pytest

from sunlay.analysis import hand, report


def device(gm=10e-6, gds=0.1e-6, gmbs=1e-6, cgg=100e-15, cgs=50e-15, cgb=20e-15,
           capbd=10e-15, capbs=20e-15, current=1e-6, w=10.0, overlap=0.0):
    return {"id": current, "gm": gm, "gds": gds, "gmbs": gmbs, "cgg": cgg, "cgs": -cgs,
            "cgb": -cgb, "capbd": capbd, "capbs": capbs, "w": w, "overlap": overlap}


def table(**changes):
    rows = {name: device() for name in hand.DEVICES}
    rows.update(changes)
    return hand.checked(rows)


# equations, worked by hand with round numbers: g_m 10 uS, g_ds 0.1 uS (r_o 10 MOhm) and
# g_mb 1 uS everywhere

def test_follower_gains():
    d = table()
    assert hand.follower_gain(d, "M2n", "M3n", False) == pytest.approx(10 / 11.2)
    assert hand.follower_gain(d, "M7n", "M8n", True) == pytest.approx(10 / 10.2)
    assert hand.av1(d) == pytest.approx(10 / 10.2 * 10 / 11.2)
    assert hand.av2(d) == pytest.approx(10 / 11.2)
    assert hand.transconductance(d) == pytest.approx(10e-6 * (10 / 10.2 * 10 / 11.2 + 10 / 11.2))


def test_boosted_cascodes():
    d = table()
    # booster gain 10 uS times 10 MOhm || 10 MOhm = 50
    assert hand.boost_p(d) == pytest.approx(50)
    # r_o1 + r_o4 + r_o1 r_o4 g_m4 (1 + A): 20 MOhm + 1e14 * 10e-6 * 51
    assert hand.r_up(d) == pytest.approx(20e6 + 51e9)
    # M4n adds its g_mb: 20 MOhm + 1e14 * (10e-6 * 51 + 1e-6)
    assert hand.r_down(d) == pytest.approx(20e6 + 51.1e9)
    r_out = 1 / (1 / (20e6 + 51e9) + 1 / (20e6 + 51.1e9))
    assert hand.r_out(d) == pytest.approx(r_out)
    assert hand.gain(d) == pytest.approx(hand.transconductance(d) * r_out)
    assert hand.gain_db(d) == pytest.approx(20 * math.log10(hand.transconductance(d) * r_out))


def test_output_capacitance_and_unity_gain():
    d = table()
    # M4n and M4p drain junctions, M2n's input (C_gd 30 + C_gb 20 + C_gs 50 (1 - A)) and
    # M7n's (C_gd 30 + (C_gs + C_gb) 70 (1 - A)), in fF
    a2n, a7n = 10 / 11.2, 10 / 10.2
    inputs = 30e-15 + 20e-15 + 50e-15 * (1 - a2n) + 30e-15 + 70e-15 * (1 - a7n)
    c_out = 2.5e-12 + 20e-15 + inputs
    assert hand.c_out(d) == pytest.approx(c_out)
    assert hand.ugb(d) == pytest.approx(hand.transconductance(d) / (2 * math.pi * c_out))
    assert hand.p1(d) == pytest.approx(1 / (2 * math.pi * hand.r_out(d) * c_out))


def test_overlaps_load_the_output():
    # 1e-10 F/m a side on 10 um is 1 fF; each cascode drain and each input gate gains one
    plain, overlapped = table(), table(**{n: device(overlap=1e-10) for n in hand.DEVICES})
    extra = hand.c_out(overlapped) - hand.c_out(plain)
    a2n, a7n = 10 / 11.2, 10 / 10.2
    assert extra == pytest.approx(2e-15 + (1e-15 + 1e-15 * (1 - a2n)) + (1e-15 + 1e-15 * (1 - a7n)))


def test_cascode_nodes():
    d = table()
    # (12) at dc: r_o1 || (r_o4 + R_down) / (1 + G_m4 r_o4), G_m4 = 10 uS * 50
    expected = 1 / (1 / 10e6 + (1 + 500e-6 * 10e6) / (10e6 + hand.r_down(d)))
    assert hand.r_cp(d) == pytest.approx(expected)
    assert hand.r_cp(d, load=0) == pytest.approx(1 / (1 / 10e6 + (1 + 5000) / 10e6))
    # (10) with the output at ac ground and no boost: (0.1 + 10) uS over M1p's drain
    # junction 10, M4p's C_gs 50 and M5p's C_gg 100 fF
    assert hand.p2(d) == pytest.approx(10.1e-6 / (2 * math.pi * 160e-15))
    # (11) adds M4n's g_mb and source junction
    assert hand.p3(d) == pytest.approx(11.1e-6 / (2 * math.pi * 180e-15))


def test_follower_poles():
    d = table()
    # M2n off its source: (10 + 1 + 0.1 + 0.1) uS over M1n's C_gg 100, C_gs 50, source
    # junction 20 and the load's drain junction 10 fF
    assert hand.p5(d) == pytest.approx(11.2e-6 / (2 * math.pi * 180e-15))
    assert hand.p4(d) == pytest.approx(11.2e-6 / (2 * math.pi * 180e-15))
    # on its source: (10 + 0.1 + 0.1) uS, with C_gb 20 and the drain junction 10
    on_source = hand.follower_pole(d, "M2n", "M3n", "M1n", "M4n", True)
    assert on_source == pytest.approx(10.2e-6 / (2 * math.pi * 190e-15))
    # the driven gate's overlaps: its source side, and its drain side times 1 plus the
    # gain to its drain, 1 + 10 / (10 + 1)
    lapped = table(M1n=device(overlap=1e-10))
    added = 1e-15 * (1 + 1 + 10 / 11)
    assert hand.p5(lapped) == pytest.approx(11.2e-6 / (2 * math.pi * (180e-15 + added)))


def test_pre_shifter_pole():
    d = table()
    # (10 + 0.1 + 0.1) uS over M2p's input 30 + 20 + 50 (1 - A), M7n's C_gs 50 and C_gb 20,
    # its drain junction 10 and the load's 10 fF
    a2p = 10 / 11.2
    total = 30e-15 + 20e-15 + 50e-15 * (1 - a2p) + 70e-15 + 20e-15
    assert hand.p4_n7(d) == pytest.approx(10.2e-6 / (2 * math.pi * total))


def test_phase_margin_of_one_extra_pole(monkeypatch):
    d = table()
    far = 1e15
    for name in ("p2", "p3", "p4_n7", "p5"):
        monkeypatch.setattr(hand, name, lambda d, far=far: far)
    monkeypatch.setattr(hand, "p4", lambda d: far)
    assert hand.phase_margin(d) == pytest.approx(90, abs=0.01)
    # both halves behind one more pole p: the margin is 90 - atan(f_c / p) at the new
    # crossing f_c
    pole = hand.crossing(d)
    for name in ("p4", "p5"):
        monkeypatch.setattr(hand, name, lambda d, at=pole: at)
    crossing = hand.crossing(d)
    assert abs(hand.loop(d, crossing)) == pytest.approx(1, rel=1e-6)
    assert hand.phase_margin(d) == pytest.approx(90 - math.degrees(math.atan(crossing / pole)),
                                                 abs=0.01)
    assert 45 < hand.phase_margin(d) < 60


def test_noise_band_integral():
    frequencies = hand.grid()
    ugb = 2e6
    response = [1 / (1 + (f / ugb) ** 2) for f in frequencies]
    white = hand.integral(response, frequencies)
    assert white == pytest.approx(ugb * (math.atan(10e6 / ugb) - math.atan(1 / ugb)), rel=1e-3)
    pink = hand.integral([h / f for f, h in zip(frequencies, response)], frequencies)
    exact = math.log(10e6) - 0.5 * math.log(1 + 25)
    assert pink == pytest.approx(exact, rel=2e-3)


def test_noise_referral():
    d = table()
    gains = hand.noise_gains(d)
    assert gains["M1n"] == gains["M1p"] == 1.0
    # a current into gn moves it by i / 11.2 uS, which M1n turns into 10 / 11.2 of it
    assert gains["M2n"] == gains["M3n"] == pytest.approx(10 / 11.2)
    assert gains["M7n"] == pytest.approx(10 / 10.2 * 10 / 11.2)


def test_noise_shares_add_up_and_follow_the_current():
    d = table(M3n=device(current=4e-6))
    kinds = {name: name[-1] for name in hand.DEVICES}
    areas = {name: 1.0 for name in hand.DEVICES}
    total, shares = hand.noise(d, kinds, areas, {"n": (1.0, 0.0, 1.0), "p": (1.0, 0.0, 1.0)})
    assert sum(shares.values()) == pytest.approx(1)
    assert shares["M3n"] == pytest.approx(4 * shares["M2n"])
    assert total > 0


def test_thermal_and_flicker_densities():
    d = table()
    assert hand.thermal(d, "M1n", 1.8) == pytest.approx(1.8 * 2 * hand.Q * 1e-6)
    assert hand.flicker(d, "M1n", 2e-10, 4.0) == pytest.approx(2e-10 / 4 * 1e-10)


def test_wide_m3p_with_equal_halves():
    # equal slopes and path gains: vin moves by half of M2p's rise, and the stack falls by
    # exp(-slope A rise / 2); M2p's rise is ln 4 I / g_m = ln 4 * 0.1 V
    d = table(M1p=device(), M1n=device(), M2p=device(), M7n=device(gmbs=0.0))
    d = {name: dict(row) for name, row in d.items()}
    d["M2n"]["gmbs"] = 0.0
    d["M2p"]["gmbs"] = 0.0
    d["M2p"]["gds"] = d["M3p"]["gds"] = d["M2n"]["gds"] = d["M3n"]["gds"] = 0.0
    d["M7n"]["gds"] = d["M8n"]["gds"] = 0.0
    rise = math.log(4) * 0.1
    stack, shift = hand.stack_with_wide_m3p(d, 4)
    assert shift == pytest.approx(-rise / 2)
    assert stack == pytest.approx(1e-6 * math.exp(-10 * rise / 2))
    iq = hand.iq_with_wide_m3p(d, 5e-6, 4)
    assert iq == pytest.approx(5e-6 + 3e-6 + stack - 1e-6)


def test_figure_of_merit_of_the_paper():
    assert hand.figure_of_merit(5.29, 2.5, 4.79) == pytest.approx(2761, abs=0.5)


def test_table_with_a_missing_device_fails():
    rows = {name: device() for name in hand.DEVICES if name != "M6p"}
    with pytest.raises(hand.HandError, match="no device M6p"):
        hand.checked(rows)


def test_table_with_a_missing_field_fails():
    rows = {name: device() for name in hand.DEVICES}
    del rows["M2p"]["gmbs"]
    with pytest.raises(hand.HandError, match="M2p has no gmbs"):
        hand.checked(rows)


@pytest.mark.parametrize("value", ["1.2e-6x", None, float("nan")])
def test_table_with_a_value_that_is_no_number_fails(value):
    rows = {name: device() for name in hand.DEVICES}
    rows["M4n"]["cgg"] = value
    with pytest.raises(hand.HandError, match="M4n cgg is not a number"):
        hand.checked(rows)


# the proof's limits

@pytest.mark.parametrize("name, simulated, inside, outside", [
    ("gain_db", 100.0, 105.99, 106.01),
    ("gain_db", 100.0, 94.01, 93.99),
    ("pm", 80.0, 84.99, 85.01),
    ("pm", 80.0, 75.01, 74.99),
    ("ugb", 2e6, 2.999e6, 3.001e6),
    ("ugb", 3e6, 2.001e6, 1.999e6),
    ("p4", 10e6, 12.99e6, 13.01e6),
    ("p5", 13e6, 10.001e6, 9.999e6),
    ("noise", 100e-6, 129.9e-6, 130.1e-6),
    ("noise", 100e-6, 70.1e-6, 69.9e-6),
])
def test_limits_just_inside_and_past(name, simulated, inside, outside):
    limit, kind = report.LIMITS[name]
    assert report.within(inside, simulated, limit, kind)
    assert not report.within(outside, simulated, limit, kind)


def test_unknown_kind_of_limit_fails():
    with pytest.raises(ValueError, match="unknown kind"):
        report.within(1, 1, 1, "percent")


def test_worst_corner_in_either_order():
    assert report.worst_corner({"tt": 0.2, "fs": 0.7}) == "fs"
    assert report.worst_corner({"fs": 0.7, "tt": 0.2}) == "fs"
    assert report.worst_corner({"ss": 0.5, "sf": 0.5}) == "ss"
    with pytest.raises(report.ReportError, match="no corner"):
        report.worst_corner({})


def test_mismatch_is_one_at_each_limit():
    assert report.mismatch("gain_db", 106.0, 100.0) == pytest.approx(1)
    assert report.mismatch("ugb", 1e6, 1.5e6) == pytest.approx(1)
    assert report.mismatch("noise", 70e-6, 100e-6) == pytest.approx(1)


# readers

STUDY_LINES = "\n".join(f"body with the trim 'well', {corner}: devices at code {k}, vwp = 1.2{k} V"
                        for k, corner in enumerate(("tt", "ss", "ff", "fs", "sf")))


def test_calibrated_codes_read():
    codes = report.calibrated(STUDY_LINES)
    assert codes["tt"] == (0, 1.20) and codes["sf"] == (4, 1.24)


def test_calibrated_code_missing_fails():
    text = "\n".join(line for line in STUDY_LINES.splitlines() if "fs:" not in line)
    with pytest.raises(report.ReportError, match="no calibrated code for fs"):
        report.calibrated(text)


def test_calibrated_code_garbled_fails():
    with pytest.raises(report.ReportError, match="not understood"):
        report.calibrated(STUDY_LINES.replace("vwp = 1.22 V", "vwp = 1.2.2 V"))


DEVICE_RUN = """device n id=1.3e-06 gm=3.3e-05
device p id=1.3e-06 gm=2.2e-05
spectrum n s1=7.4e-11 s10=2.8e-11 s10meg=8.6e-13
spectrum p s1=8.2e-11 s10=2.6e-11 s10meg=4.3e-13
"""


def test_coefficients_read():
    found = report.coefficients(DEVICE_RUN, {"n": 44.8, "p": 11.2})
    ratio, coefficient, exponent = found["n"]
    assert ratio == pytest.approx(8.6e-13 ** 2 / (2 * hand.Q * 1.3e-6))
    assert exponent == pytest.approx(math.log10((7.4e-11 ** 2 - 8.6e-13 ** 2)
                                                / (2.8e-11 ** 2 - 8.6e-13 ** 2)))
    assert coefficient == pytest.approx((7.4e-11 ** 2 - 8.6e-13 ** 2) * 44.8 / 3.3e-5 ** 2)


def test_coefficients_missing_device_fails():
    text = "\n".join(line for line in DEVICE_RUN.splitlines() if not line.startswith("device p"))
    with pytest.raises(report.ReportError, match="nothing for the pfet"):
        report.coefficients(text, {"n": 1, "p": 1})


def test_coefficients_garbled_line_fails():
    with pytest.raises(report.ReportError, match="not understood"):
        report.coefficients(DEVICE_RUN.replace("s10=2.6e-11", "s10="), {"n": 1, "p": 1})


def test_coefficients_of_a_flat_spectrum_fail():
    with pytest.raises(report.ReportError, match="does not fall"):
        report.coefficients(DEVICE_RUN.replace("s1=8.2e-11", "s1=2.0e-11"), {"n": 1, "p": 1})


# the block's servo path

def amplifier(gm=1e-6, current=50e-9):
    return {name: device(gm=gm, current=current, cgg=1e-12, overlap=0.0)
            for name in ("Ms1", "Ms2", "Ms3", "Ms4", "Mcvwp")}


def test_lever_by_hand():
    d = table()
    # M2p's well moves its source by 1 / 11.2 of a volt, and V_mid by 10 uS over G_m of that
    assert hand.lever(d) == pytest.approx(1 / 11.2 * 10e-6 / hand.transconductance(d))


def test_amplifier_density_by_hand():
    # four devices of 50 nA at 2 q I_D each, over a pair g_m of 1 uS
    amp = amplifier()
    areas = {name: 1.0 for name in amp}
    found = hand.amplifier_density(amp, {"n": (1.0, 0.0, 1.0), "p": (1.0, 0.0, 1.0)}, areas, 1e3)
    assert found == pytest.approx(4 * 2 * hand.Q * 50e-9 / 1e-12)


def test_servo_crossing_by_hand():
    d, amp = table(), amplifier()
    assert hand.servo_crossing(d, amp) == pytest.approx(1e-6 * hand.lever(d) / (2 * math.pi * 1e-12))


def test_block_noise_adds_the_servo_path():
    d = table()
    kinds = {name: name[-1] for name in hand.DEVICES}
    areas = {name: 1.0 for name in hand.DEVICES}
    coefficients = {"n": (1.0, 1e-12, 1.0), "p": (1.0, 1e-12, 1.0)}
    quiet = amplifier(gm=1.0, current=1e-15)
    amp_areas = {name: 1e12 for name in quiet}
    core_only, _ = hand.noise(d, kinds, areas, coefficients)
    none, shares = hand.block_noise(d, kinds, areas, coefficients, quiet, amp_areas, replica=0)
    assert none == pytest.approx(core_only, rel=1e-6)
    more, shares = hand.block_noise(d, kinds, areas, coefficients, quiet, amp_areas, replica=8)
    assert more > core_only and shares["replica through the servo"] > 0
    assert sum(shares.values()) == pytest.approx(1)


def test_hand_proof_misses_are_keyed_by_figure():
    rows = [("gain_db", 100.0, 101.0, True), ("ugb", 4e6, 2e6, False), ("pm", 70.0, 80.0, False)]
    assert [key for key, _ in report.misses(rows)] == ["sunlay:hand:tt:ugb", "sunlay:hand:tt:pm"]
    assert report.misses(rows[:1]) == []


def test_block_misses_are_keyed_by_row_and_a_row_short_fails():
    from sunlay.analysis import block
    rows = [("calibrated code", 4, 4, True), ("dc gain (dB)", 100.0, 104.0, False),
            ("unity-gain frequency (MHz)", 3.5, 3.6, True), ("I_Q (uA)", 5.0, 5.1, True),
            ("output noise (uV rms)", 150.0, 200.0, False), ("loop gain (dB)", 70.0, 71.0, True)]
    assert [key for key, _ in block.misses("ss", rows)] == ["sunlay:block:ss:gain",
                                                          "sunlay:block:ss:noise"]
    with pytest.raises(ValueError, match="5 rows compared"):
        block.misses("ss", rows[:5])
