Benches of the block
====================

``signoff/ota.toml`` measures every row of the specification on the schematic netlist of ``gain_boosted_ota`` at the five corners, and the mismatch rows over 40 fixed-seed samples at each. The layout is not drawn yet, so every row stays open on the after-extraction item, and ``signoff/pending`` lists each.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Bench
     - What it does
   * - ``benches/loop.sp``
     - Calibration first. It sets every code in turn (``alter``), finds the operating point, reads irep, and keeps the code whose irep lies nearest 43.75 nA in ratio, the lower code on a tie. At that code the loop is broken at vin and read by Middlebrook's double injection, and the operating point gives V_mid and I_Q. I_Q counts the current entering at vdd, vcm and irep, each only where it enters. Figures: code, gain_db, ugb_mhz, pm_deg, iq_ua, vmid_mv.
   * - ``benches/noise.sp``
     - Calibration, then ``.noise`` at vout from 1 Hz to 10 MHz with the series source in the feedback path as the input. Figure: out_uv.
   * - ``benches/swing.sp``
     - Calibration, then a dc source in the feedback path holds vout from V_mid + 350 mV to V_mid − 350 mV in steps of 50 mV while vin stays near V_mid, and the loop gain is read at 0.1 Hz at each step. Figures: gain_min_db and the offset where it falls.
   * - ``benches/settle.sp``
     - Calibration, then vcm stepped by 10 mV and back. ``benches/settle_post.py`` prints the settling times of V_mid and irep, the overshoot and the ratio of the last two ringing peaks.

The calibration is one block of text, the same in all four benches. The dc_gain_hot row runs the loop bench at 70 °C. The project adds three rows of its own on the servo (settling of V_mid and of irep within 200 µs, ringing ratio under 0.5), because no operating point, AC or noise run can see the servo ring. Every bench starts its operating point with ``.options noopiter rshunt=1e15`` and nodesets on the ladder's taps and the cores' main nodes. Without them the kit's xhigh_po model sent gmin stepping to solutions hundreds of volts out, or to a second solution with the output near ground, in about one run of twenty. The shunt is 1e15 Ω on every node, 0.5 fA at the wells.

Results on the schematic
------------------------

The run ``signoff run signoff/ota.toml`` at revision ``86c54df`` took 93 s on eight cores and gave the following.

.. csv-table::
   :header: "row", "limit", "tt", "ss", "ff", "fs", "sf"

   "dc_gain (dB)", "≥ 80", "102.3", "104.0", "100.2", "101.5", "101.3"
   "unity_gain_bandwidth (MHz)", "≥ 2", "2.68", "2.56", "2.88", "2.79", "2.87"
   "phase_margin (deg)", "≥ 60", "79.7", "76.5", "81.6", "75.4", "78.2"
   "quiescent_current (µA)", "≤ 8", "4.65", "3.50", "6.38", "5.93", "5.72"
   "output_midpoint (mV)", "840 to 960", "904.0", "902.7", "905.6", "903.5", "905.1"
   "dc_gain_mismatch, least of 40 (dB)", "≥ 80", "102.2", "103.9", "100.1", "101.3", "101.0"
   "output_midpoint_mismatch, 40 samples (mV)", "840 to 960", "885 to 921", "883 to 921", "888 to 923", "889 to 921", "886 to 923"
   "servo_settling_vmid (µs)", "≤ 200", "19.1", "23.7", "18.7", "89.5", "6.1"
   "servo_settling_irep (µs)", "≤ 200", "21.9", "27.9", "21.5", "102.9", "14.3"
   "servo_ringing", "< 0.5", "0", "0", "0", "0", "0.025"
   "swing_gain, stretch (dB)", "≥ 70", "73.1", "52.8", "82.3", "40.1", "40.8"
   "output_noise, stretch (µV rms)", "≤ 60", "151", "168", "139", "168", "158"
   "dc_gain_hot, stretch, 70 °C (dB)", "≥ 80", "101.9", "103.9", "99.5", "98.8", "101.5"

Every binding row holds on the schematic at every corner and in every sample. The stretch rows on swing and noise are missed. The least swing gain falls at one end of the swing, and the noise is treated below.

Both faults of this step are caught. With M5p diode-connected in the main core, dc_gain fails, and with the main core's M3p four times wider, quiescent_current fails. The hand model had predicted 22 to 45 dB for the first at every corner and 8.59 µA (ff) and 11.09 µA (fs) for the second (design note "Hand analysis", section Faults of the block, predicted).

The figure of merit of equation (21) of the reference paper cannot be formed by signoff at tt, because a goal there reads a row's worst figure over the corners. At tt the loop bench gives 2.68 MHz × 2.5 pF / 4.65 µA = 1441 MHz·pF/mA, against 2761 recomputed from the paper's post-layout tt row (Table 2) and 2792 as its Table 7 prints it. The datasheet step forms it from the tt figures.

Held to the hand model
----------------------

``python -m sunlay.analysis.block --corner tt`` at revision ``86c54df`` (``doc/reports/block_hand.txt``) runs the sweep, the loop, noise and swing benches at tt and puts the hand model beside them. ``make test`` runs it.

.. csv-table::
   :header: "figure", "hand", "bench", "limit"

   "calibrated code", "4", "4", "equal"
   "dc gain (dB)", "102.4", "102.3", "6 dB"
   "unity-gain frequency (MHz)", "2.64", "2.68", "1.5 times"
   "I_Q, branch currents summed by hand (µA)", "4.654", "4.654", "1 %"
   "output noise (µV rms)", "162.9", "151.2", "30 %"
   "loop gain with vout 350 mV under V_mid (dB)", "73.05", "73.05", "6 dB"

The block's noise is 151 µV at tt against the core's 105 µV, and the hand model shows why. Within the servo's bandwidth (14.9 kHz by hand) the servo holds the replica's midpoint on vcm, so it writes the replica's input noise, eight times the core's in power because the replica is an eighth of its size, and its own amplifier's noise onto vwp, and the lever carries both to the output. That path carries 54 % of the output noise power at tt (37 % from the replica, 17 % from the amplifier), much of it flicker noise. A narrower servo would pass less, but the settling rows bind its bandwidth from below.
