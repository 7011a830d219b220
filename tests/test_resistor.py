import os
import re
from pathlib import Path

import pytest

from sunlay.blocks.ota import schematic
from sunlay.circuit import Circuit, cards, spice_hdl21, spice_plain

MODEL = "res_xhigh_po_0p35"


def mixed():
    circuit = Circuit("mixed", ports=["out", "inp", "vdd", "vss"])
    circuit.add("M1", "nfet_01v8", 4.0, 0.5, 4, "out", "inp", "vss", "vss")
    circuit.add("M2", "pfet_01v8", 2.0, 1.0, 2, "out", "mid", "vdd", "vdd")
    circuit.add_resistor("R1", MODEL, 2.5, "vdd", "mid", "vss")
    circuit.add_resistor("R2", MODEL, 10.0, "mid", "vss", "vss")
    return circuit


def test_writers_agree_on_a_mixed_circuit():
    circuit = mixed()
    assert cards(spice_hdl21(circuit)) == cards(spice_plain(circuit))


def test_plain_resistor_card():
    lines = spice_plain(mixed()).splitlines()
    assert "xR1 vdd mid vss sky130_fd_pr__res_xhigh_po_0p35 l='2.5' mult='1'" in lines


def test_resistor_device():
    device = mixed().device("R1")
    assert (device.kind, device.w, device.l, device.nf) == ("resistor", 0.35, 2.5, 1)
    assert [device.net(t) for t in device.terminals] == ["vdd", "mid", "vss"]
    assert mixed().device("M1").kind == "mos"
    with pytest.raises(KeyError):
        device.net("d")


@pytest.mark.parametrize("model, l, match", [
    ("nokit_res", 1.0, "nokit_res"),
    (MODEL, 1.002, "grid"),
    (MODEL, 0, "positive"),
])
def test_bad_resistors_are_refused(model, l, match):
    with pytest.raises(ValueError, match=match):
        Circuit("x", ports=["a"]).add_resistor("R1", model, l, "a", "a", "a")


def test_resistor_name_used_twice_is_refused():
    with pytest.raises(ValueError, match="twice"):
        mixed().add_resistor("M1", MODEL, 1.0, "a", "b", "c")


def test_pins_match_the_kit_symbol():
    path = (Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "xschem"
            / schematic.SYMBOL[MODEL])
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text(), re.M)
    centres = {name: ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
               for x1, y1, x2, y2, name in boxes}
    pins = schematic.PINS[MODEL]
    assert centres == {"M": pins["r0"], "P": pins["r1"], "B": pins["sub"]}


def test_xschem_round_trip_of_a_mixed_circuit(tmp_path):
    circuit = mixed()
    path = tmp_path / "mixed.sch"
    path.write_text(schematic.sch_of(circuit, "mixed"))
    devices = schematic.read_netlist(schematic.netlist(path, tmp_path))
    assert devices["R1"] == ("vdd", "mid", "vss", MODEL, 2.5, 1)
    assert schematic.differences(circuit, devices) == []


def netlist_text(circuit):
    lines = ["** sch_path: test"]
    for d in circuit.devices:
        nets = " ".join(d.net(t) for t in d.terminals)
        if d.kind == "resistor":
            lines.append(f"X{d.name} {nets} sky130_fd_pr__{d.model} L={d.l:g} mult=1 m=1")
        else:
            lines.append(f"X{d.name} {nets} sky130_fd_pr__{d.model} L={d.l:g} W={d.w:g} nf={d.nf}")
    return "\n".join(lines) + "\n"


def test_a_resistor_length_is_found():
    circuit = mixed()
    text = netlist_text(circuit).replace("L=10 mult", "L=10.5 mult")
    found = schematic.differences(circuit, schematic.read_netlist(text))
    assert found == [f"R2: Circuit ('mid', 'vss', 'vss', '{MODEL}', 10.0, 1), "
                     f"schematic ('mid', 'vss', 'vss', '{MODEL}', 10.5, 1)"]


def test_garbled_resistor_lines_fail():
    with pytest.raises(schematic.SchematicError, match="not understood"):
        schematic.read_netlist(f"XR1 a b sky130_fd_pr__{MODEL} L=1 mult=1\n")
    with pytest.raises(schematic.SchematicError, match="not understood"):
        schematic.read_netlist(f"XR1 a b c d sky130_fd_pr__{MODEL} L=1 mult=1\n")
    with pytest.raises(schematic.SchematicError, match="without L"):
        schematic.read_netlist(f"XR1 a b c sky130_fd_pr__{MODEL} mult=1\n")
