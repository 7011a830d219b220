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

**PMOS loads.** The gate of M3p sits on vcm, a fixed V_SG of 0.9 V, which is a fraction of one of vdd − V_cm. It is 0.5 µm long, where that V_SG gives a useful current in fingers of 0.42 µm. No second ladder is needed between vdd and vcm. From sizing B1 the N booster's load M6p sits on vb5n instead, one unit of 0.42 µm by 8 µm with a V_SG of 1.2 V, near strong inversion, so that its current moves about two times over the corners where on vcm it moved nine times (design note "Target and trim").

**Trim.** From sizing B1 the eight taps lie 55 mV apart, from 0.447 to 0.832 V (design note "Target and trim"); before it they lay 78 mV apart, from 0.180 to 0.726 V. A binary tree of seven 2:1 transmission-gate multiplexers, driven by trim0 to trim2 and their complements from three inverters, puts one tap on vwn, the p-well of M2n and of the replica's M2n. The tree draws no static current. A higher code raises vwn, lowers M2n's threshold and strengthens the N side. The top tap was once lowered from 0.75 V to 0.726 V because M2n's source junction draws 1.13 nA at ff and 70 °C from a 0.74 V tap and 0.85 nA from 0.726 V. The top code is used only at fs near 27 °C now, and the note "Target and trim" states the well's current there.

**Replica.** Every core device is drawn as unit fingers, and the replica takes an eighth of each: whole units where the core has eight or more, units in series with a common gate where it has fewer (M4n, M3n, M8n, M5n, M3p and M6p). Five of its devices and the irep copy are square arrays of those units, k chains of k times the units in series, so that they carry the same current with k squared times the gate area: RM7n and RM3p with k = 3, RM3n, RM1p, RM1n and the irep copy with k = 2 (``BiasParams.replica_area`` and ``irep_area``). The main core's M3p is itself 8 chains of two units. The design note "Accuracy of calibration" gives the reason and the cost. The replica's input sits on its output (vrep) with an nfet MOS capacitor of 0.3 pF there, its M2p shares vwp with the core's and its M2n shares vwn.

**Servo.** A five-transistor amplifier compares vrep with vcm and drives vwp, the n-well of both M2p. vrep sits on the mirror's diode side, so vwp rises when the replica's midpoint rises, which weakens the P side and brings the midpoint back. Its tail is an nfet unit of 0.5 µm by 4 µm on vb5n, and an nfet MOS capacitor of 10 µm by 12 µm on vwp sets the servo's dominant pole.

**irep.** Two units of the replica's M1n in series, on the replica's M1n gate, copy a quarter of the replica's stack current to irep. By the units irep would be a 32nd of the main stack current; in simulation the main stack carries 29.3 to 30.5 times irep over the corners at sizing B1, because the replica's arrays and the copy's own units do not scale exactly (design note "Target and trim").

**Capacitors.** pfet MOS capacitors on vbn, vb5n and vwn, with their channel on vdd, stay inverted for every tap voltage. They filter the ladder's noise on the load gates and on the well.

Code sweep
----------

``make sweep`` runs ``benches/sweep.sp`` at the five corners and at ff and 70 °C, one ngspice session a corner, with the block in unity feedback, 2.5 pF on vout, vcm at 0.9 V and irep held at 0.9 V. At each code it prints V_mid, the replica's midpoint, vwp, vwn, irep, the main stack current, I_Q as the current entering at vdd, vcm and irep (each counted only where it enters), every follower's current in the core and in the replica, and the current into M2n's p-well. The code whose irep lies nearest the target in ratio is marked, as calibration will pick it. Up to sizing A4 that target was 43.75 nA, a 32nd of a stack of 1.4 µA. From sizing B1 it is set from the unity-gain row, and the sweep also checks that each corner's code keeps a code beyond it on each side with room for the spread of mismatch (design note "Target and trim").

The run ``make sweep`` at revision ``eee96f4`` (``doc/reports/bias_sweep.txt``), with the core at its sizing D (design note "OTA core", section Sizing of the block), gave the following at the marked codes. The poles and the unity-gain frequency are the hand model's (design note "Hand analysis") at the marked code.

.. csv-table::
   :header: "corner", "code", "V_mid (mV)", "replica (mV)", "I_Q (µA)", "vwp (V)", "vwp − M2p source (V)", "stack (µA)", "p4, p5, UGB (MHz)", "failed"

   "tt", "5", "903.2", "901.6", "5.03", "1.069", "0.091", "1.48", "34.2, 19.5, 2.96", "none"
   "ss", "6", "902.1", "900.1", "3.86", "0.898", "−0.058", "1.50", "22.9, 11.9, 2.96", "none"
   "ff", "4", "904.8", "903.4", "6.84", "1.296", "0.299", "1.51", "50.5, 30.8, 3.08", "none"
   "fs", "6", "904.0", "905.5", "5.68", "1.657", "0.612", "1.15", "100.5, 8.6, 2.36", "none"
   "sf", "3", "904.6", "899.8", "6.30", "0.755", "−0.167", "1.52", "10.4, 39.7, 3.00", "none"

Every marked code sits at least one code from each end, V_mid lies within 5 mV of 900 mV, I_Q stays at 6.84 µA or less, the servo holds, the replica's midpoint lies within 4.8 mV of the core's V_mid, and the core study's conditions hold at every corner. With the first sizing (A, ``make sweep`` at ``b12a6bf``) p5 at fs fell under three unity-gain frequencies, and sizing D was chosen for it. The sweep run again at ``5c918d7``, with every operating point proven a dc solution (design note "Benches of the block"), now stands in ``doc/reports/bias_sweep.txt``; at the five corners it agrees with the run at ``eee96f4`` at every code within 0.1 mV in V_mid and the replica's midpoint, 1 mV in vwp, 0.2 % in irep, 0.1 % in I_Q, 4 nA in any follower's current and 0.1 pA in the well current. At ff and 70 °C it does not: there the run at ``eee96f4`` had read codes 4 to 7 from points that were sane but not solutions (code 4 with vwn at 0.504 V where its tap gives 0.492 V, and only 0.052 µA entering at vcm where the ladder draws 0.100 µA), which the rerun replaces with proven ones.

Cases from the second review
----------------------------

Each case of the review of the revised plan that this step owns was run in the sweep above.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Finding
     - Result (``make sweep`` at ``eee96f4``)
   * - 10, trim range
     - The marked codes are 3 (sf), 4 (ff), 5 (tt), 6 (ss) and 6 (fs), each at least one code from each end. The top tap's p-well current at ff and 70 °C read 1.15 nA with both M2n counted, over the 1 nA of the rule, but from a point that was not a solution. The rerun at ``5c918d7`` on proven points gives 0.995 nA at that code, under the rule by 0.5 %, so the rule holds with almost no margin and its row has left ``signoff/pending``. It was 0.85 nA with sizing A, whose smaller N follower left M2n's source higher.
   * - 11, servo floor
     - vwp may fall to 0.3 V under M2p's source. At sf it sits 0.167 V under at the marked code, but at codes 6 and 7 it falls more than 0.3 V under, because the amplifier has no floor. The rule therefore holds at the marked codes and not at every code, and ``signoff/pending`` lists the missing floor. At fs the servo rails at vdd for codes 0 to 5, because the fast PMOS load makes the P side too strong at weak N codes. Each bit's step in irep, taken over every pair of codes that differ in that bit alone and where the servo holds at both, is 1.39 to 1.50 for trim0, 1.95 to 2.21 for trim1 and 3.90 to 4.66 for trim2 at tt, ss, ff and sf. At fs only trim0 has such a pair (1.49).
   * - 13, replica
     - The replica's midpoint lies within 4.8 mV of V_mid at every marked code (sf), against a limit of 10 mV.
   * - 15, I_Q at the pins
     - I_Q from the pins and a hand sum of the branches (both cores' stacks, boosters and followers, the servo's tail, the ladder by Ohm's law and irep) agree within 2 nA at every corner.
   * - 16, well current
     - The p-well of both M2n draws −3.4 to −12.6 pA at the marked codes, a small reverse current.

Servo stability and start-up
----------------------------

The servo is a loop around the replica, and an operating point finds its equilibrium whether that equilibrium is stable or not, so the sweep says nothing of the servo's margin, its settling, or whether the block powers up into the point it finds. ``make settle`` (``sunlay/characterisation/servo.py``) runs three benches at every corner, at codes 0 and 7 and the sweep's marked code.

* ``benches/settle.sp`` holds the block in unity feedback with 2.5 pF, steps vcm by +10 mV at 50 µs and back at 550 µs, and writes V_mid and irep. ``benches/settle_post.py`` (``sunlay/characterisation/settling.py``) prints the settling time of each into 1 % of its step, the largest overshoot, and the ratio of the last two ringing peaks, the worse of the two steps.
* ``benches/servo_loop.sp`` breaks the servo between its amplifier's output and vwp, and the main loop at vout, and reads both loop gains by Middlebrook's double injection. It runs on a probe copy of the block whose servo output and vwp are ports, written into the run folder as a test fixture.
* ``benches/startup.sp`` ramps vdd and vcm from zero over 10 µs with every node at 0 V (``uic``), with vwp free, or held at 1.8 V or at 0.55 V (under its floor) by a switch that opens at 30 µs. It passes when V_mid, vwp and irep end within 1 % of the operating point.

The project's own limits, never eased, are a servo margin of at least 60° at every corner and those three codes, a ratio of the last two ringing peaks under 0.5, settling within 200 µs, and start-up into the operating point from every start. The run ``make settle`` at revision ``c6bd8c1`` (``doc/reports/servo.txt``), with sizing D and every operating point proven a dc solution (design note "Benches of the block"), gave the following. The run at ``e13f082``, before the proof, differed in two places: at sf and code 7 its servo-loop bench had read an operating point that was not a solution (servo gain −105 dB and a main loop of 0.00 MHz), and at tt and code 0 it read the crossing at 2.33 kHz.

.. csv-table::
   :header: "corner", "code", "servo crossing (kHz)", "servo margin (deg)", "main UGB (MHz)", "main margin (deg)", "settling V_mid, irep (µs)", "peak ratio"

   "tt", "0", "1.91", "167.6", "0.60", "86.1", "12.9, 17.7", "0.00"
   "tt", "5, marked", "14.85", "94.7", "3.00", "80.0", "16.3, 16.5", "0.00"
   "tt", "7", "18.79", "94.3", "6.14", "71.9", "11.6, 10.2", "0.00"
   "ss", "0", "6.65", "97.2", "0.40", "86.3", "36.7, 49.5", "0.00"
   "ss", "6, marked", "11.10", "94.4", "2.97", "77.0", "23.3, 28.1", "0.00"
   "ss", "7", "12.54", "94.2", "4.32", "70.8", "21.8, 26.0", "0.00"
   "ff", "0", "none", "−", "1.05", "85.6", "8.5, 3.1", "0.00"
   "ff", "4, marked", "18.12", "95.6", "3.12", "82.0", "14.9, 14.9", "0.00"
   "ff", "7", "26.28", "94.6", "8.83", "72.4", "8.6, 12.6", "0.01"
   "fs", "0", "none", "−", "0.87", "84.0", "9.7, 7.1", "0.00"
   "fs", "6, marked", "4.11", "104.0", "2.33", "78.9", "86.1, 100.3", "0.00"
   "fs", "7", "4.86", "96.5", "3.38", "73.9", "85.9, 97.7", "0.00"
   "sf", "0", "30.54", "93.3", "1.19", "83.9", "6.1, 12.9", "0.02"
   "sf", "3, marked", "39.91", "93.7", "3.02", "78.6", "6.1, 15.5", "0.03"
   "sf", "7", "69.08", "109.5", "10.00", "62.7", "7.3, 11.7", "0.10"

Every case holds. The servo's crossing lies two to three decades under the main loop's unity-gain frequency, and its margin is at least 93.3°, because the MOS capacitor on vwp is its only pole below the replica's own loop. At tt and code 0 the servo's gain is barely above one near dc, and its crossing at 1.9 kHz shows a margin of 168°. Where the servo rails (ff and fs at code 0) its loop gain stays under one, so it has no crossing and cannot ring, and the margin is not judged there; at sf and code 7 the servo holds on the proven point, with 9.4 dB of gain and a crossing at 69 kHz. The slowest settling is at fs (100.3 µs for irep), where the amplifier's tail, an nfet on vb5n, carries least. Every start, free or with vwp held at either end, ends on the operating point at every corner.

By hand, the servo crosses where the pair's g_m times the lever over the capacitance on vwp falls to one. At tt and code 5 that is 0.955 µS × 0.0678 / (2π × 0.911 pF) = 11.3 kHz, against 14.85 kHz in AC, 1.31 times. The lever, 61 mV of V_mid over 0.9 V of vwp, is the core study's at tt. The hand model's lever from the operating point, g_mb2p over M2p's node conductance times g_m1p over G_m, is 0.094 at this code and gives 15.5 kHz (design note "Benches of the block"). The lever grows with the code, which is why the AC crossing rises from code 0 to code 7 while the hand figure barely moves.

No compensation had to change. The first run at revision ``ca8fd30`` read a peak ratio of 7.5 at sf and code 7, where the stack carries 7.7 µA and the main loop's unity-gain frequency is 11.8 MHz. The waveform zigzagged from one 0.2 µs sample to the next, the trapezoidal rule's own ringing, and with Gear's method the same case reads 0.08. Both transient benches now integrate with Gear's method.
