"""xschem schematics of flat Circuits such as the OTA core, drawn from the same Circuit
as their netlist.

Devices sit on a grid, the core's from a fixed table and any other on rows in Circuit
order, and every pin ends in a short wire and a net label, so that the drawing carries
the Circuit's connections and nothing else. The module also netlists a schematic with
xschem and compares the result with the Circuit.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sunlay.blocks.ota import core
from sunlay.tech import sky130

# device positions in xschem units, boosters left, main stack middle, followers right
PLACE = {
    "M5p": (0, 0), "M5n": (0, 200), "M6p": (0, 400), "M6n": (0, 600),
    "M1p": (400, 0), "M4p": (400, 200), "M4n": (400, 400), "M1n": (400, 600),
    "M2n": (800, 400), "M3n": (800, 600),
    "M7n": (1200, 0), "M8n": (1200, 200), "M3p": (1600, 0), "M2p": (1600, 200),
}
SYMBOL = {
    "nfet_01v8": "sky130_fd_pr/nfet_01v8.sym",
    "pfet_01v8": "sky130_fd_pr/pfet_01v8.sym",
    "res_xhigh_po_0p35": "sky130_fd_pr/res_xhigh_po_0p35.sym",
}
# pin offsets of the kit's symbols
PINS = {
    "nfet_01v8": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet_01v8": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    # xschem netlists the resistor's pins M, P and B in that order, as r0, r1 and sub
    "res_xhigh_po_0p35": {"r0": (0, 30), "r1": (0, -30), "sub": (-20, 0)},
}
# pins whose wire runs left
LEFT = ("g", "sub")
STUB = 40
# rows for devices without a place
ROW = 12
PITCH = 200
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"


def _pin_symbol(port):
    if port in ("vdd", "vss"):
        return "iopin.sym"
    return "opin.sym" if port == "vout" else "ipin.sym"


def _attributes(device):
    if device.kind == "resistor":
        return (f"name={device.name}\nL={device.l:.10g}\nmodel={device.model}\nspiceprefix=X\n"
                f"mult=1\n")
    return (f"name={device.name}\nL={device.l:g}\nW={device.w:g}\nnf={device.nf}\nmult=1\n"
            f"model={device.model}\nspiceprefix=X\n")


def sch(params):
    title = (f"Written by python -m sunlay.blocks.ota.schematic for the {params.shifter} "
             f"candidate. Edit the generator, not this file.")
    return sch_of(core.expanded(params), title, PLACE)


def sch_of(circuit, title, place=None):
    """The schematic of a flat Circuit. Devices missing from place go on rows of ROW,
    PITCH apart, below the placed ones."""
    place = place or {}
    lines = [HEADER, f"T {{{title}}} -400 -120 0 0 0.4 0.4 {{}}"]
    top = max((y for _, y in place.values()), default=-PITCH) + PITCH
    unplaced = 0
    labels = 0

    def label(x, y, net, left):
        nonlocal labels
        labels += 1
        # Flip lab_pin on a right-hand stub, because its text sits left of its pin.
        flip = 0 if left else 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels} sig_type=std_logic "
                     f"lab={net}}}")

    for device in circuit.devices:
        if device.name in place:
            x0, y0 = place[device.name]
        else:
            x0, y0 = unplaced % ROW * PITCH, top + unplaced // ROW * PITCH
            unplaced += 1
        lines.append(f"C {{{SYMBOL[device.model]}}} {x0} {y0} 0 0 {{{_attributes(device)}}}")
        for terminal, (dx, dy) in PINS[device.model].items():
            x, y = x0 + dx, y0 + dy
            left = terminal in LEFT
            end = x - STUB if left else x + STUB
            net = device.net(terminal)
            lines.append(f"N {x} {y} {end} {y} {{lab={net}}}")
            label(end, y, net, left=left)
    for k, port in enumerate(circuit.ports):
        lines.append(f"C {{{_pin_symbol(port)}}} -400 {k * 40} 0 0 {{name=p{k + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


class SchematicError(RuntimeError):
    """An xschem netlist that is missing or cannot be read."""


def netlist(path, folder):
    """Netlists a schematic with xschem in batch mode and returns the SPICE text. xschem
    runs with its own HOME inside the folder, because it wants a ~/.xschem folder."""
    if shutil.which("xschem") is None:
        raise SchematicError("xschem is not installed")
    rc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise SchematicError(f"the kit's xschemrc is missing: {rc}")
    folder = Path(folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    path = Path(path).resolve()
    done = subprocess.run(
        ["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(rc), "-o", str(folder.resolve()),
         str(path)],
        cwd=folder, capture_output=True, text=True, env=dict(os.environ, HOME=str(home.resolve())),
        timeout=120)
    out = folder / (path.stem + ".spice")
    if done.returncode != 0 or not out.is_file():
        raise SchematicError(f"xschem wrote no netlist for {path} (exit {done.returncode})")
    return out.read_text()


INSTANCE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) (.*)$")
RESISTOR = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) (.*)$")


def read_netlist(text):
    """The devices of an xschem netlist, each name mapped to (d, g, s, b, model, W, L, nf)
    or, for a resistor, to (r0, r1, sub, model, L, mult)."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    devices = {}
    for line in joined:
        if not line.startswith("X"):
            continue
        match = RESISTOR.match(line)
        if match and match.group(5) in sky130.RESISTORS:
            name, r0, r1, body, model, rest = match.groups()
            params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", rest))
            try:
                size = (float(params["L"]), int(params["mult"]))
            except (KeyError, ValueError):
                raise SchematicError(f"netlist line without L or mult: {line!r}") from None
            devices[name] = (r0, r1, body, model) + size
            continue
        match = INSTANCE.match(line)
        if not match or match.group(6) in sky130.RESISTORS:
            raise SchematicError(f"netlist line not understood: {line!r}")
        name, d, g, s, b, model, rest = match.groups()
        params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", rest))
        try:
            size = (float(params["W"]), float(params["L"]), int(params["nf"]))
        except (KeyError, ValueError):
            raise SchematicError(f"netlist line without W, L or nf: {line!r}") from None
        devices[name] = (d, g, s, b, model) + size
    if not devices:
        raise SchematicError("the netlist holds no device")
    return devices


def differences(circuit, devices):
    """Where the netlisted schematic and the Circuit disagree, one line each."""
    expected = {d.name: _expected(d) for d in circuit.devices}
    lines = [f"{name}: only in the Circuit" for name in expected if name not in devices]
    lines += [f"{name}: only in the schematic" for name in devices if name not in expected]
    for name in expected.keys() & devices.keys():
        want, got = expected[name], devices[name]
        words = sum(isinstance(value, str) for value in want)
        if (len(want) != len(got) or want[:words] != got[:words]
                or any(abs(a - b) > 1e-9 for a, b in zip(want[words:], got[words:]))):
            lines.append(f"{name}: Circuit {want}, schematic {got}")
    return sorted(lines)


def _expected(device):
    nets = tuple(device.net(t) for t in device.terminals)
    if device.kind == "resistor":
        return nets + (device.model, device.l, 1)
    return nets + (device.model, device.w, device.l, device.nf)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sunlay.blocks.ota.schematic")
    parser.add_argument("--shifter", default=core.CoreParams().shifter, choices=core.SHIFTERS)
    parser.add_argument("--block", action="store_true", help="the block gain_boosted_ota instead")
    parser.add_argument("out", help="the .sch file to write")
    args = parser.parse_args(argv)
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(block_sch() if args.block else sch(core.CoreParams(shifter=args.shifter)))
    return 0


def block_sch():
    from sunlay.blocks.ota import bias
    return sch_of(bias.circuit(), "Written by python -m sunlay.blocks.ota.schematic --block. "
                  "Edit the generator, not this file.")


if __name__ == "__main__":
    sys.exit(main())
