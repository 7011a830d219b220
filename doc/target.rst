Target and trim
===============

Calibration picks the trim code whose irep lies nearest a target in ratio. Up to sizing A4 that target was 43.75 nA, a 32nd of a 1.4 µA stack, and the trim's taps lay 78 mV apart from 0.180 to 0.726 V. With calibration's error brought to a sigma of about 0.10 (design note "Accuracy of calibration"), this step sets the target from the unity-gain row, chooses the trim's step with its range, and resizes the block so that the I_Q that the target costs at ff stays under the specification's 8 µA in every sample that calibration can pick. The block after this step is sizing B1.

The target
----------

The target is set at the worst corner ("Sunlay architecture", section Accuracy of the calibrated stack):

    I_target = (2.3 MHz / k_slow) × √step × exp(2.8 σ)

The 2.3 MHz is the unity-gain frequency that the sizing keeps before extraction, √step is the most that the nearest code in ratio leaves below the target, and 2.8 σ of ln(I_stack / irep) covers the least of 200 mismatch samples. ``sunlay/characterisation/target.py`` holds the formula, and its tests hold it to the plan's own table worked by hand (for example 1.83 µA at σ = 0.10, a step of 1.45 and k_slow = 2.0 MHz/µA).

Calibration reads irep, not the main stack. irep copies a quarter of the replica, which is an eighth of the core, but the main stack carries 29.9 times irep at tt (not 32), and 29.3 to 30.5 times over the corners. The target is therefore written in the stack that irep stands for, 29.9 irep, and k_slow is the least unity-gain frequency per µA of that. The corners' own ratios then sit inside k_slow as fixed offsets, and calibration aims irep at I_target / 29.9.

.. list-table:: Terms of the target
   :header-rows: 1

   * - Term
     - Value
     - Run
   * - stack over irep at tt
     - 29.9
     - calibration bench at five corners, ``signoff sim signoff/ota.toml calibration`` at ``06efd63``
   * - k_slow
     - 1.965 MHz/µA, at fs (per µA of the main stack 1.937 at sf to 2.008 at ff)
     - the same run
   * - step
     - 1.374, at fs between codes 6 and 7 (1.300 to 1.374 beside the five corners' codes)
     - ``make sweep`` at ``5dc70ae``
   * - σ
     - 0.1064, at fs (0.1042 at tt)
     - ``make mismatch`` at ``447b1a8``
   * - I_target
     - 1.848 µA, irep 61.81 nA
     - the formula

``python -m sunlay.characterisation.target`` runs the calibration bench at the five corners and reads every term again. At ``8accf7a``, with irep already aiming at 61.81 nA (``doc/reports/target.txt``), it gives k_slow 1.964 MHz/µA and the same step, and with σ from the mismatch model at ``f3c0c52`` (0.1063 at fs, 0.1058 at tt, ``doc/reports/mismatch.txt``) a target within 0.1 % of the block's. The first report of these terms was written at ``3332388`` from a tree with changes not yet committed, and its header was then edited by hand; the run at ``8accf7a``, from a clean tree, gives every figure of it again. The runs that set the terms were made at 60.60 nA, one iteration earlier, and every corner kept its code.

The trim's step and taps
------------------------

A 3-bit code cannot have both a fine step and a wide range. The five corners at 27 °C need the target at vwn from 0.44 V (sf) to 0.76 V (fs) at sizing B1, and each corner's code must keep one code beyond it on each side with room for 2.8 σ, about one step. A step of 1.25 leaves that room short at the two ends (plan's table: 4.8 against 4.8 before the room), and every tenth of a step more raises the target and the largest stack that calibration can pick at ff by √step. The taps now lie 55 mV apart, from 0.447 to 0.832 V, which gives steps of 1.30 to 1.37 in irep beside the corners' codes. The taps moved up one code, so that fs sits at code 6, one below the top.

``make sweep`` checks the reach at each corner (``sweep.reach``): the nominal code must not be an end code, and a replica 2.8 σ high or low must still find the target within half a step of an end code. Its tests refuse a nominal code at either end and a target just past either edge, and pass one just inside.

.. list-table:: Reach of the trim, ``make sweep`` at ``b05542c`` (``doc/reports/bias_sweep.txt``)
   :header-rows: 1

   * - Corner
     - Code
     - irep over its aim
     - Steps below and above
     - p-well at code 7 (pA)
     - p5 over UGB at code 7
   * - tt
     - 4
     - 0.984
     - 1.335, 1.344
     - 376
     - 2.74
   * - ss
     - 5
     - 0.902
     - 1.353, 1.362
     - 349
     - 2.42
   * - ff
     - 3
     - 1.114
     - 1.318, 1.326
     - 393
     - 2.96
   * - fs
     - 6
     - 0.916
     - 1.330, 1.374
     - 336
     - 2.31
   * - sf
     - 1
     - 0.947
     - 1.300, 1.305
     - 488
     - 3.34

The top code is used at fs near 27 °C, by samples whose replica reads low. There M2n's source junction and the replica's draw 336 pA from the 0.832 V tap, under the 1 nA that the plan allows. At ff and 70 °C the top tap would draw 6.3 nA, but calibration takes code 0 there. At fs at the top code the hand model puts p5 at 2.31 unity-gain frequencies, under the three of the budget; at the nominal code 6 it is 10.5 MHz against 3.30 MHz, 3.2 times. The phase margin of the main loop at fs is 74.5° at code 6 and 70.1° at code 7 (``make settle`` at ``f3c0c52``), so the binding row keeps its margin there, but the pole budget is a listed miss. The per-bit check's windows follow the new step (trim0 1.15 to 1.55, trim1 1.50 to 2.15, trim2 2.60 to 3.90), and the stuck trim2 still steps 1.00.

I_Q at ff in every sample
-------------------------

The largest stack that calibration can pick, I_target × √step × exp(2.8 σ), is 2.87 µA at ff. At sizing A4 the current outside the stack at ff was 5.05 µA, plus 1.17 times the stack (``python -m sunlay.characterisation.sweep`` at ``1c307bc``, ``doc/reports/bias_sweep_a4.txt``), which leaves 2.51 µA of stack under 8 µA, so the rule failed by 0.36 µA. Sizing B1 buys the current back by sizing, and the follower loads keep their fixed gates:

* The N booster's load M6p had its gate on vcm, a V_SG of 0.9 V in weak inversion, and carried 0.113 µA at sf but 0.531 µA at ff and 0.998 µA at fs. Its gate now sits on vb5n, a V_SG of about 1.2 V, as one unit of 0.42 µm by 8 µm, and it carries 0.113 µA at sf, 0.183 µA at ff and 0.218 µA at fs. The booster needs its current at its slowest corner only, which stays.
* The pre-shifter's load M8n is 9 µm long instead of 6 µm and M7n 4 µm wide instead of 6 µm, which takes the pre-shifter from 0.565 to 0.39 µA at ff and keeps n7's pole over the five unity-gain frequencies of its budget at every corner (the code sweep now checks it).
* M1n is 96 µm wide instead of 112 µm and M2n 40 µm by 0.35 µm instead of 48 by 0.5 µm, which takes the capacitance on gn down and p5 at fs from 8.6 to 10.5 MHz at the N follower's unchanged current. Both move gn, and the taps moved 30 mV with them.

Loads that follow the calibrated current were not needed. ``make sweep`` at ``b05542c`` puts the current outside the stack at ff at 4.48 µA plus 1.17 times the stack, which leaves 3.01 µA; the largest pick, 2.87 µA, fits. The hand model predicted sizing B1 at every corner before its loop bench ran (``python -m sunlay.analysis.predict`` at ``06efd63``, ``doc/reports/sizing_predictions.txt``), p4 at sf 10.9 MHz and p5 at fs 10.5 MHz included, and the faulted I_Q with M3p four times wider at 8.55 µA at ff and 9.86 µA at fs (``python -m sunlay.analysis.faults`` at ``06efd63``, ``doc/reports/fault_predictions.txt``).

Two other candidates were tried with the code sweep and dropped. M1p at 9.2 µm by 0.25 µm, where the kit's pfet carries about 3.5 times the current per µm of width, doubled p4 at sf to 23.1 MHz, but its corner spread sent fs to V_mid at 938 mV with the servo railed at its code (``python -m sunlay.analysis.predict --set M1p=9.2:0.25:8`` at ``4228b6b``). A replica at a sixteenth, which would halve its 0.6 µA at ff, was explored with the code sweep on a candidate that was not kept. It draws most of its devices as two units in series where the core has one, and short units in series do not scale, so the main stack over irep moved with the corner by many times the 2 % it moves at an eighth.

Cost in area
------------

``make floorplan`` at ``f0d4f2b`` puts the regions at 6767.5 µm², against 5104.9 µm² at sizing A4 and the 3600 µm² that the plan allows before routing. The replica grows from 993.7 to 2394.9 µm² and the main core from 1174.2 to 1499.3 µm². The gate area adds little (the replica's M6p is eight units of 0.42 µm by 8 µm in series, 27 µm² of gate), but the estimate draws each body's strips in one row, so the long series strips of M6p and M8n and of their replica copies set the rows' length. The next step of the plan, the sizing for area, has to fold those strips or find the booster's current another way. One such way is a replica whose N booster load is not an exact eighth of M6p: the replica's booster only sets its own cascode node, and a booster current off by a factor of two moves that node by about 25 mV.

The servo
---------

``make settle`` at ``f3c0c52`` (``doc/reports/servo.txt``) settles V_mid and irep within 108.5 µs at every corner (fs), against the 200 µs of the project's rows, with the servo's own margin at least 93.7° and no ringing. A servo tail of 8 µm was tried with sizing B1 first; it saved 0.06 µA at ff but slowed fs to 166.5 µs for V_mid and 183.9 µs for irep (``make settle`` at ``bfe359d``), too close to the row, and the tail went back to 4 µm. Start-up from zero, with vwp free or held at either rail, reaches the operating point at every corner.

Temperature
-----------

The binding rows hold at 27 °C, and calibration runs at the temperature of use. The rows are met at vdd = 1.8 V with vcm = vdd/2, and the code must also be chosen at the supply of use. Even then, a supply 5 % high puts I_Q over the specification's 8 µA at ff, because calibration there already takes code 0, the end of the trim. With a code chosen at 1.8 V and held, a supply 5 % high puts I_Q over 8 µA at tt too, and a supply 5 % low puts the unity-gain frequency just under 2 MHz at tt. No bench of the project runs away from 1.8 V yet, so these cases have no figures of the project's own. ``make temperature`` runs the loop bench at 14 temperatures from −40 to 85 °C at tt, ff and fs, calibrating at each, and finds the unbroken span around 27 °C where every binding row holds.

.. list-table:: Span where every binding row holds, recalibrated, ``make temperature`` at ``0c97d23`` (``doc/reports/temperature.txt``)
   :header-rows: 1

   * - Corner
     - From
     - To
     - Below the span
     - Above the span
   * - tt
     - 0 °C
     - 60 °C
     - UGB 1.33 MHz at −20 °C, at the top code
     - I_Q 8.94 µA at 70 °C, at code 0
   * - ff
     - −20 °C
     - 45 °C
     - UGB 0.75 MHz at −40 °C
     - I_Q 8.59 µA at 50 °C, at code 0
   * - fs
     - 10 °C
     - 55 °C
     - UGB 1.55 MHz at 0 °C, at the top code
     - I_Q 8.28 µA at 60 °C, at code 0

Both ends of every span are the trim's ends. Cold, the top code no longer reaches the target (at fs already at 0 °C, since fs sits one code below the top at 27 °C), and hot, code 0 still carries too much: the fixed-gate follower loads and the stack all grow with temperature, and the trim acts on the stack only. The span at ff reaches 45 °C, against the plan's estimate of about 40 °C for sizing D, because the N booster no longer grows with ff. At fs above 40 °C the servo rails at vdd at the low codes and V_mid rises to 946 mV at 55 °C, still inside the window. The rows at 27 °C in this run agree with the calibration bench's (tt 3.63 MHz, ``doc/reports/target.txt``) and the settle bench's main loop (3.63 MHz), which are separate simulations of the same point. The crossing run of the plan's last steps and the datasheet state the span; ``signoff/pending`` lists each crossing where a row fails.

Over 500 samples
----------------

``make mc CORNER=ff`` at ``1cd13e8`` (``doc/reports/mc_ff.txt``) ran the calibration bench in 500 samples at ff; 497 gave figures and 3 found no proven operating point. No sample falls outside a binding row. Calibration's error is σ = 0.100, the calibrated stack spreads by 13.6 % of its mean, the least unity-gain frequency is 2.40 MHz and the greatest I_Q 7.78 µA. The largest calibrated stack, 2.945 µA in sample 485, lies 0.9 % over the rule's largest pick (2.918 µA of the stack that irep stands for), and 2.6 % over the 2.869 µA that the sweep at ff puts that pick at in the main stack (``make sweep`` at ``b05542c``, with the stack 0.983 of what irep stands for): 500 samples reach about 3.1 σ, past the 2.8 σ that the rule takes for the least of 200, and the 8 µA row still holds there. ``make mc`` at tt ran all 500 samples, read at ``806b057`` (``doc/reports/mc_tt.txt``); 497 gave figures and 3 found no proven operating point (samples 243, 286 and 305, which ``signoff/pending`` lists under ``sunlay:bench:ways-in``). It gives σ = 0.0998 against the model's 0.1058, the calibrated stack's sigma over its mean 0.1275 against the model's 0.1308 (within the 25 % that the run holds it to) and the code's mean 4.036 against 4.04 (within 0.2), a least unity-gain frequency of 2.70 MHz, I_Q at most 5.94 µA and no sample outside a binding row. An earlier run at ``7ca3c59`` was stopped at 266 samples for the session's time and gave σ = 0.098 in the 261 that had figures.

Calibration's proof
-------------------

``make proof`` at ``f8c02ed`` (``doc/reports/calibration_proof.txt``) agrees at every corner's nominal run, where at sizing A4 fs did not, and in 31 of 45 runs in all, against 36 of 45 at A4. The 14 misses are one code each, eight with calibration a code below the sweep's rule and six a code above. That is what calibration's error of σ = 0.106 does with a finer step: a sample's replica moves irep by about a third of a step of 1.33, against a quarter of a step of 1.45, so more samples cross a boundary between two codes, and the main stack's own pick (the sweep's rule) and irep's pick part. The proof compares two rules that are the same only without mismatch, so its misses measure calibration's error; ``signoff/pending`` lists them.

The project's rows and the margins
----------------------------------

``signoff/ota.toml`` gains two rows of the project's own on the loop bench, over 40 samples at each of the five corners: ``unity_gain_bandwidth_mismatch`` (at least 2 MHz) and ``quiescent_current_mismatch`` (at most 8 µA). Both hold after extraction only once the layout exists, so ``signoff/pending`` lists them with their figures on the schematic. Before layout the block keeps a margin on each: a least unity-gain frequency of 2.1 MHz and a greatest I_Q of 7.6 µA in the 40 samples of every corner. ``make draw`` runs the loop bench's samples through ``signoff sim`` with signoff's own seed or with ``SEED``, reads every sample's figures back and holds each corner to both margins. Its tests take the least and the greatest of unequal samples in either order, put a sample just either side of each margin, and fail a missing sample, a missing figure or a run with an ngspice error.

.. list-table:: Least unity-gain frequency and greatest I_Q in 40 samples, ``make draw`` and ``make draw SEED=20261225`` at ``4942529``
   :header-rows: 1

   * - Corner
     - Least UGB, own seed (MHz)
     - Greatest I_Q, own seed (µA)
     - Least UGB, seed 20261225 (MHz)
     - Greatest I_Q, seed 20261225 (µA)
   * - tt
     - 2.815
     - 5.626
     - 2.806
     - 5.637
   * - ss
     - 2.898
     - 4.514
     - 2.838
     - 4.791
   * - ff
     - 2.773
     - 7.277
     - 2.877
     - 7.265
   * - fs
     - 2.864
     - 5.807
     - 2.701
     - 6.059
   * - sf
     - 3.048
     - 7.013
     - 2.994
     - 6.973

Every corner keeps both margins in both draws, with the least unity-gain frequency at 2.70 MHz (fs) and the greatest I_Q at 7.28 µA (ff). At sizing A4 the same seed gave 2.05 MHz at fs and 7.11 µA at ff (design note "Accuracy of calibration"). Three of the 400 runs gave no figures, because no way in found a proven operating point: ss sample 4 of signoff's own seed, and fs sample 612250029 and sf sample 612250008 of seed 20261225, each on a transient that failed with a timestep too small. ``make draw`` counts them as misses, never as passes, and ``signoff/pending`` lists them. Nodesets on the boosters' nodes, Gear integration and a shunt of 1e12 Ω each mended the samples they were tried on, but over whole draws the rate stayed near one run in a hundred, between none and three runs of 200 in each draw since sizing B1 (design note "Benches of the block").

A third draw with seed 20261229 (``make draw SEED=20261229`` at ``78e1454``, ``doc/reports/draw_20261229.txt``), with the proof of the operating point that runs a transient of 10 s from each point, keeps both margins at every corner: the least unity-gain frequency is 2.82 MHz (ss, sample 612290014) and the greatest I_Q 7.52 µA (ff, sample 612290019). One run of its 200 gives no figures, sf sample 612290040, where the transient of a refused way in fails on its own operating point and ngspice's error lines void the run though way 3 proves the point. At ``d88fa98`` (sizing A4) the same seed left four samples under 2 MHz: 612290024 at tt (1.994 MHz, code 4) and at ss (1.956 MHz, code 5), 612290021 at ss (1.965 MHz, code 6) and 612290013 at ff (1.979 MHz, code 3), with 2.011 and 2.018 MHz the least at fs and sf and I_Q at most 7.175 µA (ff, sample 612290027). Sample 612290010 at tt, whose proving transient failed there while the bench printed the point proven, now takes code 4 and gives V_mid 897.971 mV, I_Q 5.068 µA, a gain of 102.665 dB, 3.809 MHz and 77.87°, with no error line in its run.

The binding rows at the five corners
------------------------------------

``signoff run signoff/ota.toml`` at ``1cd13e8`` holds every binding row on the schematic at the five corners with the margins that the sizing keeps for extraction: the unity-gain frequency at least 3.32 MHz (fs, against 2.3), the phase margin at least 74.5° (fs, against 65), I_Q at most 6.86 µA (ff, against 7.2), V_mid from 898.4 to 901.7 mV and the dc gain at least 100.5 dB. The servo settles within 108.5 µs. The two mismatch rows of the specification and the project's two are not measured in that run, because one sample of its 200 (ss, sample 4) gives no figures; over the other 199 the unity-gain frequency is at least 2.77 MHz, I_Q at most 7.28 µA, the gain at least 100.5 dB and V_mid from 879.1 to 912.5 mV.

What stays open
---------------

* p5 at fs at the top code is 2.31 unity-gain frequencies, under the three of the budget, though the phase margin there is still 70°.
* The spans of temperature end at the trim's ends: cold, the top code cannot reach the target, and hot, code 0 still carries too much I_Q.
* About one run in a hundred finds no proven operating point, so the mismatch rows are not measured in every sample.
* ``make proof`` parts from calibration's pick in 14 of 45 runs, which at this step is calibration's error crossing code boundaries.
* The floorplan estimate grew to 6767.5 µm², and the sizing for area comes next.

Each stands in ``signoff/pending`` with its figure.
