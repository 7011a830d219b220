from dataclasses import replace

import pytest

from sunlay.blocks.ota import core, schematic


@pytest.mark.parametrize("shifter", core.SHIFTERS)
def test_xschem_netlist_equals_the_circuit(shifter, tmp_path):
    params = core.CoreParams(shifter=shifter)
    path = tmp_path / "ota_core.sch"
    path.write_text(schematic.sch(params))
    devices = schematic.read_netlist(schematic.netlist(path, tmp_path))
    assert schematic.differences(core.circuit(params), devices) == []


def netlist_text(circuit, swapped=(), reverse=False):
    """An xschem-like netlist of the Circuit, with drain and source swapped on the named
    devices and the device lines in reverse order if asked."""
    lines = ["** sch_path: test", "**.subckt ota_core"]
    devices = circuit.devices[::-1] if reverse else circuit.devices
    for d in devices:
        nets = " ".join(d.net(t) for t in ("sgdb" if d.name in swapped else "dgsb"))
        lines.append(f"X{d.name} {nets} sky130_fd_pr__{d.model} L={d.l:g} W={d.w:g} nf={d.nf} ad='x'")
        lines.append("+ mult=1 m=1")
    return "\n".join(lines) + "\n"


def swap_in_circuit(circuit, name):
    devices = [replace(d, nets=dict(d.nets, d=d.net("s"), s=d.net("d"))) if d.name == name else d
               for d in circuit.devices]
    return replace(circuit, devices=devices)


DRAWN = {
    "M4p": ("vout", "g4p", "cp", "cp", "pfet_01v8", 48.0, 0.5, 8),
    "M4n": ("vout", "g4n", "cn", "vss", "nfet_01v8", 24.0, 0.5, 4),
}
SWAPPED = {
    "M4p": ("cp", "g4p", "vout", "cp", "pfet_01v8", 48.0, 0.5, 8),
    "M4n": ("cn", "g4n", "vout", "vss", "nfet_01v8", 24.0, 0.5, 4),
}


@pytest.mark.parametrize("name", ["M4p", "M4n"])
def test_swapped_nets_are_found_in_either_order(name):
    circuit = core.circuit(core.CoreParams())
    text = netlist_text(circuit)
    assert schematic.differences(circuit, schematic.read_netlist(text)) == []

    # swapped in the schematic
    found = schematic.differences(circuit, schematic.read_netlist(netlist_text(circuit, {name})))
    assert found == [f"{name}: Circuit {DRAWN[name]}, schematic {SWAPPED[name]}"]

    # swapped in the Circuit
    found = schematic.differences(swap_in_circuit(circuit, name), schematic.read_netlist(text))
    assert found == [f"{name}: Circuit {SWAPPED[name]}, schematic {DRAWN[name]}"]


@pytest.mark.parametrize("reverse", [False, True])
def test_two_swaps_are_both_found_sorted_by_name(reverse):
    circuit = core.circuit(core.CoreParams())
    text = netlist_text(circuit, {"M4p", "M4n"}, reverse)
    found = schematic.differences(circuit, schematic.read_netlist(text))
    names = [d.name for d in circuit.devices]
    assert names.index("M4p") < names.index("M4n")

    # differences() sorts its lines, so M4n comes first though the Circuit adds M4p first
    assert found == [f"M4n: Circuit {DRAWN['M4n']}, schematic {SWAPPED['M4n']}",
                     f"M4p: Circuit {DRAWN['M4p']}, schematic {SWAPPED['M4p']}"]


def test_a_width_and_a_missing_device_are_found():
    circuit = core.circuit(core.CoreParams())
    text = netlist_text(circuit).replace("L=4 W=1 nf=1", "L=4 W=1.05 nf=1", 1)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("XM3n"))
    found = schematic.differences(circuit, schematic.read_netlist(text))
    assert found[0] == "M3n: only in the Circuit" and found[1].startswith("M5n: Circuit")


def test_garbled_and_empty_netlists_fail():
    with pytest.raises(schematic.SchematicError, match="not understood"):
        schematic.read_netlist("XM1 a b c sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1\n")
    with pytest.raises(schematic.SchematicError, match="without W"):
        schematic.read_netlist("XM1 a b c d sky130_fd_pr__nfet_01v8 L=1 nf=1\n")
    with pytest.raises(schematic.SchematicError, match="no device"):
        schematic.read_netlist("** nothing here\n")


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no netlist"):
        schematic.netlist(tmp_path / "absent.sch", tmp_path)


def test_committed_schematic_is_current():
    from pathlib import Path
    committed = Path(__file__).parent.parent / "xschem" / "ota_core.sch"
    assert committed.read_text() == schematic.sch(core.CoreParams())


def test_block_schematic_netlists_to_the_block(tmp_path):
    from sunlay.blocks.ota import bias
    path = tmp_path / "gain_boosted_ota.sch"
    path.write_text(schematic.block_sch())
    devices = schematic.read_netlist(schematic.netlist(path, tmp_path))
    assert schematic.differences(bias.circuit(), devices) == []


def test_committed_block_schematic_is_current():
    from pathlib import Path
    committed = Path(__file__).parent.parent / "xschem" / "gain_boosted_ota.sch"
    assert committed.read_text() == schematic.block_sch()
