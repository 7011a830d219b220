Bias generator and the block
============================

The block ``gain_boosted_ota`` holds the core of the design note "OTA core", a replica of that core at an eighth of its size, and a bias generator that makes every gate and well voltage from vcm and vdd. Nothing ideal is left inside it. ``sunlay/blocks/ota/bias.py`` builds its ``Circuit`` from ``core.BLOCK_CORE`` and one ``BiasParams``, the netlist goes to ``build/spice/gain_boosted_ota.spice``, and ``make views`` draws ``xschem/gain_boosted_ota.sch``, which pytest netlists with xschem and holds to the ``Circuit``.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Function
   * - vin, vout
     - inverting input and output, 2.5 pF load
   * - vcm
     - 0.9 V reference, feeds the ladder, the PMOS load gates and the servo
   * - trim0, trim1, trim2
     - trim code, 0 or 1.8 V, code = trim0 + 2 trim1 + 4 trim2
   * - irep
     - a quarter of the replica's stack current, held at 0.9 V by the fixture
   * - vdd, vss
     - supplies

Bias generator
--------------

**Ladder.** A ladder of the kit's xhigh_po resistor, 0.35 µm wide, runs from vcm to vss and carries about 0.1 µA. Its taps give vbn (0.635 V, the gates of the follower loads M3n and M8n), vb5n (0.60 V, the booster load M5n and the servo's tail) and the eight trim taps, each a fixed fraction of V_cm. Each segment's length is its share of 9 MΩ at 7370 Ω/µm, 1221 µm in all. A ladder of MOS diodes was tried first and dropped. A diode at 80 mV carries about 0.1 nA even in the kit's low-threshold nfet, so eleven of them could not feed a p-well that draws tens of picoamperes, and body effect made their steps run from 26 to 150 mV. The kit's xhigh_po model has a resistance that falls at hundreds of volts, so an operating point found by plain Newton from zero can land on a solution with the ladder's taps hundreds of volts out. Every bench of the block therefore starts with ``.options noopiter`` and a ``.nodeset`` of the taps near their values.

**PMOS loads.** The gates of M3p and M6p sit on vcm, a fixed V_SG of 0.9 V, which is a fraction of one of vdd − V_cm. Both are 0.5 µm long, where that V_SG gives a useful current in fingers of 0.42 µm. No second ladder is needed between vdd and vcm.

**Trim.** The eight taps lie 78 mV apart, from 0.180 to 0.726 V. A binary tree of seven 2:1 transmission-gate multiplexers, driven by trim0 to trim2 and their complements from three inverters, puts one tap on vwn, the p-well of M2n and of the replica's M2n. The tree draws no static current. A higher code raises vwn, lowers M2n's threshold and strengthens the N side. The top tap was lowered from 0.75 V to 0.726 V because M2n's source junction draws 1.13 nA at ff and 70 °C from a 0.74 V tap and 0.85 nA from 0.726 V.

**Replica.** Every core device is drawn as unit fingers, and the replica takes an eighth of each: whole units where the core has eight or more, units in series with a common gate where it has fewer (M4n, M3n, M8n, M5n, M3p and M6p). The replica's input sits on its output (vrep) with an nfet MOS capacitor of 0.3 pF there, its M2p shares vwp with the core's and its M2n shares vwn.

**Servo.** A five-transistor amplifier compares vrep with vcm and drives vwp, the n-well of both M2p. vrep sits on the mirror's diode side, so vwp rises when the replica's midpoint rises, which weakens the P side and brings the midpoint back. Its tail is an nfet unit of 0.5 µm by 4 µm on vb5n, and an nfet MOS capacitor of 10 µm by 12 µm on vwp sets the servo's dominant pole.

**irep.** Two units of the replica's M1n in series, on the replica's M1n gate, copy a quarter of the replica's stack current to irep. irep is therefore a 32nd of the main stack current where the replica follows the core.

**Capacitors.** pfet MOS capacitors on vbn, vb5n and vwn, with their channel on vdd, stay inverted for every tap voltage. They filter the ladder's noise on the load gates and on the well.

Code sweep
----------

``make sweep`` runs ``benches/sweep.sp`` at the five corners and at ff and 70 °C, one ngspice session a corner, with the block in unity feedback, 2.5 pF on vout, vcm at 0.9 V and irep held at 0.9 V. At each code it prints V_mid, the replica's midpoint, vwp, vwn, irep, the main stack current, I_Q as the current entering at vdd, vcm and irep (each counted only where it enters), every follower's current in the core and in the replica, and the current into M2n's p-well. The code whose irep lies nearest 43.75 nA in ratio is marked, as calibration will pick it. That target is a 32nd of a stack of 1.4 µA, so that the target over the square root of one step of 1.4 still leaves about 1.18 µA.

The run ``make sweep`` at revision ``b12a6bf`` (``doc/reports/bias_sweep.txt``) gave the following at the marked codes. The poles and the unity-gain frequency are the hand model's (design note "Hand analysis") at the marked code.

.. csv-table::
   :header: "corner", "code", "V_mid (mV)", "replica (mV)", "I_Q (µA)", "vwp (V)", "vwp − M2p source (V)", "stack (µA)", "p4, p5, UGB (MHz)", "failed"

   "tt", "4", "904.0", "901.9", "4.65", "1.107", "0.122", "1.30", "34.6, 16.0, 2.64", "none"
   "ss", "5", "902.7", "900.5", "3.51", "0.945", "−0.021", "1.27", "23.2, 10.1, 2.54", "none"
   "ff", "3", "905.6", "903.7", "6.37", "1.328", "0.326", "1.38", "50.8, 24.6, 2.84", "none"
   "fs", "6", "903.5", "904.6", "5.93", "1.564", "0.530", "1.40", "98.8, 7.3, 2.86", "p5"
   "sf", "2", "905.1", "899.9", "5.72", "0.769", "−0.157", "1.43", "10.4, 31.1, 2.85", "none"

Every marked code sits at least one code from each end, V_mid lies within 6 mV of 900 mV, I_Q stays at 6.37 µA or less, the servo holds, and the replica's midpoint lies within 5.2 mV of the core's V_mid. The core study's conditions hold at every corner but one. At fs p5 is 7.3 MHz, under three unity-gain frequencies (8.6 MHz), because the N follower carries only 0.48 µA there. Sizing the N follower at fs is the sizing step's work, and ``signoff/pending`` lists it.

Cases from the second review
----------------------------

Each case of the review of the revised plan that this step owns was run in the sweep above.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Finding
     - Result (``make sweep`` at ``b12a6bf``)
   * - 10, trim range
     - The marked codes are 2 (sf), 3 (ff), 4 (tt), 5 (ss) and 6 (fs), each at least one code from each end. The top tap's p-well current at ff and 70 °C is 0.85 nA with both M2n counted, under 1 nA.
   * - 11, servo floor
     - vwp may fall to 0.3 V under M2p's source. At sf it sits 0.157 V under at the marked code, but from code 5 up it falls more than 0.3 V under (vwp is 0.42 V at code 7), because the amplifier has no floor. The rule therefore holds at the marked codes and not at every code, and ``signoff/pending`` lists the missing floor. At fs the servo rails at vdd for codes 0 to 5, because the fast PMOS load makes the P side too strong at weak N codes. Each bit's step in irep, taken over every pair of codes that differ in that bit alone and where the servo holds at both, is 1.39 to 1.49 for trim0, 1.94 to 2.21 for trim1 and 3.88 to 4.66 for trim2 at tt, ss, ff and sf. At fs only trim0 has such a pair (1.49).
   * - 13, replica
     - The replica's midpoint lies within 5.2 mV of the core's V_mid at every marked code (sf), against a limit of 10 mV.
   * - 15, I_Q at the pins
     - I_Q from the pins and a hand sum of the branches (both cores' stacks, boosters and followers, the servo's tail, the ladder by Ohm's law and irep) agree within 1 nA at every corner.
   * - 16, well current
     - The p-well of both M2n draws −4 to −14 pA at the marked codes, a small reverse current.

What the operating point cannot show
------------------------------------

The servo is a loop around the replica, and an operating point finds its equilibrium whether that equilibrium is stable or not. The sweep therefore says nothing of the servo's phase margin, its settling after a step of vcm, or whether the block powers up into the point found here. Those are the next step's benches.
