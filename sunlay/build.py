"""Writes the layout and schematic netlist of every test instance into build/."""

import argparse
import sys
from pathlib import Path

from sunlay import circuit as netlists
from sunlay.blocks.ota import bias
from sunlay.circuit import Circuit
from sunlay.layout.draw import Cell, new_layout
from sunlay.layout.route import edge_pin, route
from sunlay.primitives import cascode, mim, mirror, mos, moscap, pair, resistor, row, stack
from sunlay.primitives.guarded import guard, guarded_mos
from sunlay.primitives.isolated import guarded_isolated
from sunlay.primitives.mos import MosParams
from sunlay.primitives.stack import StackParams
from sunlay.primitives.strip import renamed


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
    "moscap_n_a1p68": moscap.MoscapParams("nfet_01v8", 1.68, 2.4, 4.0),
    "moscap_p_a1p68": moscap.MoscapParams("pfet_01v8", 1.68, 2.4, 4.0),
    "moscap_n_a1p68_l0p5": moscap.MoscapParams("nfet_01v8", 1.68, 0.58, 0.5),
    "moscap_p_a1p68_l0p5": moscap.MoscapParams("pfet_01v8", 1.68, 0.58, 0.5),
    "moscap_n_a5": moscap.MoscapParams("nfet_01v8", 5.0),
    "moscap_p_a5": moscap.MoscapParams("pfet_01v8", 5.0),
    "moscap_n_a20_r0p5": moscap.MoscapParams("nfet_01v8", 20.0, 0.5),
    "moscap_p_a40_r2": moscap.MoscapParams("pfet_01v8", 40.0, 2.0),
    "mim_1000f_r1p5": mim.MimParams(1000.0, 1.5),
}


def members(circuit, parts):
    """Adds each part, as (prefix, params, nets d g s b), to the circuit and returns the
    strips of the parts with their nets renamed."""
    specs = []
    for prefix, params, nets in parts:
        module = stack if isinstance(params, StackParams) else mos
        for device in module.circuit(params, "part", nets, prefix).devices:
            circuit.add_copy(device)
        specs.append(renamed(module.spec(params), dict(zip("dgs", nets))))
    return specs


def row_lines(name):
    """Three nfets in one substrate ring in two lines, da joined across the lines on
    met2 and met3, and every port on met2 at the ring's edge."""
    circuit = Circuit(name, ports=["da", "db", "ga", "gb", "gc", "vss"])
    specs = members(circuit, [
        ("MA", MosParams("nfet_01v8", 4.0, 1.0, 4), ("da", "ga", "vss", "vss")),
        ("MB", StackParams("nfet_01v8", 0.5, 4.0, 4), ("db", "gb", "vss", "vss")),
        ("MC", MosParams("nfet_01v8", 2.0, 0.5, 2), ("da", "gc", "vss", "vss")),
    ])
    top = Cell(new_layout(), name)
    drawn = row.draw_row(top, specs, ties=("vss",), width=36000)
    a, b, c = drawn.strips

    def centre(box):
        x1, y1, x2, y2 = box
        return ((x1 + x2) // 2, (y1 + y2) // 2)

    route(top, centre(a.buses["da"]), centre(c.buses["da"]))
    x1, y1, x2, y2 = drawn.outer
    width = drawn.ring.width
    edge_pin(top, "da", centre(c.buses["da"]), "top", y2)
    edge_pin(top, "db", centre(b.buses["db"]), "top", y2)
    edge_pin(top, "gb", centre(b.buses["gb"]), "top", y2)
    edge_pin(top, "ga", centre(a.buses["ga"]), "left", x1)
    edge_pin(top, "gc", centre(c.buses["gc"]), "left", x1)
    edge_pin(top, "vss", (x1 + width // 2, y1 + width // 2), "left", x1)
    return circuit, top


def row_pfets(name):
    """A pfet and a stack of two pfets in one n-well and its ring, sources on vdd."""
    circuit = Circuit(name, ports=["da", "db", "ga", "gb", "vdd"])
    specs = members(circuit, [
        ("MA", MosParams("pfet_01v8", 4.0, 1.0, 4), ("da", "ga", "vdd", "vdd")),
        ("MB", StackParams("pfet_01v8", 0.42, 0.5, 2), ("db", "gb", "vdd", "vdd")),
    ])
    top = Cell(new_layout(), name)
    drawn = row.draw_row(top, specs, ties=("vdd",))
    row.label_row(top, drawn, "vdd")
    return circuit, top


def row_pwells(name):
    """Two isolated p-wells in one deep n-well on vdd: two followers on body ba, and one
    nfet whose source is its body bb."""
    circuit = Circuit(name, ports=["d1", "g1", "s1", "d2", "g2", "s2", "ba", "d3", "g3", "bb",
                                   "vdd"])
    first = members(circuit, [
        ("MA", MosParams("nfet_01v8", 6.0, 0.5, 2), ("d1", "g1", "s1", "ba")),
        ("MB", MosParams("nfet_01v8", 3.0, 0.5, 1), ("d2", "g2", "s2", "ba")),
    ])
    second = members(circuit, [
        ("MC", MosParams("nfet_01v8", 2.0, 0.5, 2), ("d3", "g3", "bb", "bb")),
    ])
    top = Cell(new_layout(), name)
    rows, _ = row.draw_pwells(top, [(first, (), None), (second, ("bb",), None)], "vdd")
    row.label_row(top, rows[0], "ba")
    row.label_row(top, rows[1], "bb")
    return circuit, top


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
    "moscap_n_a1p68": lambda name: moscap.draw(PASSIVES[name], name),
    "moscap_p_a1p68": lambda name: moscap.draw(PASSIVES[name], name),
    "moscap_n_a1p68_l0p5": lambda name: moscap.draw(PASSIVES[name], name),
    "moscap_p_a1p68_l0p5": lambda name: moscap.draw(PASSIVES[name], name),
    "moscap_n_a5": lambda name: moscap.draw(PASSIVES[name], name),
    "moscap_p_a5": lambda name: moscap.draw(PASSIVES[name], name),
    "moscap_n_a20_r0p5": lambda name: moscap.draw(PASSIVES[name], name),
    "moscap_p_a40_r2": lambda name: moscap.draw(PASSIVES[name], name),
    "mim_1000f_r1p5": lambda name: mim.draw(PASSIVES[name], name),
    "stack_n_w0p5_l4_x4": lambda name: stack.draw(StackParams("nfet_01v8", 0.5, 4.0, 4), name),
    "stack_p_w0p42_l0p5_x2": lambda name: stack.draw(StackParams("pfet_01v8", 0.42, 0.5, 2), name),
    "row_n_lines": row_lines,
    "row_p_mos_stack": row_pfets,
    "row_n_pwells": row_pwells,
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
