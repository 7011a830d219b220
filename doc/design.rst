OTA core
========

The core is a single-ended inverting transconductor. The main stack M1p, M4p, M4n, M1n drives the output. M4p and M4n are cascodes whose gates are driven by single-transistor boosters, M5p with its load M5n and M6n with its load M6p. M1n is biased in weak inversion by the NMOS follower M2n with its load M3n. M1p is biased by a pre-shifted PMOS follower: the NMOS follower M7n with its load M8n takes vin down to n7, and the PMOS follower M2p with its load M3p takes n7 back up to M1p's gate. There is no compensation capacitor, because the 2.5 pF load sets the dominant pole.

Two wells carry the slow corrections. M2p sits in an n-well of its own whose voltage vwp is the lever of the V_mid servo, and M2n sits in an isolated p-well whose voltage vwn is the lever of the 3-bit trim that holds the stack current. Neither lever changes a follower's current, which stays set by a load of the follower's own type at a fixed gate voltage. Until the bias generator exists (step 5 of "Sunlay architecture", section Order of work) every bias arrives on a port.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vin, vout
     - inverting input and output
   * - vbn
     - gate of the NMOS follower loads M3n and M8n
   * - vbp
     - gate of the PMOS follower load M3p
   * - vb5n, vb6p
     - gates of the booster loads M5n and M6p
   * - vwp
     - n-well of M2p, driven by the V_mid servo
   * - vwn
     - isolated p-well of M2n, driven by the trim's ladder tap
   * - vdd, vss
     - supplies

The schematic is ``xschem/ota_core.sch``. It is written by ``make views`` (``python -m sunlay.blocks.ota.schematic``) from the same ``Circuit`` as the netlist, with every pin ending in a net label. pytest netlists it with xschem and holds every device's terminals, W, L and finger count to the ``Circuit``.

.. list-table:: Devices of the core (``sunlay/blocks/ota/core.py``)
   :header-rows: 1

   * - Device
     - Drain, gate, source, body
     - W / L (µm), fingers
     - Role
   * - M1p
     - cp, gp, vdd, vdd
     - 32 / 0.35, 8
     - main stack
   * - M4p
     - vout, g4p, cp, cp (own n-well)
     - 48 / 0.5, 8
     - cascode
   * - M4n
     - vout, g4n, cn, vss
     - 24 / 0.5, 4
     - cascode
   * - M1n
     - cn, gn, vss, vss
     - 128 / 0.35, 16
     - main stack
   * - M5p, M5n
     - g4p, cp, vdd, vdd and g4p, vb5n, vss, vss
     - 4 / 0.15, 1 and 1 / 4, 1
     - P booster and its load
   * - M6n, M6p
     - g4n, cn, vss, vss and g4n, vb6p, vdd, vdd
     - 4 / 0.5, 1 and 1 / 4, 1
     - N booster and its load
   * - M2n, M3n
     - vdd, vin, gn, vwn (isolated p-well) and gn, vbn, vss, vss
     - 48 / 0.5, 8 and 2 / 2, 1
     - N follower and its load
   * - M7n, M8n
     - vdd, vin, n7, n7 (isolated p-well) and n7, vbn, vss, vss
     - 6 / 0.5, 2 and 2 / 2, 1
     - pre-shifter and its load
   * - M2p, M3p
     - vss, n7, gp, vwp (own n-well) and gp, vbp, vdd, vdd
     - 24 / 0.18, 6 and 2 / 0.18, 1
     - P follower and its load

Corners
-------

In this kit's library the corner ``sf`` has the fast NMOS and the slow PMOS, and ``fs`` the fast PMOS. This was measured by the device-corner study of "Sunlay architecture", section What changes in SKY130, and it is the opposite of the library's header comment. The paper's row "fnsp" therefore compares with our ``sf`` and "snfp" with our ``fs``.

Why the core has this shape
---------------------------

The first study sizing followed "Sunlay architecture", section What changes in SKY130, with every device at L = 0.5 µm or longer. Its run (``make study`` at revision ``eb8a51d``) failed in three ways, and each fix below was found with the study. Every figure in this section and in the next two comes from the run ``make study`` at revision ``3e90b9e``, whose report is ``doc/reports/ota_study.txt``, unless a sentence names another run. That run repeated the one at ``fa3f652`` with the same operating points, AC and noise figures, and changed only the estimates, which had moved into the hand model.

**M1p's gate and the short P follower.** A PMOS follower at L = 0.5 µm needs about 0.8 V between gate and source for a useful current, while M1p needs its gate within about 0.1 V of V_mid. The pre-shifter then had to bring vin down to about 0.1 V, where its load had no headroom, and V_mid reached 900 mV only with M3p nearly off. The kit's pfet_01v8 behaves very differently at short length, as the table below shows. At L = 0.18 µm the P follower needs about 0.65 V at tt, so the pre-shifter M7n stays in weak inversion with n7 near 0.34 V, and M8n keeps 0.25 V of headroom. The same short length lets the P booster M5p hold cp near 1.38 V, which leaves M4p about 0.43 V of headroom and its gate near 0.53 V at tt. The first sizing had 19 to 142 mV there and M4p's gate under 0.2 V at four corners, in its run at ``eb8a51d``.

.. csv-table:: Gate-source voltage magnitude (V) of a diode-connected device, W = 5 µm, 100 nA (run ``3e90b9e``)
   :header: "L (um)", "nfet tt", "nfet ss", "nfet ff", "nfet fs", "nfet sf", "pfet tt", "pfet ss", "pfet ff", "pfet fs", "pfet sf"

   "0.15", "0.469", "0.503", "0.427", "0.508", "0.431", "0.491", "0.553", "0.421", "0.421", "0.562"
   "0.18", "0.491", "0.516", "0.465", "0.529", "0.453", "0.585", "0.628", "0.538", "0.516", "0.655"
   "0.25", "0.495", "0.517", "0.473", "0.529", "0.460", "0.692", "0.720", "0.662", "0.630", "0.754"
   "0.35", "0.474", "0.492", "0.456", "0.506", "0.442", "0.771", "0.792", "0.750", "0.716", "0.827"
   "0.5", "0.474", "0.492", "0.456", "0.505", "0.443", "0.825", "0.841", "0.808", "0.775", "0.875"
   "1", "0.475", "0.491", "0.458", "0.504", "0.446", "0.900", "0.913", "0.887", "0.856", "0.944"

**The lever of the V_mid servo.** V_mid moves with the skew of the two device types, about ±50 mV at fs and sf for fixed follower currents. A weak-inversion follower shifts its gate-source voltage by only n·U_T·ln 2, about 25 mV, each time its current doubles, and V_mid follows the P-side shift at about a third. A servo acting on M3p's gate therefore has to change the P follower's current many times over. In the candidate ``preshift`` the P follower carries 2.2 µA at tt, 90 nA at sf and 44 µA at fs, and I_Q reaches about 46 µA at fs (``pn`` behaves alike). The well of M2p is a lever that costs no current. Moving vwp from just above M2p's source to vdd raises its threshold and moves V_mid by about 60 mV, enough for the skew once tt sits near the middle of the range.

**The lever of the trim.** The stack current spreads about three times over the corners at fixed biases. The trim of "Sunlay architecture", section Bias generator, trim and calibration, steps the gate of the N follower loads (vbn). At the calibrated code this makes the followers carry the square of the device strength, as the second design review predicted. In the study the N follower then carries 0.16 µA at fs and 3.5 µA at sf, and its pole falls to 5.1 MHz at ss and 2.5 MHz at fs, against a unity-gain frequency of 2.6 and 2.3 MHz there (the table for the trim ``current`` below). Stepping the isolated p-well of M2n instead shifts the follower's threshold with its current held. The follower then carries 0.51 to 1.48 µA over the corners, and its pole stays at three times the unity-gain frequency or more at every corner.

Study
-----

``make study`` runs ``python -m sunlay.characterisation.study --jobs 2 --devices --widen-m3p 4 --report doc/reports/ota_study.txt``. The benches are ``benches/study/sweep.sp`` and ``benches/study/point.sp``, with the candidate's netlist, its instance and its bias sources put in below the title. Each run is one corner of one candidate, in a run folder of its own under ``build/runs/study``, with one ngspice thread.

The sweep bench holds the core in unity feedback with the 2.5 pF load and steps the trim codes and, at each code, the servo's lever over its range. At each code the lever setting that brings V_mid to 900 mV is interpolated between the two steps around it, or the nearest step is taken where V_mid does not reach 900 mV. Calibration is then emulated by taking the code whose stack current at that setting lies nearest 1.2 µA. The point bench runs at that code and setting. It prints every device's operating point, the loop gain through a series probe between vout and vin (dc gain, unity-gain frequency and phase margin of the core alone), the −3 dB frequency of each follower from its gate to its source, and the output noise integrated from 1 Hz to 10 MHz.

The poles p4 (M1p's gate) and p5 (M1n's gate) and the unity-gain frequency are estimated by the hand model of the design note "Hand analysis", with each follower's gain, g_mb and gate overlaps. Each estimate is printed beside the figure from the AC run, which serves as the second simulation for these figures. At every corner of the chosen core the pole estimates lie within a factor of 1.24 of the AC figures and the unity-gain estimate within 2.5 %. The study's first estimates, in its run at ``fa3f652``, left out the follower gains and the overlaps, so they put the unity-gain frequency 1.28 to 1.29 times too high. ``make hand`` holds the estimates to the AC run at tt. The series probe between vout and vin is exact at dc only, because M2n's gate-bulk capacitance (its body sits on vwn) loads the input, so the study's phase margin reads about 1.2° high and its unity-gain frequency about 1.5 % high.

The study checks these pass conditions at every corner.

.. list-table::
   :header-rows: 1

   * - Condition
     - Limit
   * - V_mid
     - within 30 mV of 900 mV
   * - devices meant for weak inversion (M1n, M1p, M4n, M4p, M2n, M2p, M7n, M5p, M6n)
     - \|V_GS\| under \|V_TH\|
   * - headroom of every device
     - \|V_DS\| − \|V_DSAT\| at least 4 U_T (104 mV)
   * - M4p's gate
     - at least 0.2 V above ground
   * - I_Q of the core
     - under 6 µA
   * - p4 and p5
     - at least three times the estimated unity-gain frequency

The fixed biases are vbn = 0.635 V, vbp = 1.06 V, vb5n = 0.60 V and vb6p = 0.75 V. The servo's range is 0.30 to 1.50 V for vbp and 0.90 to 1.80 V for vwp. The trim codes are 0.56 to 0.70 V in 20 mV steps for vbn and 0.12 to 0.54 V in 60 mV steps for vwn.

The tables below are copied from ``doc/reports/ota_study.txt``, which ``make study`` wrote at revision ``3e90b9e``; the rerun at ``69dd372``, with ngspice's transient fallback turned off (design note "Benches of the block"), gave the same figures and now stands in that file. That report also holds, for every candidate and corner, V_mid over the whole lever range and every device's I_D, V_GS, V_TH, V_DS, V_DSAT, gm/I_D and region.

Candidates at fixed biases
~~~~~~~~~~~~~~~~~~~~~~~~~~

Without a trim, vbn stays at 0.635 V and the N follower's p-well sits on its source. The candidates differ only ahead of M1p's gate. ``preshift`` is the pre-shifted PMOS follower with the servo on M3p's gate, ``body`` the same path with the servo on M2p's well, ``pn`` a PMOS follower from vin then an NMOS follower, and ``direct`` drives M1p's gate from vin, which leaves no P follower and no M3p and is kept for comparison only.

.. csv-table:: Pre-shifted PMOS follower, servo on M3p's gate (preshift)
   :header: "corner", "code", "vbp (V)", "V_mid (mV)", "I_Q (uA)", "worst headroom (mV)", "M4p gate (V)", "p4 est. / AC (MHz)", "p5 est. / AC (MHz)", "UGB est. / AC (MHz)", "gain (dB)", "PM (deg)", "noise (uV rms)", "failed"

   "tt", "0", "0.990", "900", "5.25", "249 (M8n)", "0.54", "83.5 / 93.7", "10.7 / 11.9", "2.61 / 2.62", "101.4", "79.2", "100", "none"
   "ss", "0", "0.974", "900", "3.41", "254 (M8n)", "0.49", "53.8 / 60.1", "8.1 / 8.9", "1.53 / 1.54", "104.4", "81.0", "98", "none"
   "ff", "0", "1.004", "900", "8.41", "244 (M8n)", "0.61", "141.9 / 160.8", "14.0 / 15.5", "4.47 / 4.46", "97.9", "76.7", "100", "iq"
   "fs", "0", "0.704", "900", "45.75", "258 (M8n)", "0.75", "1419.5 / 1780.6", "6.5 / 7.9", "0.99 / 1.00", "101.5", "82.8", "88", "weak, iq"
   "sf", "0", "1.124", "900", "6.28", "233 (M5n)", "0.33", "3.6 / 4.0", "16.5 / 16.5", "7.22 / 5.94", "101.1", "62.5", "144", "iq, p4, p5"

.. csv-table:: Pre-shifted PMOS follower, servo on M2p's well (body)
   :header: "corner", "code", "vwp (V)", "V_mid (mV)", "I_Q (uA)", "worst headroom (mV)", "M4p gate (V)", "p4 est. / AC (MHz)", "p5 est. / AC (MHz)", "UGB est. / AC (MHz)", "gain (dB)", "PM (deg)", "noise (uV rms)", "failed"

   "tt", "0", "1.300", "900", "3.84", "249 (M8n)", "0.54", "40.1 / 36.4", "10.7 / 11.9", "2.46 / 2.47", "100.9", "78.8", "102", "none"
   "ss", "0", "1.393", "900", "2.41", "254 (M8n)", "0.49", "19.8 / 16.8", "8.1 / 8.9", "1.44 / 1.46", "103.8", "80.4", "101", "none"
   "ff", "0", "1.205", "900", "6.38", "244 (M8n)", "0.61", "89.2 / 86.4", "14.0 / 15.6", "4.21 / 4.21", "97.3", "76.6", "101", "iq"
   "fs", "0", "1.800", "924", "4.35", "271 (M1p)", "0.72", "127.2 / 136.6", "6.4 / 7.9", "1.72 / 1.70", "100.9", "79.2", "104", "none"
   "sf", "0", "0.900", "878", "5.19", "218 (M8n)", "0.36", "12.3 / 13.0", "16.8 / 16.3", "3.92 / 3.93", "100.5", "73.2", "111", "none"

.. csv-table:: PMOS follower then NMOS follower (pn)
   :header: "corner", "code", "vbp (V)", "V_mid (mV)", "I_Q (uA)", "worst headroom (mV)", "M4p gate (V)", "p4 est. / AC (MHz)", "p5 est. / AC (MHz)", "UGB est. / AC (MHz)", "gain (dB)", "PM (deg)", "noise (uV rms)", "failed"

   "tt", "0", "0.915", "900", "6.86", "110 (M3p)", "0.54", "56.4 / 58.7", "10.7 / 11.9", "2.59 / 2.60", "101.4", "79.0", "101", "iq"
   "ss", "0", "0.915", "900", "4.23", "116 (M3p)", "0.49", "43.2 / 46.3", "8.1 / 8.9", "1.52 / 1.53", "104.4", "81.0", "98", "none"
   "ff", "0", "0.901", "900", "12.06", "92 (M3p)", "0.61", "72.0 / 70.5", "14.0 / 15.5", "4.46 / 4.46", "97.9", "76.3", "102", "headroom, iq"
   "fs", "0", "0.300", "913", "46.62", "-472 (M3p)", "0.73", "35.0 / 36.6", "6.4 / 8.0", "1.19 / 1.21", "100.3", "81.5", "105", "weak, headroom, iq"
   "sf", "0", "1.054", "900", "6.41", "233 (M5n)", "0.33", "82.3 / 77.3", "16.5 / 16.4", "7.19 / 7.05", "101.1", "67.8", "141", "iq, p5"

.. csv-table:: M1p driven from vin (direct)
   :header: "corner", "code", "vbp (V)", "V_mid (mV)", "I_Q (uA)", "worst headroom (mV)", "M4p gate (V)", "p4 est. / AC (MHz)", "p5 est. / AC (MHz)", "UGB est. / AC (MHz)", "gain (dB)", "PM (deg)", "noise (uV rms)", "failed"

   "tt", "0", "0.300", "940", "3.94", "362 (M1p)", "0.49", "- / -", "10.3 / 12.1", "7.07 / 6.69", "101.7", "70.5", "93", "vmid, p5"
   "ss", "0", "0.300", "945", "2.67", "323 (M4p)", "0.43", "- / -", "7.7 / 9.1", "4.69 / 4.51", "104.4", "72.4", "99", "vmid, p5"
   "ff", "0", "0.300", "935", "5.80", "271 (M1p)", "0.57", "- / -", "13.5 / 15.6", "10.64 / 9.80", "98.4", "68.5", "85", "vmid, p5"
   "fs", "0", "0.300", "986", "4.03", "252 (M1p)", "0.64", "- / -", "6.0 / 7.5", "8.23 / 6.78", "101.5", "66.4", "114", "vmid, p5"
   "sf", "0", "0.300", "892", "4.21", "243 (M5n)", "0.34", "- / -", "16.6 / 16.4", "6.17 / 6.21", "101.5", "74.5", "77", "p5"

V_mid at the two ends of each servo's range (the full sweeps are in the report):

.. csv-table::
   :header: "candidate", "lever", "setting (V)", "tt", "ss", "ff", "fs", "sf"

   "preshift", "vbp", "0.30", "782", "771", "794", "857", "702"
   "preshift", "vbp", "1.50", "1068", "1073", "1063", "1122", "1014"
   "body", "vwp", "0.90", "932", "939", "924", "984", "878"
   "body", "vwp", "1.80", "871", "875", "868", "924", "817"
   "pn", "vbp", "0.30", "835", "827", "845", "913", "753"
   "pn", "vbp", "1.50", "1086", "1088", "1084", "1138", "1033"
   "direct", "vbp", "0.30", "940", "945", "935", "986", "892"
   "direct", "vbp", "1.50", "940", "945", "935", "986", "892"

The calibrated core
~~~~~~~~~~~~~~~~~~~

The chosen core is ``body`` with the trim on M2n's p-well (``well``). The trim on the loads' gate (``current``) is shown for comparison.

.. csv-table:: Chosen core, trim on M2n's p-well
   :header: "corner", "code", "vwp (V)", "V_mid (mV)", "I_Q (uA)", "worst headroom (mV)", "M4p gate (V)", "p4 est. / AC (MHz)", "p5 est. / AC (MHz)", "UGB est. / AC (MHz)", "gain (dB)", "PM (deg)", "noise (uV rms)", "failed"

   "tt", "6", "1.219", "900", "4.09", "249 (M8n)", "0.53", "39.8 / 34.1", "13.6 / 14.0", "2.59 / 2.65", "99.7", "80.5", "105", "none"
   "ss", "7", "1.195", "900", "2.85", "254 (M8n)", "0.46", "19.3 / 15.6", "10.0 / 10.6", "2.07 / 2.12", "102.6", "79.3", "114", "none"
   "ff", "4", "1.365", "900", "5.76", "244 (M8n)", "0.63", "90.1 / 90.9", "18.3 / 17.9", "2.53 / 2.58", "96.2", "82.8", "92", "none"
   "fs", "7", "1.800", "911", "4.51", "269 (M8n)", "0.71", "126.6 / 135.3", "8.0 / 9.5", "1.74 / 1.77", "99.7", "81.3", "106", "none"
   "sf", "2", "0.940", "900", "4.63", "239 (M8n)", "0.38", "12.5 / 13.0", "22.2 / 20.0", "2.32 / 2.38", "99.2", "80.4", "100", "none"

.. csv-table:: Trim on the loads' gate vbn, for comparison
   :header: "corner", "code", "vwp (V)", "V_mid (mV)", "I_Q (uA)", "worst headroom (mV)", "M4p gate (V)", "p4 est. / AC (MHz)", "p5 est. / AC (MHz)", "UGB est. / AC (MHz)", "gain (dB)", "PM (deg)", "noise (uV rms)", "failed"

   "tt", "3", "1.143", "900", "3.75", "269 (M8n)", "0.53", "39.7 / 33.4", "8.2 / 9.8", "3.19 / 3.15", "100.8", "74.4", "118", "p5"
   "ss", "2", "1.022", "900", "2.38", "300 (M8n)", "0.46", "19.2 / 15.7", "4.1 / 5.1", "2.80 / 2.60", "103.8", "68.1", "148", "p5"
   "ff", "5", "1.474", "900", "6.88", "210 (M8n)", "0.63", "90.4 / 91.5", "20.3 / 19.8", "2.89 / 2.92", "97.4", "81.5", "85", "iq"
   "fs", "1", "1.390", "900", "4.21", "266 (M1p)", "0.69", "123.6 / 129.4", "2.1 / 2.5", "2.85 / 2.29", "100.9", "65.6", "171", "p5"
   "sf", "7", "1.079", "900", "8.62", "153 (M8n)", "0.38", "12.4 / 13.0", "37.6 / 39.4", "2.81 / 2.85", "100.3", "79.7", "88", "iq"

Stack current (µA) at each code of the well trim, with V_mid settled by vwp. A star marks a code where vwp cannot bring V_mid to 900 mV.

.. csv-table::
   :header: "code", "vwn (V)", "tt", "ss", "ff", "fs", "sf"

   "0", "0.12", "0.30*", "0.19*", "0.49*", "0.39*", "0.69"
   "1", "0.18", "0.33*", "0.21*", "0.55", "0.43*", "0.89"
   "2", "0.24", "0.42", "0.24", "0.72", "0.48*", "1.16"
   "3", "0.30", "0.55", "0.32", "0.94", "0.53*", "1.39*"
   "4", "0.36", "0.72", "0.42", "1.24", "0.59*", "1.53*"
   "5", "0.42", "0.96", "0.57", "1.64", "0.66*", "1.69*"
   "6", "0.48", "1.29", "0.76", "2.18", "0.75*", "1.88*"
   "7", "0.54", "1.73", "1.03", "2.92", "0.84*", "2.10*"

Choice and open points
----------------------

The chosen core passes every condition of the study at every corner at its calibrated code. V_mid settles within 11 mV of 900 mV, I_Q lies between 2.85 and 5.76 µA (ff), the least headroom is 239 mV (M8n at sf), M4p's gate stays at 0.38 V or more, and p4 and p5 stay at least three times the estimated unity-gain frequency. The dc gain of the core alone is 96 to 103 dB and its phase margin 79 to 83°.

Some points remain open, and ``signoff/pending`` lists each.

* At fs the trim reaches its top code and the servo vdd. The stack then carries 0.84 µA instead of 1.2 µA, and the unity-gain frequency from the AC run is 1.77 MHz, under the specification's 2 MHz. The bias generator's taps reach higher, and there fs marks code 6 of 7 with a stack of 1.40 µA (design note "Bias generator and the block").
* The top codes of the well trim sit up to 0.08 V above the follower's source, and the lowest servo setting sits at M2p's source. At the calibrated code the trim's source draws 23 to 80 pA and the servo's 6 to 15 pA, so both wells can be driven from high-impedance taps. The bias generator of step 5 must keep both wells inside these limits.
* The output noise is 92 to 114 µV rms, above the 60 µV of the specification's stretch row. The hand model (design note "Hand analysis") puts 79 % of the noise power at tt in the followers and their loads and 21 % in M1n and M1p.
* With M3p four times wider in the core and the servo's lever held, as the second design review asks, I_Q rises to 10.05 µA at ff and 10.94 µA at fs, past the specification's 8 µA, while tt, ss and sf stay under it. The fault can therefore be caught at ff and fs.

Sizing of the block
-------------------

The block's core (``core.BLOCK_CORE``) is sized so that every binding row holds on the schematic at the five corners and in 40 mismatch samples with room for extraction: a unity-gain frequency of at least 2.3 MHz, a phase margin of at least 65°, I_Q of at most 7.2 µA, V_mid within 40 mV of 900 mV in every sample and a dc gain of at least 90 dB. Each follower is sized at its own worst corner, the N follower and the pre-shifter at fs and the P follower at sf. Before each sizing's loop bench ran, the hand model's prediction was recorded in the design note "Hand analysis", section Predictions for the block's sizings (run ``python -m sunlay.analysis.predict`` at revision ``d8fdd40``).

.. list-table:: Sizings tried
   :header-rows: 1
   :widths: 8 30 62

   * - Sizing
     - Change
     - Result
   * - A
     - the block as the bias step drew it (M1n 128 µm, M3n 2 µm by 1.4 µm in four fingers)
     - ``signoff run signoff/ota.toml`` at ``86c54df``: every binding row and margin holds, but p5 at fs (7.3 MHz) lies under three unity-gain frequencies (``make sweep`` at ``b12a6bf``), because the N follower carries 0.48 µA there.
   * - B, B′
     - M1n 96 µm, and 64 µm
     - predicted only (``d8fdd40``). A narrower M1n raises p5 but carries less at each code, so fs moves to the top code, and at 64 µm its servo rails there. Not taken.
   * - C
     - M3n 1.0 µm long
     - predicted only (``d8fdd40``). The N follower gains little at fs (0.51 µA), p5 at fs stays 2.9 times the unity-gain frequency. Not taken.
   * - D
     - M1n 112 µm and M3n 1.0 µm long
     - predicted to pass everything (``d8fdd40``), and taken. ``signoff run signoff/ota.toml`` at ``5c58473`` confirms it (table below).

Sizing D against its prediction and the margins, from the run at ``5c58473``:

.. csv-table::
   :header: "corner", "code", "gain (dB), predicted / loop", "UGB (MHz), predicted / loop", "PM (deg)", "I_Q (µA), predicted / loop", "V_mid over 40 samples (mV)"

   "tt", "5", "102.3 / 102.2", "2.96 / 3.01", "80.0", "5.03 / 5.03", "885 to 922"
   "ss", "6", "104.1 / 103.9", "2.96 / 2.97", "76.9", "3.86 / 3.84", "883 to 922"
   "ff", "4", "100.2 / 100.2", "3.08 / 3.12", "82.0", "6.84 / 6.86", "887 to 923"
   "fs", "6", "101.6 / 101.5", "2.36 / 2.34", "78.8", "5.68 / 5.68", "886 to 922"
   "sf", "3", "101.4 / 101.3", "3.00 / 3.02", "78.6", "6.30 / 6.30", "885 to 923"

Every margin holds. The least unity-gain frequency is 2.34 MHz at fs, against the 2.3 MHz margin, and the dc gain in 200 samples is at least 100.1 dB. At the marked codes p5 is at least 3.6 times the unity-gain frequency (fs) and p4 at least 3.5 times (sf) (``make sweep`` at ``eee96f4``).

**Where the current goes.** At tt the block draws 5.03 µA: the main stack 1.48 µA (29 %), the N follower 1.23 µA (24 %), the pre-shifter 0.38 µA (7 %), the P follower 0.69 µA (14 %), the boosters 0.51 µA (10 %), the replica 0.53 µA (11 %), the servo's tail 0.07 µA, the ladder 0.10 µA and irep 0.05 µA. At ff it draws 6.84 µA, of which the stack takes only 1.51 µA (22 %) and the N follower 2.00 µA (29 %). The N follower is sized for p5 at fs, where its fixed-gate load carries 0.42 times its tt current, so at ff it carries 1.6 times. The figures come from the sweep at ``eee96f4`` with the block's own branch currents, and they add up to I_Q at the pins.

**Figure of merit.** Equation (21) of the reference paper gives 3.01 MHz × 2.5 pF / 5.03 µA = 1495 MHz·pF/mA at tt on the schematic (loop bench, ``5c58473``), against 2761 recomputed from the paper's post-layout tt row (Table 2) and 2792 as its Table 7 prints it. Only 29 % of our I_Q flows in the stack, where the paper's inverter carries most of its current, because three followers, two boosters and a replica run beside it.

**Sizing A4.** For calibration's accuracy, the replica's RM7n, RM3p, RM3n, RM1p and RM1n, the irep copy and the main core's M3p became arrays of their own units, with the same W/L and k squared times the gate area (45.5 µm² more in all). The main core changes only in M3p, now 8 chains of two units in place of 4 units, which carries 0.3 % less at tt and 6.3 % less at fs. At fs the arrays leave the main stack 7 % under 32 times irep, so calibration's code 6 gives 1.09 µA there, and the unity-gain frequency at fs falls to 2.22 MHz (signoff run at ``adee0bf``), under the 2.3 MHz margin; ``signoff/pending`` lists it until the next step sets the target and the taps. The design note "Accuracy of calibration" gives the predictions, the simulations and the cost; the figures above are sizing D's.
