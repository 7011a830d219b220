import pytest

from sunlay import build
from sunlay.circuit import Circuit, cards, instance_params, spice_hdl21, spice_plain


def stack():
    circuit = Circuit("stack", ports=["out", "inp", "vdd", "vss"])
    circuit.add("M1n", "nfet_01v8", 4.0, 0.5, 4, "mid", "inp", "vss", "vss")
    circuit.add("M4n", "nfet_01v8", 2.0, 1.0, 2, "out", "vdd", "mid", "vss")
    circuit.add("M1p", "pfet_01v8", 6.5, 0.15, 5, "out", "inp", "vdd", "vdd")
    return circuit


def test_writers_agree_on_a_stack():
    circuit = stack()
    assert cards(spice_hdl21(circuit)) == cards(spice_plain(circuit))


@pytest.mark.parametrize("name", list(build.PRIMITIVES))
def test_writers_agree_on_test_instances(name):
    circuit, _ = build.PRIMITIVES[name](name)
    assert cards(spice_hdl21(circuit)) == cards(spice_plain(circuit))


def test_writers_differ_when_a_net_differs():
    one, two = stack(), stack()
    two.devices[1] = two.devices[1].__class__(
        "M4n", "nfet_01v8", 2.0, 1.0, 2, {"d": "out", "g": "vdd", "s": "vss", "b": "vss"})
    assert cards(spice_hdl21(one)) != cards(spice_plain(two))


def test_kit_primitive_not_the_20v_device():
    text = spice_hdl21(stack())
    assert "sky130_fd_pr__nfet_01v8" in text and "sky130_fd_pr__pfet_01v8" in text
    assert "g5v0d10v5" not in text and "20v0" not in text


def test_unknown_model_is_refused():
    with pytest.raises(ValueError, match="nfet_20v0"):
        Circuit("x", ports=["a"]).add("M1", "nfet_20v0", 1, 1, 1, "a", "a", "a", "a")


def test_name_used_twice_is_refused():
    circuit = stack()
    with pytest.raises(ValueError, match="twice"):
        circuit.add("M1n", "nfet_01v8", 1, 1, 1, "a", "a", "a", "a")


def test_cards_refuse_garbled_netlists():
    with pytest.raises(ValueError, match="continuation"):
        cards("+ d g s b\n")
    with pytest.raises(ValueError, match="not understood"):
        cards(".SUBCKT a x\nR1 x y 1k\n.ENDS\n")


def test_devices_written_finger_by_finger():
    circuit = Circuit("one", ports=["d", "g", "s", "b"])
    circuit.add("M1", "nfet_01v8", 4.0, 1.0, 4, "d", "g", "s", "b")
    card = [c for c in cards(spice_plain(circuit)) if c[0] == "instance"][0]
    params = dict(p.split("=") for p in card[4])
    assert (params["w"], params["nf"], params["m"], params["mult"]) == ("1", "1", "4", "4")
    # drains of S D S D S: two regions of 1 um x 0.29 um, shared among four fingers
    assert float(params["ad"]) == pytest.approx(2 * 1.0 * 0.29 / 4)
    assert float(params["as"]) == pytest.approx(3 * 1.0 * 0.29 / 4)


@pytest.mark.parametrize("shared, nf, match", [
    (("g",), 1, "only 'd' and 's'"), (("d", "d"), 1, "only 'd' and 's'"),
    (("s",), 2, "single-finger"),
])
def test_shared_regions_refused_where_nothing_is_shared(shared, nf, match):
    with pytest.raises(ValueError, match=match):
        Circuit("x", ["d"]).add("M1", "nfet_01v8", 1.0, 1.0, nf, "d", "g", "s", "b", shared=shared)


def test_a_copy_keeps_its_shared_regions_and_takes_new_nets():
    source = Circuit("x", ["d"])
    unit = source.add("M1", "nfet_01v8", 1.0, 1.0, 1, "d", "g", "s", "b", shared=("s",))
    copy = Circuit("y", ["d"]).add_copy(unit, g="other")
    assert copy.shared == ("s",) and copy.nets == {"d": "d", "g": "other", "s": "s", "b": "b"}
    params = dict(instance_params(copy))
    assert (params["As"], params["ad"]) == (pytest.approx(0.145), pytest.approx(0.29))
    assert (params["ps"], params["pd"]) == (pytest.approx(1.29), pytest.approx(2.58))
    with pytest.raises(KeyError, match="no terminal"):
        Circuit("z", ["d"]).add_copy(unit, x="y")
