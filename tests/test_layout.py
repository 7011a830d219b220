import klayout.db as kdb
import pytest

from sunlay import build
from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives.mos import MosParams, layout, region_nets
from sunlay.tech import sky130


def shapes(cell, name):
    number, datatype = sky130.LAYERS[name]
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(number, datatype)))


def labels(cell):
    found = {}
    for metal in ("met1", "met2", "met3", "met4"):
        number, datatype = sky130.LAYERS[metal + ".label"]
        for shape in cell.each_shape(cell.layout().layer(number, datatype)):
            if shape.is_text():
                found[shape.text.string] = (shape.text.x, shape.text.y, metal)
    return found


@pytest.mark.parametrize("name", list(build.PRIMITIVES))
def test_every_port_labelled_on_metal(name, tmp_path):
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


def drawn_points(path):
    """Read a GDS file back and return its database unit and every polygon vertex and text
    origin on every layer through the whole hierarchy, as (kind, layer, x, y) in database
    units."""
    layout = kdb.Layout()
    layout.read(str(path))
    points = []
    for index in layout.layer_indexes():
        layer = str(layout.get_info(index))
        for top in layout.top_cells():
            found = top.begin_shapes_rec(index)
            while not found.at_end():
                shape, trans = found.shape(), found.trans()
                if shape.is_text():
                    text = shape.text.transformed(trans)
                    points.append(("text", layer, text.x, text.y))
                elif shape.polygon is not None:
                    for edge in shape.polygon.transformed(trans).each_edge():
                        points.append(("vertex", layer, edge.p1.x, edge.p1.y))
                else:
                    raise AssertionError(f"{path}: unexpected shape {shape} on {layer}")
                found.next()
    return layout.dbu, points


def off_grid(dbu, points):
    grid = sky130.GRID * 1e-3 / dbu
    assert grid == round(grid), f"the {sky130.GRID} nm grid is no whole number of {dbu} um units"
    return [point for point in points if point[2] % round(grid) or point[3] % round(grid)]


def written_points(name, folder):
    circuit, top = build.PRIMITIVES[name](name)
    build.write(circuit, top, folder)
    dbu, points = drawn_points(folder / "gds" / f"{name}.gds")
    assert dbu == sky130.DBU_UM
    return circuit, dbu, points


# layers that a test instance must hold beside its ring's tap, licon1, li1, mcon and met1
DEVICE_LAYERS = {
    "resistor": ("poly", "poly.res", "urpm", "npc"),
    "mim": ("met3", "capm", "via3", "met4"),
}


@pytest.mark.parametrize("name", list(build.PRIMITIVES))
def test_written_polygons_are_on_grid(name, tmp_path):
    _, dbu, points = written_points(name, tmp_path)
    vertices = [point for point in points if point[0] == "vertex"]
    layers = {layer for _, layer, _, _ in vertices}
    device = DEVICE_LAYERS.get(name.split("_")[0], ("diff", "poly"))
    for drawn in ("licon1", "li1", "mcon", "met1", "tap") + device:
        assert "{}/{}".format(*sky130.LAYERS[drawn]) in layers, drawn
    assert off_grid(dbu, vertices) == []


@pytest.mark.parametrize("name", list(build.PRIMITIVES))
def test_written_labels_are_on_grid(name, tmp_path):
    circuit, dbu, points = written_points(name, tmp_path)
    texts = [point for point in points if point[0] == "text"]
    assert len(texts) == len(circuit.ports)
    assert off_grid(dbu, texts) == []


def scratch_gds(path, fault):
    """A small GDS written with klayout.db directly, bypassing Cell.rect, with one fault."""
    layout = kdb.Layout()
    layout.dbu = sky130.DBU_UM
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    met1 = layout.layer(*sky130.LAYERS["met1"])
    label = layout.layer(*sky130.LAYERS["met1.label"])
    top.shapes(met1).insert(kdb.Box(0, 0, 1000, 500))
    top.shapes(label).insert(kdb.Text("a", kdb.Trans(500, 250)))
    child.shapes(met1).insert(kdb.Box(0, 0, 400, 200))
    offset = 3000
    if fault == "box":
        top.shapes(met1).insert(kdb.Box(0, 1000, 1002, 1500))
    elif fault == "polygon":
        corners = [(0, 2000), (0, 2500), (500, 2500), (500, 2203), (800, 2203), (800, 2000)]
        top.shapes(met1).insert(kdb.Polygon([kdb.Point(x, y) for x, y in corners]))
    elif fault == "text":
        top.shapes(label).insert(kdb.Text("b", kdb.Trans(501, 250)))
    elif fault == "mirrored":
        offset = 3001
    # the child is on grid in its own frame, so only its placement can move it off
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Trans.M0, 0, offset)))
    layout.write(str(path))


@pytest.mark.parametrize("fault, found", [
    (None, []),
    ("box", [("vertex", "68/20", 1002, 1000), ("vertex", "68/20", 1002, 1500)]),
    ("polygon", [("vertex", "68/20", 500, 2203), ("vertex", "68/20", 800, 2203)]),
    ("text", [("text", "68/5", 501, 250)]),
    ("mirrored", [("vertex", "68/20", 0, 2801), ("vertex", "68/20", 0, 3001),
                  ("vertex", "68/20", 400, 2801), ("vertex", "68/20", 400, 3001)]),
])
def test_off_grid_point_in_a_gds_is_found(fault, found, tmp_path):
    path = tmp_path / "scratch.gds"
    scratch_gds(path, fault)
    dbu, points = drawn_points(path)
    assert sorted(off_grid(dbu, points)) == sorted(found)


def test_label_off_grid_is_refused():
    cell = Cell(new_layout(), "x")
    cell.label("a", 0, 5)
    with pytest.raises(ValueError, match="grid: 3 nm"):
        cell.label("a", 3, 5)
    with pytest.raises(ValueError, match="grid: 7 nm"):
        cell.label("a", 5, 7)
