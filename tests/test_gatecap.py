import math
import os
import re
from pathlib import Path

import pytest

from sunlay.analysis import gatecap
from sunlay.layout.draw import Cell, new_layout

KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech"


# reading the kit's cards

@pytest.mark.parametrize("text, value", [
    ("4.148E-9", 4.148e-9), ("{2.449068E-10/sw_func_tox_lv_ratio}", 2.449068e-10),
    ("{2.1859E-8+sw_activecd}", 2.1859e-8), ("{-1.3994E-8-sw_polycd}", -1.3994e-8),
    ("-0.17287", -0.17287)])
def test_card_values_are_read_at_tt(text, value):
    assert math.isclose(gatecap.evaluate(text), value)


@pytest.mark.parametrize("text, says", [
    ("{1e-9*sw_tox_lv_mc}", "not known at tt"), ("{1e-9*", "no expression"),
    ("abs(1)", "not understood"), ("", "no expression")])
def test_garbled_card_values_fail(text, says):
    with pytest.raises(gatecap.CardError, match=says):
        gatecap.evaluate(text)


def test_tt_names_are_the_kits_nominal_values():
    tt = (KIT / "combined/continuous/parameters_fet_tt.spice").read_text()
    for name in ("sw_polycd", "sw_activecd"):
        assert re.search(rf"^\.param {name} = \{{0\.0\+corner_factor\*0\.0\}}", tt, re.M)
    corner = re.search(r"^\.param sw_tox_lv_corner = \{(\S+?)\+corner_factor\*0\.0\}", tt, re.M)
    nominal = re.search(r"sw_tox_lv_nom = (\S+)",
                        (KIT / "combined/continuous/models_global.spice").read_text())
    assert float(corner.group(1)) == float(nominal.group(1))
    assert gatecap.TT == {"sw_func_tox_lv_ratio": 1.0, "sw_polycd": 0.0, "sw_activecd": 0.0}


# The bins that ngspice's showmod named for these fingers at tt in a run of
# tests/cases/moscap_bins.sp at 572c44e: at L = 4 um, on two bins' shared bound, it took
# the one defined later.
@pytest.mark.parametrize("model, w, l, number, vth0", [
    ("nfet_01v8", 0.42, 4.0, 43, 0.614532), ("nfet_01v8", 12.5, 4.0, 3, 0.518548),
    ("nfet_01v8", 1.25, 4.0, 27, 0.533942), ("pfet_01v8", 0.42, 4.0, 43, -0.764848),
    ("pfet_01v8", 12.5, 4.0, 3, -1.06465)])
def test_bin_is_the_one_ngspice_takes(model, w, l, number, vth0):
    assert gatecap.card(model, w, l)["bin"] == number
    path = str(KIT.parent.parent / gatecap.MODELS)
    raw = dict(gatecap.cards(path)[gatecap.family(path, model)])[number]
    assert math.isclose(gatecap.evaluate(raw["vth0"]), vth0, rel_tol=1e-5)


def test_a_finger_no_bin_holds_fails():
    with pytest.raises(gatecap.CardError, match="no bin"):
        gatecap.card("nfet_01v8", 0.1, 4.0)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gatecap.CardError, match="PDK_ROOT is not set"):
        gatecap.card("nfet_01v8", 1.0, 4.0)
    with pytest.raises(gatecap.CardError, match="missing"):
        gatecap.card("nfet_01v8", 1.0, 4.0, root=tmp_path)


# the channel's part

# ngspice's own cgg (channel only, no overlap) of the same fingers at 1.8 V, from the
# show of the same run, fF
@pytest.mark.parametrize("model, finger, nf, cgg", [
    ("nfet_01v8", 0.42, 1, 13.1129), ("nfet_01v8", 12.5, 2, 780.376)])
def test_channel_is_near_ngspices_cgg(model, finger, nf, cgg):
    total, terms = gatecap.intrinsic(model, finger, 4.0, nf)
    assert abs((total - terms["overlap"]) * 1e15 / cgg - 1) < 0.01


def test_centroid_follows_the_charge_thickness_model():
    """Tcen = 1.9 nm / (1 + ((Vgsteff + 4 k1 sqrt(phi)) / (2 toxp))^0.7), toxp in 10 nm."""
    _, terms = gatecap.intrinsic("nfet_01v8", 12.5, 4.0, 2)
    card = gatecap.card("nfet_01v8", 12.5, 4.0)
    # phi = 0.4 + Vt ln(Ndep / ni) at tnom: about 0.83 V for Ndep = 1.7e17 cm^-3
    assert 0.80 < terms["phi"] < 0.86
    field = (terms["vgsteff"] + 4 * card["k1"] * math.sqrt(terms["phi"])) / (2e8 * card["toxp"])
    assert math.isclose(terms["tcen_nm"], 1.9 / (1 + field ** 0.7), rel_tol=1e-9)
    assert 0.4 < terms["tcen_nm"] < 0.7


def test_weak_inversion_is_refused():
    with pytest.raises(gatecap.CardError, match="not in strong inversion"):
        gatecap.intrinsic("pfet_01v8", 12.5, 4.0, 2, vgs=0.9)


# the wiring's part

def test_magic_coefficients_are_the_kits():
    text = (KIT / "magic/sky130A.tech").read_text()

    def line(kind, *words):
        pattern = (rf"^[ \t]*{kind}[ \t]+" + r"[ \t]+".join(re.escape(w) for w in words)
                   + r"[ \t]+(\S+)(?:[ \t]+(\S+))?")
        found = re.search(pattern, text, re.M)
        assert found, (kind, words)
        return [float(v) for v in found.groups() if v is not None]

    assert line("defaultareacap", "*poly", "active") == [gatecap.POLY_AREA]
    assert line("defaultperimeter", "*poly", "active") == [gatecap.POLY_PERIMETER]
    assert line("defaultareacap", "allli", "locali") == [gatecap.LI_AREA]
    assert line("defaultperimeter", "allli", "locali") == [gatecap.LI_PERIMETER]
    assert line("defaultoverlap", "allli", "locali", "allactivenonfet", "active") == [
        gatecap.LI_OVER_DIFF]
    assert line("defaultsidewall", "allli", "locali") == [gatecap.LI_SIDE, gatecap.LI_SIDE_OFFSET]
    assert line("defaultareacap", "allm1", "metal1") == [gatecap.M1_AREA]
    assert line("defaultperimeter", "allm1", "metal1") == [gatecap.M1_PERIMETER]
    assert line("defaultoverlap", "allm1", "metal1", "allactivenonfet", "active") == [
        gatecap.M1_OVER_DIFF]
    assert line("defaultoverlap", "allm1", "metal1", "allli", "locali") == [gatecap.M1_OVER_LI]
    assert line("defaultsidewall", "allm1", "metal1") == [gatecap.M1_SIDE, gatecap.M1_SIDE_OFFSET]
    assert line("defaultsideoverlap", "allli", "locali", "allpolynonres", "active") == [
        gatecap.LI_FRINGE_TO_POLY]
    assert line("defaultsideoverlap", "*poly", "active", "allli", "locali") == [
        gatecap.POLY_FRINGE_TO_LI]


def test_field_poly_by_hand():
    """A 1 um by 2 um poly on field: 2 um2 of area and 6 um of outline."""
    top = Cell(new_layout(), "poly")
    top.rect("poly", 0, 0, 1000, 2000)
    total, terms = gatecap.wiring(top)
    assert math.isclose(terms["poly area"], 2 * 106.13)
    assert math.isclose(terms["poly outline"], 6 * 55.27)
    assert math.isclose(total, (2 * 106.13 + 6 * 55.27) * 1e-18)


@pytest.mark.parametrize("space", [300, 600])
def test_side_coupling_by_hand(space):
    """A gate li1 strip 5 um long on a poly contact, a body li1 strip beside it."""
    top = Cell(new_layout(), "side")
    top.rect("poly", 0, 0, 5000, 400)
    top.rect("licon1", 100, 100, 270, 270)
    top.rect("li1", 0, 0, 5000, 400)
    top.rect("li1", 0, 400 + space, 5000, 800 + space)
    _, terms = gatecap.wiring(top)
    assert math.isclose(terms["li1 side"], 25.5 * 5 / (space / 1000 + 0.14))


def test_cell_without_poly_fails():
    top = Cell(new_layout(), "empty")
    top.rect("met1", 0, 0, 500, 500)
    with pytest.raises(gatecap.CardError, match="no poly"):
        gatecap.wiring(top)


def fake_kit(tmp_path, order):
    """A kit whose nfet_01v8 has two bins sharing the bound L = 4 um, in the given order."""
    cards = {
        "short": ".model fake_model.1 nmos\n+ lmin = 2e-6 lmax = 4e-6 wmin = 1e-6 wmax = 1e-5\n",
        "long": ".model fake_model.2 nmos\n+ lmin = 4e-6 lmax = 8e-6 wmin = 1e-6 wmax = 1e-5\n",
    }
    text = (".subckt sky130_fd_pr__nfet_01v8 d g s b\n"
            "Msky130_fd_pr__nfet_01v8 d g s b fake_model l = {l} w = {w}\n.ends\n"
            + "".join(cards[name] for name in order))
    path = tmp_path / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


@pytest.mark.parametrize("order, number", [(("short", "long"), 2), (("long", "short"), 1)])
def test_shared_bound_takes_the_later_bin(tmp_path, order, number):
    root = fake_kit(tmp_path, order)
    with pytest.raises(gatecap.CardError, match=f"bin {number} of nfet_01v8 has no toxe"):
        gatecap.card("nfet_01v8", 2.0, 4.0, root=root)


def test_a_card_that_sets_vfb_is_refused(monkeypatch):
    real = gatecap.card

    def with_vfb(*args, **kwargs):
        return dict(real(*args, **kwargs), vfb=-0.9)

    monkeypatch.setattr(gatecap, "card", with_vfb)
    with pytest.raises(gatecap.CardError, match="sets vfb"):
        gatecap.intrinsic("nfet_01v8", 12.5, 4.0, 2)
