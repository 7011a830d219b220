import klayout.db as kdb
import pytest

from sunlay import build
from sunlay.primitives.mos import MosParams, layout, region_nets
from sunlay.tech import sky130


def shapes(cell, name):
    number, datatype = sky130.LAYERS[name]
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(number, datatype)))


def labels(cell):
    found = {}
    for metal in ("met1", "met2"):
        number, datatype = sky130.LAYERS[metal + ".label"]
        for shape in cell.each_shape(cell.layout().layer(number, datatype)):
            if shape.is_text():
                found[shape.text.string] = (shape.text.x, shape.text.y, metal)
    return found


@pytest.mark.parametrize("name", list(build.PRIMITIVES))
def test_every_port_labelled_on_met1(name, tmp_path):
    circuit, top = build.PRIMITIVES[name](name)
    build.write(circuit, top, tmp_path)
    found = labels(top.cell)
    assert sorted(found) == sorted(circuit.ports)
    for text, (x, y, metal) in found.items():
        under = shapes(top.cell, metal)
        assert under.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, text
    assert (tmp_path / "gds" / f"{name}.gds").is_file()
    assert (tmp_path / "spice" / f"{name}.spice").is_file()


@pytest.mark.parametrize("nf", [1, 2, 3, 4])
def test_gates_are_fingers_plus_two_dummies(nf):
    cell, _ = layout(MosParams("nfet_01v8", 0.5 * nf, 0.5, nf), "x")
    gates = shapes(cell.cell, "poly") & shapes(cell.cell, "diff")
    assert gates.count() == nf + 2
    assert all(polygon.bbox().width() == 500 for polygon in gates.each())


def test_dummies_take_the_net_of_their_end():
    assert region_nets(4) == ["s", "s", "d", "s", "d", "s", "s"]
    assert region_nets(3) == ["s", "s", "d", "s", "d", "d"]


def test_pfet_sits_in_its_nwell():
    cell, _ = layout(MosParams("pfet_01v8", 2.0, 1.0, 2), "x")
    diff = shapes(cell.cell, "diff")
    well = shapes(cell.cell, "nwell")
    assert (diff - well.sized(-sky130.RULES["difftap.8"])).is_empty()


def test_shapes_on_grid():
    circuit, top = build.PRIMITIVES["mos_p_w3_l0p15_f3"]("mos_p_w3_l0p15_f3")
    for name in ("diff", "poly", "licon1", "li1", "mcon", "met1", "tap", "npc"):
        for box in shapes(top.cell, name).each():
            for point in box.each_point_hull():
                assert point.x % sky130.GRID == 0 and point.y % sky130.GRID == 0
