import pytest

from sunlay import build
from sunlay.blocks.ota import bias
from sunlay.characterisation import floorplan
from sunlay.circuit import Circuit
from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import row
from sunlay.tech.sky130 import rule


def test_regions_hold_every_device_of_the_block_once():
    regions = floorplan.region_circuits()
    assert list(regions) == list(floorplan.OUTSIDE)
    names = [d.name for c in regions.values() for d in c.devices]
    assert sorted(names) == sorted(d.name for d in bias.circuit().devices)
    followers = {d.name.split("_")[0] for d in regions["followers' wells"].devices}
    assert followers == {"M2n", "M7n", "M2p", "RM2n", "RM7n", "RM2p"}
    copy = [d.name for d in regions["replica and irep copy"].devices if d.name.startswith("Mirep")]
    assert len(copy) == 8


def block_changed(change):
    real = bias.circuit

    def circuit(*args):
        block = real(*args)
        change(block)
        return block
    return circuit


@pytest.mark.parametrize("change", [
    lambda block: block.add("Mextra", "nfet_01v8", 1.0, 1.0, 1, "a", "b", "vss", "vss"),
    lambda block: block.devices.remove(block.device("Ms5")),
])
def test_a_device_the_regions_do_not_hold_fails(change, monkeypatch):
    monkeypatch.setattr(floorplan.bias, "circuit", block_changed(change))
    with pytest.raises(ValueError, match="do not hold exactly"):
        floorplan.region_circuits()


def test_series_units_capacitors_and_named_pairs_get_their_forms():
    regions = floorplan.region_circuits()
    replica = floorplan.device_strips(regions["replica and irep copy"].devices)
    stacks = [spec for spec, _ in replica if None in spec.regions]
    # RM4n, RM8n, two chains of RM1p and four of RM1n in two; RM5n, two chains of RM3n
    # and two of the irep copy in four; three chains of RM3p in six; RM6p in eight
    assert sorted(len(spec.gates) for spec in stacks) == [2] * 8 + [4] * 5 + [6] * 3 + [8]
    caps = floorplan.device_strips(regions["capacitors"].devices)
    assert len(caps) == 5 and not any(spec.dummies for spec, _ in caps)
    servo = floorplan.device_strips(regions["servo amplifier"].devices, floorplan.COMBINE["servo amplifier"])
    assert len(servo) == 3
    assert any(spec.balanced for spec, _ in servo)


def test_trim_switches_share_a_drain_two_to_a_strip():
    trim = floorplan.region_circuits()["trim tree"]
    strips = floorplan.device_strips(trim.devices, ("share",))
    # 14 pairs of switches on their outputs, the inverters two and one on vss
    assert len(strips) == 18
    assert sum(len(spec.gates) for spec, _ in strips) == len(trim.devices)


def test_devices_of_unequal_size_are_not_shared():
    c = Circuit("x", ports=[])
    c.add("Ma", "nfet_01v8", 0.42, 0.15, 1, "out", "a", "x", "vss")
    c.add("Mb", "nfet_01v8", 0.84, 0.15, 1, "out", "b", "y", "vss")
    shared, left = floorplan._share(c.devices)
    assert shared == [] and len(left) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_squarest_takes_the_square_only_within_five_percent(order):
    near = [(10, 1, "long"), (3.2, 3.2, "square")][::order]
    assert floorplan.squarest(near) == "square"
    far = [(10, 1, "long"), (3.3, 3.3, "square")][::order]
    assert floorplan.squarest(far) == "long"


def test_blocks_share_a_shelf_only_while_they_fit():
    sizes = [(4000, 3000), (5000, 2000)]
    kinds = ["substrate", "nwell"]
    fits = 4000 + floorplan.RING_SPACE + 5000
    placed, box = floorplan.shelves(sizes, kinds, fits)
    assert box == (0, 0, fits, 3000)
    placed, box = floorplan.shelves(sizes, kinds, fits - 5)
    assert placed[1] == (0, 3000 + floorplan.RING_SPACE)


@pytest.mark.parametrize("a, b", [("deep", "nwell"), ("nwell", "deep")])
def test_gaps_are_the_same_either_way_round(a, b):
    assert floorplan.gap(a, b) == floorplan.DEEP_TO_NWELL
    assert floorplan.gap(a, a) != floorplan.gap(a, b)


def test_deep_nwell_keeps_nwell_7_from_the_other_nwell():
    region, top = floorplan.draw_region("followers' wells",
                                        floorplan.region_circuits()["followers' wells"])
    deep = top.region("dnwell")
    wells = top.region("nwell").merged()
    other = wells.not_interacting(deep)
    assert not other.is_empty()
    assert deep.separation_check(other, rule("nwell.7")).is_empty()
    assert not deep.separation_check(other, rule("nwell.7") + 5).is_empty()


def test_ladder_region_against_a_hand_sum():
    """34 legs of 36 um at a 0.56 um pitch with a dummy at each end, 2.16 um heads, the
    ring 0.48 + 0.34 um out and its psdm 0.125 um beyond."""
    region, _ = floorplan.draw_region("ladder", floorplan.region_circuits()["ladder"])
    params = floorplan.ladder_params(floorplan.region_circuits()["ladder"])
    assert (params.legs, params.l) == (34, 36.0)
    out = 480 + 340 + 125
    width = 36 * 560 - 210 + 2 * out
    height = (36000 - 160) + 2 * 2160 + 2 * out
    assert region.box[2] - region.box[0] == width == 21840
    assert region.box[3] - region.box[1] == height == 42050


def test_row_box_equals_the_area_that_signoff_measured():
    """signoff run signoff/primitives.toml at 5ca2178 gave row_p_mos_stack.area_um2=72.24
    and row_n_lines.area_um2=306.21, the figures that the floorplan's box reads."""
    for name, area in (("row_p_mos_stack", 72.24), ("row_n_lines", 306.21)):
        _, top = build.PRIMITIVES[name](name)
        x1, y1, x2, y2 = top.bbox()
        assert round((x2 - x1) * (y2 - y1) / 1e6, 2) == area


def region_of(area_um2, name="main core"):
    side = int(area_um2 ** 0.5 * 1000)
    return floorplan.Region(name, 1, 1.0, (0, 0, side, int(area_um2 * 1e6 / side)), [])


@pytest.mark.parametrize("area, word", [(3599.0, "met"), (3601.0, "missed by")])
def test_budget_line_just_either_side_of_the_limit(area, word):
    lines = floorplan.report([region_of(area)], "test")
    budget = next(line for line in lines if line.startswith("Budget"))
    assert budget.split(": ")[1].startswith(word)


def test_report_refuses_an_unknown_region():
    with pytest.raises(KeyError):
        floorplan.report([region_of(10.0, "nokit region")], "test")


def test_pwell_groups_of_a_region_share_one_deep_nwell():
    specs = floorplan.device_strips(floorplan.region_circuits()["followers' wells"].devices)
    found = floorplan.blocks(specs)
    assert sorted(b.kind for b in found) == ["deep", "nwell"]
    deep = next(b for b in found if b.kind == "deep")
    # M2n and RM2n on vwn, M7n on n7, and the three chains of RM7n on Rn7
    assert set(deep.body.split("+")) == {"vwn", "n7", "Rn7"} and deep.strips == 6
    cell = Cell(new_layout(), "x")
    deep.outlines[0][2](cell, 0, 0)
    assert cell.region("dnwell").merged().count() == 1
    assert row.HOLE_SPACE == rule("nwell.1")


def test_capacitors_with_dummies_take_more_than_without():
    circuit = floorplan.region_circuits()["capacitors"]
    region, _ = floorplan.draw_region("capacitors", circuit)
    assert floorplan.capacitors_with_dummies(circuit) > 2 * region.area_um2


@pytest.mark.parametrize("total, keys", [
    (3600.0, 0), (3600.1, 1), (5000 / 1.3, 1), (5000 / 1.3 + 0.1, 2),
])
def test_misses_just_either_side_of_the_budget_and_the_area_row(total, keys):
    found = floorplan.misses(total)
    assert len(found) == keys and {key for key, _ in found} <= {"sunlay:area:floorplan"}
