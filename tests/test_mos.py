import klayout.db as kdb
import pytest

from sunlay import build
from sunlay.primitives.guarded import guarded_mos
from sunlay.primitives.mos import MosParams, circuit, layout
from sunlay.tech import sky130


def refused(params, match, tmp_path):
    with pytest.raises(ValueError, match=match):
        top = guarded_mos(params, "bad")
        build.write(*top, tmp_path)
    assert not any(tmp_path.iterdir())


def test_finger_width_just_under_the_minimum(tmp_path):
    refused(MosParams("nfet_01v8", 0.415, 0.5, 1), r"difftap\.2.*0\.415", tmp_path)


def drawn_gates(params):
    """Gates of a drawn device left to right, checked for the two end dummies and the
    n-well, with each gate's drawn length and channel width in nm."""
    cell, _ = layout(params, "ok")
    poly, diff = cell.region("poly"), cell.region("diff")
    gates = sorted((poly & diff).each(), key=lambda gate: gate.bbox().left)
    assert len(gates) == params.nf + 2

    # dummies on poly of their own, each contacted below the strip
    ends = kdb.Region(gates[0]) + kdb.Region(gates[-1])
    inner = kdb.Region()
    for gate in gates[1:-1]:
        inner.insert(gate)
    dummies = poly.merged().interacting(ends)
    assert dummies.count() == 2
    assert dummies.interacting(inner).is_empty()
    below = cell.region("licon1") & dummies
    assert below.count() == 2 and below.bbox().top < 0

    well = cell.region("nwell")
    if params.kind == "p":
        assert (diff - well.sized(-sky130.RULES["difftap.8"])).is_empty()
    else:
        assert well.is_empty()
    return [(gate.bbox().width(), gate.bbox().height()) for gate in gates]


@pytest.mark.parametrize("model, w, nf", [
    ("nfet_01v8", 0.42, 1), ("nfet_01v8", 0.84, 2), ("pfet_01v8", 0.42, 1), ("pfet_01v8", 1.26, 3)])
def test_finger_width_at_the_minimum(model, w, nf):
    assert drawn_gates(MosParams(model, w, 0.5, nf)) == [(500, 420)] * (nf + 2)


def test_total_width_split_under_the_minimum(tmp_path):
    refused(MosParams("pfet_01v8", 0.8, 0.5, 2), r"difftap\.2", tmp_path)


def test_zero_fingers(tmp_path):
    refused(MosParams("nfet_01v8", 1.0, 0.5, 0), "fingers", tmp_path)


def test_length_just_under_the_minimum(tmp_path):
    refused(MosParams("nfet_01v8", 1.0, 0.145, 1), r"poly\.1a.*0\.145", tmp_path)


@pytest.mark.parametrize("model, nf", [("nfet_01v8", 1), ("nfet_01v8", 2), ("pfet_01v8", 1)])
def test_length_at_the_minimum(model, nf):
    assert drawn_gates(MosParams(model, nf * 1.0, 0.15, nf)) == [(150, 1000)] * (nf + 2)


def test_unknown_device(tmp_path):
    refused(MosParams("nfet_03v3_nvt", 1.0, 0.5, 1), "nfet_03v3_nvt", tmp_path)


def test_unknown_kit(tmp_path):
    refused(MosParams("nfet_01v8", 1.0, 0.5, 1, kit="nokit"), "nokit", tmp_path)


def test_width_off_grid(tmp_path):
    refused(MosParams("nfet_01v8", 1.001, 0.5, 1), "grid", tmp_path)


def test_circuit_carries_total_width():
    device = circuit(MosParams("pfet_01v8", 3.0, 0.15, 3), "x").device("M1")
    assert (device.w, device.l, device.nf, device.model) == (3.0, 0.15, 3, "pfet_01v8")
