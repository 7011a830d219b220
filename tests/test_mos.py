import pytest

from sunlay import build
from sunlay.primitives.guarded import guarded_mos
from sunlay.primitives.mos import MosParams, circuit, layout


def refused(params, match, tmp_path):
    with pytest.raises(ValueError, match=match):
        top = guarded_mos(params, "bad")
        build.write(*top, tmp_path)
    assert not any(tmp_path.iterdir())


def test_finger_width_just_under_the_minimum(tmp_path):
    refused(MosParams("nfet_01v8", 0.415, 0.5, 1), r"difftap\.2.*0\.415", tmp_path)


def test_finger_width_at_the_minimum():
    layout(MosParams("nfet_01v8", 0.42, 0.5, 1), "ok")
    layout(MosParams("nfet_01v8", 0.84, 0.5, 2), "ok")


def test_total_width_split_under_the_minimum(tmp_path):
    refused(MosParams("pfet_01v8", 0.8, 0.5, 2), r"difftap\.2", tmp_path)


def test_zero_fingers(tmp_path):
    refused(MosParams("nfet_01v8", 1.0, 0.5, 0), "fingers", tmp_path)


def test_length_just_under_the_minimum(tmp_path):
    refused(MosParams("nfet_01v8", 1.0, 0.145, 1), r"poly\.1a.*0\.145", tmp_path)


def test_length_at_the_minimum():
    layout(MosParams("nfet_01v8", 1.0, 0.15, 1), "ok")


def test_unknown_device(tmp_path):
    refused(MosParams("nfet_03v3_nvt", 1.0, 0.5, 1), "nfet_03v3_nvt", tmp_path)


def test_unknown_kit(tmp_path):
    refused(MosParams("nfet_01v8", 1.0, 0.5, 1, kit="nokit"), "nokit", tmp_path)


def test_width_off_grid(tmp_path):
    refused(MosParams("nfet_01v8", 1.001, 0.5, 1), "grid", tmp_path)


def test_circuit_carries_total_width():
    device = circuit(MosParams("pfet_01v8", 3.0, 0.15, 3), "x").device("M1")
    assert (device.w, device.l, device.nf, device.model) == (3.0, 0.15, 3, "pfet_01v8")
