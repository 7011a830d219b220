"""Writes the layout and schematic netlist of every test instance into build/."""

import argparse
import sys
from pathlib import Path

from sunlay import circuit as netlists
from sunlay.blocks.ota import bias
from sunlay.primitives import cascode, mim, mirror, moscap, pair, resistor
from sunlay.primitives.guarded import guard, guarded_mos
from sunlay.primitives.isolated import guarded_isolated
from sunlay.primitives.mos import MosParams


def guarded_mirror(params, name):
    source = "vss" if params.kind == "n" else "vdd"
    circuit = mirror.circuit(params, name, source)
    return circuit, guard(circuit, mirror.spec(params, source), source, tie=source)


# parameters of the passive test instances, which the hand comparison reads too
PASSIVES = {
    "resistor_l10_x12": resistor.ResistorParams(
        10.0, 12, (("lo", 0), ("t4", 4), ("t7", 7), ("hi", 12)), "vss"),
    "moscap_n_a100": moscap.MoscapParams("nfet_01v8", 100.0),
    "moscap_p_a100": moscap.MoscapParams("pfet_01v8", 100.0),
    "mim_1000f_r1p5": mim.MimParams(1000.0, 1.5),
}

# test instances of the primitives, as signoff/primitives.toml lists them
PRIMITIVES = {
    "mos_n_w4_l1_f4": lambda name: guarded_mos(MosParams("nfet_01v8", 4.0, 1.0, 4), name),
    "mos_p_w4_l1_f4": lambda name: guarded_mos(MosParams("pfet_01v8", 4.0, 1.0, 4), name),
    "mos_n_w10_l0p5_f2": lambda name: guarded_mos(MosParams("nfet_01v8", 10.0, 0.5, 2), name),
    "mos_p_w3_l0p15_f3": lambda name: guarded_mos(MosParams("pfet_01v8", 3.0, 0.15, 3), name),
    "mos_n_w4_l1_f4_pwell": lambda name: guarded_isolated(MosParams("nfet_01v8", 4.0, 1.0, 4), name),
    "mirror_n_1x4": lambda name: guarded_mirror(mirror.MirrorParams("nfet_01v8", 1.0, 1.0, 4), name),
    "mirror_p_1x2": lambda name: guarded_mirror(mirror.MirrorParams("pfet_01v8", 1.0, 1.0, 2), name),
    "pair_n_w2_l1_f4_abba": lambda name: pair.draw(pair.PairParams("nfet_01v8", 2.0, 1.0, 4), name),
    "pair_n_w2_l1_f4_abba_baab": lambda name: pair.draw(
        pair.PairParams("nfet_01v8", 2.0, 1.0, 4, "abba_baab"), name),
    "cascode_n_w2_l1_l0p5": lambda name: cascode.draw(
        cascode.CascodeParams("nfet_01v8", 2.0, 1.0, 0.5, 2), name),
    "cascode_p_w2_l1_l0p5": lambda name: cascode.draw(
        cascode.CascodeParams("pfet_01v8", 2.0, 1.0, 0.5, 2), name),
    "cascode_p_w2_l1_l0p5_wells": lambda name: cascode.draw(
        cascode.CascodeParams("pfet_01v8", 2.0, 1.0, 0.5, 2, form="separate"), name),
    "cascode_n_w2_l1_l0p5_wells": lambda name: cascode.draw(
        cascode.CascodeParams("nfet_01v8", 2.0, 1.0, 0.5, 2, form="separate"), name),
    "resistor_l10_x12": lambda name: resistor.draw(PASSIVES[name], name),
    "moscap_n_a100": lambda name: moscap.draw(PASSIVES[name], name),
    "moscap_p_a100": lambda name: moscap.draw(PASSIVES[name], name),
    "mim_1000f_r1p5": lambda name: mim.draw(PASSIVES[name], name),
}


def write(circuit, top, folder):
    """Writes CELL.gds and CELL.spice, only once both views have been made."""
    folder = Path(folder)
    text = netlists.spice(circuit)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    top.layout.write(str(folder / "gds" / f"{circuit.name}.gds"))
    (folder / "spice" / f"{circuit.name}.spice").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*", help="names of test instances (default: all)")
    args = parser.parse_args(argv)
    names = args.cells or list(PRIMITIVES)
    for name in names:
        if name not in PRIMITIVES:
            print(f"build: no test instance named {name}", file=sys.stderr)
            return 2
        circuit, top = PRIMITIVES[name](name)
        write(circuit, top, args.out)
        print(f"built {name}")
    if not args.cells:
        spice = Path(args.out) / "spice"
        spice.mkdir(parents=True, exist_ok=True)
        (spice / "gain_boosted_ota.spice").write_text(netlists.spice(bias.circuit()))
        print("built gain_boosted_ota, schematic only")
    return 0


if __name__ == "__main__":
    sys.exit(main())
