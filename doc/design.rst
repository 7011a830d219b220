OTA core
========

The core is a single-ended inverting transconductor. The main stack M1p, M4p, M4n, M1n drives the output. M4p and M4n are cascodes whose gates are driven by single-transistor boosters, M5p with its load M5n and M6n with its load M6p. M1n is biased in weak inversion by the NMOS follower M2n with its load M3n, drawn in an isolated p-well with its body on its source. M1p is biased by the P-side shifter, whose form is still open. There is no compensation capacitor, because the 2.5 pF load sets the dominant pole. Until the bias generator exists the bias voltages arrive on ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vin, vout
     - inverting input and output
   * - vbn
     - gate of the NMOS follower loads M3n and M8n
   * - vbp
     - gate of the PMOS follower load M3p, the lever of the V_mid servo
   * - vb5n, vb6p
     - gates of the booster loads M5n and M6p
   * - vdd, vss
     - supplies

.. list-table:: Devices of the core (``sunlay/blocks/ota/core.py``), first sizing
   :header-rows: 1

   * - Device
     - Drain, gate, source, body
     - W / L (µm), fingers
   * - M1p
     - cp, gp, vdd, vdd
     - 48 / 0.5, 8
   * - M4p
     - vout, g4p, cp, cp (own n-well)
     - 48 / 0.5, 8
   * - M4n
     - vout, g4n, cn, vss
     - 24 / 0.5, 4
   * - M1n
     - cn, gn, vss, vss
     - 96 / 0.5, 16
   * - M5p, M5n
     - g4p, cp, vdd, vdd and g4p, vb5n, vss, vss
     - 8 / 0.5, 2 and 1 / 4
   * - M6n, M6p
     - g4n, cn, vss, vss and g4n, vb6p, vdd, vdd
     - 4 / 0.5 and 1 / 4
   * - M2n, M3n
     - vdd, vin, gn, gn (isolated p-well) and gn, vbn, vss, vss
     - 48 / 0.5, 8 and 2 / 2
   * - M7n, M8n
     - pre-shifter and its load (candidates preshift and pn)
     - 24 / 0.5, 4 and 1 / 2
   * - M2p, M3p
     - PMOS follower (own n-well) and its load
     - 24 / 0.5, 4 and 4 / 2

The three candidates for the P-side shifter differ only in the devices ahead of M1p's gate. In ``preshift`` the NMOS follower M7n takes vin down to n7 and the PMOS follower M2p takes n7 up to gp. In ``pn`` the PMOS follower M2p takes vin up to n2 and the NMOS follower M7n takes n2 down to gp. In ``direct`` M1p's gate is vin, which leaves no follower and no M3p, so it is kept for comparison only.

Corners
-------

In this kit's library the corner ``sf`` has the fast NMOS and the slow PMOS, and ``fs`` the fast PMOS. This was measured by the device-corner study of "Sunlay architecture", section What changes in SKY130, and it is the opposite of the library's header comment. The paper's row "fnsp" therefore compares with our ``sf`` and "snfp" with our ``fs``.

Study
-----

``make study`` runs ``python -m sunlay.blocks.ota.study``. For each candidate and corner one ngspice session holds the core in unity feedback with the 2.5 pF load, with vbn = 0.62 V, vb5n = 0.60 V and vb6p = 0.75 V, and sweeps vbp from 0.40 to 1.10 V in 50 mV steps. A second session at the step nearest 900 mV prints every device's operating point and integrates the output noise from 1 Hz to 10 MHz. The poles p4 and p5 are first estimates, the follower's g_m over the C_gg of the gate it drives plus its load's C_dd, and the UGB estimate is (g_m1n + g_m1p) over 2π times the load. The conditions checked at every corner are V_mid within 30 mV of 900 mV, every device meant for weak inversion below its threshold, every device with at least 4 U_T between |V_DS| and |V_DSAT|, M4p's gate at least 0.2 V above ground, I_Q under 6 µA, and p4 and p5 at least three times the UGB estimate.

The tables below are the first run, at the commit that added this note, with the first sizing above. They are copied from ``build/study.txt`` that ``make study`` wrote. The sizing and the fixed biases are not tuned yet, so no candidate is chosen.

Pre-shifted PMOS follower
~~~~~~~~~~~~~~~~~~~~~~~~~

At the vbp step nearest 900 mV:

.. csv-table::
   :header: "corner", "vbp (V)", "V_mid (mV)", "I_Q (uA)", "worst headroom (mV)", "M4p gate (V)", "p4 (MHz)", "p5 (MHz)", "UGB est. (MHz)", "noise (uV rms)", "failed"

   "tt", "1.10", "892", "2.07", "60 (M4p)", "0.17", "0.0", "18.6", "2.25", "149", "headroom, m4p_gate, p4"
   "ss", "1.10", "896", "1.40", "63 (M4p)", "0.19", "0.0", "13.9", "1.46", "152", "headroom, m4p_gate, p4"
   "ff", "1.10", "888", "3.03", "58 (M4p)", "0.16", "0.0", "24.3", "3.45", "147", "headroom, m4p_gate, p4"
   "fs", "0.95", "899", "1.20", "142 (M4p)", "0.35", "1.4", "11.3", "1.07", "125", "p4"
   "sf", "1.10", "838", "2.57", "-31 (M5n)", "0.07", "0.0", "31.9", "1.61", "143", "vmid, headroom, m4p_gate, p4"

V_mid (mV) over the servo's range of vbp:

.. csv-table::
   :header: "vbp (V)", "tt", "ss", "ff", "fs", "sf"

   "0.40", "672", "669", "675", "738", "604"
   "0.45", "681", "678", "683", "746", "613"
   "0.50", "691", "688", "692", "755", "624"
   "0.55", "702", "699", "703", "765", "637"
   "0.60", "715", "713", "715", "776", "652"
   "0.65", "730", "729", "730", "789", "670"
   "0.70", "748", "748", "747", "804", "691"
   "0.75", "769", "770", "767", "822", "714"
   "0.80", "790", "792", "788", "842", "735"
   "0.85", "810", "812", "807", "863", "754"
   "0.90", "828", "830", "825", "882", "771"
   "0.95", "844", "846", "841", "899", "787"
   "1.00", "860", "862", "856", "914", "803"
   "1.05", "875", "878", "871", "929", "820"
   "1.10", "892", "896", "888", "944", "838"

PMOS follower, then NMOS follower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the vbp step nearest 900 mV:

.. csv-table::
   :header: "corner", "vbp (V)", "V_mid (mV)", "I_Q (uA)", "worst headroom (mV)", "M4p gate (V)", "p4 (MHz)", "p5 (MHz)", "UGB est. (MHz)", "noise (uV rms)", "failed"

   "tt", "1.10", "896", "2.18", "56 (M4p)", "0.17", "18.9", "18.4", "2.47", "238", "headroom, m4p_gate"
   "ss", "1.10", "900", "1.47", "59 (M4p)", "0.18", "13.7", "13.7", "1.60", "238", "headroom, m4p_gate"
   "ff", "1.10", "891", "3.18", "54 (M4p)", "0.15", "25.4", "24.1", "3.79", "238", "headroom, m4p_gate"
   "fs", "0.95", "903", "1.27", "137 (M4p)", "0.35", "11.3", "11.2", "1.19", "154", "none"
   "sf", "1.10", "842", "2.66", "-35 (M5n)", "0.06", "34.3", "31.6", "1.77", "216", "vmid, headroom, m4p_gate"

V_mid (mV) over the servo's range of vbp:

.. csv-table::
   :header: "vbp (V)", "tt", "ss", "ff", "fs", "sf"

   "0.40", "696", "694", "697", "769", "622"
   "0.45", "701", "699", "702", "772", "628"
   "0.50", "707", "705", "708", "777", "636"
   "0.55", "714", "713", "715", "782", "646"
   "0.60", "724", "723", "724", "789", "660"
   "0.65", "738", "737", "737", "799", "678"
   "0.70", "755", "756", "754", "812", "698"
   "0.75", "775", "777", "773", "829", "720"
   "0.80", "796", "798", "793", "848", "741"
   "0.85", "816", "818", "813", "868", "760"
   "0.90", "833", "835", "830", "887", "776"
   "0.95", "849", "851", "846", "903", "792"
   "1.00", "864", "867", "860", "918", "808"
   "1.05", "879", "883", "875", "933", "824"
   "1.10", "896", "900", "891", "948", "842"

M1p driven from the input
~~~~~~~~~~~~~~~~~~~~~~~~~

At the vbp step nearest 900 mV:

.. csv-table::
   :header: "corner", "vbp (V)", "V_mid (mV)", "I_Q (uA)", "worst headroom (mV)", "M4p gate (V)", "p4 (MHz)", "p5 (MHz)", "UGB est. (MHz)", "noise (uV rms)", "failed"

   "tt", "0.40", "929", "2.95", "19 (M4p)", "0.12", "-", "16.9", "5.36", "93", "headroom, m4p_gate"
   "ss", "0.40", "935", "2.03", "21 (M4p)", "0.13", "-", "12.6", "3.67", "96", "vmid, headroom, m4p_gate"
   "ff", "0.40", "923", "4.27", "19 (M4p)", "0.11", "-", "22.3", "7.86", "87", "headroom, m4p_gate, p5"
   "fs", "0.40", "971", "2.92", "62 (M4p)", "0.25", "-", "9.4", "6.05", "112", "vmid, headroom, p5"
   "sf", "0.40", "885", "3.16", "-68 (M5n)", "0.03", "-", "28.4", "4.84", "77", "headroom, m4p_gate"

V_mid (mV) over the servo's range of vbp:

.. csv-table::
   :header: "vbp (V)", "tt", "ss", "ff", "fs", "sf"

   "0.40", "929", "935", "923", "971", "885"
   "0.45", "929", "935", "923", "971", "885"
   "0.50", "929", "935", "923", "971", "885"
   "0.55", "929", "935", "923", "971", "885"
   "0.60", "929", "935", "923", "971", "885"
   "0.65", "929", "935", "923", "971", "885"
   "0.70", "929", "935", "923", "971", "885"
   "0.75", "929", "935", "923", "971", "885"
   "0.80", "929", "935", "923", "971", "885"
   "0.85", "929", "935", "923", "971", "885"
   "0.90", "929", "935", "923", "971", "885"
   "0.95", "929", "935", "923", "971", "885"
   "1.00", "929", "935", "923", "971", "885"
   "1.05", "929", "935", "923", "971", "885"
   "1.10", "929", "935", "923", "971", "885"

Reading of the first run
------------------------

With the preshift and pn candidates V_mid reaches 900 mV only at the top of the vbp range, where M3p is almost off. The P-side follower then carries too little current to give p4, which is why p4 reads 0.0 MHz for preshift at four corners. Because |V_TP| is near 1 V, M1p needs its gate within about 0.1 V of V_mid, and a PMOS follower with its body on its source needs close to 0.8 V across it for a useful current density. The NMOS pre-shift ahead of it must then bring vin down to about 0.15 V, which leaves its load without headroom. The direct candidate has no P-side lever, so V_mid does not move with vbp and lies 885 to 971 mV over the corners.

M4p has the least headroom at every corner but sf, 19 to 142 mV between |V_DS| and |V_DSAT| where 4 U_T (about 104 mV) is needed, and its gate sits below 0.2 V at every corner but fs. At sf the booster load M5n leaves saturation. The booster biases need their own sizing. I_Q stays between 1.2 and 4.3 µA, and the output noise runs 77 to 238 µV rms, far above the 60 µV stretch row.

The shortfalls are listed in ``signoff/pending`` under ``sunlay:ota-study``. Closing them is the rest of step 3 (sizing and the choice of the P-side shifter); a trim that sets the level shift while the follower current stays nearly constant is the rule from the second review.
