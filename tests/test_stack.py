import subprocess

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


def junctions(text):
    """{(net, "area" | "perimeter"): sorted values} of each device's drain and source in an
    extracted or a schematic netlist, dummies (every terminal on one net) left out."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {}
    for card in joined:
        words = card.split()
        if not words or not words[0].lower().startswith("x") or "fet" not in card:
            continue
        d, g, s = words[1:4]
        if d == g == s:
            continue
        values = {key.lower(): value.strip("'")
                  for key, value in (word.split("=") for word in words[6:])}
        for net, area, perimeter in ((d, "ad", "pd"), (s, "as", "ps")):
            found.setdefault((net, "area"), []).append(float(values[area]))
            found.setdefault((net, "perimeter"), []).append(float(values[perimeter]))
    return {key: sorted(values) for key, values in found.items()}


def test_inner_regions_as_magic_extracts_them(tmp_path):
    """A stack the project has not drawn elsewhere, nfet 4.5 um by 4 um in 8 units: the
    schematic gives each side of an uncontacted inner region the area and perimeter that
    Magic extracts there (half the region, 0.145 um times W), not the whole region."""
    name = "stack_n_w4p5_l4_x8"
    build.write(*stack.draw(StackParams("nfet_01v8", 4.5, 4.0, 8), name), tmp_path)
    config = tmp_path / "extract.toml"
    config.write_text(f'kind = "analog"\nkit = "sky130"\n[library]\ncells = ["{name}"]\n'
                      f'layout = "{tmp_path}/gds/{{cell}}.gds"\n'
                      f'schematic = "{tmp_path}/spice/{{cell}}.spice"\n')
    result = subprocess.run(["signoff", "extract", str(config), name, "--out",
                             str(tmp_path / "runs"), "--to", str(tmp_path / "extracted")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = junctions((tmp_path / "extracted" / f"{name}.spice").read_text())
    schematic = junctions((tmp_path / "spice" / f"{name}.spice").read_text())
    inner = [f"d_{k}" for k in range(1, 8)]
    for net in inner:
        for key in ((net, "area"), (net, "perimeter")):
            assert schematic[key] == pytest.approx(extracted[key], rel=1e-3), key
        assert schematic[(net, "area")] == pytest.approx([0.145 * 4.5] * 2)
