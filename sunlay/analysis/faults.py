"""The hand model's prediction of the block's two faults, at each corner's marked code.

The code sweep runs on the clean block and on a copy whose main-core M5p is
diode-connected. Calibration reads the replica, which neither fault touches, so both
faulted blocks keep the clean block's code and vwp. The model then gives the faulted
gain from the faulted operating point with the P booster's gain taken as none, and the
faulted I_Q from the clean operating point with M3p four times wider.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sunlay import sim
from sunlay.analysis import hand, predict as candidate, report
from sunlay.blocks.ota import bias, core
from sunlay.characterisation import study, sweep
from sunlay.circuit import Circuit


def diode_m5p_block(params=bias.BiasParams(), core_params=core.BLOCK_CORE):
    """The block with its main core's M5p diode-connected, for the prediction only."""
    block = bias.circuit(core_params=core_params, params=params)
    faulted = Circuit(block.name, ports=list(block.ports))
    for d in block.devices:
        faulted.add_copy(d, **({"g": d.net("d")} if d.name == "M5p" else {}))
    return faulted


def table(code, core_params=core.BLOCK_CORE):
    circuit = core.circuit(core_params)
    rows = {d.name: dict(code.devices[d.name], w=d.w) for d in circuit.devices}
    return hand.checked(rows, names=[d.name for d in circuit.devices])


def predict(corner, folder, params=bias.BiasParams(), core_params=core.BLOCK_CORE):
    clean = sweep.run(corner, Path(folder) / "clean",
                      circuit=bias.circuit(core_params=core_params, params=params))
    marked = sweep.pick([c.irep for c in clean], sweep.STACK_TARGET * sweep.IREP_SHARE)
    d = table(clean[marked], core_params)
    iq = hand.iq_with_wide_m3p(d, clean[marked].iq, report.M3P_SCALE)
    # the faulted sweep can find no proven point at some code, and then only its gain is lost
    try:
        faulted = sweep.run(corner, Path(folder) / "m5p_diode",
                            circuit=diode_m5p_block(params, core_params))
    except sweep.SweepError as error:
        return marked, None, hand.gain_db(d), str(error), clean[marked].iq, iq
    faulted_code = sweep.pick([c.irep for c in faulted], sweep.STACK_TARGET * sweep.IREP_SHARE)
    gain = hand.gain_db(report.without_booster(table(faulted[faulted_code], core_params)))
    return marked, faulted_code, hand.gain_db(d), gain, clean[marked].iq, iq


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.analysis.faults")
    parser.add_argument("--out", default="build/runs/faults")
    parser.add_argument("--jobs", type=int, default=2)
    candidate.size_options(parser)
    parser.add_argument("--report")
    args = parser.parse_args(argv)
    try:
        core_params, params = candidate.sizes(args)
    except ValueError as error:
        parser.error(str(error))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {c: pool.submit(predict, c, Path(args.out) / c, params, core_params)
                   for c in study.CORNERS}
    lines = [f"Written by python -m sunlay.analysis.faults {' '.join(argv or sys.argv[1:])}, "
             f"at {study._revision()}.", "",
             "| corner | code clean / M5p diode | gain clean (dB) | gain M5p diode (dB) "
             "| I_Q clean (uA) | I_Q M3p x4 (uA) |", "|---|---|---|---|---|---|"]
    failures = []
    for corner in study.CORNERS:
        marked, faulted, gain, faulted_gain, iq, wide = futures[corner].result()
        shown = f"{faulted_gain:.1f}" if faulted is not None else "no proven point"
        lines.append(f"| {corner} | {marked} / {faulted if faulted is not None else '-'} | {gain:.1f} "
                     f"| {shown} | {iq * 1e6:.2f} | {wide * 1e6:.2f} |")
        if faulted is None:
            failures.append(f"{corner}, M5p diode: {faulted_gain}")
    sim.publish(lines + [""] * bool(failures) + failures, args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
