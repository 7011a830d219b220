# Sunlay

Sunlay is a Python library of SKY130 layout primitives and of the analog blocks built from them. Each generator takes one frozen parameter set and writes two views from it: a schematic netlist through Hdl21 and sky130-hdl21, and a layout drawn with klayout.db from the kit's layers. The first block will be a trimmed, sub-threshold, inverter-based gain-boosted OTA for switched-capacitor front ends.

## Set-up

On a fresh machine, two commands:

    make        # the venv in .venv/, every layout and netlist in build/, the views
    make test   # pytest, both signoff runs, then signoff/pending

The project needs Python 3.11 (Hdl21 pins pydantic), GNU make, ngspice, xschem, and the machine's sign-off command `signoff`, which runs Magic, Netgen, KLayout and ngspice. The Python packages are pinned in `pyproject.toml` (hdl21 7.0.0, sky130-hdl21 7.0.0, klayout, numpy, pytest) and installed into `.venv/` by `make`. Every package named in the plan is served by PyPI, so no substitute was needed. `PDK_ROOT` must point at the folder that holds `sky130A`.

`.ci/run` installs what is missing and calls `make test`. It fails when pytest fails, when one of our own checks fails (the ring check, the passives, the hand model, the sweep, the servo and the floorplan at tt), or when either signoff run ends in SIGNOFF FAIL or SIGNOFF ERROR.

Our own checks name each miss by a key such as `sunlay:sweep:tt:n7` and print it on the error stream. A miss whose key is a row of `signoff/pending` is a listed miss: it is printed and does not fail the run. Any other miss, and any check that cannot run or reads a value that is not a finite number, exits non-zero.

## Sign-off

Sign-off is `signoff run signoff/primitives.toml` for the primitives' test instances and `signoff run signoff/ota.toml` for the OTA. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints. No release is cut while that file holds a row.

The limits files `signoff/primitives.limits.toml` and `signoff/ota.limits.toml` are the specification's, copied unchanged, and are never edited here.

## Layout

| Path | Holds |
|---|---|
| `sunlay/tech/sky130.py` | GDS layers, the 5 nm grid and the rule values, under the kit's rule names |
| `sunlay/circuit.py` | the `Circuit` and its Hdl21 and plain SPICE writers |
| `sunlay/layout/` | boxes, contact rows and labels on klayout.db, vias, met2 and met3 straps and port labels on met2 |
| `sunlay/primitives/` | the strip drawing, `mos`, `mirror`, `pair`, `cascode`, `isolated`, `resistor`, `moscap`, `mim`, `stack`, `row`, the tap rings |
| `sunlay/blocks/ota/` | the OTA core's parameters and generator, the bias generator and the block `gain_boosted_ota`, the xschem schematic writer; nothing here imports the characterisation |
| `sunlay/characterisation/` | the operating-point study, the code sweep, the servo's settling and start-up, calibration's proof and per-bit check, the mismatch runs, the passive test instances' values, the floorplan estimate |
| `sunlay/analysis/` | the hand model of the OTA core and `make hand` |
| `sunlay/checks/` | the ring-closure check, and the reading of `signoff/pending` for our own checks' misses |
| `sunlay/sim.py` | our own ngspice runs and the reading of their figures |
| `benches/` | ngspice decks, with the study's in `benches/study/` |
| `xschem/` | schematics written from the generators (edit the generator, not the file) |
| `sunlay/build.py` | writes every test instance to `build/gds/` and `build/spice/` |
| `signoff/` | configurations, the locked limits, `pending` |
| `doc/` | design notes, the design review table, and `reports/` written by the study |
| `tests/` | pytest files, and `faults/` with the planted faults |

## Primitives

| Generator | Draws |
|---|---|
| `mos` | nfet_01v8 or pfet_01v8 in fingers on one diffusion strip, a shorted dummy finger at each end, source and drain buses on met1, the gates joined in a contacted row and brought to a met1 pad |
| `mirror` | a 1:N mirror of two-finger units, reference and output interleaved on one strip, diode-connected reference |
| `pair` | two matched devices in common centroid, ABBA in one row or ABBA over BAAB in two, drains routed alike |
| `cascode` | an input device and its cascode interdigitated on one strip, or side by side with the cascode in a well of its own tied to the middle node |
| `isolated` | an nfet in an isolated p-well inside a deep n-well, its body on a port of its own |
| `resistor` | a ladder of equal 0.35 µm xhigh_po legs at a 0.56 µm pitch, joined in series on li1, chosen taps on met1 pads, a dummy leg at each end |
| `moscap` | an nfet or pfet MOS capacitor without end dummies, folded to a gate area and an outline aspect |
| `mim` | a MIM capacitor of a given value and aspect on met3 and met4 only, top plate up to met4 |
| `stack` | units of one W and L in series on one strip under one gate, the inner diffusions shared and uncontacted, one pair of end dummies |
| `row` | strips whose devices share a body net in one well and one ring, wrapped into lines, nets tied to the ring; or isolated p-wells with bodies of their own side by side in one deep n-well |
| `rings` | a closed p+ tap ring on the substrate, or an n+ ring in the n-well it draws, contacted on li1 and met1 every 0.51 µm |

A generator that gets a parameter it cannot draw raises `ValueError` naming the rule and the value, and writes nothing. The design note "Layout primitives" describes the drawing, the netlist form and what Magic extracts from the isolated p-well.

Test instances, all in `signoff/primitives.toml` and each inside the guard ring of its type:

| Cell | Contents |
|---|---|
| `mos_n_w4_l1_f4` | nfet W = 4 µm, L = 1 µm, 4 fingers |
| `mos_p_w4_l1_f4` | pfet W = 4 µm, L = 1 µm, 4 fingers |
| `mos_n_w10_l0p5_f2` | nfet W = 10 µm, L = 0.5 µm, 2 fingers |
| `mos_p_w3_l0p15_f3` | pfet W = 3 µm, L = 0.15 µm, 3 fingers |
| `mos_n_w4_l1_f4_pwell` | nfet W = 4 µm, L = 1 µm, 4 fingers, in an isolated p-well, body on port b, deep n-well on vdd |
| `mirror_n_1x4` | nfet mirror 1:4, unit W = 1 µm, L = 1 µm, measured by the bench `benches/mirror.sp` |
| `mirror_p_1x2` | pfet mirror 1:2, unit W = 1 µm, L = 1 µm |
| `pair_n_w2_l1_f4_abba` | nfet pair W = 2 µm, L = 1 µm, 4 fingers each, one row |
| `pair_n_w2_l1_f4_abba_baab` | the same pair in two rows |
| `cascode_n_w2_l1_l0p5` | nfet W = 2 µm, L = 1 µm under a cascode W = 2 µm, L = 0.5 µm, one strip |
| `cascode_p_w2_l1_l0p5` | the pfet version in one n-well |
| `cascode_p_w2_l1_l0p5_wells` | the pfet version with the cascode in its own n-well |
| `cascode_n_w2_l1_l0p5_wells` | the nfet version with the cascode in an isolated p-well |
| `resistor_l10_x12` | xhigh_po ladder of 12 legs of 10 µm, taps lo, t4, t7 and hi, in a substrate ring on vss |
| `moscap_n_a100` | nfet MOS capacitor, 100 µm² of gate at L = 4 µm, ports g and b |
| `moscap_p_a100` | the pfet version in its n-well |
| `mim_1000f_r1p5` | 1 pF MIM capacitor at aspect 1.5, ports top and bottom, in a substrate ring on vss |
| `stack_n_w0p5_l4_x4` | four nfet units of W = 0.5 µm, L = 4 µm in series |
| `stack_p_w0p42_l0p5_x2` | two pfet units of W = 0.42 µm, L = 0.5 µm in series |
| `row_n_lines` | an nfet, a stack of four units and a second nfet in one substrate ring on vss, in two lines, the drains of the two lines joined on met2 and met3, every port on met2 at the ring's edge |
| `row_p_mos_stack` | a pfet and a stack of two pfet units in one n-well on vdd |
| `row_n_pwells` | two isolated p-wells, bodies ba and bb, in one deep n-well on vdd |

W is the total width over all fingers. `sunlay/layout/route.py` draws via1 and via2 with their pads, met2 straps along x and met3 straps along y between placed cells, and port labels on met2 at a cell's edge. `python -m sunlay.checks.rings build/gds/*.gds` checks that every device lies inside a closed ring of its kind, a p+ ring off the n-wells and an n+ ring inside one, and `make test` runs it. `make passives` extracts the twelve passive instances with `signoff extract`, simulates them at tt and holds their values to hand values (2 % for the ladder, 5 % for the capacitors); `make test` runs the same comparison. Its report is `doc/reports/passives.txt`.

`make floorplan` draws every region of the block `gain_boosted_ota` at the current sizing with these primitives, each region in a cell of its own in `build/floorplan/`, and writes each region's bounding box, their sum and the sum with 30 % for routing to `doc/reports/area.txt`; `make test` runs it too. It only estimates, and none of its cells is the layout. The design note "Floorplan estimate" gives the method and the result.

## OTA core

The core of the OTA is generated by `sunlay/blocks/ota/core.py` from one frozen parameter set. `make` writes its xschem schematic to `xschem/ota_core.sch`, and pytest netlists that schematic with xschem and holds it to the generator's `Circuit`. `make study` runs the operating-point study at the five corners, for each candidate P-side shifter and for both trim forms, and writes `doc/reports/ota_study.txt` (3.7 minutes with two jobs in a run at revision ae78c01, whose report equals the committed one; CI runs only the study's parser tests). The design note "OTA core" records the choice, the sizing and the study's tables.

## Hand model

`make hand` evaluates the reference paper's equations (1) to (18), extended to our core, from the operating point of each corner at the study's calibrated code, and writes `doc/reports/hand.txt` with the model beside the study's AC and noise runs, the noise share of every device, the two core faults and the figure of merit. `make test` runs its tt corner. The design note "Hand analysis" gives the equations as evaluated and the comparison.

## The block

`gain_boosted_ota` (`sunlay/blocks/ota/bias.py`) is the core with a replica at an eighth of its size, a poly ladder from vcm for the load gates and the eight trim taps, a tree of pass-gate multiplexers on trim0 to trim2, a servo that holds the replica's midpoint on vcm through M2p's n-well, and irep, a 32nd of the main stack current. `make` writes its netlist to `build/spice/gain_boosted_ota.spice` and `make views` its schematic to `xschem/gain_boosted_ota.sch`. `make sweep` runs every trim code at the five corners and at ff and 70 °C and writes `doc/reports/bias_sweep.txt`; `make test` runs its tt corner. The design note "Bias generator and the block" gives the design and the sweep's results. `make settle` steps vcm by 10 mV at codes 0 and 7 and the marked code, reads the servo's and the main loop's gains by double injection, and powers the block up from zero with vwp free or held at either end, at the five corners, and writes `doc/reports/servo.txt`; `make test` runs its tt corner.

## Benches

`signoff/ota.toml` runs the loop, noise, swing and settle benches of `benches/` on the block's schematic at the five corners and over 40 mismatch samples, each calibrating the trim first, and plants the faults M5p diode-connected and M3p four times wider. `make hand` also holds the hand model to those benches at tt (`doc/reports/block_hand.txt`). The design note "Benches of the block" gives every row at every corner. `make calibration-check` runs the trim's per-bit check at ff, which the fault 'a trim bit stuck' must fail. `make proof` compares calibration's pick with a full code sweep at every corner and in eight mismatch samples of each (`doc/reports/calibration_proof.txt`), and `make mc` runs calibration over `MC_RUNS` samples at `CORNER` (default 500 at tt, `doc/reports/mc_tt.txt`), with the stack current, irep and the loop's figures at the calibrated code of each. `make mismatch` runs the project's mismatch model at tt and fs (`doc/reports/mismatch.txt`): each device's threshold sigma from the kit, its sensitivity of the stack current, irep and V_mid, their sum in quadrature and its prediction of the calibrated code, the least unity-gain frequency and the greatest I_Q in 40 samples. None of the three runs in CI. The design note "Accuracy of calibration" gives the model, its check against `make mc` and the resizing of the replica.
