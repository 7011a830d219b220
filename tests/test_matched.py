"""Bad input and structure of the mirror, pair and cascode generators."""

import klayout.db as kdb
import pytest

from sunlay import build
from sunlay.primitives import cascode, mirror, pair
from sunlay.primitives.isolated import guarded_isolated
from sunlay.primitives.mos import MosParams
from sunlay.primitives.strip import StripSpec, check
from sunlay.tech import sky130


# mirror

def test_mirror_ratio_zero():
    with pytest.raises(ValueError, match="ratio"):
        mirror.MirrorParams(ratio=0).validate()
    mirror.MirrorParams(ratio=1).validate()


def test_mirror_unit_just_under_two_minimum_fingers():
    with pytest.raises(ValueError, match=r"difftap\.2"):
        mirror.MirrorParams(unit_w=0.83).validate()
    mirror.MirrorParams(unit_w=0.84).validate()


def test_mirror_reference_in_the_middle():
    assert mirror.drains(4) == ["out", "out", "ref", "out", "out"]
    assert mirror.drains(2) == ["out", "ref", "out"]


def test_mirror_counts_units():
    circuit = mirror.circuit(mirror.MirrorParams(ratio=4), "m", "vss")
    assert circuit.device("Mout").w == 4 * circuit.device("Mref").w
    assert circuit.device("Mout").nf == 8 and circuit.device("Mref").nf == 2


# pair

def test_pair_odd_fingers():
    with pytest.raises(ValueError, match="multiple of 2"):
        pair.PairParams(nf=3).validate()
    pair.PairParams(nf=2).validate()


def test_pair_two_rows_need_four():
    with pytest.raises(ValueError, match="multiple of 4"):
        pair.PairParams(nf=6, pattern="abba_baab").validate()
    pair.PairParams(w=4.0, nf=8, pattern="abba_baab").validate()


def test_pair_unknown_pattern():
    with pytest.raises(ValueError, match="abab"):
        pair.PairParams(pattern="abab").validate()


def test_pair_regions_share_drains_within_a_device():
    assert pair.regions(("ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga")) == (
        "s", "da", "s", "db", "s", "db", "s", "da", "s")
    assert pair.regions(("ga", "gb", "gb", "ga")) == ("da", "s", "db", "s", "da")
    with pytest.raises(ValueError, match="cannot share drains"):
        pair.regions(("ga", "gb", "ga", "gb"))


def connected(top, x, y, metal):
    """Area of met1 and met2 and count of via1 reached from a point on a metal."""
    def layer(name):
        return kdb.Region(top.cell.begin_shapes_rec(top.layout.layer(*sky130.LAYERS[name]))).merged()
    regions = {"met1": layer("met1"), "met2": layer("met2"), "via": layer("via")}
    reached = {name: kdb.Region() for name in regions}
    reached[metal] = regions[metal].interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1)))
    while True:
        before = sum(r.count() for r in reached.values())
        reached["via"] = regions["via"].interacting(reached["met1"]).interacting(reached["met2"]) \
            + regions["via"].interacting(reached["met1"] + reached["met2"])
        reached["met1"] = regions["met1"].interacting(reached["met1"] + reached["via"])
        reached["met2"] = regions["met2"].interacting(reached["met2"] + reached["via"])
        for name in reached:
            reached[name] = reached[name].merged()
        if sum(r.count() for r in reached.values()) == before:
            break
    return reached["met1"].area() + reached["met2"].area(), regions["via"].interacting(
        reached["met1"]).count()


def labels(top):
    found = {}
    for metal in ("met1", "met2"):
        for shape in top.cell.each_shape(top.layout.layer(*sky130.LAYERS[metal + ".label"])):
            if shape.is_text():
                found[shape.text.string] = (shape.text.x, shape.text.y, metal)
    return found


@pytest.mark.parametrize("name", ["pair_n_w2_l1_f4_abba", "pair_n_w2_l1_f4_abba_baab"])
def test_pair_drains_routed_alike(name):
    _, top = build.PRIMITIVES[name](name)
    found = labels(top)
    area_a, vias_a = connected(top, *found["da"])
    area_b, vias_b = connected(top, *found["db"])
    assert vias_a == vias_b
    assert area_a == pytest.approx(area_b, rel=0.05)


# cascode

def test_cascode_odd_fingers_on_one_strip():
    with pytest.raises(ValueError, match="even nf"):
        cascode.CascodeParams(w=3.0, nf=3).validate()
    cascode.CascodeParams(w=3.0, nf=3, form="separate", model="pfet_01v8").validate()


def test_cascode_unknown_form():
    with pytest.raises(ValueError, match="stacked"):
        cascode.CascodeParams(form="stacked").validate()


def test_cascode_length_just_under_the_minimum():
    with pytest.raises(ValueError, match=r"poly\.1a"):
        cascode.CascodeParams(l_cas=0.145).validate()
    cascode.CascodeParams(l_cas=0.15).validate()


def test_cascode_stacks_split_per_input_finger():
    circuit = cascode.circuit(cascode.CascodeParams(nf=4), "c")
    mids = {d.net("d") for d in circuit.devices if d.name.startswith("Min")}
    assert mids == {"mid0", "mid1", "mid2", "mid3"}
    for j in range(4):
        assert circuit.device(f"Mcas{j}").net("s") == f"mid{j}"


def test_separate_cascode_well_on_middle_node():
    circuit = cascode.circuit(cascode.CascodeParams(model="pfet_01v8", form="separate"), "c")
    assert circuit.device("Mcas").net("b") == "mid"
    assert circuit.device("Min").net("b") == "b"


# isolated p-well and the strip

def test_isolated_pwell_refuses_a_pfet():
    with pytest.raises(ValueError, match="pfet_01v8"):
        guarded_isolated(MosParams("pfet_01v8"), "x")


def test_strip_region_just_under_its_least():
    spec = StripSpec("n", 1000, 500, ("g",), ("s", "d"), ("g",), {"s": "down", "d": "up"},
                     region=285)
    with pytest.raises(ValueError, match=r"licon\.11"):
        check(spec)
    check(StripSpec("n", 1000, 500, ("g",), ("s", "d"), ("g",), {"s": "down", "d": "up"},
                    region=290))


def test_strip_net_without_route():
    spec = StripSpec("n", 1000, 500, ("g",), ("s", "d"), ("g",), {"s": "down"})
    with pytest.raises(ValueError, match="no route"):
        check(spec)
