Accuracy of calibration
=======================

Calibration sets the main stack's current through the replica: it picks the trim code whose irep lies nearest 43.75 nA, a 32nd of a 1.4 µA stack. Mismatch between the main core and its replica, and between the replica and the irep copy, moves the main stack against irep, so the calibrated stack spreads by the sigma of ln(I_stack / irep) on top of the trim's quantisation. The plan sets that sigma to at most 0.10 ("Sunlay architecture", section Accuracy of the calibrated stack), from 0.157 at sizing D, and the calibration target and the trim's step that build on it follow in the next step. This note gives the project's mismatch model, holds it to ``make mc``, and records each resize with the model's prediction beside its simulation.

The mismatch model
------------------

``sunlay/analysis/mismatch.py`` (``make mismatch``, tt and fs, ``doc/reports/mismatch.txt``) works from one operating point at a corner. The block's netlist is written with every MOS gate fed through a 0 V source of its own, inside the subcircuit. One ngspice session then does three things.

1. At every code it proves the operating point with the benches' shared block and reads the main stack's current, irep, I_Q, V_mid and vwp, and the unity-gain frequency by double injection, as the loop bench does. These eight rows are the code table.
2. It picks the code that calibration would pick, by the loop bench's rule.
3. At that code it steps each gate source by −1 mV and +1 mV in one dc sweep, so that the second point is found from the first, and reads the main stack's current (M1n's drain current), irep (the irep copy's own drain currents) and V_mid. A sweep whose point lands off the unstepped one (more than 20 mV on V_mid or 20 % on a current) is done again one step at a time through the benches' four ways in. The unstepped point is found again at the end and must come back within 0.5 %.

Central differences give each device's sensitivity of ln(I_stack), ln(irep) and V_mid to its threshold. The threshold sigma of each kit instance comes from the kit's own parameters: ``sw_mm_vth0`` of the device in ``models_global.spice`` (3.356 mV·µm for nfet_01v8, 5.856 mV·µm for pfet_01v8) over the root of the instance's whole gate area W·L·m, and for the nfet times the kit's geometry factor (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W·L) + 0.999) of the unit finger. The kit draws one threshold shift for each instance, so a device of m fingers is one shift and units in series are one each. The threshold is the only parameter of these devices that the kit draws for mismatch (the oxide-thickness term that would carry a second draw is commented out in its model), so the model has no current-factor mismatch either.

The sum in quadrature gives the sigma of ln(I_stack / irep), of ln(I_stack) at one code, and of V_mid, and each device's share. For the code and the calibrated stack the model draws 4000 samples of every device's shift (seed 20261225), moves irep and the stack of every code of the table linearly with them, and lets calibration pick a code in each. The unity-gain frequency and the stack move together, and I_Q follows the stack by the table's own slope (about 1.17 µA per µA). The least unity-gain frequency and the greatest I_Q "in 40 samples" are the medians, over 100 groups of 40 draws, of each group's least and greatest.

The sensitivities are taken at the nominal code only, so a device's shift moves every code of the table by the same ratio. Every MOS device of the block is stepped, the trim switches and MOS capacitors too, although they carry no dc current (under 1 % of the variance together in every run here).

At sizing D
-----------

``python -m sunlay.analysis.mismatch --corners tt`` at ``dc4b08b`` gave a sigma of ln(I_stack / irep) of 0.157 at tt, the figure of the analysis outside the project that the plan quotes. The replica carries 73 % of its variance, the main core 18 % and the irep copy 9 %. The largest shares are the replica's pre-shifter RM7n (20 %), its P follower RM2p (16 %), its two M3p units (18 %) and RM1p (10 %), the main core's M3p (10 %) and the irep copy's two units (9 %). The servo amplifier's own mismatch moves the stack and irep alike and cancels (its share is under 0.01 %). The model puts the calibrated code at 4.83 ± 0.43, the calibrated stack's sigma at 18.2 % of its mean, and the least unity-gain frequency of 40 samples at 1.91 MHz.

What an array does to the replica
---------------------------------

An array of k by k units has k squared times the gate area at the same W/L, so its threshold sigma falls k times. It is not quite the same device, because the units in series do not see the drain voltage and the body voltage that the one unit of the main core sees. The replica is only useful while it stays an image of the main core, so each array was first tried alone at tt (``python -m sunlay.analysis.mismatch --corners tt --replica-area DEVICE:2`` at ``dc4b08b``, and ``--irep-area 2`` for the copy). The main stack over irep should stay near 32 and change little from code to code, and vwp should not move.

.. list-table::
   :header-rows: 1

   * - Two by two
     - sigma of ln(I_stack / irep)
     - Stack over irep, code 0 to code 7
     - At the calibrated code 5
     - vwp at code 5 (V)
   * - none
     - 0.157
     - 31.99 to 31.16
     - 31.43
     - 1.069
   * - RM7n
     - 0.145
     - 31.51 to 30.75
     - 31.00
     - 1.075
   * - RM3p
     - 0.146
     - 32.46 to 31.51
     - 31.81
     - 1.063
   * - RM1p
     - 0.151
     - 30.31 to 29.62
     - 29.47
     - 1.101
   * - irep copy
     - 0.152
     - 33.68 to 32.34
     - 32.79
     - 1.069
   * - RM2p
     - 0.150
     - 42.58 to 35.36
     - 36.98
     - 0.990

The pre-shifter RM7n and the load RM3p (L = 0.5 µm) stay images of the main core within 1.5 %. The irep copy reads 4 % low against the stack and RM1p (L = 0.35 µm) 6 % high, both nearly the same at every code, and RM1p lifts vwp by 32 mV. RM2p cannot be made an array. At L = 0.18 µm its units in series lose the drain-induced lowering of the threshold that the main core's M2p has, so the replica's P follower shifts by a different voltage at every code, and the stack over irep runs from 42.6 at code 0 to 35.4 at code 7. That is a calibration error of ±9 % that depends on the code and so on the corner, as large as what the array would save. RM2p stays one unit, and with the other arrays in place it carries about 40 % of what is left.

Candidates before simulation
----------------------------

Each set of arrays was predicted at the five corners before any was simulated: the model's sigma of ln(I_stack / irep) and its least unity-gain frequency of 40 samples (``python -m sunlay.analysis.mismatch --corners tt ss ff fs sf`` with the set's ``--replica-area``, ``--irep-area`` and ``--set``), the hand model's p4 at sf at the code that the sweep marks (``python -m sunlay.analysis.predict``), and the hand model's I_Q with the main core's M3p four times wider, which the fault ``m3p_wide`` must push over 8 µA at some corner (``python -m sunlay.analysis.faults``). The runs are at ``d1089f9``. A failed stepping sweep stopped A1 at fs and A2 and A3 at sf there, and they ran again at ``c340d1a``, once the model did such a sweep again one step at a time; the model at ``22f7f97`` read A1's run at fs, whose output ngspice had ended with a repeated line. The fault runs of A4 and of sizing D are at ``c340d1a``. None of these revisions changes the model's arithmetic. At sf the A4 run, which found most stepped points only by a transient, was still running when the simulation began, and its figure follows under "The attempt". The gate area is what the set adds to the block's 622.7 µm².

.. list-table::
   :header-rows: 1

   * - Set
     - Arrays
     - Gate area added (µm²)
     - sigma of ln(I_stack / irep), tt, ss, ff, fs, sf
     - Least UGB of 40 (MHz), tt, fs
     - p4 at sf (MHz)
     - I_Q with M3p four times wider (µA), tt, ss, ff, fs, sf
   * - sizing D
     - none
     - 0
     - 0.157 at tt
     - 1.91, 1.89
     - 10.4
     - 6.19, 4.30, 8.99, 10.98, 5.95
   * - A1
     - RM7n 3 × 3, RM3p 3 × 3, RM3n 2 × 2, irep copy 2 × 2
     - 24.1
     - 0.118, 0.118, 0.118, 0.115, 0.117
     - 2.18, 2.02
     - 10.4
     - 6.20, 4.31, 8.99, 11.30, 5.97
   * - A2
     - A1 and RM1p 2 × 2
     - 28.3
     - 0.110, 0.110, 0.109, 0.107, 0.108
     - 2.06, 1.90
     - 10.4
     - 6.17, 4.28, 8.96, 11.25, 5.94
   * - A3
     - A2 and the main core's M3p as 8 chains of 2
     - 30.8
     - 0.102, 0.101, 0.101, 0.102, 0.098
     - 2.09, 1.97
     - 11.0
     - 6.16, 4.32, 8.85, 10.76, 5.98
   * - A4
     - A3 and RM1n 2 × 2
     - 45.5
     - 0.099, 0.098, 0.098, 0.100, still running
     - 2.06, 1.96
     - 11.0
     - 6.14, 4.30, 8.83, 10.45, 5.97

Only the arrays of A4 bring the sigma to 0.10 at tt, and A4 is the block's sizing from ``6952eb9``. It is the one set simulated, and the one attempt. Its gate area comes from the irep copy (14.7 µm²) and RM1n (14.7 µm²), four times their units, and from RM1p (4.2), RM3p (3.4), RM7n (3.0), RM3n (3.0) and the main core's M3p (2.5). RM8n was left out: its two units held 0.5 % of the variance at sizing D (``dc4b08b``), and its units of 0.5 µm by 6 µm would have added 18 µm².

The arrays cost three things that the model and the hand model show before simulation.

- The irep copy's array reads 4 % low against the stack, so calibration picks a code higher at fs in A1 to A3, the top code, where the sweep's rule wants a code spare. RM1n's array in A4 brings fs back to code 6.
- RM1p's array lifts vwp, by 32 mV at tt alone and to above the servo's rail (vdd − 0.1 V) at fs with the other arrays, where the servo had 42 mV to spare at sizing D. The hand model's sweep flags the servo at fs in A4.
- The main core's M3p in chains of two carries nearly its old current at tt (−0.3 %), 3 % less at ff and 6.3 % less at fs, where the plan allows 5 %. The P follower at fs runs at 1.86 µA with p4 at 93 MHz, forty times the unity-gain frequency, so the loss costs no pole, and at sf, where p4 binds, the current rises 5 % and p4 with it. The fault ``m3p_wide`` still lifts I_Q over 8 µA at ff and fs.

Held to make mc
---------------

``make mc`` runs the calibration bench over 500 mismatch samples through ``signoff sim`` and reads the main stack's current and irep at the code that calibration picks in each, so it measures calibration's error directly. At tt and fs it prints the model's figures from ``doc/reports/mismatch.txt`` beside its own, and fails unless the model's sigma of the calibrated stack lies within 25 % of the run's and its mean code within 0.2. The sigma of ln(I_stack / irep) stands beside them without a bound of its own.

.. list-table::
   :header-rows: 1

   * - Sizing, corner
     - sigma of ln(I_stack / irep), model / run
     - Calibrated stack, sigma over mean, model / run
     - Calibrated code, mean, model / run
     - Samples under 2 MHz, of 500
     - Runs
   * - D, tt
     - 0.157 / 0.158
     - 0.182 / 0.183
     - 4.83 / 4.82
     - 11 (least 1.40 MHz)
     - model ``dc4b08b``, ``make mc`` ``dc4b08b`` (``doc/reports/mc_tt_sizing_d.txt``, its misses read again by the reader of ``326dfdb``)
   * - A4, tt
     - 0.099 / 0.090
     - 0.131 / 0.127
     - 4.93 / 4.92
     - 6 (least 1.61 MHz)
     - ``make mismatch`` ``489623b``, ``make mc`` ``5e29326`` (then ``doc/reports/mc_tt.txt``, its misses read again at ``326dfdb``; the file now holds the run of sizing B1, and this one stands in its history)
   * - A4, fs
     - 0.100 / 0.091
     - 0.186 / 0.164
     - 6.48 / 6.41
     - 4 (least 1.76 MHz), and sample 425 failed
     - ``make mismatch`` ``489623b``, ``make mc`` ``326dfdb`` (``doc/reports/mc_fs.txt``, read again with the model)
   * - B1, tt
     - 0.106 / 0.100
     - 0.131 / 0.128
     - 4.04 / 4.04
     - none (least 2.70 MHz), and samples 243, 286 and 305 failed
     - ``make mismatch`` ``f3c0c52``, ``make mc`` read at ``806b057`` (``doc/reports/mc_tt.txt``)

At sizing D the model and the run agree to 1 % in every figure. At A4 the model's sigma of ln(I_stack / irep) lies 10 % above the run's at tt and at fs, and its calibrated stack 3 % above at tt and 13 % above at fs, inside the 25 %. Model and run draw on the same mismatch statistics of the kit, so the agreement shows that the linear sum holds at this spread, and it is no test of the kit's coefficients. ``make mc`` made the check itself at fs. At tt the run was read before the check existed and its folder then held the fs run, so the tt row of the table is the comparison of the two reports by the same bounds. At fs sample 425 failed. At code 7 the point that way 1 proved read irep as zero at the end of its proving transient, a later transient operating point failed, and the bench stops on any ngspice error.

The attempt
-----------

Sizing A4 brings calibration's error at tt from 0.158 to 0.090 in 500 samples, under the 0.10 of the plan, at the first attempt. The calibrated stack's sigma falls from 18.3 % to 12.7 % of its mean, the calibrated code's sigma from 0.43 to 0.34, and V_mid's sigma from 9.2 mV to 6.6 mV. At fs the error is 0.091 in 499 samples. The unity-gain frequency still falls under 2 MHz in 6 of 500 samples at tt (least 1.61 MHz), against 11 at sizing D (least 1.40 MHz), and in 4 of 499 at fs (least 1.76 MHz), because the quantisation of a step of 1.45 times is untouched and the target is still 1.4 µA. The target and the step follow in the next step of the plan, with the sigma measured here. The arrays' own shifts cost the nominal fs corner its margin: there the main stack sits 7 % under 32 times irep, calibration keeps code 6 at 1.09 µA, and the signoff run at ``adee0bf`` reads 2.22 MHz at fs, against 2.34 MHz at sizing D and the 2.3 MHz that the sizing keeps for extraction. Every binding row still holds on the schematic at the five corners and over 200 samples in that run, and ``signoff/pending`` lists the margin.

The review's draw of 40 samples at each corner (``signoff sim signoff/ota.toml loop --schematic --corner tt,ss,ff,fs,sf --samples 40 --seed 20261225``), run again at ``326dfdb`` (``doc/reports/mismatch_draw.txt``), keeps 2 MHz in all 200 samples. At sizing D the same draw had 7 runs under it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least UGB of 40, sizing D (MHz)
     - Least UGB of 40, A4 (MHz)
     - A4, model's median least of 40 (MHz)
     - Greatest I_Q of 40, A4 (µA)
     - A4, model (µA)
   * - tt
     - 1.84
     - 2.13
     - 2.06
     - 5.42
     - 5.36
   * - ss
     - 1.81
     - 2.10
     - 2.03
     - 4.22
     - 4.20
   * - ff
     - 1.95
     - 2.21
     - 2.04
     - 7.11
     - 7.06
   * - fs
     - 1.94
     - 2.05
     - 1.96
     - 6.45
     - 6.27
   * - sf
     - 1.91
     - 2.22
     - 2.06
     - 6.68
     - 6.62

The model's least unity-gain frequency is the median over groups, so one draw of 40 may lie on either side of it, and here every corner lay above it by 0.07 to 0.17 MHz. Its greatest I_Q lies within 0.2 µA of the draw's at every corner.

At sf the model gave A4 0.095 once its run ended, after the simulation had begun.
