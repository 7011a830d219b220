"""Hand model of the OTA core, the reference paper's equations (1) to (18) evaluated from
one ngspice operating point.

Each function returns one quantity from the device table (g_m, g_mb, g_ds and the
capacitances of every device). Where our core differs from the paper's, the equation is
extended and the change is said beside it. The noise sum refers every device's drain
noise current to the output through its own gain, with thermal and flicker coefficients
measured once per device type on a single device.
"""

import cmath
import math

LOAD = 2.5e-12
Q = 1.602176634e-19
# w in um, overlap in F/m a side; the rest as ngspice prints them, whose capacitances
# leave out the gate overlaps
FIELDS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgb", "capbd", "capbs", "w", "overlap")
DEVICES = ("M1p", "M4p", "M4n", "M1n", "M5p", "M5n", "M6n", "M6p", "M2n", "M3n",
           "M7n", "M8n", "M2p", "M3p")
NOISE_BAND = (1.0, 10e6)
# follower stages (device, load, body on its source) from vin to M1p's and to M1n's gate
P_PATH = (("M7n", "M8n", True), ("M2p", "M3p", False))
N_PATH = (("M2n", "M3n", False),)


class HandError(ValueError):
    """A device table that the model cannot use."""


def checked(devices, names=DEVICES, fields=FIELDS):
    """The table with every value as a float; a missing device or field, or a value that is
    no finite number, fails with its name."""
    table = {}
    for name in names:
        if name not in devices:
            raise HandError(f"device table: no device {name}")
        row = {}
        for field in fields:
            if field not in devices[name]:
                raise HandError(f"device table: {name} has no {field}")
            try:
                value = float(devices[name][field])
            except (TypeError, ValueError):
                raise HandError(f"device table: {name} {field} is not a number: "
                                f"{devices[name][field]!r}") from None
            if not math.isfinite(value):
                raise HandError(f"device table: {name} {field} is not a number: {value}")
            row[field] = value
        table[name] = row
    return table


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def ro(d, name):
    return 1 / d[name]["gds"]


def cap(d, name, field):
    return abs(d[name][field])


def ov(d, name):
    """Gate overlap of one side, source or drain, F."""
    return d[name]["overlap"] * d[name]["w"] * 1e-6


def miller(d, device, cascode):
    """1 plus the gain from a stack device's gate to its drain at the follower poles,
    where the booster no longer holds the cascode's source."""
    return 1 + d[device]["gm"] / (d[cascode]["gm"] + d[cascode]["gmbs"])


def stack_gate(d, device, cascode):
    """Capacitance of a stack device's gate, its overlaps included."""
    return cap(d, device, "cgg") + ov(d, device) * (1 + miller(d, device, cascode))


def follower_gain(d, follower, load, body_on_source):
    # (3), (4) The body effect counts where the well is not on the follower's source, and
    # the follower's own g_ds joins the load's
    gmb = 0.0 if body_on_source else d[follower]["gmbs"]
    gm = d[follower]["gm"]
    return gm / (gm + gmb + d[follower]["gds"] + d[load]["gds"])


def path_gain(d, stages):
    gain = 1.0
    for follower, load, body_on_source in stages:
        gain *= follower_gain(d, follower, load, body_on_source)
    return gain


def av1(d, path=P_PATH):
    # (3) Our P path is two followers, the pre-shifter M7n (body on n7) and then M2p
    # (well on vwp), so its gain is the product of theirs
    return path_gain(d, path)


def av2(d, path=N_PATH):
    # (4) M2n's p-well sits on vwn, not on its source
    return path_gain(d, path)


def transconductance(d, p_path=P_PATH, n_path=N_PATH):
    # (2)
    return d["M1p"]["gm"] * av1(d, p_path) + d["M1n"]["gm"] * av2(d, n_path)


def boost_p(d):
    return d["M5p"]["gm"] * parallel(ro(d, "M5p"), ro(d, "M5n"))


def boost_n(d):
    return d["M6n"]["gm"] * parallel(ro(d, "M6n"), ro(d, "M6p"))


def r_up(d):
    # (6) with the (1 + A) of the booster and the two r_o in series; M4p's well is on
    # its source, so it has no body effect
    r1, r4 = ro(d, "M1p"), ro(d, "M4p")
    return r1 + r4 + r1 * r4 * d["M4p"]["gm"] * (1 + boost_p(d))


def r_down(d):
    # (7) as (6), and M4n's body on vss adds its g_mb
    r1, r4 = ro(d, "M1n"), ro(d, "M4n")
    return r1 + r4 + r1 * r4 * (d["M4n"]["gm"] * (1 + boost_n(d)) + d["M4n"]["gmbs"])


def r_out(d):
    # (5)
    return parallel(r_up(d), r_down(d))


def gain(d):
    # (1)
    return transconductance(d) * r_out(d)


def gain_db(d):
    return 20 * math.log10(gain(d))


def input_cap(d, follower, load, body_on_source):
    """A follower's gate seen from its input, C_gd + C_gs (1 - A) + C_gb."""
    gs, gb = cap(d, follower, "cgs"), cap(d, follower, "cgb")
    gd = max(cap(d, follower, "cgg") - gs - gb, 0.0) + ov(d, follower)
    gs += ov(d, follower)
    if body_on_source:
        return gd + (gs + gb) * (1 - follower_gain(d, follower, load, True))
    return gd + gb + gs * (1 - follower_gain(d, follower, load, False))


def c_out(d, inputs=(P_PATH[0], N_PATH[0]), gates=()):
    # In unity feedback vout also carries the input, the gates of the first followers
    # (and of a stack device driven from vin, given as gates with its cascode)
    junctions = cap(d, "M4n", "capbd") + cap(d, "M4p", "capbd") + ov(d, "M4n") + ov(d, "M4p")
    loads = sum(input_cap(d, *stage) for stage in inputs)
    loads += sum(stack_gate(d, device, cascode) for device, cascode in gates)
    return LOAD + junctions + loads


def p1(d):
    # (8)
    return 1 / (2 * math.pi * r_out(d) * c_out(d))


def ugb(d, p_path=P_PATH, n_path=N_PATH, inputs=(P_PATH[0], N_PATH[0]), gates=()):
    # (9)
    return transconductance(d, p_path, n_path) / (2 * math.pi * c_out(d, inputs, gates))


def gm4p_boosted(d):
    # (14)
    return d["M4p"]["gm"] * boost_p(d)


def gm4n_boosted(d):
    # (15)
    return d["M4n"]["gm"] * boost_n(d)


def r_cp(d, load=None):
    # (12) Above p1 the load's impedance stands in for R_down, and near the unity-gain
    # frequency it is far below r_o4p, so the form with load=0 gives the pole
    r4 = ro(d, "M4p")
    load = r_down(d) if load is None else load
    return parallel(ro(d, "M1p"), (r4 + load) / (1 + gm4p_boosted(d) * r4))


def r_cn(d, load=None):
    # (13) as (12)
    r4 = ro(d, "M4n")
    load = r_up(d) if load is None else load
    return parallel(ro(d, "M1n"), (r4 + load) / (1 + gm4n_boosted(d) * r4))


def c_cp(d):
    return (cap(d, "M1p", "capbd") + ov(d, "M1p") + cap(d, "M4p", "cgs") + ov(d, "M4p")
            + cap(d, "M5p", "cgg") + 2 * ov(d, "M5p"))


def c_cn(d):
    return (cap(d, "M1n", "capbd") + ov(d, "M1n") + cap(d, "M4n", "cgs") + ov(d, "M4n")
            + cap(d, "M4n", "capbs") + cap(d, "M6n", "cgg") + 2 * ov(d, "M6n"))


def p2(d):
    # (10) with the output at ac ground; the booster's gain is taken as none up there,
    # which puts the pole lowest
    return (1 / ro(d, "M1p") + d["M4p"]["gm"]) / (2 * math.pi * c_cp(d))


def p3(d):
    # (11) as (10), with M4n's g_mb
    return (1 / ro(d, "M1n") + d["M4n"]["gm"] + d["M4n"]["gmbs"]) / (2 * math.pi * c_cn(d))


def follower_pole(d, follower, load, gate, cascode, body_on_source=False):
    """A follower's pole, its conductance over the capacitance on its source. That is the
    driven gate with its overlaps, the follower's own C_gs and overlap, its junction on
    that node and the load's drain junction and overlap. With the well off the source
    g_mb adds to the conductance and the source junction sits on the node; with the well
    on the source C_gb and the drain junction do."""
    conductance = d[follower]["gm"] + d[follower]["gds"] + d[load]["gds"]
    own = cap(d, follower, "cgs") + ov(d, follower)
    if body_on_source:
        own += cap(d, follower, "cgb") + cap(d, follower, "capbd")
    else:
        conductance += d[follower]["gmbs"]
        own += cap(d, follower, "capbs")
    total = stack_gate(d, gate, cascode) + own + cap(d, load, "capbd") + ov(d, load)
    return conductance / (2 * math.pi * total)


def p4(d):
    # (17) with M2p's g_mb and g_ds, its well being on vwp
    return follower_pole(d, "M2p", "M3p", "M1p", "M4p")


def p4_n7(d):
    # the pre-shifter's output n7 is a second pole on the P side, driving M2p's gate
    conductance = d["M7n"]["gm"] + d["M7n"]["gds"] + d["M8n"]["gds"]
    total = (input_cap(d, "M2p", "M3p", False) + cap(d, "M7n", "cgs") + cap(d, "M7n", "cgb")
             + ov(d, "M7n") + cap(d, "M7n", "capbd") + cap(d, "M8n", "capbd") + ov(d, "M8n"))
    return conductance / (2 * math.pi * total)


def p5(d):
    # (18) with M2n's g_mb and g_ds, its p-well being on vwn
    return follower_pole(d, "M2n", "M3n", "M1n", "M4n")


def loop(d, frequency):
    """Loop gain in unity feedback at one frequency, each half of G_m behind its own
    poles, the sign of the inverting stage taken out."""
    s = 1j * frequency
    upper = d["M1p"]["gm"] * av1(d) / ((1 + s / p4(d)) * (1 + s / p4_n7(d)) * (1 + s / p2(d)))
    lower = d["M1n"]["gm"] * av2(d) / ((1 + s / p5(d)) * (1 + s / p3(d)))
    return (upper + lower) * r_out(d) / (1 + s / p1(d))


def crossing(d):
    """The frequency where the loop gain falls to one, by bisection on a log scale."""
    low, high = p1(d), 100 * ugb(d)
    if abs(loop(d, low)) < 1 or abs(loop(d, high)) > 1:
        raise HandError("loop gain does not cross unity between p1 and 100 UGB")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(d, middle)) > 1 else (low, middle)
    return math.sqrt(low * high)


def phase_margin(d):
    """180 degrees plus the phase of the loop gain at its crossing, the inversion of the
    stage taken out. A stable loop lies between -180 and 0 degrees there."""
    phase = math.degrees(cmath.phase(loop(d, crossing(d))))
    return 180 + (phase - 360 if phase > 0 else phase)


# noise


def thermal(d, name, ratio):
    """Drain noise current density (A^2/Hz) of one device, a measured ratio times 2 q I_D."""
    return ratio * 2 * Q * abs(d[name]["id"])


def flicker(d, name, coefficient, area):
    """Flicker density at 1 Hz (A^2/Hz), g_m squared times the gate-referred K / (W L) of
    its type."""
    return coefficient / area * d[name]["gm"] ** 2


def noise_gains(d):
    """Transconductance from each device's drain noise current to the output current,
    over G_m, so that a noise current times this over G_m is referred to the input."""
    gn = d["M2n"]["gm"] + d["M2n"]["gmbs"] + d["M2n"]["gds"] + d["M3n"]["gds"]
    gp = d["M2p"]["gm"] + d["M2p"]["gmbs"] + d["M2p"]["gds"] + d["M3p"]["gds"]
    n7 = d["M7n"]["gm"] + d["M7n"]["gds"] + d["M8n"]["gds"]
    a2p = follower_gain(d, "M2p", "M3p", False)
    to_gn = d["M1n"]["gm"] / gn
    to_gp = d["M1p"]["gm"] / gp
    to_n7 = d["M1p"]["gm"] * a2p / n7
    # cascodes and boosters move the stack current only through r_o1 of their side
    cascode_p = 1 / (1 + gm4p_boosted(d) * ro(d, "M1p"))
    cascode_n = 1 / (1 + gm4n_boosted(d) * ro(d, "M1n"))
    booster_p = 1 / (d["M5p"]["gm"] * ro(d, "M1p"))
    booster_n = 1 / (d["M6n"]["gm"] * ro(d, "M1n"))
    return {"M1n": 1.0, "M1p": 1.0, "M2n": to_gn, "M3n": to_gn, "M2p": to_gp, "M3p": to_gp,
            "M7n": to_n7, "M8n": to_n7, "M4p": cascode_p, "M4n": cascode_n,
            "M5p": booster_p, "M5n": booster_p, "M6n": booster_n, "M6p": booster_n}


def grid(low=NOISE_BAND[0], high=NOISE_BAND[1], per_decade=200):
    count = round(math.log10(high / low) * per_decade)
    return [low * (high / low) ** (k / count) for k in range(count + 1)]


def integral(values, frequencies):
    return sum((values[k] + values[k + 1]) / 2 * (frequencies[k + 1] - frequencies[k])
               for k in range(len(values) - 1))


def closed_loop(d, frequencies):
    """|L / (1 + L)|^2 in unity feedback, from the loop gain of the model."""
    result = []
    for f in frequencies:
        value = loop(d, f)
        result.append(abs(value / (1 + value)) ** 2)
    return result


def noise(d, kinds, areas, coefficients):
    """Output noise in unity feedback (V rms) over 1 Hz to 10 MHz, and each device's share
    of its power. kinds maps a device to 'n' or 'p' and areas to its W L (um^2).
    coefficients holds for each type the thermal ratio, the flicker coefficient and the
    flicker exponent."""
    gm = transconductance(d)
    frequencies = grid()
    response = closed_loop(d, frequencies)
    powers = {}
    for name, weight in noise_gains(d).items():
        ratio, coefficient, exponent = coefficients[kinds[name]]
        white = thermal(d, name, ratio)
        pink = flicker(d, name, coefficient, areas[name])
        density = [(weight / gm) ** 2 * (white + pink / f ** exponent) * h
                   for f, h in zip(frequencies, response)]
        powers[name] = integral(density, frequencies)
    total = sum(powers.values())
    return math.sqrt(total), {name: power / total for name, power in powers.items()}


def input_density(d, kinds, areas, coefficients, frequency):
    """The core's noise referred to its input (V^2/Hz) at one frequency, before the loop."""
    gm = transconductance(d)
    total = 0.0
    for name, weight in noise_gains(d).items():
        ratio, coefficient, exponent = coefficients[kinds[name]]
        current = thermal(d, name, ratio) + flicker(d, name, coefficient, areas[name]) / frequency ** exponent
        total += (weight / gm) ** 2 * current
    return total


def lever(d):
    """V_mid's move for a volt of vwp. Raising M2p's well lifts its source by g_mb over the
    node's conductance, and M1p's gate with it, which moves V_mid by g_m1p over G_m."""
    node = d["M2p"]["gm"] + d["M2p"]["gmbs"] + d["M2p"]["gds"] + d["M3p"]["gds"]
    return d["M2p"]["gmbs"] / node * d["M1p"]["gm"] / transconductance(d)


def amplifier_density(amp, coefficients, areas, frequency):
    """The servo amplifier's noise referred to its input (V^2/Hz): both pair devices and
    both mirror devices, each over the pair's g_m."""
    gm = amp["Ms1"]["gm"]
    total = 0.0
    for name, kind in (("Ms1", "n"), ("Ms2", "n"), ("Ms3", "p"), ("Ms4", "p")):
        ratio, coefficient, exponent = coefficients[kind]
        current = (thermal(amp, name, ratio)
                   + flicker(amp, name, coefficient, areas[name]) / frequency ** exponent)
        total += current / gm ** 2
    return total


def servo_crossing(d, amp):
    """The servo's crossing: the pair's g_m times the lever over the capacitance on vwp."""
    capacitance = cap(amp, "Mcvwp", "cgg") + 2 * ov(amp, "Mcvwp")
    return amp["Ms1"]["gm"] * lever(d) / (2 * math.pi * capacitance)


def block_noise(d, kinds, areas, coefficients, amp, amp_areas, replica=8):
    """Output noise of the block (V rms) with its shares: the core as in noise(), and
    what the servo writes onto vwp. Within the servo's bandwidth it holds the replica's
    midpoint on vcm, so the replica's input noise, which is replica times the core's,
    and the amplifier's reach the core's output as they are. The ladder's noise reaches
    both cores alike and cancels there, and above the servo's crossing the MOS
    capacitors on the taps have filtered it, so it is left out."""
    frequencies = grid()
    response = closed_loop(d, frequencies)
    crossing = servo_crossing(d, amp)
    core_total, shares = noise(d, kinds, areas, coefficients)
    core_power = core_total ** 2
    passed = [1 / (1 + (f / crossing) ** 2) * h for f, h in zip(frequencies, response)]
    replica_power = integral([replica * input_density(d, kinds, areas, coefficients, f) * g
                              for f, g in zip(frequencies, passed)], frequencies)
    amp_power = integral([amplifier_density(amp, coefficients, amp_areas, f) * g
                          for f, g in zip(frequencies, passed)], frequencies)
    total = core_power + replica_power + amp_power
    result = {name: share * core_power / total for name, share in shares.items()}
    result["replica through the servo"] = replica_power / total
    result["servo amplifier"] = amp_power / total
    return math.sqrt(total), result


# fault predictions


def stack_with_wide_m3p(d, scale):
    """Stack current and input shift in unity feedback after the main core's M3p grows
    scale times, with the code and vwp held. M3p's current grows scale times, so M2p's
    source rises by ln(scale) I_D / g_m and M1p's gate with it; vin then moves until the
    two halves of the stack carry one current again."""
    rise = math.log(scale) * abs(d["M2p"]["id"]) / d["M2p"]["gm"]
    slope_n = d["M1n"]["gm"] / abs(d["M1n"]["id"])
    slope_p = d["M1p"]["gm"] / abs(d["M1p"]["id"])
    shift = -slope_p * rise / (slope_n * av2(d) + slope_p * av1(d))
    stack = abs(d["M1n"]["id"]) * math.exp(slope_n * av2(d) * shift)
    return stack, shift


def iq_with_wide_m3p(d, iq, scale):
    """I_Q after the main core's M3p grows scale times: the extra follower current, and the
    change of the stack."""
    stack, _ = stack_with_wide_m3p(d, scale)
    return iq + (scale - 1) * abs(d["M3p"]["id"]) + stack - abs(d["M1n"]["id"])


# figure of merit


def figure_of_merit(ugb_mhz, load_pf, iq_ua):
    # (21) of the reference paper, MHz pF / mA
    return ugb_mhz * load_pf / (iq_ua / 1000)
