Benches of the block
====================

``signoff/ota.toml`` measures every row of the specification on the schematic netlist of ``gain_boosted_ota`` at the five corners, and the mismatch rows over 40 fixed-seed samples at each. The layout is not drawn yet, so every row stays open on the after-extraction item, and ``signoff/pending`` lists each.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Bench
     - What it does
   * - ``benches/loop.sp``
     - Calibration first. It sets every code in turn (``alter``), finds the operating point, reads irep, and keeps the code whose irep lies nearest the target in ratio (61.81 nA from sizing B1, 43.75 nA before it; design note "Target and trim"), the lower code on a tie. At that code the loop is broken at vin and read by Middlebrook's double injection, and the operating point gives V_mid and I_Q. I_Q counts the current entering at vdd, vcm and irep, each only where it enters. Figures: code, gain_db, ugb_mhz, pm_deg, iq_ua, vmid_mv.
   * - ``benches/noise.sp``
     - Calibration, then ``.noise`` at vout from 1 Hz to 10 MHz with the series source in the feedback path as the input. Figure: out_uv.
   * - ``benches/swing.sp``
     - Calibration, then a dc source in the feedback path holds vout from V_mid + 350 mV to V_mid − 350 mV in steps of 50 mV while vin stays near V_mid, and the loop gain is read at 0.1 Hz at each step. Figures: gain_min_db and the offset where it falls.
   * - ``benches/settle.sp``
     - Calibration, then vcm stepped by 10 mV and back. ``benches/settle_post.py`` prints the settling times of V_mid and irep, the overshoot and the ratio of the last two ringing peaks.

The calibration is one block of text, the same in all four benches. The dc_gain_hot row runs the loop bench at 70 °C. The project adds three rows of its own on the servo (settling of V_mid and of irep within 200 µs, ringing ratio under 0.5), because no operating point, AC or noise run can see the servo ring. From sizing B1 it adds two more on the loop bench over 40 samples at each corner, ``unity_gain_bandwidth_mismatch`` (at least 2 MHz) and ``quiescent_current_mismatch`` (at most 8 µA), because a user reads "at least 2 MHz" as a yield and the target that buys it spends I_Q at ff. Every operating point that a bench reads is proven first, by one block of text that all the benches share (from ``proven operating point begins`` to ``proven operating point ends``). It stands in calibration's code loop at every code, after the code is chosen, at every step of the swing, and in the sweep, servo, start-up and calibration-proof benches before their readings. It tries up to four ways in. Way 0 is dynamic gmin stepping from nodesets on the ladder's taps and the cores' main nodes, then source stepping, then an 11 ms transient; ways 1 to 3 are transients alone (10 ms with the sources ramped over 2 ms, 33 ms over 3 ms, and 3.3 ms over 300 µs in 0.2 µs steps). A point is sane when the ladder's tap vbn lies above 0.05 vcm and below vcm and the replica's output within 0.1 V of vcm; without the nodesets the kit's xhigh_po model sent gmin stepping to solutions hundreds of volts out, or to a second solution with the output near ground, in about one run of twenty.

A sane point is proven when a transient from it out to 10 s, with steps of up to 20 ms, runs to its end and ends within 0.1 mV of the point at vout, the replica's output, vbn, vwn and vwp. Each step of that transient is a Newton solve started from the step before, and in 10 s a node whose time constant is 1 s or less comes within e^-10 of the way to its dc solution, so the end is a dc solution for every node whose time constant is under 1 s; the slowest node that the benches show is vwp, which the servo settles within 110 µs at every corner (signoff run at ``1cd13e8``). The steps stay at 20 ms or less because with steps of up to 2 s the way in that the transient runs first stopped on a timestep too small in ss sample 26 of signoff's seed, where the same way had found the point, and with steps of up to 20 s way 3 never ended inside the transient (ff sample 2). Every check in the block starts as failed, and only a line that ran clears it, so a transient that fails, stops short of 10 s or misses a watched node refuses the point. The block keeps the currents at the transient's end, which is a dc solution, and the benches read irep, I_Q and calibration's irep there. A point that fails either test is refused and the next way is tried; after the fourth the bench prints an error and fails the run.

Up to revision ``802567f`` the proof was a 2 ms transient from the point that moved no watched node by more than 0.1 mV and changed neither irep nor the supply current by more than 1 % over its second half. That bounds the distance from a solution only for a fast node. On the stand-in of ``tests/test_benches.py`` a vwp with 100 µF on 1 MΩ (a time constant of 100 s) was proven by a transient way with vwp at 0.18 mV, where its dc solution is 1.8 V. And a proving transient that failed on its own operating point left the count of moving nodes at zero, so the bench printed "proven". This happened in tt sample 612290010 of the draw with seed 20261229 at ``d88fa98``, and only the error lines in the log voided that run. Two other proofs were tried first and dropped. A dc sweep continued from the point would be a Newton solve from it, but signoff runs ngspice in HSPICE compatibility (``ngbehavior=hsa``), where a dc sweep solves every step afresh, and there the sweep gave back the transient way's own point at every step (sf, code 3). The same sweep with an event-driven instance in each bench, which sends the first step through the way in, fell back to the transient way at its later steps too on the stand-in.

ngspice leaves the source factor after a transient way in at 0.5 (1 − cos(π t / ramp)), t being the way's length, and the next dc solve uses it. Where t / ramp is even that factor is zero, and gmin stepping then solves the circuit with every source at zero, which the sanity test refuses. The former ways 0 (10 ms over 1 ms), 2 (30 ms over 3 ms) and 3 (3 ms over 300 µs) all had an even ratio, so that after any point that one of them proved, the next code's way 0 was refused as not sane and way 1 (10 ms over 2 ms, an odd ratio) found it. Each way's length is now an odd number of its ramps (11, 5, 11 and 11).

ngspice reports the source currents of a transient operating point off by a few percent (at fs, sample 612250020 of the review's draw (seed 20261225) at code 6, a 3 ms transient read 10.3 µA from vdd where the solution draws 5.46 µA, with every watched voltage within 35 µV), which is why the benches read currents at the proving transient's end. The analyses after the block (AC, noise, the settle and start-up transients) find their own operating point by the way that was proven, and are not proven again. The benches of the core study, of the hand model's devices and of the mirror have neither ladder nor replica, and take only a converged Newton point: ``optran 1 1 1 0 0 0`` turns ngspice's transient fallback off, so that a point which direct Newton, gmin stepping and source stepping all miss stops the run with an error. At fs, in sample 612250030 of the review's draw with the trim at code 7, source stepping alone fails; the 10 µs fallback then gives vout at 943.8 mV, against 917.8 mV at the solution, and with the fallback off the same deck stops with an error. The shunt ``rshunt`` was 1e15 Ω on every node (0.5 fA at the wells) up to sizing A4. At sizing B1 three changes came after failed samples in the 40-sample draws: nodesets on the boosters' nodes (cp, cn, g4p, g4n and the replica's), Gear integration in the transient ways in, which with the trapezoidal rule met a singular matrix at gn and g4n on the ramp from zero, and a shunt of 1e12 Ω (0.5 pA at the wells, 0.2 % of the output's resistance), with which gmin stepping finds the one sample (ss, seed 20261225, sample 612250013, code 6) whose transient ways never settled within 0.1 mV. A nodeset on vwn was tried last, for a sample at ss (signoff's own seed, sample 4) whose proving transient failed on a timestep too small. It mended that sample but three others of the same draw then failed (``make draw`` at ``14ef4a5``), so it was taken out again.

Test cases on a stand-in (``tests/test_benches.py``), whose watched nodes each carry an offset that stands at every time or one that comes in after 1 s, later than any way in, test every bound of the block on both sides: each of the five watched nodes with its dc solution 0.099 mV and 0.101 mV from the point, above and below; vbn at 45.1 and 44.9 mV against the 45 mV of 0.05 vcm, and at 0.8999 and 0.9001 V against vcm; the replica's output 0.0999 and 0.1001 V above and below vcm; and the transient's length, which the block's own 10 s passes and 9.99 s fails. They prove a point found by gmin stepping and one found by a transient alone, refuse the 100 µF node above at every way and fail the run, prove a node of 2 ms by the 33 ms way after the two shorter ways are refused, and refuse a point whose proving transient fails, stops short, or misses a watched node, whether gmin stepping or a transient found the point. A further case holds a gmin-stepping solve after each of the four ways at the full supply, and one shows the zero after a way of even ratio. A test holds every bench to the shared block or to the fallback turned off. The settle bench steps vcm only at 400 µs, because the transient finds its own operating point, which at fs lay off the one found before it and settled within tens of microseconds.

Results on the schematic
------------------------

The run ``signoff run signoff/ota.toml`` at revision ``5f301a8`` (sizing D of the design note "OTA core", section Sizing of the block), on proven operating points, took 230 s on eight cores and gave the following. The run at ``5c58473``, before the proof, gave the same figures within one unit of the last digit shown but for those of the settle bench at fs (86.3 and 100.5 µs) and the extremes over mismatch.

.. csv-table::
   :header: "row", "limit", "tt", "ss", "ff", "fs", "sf"

   "dc_gain (dB)", "≥ 80", "102.2", "103.9", "100.2", "101.5", "101.3"
   "unity_gain_bandwidth (MHz)", "≥ 2", "3.00", "2.97", "3.12", "2.33", "3.02"
   "phase_margin (deg)", "≥ 60", "80.0", "76.9", "82.0", "78.9", "78.6"
   "quiescent_current (µA)", "≤ 8", "5.03", "3.84", "6.86", "5.68", "6.30"
   "output_midpoint (mV)", "840 to 960", "903.2", "902.1", "904.7", "904.0", "904.6"
   "dc_gain_mismatch, least of 40 (dB)", "≥ 80", "102.2", "103.8", "100.1", "101.2", "100.9"
   "output_midpoint_mismatch, 40 samples (mV)", "840 to 960", "885 to 922", "883 to 922", "887 to 923", "886 to 922", "885 to 923"
   "servo_settling_vmid (µs)", "≤ 200", "16.3", "19.5", "16.9", "86.1", "6.1"
   "servo_settling_irep (µs)", "≤ 200", "16.5", "20.7", "18.9", "100.3", "15.5"
   "servo_ringing", "< 0.5", "0", "0", "0", "0", "0.032"
   "swing_gain, stretch (dB)", "≥ 70", "72.4", "51.0", "81.7", "40.2", "40.7"
   "output_noise, stretch (µV rms)", "≤ 60", "156", "177", "142", "157", "161"
   "dc_gain_hot, stretch, 70 °C (dB)", "≥ 80", "101.9", "103.8", "99.4", "98.8", "101.5"

Every binding row holds on the schematic at every corner and in every sample. The stretch rows on swing and noise are missed. The least swing gain falls at one end of the swing, and the noise is treated below. Signoff notes that some operating points converged only by a transient, which in this run are the proven transient ways and way 0's last resort. At ``5c58473`` the same note named points that the benches then took unproven from ngspice's own fallback, a 10 µs transient: the top codes during calibration at fs and at ff and 70 °C, the far steps of the swing at fs, and the settle bench's first point at fs. They passed the sanity test of that revision, which asked only that the point be sane, and were not shown to be solutions; the 40-sample draw of the review (seed 20261225) found one, fs sample 612250030, whose calibration read the top code's irep from such a point and chose code 6 with V_mid 955.1 mV, where the proven points choose code 7 (irep 50.4 nA against 33.7 nA at code 6, for a target of 43.75 nA) with V_mid 917.8 mV and the replica's output at 907.8 mV. In the run at ``5f301a8`` every point read was proven: 36 of its 225 bench runs (34 of 210 loop runs, one swing run at fs and the settle run at sf) needed another way in at least once, 49 points were refused, and 46 were then proven by way 1 and one by way 3.

Both faults of this step are caught. With M5p diode-connected in the main core, dc_gain fails, and with the main core's M3p four times wider, quiescent_current fails. The hand model had predicted 22 to 45 dB for the first at every corner and 8.59 µA (ff) and 11.09 µA (fs) for the second, for sizing A (design note "Hand analysis", section Faults of the block, predicted).

The figure of merit of equation (21) of the reference paper cannot be formed by signoff at tt, because a goal there reads a row's worst figure over the corners. At tt the loop bench gives 3.01 MHz × 2.5 pF / 5.03 µA = 1495 MHz·pF/mA, against 2761 recomputed from the paper's post-layout tt row (Table 2) and 2792 as its Table 7 prints it. The datasheet step forms it from the tt figures.

Held to the hand model
----------------------

``python -m sunlay.analysis.block --corner tt`` at revision ``5befee6`` (sizing B1), on proven operating points (``doc/reports/block_hand.txt``), runs the sweep, the loop, noise and swing benches at tt and puts the hand model beside them. ``make test`` runs it. The report before it was written at ``fbd28d3`` (code 5 at tt) from a tree with changes not yet committed; its figures stand in the file's history.

.. csv-table::
   :header: "figure", "hand", "bench", "limit"

   "calibrated code", "4", "4", "equal"
   "dc gain (dB)", "102.8", "102.7", "6 dB"
   "unity-gain frequency (MHz)", "3.56", "3.63", "1.5 times"
   "I_Q, branch currents summed by hand (µA)", "5.083", "5.084", "1 %"
   "output noise (µV rms)", "185", "159.4", "30 %"
   "loop gain with vout 350 mV under V_mid (dB)", "91.42", "91.38", "6 dB"

The block's noise is 159 µV at tt, and the hand model shows why it lies over the core's own. Within the servo's bandwidth (16.8 kHz by hand) the servo holds the replica's midpoint on vcm, so it writes the replica's input noise, eight times the core's in power because the replica is an eighth of its size, and its own amplifier's noise onto vwp, and the lever carries both to the output. That path carries 50 % of the output noise power at tt (36 % from the replica, 14 % from the amplifier), much of it flicker noise. A narrower servo would pass less, but the settling rows bind its bandwidth from below.

Calibration's proof and the stuck bit
-------------------------------------

Calibration picks the code whose irep lies nearest 43.75 nA in ratio. The proof sets every code at a corner or in a sample, reads the main core's own stack current and every binding row at each, and takes, among the codes that meet every row, the one whose stack lies nearest 1.4 µA by the same ratio rule. The two rules are the same on purpose, because the least code that meets every row sits a code below the target's code in most cases (the second review's finding 12). ``benches/calibration_proof.py`` is a command bench of ``signoff/ota.toml``, and ``make proof`` runs it at every corner and in the first eight mismatch samples of each.

The run ``make proof`` at revision ``f48e892`` (``doc/reports/calibration_proof.txt``), on proven operating points, found the two picks equal in 33 of 45 runs, every nominal corner among them. In the other 12, calibration picked one code below the sweep in samples 1 and 6 of tt, ss, ff and sf and in samples 1 and 8 at fs, and one code above it in samples 4 and 7 at fs. The run at ``9733a8d``, before the proof, had 34 of 45: there fs sample 1 agreed, because no code above 6 met every row, and in fs sample 4 calibration picked code 5 from an unproven irep, where the proven points give code 7. In tt's sample 1, for example, calibration's code 4 gives the main stack 1.03 µA and the sweep's code 5 gives 1.48 µA, so the replica and its irep copy read 1.4 times high there against the core. That is mismatch between the core and a replica an eighth of its size, and ``signoff/pending`` lists the misses. The calibrated code still meets every binding row in all 200 samples of the sign-off run. After the replica's arrays of sizing A4 (design note "Accuracy of calibration"), ``make proof`` at ``326dfdb`` (``doc/reports/calibration_proof.txt``) found the picks equal in 36 of 45 runs, and in each of the 9 others calibration picked one code below the sweep. Five of the nine are at fs, the nominal corner among them: the arrays leave the main stack there 7 % under 32 times irep, so code 6 gives 1.09 µA where the sweep's code 7 gives 1.56 µA, nearer 1.4 µA in ratio.

**Per-bit check.** ``make calibration-check`` (``sunlay/characterisation/calibration.py``) runs the code sweep at a corner and, for each bit, takes irep's step over every pair of codes that differ in that bit alone and where the servo holds at both. A step outside the bit's window flags the bit, and a bit with no such pair cannot be judged at that corner. The steps lie 78 mV of tap apart for trim0, so about 1.45 times a step, 2.1 times for trim1 and 4.4 times for trim2. Over the corners the sweep at ``eee96f4`` gave 1.39 to 1.50, 1.95 to 2.21 and 3.90 to 4.66. The windows are 1.25 to 1.70, 1.70 to 2.60 and 3.20 to 5.50, wide enough for mismatch and far from a stuck bit's step of 1.00.

**The stuck bit.** The fault ``trim_stuck`` ties the gates that trim2 drives, its inverter's included, to vss, so trim2 is stuck at 0 (``tests/faults/trim_stuck.patch``). With the patch applied to a copy at revision ``28d9999``, ``python -m sunlay.characterisation.calibration`` flags trim2 with a step of 1.00 at tt, ss, ff and sf, and at fs it cannot judge trim2, because with trim2 stuck the servo rails at vdd at every code there. Signoff's fault entry runs the check at ff.

Mismatch at tt
--------------

``make mc`` runs the calibration bench over 500 mismatch samples at a corner (tt unless ``CORNER`` says otherwise) through ``signoff sim``, sample k with seed k, and reads every figure at the code that calibration picks, the main stack's current and irep included. At sizing D, the revision ``dc4b08b`` (``doc/reports/mc_tt_sizing_d.txt``), it read all 500 samples. Its calibrated code has the mean and sigma of the loop bench's own run at ``69a08c1`` (4.816 and 0.432), and the loop's figures there lie within 0.04 of that run's in every mean and sigma, the calibration bench's AC having 10 points a decade against the loop bench's 20.

.. csv-table::
   :header: "figure", "mean", "sigma", "least", "greatest"

   "V_mid (mV)", "903.1", "9.16", "878.4", "937.2"
   "dc gain (dB)", "102.2", "0.049", "102.1", "102.4"
   "unity-gain frequency (MHz)", "2.86", "0.50", "1.40", "4.81"
   "phase margin (deg)", "80.4", "1.39", "74.31", "84.12"
   "I_Q (µA)", "4.94", "0.28", "4.22", "5.835"
   "calibrated code", "4.82", "0.43", "4", "6"
   "stack current (µA)", "1.40", "0.26", "0.66", "2.43"

The paper's 500-sample distributions of gain, unity-gain frequency, phase margin, I_Q and V_mid are in its Figures 9 to 13 (Section 4.4), which the text copy of the paper does not hold, so no figure of theirs can be set beside ours. V_mid spreads with a sigma of 9.2 mV and stays inside 840 to 960 mV in every sample. The unity-gain frequency falls to 1.40 MHz in the worst sample, under the specification's 2 MHz, which binds only at the corners. Those are the samples where the replica's irep reads high against the main stack and calibration picks a code low. The design note "Accuracy of calibration" gives the project's model of that error and the resizing of the replica that narrows it, with ``make mc`` after the resizing at tt and fs.
