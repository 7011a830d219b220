Hand analysis
=============

The hand model (``sunlay/analysis/hand.py``) evaluates the equations (1) to (18) of "A 1.8 V 8.62 µW Inverter-based Gain-boosted OTA with 109.3 dB dc Gain for SC Circuits", Section 2, from one ngspice operating point of our core. Each device's g_m, g_mb, g_ds, C_gg, C_gs, C_gb and junction capacitances come from the op, and each device's gate overlap from its model (``showmod``), because the kit's op capacitances leave the overlaps out. A single nfet of 8 µm by 0.35 µm at V_GS = 0.45 V gave 9.11 fF as C_gg and 13.05 fF of gate capacitance in AC, and the 3.94 fF between the two is exactly its two overlaps. ``make hand`` runs the study's point bench at the calibrated code and vwp of each corner, taken from the core study's report, and writes ``doc/reports/hand.txt``.

Equations as evaluated
----------------------

The core differs from the paper's in its P path, its wells and its load, so several equations are extended. Each extension is said here and beside the function that carries it.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Equation
     - Quantity
     - Extension and reason
   * - (1), (2)
     - A_v = G_m R_out, G_m = g_m1p A_v1 + g_m1n A_v2
     - none
   * - (3)
     - gain of the P path, A_v1
     - The P path is two followers in series, the pre-shifter M7n and then M2p, so A_v1 is the product of their gains. Each gain is g_m / (g_m + g_mb + g_ds + g_ds,load). M7n's body sits on its source, so its g_mb drops out. M2p's well sits on vwp, so its g_mb stays.
   * - (4)
     - gain of the N follower, A_v2
     - M2n's p-well sits on vwn, so g_mb and both g_ds count.
   * - (5) to (7)
     - R_out = R_up ∥ R_down
     - R_up = r_o1p + r_o4p + r_o1p r_o4p g_m4p (1 + A_5), with the booster gain A_5 = g_m5p (r_o5p ∥ r_o5n). R_down has the same form with A_6 and adds M4n's g_mb, because M4n's body is on vss while M4p sits in a well of its own on cp.
   * - (8), (9)
     - p1 = 1 / (R_out C_out), ω_u = G_m / C_out
     - C_out holds the 2.5 pF load, both cascode drain junctions and overlaps, and, because the block works in unity feedback, the input capacitance of M2n and M7n, C_gd + C_gs (1 − A) + C_gb.
   * - (10) to (15)
     - cascode nodes cp and cn
     - (12) and (13) are printed as the paper gives them. For the poles (10) and (11) the output is taken at ac ground, as it is near the unity-gain frequency, and the booster as out of gain there, which gives the lowest pole, (g_ds1 + g_m4) over the node's capacitance (with M4n's g_mb on cn).
   * - (17)
     - p4 at M1p's gate gp
     - The conductance is g_m2p + g_mb2p + g_ds2p + g_ds3p. The capacitance holds M1p's C_gg with its overlaps (the drain side times 1 plus the gain to cp, because the booster does not hold cp at these frequencies), M2p's C_gs and overlap, its source junction, and M3p's drain junction and overlap.
   * - (17), added
     - second pole of the P path at n7
     - The pre-shifter's output n7 drives M2p's gate, (g_m7n + g_ds7n + g_ds8n) over M2p's input capacitance, M7n's C_gs, C_gb, overlap and drain junction, and M8n's drain junction and overlap.
   * - (18)
     - p5 at M1n's gate gn
     - as (17), with M2n, M3n and M1n

The phase margin is estimated from these poles. Each half of G_m is put behind its own poles (the P half behind p4, the n7 pole and p2, the N half behind p5 and p3), the sum is multiplied by R_out / (1 + s / p1), and the phase is read where the magnitude crosses one. A plain sum of arctangents would treat p4 and p5 as full poles of the whole loop, while each acts on one half of G_m.

The noise sum takes every device's drain noise current, refers it to the input through its own transconductance to the output over G_m, and integrates it from 1 Hz to 10 MHz over |L / (1 + L)|² of the model's loop. A follower or its load puts its current into its node's conductance, and the stack device behind that node turns the node voltage into output current, so M2n and M3n are weighted by g_m1n / (g_m2n + g_mb2n + g_ds2n + g_ds3n). A cascode's noise reaches the output divided by 1 + g_m4 (1 + A) r_o1, and a booster's by g_m5p r_o1p. The kit's models give neither 2qI_D nor 4kTγg_m for the thermal noise, so one device of each type at the core's bias (M1n's and M1p's size and operating point at tt, ``benches/hand/device.sp``) is measured with ``.noise`` at 1 Hz, 10 Hz and 10 MHz. The white part gives the ratio to 2qI_D, and the rest gives a gate-referred flicker coefficient K with S_vg = K / (W L f^a).

The two faults of the specification on the core are predicted at each corner. For M5p diode-connected the faulted core's operating point is found and the model evaluated there with the P booster's gain taken as none, because cp no longer reaches M5p's gate. For the main core's M3p four times wider, with the code and vwp held, M2p's source rises by ln 4 · I_D / g_m, which moves M1p's gate by the same amount, and vin then moves until both halves of the stack carry one current again. Using each stack device's g_m / I_D as its slope, the shift of vin is −s_p Δ / (s_n A_v2 + s_p A_v1), and the predicted I_Q is the clean one plus three times M3p's current plus the change of the stack.

Prediction at tt
----------------

The core study ran AC on the core at revision ``fa3f652``, before this model existed, so the study's AC figures were known when the model was written. The prediction below comes from the model alone, in the run ``python -m sunlay.analysis.report --corners tt`` at revision ``3e90b9e``. Its comparison with the study's runs is recorded separately.

.. list-table:: Device run at tt
   :header-rows: 1

   * - Type
     - Thermal noise / 2qI_D
     - Flicker K (V² µm² at 1 Hz)
     - Flicker exponent a
   * - nfet
     - 1.755
     - 2.267e-10
     - 0.840
   * - pfet
     - 0.446
     - 1.611e-10
     - 1.000

.. list-table:: Hand model at tt, code 6, vwp = 1.219 V
   :header-rows: 1

   * - Quantity
     - Prediction
   * - G_m (A_v1, A_v2)
     - 42.06 µS (0.746, 0.798)
   * - R_up, R_down, R_out
     - 2.51, 28.94 and 2.31 GΩ
   * - dc gain
     - 99.8 dB
   * - C_out
     - 2.581 pF
   * - p1
     - 26.7 Hz
   * - unity-gain frequency
     - 2.59 MHz
   * - p2 (cp), p3 (cn)
     - 53.1 and 45.9 MHz
   * - p4 (gp), n7, p5 (gn)
     - 39.8, 107.2 and 13.6 MHz
   * - phase margin
     - 78.5°
   * - output noise, 1 Hz to 10 MHz
     - 103.9 µV rms
   * - gain with M5p diode-connected
     - 43.1 dB
   * - I_Q with the main core's M3p four times wider
     - 5.61 µA, against 4.09 µA clean

Comparison with the study
-------------------------

``make hand`` at revision ``980326f`` (``doc/reports/hand.txt``) evaluated the model at the five corners and put it beside the study's AC and noise runs of the same operating points. The rerun at ``fbd28d3``, with ngspice's transient fallback turned off, gave the same figures and now stands in that file. The proof's limits apply at tt: the dc gain within 6 dB, the unity-gain frequency within a factor of 1.5, the phase margin within 5°, p4 and p5 within a factor of 1.3 and the integrated noise within 30 % in rms voltage. Every figure holds at tt, and every figure at the other corners lies inside the same limits. CI runs the tt corner on every change (``make test``).

.. csv-table:: Hand model against the study (hand / study)
   :header: "corner", "gain (dB)", "UGB (MHz)", "PM (deg)", "p4 (MHz)", "p5 (MHz)", "noise (µV rms)"

   "tt", "99.8 / 99.7", "2.59 / 2.65", "78.5 / 80.5", "39.8 / 34.1", "13.6 / 14.0", "103.9 / 105.3"
   "ss", "102.8 / 102.6", "2.07 / 2.12", "77.0 / 79.3", "19.3 / 15.6", "10.0 / 10.6", "111.1 / 114.5"
   "ff", "96.3 / 96.2", "2.53 / 2.58", "81.3 / 82.8", "90.1 / 90.9", "18.3 / 17.9", "92.0 / 92.2"
   "fs", "99.9 / 99.7", "1.74 / 1.77", "78.9 / 81.3", "126.6 / 135.3", "8.0 / 9.5", "102.9 / 105.7"
   "sf", "99.3 / 99.2", "2.32 / 2.38", "79.3 / 80.4", "12.5 / 13.0", "22.2 / 20.0", "100.2 / 100.4"

The model's phase margin is 1.1 to 2.4° under the study's. About 1.2° of that is the study's series probe, which reads high because M2n's gate-bulk capacitance loads the input. The largest pole miss is p4 at ss, 1.24 times the AC figure, and p5 at fs reads 0.84 times.

Noise
~~~~~

The model puts most of the output noise in the followers and their loads, and about a fifth in the input devices. Flicker noise carries 30 % of the power at tt (57 µV of the 104 µV, against 87 µV of white noise alone).

.. csv-table:: Share of the output noise power (%)
   :header: "device", "tt", "ss", "ff", "fs", "sf"

   "M3n", "20.8", "20.5", "19.7", "23.4", "14.2"
   "M1n", "16.7", "15.1", "20.6", "16.6", "18.1"
   "M2n", "16.5", "16.2", "15.4", "18.2", "11.2"
   "M3p", "13.9", "15.0", "12.5", "8.3", "22.1"
   "M7n", "13.1", "12.3", "13.9", "15.1", "9.9"
   "M8n", "9.6", "9.6", "9.2", "12.1", "6.0"
   "M2p", "5.1", "7.3", "3.2", "1.8", "13.7"
   "M1p", "4.3", "3.9", "5.3", "4.3", "4.7"
   "boosters and cascodes", "0.1", "0.1", "0.1", "0.1", "0.1"

At tt the six follower devices carry 79 % of the power and M1n and M1p 21 %, which alone would be 48 µV. The specification's stretch row asks for 60 µV, a third of today's power. Follower noise power falls about as the inverse of the follower current, so the followers' 8500 µV² would have to fall to about 1300 µV², which takes about 6.4 times their 2.6 µA at tt, some 14 µA more than today and far past the 8 µA of I_Q. The row therefore needs fewer followers in the signal path, as "Sunlay architecture", section The core as studied, already concludes.

Faults
~~~~~~

.. csv-table:: Fault predictions beside the faulted operating points
   :header: "corner", "gain M5p diode, hand / AC (dB)", "I_Q clean (µA)", "I_Q M3p ×4, hand / op (µA)"

   "tt", "43.1 / 41.2", "4.09", "5.61 / 5.62"
   "ss", "44.3 / 42.4", "2.85", "3.30 / 3.35"
   "ff", "41.4 / 38.2", "5.76", "10.24 / 10.05"
   "fs", "31.4 / 26.8", "4.51", "11.18 / 10.94"
   "sf", "45.0 / 42.7", "4.63", "4.59 / 4.68"

M5p diode-connected takes the gain to 27 to 45 dB at every corner, far under the specification's 80 dB, so that fault will be caught wherever it is run. The main core's M3p four times wider lifts the core's I_Q past 8 µA only at ff and fs, by the model and by the faulted operating point alike. These figures are the core's alone. The block's I_Q adds the bias generator, the replica and the servo, and the fault entry is written against the block's loop bench.

Figure of merit
~~~~~~~~~~~~~~~

Equation (21) of the reference paper is the unity-gain frequency times the load over I_Q. From the paper's post-layout tt row (Table 2: 5.29 MHz, 2.5 pF, 4.79 µA) it is 2761 MHz·pF/mA, while the paper's Table 7 prints 2792. Our core alone, before layout and without its bias generator, gives 2.65 MHz × 2.5 pF / 4.09 µA = 1619 MHz·pF/mA from the study's tt AC run.

Faults of the block, predicted
------------------------------

Before the two faults enter the block's sign-off, ``python -m sunlay.analysis.faults`` at revision ``31a46be`` (``doc/reports/fault_predictions.txt``) predicted them at each corner's marked code. Calibration and the servo read the replica, which neither fault touches, so the code and vwp hold. The faulted gain is the model's at the operating point of a block whose main M5p is diode-connected, with the P booster's gain taken as none. The faulted I_Q is the model's from the clean operating point with the main core's M3p four times wider, added to the block's own I_Q.

.. csv-table::
   :header: "corner", "code", "gain clean (dB)", "gain M5p diode (dB)", "I_Q clean (µA)", "I_Q M3p ×4 (µA)"

   "tt", "4", "102.4", "31.6", "4.65", "5.92"
   "ss", "5", "104.1", "32.3", "3.51", "4.09"
   "ff", "3", "100.3", "28.7", "6.36", "8.59"
   "fs", "6 (5 with the fault)", "101.6", "22.1", "5.92", "11.09"
   "sf", "2", "101.4", "45.4", "5.72", "5.42"

M5p diode-connected should fail the dc gain row at every corner. M3p four times wider should fail the quiescent current row at ff and fs only.

Predictions for the block's sizings
-----------------------------------

``python -m sunlay.analysis.predict`` finds the block's operating point at each corner's marked code with the code sweep and gives the model's gain, unity-gain frequency, p4, p5 and I_Q there. Each sizing's prediction is recorded here before that sizing's loop bench runs. The runs at revision ``d8fdd40`` are in ``doc/reports/sizing_predictions.txt``. Sizing A is the block as the bias step drew it, whose loop bench had already run (design note "Benches of the block"). B, B′ and C change one device each, and D takes the changes of B and C in part.

.. csv-table:: Predictions at the marked codes (tt, ss, ff, fs, sf)
   :header: "sizing", "change", "codes", "UGB (MHz)", "p5 / UGB", "I_Q (µA)", "failed"

   "A", "none", "4, 5, 3, 6, 2", "2.54 to 2.86", "2.5 (fs) to 10.9", "3.51 to 6.36", "p5 at fs"
   "B", "M1n 96 µm", "5, 6, 4, 7, 3", "2.70 to 3.09", "2.8 (fs) to 12.5", "3.63 to 6.48", "p5 at fs, fs at the top code"
   "B′", "M1n 64 µm", "6, 7, 5, 7, 4", "1.97 to 2.70", "5.6 to 17.7", "3.48 to 6.33", "fs at the top code with the servo railed, ss at the top code"
   "C", "M3n L 1.0 µm", "4, 5, 3, 6, 2", "2.35 to 2.68", "2.9 (fs) to 14.9", "3.47 to 6.49", "p5 at fs"
   "D", "M1n 112 µm and M3n L 1.0 µm", "5, 6, 4, 6, 3", "2.36 to 3.08", "3.6 (fs) to 13.2", "3.86 to 6.84", "none"

For sizing D the model predicts, corner by corner, a dc gain of 102.3, 104.1, 100.2, 101.6 and 101.4 dB, a unity-gain frequency of 2.96, 2.96, 3.08, 2.36 and 3.00 MHz, p4 of 34.2, 22.9, 50.4, 100.5 and 10.4 MHz, p5 of 19.5, 11.9, 30.8, 8.6 and 39.7 MHz, and I_Q of 5.03, 3.86, 6.84, 5.68 and 6.30 µA (tt, ss, ff, fs, sf).
