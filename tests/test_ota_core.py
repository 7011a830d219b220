import pytest

from sunlay.blocks.ota import core, study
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
    circuit = core.circuit(core.CoreParams())
    for name in ("M2n", "M2p", "M7n", "M4p"):
        device = circuit.device(name)
        assert device.net("b") == device.net("s"), name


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

def sweep_text(count=len(study.SERVO_RANGE), bad=None):
    lines = [f"sweep vbp={v} vmid={0.8 + 0.01 * k:.3f} iq=2e-06" for k, v in enumerate(study.SERVO_RANGE[:count])]
    if bad:
        lines.append(bad)
    return "\n".join(lines)


def test_sweep_read():
    rows = study.parse_sweep(sweep_text())
    assert len(rows) == len(study.SERVO_RANGE) and rows[0] == (study.SERVO_RANGE[0], 0.8, 2e-6)


def test_sweep_missing_step_fails():
    with pytest.raises(study.StudyError, match="printed 14 of 15"):
        study.parse_sweep(sweep_text(14))


def test_sweep_garbled_line_fails():
    with pytest.raises(study.StudyError, match="not understood"):
        study.parse_sweep(sweep_text(bad="sweep vbp=0.4 vmid=nan? iq=1"))


def point_text(names, drop=None, garble=None):
    lines = []
    for name in names:
        if name == drop:
            continue
        values = " ".join(f"{f}=1e-06" for f in study.FIELDS)
        lines.append(f"dev {name} {values}")
    lines.append("point vmid=0.9 iq=2e-06")
    lines.append("nodes " + " ".join(f"{n}=0.5" for n in study.NODES))
    lines.append("noise out=1.2e-04")
    if garble:
        lines.append(garble)
    return "\n".join(lines)


def test_point_read():
    devices, point, noise, nodes = study.parse_point(point_text(["M1n", "M1p"]), ["M1n", "M1p"])
    assert point == (0.9, 2e-6) and noise == 1.2e-4 and devices["M1p"]["gm"] == 1e-6
    assert nodes["g4p"] == 0.5


def test_point_missing_device_fails():
    with pytest.raises(study.StudyError, match="M1p"):
        study.parse_point(point_text(["M1n", "M1p"], drop="M1p"), ["M1n", "M1p"])


def test_point_garbled_device_line_fails():
    with pytest.raises(study.StudyError, match="not understood"):
        study.parse_point(point_text(["M1n"], garble="dev M1p id=1 vgs=x"), ["M1n"])


def test_point_without_noise_fails():
    text = point_text(["M1n"]).replace("noise out=1.2e-04", "")
    with pytest.raises(study.StudyError, match="noise"):
        study.parse_point(text, ["M1n"])


def test_nearest_step_either_order():
    above, below = (0.5, 0.915, 1e-6), (0.6, 0.880, 1e-6)
    assert study.nearest([above, below]) == above
    assert study.nearest([below, above]) == above
    tie_low, tie_high = (0.5, 0.910, 1e-6), (0.6, 0.890, 1e-6)
    assert study.nearest([tie_high, tie_low]) == tie_low


def result(devices, vmid=0.9, iq=2e-6):
    return study.Result("preshift", "tt", 0.7, vmid, iq, 1e-4, devices, [], {"g4p": 0.3})


def device(vds, vdsat, vgs=0.4, vth=0.6):
    return {"id": 1e-6, "vgs": vgs, "vth": vth, "vds": vds, "vdsat": vdsat,
            "gm": 2e-5, "gds": 1e-7, "cgg": 1e-13, "cdd": 1e-14}


def test_headroom_picks_the_worst_in_either_order():
    a, b = device(0.30, 0.10), device(0.25, 0.10)
    assert result({"M1n": a, "M4n": b}).headroom()[1] == "M4n"
    assert result({"M4n": b, "M1n": a}).headroom()[1] == "M4n"


def test_headroom_just_under_four_thermal_voltages():
    devices = {n: device(0.5, 0.1) for n in ("M1n", "M1p", "M4n", "M4p", "M2n", "M3n", "M2p", "M3p")}
    devices["M4p"] = device(0.1 + study.HEADROOM - 0.001, 0.1)
    assert result(devices).checks()["headroom"] is False
    devices["M4p"] = device(0.1 + study.HEADROOM + 0.001, 0.1)
    assert result(devices).checks()["headroom"] is True


def test_vmid_window_edges():
    devices = {n: device(0.5, 0.1) for n in ("M1n", "M1p", "M4n", "M4p", "M2n", "M3n", "M2p", "M3p")}
    assert result(devices, vmid=0.9295).checks()["vmid"] is True
    assert result(devices, vmid=0.9305).checks()["vmid"] is False
    assert result(devices, vmid=0.8695).checks()["vmid"] is False


def test_strong_inversion_is_seen():
    devices = {"M1n": device(0.5, 0.1, vgs=0.61, vth=0.6)}
    assert result(devices).strong() == ["M1n"]
