"""The hand model's prediction for a sizing of the block, before its loop bench runs.

The code sweep finds the operating point at each corner, the code calibration would
pick is marked, and the model gives the gain, the unity-gain frequency, p4, p5 and I_Q
there, with the core study's conditions. A sizing other than the block's own is given
as device=W:L:fingers overrides.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from sunlay.analysis import hand
from sunlay.blocks.ota import bias, core
from sunlay.characterisation import study, sweep
from sunlay.blocks.ota.core import Size


def sizing(overrides):
    """The block's core with each device=W:L:fingers[:series] override applied."""
    changes = {}
    for item in overrides:
        try:
            name, value = item.split("=")
            w, l, nf, *series = value.split(":")
            if len(series) > 1:
                raise ValueError
            changes[name.lower()] = Size(float(w), float(l), int(nf), int(series[0]) if series else 1)
        except ValueError:
            raise ValueError(f"override not understood: {item!r}, give "
                             "device=W:L:fingers[:series]") from None
        if not isinstance(getattr(core.BLOCK_CORE, name.lower(), None), Size):
            raise ValueError(f"override names no device of the core: {name!r}")
    return replace(core.BLOCK_CORE, **changes)


def areas(items):
    """(core device, k) pairs from DEVICE:K words."""
    found = []
    for item in items:
        try:
            name, side = item.split(":")
            found.append((name, int(side)))
        except ValueError:
            raise ValueError(f"area not understood: {item!r}, give DEVICE:K") from None
    return tuple(found)


def size_options(parser):
    """The options that give a candidate's sizes in place of the block's own."""
    parser.add_argument("--set", nargs="*", default=[], metavar="DEVICE=W:L:NF[:SERIES]",
                        help="core devices in place of the block's own")
    parser.add_argument("--replica-area", nargs="*", default=None, metavar="DEVICE:K",
                        help="the replica's arrays, in place of the block's own")
    parser.add_argument("--irep-area", type=int, default=None)


def sizes(args):
    """(core parameters, bias parameters) of the candidate that the options give."""
    params = bias.BiasParams()
    if args.replica_area is not None:
        params = replace(params, replica_area=areas(args.replica_area))
    if args.irep_area is not None:
        params = replace(params, irep_area=args.irep_area)
    params.validate()
    return sizing(args.set), params


def predict(corner, params, folder, bias_params=bias.BiasParams()):
    block = bias.circuit(core_params=params, params=bias_params)
    codes = sweep.run(corner, folder, circuit=block)
    marked = sweep.pick([c.irep for c in codes], sweep.STACK_TARGET * sweep.IREP_SHARE)
    point = codes[marked]
    circuit = core.circuit(params)
    rows = {d.name: dict(point.devices[d.name], w=d.w) for d in circuit.devices}
    d = hand.checked(rows, names=[d.name for d in circuit.devices])
    study_checks, headroom, _, _ = sweep.core_checks(point, circuit)
    own = sweep.checks(point)
    if not 1 <= marked <= sweep.CODES - 2:
        own["code"] = False
    failed = [name for name, ok in {**own, **study_checks}.items() if not ok]
    return marked, point, d, headroom, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.analysis.predict")
    size_options(parser)
    parser.add_argument("--out", default="build/runs/predict")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        params, bias_params = sizes(args)
    except ValueError as error:
        parser.error(str(error))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {c: pool.submit(predict, c, params, Path(args.out) / c, bias_params)
                   for c in study.CORNERS}
    print(f"Written by python -m sunlay.analysis.predict {' '.join(argv or sys.argv[1:])}, "
          f"at {study._revision()}.\n")
    print("| corner | code | gain (dB) | UGB (MHz) | p4 (MHz) | p5 (MHz) | I_Q (uA) | V_mid (mV) "
          "| followers N, pre, P (uA) | stack (uA) | failed |")
    print("|" + "---|" * 11)
    for corner in study.CORNERS:
        marked, point, d, headroom, failed = futures[corner].result()
        print(f"| {corner} | {marked} | {hand.gain_db(d):.1f} | {hand.ugb(d) / 1e6:.2f} "
              f"| {hand.p4(d) / 1e6:.1f} | {hand.p5(d) / 1e6:.1f} | {point.iq * 1e6:.2f} "
              f"| {point.vmid * 1e3:.1f} | {point.i2n * 1e6:.2f}, {point.i7n * 1e6:.2f}, "
              f"{point.i2p * 1e6:.2f} | {point.istack * 1e6:.2f} | {', '.join(failed) or 'none'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
