import math

import pytest

from sunlay.characterisation import servo, settling
from sunlay.checks import pending

STEP, BACK, STOP = settling.STEP_AT, settling.BACK_AT, settling.STOP


def wave(shape, points=20000):
    """A waveform of V_mid over the settle bench's window, up by 10 mV at STEP and back
    down at BACK, each step following shape(time since the step)."""
    times = [STOP * k / points for k in range(points + 1)]
    values = []
    for t in times:
        if t < STEP:
            values.append(0.9)
        elif t < BACK:
            values.append(0.91 - 0.01 * shape(t - STEP))
        else:
            values.append(0.90 + 0.01 * shape(t - BACK))
    return times, values


def test_first_order_step():
    tau = 20e-6
    times, values = wave(lambda t: math.exp(-t / tau))
    settle, overshoot, ratio = settling.step(times, values, STEP, BACK)
    # into 1 % after ln(100) time constants, to the sample
    assert settle == pytest.approx(tau * math.log(100), abs=2 * STOP / 20000)
    assert overshoot == pytest.approx(0, abs=1e-6) and ratio == 0


def ringing(decay, frequency=20e3):
    return lambda t: math.exp(-t / decay) * math.cos(2 * math.pi * frequency * t)


def test_decaying_sinusoid_peak_ratio_and_overshoot():
    decay = 30e-6
    times, values = wave(ringing(decay))
    settle, overshoot, ratio = settling.step(times, values, STEP, BACK)
    # consecutive peaks half a period apart: exp(-25 us / 30 us) = 0.435
    assert ratio == pytest.approx(math.exp(-25e-6 / decay), rel=0.02)
    # the first extreme lies where tan(w t) = -1 / (w tau), at 22.9 us
    omega = 2 * math.pi * 20e3
    first = (math.pi - math.atan(1 / (omega * decay))) / omega
    assert overshoot == pytest.approx(-100 * math.exp(-first / decay) * math.cos(omega * first),
                                      rel=0.01)
    assert settle < 200e-6


@pytest.mark.parametrize("band, settled", [(0.0101, True), (0.0099, False)])
def test_ringing_just_inside_and_past_the_band(band, settled):
    # a ring that stays 1 % of the step high at the window's end, measured with a band
    # just over and just under it
    times, values = wave(lambda t: 0.01 * math.cos(2 * math.pi * 20e3 * t))
    settle, _, _ = settling.step(times, values, STEP, BACK, band=band)
    assert (settle == 0) == settled


def test_sustained_oscillation():
    times, values = wave(lambda t: math.cos(2 * math.pi * 20e3 * t))
    settle, overshoot, ratio = settling.step(times, values, STEP, BACK)
    assert ratio == pytest.approx(1, rel=0.01)
    assert settle > 0.9 * (BACK - STEP)
    assert overshoot == pytest.approx(100, rel=0.01)


def test_figures_take_the_worse_step_of_each_signal():
    fast, slow = wave(lambda t: math.exp(-t / 5e-6)), wave(lambda t: math.exp(-t / 40e-6))
    found = settling.figures(fast[0], fast[1], slow[1])
    assert found["settle_vmid_us"] < found["settle_irep_us"]
    assert found["settle_irep_us"] == pytest.approx(40 * math.log(100), rel=0.02)
    swapped = settling.figures(fast[0], slow[1], fast[1])
    assert swapped["settle_vmid_us"] == pytest.approx(found["settle_irep_us"])


def wrdata(times, *signals):
    return "\n".join(" ".join(f"{t:.9e} {s[k]:.9e}" for s in signals)
                     for k, t in enumerate(times)) + "\n"


def test_wrdata_read():
    times, values = wave(lambda t: math.exp(-t / 20e-6), points=200)
    read_times, (vmid, irep) = settling.read_wrdata(wrdata(times, values, values), 2)
    assert len(read_times) == 201 and vmid[-1] == pytest.approx(values[-1])


@pytest.mark.parametrize("text, match", [
    ("", "too few"),
    ("0 0.9 0 1e-8\n1e-6 0.9\n", "2 values, not 4"),
    ("0 0.9 0 1e-8x\n", "not numbers"),
    ("0 0.9 1e-9 1e-8\n", "times differ"),
    ("1e-6 0.9 1e-6 1e-8\n0 0.9 0 1e-8\n", "does not rise"),
    ("0 nan 0 1e-8\n", "no number"),
])
def test_garbled_or_missing_waveform_fails(text, match):
    with pytest.raises(settling.SettleError, match=match):
        settling.read_wrdata(text, 2)


def test_a_step_that_moves_nothing_fails():
    times = [k * 1e-6 for k in range(1000)]
    with pytest.raises(settling.SettleError, match="moves nothing"):
        settling.step(times, [0.9] * 1000, STEP, BACK)


def test_hand_crossing():
    # 1 uS times 0.07 over 2 pi 1 pF is 11.14 kHz
    assert servo.hand_crossing(1e-6, 1e-12, lever=0.07) == pytest.approx(11141, rel=1e-3)
    assert servo.hand_crossing(2e-6, 1e-12, lever=0.07) == pytest.approx(2 * 11141, rel=1e-3)


def test_verdicts_at_their_edges():
    settle = {"settle_vmid_us": 199.9, "settle_irep_us": 10.0, "overshoot_pct": 0, "peak_ratio": 0.49}
    assert all(servo.verdicts(settle, (20, 1e4, 60.0)).values())
    assert not servo.verdicts(settle, (20, 1e4, 59.9))["pm"]
    assert servo.verdicts(settle, (-5, 0, 0))["pm"]
    assert not servo.verdicts(dict(settle, peak_ratio=0.5), (20, 1e4, 70))["ringing"]
    assert not servo.verdicts(dict(settle, settle_irep_us=200.0), (20, 1e4, 70))["settle"]


def start(**changes):
    figures = {"vmid_op": 0.9, "vwp_op": 1.1, "irep_op": 40e-9, "vmid_end": 0.9,
               "vwp_end": 1.1, "irep_end": 40e-9}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("changes, reached", [
    ({}, True), ({"vwp_end": 1.1109}, True), ({"vwp_end": 1.1111}, False),
    ({"irep_end": 39.61e-9}, True), ({"irep_end": 39.59e-9}, False),
    ({"vmid_end": 0.8911}, True), ({"vmid_end": 0.8909}, False),
])
def test_start_up_window(changes, reached):
    assert servo.started(start(**changes)) is reached


SWEEP = """Marked code at each corner

| corner | code | V_mid (mV) |
|---|---|---|
| tt | 4 | 904.0 |
| ss | 5 | 902.7 |
| ff | 3 | 905.6 |
| fs | 6 | 903.5 |
| sf | 2 | 905.1 |
"""


def test_marked_codes_read_and_missing():
    assert servo.marked_codes(SWEEP) == {"tt": 4, "ss": 5, "ff": 3, "fs": 6, "sf": 2}
    with pytest.raises(servo.ServoError, match="no code at fs"):
        servo.marked_codes(SWEEP.replace("| fs | 6 |", "| fs | x |"))


def test_loop_lines_read_and_missing():
    text = ("point vwp=1.1 vmid=0.904 gm_pair=9.5e-07 c_vwp=9.1e-13\n"
            "servo dc_db=21.4 fc=14240 pm=94.8\nmain dc_db=102.3 ugb=2.68e6 pm=79.7\n")
    servo_figures, main_figures, point = servo.parse_loops(text)
    assert servo_figures == (21.4, 14240, 94.8) and main_figures[1] == 2.68e6 and point[2] == 9.5e-7
    with pytest.raises(servo.ServoError, match="no main line"):
        servo.parse_loops(text.replace("main dc_db", "other dc_db"))
    with pytest.raises(servo.ServoError, match="not understood"):
        servo.parse_loops(text.replace("fc=14240", "fc=14x"))


def test_probe_copy_splits_the_servo_output():
    probe = servo.probe_circuit()
    assert probe.ports[-2:] == ["vwpa", "vwp"]
    assert probe.device("Ms2").net("d") == "vwpa" and probe.device("Ms4").net("d") == "vwpa"
    assert probe.device("Mcvwp").net("g") == "vwp"


def test_a_waveform_still_moving_before_the_step_fails():
    times, values = wave(lambda t: math.exp(-t / 20e-6))
    # a drift of 2 % of the step over the 50 us before it
    drifting = [v + (0.0002 * (t - (STEP - settling.STILL)) / settling.STILL
                     if STEP - settling.STILL <= t < STEP else 0.0) for t, v in zip(times, values)]
    with pytest.raises(settling.SettleError, match="before the step"):
        settling.step(times, drifting, STEP, BACK)


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """servo.main at tt with runs made up: every limit holds unless a test changes one."""
    report = tmp_path / "sweep.txt"
    report.write_text(SWEEP)
    monkeypatch.setattr(servo, "SWEEP_REPORT", report)
    point = (1.1, 0.9, 1e-6, 1e-12)
    crossing = servo.hand_crossing(point[2], point[3])
    made = {"settle": {"settle_vmid_us": 50.0, "settle_irep_us": 60.0, "overshoot_pct": 1.0,
                       "peak_ratio": 0.1}, "servo": (20.0, crossing, 70.0), "start": start()}
    monkeypatch.setattr(servo, "run_code", lambda corner, code, out: (
        made["settle"], (made["servo"], (100.0, 3e6, 75.0), point)))
    monkeypatch.setattr(servo, "run_start", lambda corner, code, s, out: dict(made["start"],
                                                                              vwp_held=s[2]))
    rows = tmp_path / "pending"
    rows.write_text("sunlay:other   a row for the test\n")
    monkeypatch.setattr(pending, "PENDING", rows)
    return made, rows


def test_a_servo_that_holds_every_limit_passes(stubbed, capsys):
    assert servo.main(["--corners", "tt", "--jobs", "1"]) == 0
    assert "MISS" not in capsys.readouterr().err


@pytest.mark.parametrize("change, key", [
    ({"settle": {"settle_vmid_us": 200.0, "settle_irep_us": 60.0, "overshoot_pct": 1.0,
                 "peak_ratio": 0.1}}, "sunlay:servo:tt:code0:settle"),
    ({"start": start(vwp_end=1.2)}, "sunlay:servo:tt:start-free"),
])
def test_a_servo_miss_fails_the_run_unless_listed(stubbed, capsys, change, key):
    made, rows = stubbed
    made.update(change)
    assert servo.main(["--corners", "tt", "--jobs", "1"]) == 1
    assert f"MISS {key}" in capsys.readouterr().err
    rows.write_text("\n".join(f"{k}   a row for the test" for k in (
        key, "sunlay:servo:tt:code4:settle", "sunlay:servo:tt:code7:settle",
        "sunlay:servo:tt:start-vdd", "sunlay:servo:tt:start-low")) + "\n")
    assert servo.main(["--corners", "tt", "--jobs", "1"]) == 0
    assert f"listed miss {key}" in capsys.readouterr().err


def test_a_crossing_far_from_the_hand_value_fails_the_run(stubbed, capsys):
    made, _ = stubbed
    made["servo"] = (20.0, made["servo"][1] * 3, 70.0)
    assert servo.main(["--corners", "tt", "--jobs", "1"]) == 1
    assert "MISS sunlay:servo:tt:hand-crossing" in capsys.readouterr().err
