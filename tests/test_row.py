import klayout.db as kdb
import pytest

from sunlay import build
from sunlay.checks import rings as ring_check
from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import mos, pair, row, stack
from sunlay.primitives.guarded import bounds
from sunlay.primitives.isolated import HOLE_GAP, isolate_holes
from sunlay.primitives.mos import MosParams
from sunlay.primitives.stack import StackParams
from sunlay.primitives.strip import renamed
from sunlay.tech.sky130 import rule


def nfet(w=2.0, l=0.5, nf=2, d="d", g="g", s="s"):
    return renamed(mos.spec(MosParams("nfet_01v8", w, l, nf)), {"d": d, "g": g, "s": s})


def pfet(w=2.0, l=0.5, nf=2, d="d", g="g", s="s"):
    return renamed(mos.spec(MosParams("pfet_01v8", w, l, nf)), {"d": d, "g": g, "s": s})


def width_of(spec):
    x1, _, x2, _ = bounds(spec)
    return x2 - x1


def test_strips_wrap_when_the_next_one_is_just_past_the_width():
    specs = [nfet(g="g1"), nfet(g="g2")]
    fits = width_of(specs[0]) + row.GAP + width_of(specs[1])
    _, lines, box = row.placement(specs, fits)
    assert lines == [0, 0] and box[2] == fits
    _, lines, _ = row.placement(specs, fits - 5)
    assert lines == [0, 1]


def test_a_strip_wider_than_the_line_still_gets_a_line_of_its_own():
    specs = [nfet(w=8.0, nf=8), nfet(g="g2")]
    _, lines, _ = row.placement(specs, 1000)
    assert lines == [0, 1]


def test_lines_stack_without_overlap():
    specs = [nfet(g="g1"), stack.spec(StackParams("nfet_01v8", 0.5, 2.0, 3)), nfet(g="g3")]
    origins, lines, _ = row.placement(specs, 6000)
    boxes = []
    for spec, (x, y) in zip(specs, origins):
        x1, y1, x2, y2 = bounds(spec)
        boxes.append(kdb.Box(x1 + x, y1 + y, x2 + x, y2 + y))
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            assert not a.enlarged(row.GAP // 2 - 1).overlaps(b.enlarged(row.GAP // 2 - 1))
    assert len(set(lines)) == 3


@pytest.mark.parametrize("specs, ties, width, match", [
    ([], (), None, "no strips"),
    ([nfet(), pfet(g="gp", d="dp", s="sp")], (), None, "one device type"),
    ([nfet()], ("d",), None, "only a net routed down"),
    ([nfet()], ("x",), None, "tied net 'x' is on no strip"),
    ([nfet()], (), 1002, "line width 1002"),
    ([nfet()], (), 0, "line width 0"),
])
def test_row_refuses_what_it_cannot_draw(specs, ties, width, match):
    with pytest.raises(ValueError, match=match):
        row.draw_row(Cell(new_layout(), "x"), specs, ties, width)


def wide_row():
    return [nfet(g="g1"), nfet(w=8.0, nf=8, g="g2"), nfet(g="g3")]


def test_row_refuses_a_width_one_grid_step_under_its_widest_strip():
    specs = wide_row()
    widest = width_of(specs[1])
    asked = widest - 5
    with pytest.raises(ValueError) as refusal:
        row.draw_row(Cell(new_layout(), "x"), specs, (), asked)
    message = str(refusal.value)
    assert "strip at index 1" in message
    assert f"{widest / 1000} um" in message and f"{asked / 1000} um" in message


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_row_names_the_widest_of_two_strips_past_the_width_in_either_order(order):
    """Two strips past the width, 8 and 4 fingers: the refusal names the wider wherever it
    stands."""
    strips = [nfet(g="g1"), nfet(w=8.0, nf=8, g="g2"), nfet(w=4.0, nf=4, g="g3")]
    specs = [strips[k] for k in order]
    widest = width_of(strips[1])
    with pytest.raises(ValueError, match=f"strip at index {order.index(1)} is {widest / 1000} um"):
        row.draw_row(Cell(new_layout(), "x"), specs, (), width_of(strips[2]) - 5)


def test_row_at_the_width_of_its_widest_strip_draws_no_wider():
    specs = wide_row()
    asked = width_of(specs[1])
    drawn = row.draw_row(Cell(new_layout(), "x"), specs, (), asked)
    x1, _, x2, _ = drawn.outer
    assert x2 - x1 - 2 * (drawn.ring.clearance + drawn.ring.width) <= asked
    assert drawn.lines == [0, 1, 2]


@pytest.mark.parametrize("width", [0, -5000, "30", float("nan")])
def test_row_refuses_a_garbled_width(width):
    with pytest.raises(ValueError, match="line width"):
        row.draw_row(Cell(new_layout(), "x"), wide_row(), (), width)


def test_renamed_rows_must_stay_apart():
    spec = pair.strip_spec(pair.PairParams(), "abba", 500, 1000)
    with pytest.raises(ValueError, match="gate rows"):
        renamed(spec, {"ga": "g", "gb": "g"})


def ring_lines(tmp_path, name):
    circuit, top = build.PRIMITIVES[name](name)
    build.write(circuit, top, tmp_path)
    lines, passed = ring_check.check(tmp_path / "gds" / f"{name}.gds")
    return lines, passed


@pytest.mark.parametrize("name", ["row_n_lines", "row_p_mos_stack", "row_n_pwells"])
def test_row_instances_pass_the_ring_check(name, tmp_path):
    lines, passed = ring_lines(tmp_path, name)
    assert passed, lines


def test_every_strip_of_a_row_shares_one_ring(tmp_path):
    lines, _ = ring_lines(tmp_path, "row_n_lines")
    rings = [line for line in lines if "ring at" in line and line.startswith("ok   p+")]
    assert len(rings) == 1
    assert sum("nmos diffusion" in line for line in lines) == 3


def test_pwells_sit_in_one_deep_nwell_with_one_ring_each(tmp_path):
    circuit, top = build.PRIMITIVES["row_n_pwells"]("row_n_pwells")
    assert top.region("dnwell").merged().count() == 1
    well = top.region("nwell").merged()
    assert well.count() == 1 and list(well.each())[0].holes() == 2
    lines, passed = ring_lines(tmp_path, "row_n_pwells")
    assert passed
    assert sum(line.startswith("ok   p+") for line in lines) == 2
    assert sum(line.startswith("ok   n+") for line in lines) == 1


def test_pwell_holes_keep_the_least_nwell_between_them():
    cell = Cell(new_layout(), "x")
    rows, _ = row.draw_pwells(cell, [([nfet()], (), None), ([nfet(g="g2")], (), None)], "vdd")
    gap = rows[1].outer[0] - rows[0].outer[2] - 2 * HOLE_GAP
    assert gap == rule("nwell.1")


@pytest.mark.parametrize("apart, match", [
    (2 * HOLE_GAP + rule("nwell.1") - 5, "nwell.1: the n-well between"),
    (2 * HOLE_GAP, "nwell.1: two p-well holes overlap or touch"),
])
def test_pwell_holes_too_close_are_refused(apart, match):
    first = (0, 0, 4000, 4000)
    second = (4000 + apart, 0, 8000 + apart, 4000)
    with pytest.raises(ValueError, match=match):
        isolate_holes(Cell(new_layout(), "x"), [first, second], "vdd")


def test_pwell_holds_nfets_only():
    with pytest.raises(ValueError, match="nfets only"):
        row.draw_pwells(Cell(new_layout(), "x"), [([pfet()], (), None)], "vdd")
    with pytest.raises(ValueError, match="no p-wells"):
        row.draw_pwells(Cell(new_layout(), "x"), [], "vdd")
