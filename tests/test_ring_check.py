import klayout.db as kdb
import pytest

from sunlay import build
from sunlay.checks import rings as check
from sunlay.layout.draw import Cell, new_layout
from sunlay.primitives import mos, rings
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


def open_gap(top, side, length):
    """Clear the contacts of one ring side over length nm, from the far edge of its first contact."""
    box, width = outer(top), rings.WIDTH
    band = {
        "bottom": (box.left, box.bottom, box.right, box.bottom + width),
        "top": (box.left, box.top - width, box.right, box.top),
        "left": (box.left, box.bottom, box.left + width, box.top),
        "right": (box.right - width, box.bottom, box.right, box.top),
    }[side]
    contacts = kdb.Region(top.cell.shapes(layer(top, "licon1"))) & kdb.Region(kdb.Box(*band))
    if side in ("bottom", "top"):
        start = min(contact.bbox().right for contact in contacts.each())
        cut(top, "licon1", (start, band[1], start + length, band[3]))
    else:
        start = min(contact.bbox().top for contact in contacts.each())
        cut(top, "licon1", (band[0], start, band[2], start + length))


def gaps(top):
    def merged(name):
        return kdb.Region(top.cell.shapes(layer(top, name))).merged()

    taps = merged("tap") & merged("psdm")
    ring = next(polygon for polygon in taps.each() if polygon.holes())
    return check.side_gaps(ring, merged("licon1") & taps)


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


@pytest.mark.parametrize("length", [check.CONTACT_GAP - sky130.GRID, check.CONTACT_GAP])
def test_stretch_up_to_contact_gap_passes(tmp_path, length):
    _, top = guarded_mos(NFET, "inside")
    open_gap(top, "top", length)
    assert gaps(top)["top"] == length
    assert check.check(write(top, tmp_path))[1]


def test_stretch_past_contact_gap_fails(tmp_path):
    _, top = guarded_mos(NFET, "past")
    open_gap(top, "top", check.CONTACT_GAP + sky130.GRID)
    assert gaps(top)["top"] == check.CONTACT_GAP + sky130.GRID
    lines, passed = check.check(write(top, tmp_path))
    assert not passed
    assert any("its top side has 2.005 um without a contact" in line for line in lines)


@pytest.mark.parametrize("worse, better", [
    ("left", "right"), ("right", "left"), ("bottom", "top"), ("top", "bottom")])
def test_worst_side_is_named(tmp_path, worse, better):
    _, top = guarded_mos(NFET, "worst")
    open_gap(top, worse, 3000)
    open_gap(top, better, 2500)
    measured = gaps(top)
    assert (measured[worse], measured[better]) == (3000, 2500)
    lines, passed = check.check(write(top, tmp_path))
    assert not passed
    assert any(f"its {worse} side has 3.000 um without a contact" in line for line in lines)


@pytest.mark.parametrize("near_left", [True, False])
@pytest.mark.parametrize("left_first", [True, False])
def test_nearest_open_tap_is_named(tmp_path, near_left, left_first):
    top = Cell(new_layout(), "open")
    draw_strip(top, mos.spec(NFET))
    x1, y1, x2, y2 = top.bbox("diff")
    left_space, right_space = (1000, 3000) if near_left else (3000, 1000)
    width = rings.WIDTH
    left = (x1 - left_space - width, y1, x1 - left_space, y2)
    right = (x2 + right_space, y1, x2 + right_space + width, y2)
    for box in (left, right) if left_first else (right, left):
        top.rect("tap", *box)
        top.rect("psdm", *box)
    lines, passed = check.check(write(top, tmp_path))
    assert not passed
    near = check.place(kdb.Box(*(left if near_left else right)), top.layout.dbu)
    assert any(line.startswith("FAIL nmos") and f"the tap at {near}" in line for line in lines)


def empty_top(tmp_path):
    top = Cell(new_layout(), "empty")
    top.rect("met1", 0, 0, 500, 500)
    return write(top, tmp_path, "empty")


def test_no_device_diffusion_fails(tmp_path, capsys):
    path = empty_top(tmp_path)
    assert check.main([str(path)]) == 2
    assert "no device diffusion" in capsys.readouterr().out
    with pytest.raises(check.CheckError, match="no device diffusion"):
        check.check(path)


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


# passive devices

def passive(name):
    return build.PRIMITIVES[name](name)[1]


def drop_ring(top):
    top.cell.shapes(layer(top, "tap")).clear()


@pytest.mark.parametrize("name, says", [
    ("resistor_l10_x12", "ok   poly resistor"), ("mim_1000f_r1p5", "ok   MIM capacitor")])
def test_passive_in_its_ring_passes(tmp_path, name, says):
    lines, passed = check.check(write(passive(name), tmp_path))
    assert passed
    assert any(line.startswith(says) for line in lines)


def cover_with_nwell(top):
    x1, y1, x2, y2 = top.bbox()
    top.rect("nwell", x1 - 1000, y1 - 1000, x2 + 1000, y2 + 1000)


@pytest.mark.parametrize("alter, reason", [
    (drop_ring, "not inside a closed p+ ring"), (cover_with_nwell, "not inside a closed n+ ring")])
@pytest.mark.parametrize("name, says", [
    ("resistor_l10_x12", "FAIL poly resistor"), ("mim_1000f_r1p5", "FAIL MIM capacitor")])
def test_passive_without_its_ring_fails(tmp_path, name, says, alter, reason):
    """No ring at all, or an n-well under the passive and its p+ ring."""
    top = passive(name)
    alter(top)
    lines, passed = check.check(write(top, tmp_path))
    assert not passed
    assert any(line.startswith(says) and reason in line for line in lines)


def test_resistor_in_an_nwell_needs_an_n_ring(tmp_path):
    top = passive("resistor_l10_x12")
    x1, y1, x2, y2 = top.bbox("poly")
    top.rect("nwell", x1 - 1000, y1 - 1000, x2 + 1000, y2 + 1000)
    lines, passed = check.check(write(top, tmp_path))
    assert not passed
    assert any(line.startswith("FAIL poly resistor") and "closed n+ ring" in line
               for line in lines)


def test_plain_poly_alone_is_no_device(tmp_path):
    top = Cell(new_layout(), "poly")
    top.rect("poly", 0, 0, 350, 5000)
    with pytest.raises(check.CheckError, match="no device"):
        check.check(write(top, tmp_path))


# each device kind in a ring of the wrong kind

def swap_ring_implant(top, to):
    """Moves the ring's implant (the implant over tap) to the other kind."""
    source = "psdm" if to == "nsdm" else "nsdm"
    taps = kdb.Region(top.cell.shapes(layer(top, "tap")))
    implant = kdb.Region(top.cell.shapes(layer(top, source)))
    ring = implant.interacting(taps)
    top.cell.shapes(layer(top, source)).clear()
    top.cell.shapes(layer(top, source)).insert(implant - ring)
    top.cell.shapes(layer(top, to)).insert(ring)


def failed(lines, start, says):
    return any(line.startswith(start) and says in line for line in lines)


def test_mim_in_an_n_ring_on_bare_substrate_fails(tmp_path):
    top = passive("mim_1000f_r1p5")
    swap_ring_implant(top, "nsdm")
    assert kdb.Region(top.cell.shapes(layer(top, "nwell"))).is_empty()
    lines, passed = check.check(write(top, tmp_path))
    assert not passed
    assert failed(lines, "FAIL MIM capacitor", "not inside a closed p+ ring")
    assert failed(lines, "FAIL n+ ring", "not wholly inside an n-well")


@pytest.mark.parametrize("draw, says", [
    (lambda: passive("resistor_l10_x12"), "FAIL poly resistor"),
    (lambda: guarded_mos(NFET, "n_in_n")[1], "FAIL nmos diffusion")])
def test_device_in_an_n_ring_on_bare_substrate_fails(tmp_path, draw, says):
    top = draw()
    swap_ring_implant(top, "nsdm")
    lines, passed = check.check(write(top, tmp_path))
    assert not passed
    assert failed(lines, says, "not inside a closed p+ ring")


def test_pfet_in_a_p_ring_fails(tmp_path):
    _, top = guarded_mos(PFET, "p_in_p")
    swap_ring_implant(top, "psdm")
    lines, passed = check.check(write(top, tmp_path))
    assert not passed
    assert failed(lines, "FAIL p+ ring", "stands on an n-well")
    assert failed(lines, "FAIL n-well", "holds no closed n+ ring")


@pytest.mark.parametrize("name, says", [
    ("mim_1000f_r1p5", "ok   MIM capacitor"), ("resistor_l10_x12", "ok   poly resistor")])
def test_passive_over_an_nwell_in_an_n_ring_passes(tmp_path, name, says):
    top = passive(name)
    swap_ring_implant(top, "nsdm")
    cover_with_nwell(top)
    lines, passed = check.check(write(top, tmp_path))
    assert passed, lines
    assert any(line.startswith(says) and "n+ ring" in line for line in lines)


def test_mim_partly_over_an_nwell_fails(tmp_path):
    top = passive("mim_1000f_r1p5")
    x1, y1, x2, y2 = top.bbox("capm")
    top.rect("nwell", x1 - 20000, y1 - 20000, (x1 + x2) // 2, y2 + 20000)
    lines, passed = check.check(write(top, tmp_path))
    assert not passed
    assert failed(lines, "FAIL MIM capacitor", "partly over an n-well")
