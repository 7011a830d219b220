import math

import pytest

from sunlay.blocks.ota import core
from sunlay.characterisation import study
from sunlay.circuit import cards, spice_hdl21, spice_plain


@pytest.mark.parametrize("shifter", core.SHIFTERS)
def test_core_writers_agree(shifter):
    circuit = core.circuit(core.CoreParams(shifter=shifter))
    assert cards(spice_hdl21(circuit)) == cards(spice_plain(circuit))


def test_core_names_follow_the_paper():
    names = {d.name for d in core.circuit(core.CoreParams()).devices}
    assert {"M1p", "M4p", "M4n", "M1n", "M5p", "M5n", "M6n", "M6p", "M2n", "M3n",
            "M2p", "M3p", "M7n", "M8n"} == names


def test_followers_carry_their_body_on_their_source():
    circuit = core.circuit(core.CoreParams(shifter="preshift", n_body="source"))
    for name in ("M2n", "M2p", "M7n", "M4p"):
        device = circuit.device(name)
        assert device.net("b") == device.net("s"), name


def test_body_candidate_brings_out_the_p_follower_well():
    circuit = core.circuit(core.CoreParams(shifter="body", n_body="source"))
    assert circuit.device("M2p").net("b") == "vwp"
    assert circuit.ports == ["vin", "vout", "vbn", "vbp", "vb5n", "vb6p", "vwp", "vdd", "vss"]
    assert "vwp" not in core.circuit(core.CoreParams(shifter="preshift")).ports


def test_trimmed_n_follower_brings_out_its_p_well():
    circuit = core.circuit(core.CoreParams())
    assert circuit.device("M2n").net("b") == "vwn"
    assert circuit.ports[-4:] == ["vwp", "vwn", "vdd", "vss"]
    with pytest.raises(ValueError, match="n_body.*drain"):
        core.CoreParams(n_body="drain").validate()


def test_width_under_the_minimum():
    with pytest.raises(ValueError, match=r"difftap\.2.*m1n"):
        core.CoreParams(m1n=core.Size(4.1, 0.5, 10)).validate()
    core.CoreParams(m1n=core.Size(4.2, 0.5, 10)).validate()


def test_follower_wider_than_its_well():
    with pytest.raises(ValueError, match="well: follower m2n"):
        core.CoreParams(m2n=core.Size(10.05, 0.5, 1)).validate()
    core.CoreParams(m2n=core.Size(10.0, 0.5, 1)).validate()


def test_unknown_shifter_and_kit():
    with pytest.raises(ValueError, match="nmos_first"):
        core.CoreParams(shifter="nmos_first").validate()
    with pytest.raises(ValueError, match="nokit"):
        core.CoreParams(kit="nokit").validate()


# the study's readers

STEPS = study.SERVO["preshift"][1]


def sweep_text(count=len(STEPS), bad=None, code=0.62):
    lines = [f"sweep t={code} x={v} vmid={0.8 + 0.01 * k:.3f} iq=2e-06 istack=1e-06"
             for k, v in enumerate(STEPS[:count])]
    if bad:
        lines.append(bad)
    return "\n".join(lines)


def test_sweep_read():
    rows = study.parse_sweep(sweep_text(), len(STEPS))
    assert len(rows) == len(STEPS) and rows[0] == (0.62, STEPS[0], 0.8, 2e-6, 1e-6)


def test_sweep_missing_step_fails():
    with pytest.raises(study.StudyError, match=f"printed {len(STEPS) - 1} of {len(STEPS)}"):
        study.parse_sweep(sweep_text(len(STEPS) - 1), len(STEPS))


def test_sweep_garbled_line_fails():
    with pytest.raises(study.StudyError, match="not understood"):
        study.parse_sweep(sweep_text(bad="sweep t=0.6 x=0.4 vmid=nan? iq=1 istack=1"), len(STEPS))
    with pytest.raises(study.StudyError, match="not understood"):
        study.parse_sweep(sweep_text(bad="sweep t=0.6 x=0.4 vmid=0.9 iq=1"), len(STEPS))


def test_sweep_without_output_fails():
    with pytest.raises(study.StudyError, match="printed 0 of"):
        study.parse_sweep("", len(STEPS))


def point_text(names, drop=None, garble=None):
    lines = []
    for name in names:
        for field in study.FIELDS:
            if (name, field) != drop and name != drop:
                lines.append(f"dev {name.lower()} {field} 1e-06")
    for name in names:
        if name != drop and (name, "overlap") != drop:
            # as ngspice's showmod prints them
            lines += [f"overlap {name.lower()}", " BSIM4v5 models", "       cgso    2.4e-10",
                      "       cgdo    2.4e-10", "         cf    1e-12"]
    lines.append("overlap end")
    lines.append("point vmid=0.9 iq=2e-06 itrim=1e-11 ilever=2e-11")
    lines += [f"node {n} 0.5" for n in study.NODES]
    lines.append("loop " + " ".join(f"{k}=1e+06" for k in study.LOOP))
    lines.append("noise out=1.2e-04")
    if garble:
        lines.append(garble)
    return "\n".join(lines)


def test_point_read():
    devices, point, noise, nodes, loop = study.parse_point(point_text(["M1n", "M1p"]),
                                                           ["M1n", "M1p"])
    assert point == (0.9, 2e-6, 1e-11, 2e-11) and noise == 1.2e-4 and devices["M1p"]["gm"] == 1e-6
    assert nodes["g4p"] == 0.5 and loop["ugb_hz"] == 1e6


def test_point_overlap_read_and_missing():
    devices = study.parse_point(point_text(["M1n", "M1p"]), ["M1n", "M1p"])[0]
    assert devices["M1n"]["overlap"] == pytest.approx(2.41e-10)
    with pytest.raises(study.StudyError, match="M1p overlap"):
        study.parse_point(point_text(["M1n", "M1p"], drop=("M1p", "overlap")), ["M1n", "M1p"])
    with pytest.raises(study.StudyError, match="not understood: 'overlap m9n'"):
        study.parse_point(point_text(["M1n"], garble="overlap m9n"), ["M1n"])


def test_point_missing_device_fails():
    with pytest.raises(study.StudyError, match="M1p"):
        study.parse_point(point_text(["M1n", "M1p"], drop="M1p"), ["M1n", "M1p"])


def test_point_missing_field_fails():
    with pytest.raises(study.StudyError, match="M1p cgs"):
        study.parse_point(point_text(["M1n", "M1p"], drop=("M1p", "cgs")), ["M1n", "M1p"])


def test_point_garbled_device_line_fails():
    with pytest.raises(study.StudyError, match="not understood"):
        study.parse_point(point_text(["M1n"], garble="dev m1n vgs x"), ["M1n"])
    with pytest.raises(study.StudyError, match="not understood"):
        study.parse_point(point_text(["M1n"], garble="dev m9n vgs 0.4"), ["M1n"])
    with pytest.raises(study.StudyError, match="not understood"):
        study.parse_point(point_text(["M1n"], garble="node gq 0.4"), ["M1n"])


def test_point_without_a_source_current_fails():
    text = point_text(["M1n"]).replace(" ilever=2e-11", "")
    with pytest.raises(study.StudyError, match="not understood"):
        study.parse_point(text, ["M1n"])


def test_point_without_noise_fails():
    text = point_text(["M1n"]).replace("noise out=1.2e-04", "")
    with pytest.raises(study.StudyError, match="noise"):
        study.parse_point(text, ["M1n"])


def test_point_with_a_measure_missing_fails():
    text = point_text(["M1n"]).replace(" p4_hz=1e+06", "")
    with pytest.raises(study.StudyError, match="not understood"):
        study.parse_point(text, ["M1n"])


def test_point_with_an_unset_measure_fails():
    # ngspice 45 prints an error and an empty value when a measure found nothing
    text = point_text(["M1n"]).replace("p4_hz=1e+06", "p4_hz=")
    with pytest.raises(study.StudyError, match="not understood"):
        study.parse_point(text, ["M1n"])


def test_run_with_an_unset_measure_fails(monkeypatch, tmp_path):
    printed = "Error: &p4_hz: no such variable.\n" + point_text(["M1n"]).replace(
        "p4_hz=1e+06", "p4_hz=")
    monkeypatch.setattr(study.sim.subprocess, "run",
                        lambda *args, **kwargs: type("Done", (), {
                            "returncode": 0, "stdout": printed, "stderr": ""})())
    with pytest.raises(study.StudyError, match="no such variable"):
        study._ngspice("title\n.end\n", tmp_path)


def test_noise_line_without_a_value_fails():
    text = point_text(["M1n"]).replace("noise out=1.2e-04", "noise out")
    with pytest.raises(study.StudyError, match="not understood: 'noise out'"):
        study.parse_point(text, ["M1n"])


def test_settle_interpolates_in_either_direction():
    rising = [(1.0, 0.88, 1e-6), (1.1, 0.92, 2e-6)]
    falling = [(1.0, 0.92, 1e-6), (1.1, 0.88, 2e-6)]
    assert study.settle(rising) == (1.05, True, pytest.approx(1.5e-6))
    assert study.settle(falling) == (1.05, True, pytest.approx(1.5e-6))


def test_settle_without_a_crossing_takes_the_nearest_step():
    above, below = (0.5, 0.915, 1e-6), (0.6, 0.950, 2e-6)
    assert study.settle([above, below]) == (0.5, False, 1e-6)
    assert study.settle([below, above]) == (0.5, False, 1e-6)
    tie_low, tie_high = (0.5, 0.930, 1e-6), (0.6, 0.930, 2e-6)
    assert study.settle([tie_high, tie_low]) == (0.5, False, 1e-6)


def test_settle_on_a_step_exactly_at_the_target():
    flat = [(0.5, study.VMID_TARGET, 1e-6), (0.6, study.VMID_TARGET, 2e-6)]
    assert study.settle(flat) == (0.5, True, 1e-6)
    assert study.settle([(0.7, study.VMID_TARGET, 3e-6)]) == (0.7, True, 3e-6)
    assert study.settle([(0.7, study.VMID_TARGET + 1e-4, 3e-6)]) == (0.7, False, 3e-6)


def code_rows(stacks, reached=None):
    """Two lever steps a code; V_mid crosses the target at every code unless told."""
    rows = []
    for k, stack in enumerate(stacks):
        low = 0.88 if reached is None or reached[k] else 0.80
        rows += [(0.1 * k, 1.0, low, 3e-6, stack), (0.1 * k, 1.1, 0.92 if low == 0.88 else 0.85,
                                                    3e-6, stack)]
    return rows


def test_calibration_picks_the_stack_nearest_the_target_in_either_order():
    target = study.STACK_TARGET
    codes = (0.1, 0.2)
    below, above = target * 0.9, target * 1.05
    assert study.calibrate(code_rows([below, above]), codes, 2)[0] == 1
    assert study.calibrate(code_rows([above, below]), codes, 2)[0] == 0


def test_calibration_tie_goes_to_the_lower_code():
    stack = study.STACK_TARGET * 1.25
    assert study.calibrate(code_rows([stack, stack]), (0.1, 0.2), 2)[0] == 0
    assert study.calibrate(code_rows([stack, stack]), (0.2, 0.1), 2)[0] == 1


def test_calibration_prefers_codes_that_reach_the_midpoint():
    target = study.STACK_TARGET
    code, found = study.calibrate(code_rows([target, target * 1.5], reached=[False, True]),
                                  (0.1, 0.2), 2)
    assert code == 1 and found[0].reached is False


def test_calibration_with_steps_missing_fails():
    with pytest.raises(study.StudyError, match="printed 3 of 4"):
        study.calibrate(code_rows([1e-6, 1e-6])[:3], (0.1, 0.2), 2)


def device(vds=0.5, vdsat=0.1, vgs=0.4, vth=0.6, gm=2e-5, cgg=1e-13):
    return {"id": 1e-6, "vgs": vgs, "vth": vth, "vds": vds, "vdsat": vdsat, "gm": gm,
            "gds": 1e-7, "gmbs": 0.0, "cgg": cgg, "cgs": cgg / 2, "cgb": cgg / 4,
            "capbd": 1e-14, "capbs": 2e-14, "overlap": 0.0}


NAMES = tuple(d.name for d in core.circuit(core.CoreParams(shifter="preshift")).devices)


def result(devices=None, vmid=0.9, iq=2e-6, shifter="preshift", g4p=0.3):
    devices = devices or {n: device() for n in NAMES}
    loop = {k: 1e6 for k in study.LOOP}
    codes = [study.Code(0.62, 0.7, True, 1e-6)]
    return study.Result(shifter, "none", "tt", 0, codes, vmid, iq, 1e-4, devices, [],
                        {"g4p": g4p}, loop)


def test_headroom_picks_the_worst_in_either_order():
    a, b = device(0.30, 0.10), device(0.25, 0.10)
    assert result({"M1n": a, "M4n": b}).headroom()[1] == "M4n"
    assert result({"M4n": b, "M1n": a}).headroom()[1] == "M4n"


def test_headroom_just_under_four_thermal_voltages():
    devices = {n: device() for n in NAMES}
    devices["M4p"] = device(0.1 + study.HEADROOM - 0.001, 0.1)
    assert result(devices).checks()["headroom"] is False
    devices["M4p"] = device(0.1 + study.HEADROOM + 0.001, 0.1)
    assert result(devices).checks()["headroom"] is True


def test_vmid_window_edges():
    assert result(vmid=0.9295).checks()["vmid"] is True
    assert result(vmid=0.9305).checks()["vmid"] is False
    assert result(vmid=0.8695).checks()["vmid"] is False


def test_quiescent_current_edge():
    assert result(iq=5.99e-6).checks()["iq"] is True
    assert result(iq=6.01e-6).checks()["iq"] is False


def test_m4p_gate_edge():
    assert result(g4p=0.201).checks()["m4p_gate"] is True
    assert result(g4p=0.199).checks()["m4p_gate"] is False


def test_strong_inversion_is_seen():
    devices = {"M1n": device(vgs=0.61, vth=0.6)}
    assert result(devices).strong() == ["M1n"]


def test_strong_inversion_edges_of_both_types():
    assert result({"M1n": device(vgs=0.599, vth=0.6)}).strong() == []
    assert result({"M1n": device(vgs=0.6, vth=0.6)}).strong() == ["M1n"]
    assert result({"M1p": device(vgs=-0.999, vth=-1.0)}).strong() == []
    assert result({"M1p": device(vgs=-1.001, vth=-1.0)}).strong() == ["M1p"]
    assert result({"M3p": device(vgs=-1.2, vth=-1.0)}).strong() == []


def test_ugb_estimate_by_hand():
    # Every follower has its body on its source and a gain of 20 / (20 + 0.1 + 0.1).
    # G_m is 20 uS times that gain squared (P path) plus 20 uS times it (N path). vout
    # carries 2.5 pF, two 10 fF drain junctions, and the gates of M7n and M2n, each
    # C_gd + (C_gs + C_gb)(1 - A) = 25 + 75 (1 - A) fF.
    gain = 20 / 20.2
    gm = 20e-6 * gain ** 2 + 20e-6 * gain
    load = 2.5e-12 + 2 * 10e-15 + 2 * (25e-15 + 75e-15 * (1 - gain))
    assert result().ugb() == pytest.approx(gm / (2 * math.pi * load), rel=1e-9)
    assert result().ugb() == pytest.approx(2.439e6, rel=1e-3)


def test_pole_estimate_by_hand():
    # M2n with its body on its source: 10.2 uS over M1n's 100 fF, the follower's 10 fF
    # of C_gs and 5 fF of C_gb, its 10 fF drain junction and the load's 10 fF junction,
    # 10.2e-6 / (2 pi 135e-15) = 12.03 MHz
    devices = {n: device() for n in NAMES}
    devices["M2n"] = device(gm=1e-5, cgg=2e-14)
    devices["M1n"] = device(cgg=1e-13)
    assert result(devices).p5() == pytest.approx(12.025e6, rel=1e-3)
    # M2p with its well off the source: C_gs and the 20 fF source junction count,
    # 10.2e-6 / (2 pi (100 + 10 + 20 + 10) fF) = 11.60 MHz
    devices["M2p"] = device(gm=1e-5, cgg=2e-14)
    devices["M1p"] = device(cgg=1e-13)
    assert result(devices, shifter="body").p4() == pytest.approx(11.596e6, rel=1e-3)


def test_pole_ratio_edges():
    # a pole's inverse is linear in the driven gate's C_gg, which moves nothing else
    for name, gate in (("p5", "M1n"), ("p4", "M1p")):
        devices = {n: device() for n in NAMES}

        def pole(cgg):
            devices[gate] = device(cgg=cgg)
            return getattr(result(devices), name)()

        ugb = result(devices).ugb()
        low, high = 1e-13, 2e-13
        slope = (1 / pole(high) - 1 / pole(low)) / (high - low)
        edge = low + (1 / (study.POLE_RATIO * ugb) - 1 / pole(low)) / slope
        devices[gate] = device(cgg=edge * 0.999)
        assert result(devices).checks()[name] is True
        devices[gate] = device(cgg=edge * 1.001)
        assert result(devices).checks()[name] is False


def test_decks_put_the_candidate_below_the_bench_title():
    text = study.point_deck(study.params_for("body", "well"), "well", "sf", 1.25, 0.3)
    lines = text.splitlines()
    assert lines[0].startswith("OTA core study:") and lines[1].endswith(" sf")
    assert "Vlever vwp 0 1.25" in lines and "Vtrim vwn 0 0.3" in lines
    assert f"Vvbp vbp 0 {study.BIAS['vbp']}" in lines
    assert "set p4_out = xdut.gp" in lines and "set p4_in = xdut.n7" in lines
    direct = study.sweep_deck(study.params_for("direct", "none"), "none", "tt").splitlines()
    assert "Vlever vbp 0 0.3" in direct and f"Vtrim vbn 0 {study.BIAS['vbn']}" in direct
    assert ".csparam tfirst=0.635 tlast=0.635 step=1.0".replace(" step", " tstep") in direct
    assert not any(line.startswith("set p4") for line in direct)


def test_widened_m3p_keeps_its_finger():
    params = study.widened(core.CoreParams(), 4)
    assert params.m3p == core.Size(8.0, 0.18, 4) and params.m2p == core.CoreParams().m2p
    device = core.circuit(params).device("M3p")
    assert (device.w, device.nf) == (8.0, 4)


def test_length_lines_read_and_fail():
    text = "\n".join(f"length l={l} vgs_n=0.47 vsg_p=0.8" for l in (0.15, 0.18, 0.25, 0.35, 0.5, 1))
    assert study.parse_lengths(text)[0] == (0.15, 0.47, 0.8)
    with pytest.raises(study.StudyError, match="5 of 6"):
        study.parse_lengths("\n".join(text.splitlines()[:5]))
    with pytest.raises(study.StudyError, match="not understood"):
        study.parse_lengths(text + "\nlength l=2 vgs_n= vsg_p=0.9")


def test_the_block_package_imports_no_characterisation():
    # the block's folder holds parameters and schematics; study, sweep, servo, proof and
    # the mismatch runs live in sunlay.characterisation and import it, never the reverse
    import ast
    from pathlib import Path
    folder = Path(__file__).parent.parent / "sunlay" / "blocks" / "ota"
    for path in sorted(folder.glob("*.py")):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            names = ([node.module or ""] if isinstance(node, ast.ImportFrom)
                     else [a.name for a in node.names] if isinstance(node, ast.Import) else [])
            for name in names:
                assert not name.startswith(("sunlay.characterisation", "sunlay.analysis")), \
                    f"{path.name} imports {name}"
    assert sorted(p.name for p in folder.glob("*.py")) == ["__init__.py", "bias.py", "core.py",
                                                           "schematic.py"]
