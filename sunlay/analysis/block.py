"""The hand model held to the block's own benches at one corner.

The code sweep gives the main core's and the servo amplifier's operating point at the
code calibration picks. The loop, noise and swing benches run as signoff runs them, and
the model's gain, unity-gain frequency, output noise, I_Q and least swing gain are put
beside their figures.
"""

import argparse
import sys
from pathlib import Path

from sunlay import sim
from sunlay.analysis import hand, report
from sunlay.blocks.ota import bias, core
from sunlay.characterisation import study, sweep
from sunlay.checks import pending
from sunlay.circuit import spice_plain

BENCHES = Path(__file__).resolve().parents[2] / "benches"
GAIN_DB = 6.0
UGB_RATIO = 1.5
NOISE_SHARE = 0.30
IQ_SHARE = 0.01


def bench_deck(bench, corner, netlist, text=None):
    lines = (text or (BENCHES / bench).read_text()).splitlines()
    head = [lines[0], sim.models(corner), ".param vdd=1.8", f".include {Path(netlist).resolve()}"]
    return "\n".join(head + lines[1:]) + "\n"


def offset_deck(offset):
    """The sweep bench with the output held offset under V_mid by a source in the
    feedback path, as the swing bench holds it."""
    text = (BENCHES / "sweep.sp").read_text()
    text = text.replace("Xdut vout vout vcm", "Xdut vin vout vcm", 1)
    text = text.replace("Cload vout 0 2.5p", f"Cload vout 0 2.5p\nVm vin vout {offset}", 1)
    text = text.replace(".nodeset v(vout)=0.9", ".nodeset v(vin)=0.9", 1)
    return text


def rows(code, names):
    # the core's devices by their logical W, a device in series over its chains
    logical = {d.name: d for d in core.circuit(core.BLOCK_CORE).devices}
    logical.update({d.name: d for d in bias.circuit().devices if d.name not in logical})
    return {name: dict(code.devices[name], w=logical[name].w) for name in names}


def core_table(code):
    names = [d.name for d in core.circuit(core.BLOCK_CORE).devices]
    return hand.checked(rows(code, names), names=names)


ROW_KEYS = ("code", "gain", "ugb", "iq", "noise", "swing")


def misses(corner, rows_out):
    """(key, what was seen) of each row of the comparison, in ROW_KEYS' order, that misses."""
    if len(rows_out) != len(ROW_KEYS):
        raise ValueError(f"block: {len(rows_out)} rows compared, {len(ROW_KEYS)} expected")
    return [(f"sunlay:block:{corner}:{key}", f"{name}: hand {model:.4g}, bench {simulated:.4g}")
            for key, (name, model, simulated, ok) in zip(ROW_KEYS, rows_out) if not ok]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.analysis.block")
    parser.add_argument("--corner", default="tt", choices=study.CORNERS)
    parser.add_argument("--out", default="build/runs/block")
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    folder = Path(args.out) / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "gain_boosted_ota.spice"
    netlist.write_text(spice_plain(bias.circuit()))
    codes = sweep.run(args.corner, folder / "sweep")
    marked = sweep.pick([c.irep for c in codes], sweep.STACK_TARGET * sweep.IREP_SHARE)
    point = codes[marked]
    d = core_table(point)
    amp = rows(point, sweep.SERVO)
    measured = report.measure_coefficients(point.devices, core.BLOCK_CORE, folder / "device")
    circuit = core.circuit(core.BLOCK_CORE)
    block = bias.circuit()
    amp_areas = {name: block.device(name).w * block.device(name).l for name in sweep.SERVO}

    def run(bench, wanted, text=None):
        return sim.run(bench_deck(bench, args.corner, netlist, text), folder / bench.split(".")[0],
                       wanted)

    loop = run("loop.sp", ["code", "gain_db", "ugb_mhz", "pm_deg", "iq_ua", "vmid_mv"])
    noise = run("noise.sp", ["code", "out_uv"])
    swing = run("swing.sp", ["code", "gain_min_db", "offset_at_min_mv"])
    offset = swing["offset_at_min_mv"] / 1000
    text = sweep.adapt(offset_deck(offset), block)
    shifted = sweep.parse(sim.ngspice(bench_deck("sweep.sp", args.corner, netlist, text),
                                      folder / "swing_point"), sweep.units_read(block))
    swing_hand = hand.gain_db(core_table(shifted[marked]))
    noise_hand, shares = hand.block_noise(d, report.kinds(circuit), report.areas(circuit), measured,
                                          amp, amp_areas)
    rows_out = [
        ("calibrated code", marked, loop["code"], marked == loop["code"]),
        ("dc gain (dB)", hand.gain_db(d), loop["gain_db"], report.within(hand.gain_db(d), loop["gain_db"], GAIN_DB, "difference")),
        ("unity-gain frequency (MHz)", hand.ugb(d) / 1e6, loop["ugb_mhz"], report.within(hand.ugb(d) / 1e6, loop["ugb_mhz"], UGB_RATIO, "ratio")),
        ("I_Q, branches by hand (uA)", sweep.branch_sum(point) * 1e6, loop["iq_ua"], report.within(sweep.branch_sum(point) * 1e6, loop["iq_ua"], IQ_SHARE, "relative")),
        ("output noise (uV rms)", noise_hand * 1e6, noise["out_uv"], report.within(noise_hand * 1e6, noise["out_uv"], NOISE_SHARE, "relative")),
        (f"loop gain with vout {-offset * 1000:+.0f} mV from V_mid (dB)", swing_hand, swing["gain_min_db"], report.within(swing_hand, swing["gain_min_db"], GAIN_DB, "difference")),
    ]
    text = [f"Written by python -m sunlay.analysis.block {' '.join(argv or sys.argv[1:])}, at {study._revision()}.",
            f"\nHand model at {args.corner}, code {marked}, against the block's benches. Limits: gain and the "
            f"swing point within {GAIN_DB:g} dB, unity-gain frequency within {UGB_RATIO:g} times, noise within "
            f"{NOISE_SHARE * 100:g} %, I_Q within {IQ_SHARE * 100:g} %.\n",
            "| figure | hand | bench | verdict |", "|---|---|---|---|"]
    for name, model, simulated, ok in rows_out:
        shown = (lambda v: f"{v:.4g}") if not isinstance(model, int) else str
        text.append(f"| {name} | {shown(model)} | {shown(simulated)} | {'holds' if ok else 'MISS'} |")
    text += [f"\nServo crossing by hand {hand.servo_crossing(d, amp) / 1e3:.2f} kHz, lever "
             f"{hand.lever(d):.4f} V/V\n", "| share of the output noise power | % |", "|---|---|"]
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share >= 0.005:
            text.append(f"| {name} | {share * 100:.1f} |")
    text.append("\nProof at " + args.corner + ": " + ", ".join(
        f"{name.split(' (')[0]} {'holds' if ok else 'MISS'}" for name, _, _, ok in rows_out))
    sim.publish(text, args.report)
    return pending.status(misses(args.corner, rows_out))


if __name__ == "__main__":
    sys.exit(main())
