import klayout.db as kdb
import pytest

from sunlay import build
from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import stack
from sunlay.primitives.stack import StackParams
from sunlay.primitives.strip import draw_strip, renamed


def refused(params, match, tmp_path):
    with pytest.raises(ValueError, match=match):
        build.write(*stack.draw(params, "bad"), tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("params, match", [
    (StackParams("nfet_01v8", 0.415, 4.0, 4), r"difftap\.2.*0\.415"),
    (StackParams("nfet_01v8", 0.5, 0.145, 4), r"poly\.1a.*0\.145"),
    (StackParams("nfet_01v8", 0.5, 4.0, 0), "units = 0"),
    (StackParams("nfet_01v8", 0.5, 4.0, 2.0), "units = 2.0"),
    (StackParams("nfet_01v8", 0.501, 4.0, 2), "grid"),
    (StackParams("nfet_03v3_nvt", 0.5, 4.0, 2), "nfet_03v3_nvt"),
    (StackParams("nfet_01v8", 0.5, 4.0, 2, kit="nokit"), "nokit"),
])
def test_stack_refuses_what_it_cannot_draw(params, match, tmp_path):
    refused(params, match, tmp_path)


def test_stack_at_the_least_width_and_length():
    cell = Cell(new_layout(), "x")
    draw_strip(cell, stack.spec(StackParams("pfet_01v8", 0.42, 0.15, 3)))
    gates = cell.region("poly") & cell.region("diff")
    assert sorted((g.bbox().width(), g.bbox().height()) for g in gates.each()) == [(150, 420)] * 5


def test_units_in_series_from_the_source():
    circuit = stack.circuit(StackParams("nfet_01v8", 0.5, 4.0, 3), "x", ("out", "g", "vss", "vss"))
    assert circuit.ports == ["out", "g", "vss"]
    chain = [(d.net("s"), d.net("d"), d.w, d.l, d.nf) for d in circuit.devices]
    assert chain == [("vss", "out_1", 0.5, 4.0, 1), ("out_1", "out_2", 0.5, 4.0, 1),
                     ("out_2", "out", 0.5, 4.0, 1)]
    assert {d.net("g") for d in circuit.devices} == {"g"}


@pytest.mark.parametrize("units", [1, 2, 4])
def test_only_the_ends_are_contacted(units):
    """Each unit is a finger, the two end dummies take the ends' nets, and no licon sits
    on the diffusion between two units."""
    cell = Cell(new_layout(), "x")
    drawn = draw_strip(cell, stack.spec(StackParams("nfet_01v8", 0.5, 1.0, units)))
    gates = sorted((cell.region("poly") & cell.region("diff")).each(), key=lambda g: g.bbox().left)
    assert len(gates) == units + 2
    on_diff = cell.region("licon1") & cell.region("diff")
    columns = {c.bbox().left for c in on_diff.each()}
    # the outer regions beside the dummies and the two ends of the stack
    assert len(columns) == 4
    inner = kdb.Box(gates[1].bbox().right, 0, gates[-2].bbox().left, drawn.diff[3])
    assert (on_diff & kdb.Region(inner)).is_empty()


def test_stack_in_its_ring_is_a_test_instance():
    assert "stack_n_w0p5_l4_x4" in build.PRIMITIVES
    assert "stack_p_w0p42_l0p5_x2" in build.PRIMITIVES


def test_renamed_strip_keeps_its_routes():
    spec = renamed(stack.spec(StackParams("nfet_01v8", 0.5, 1.0, 2)), {"d": "out", "s": "vss"})
    assert spec.regions == ("vss", None, "out")
    assert spec.routes == {"vss": "down", "out": "up"}
    assert spec.rows == ("g",)


def test_renamed_strip_refuses_two_routes_for_one_net():
    with pytest.raises(ValueError, match="routing: nets renamed to 'x'"):
        renamed(stack.spec(StackParams("nfet_01v8", 0.5, 1.0, 2)), {"d": "x", "s": "x"})
