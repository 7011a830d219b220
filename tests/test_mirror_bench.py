"""The mirror bench against a hand count of fingers, on the schematic netlist at tt."""

import dataclasses
from pathlib import Path

import pytest

from sunlay import sim
from sunlay.circuit import spice_plain
from sunlay.primitives import mirror

BENCH = Path(__file__).resolve().parents[1] / "benches" / "mirror.sp"
NAME = "mirror_n_1x4"


def measure(circuit, folder):
    netlist = folder / f"{circuit.name}.spice"
    netlist.write_text(spice_plain(circuit))
    return sim.run(sim.deck(BENCH, [netlist]), folder / "run", ["ratio", "ratio_error_pct"])


def test_bench_agrees_with_the_finger_count(tmp_path):
    circuit = mirror.circuit(mirror.MirrorParams("nfet_01v8", 1.0, 1.0, 4), NAME, "vss")
    hand = circuit.device("Mout").nf / circuit.device("Mref").nf
    assert hand == 4
    found = measure(circuit, tmp_path)
    assert found["ratio"] == pytest.approx(hand, rel=2e-3)
    assert found["ratio_error_pct"] == pytest.approx(abs(found["ratio"] / 4 - 1) * 100, abs=1e-6)


def test_a_missing_output_finger_is_seen(tmp_path):
    circuit = mirror.circuit(mirror.MirrorParams("nfet_01v8", 1.0, 1.0, 4), NAME, "vss")
    out = circuit.device("Mout")
    circuit.devices[1] = dataclasses.replace(out, w=3.5, nf=7)
    found = measure(circuit, tmp_path)
    assert found["ratio"] == pytest.approx(3.5, rel=2e-3)
    assert found["ratio_error_pct"] == pytest.approx(12.5, abs=0.1)
