import klayout.db as kdb
import pytest

from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import rings
from sunlay.primitives.guarded import guarded_mos
from sunlay.primitives.mos import MosParams
from sunlay.tech import sky130


def region(cell, name):
    number, datatype = sky130.LAYERS[name]
    return kdb.Region(cell.cell.begin_shapes_rec(cell.layout.layer(number, datatype)))


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_ring_is_one_closed_loop(kind):
    cell = Cell(new_layout(), "ring")
    outer, _ = rings.draw(cell, rings.RingParams(kind), (0, 0, 2000, 1000))
    tap = region(cell, "tap").merged()
    assert tap.count() == 1
    assert list(tap.each())[0].holes() == 1


def test_ring_contacts_on_every_side():
    cell = Cell(new_layout(), "ring")
    outer, _ = rings.draw(cell, rings.RingParams("substrate"), (0, 0, 3000, 2000))
    x1, y1, x2, y2 = outer
    cuts = region(cell, "licon1")
    width = rings.WIDTH
    for side in rings.sides(outer, width):
        assert cuts.interacting(kdb.Region(kdb.Box(*side))).count() >= 3


def test_nwell_ring_draws_its_well():
    cell = Cell(new_layout(), "ring")
    outer, _ = rings.draw(cell, rings.RingParams("nwell"), (0, 0, 2000, 1000))
    assert not region(cell, "nwell").is_empty()
    assert (region(cell, "tap") - region(cell, "nwell").sized(-180)).is_empty()


def test_clearance_just_under_difftap3():
    with pytest.raises(ValueError, match=r"difftap\.3"):
        rings.RingParams("substrate", clearance=265).validate()
    rings.RingParams("substrate", clearance=270).validate()


def test_width_just_under_licon5c():
    with pytest.raises(ValueError, match=r"licon\.5c"):
        rings.RingParams("substrate", width=285).validate()
    rings.RingParams("substrate", width=290).validate()


def test_unknown_ring_kind_and_kit():
    with pytest.raises(ValueError, match="pwell"):
        rings.RingParams("pwell").validate()
    with pytest.raises(ValueError, match="nokit"):
        rings.RingParams("nwell", kit="nokit").validate()


def test_wrong_ring_for_the_device():
    with pytest.raises(ValueError, match="nwell ring"):
        guarded_mos(MosParams("pfet_01v8"), "x", rings.RingParams("substrate"))
