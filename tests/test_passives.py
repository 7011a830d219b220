import math

import klayout.db as kdb
import pytest

from sunlay import build
from sunlay.circuit import Circuit, cards, spice_hdl21, spice_plain
from sunlay.primitives import guarded, mim, moscap, resistor
from sunlay.primitives.mim import MimParams
from sunlay.primitives.moscap import MoscapParams
from sunlay.primitives.resistor import ResistorParams
from sunlay.tech import sky130
from sunlay.tech.sky130 import rule

TAPS = (("lo", 0), ("mid", 2), ("hi", 4))


def refused(draw, params, match, tmp_path):
    with pytest.raises(ValueError, match=match):
        build.write(*draw(params, "bad"), tmp_path)
    assert not any(tmp_path.iterdir())


# resistor

@pytest.mark.parametrize("params, match", [
    (ResistorParams(0.495, 4, TAPS), "least 0.5 um"),
    (ResistorParams(10.002, 4, TAPS), "grid"),
    (ResistorParams(10.0, 0, (("lo", 0),)), "at least one leg"),
    (ResistorParams(10.0, 4, (("lo", 0), ("mid", 2))), "both ends"),
    (ResistorParams(10.0, 4, (("lo", 0), ("hi", 5), ("end", 4))), "boundary 5 lies outside"),
    (ResistorParams(10.0, 4, (("lo", 0), ("lo", 2), ("hi", 4))), "twice"),
    (ResistorParams(10.0, 4, (("lo", 0), ("mid1", 2), ("hi", 4))), "clash"),
    (ResistorParams(10.0, 4, TAPS, body="hi"), "clash"),
    (ResistorParams(10.0, 4, TAPS, model="nokit_res"), "nokit_res"),
    (ResistorParams(10.0, 4, TAPS, kit="nokit"), "nokit"),
])
def test_resistor_refuses(params, match, tmp_path):
    refused(resistor.draw, params, match, tmp_path)


def test_resistor_least_length_is_drawn():
    ResistorParams(0.5, 4, TAPS).validate()


def region(top, name):
    number, datatype = sky130.LAYERS[name]
    return kdb.Region(top.cell.begin_shapes_rec(top.layout.layer(number, datatype)))


def test_resistor_legs_sit_at_the_least_spacing():
    _, top = resistor.draw(ResistorParams(10.0, 4, TAPS), "x")
    stripes = sorted(region(top, "poly").merged().each(), key=lambda p: p.bbox().left)
    assert len(stripes) == 4 + 2
    gaps = {b.bbox().left - a.bbox().right for a, b in zip(stripes, stripes[1:])}
    assert gaps == {rule("poly.2")}
    assert {p.bbox().width() for p in stripes} == {350}


def test_resistor_marker_is_l_long_and_heads_hold_slots():
    _, top = resistor.draw(ResistorParams(7.5, 3, (("a", 0), ("b", 3))), "x")
    markers = list(region(top, "poly.res").merged().each())
    assert len(markers) == 3 + 2
    assert {m.bbox().height() for m in markers} == {7500}
    slots = list(region(top, "licon1").each())
    heads = [s for s in slots if s.bbox().width() == rule("licon.1b")]
    assert len(heads) == 2 * (3 + 2)
    assert {s.bbox().height() for s in heads} == {rule("licon.1c")}


def test_resistor_netlist_has_one_resistor_per_leg():
    params = ResistorParams(10.0, 4, TAPS, body="vss")
    circuit = resistor.circuit(params, "x")
    assert circuit.ports == ["lo", "mid", "hi", "vss"]
    chain = [(d.net("r0"), d.net("r1"), d.net("sub"), d.l) for d in circuit.devices]
    assert chain == [("lo", "mid1", "vss", 10.0), ("mid1", "mid", "vss", 10.0),
                     ("mid", "mid3", "vss", 10.0), ("mid3", "hi", "vss", 10.0)]


@pytest.mark.parametrize("boundary, side", [(1, "top"), (2, "bottom"), (0, "bottom")])
def test_resistor_boundaries_alternate(boundary, side):
    params = ResistorParams(10.0, 4, (("lo", 0), ("t", boundary), ("hi", 4))
                            if boundary else TAPS)
    _, top = resistor.draw(params, "x")
    name = "t" if boundary else "lo"
    label = [t for t in top.cell.each_shape(top.layout.layer(*sky130.LAYERS["met1.label"]))
             if t.is_text() and t.text.string == name][0]
    assert (label.text.y > 5000) == (side == "top")


def test_resistor_taps_are_on_the_chain(tmp_path):
    """Each tap's met1 pad reaches, through its mcon and li1, the heads of the two legs
    beside its boundary."""
    params = ResistorParams(10.0, 4, TAPS)
    _, top = resistor.draw(params, "x")
    li = region(top, "li1").merged()
    poly = region(top, "poly").merged()
    for name, boundary in TAPS:
        label = [t.text for t in top.cell.each_shape(top.layout.layer(*sky130.LAYERS["met1.label"]))
                 if t.is_text() and t.text.string == name][0]
        spot = kdb.Region(kdb.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
        assert not (region(top, "mcon") & region(top, "met1").interacting(spot)).is_empty()
        reached = poly.interacting(li.interacting(spot))
        expected = 1 if boundary in (0, params.legs) else 2
        assert reached.count() == expected, name


# MOS capacitor

@pytest.mark.parametrize("params, match", [
    (MoscapParams("nfet_01v8", 0.0), "positive"),
    (MoscapParams("nfet_01v8", 100.0, aspect=0), "positive"),
    (MoscapParams("nfet_01v8", 100.0, l=0.145), r"poly\.1a"),
    (MoscapParams("nfet_01v8", 100.0, l=0.495), "under 0.5 um"),
    (MoscapParams("pfet_01v8", 1.6799), "under 1.68 um2"),
    # one 5 nm grid step under the least finger at L = 8 um
    (MoscapParams("nfet_01v8", 0.415 * 8, l=8.0), r"difftap\.2.*0\.415 um"),
    (MoscapParams("nokit_fet", 100.0), "nokit_fet"),
    (MoscapParams("nfet_01v8", 100.0, kit="nokit"), "nokit"),
])
def test_moscap_refuses(params, match, tmp_path):
    refused(moscap.draw, params, match, tmp_path)


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8"])
def test_moscap_least_area_and_length_are_drawn(model):
    assert moscap.fold(MoscapParams(model, 0.42 * 4, 2.4, l=4.0)) == (420, 1, 4000)
    assert moscap.fold(MoscapParams(model, 0.42 * 8, 3.7, l=8.0)) == (420, 1, 8000)
    assert moscap.fold(MoscapParams(model, 1.68, 0.58, l=0.5)) == (3360, 1, 500)


@pytest.mark.parametrize("area, aspect", [(100.0, 1.0), (37.0, 0.5), (250.0, 3.0)])
def test_moscap_area_within_one_percent(area, aspect):
    params = MoscapParams("pfet_01v8", area, aspect)
    finger, nf, length = moscap.fold(params)
    assert abs(nf * finger * length / 1e6 - area) <= 0.01 * area
    device = moscap.circuit(params, "x").devices[0]
    assert math.isclose(device.w * device.l, nf * finger * length / 1e6)


def drawn_aspect(params):
    _, top = moscap.draw(params, "x")
    x1, y1, x2, y2 = top.bbox()
    return (x2 - x1) / (y2 - y1)


@pytest.mark.parametrize("area", [1.68, 5.0, 20.0, 100.0, 500.0])
@pytest.mark.parametrize("aspect", [0.5, 1.0, 2.0, 3.0])
def test_moscap_draws_within_the_aspect_tolerance(area, aspect):
    drawn = drawn_aspect(MoscapParams("nfet_01v8", area, aspect))
    assert 1 / moscap.ASPECT_TOLERANCE <= drawn / aspect <= moscap.ASPECT_TOLERANCE


def test_moscap_aspect_out_of_reach_names_the_nearest(tmp_path):
    params = MoscapParams("nfet_01v8", 5.0, 0.1)
    nearest = moscap.nearest(params)[3]
    with pytest.raises(ValueError, match=rf"nearest that draws is {nearest:.3f} \(L = 0\.5 um\)"):
        moscap.fold(params)
    refused(moscap.draw, params, "no outline within 1.25x", tmp_path)


@pytest.mark.parametrize("sense", [1, -1])
def test_moscap_aspect_just_past_the_tolerance(sense):
    """One finger at L = 4 um is the only fold of 1.68 um2 there; asking 0.1 % past
    the tolerance either way is refused, 0.1 % inside is drawn."""
    drawn = moscap.nearest(MoscapParams("nfet_01v8", 1.68, 2.4, 4.0))[3]
    inside = drawn * (moscap.ASPECT_TOLERANCE * 0.999) ** sense
    past = drawn * (moscap.ASPECT_TOLERANCE * 1.001) ** sense
    assert moscap.fold(MoscapParams("nfet_01v8", 1.68, inside, 4.0)) == (420, 1, 4000)
    with pytest.raises(ValueError, match=f"nearest that draws is {drawn:.3f}"):
        moscap.fold(MoscapParams("nfet_01v8", 1.68, past, 4.0))


def test_moscap_drawn_aspect_is_the_reported_one():
    params = MoscapParams("pfet_01v8", 40.0, 2.0)
    assert math.isclose(drawn_aspect(params), moscap.nearest(params)[3], rel_tol=1e-9)


@pytest.mark.parametrize("wide, narrow", [(4.0, 0.25), (0.25, 4.0)])
def test_moscap_follows_the_aspect(wide, narrow):
    def outline(aspect):
        return drawn_aspect(MoscapParams("nfet_01v8", 200.0, aspect))

    assert (outline(wide) > outline(narrow)) == (wide > narrow)


@pytest.mark.parametrize("near, far", [(3.5, 4.5), (4.5, 3.5)])
def test_free_length_prefers_the_one_nearest_4um(near, far, monkeypatch):
    """Where two lengths at the same distance from 4 um both draw, the shorter wins, and
    a length that draws beats any farther one in either order of the search."""
    lengths = MoscapParams("nfet_01v8", 100.0, 1.0).validate()
    assert lengths[:3] == [4000, 3500, 4500]
    monkeypatch.setattr(MoscapParams, "validate", lambda self: [near * 1000, far * 1000])
    assert moscap.fold(MoscapParams("nfet_01v8", 100.0, 1.0))[2] == near * 1000


def test_moscap_has_no_dummies_and_one_body_net():
    params = MoscapParams("nfet_01v8", 60.0, 1.0, 2.0)
    _, nf, _ = moscap.fold(params)
    circuit, top = moscap.draw(params, "x")
    gates = region(top, "poly") & region(top, "diff")
    assert gates.count() == nf
    device = circuit.devices[0]
    assert {device.net(t) for t in ("d", "s", "b")} == {"b"} and device.net("g") == "g"


# MIM capacitor

@pytest.mark.parametrize("params, match", [
    (MimParams(0.0), "positive"),
    (MimParams(100.0, aspect=-1), "positive"),
    # a 0.995 um plate, one 5 nm grid step under the least
    (MimParams(2.0 * 1.145 * 1.145, aspect=1.0), r"capm\.1: .* of 0\.995 um"),
    (MimParams(2.0 * 30.155 * 30.155, aspect=1.0), "30.0 um"),
    (MimParams(100.0, model="nokit_cap"), "nokit_cap"),
    (MimParams(100.0, kit="nokit"), "nokit"),
])
def test_mim_refuses(params, match, tmp_path):
    refused(mim.draw, params, match, tmp_path)


@pytest.mark.parametrize("sense", [1, -1])
def test_mim_value_off_by_just_over_one_percent_is_refused(sense, monkeypatch):
    """No plate in the kit's range snaps by 1 % (the least plate's 5 nm step moves its
    value by 0.87 %), so a stand-in plate is 10 um square, 206.045 fF, for values 1.01 %
    past it on either side and 0.99 % inside."""
    monkeypatch.setattr(mim, "plate", lambda params: (10000, 10000))
    realised = mim.value("cap_mim_m3_1", 10.0, 10.0)
    assert math.isclose(realised, 206.045)
    MimParams(realised / (1 + sense * 0.0099)).validate()
    with pytest.raises(ValueError, match="grid: .* is drawn as 206.0 fF"):
        MimParams(realised / (1 + sense * 0.0101)).validate()


def test_mim_least_and_largest_plates_are_drawn():
    assert mim.plate(MimParams(2.0 * 1.15 * 1.15)) == (1000, 1000)
    assert mim.plate(MimParams(2.0 * 30.15 * 30.15)) == (30000, 30000)
    MimParams(2.0 * 1.15 * 1.15).validate()
    MimParams(2.0 * 30.15 * 30.15).validate()


@pytest.mark.parametrize("aspect", [0.5, 2.0])
def test_mim_value_and_aspect(aspect):
    params = MimParams(800.0, aspect)
    w, l = params.validate()
    assert abs(mim.value(params.model, w / 1000, l / 1000) / 800.0 - 1) < 0.01
    assert (w > l) == (aspect > 1)
    assert abs(w / l / aspect - 1) < 0.01


def test_mim_enclosures():
    _, top = mim.draw(MimParams(300.0, 1.0), "x")
    capm, met3 = region(top, "capm"), region(top, "met3")
    via3, met4 = region(top, "via3"), region(top, "met4")
    assert (capm.sized(rule("capm.3")) - met3).is_empty()
    assert (via3.sized(rule("capm.4")) - capm).is_empty()
    assert (via3.sized(rule("m4.3")) - met4).is_empty()
    assert (via3 - capm).is_empty()
    # nothing under met3 but the ring
    for name in ("poly", "diff", "met2"):
        assert region(top, name).is_empty()


def test_mim_netlist_puts_the_top_plate_first():
    circuit, _ = mim.draw(MimParams(300.0, 1.0), "x")
    device = circuit.devices[0]
    assert (device.net("c0"), device.net("c1")) == ("top", "bottom")
    assert circuit.ports == ["top", "bottom", "vss"]


def test_writers_agree_on_a_mim():
    circuit = Circuit("c", ports=["a", "b"])
    circuit.add_capacitor("C1", "cap_mim_m3_1", 20.0, 10.5, "a", "b")
    assert cards(spice_hdl21(circuit)) == cards(spice_plain(circuit))
    assert "xC1 a b sky130_fd_pr__cap_mim_m3_1 w='20' l='10.5' mult='1'" in spice_plain(circuit)


@pytest.mark.parametrize("model, w, l, match", [
    ("nokit_cap", 1.0, 1.0, "nokit_cap"),
    ("cap_mim_m3_1", 0, 1.0, "positive"),
    ("cap_mim_m3_1", 1.0, 1.002, "grid"),
])
def test_bad_capacitors_are_refused(model, w, l, match):
    with pytest.raises(ValueError, match=match):
        Circuit("c", ports=["a", "b"]).add_capacitor("C1", model, w, l, "a", "b")


@pytest.mark.parametrize("model, finger, length, nf", [
    ("nfet_01v8", 420, 500, 1), ("nfet_01v8", 12500, 4000, 2), ("pfet_01v8", 3750, 2000, 7),
    ("pfet_01v8", 900, 500, 30)])
def test_moscap_outline_is_the_drawn_one(model, finger, length, nf):
    kind = sky130.DEVICES[model]["type"]
    spec = moscap.strip_spec(kind, finger, length, nf)
    top = guarded.guard(Circuit("x", ports=["g", "b"]), spec, "b", tie="b")
    x1, y1, x2, y2 = top.bbox()
    assert moscap.outline(kind, finger, length, nf) == (x2 - x1, y2 - y1)
