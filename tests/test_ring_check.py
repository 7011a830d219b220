import klayout.db as kdb
import pytest

from sunlay.checks import rings as check
from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import mos
from sunlay.primitives.guarded import guard_strip, guarded_mos
from sunlay.primitives.mos import MosParams
from sunlay.primitives.strip import draw_strip
from sunlay.tech import sky130

NFET = MosParams("nfet_01v8", 4.0, 1.0, 4)
PFET = MosParams("pfet_01v8", 4.0, 1.0, 4)


def layer(top, name):
    return top.layout.layer(*sky130.LAYERS[name])


def cut(top, name, box):
    index = layer(top, name)
    shapes = kdb.Region(top.cell.shapes(index)) - kdb.Region(kdb.Box(*box))
    top.cell.shapes(index).clear()
    top.cell.shapes(index).insert(shapes)


def write(top, tmp_path, name="cell"):
    path = tmp_path / f"{name}.gds"
    top.layout.write(str(path))
    return path


def outer(top):
    tap = kdb.Region(top.cell.shapes(layer(top, "tap"))).merged()
    return tap.bbox()


def test_closed_ring_passes(tmp_path):
    _, top = guarded_mos(NFET, "closed")
    assert check.main([str(write(top, tmp_path))]) == 0


def test_closed_nwell_ring_passes(tmp_path):
    _, top = guarded_mos(PFET, "closed")
    lines, passed = check.check(write(top, tmp_path))
    assert passed and any("n-well" in line and line.startswith("ok") for line in lines)


def test_gap_of_one_grid_step_fails(tmp_path):
    _, top = guarded_mos(NFET, "gap")
    box = outer(top)
    x = (box.left + box.right) // 2
    cut(top, "tap", (x, box.bottom - 10, x + sky130.GRID, box.bottom + 1000))
    lines, passed = check.check(write(top, tmp_path))
    assert not passed
    assert any("not inside a closed p+ ring" in line and "no closed loop" in line for line in lines)


def test_ring_removed_fails(tmp_path, capsys):
    _, top = guarded_mos(PFET, "removed")
    top.cell.shapes(layer(top, "tap")).clear()
    assert check.main([str(write(top, tmp_path))]) == 1
    assert "FAIL n-well" in capsys.readouterr().out


def test_side_without_contacts_fails(tmp_path):
    _, top = guarded_mos(NFET, "bare")
    box = outer(top)
    cut(top, "licon1", (box.left + 400, box.top - 400, box.right - 400, box.top + 10))
    lines, passed = check.check(write(top, tmp_path))
    assert not passed
    assert any("top side" in line and "without a contact" in line for line in lines)


def test_missing_file_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "none.gds")]) == 2
    assert "no such file" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no GDS stream\x00\x01")
    assert check.main([str(path)]) == 2
    assert "not a readable GDS" in capsys.readouterr().out


def test_two_top_cells_fail(tmp_path):
    layout = new_layout()
    Cell(layout, "one").rect("met1", 0, 0, 500, 500)
    Cell(layout, "two").rect("met1", 0, 0, 500, 500)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(check.CheckError, match="2 top cells"):
        check.check(path)


def two_devices(guarded_first):
    """Two nfets side by side, only one of them in a ring."""
    top = Cell(new_layout(), "two")
    spec = mos.spec(NFET)
    shift = 20000
    if guarded_first:
        guard_strip(top, spec)
        draw_strip(top, spec, shift, 0)
    else:
        draw_strip(top, spec, 0, 0)
        guard_strip(top, spec, shift, 0)
    return top


@pytest.mark.parametrize("guarded_first", [True, False])
def test_only_the_unguarded_device_is_reported(tmp_path, guarded_first):
    lines, passed = check.check(write(two_devices(guarded_first), tmp_path))
    assert not passed
    failed = [line for line in lines if line.startswith("FAIL")]
    assert len(failed) == 1
    bare_x = 20.0 if guarded_first else 0.0
    assert f"nmos diffusion at ({bare_x:.3f}," in failed[0]
