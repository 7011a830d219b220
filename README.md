# Sunlay

Sunlay is a Python library of SKY130 layout primitives and of the analog blocks built from them. Each generator takes one frozen parameter set and writes two views from it: a schematic netlist through Hdl21 and sky130-hdl21, and a layout drawn with klayout.db from the kit's layers. The first block will be a trimmed, sub-threshold, inverter-based gain-boosted OTA for switched-capacitor front ends.

## Set-up

On a fresh machine, two commands:

    make        # the venv in .venv/, every layout and netlist in build/, the views
    make test   # pytest, both signoff runs, then signoff/pending

The project needs Python 3.11 (Hdl21 pins pydantic), GNU make, and the machine's sign-off command `signoff`, which runs Magic, Netgen, KLayout and ngspice. The Python packages are pinned in `pyproject.toml` (hdl21 7.0.0, sky130-hdl21 7.0.0, klayout, numpy, pytest) and installed into `.venv/` by `make`. Every package named in the plan is served by PyPI, so no substitute was needed. `PDK_ROOT` must point at the folder that holds `sky130A`.

`.ci/run` installs what is missing and calls `make test`. It fails when pytest fails or when either signoff run ends in SIGNOFF FAIL or SIGNOFF ERROR.

## Sign-off

Sign-off is `signoff run signoff/primitives.toml` for the primitives' test instances and `signoff run signoff/ota.toml` for the OTA. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints. No release is cut while that file holds a row.

The limits files `signoff/primitives.limits.toml` and `signoff/ota.limits.toml` are the specification's, copied unchanged, and are never edited here.

## Layout

| Path | Holds |
|---|---|
| `sunlay/tech/sky130.py` | GDS layers, the 5 nm grid and the rule values, under the kit's rule names |
| `sunlay/circuit.py` | the `Circuit` and its Hdl21 and plain SPICE writers |
| `sunlay/layout/` | boxes, contact rows and labels on klayout.db |
| `sunlay/primitives/` | `mos`, the tap rings, and a device inside its ring |
| `sunlay/build.py` | writes every test instance to `build/gds/` and `build/spice/` |
| `signoff/` | configurations, the locked limits, `pending` |
| `doc/` | design notes and the design review table |
| `tests/` | pytest files |

## Primitives

| Generator | Draws |
|---|---|
| `mos` | nfet_01v8 or pfet_01v8 in fingers on one diffusion strip, a shorted dummy finger at each end, source and drain buses on met1, the gates joined by a contacted poly bar and brought to a met1 pad |
| `rings.draw`, kind `substrate` | a closed p+ tap ring, contacted on li1 and met1 at a 0.51 µm pitch |
| `rings.draw`, kind `nwell` | a closed n+ tap ring in the n-well that it draws around everything inside |

A generator that gets a parameter it cannot draw raises `ValueError` naming the rule and the value, and writes nothing.

Test instances, in `signoff/primitives.toml`:

| Cell | Device | Ring |
|---|---|---|
| `mos_n_w4_l1_f4` | nfet W = 4 µm, L = 1 µm, 4 fingers | substrate |
| `mos_p_w4_l1_f4` | pfet W = 4 µm, L = 1 µm, 4 fingers | n-well |
| `mos_n_w10_l0p5_f2` | nfet W = 10 µm, L = 0.5 µm, 2 fingers | substrate |
| `mos_p_w3_l0p15_f3` | pfet W = 3 µm, L = 0.15 µm, 3 fingers | n-well |

Each has the ports `d g s b`. W is the total width over all fingers.
