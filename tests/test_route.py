import klayout.db as kdb
import pytest

from sunlay.layout.draw import Cell, new_layout
from sunlay.layout.route import edge_pin, route, stack, strap, via1, via2
from sunlay.tech.sky130 import rule


def cell():
    return Cell(new_layout(), "x")


def least_enclosure(outer, inner):
    """The least distance from each side of every inner box to the outer region, as
    (across x, across y) of the worst inner box."""
    worst = None
    for polygon in inner.each():
        box = polygon.bbox()
        holder = [p.bbox() for p in outer.each() if p.bbox().contains(box.center())]
        assert holder, f"{box} is not covered"
        h = holder[0]
        pair = (min(box.left - h.left, h.right - box.right), min(box.bottom - h.bottom, h.top - box.top))
        worst = pair if worst is None else (min(worst[0], pair[0]), min(worst[1], pair[1]))
    return worst


def test_via1_pads_meet_both_enclosures():
    c = cell()
    assert via1(c, 1003, 2002) == (1000, 2000)
    for metal in ("met1", "met2"):
        along, across = least_enclosure(c.region(metal).merged(), c.region("via"))
        assert along >= rule("via.5a") and across >= rule("via.4a")


def test_via2_pads_meet_both_enclosures():
    c = cell()
    via2(c, 0, 0)
    assert c.bbox("via2") == (-100, -100, 100, 100)
    along, across = least_enclosure(c.region("met2").merged(), c.region("via2"))
    assert along >= rule("via2.5") and across >= rule("via2.4")
    along, across = least_enclosure(c.region("met3").merged(), c.region("via2"))
    assert min(along, across) >= rule("m3.4")


def test_stack_from_met1_to_met3():
    c = cell()
    stack(c, 500, 500, "met1", "met3")
    assert c.region("via").count() == 1 and c.region("via2").count() == 1
    with pytest.raises(ValueError, match="no via stack from 'met3' up to 'met1'"):
        stack(c, 0, 0, "met3", "met1")
    with pytest.raises(ValueError, match="no via stack from 'met4'"):
        stack(c, 0, 0, "met4", "met4")


def test_straps_run_one_way_on_each_layer():
    c = cell()
    assert strap(c, "met2", (0, 0), (5000, 0))[2] == 5000 + 100 + rule("via2.5")
    assert strap(c, "met3", (0, 0), (0, -5000))[1] == -5000 - 100 - rule("m3.4")
    with pytest.raises(ValueError, match="met2 strap runs along x"):
        strap(c, "met2", (0, 0), (5000, 10))
    with pytest.raises(ValueError, match="met3 strap runs along y"):
        strap(c, "met3", (0, 0), (10, 5000))
    with pytest.raises(ValueError, match="not 'met1'"):
        strap(c, "met1", (0, 0), (5000, 0))
    with pytest.raises(ValueError, match="grid"):
        strap(c, "met2", (0, 3), (5000, 3))


def connected(c, start, end):
    """Whether a met1 point reaches a point on met1, met2 or met3 through via1, met2,
    via2 and met3."""
    m1, m2, m3 = (c.region(m).merged() for m in ("met1", "met2", "met3"))
    v1, v2 = c.region("via"), c.region("via2")
    at = kdb.Region(kdb.Box(*start, start[0] + 1, start[1] + 1))
    here, m2_reached, m3_reached = m1.interacting(at), kdb.Region(), kdb.Region()
    for _ in range(4):
        m2_reached = m2.interacting(v1.interacting(here)) + m2.interacting(v2.interacting(m3_reached))
        m3_reached = m3.interacting(v2.interacting(m2_reached))
        here = here + m1.interacting(v1.interacting(m2_reached))
    target = kdb.Region(kdb.Box(*end, end[0] + 1, end[1] + 1))
    return any(not reached.interacting(target).is_empty() for reached in (here, m2_reached, m3_reached))


def test_route_joins_two_met1_points_across_and_up():
    c = cell()
    for x, y in ((0, 0), (8000, 6000)):
        c.rect("met1", x - 200, y - 200, x + 200, y + 200)
    corner = route(c, (0, 0), (8000, 6000))
    assert corner == (8000, 0)
    assert connected(c, (0, 0), (8000, 6000))
    assert c.region("via2").count() == 2


def test_route_on_one_level_stays_on_met2():
    c = cell()
    for x in (0, 4000):
        c.rect("met1", x - 200, -200, x + 200, 200)
    route(c, (0, 0), (4000, 0))
    assert c.region("met3").is_empty()
    assert connected(c, (0, 0), (4000, 0))


def test_route_refuses_unknown_metals():
    with pytest.raises(ValueError, match="starts on met1 or met2"):
        route(cell(), (0, 0), (1000, 1000), low="met3")


@pytest.mark.parametrize("side, edge, at", [
    ("left", -3000, (-3000 + 140, 0)),
    ("right", 3000, (3000 - 140, 0)),
    ("top", 3000, (0, 3000 - 140)),
    ("bottom", -3000, (0, -3000 + 140)),
])
def test_edge_pin_is_labelled_on_met2_at_the_edge(side, edge, at):
    c = cell()
    c.rect("met1", -200, -200, 200, 200)
    assert edge_pin(c, "a", (0, 0), side, edge) == at
    met2 = c.region("met2").merged()
    assert not met2.interacting(kdb.Region(kdb.Box(at[0] - 1, at[1] - 1, at[0] + 1, at[1] + 1))).is_empty()
    box = c.bbox("met2")
    reach = {"left": box[0], "right": box[2], "bottom": box[1], "top": box[3]}[side]
    assert reach == edge
    assert connected(c, (0, 0), at)


@pytest.mark.parametrize("side, edge, match", [
    ("left", 3000, "does not lie left"),
    ("top", -3000, "does not lie top"),
    ("middle", 3000, "unknown side"),
    ("left", -3002, "grid"),
])
def test_edge_pin_refuses_a_wrong_edge(side, edge, match):
    with pytest.raises(ValueError, match=match):
        edge_pin(cell(), "a", (0, 0), side, edge)


def test_straps_without_vias_join_nothing():
    c = cell()
    for x, y in ((0, 0), (8000, 6000)):
        c.rect("met1", x - 200, y - 200, x + 200, y + 200)
    strap(c, "met2", (0, 0), (8000, 0))
    strap(c, "met3", (8000, 0), (8000, 6000))
    assert not connected(c, (0, 0), (8000, 6000))
