Design review
=============

The design review of the first plan of the OTA came before any circuit existed. Its reviewers worked small ngspice cases against the kit's models with their own sketch sizings, without extraction and mostly without boosters. Each row below gives a failing case they found, how severe it is, what we changed in response, and the test or run that will show the fix holds. Where that test belongs to a later step of the order of work in "Sunlay architecture", the step is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At fs and sf the midpoint V_mid falls outside 840 to 960 mV for every trim code (about 780 to 830 mV at sf and 980 to 1030 mV at fs in one sizing). The P side stacks three thresholds and the N side two, and a common trim moves V_mid by only 20 to 52 mV.
     - high
     - Each follower load is biased from a device of its own type at a fixed gate voltage, and a servo around a replica of the core holds V_mid on V_cm. The loads alone gave 849 to 953 mV, which leaves no room for mismatch.
     - operating-point study at five corners (step 3), rows output_midpoint and output_midpoint_mismatch
   * - The trim and the replica do not track the stack current. At ff calibration chose the top code and I_Q reached about 9.9 µA, where a full sweep chose the lowest code at 4.7 µA. Code 0 left the followers unbiased, and a linear 3-bit code cannot give four times of range in steps of 1.3 times.
     - high
     - The replica is a scaled copy of the core inside the servo, and calibration targets its stack current. Code 0 is a working bias, and the code steps geometrically (ladder taps on V_cm, about six times over eight codes).
     - calibration against a full sweep at five corners and the stuck-bit fault (step 5)
   * - M2n in the substrate has a threshold near 0.70 V with its source at 0.4 V, so a 50 µm by 0.5 µm M1n carried 0.10 to 1.1 µA instead of 2 µA. An M1n large enough for 2 µA puts p5 at 2 to 8 MHz and the phase margin at 47 to 57 degrees.
     - high
     - M2n sits in an isolated p-well inside a deep n-well with its body on its source (V_sn 0.49 V and p5 near 13 MHz in the review's sketch). The mos generator gets that option.
     - the isolated p-well test instance (step 2), the study (step 3), row phase_margin
   * - M4p in M1p's n-well has a threshold of 1.16 V, its gate falls to about 56 mV and the booster load M5n leaves saturation. R_up fell from 12.6 to 1.4 GΩ, and widening M4p and M5p pushed the booster's unity gain down to 1.8 MHz.
     - medium
     - M4p gets its own n-well tied to V_cp with its gate at least 0.2 V above ground at every corner, and the booster current is sized from M4p's gate capacitance. The cascode generator gets a separate-well form.
     - the separate-well cascode test instance (step 2), the headroom table of the study (step 3), row dc_gain
   * - The level shifters, not the input devices, set the output noise: 149 µV rms in one sketch, two thirds of it from the pre-shifter, and 182 µV in another. A hand check of sqrt(kT/C) times a noise factor reads four times low.
     - medium
     - The hand model sums the noise of every device to the output with its gain, flicker included. Bias lines get MOS capacitors, and the study carries noise for every P-side candidate.
     - the hand model's noise sum against the noise bench at one point (step 4), row output_noise
   * - Widening M3p four times does not lift I_Q past 8 µA. The extra follower current raises M1p's gate by about 80 mV and halves the stack, so I_Q moved from 3.64 to 3.78 µA at tt in one sketch.
     - medium
     - The hand model predicts the faulted I_Q at each corner before the fault entry is written. The P-side current is set by its pole and noise budgets, and a fault that survives is listed.
     - fault m3p_wide (step 7) and the hand model's prediction (step 4)
   * - A ring check that reads the ring generator's own records cannot see a ring deleted from the layout code, because the record goes with the ring.
     - medium
     - The check derives the expected rings from the devices in the GDS.
     - the ring fault on the primitives (step 2) and on the OTA (step 7)
   * - Each ngspice start loads the kit's models in 3.5 to 5 s, so a calibration that starts once per code costs about 105 minutes of CI on two cores.
     - medium
     - The code search stays in one ngspice session per corner and sample, with alter and reset.
     - CI time in each closing note from step 5 on
   * - With the limits locked and no locked pending file, signoff was thought to refuse every pending row but a tool row.
     - none
     - No change. A scratch copy with the lock in place took ota:spec and sunlay rows and gave the verdict OPEN.
     - the ota run of every CI job, which ends in SIGNOFF OPEN with such rows

Second review
-------------

A second reading of the plan and the specification, without simulation, raised four more cases. The first was then checked by the operating-point study of the core (see "OTA core", section Why the core has this shape) and held. The parts that the other three concern are not built yet, so each is held as a rule for the part and as a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - With M1n's gate at V_mid minus V_GS2n, both devices in weak inversion and the stack held at 2 µA by calibration, the follower current has to scale with the square of the NMOS strength. The device-corner study in "Sunlay architecture", section What changes in SKY130 (L = 1 µm, V_GS = 0.5 V), gives the NMOS 0.67 and 1.47 times its tt current at ss and ff, and 0.50 and 1.96 times at fs and sf. The follower current would then run at about 0.45 and 2.2 times its tt value at ss and ff, and 0.25 and 3.9 times at fs and sf, which moves p5 and I_Q with it.
     - high
     - The study checks p4, p5 and I_Q at the calibrated code in all five corners. In the run ``make study`` at revision ``fa3f652`` (``doc/reports/ota_study.txt``), the trim on the loads' gate put the N follower at 0.16 µA (fs) to 3.5 µA (sf) and its pole at 2.5 MHz at fs, so the trim now drives M2n's isolated p-well and leaves the follower's current to its own device strength (0.51 to 1.48 µA in the same run). The P side spreads further, because its load follows the PMOS and the stack follows the trim. In the same run M2p carries 226 nA at sf and 2385 nA at fs, 10.6 times apart. The study's first estimate put p4 at sf only 1.1 times above three unity-gain frequencies (10.2 MHz against 3 × 3.07 MHz), but that unity-gain estimate left out the follower gains. In AC, and by the hand model of the rerun at ``3e90b9e``, p4 at sf is 13.0 MHz (12.5 MHz by the model) against 2.38 MHz of unity gain, 1.8 times three unity-gain frequencies. The P follower's current at tt is still set by p4 at sf, and the sizing step must hold that rule.
     - operating-point study (step 3, ``make study``), the trim (step 5), the loop bench at the calibrated code (step 6), and the row ``sunlay:p4-at-sf`` of ``signoff/pending`` for the sizing step
   * - No bench can see the V_mid servo oscillate, because operating-point, AC and noise analyses find its equilibrium even when that is unstable. A rough estimate puts its crossing near 650 kHz with about 12 degrees of margin.
     - high
     - A transient bench on the extracted netlist steps vcm by 10 mV at every corner and trim code and requires V_mid and irep to settle without sustained ringing.
     - ``make settle`` at ``c6bd8c1`` on proven operating points (design note "Bias generator and the block", section Servo stability and start-up): servo margin at least 93.3° with its crossing at 1.9 to 69 kHz, settling within 101 µs with no ringing, start-up from every start, at every corner and codes 0, 7 and the marked code; the bench on the extracted netlist comes with the layout
   * - The loop bench would take I_Q from vdd alone, while the bias ladders draw from vcm and the replica mirror sinks current from irep. At ff 7.8 µA at vdd plus 0.3 µA at vcm and 0.2 µA at irep passes a check of vdd alone and still misses the 8 µA of the specification.
     - medium
     - iq_ua is the vdd current plus every current that enters the block at vcm and irep.
     - the loop bench (step 6)
   * - If the fault patch widens M3p in the replica as well as in the core, the servo moves the shared P-side bias until M3p carries its old current, so V_mid and I_Q return to their clean values and the fault survives at every corner.
     - medium
     - The fault patch widens only the main core's M3p, and its I_Q is predicted with the servo closed.
     - fault m3p_wide (step 7)

Review of the revised plan
--------------------------

The study moved the trim onto M2n's p-well and the servo onto M2p's n-well, and a review of the plan as revised worked cases with small decks on the study's core. Its findings, in our words, and the run or step that covers each:

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The corners alone need about seven trim steps of 1.3 times for a 1.3 µA stack at V_mid = 900 mV (vwn 0.27 V at sf to 0.67 V at fs), so no tap set at that step leaves every corner a code from each end.
     - medium
     - Taps about 80 mV apart (1.4 times a code), a target of at least 1.31 µA, the top tap near 0.75 V with its well current under 1 nA at ff and 70 °C.
     - ``make sweep`` at ``eee96f4``: taps 78 mV apart from 0.180 to 0.726 V, marked codes 3 to 6; the top tap read 1.15 nA at ff and 70 °C, over the rule, from a point not proven a solution; the rerun at ``5c918d7`` on proven points gives 0.995 nA, under it (design note "Bias generator and the block")
   * - With vwp floored at 0.9 V the servo rails at sf for stacks above 1.32 µA, and a railed servo shrinks the trim's steps towards a stuck bit's.
     - medium
     - vwp may fall to 0.3 V under M2p's source, and bits are judged only where the servo holds.
     - ``make sweep`` at ``eee96f4``: vwp printed at every code with the railed codes marked, bit steps over unrailed pairs; the amplifier has no floor yet, so vwp falls past the rule at sf at codes 6 and 7 (``signoff/pending``)
   * - A proof that compares calibration's replica pick with the least code that meets every row compares two rules and fails on a clean design.
     - medium
     - The sweep ranks the main core's own stack current by the same target and ratio rule.
     - the calibration proof (a later step)
   * - A replica at an eighth of every width cannot exist, because several core devices are only 1 to 2 µm wide.
     - medium
     - Every core device is drawn as unit fingers, and the replica takes whole units or units in series.
     - ``make sweep`` at ``eee96f4``: the replica's midpoint within 4.8 mV of V_mid at every marked code
   * - Follower currents budgeted at tt fall to 0.57 (N side) and 0.30 (P side) of it at their slowest corners, where the poles then fall under three unity-gain frequencies.
     - medium
     - Each follower is sized at its own worst corner.
     - sizing D (design note "OTA core", section Sizing of the block): p5 at fs 3.6 and p4 at sf 3.5 times the unity-gain frequency (``make sweep`` at ``eee96f4``), where sizing A had p5 at fs at 2.5 times
   * - A ladder from vdd to vcm returns its current through vcm, so a signed sum of the pin currents reads I_Q low.
     - low
     - I_Q counts each current only where it enters the block.
     - ``make sweep`` at ``eee96f4``: I_Q at the pins and a hand sum of the branches agree within 2 nA; the loop bench counts the pins the same way
   * - The plan's 80 pA of well current was read at the wrong corner and bias.
     - low
     - The well-current rule is stated at ff and 70 °C.
     - ``make sweep`` at ``eee96f4``: −3.4 to −12.6 pA at the marked codes

Review of the plan for calibration accuracy, temperature and layout
-------------------------------------------------------------------

Once the block met every binding row on the schematic, the plan in "Sunlay architecture" gained sections on the calibrated stack's accuracy, on temperature, on the block's layout and on the order of work from step 10. A review of that plan worked from the project's reports and a small calibration model fitted to ``make mc`` at ``4792c04``, and ran no simulation of its own. Its four findings, in our words, with the step or run that covers each. None of the fixes is built yet: each is a rule for the step named, and the rows that stand open today are in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Calibration's target leaves no margin for our own row on the unity-gain frequency over mismatch. At fs the nominal code carries about 0.82 of the 1.4 µA stack target and gives 2.34 MHz, so a core a few percent weaker in one sample misses the margin the plan keeps above 2 MHz. Quantisation at a corner is a fixed offset; the spread over samples comes from the replica's mismatch, a σ of ln(I_stack / irep) near 0.14, at which 40 samples at five corners almost surely leave one under the margin.
     - high
     - The target is set from the row at its worst corner, from the margin, the slow corner's current factor, the trim's step and about 2.8 σ of the replica's tracking, which gives about 1.85 µA at σ = 0.10. A σ of at most 0.10 is the goal of step 12, and irep's copy is resized with the replica.
     - the mismatch model held to ``make mc`` at tt and fs (step 12); the rows ``unity_gain_bandwidth_mismatch`` and ``quiescent_current_mismatch`` in 40 samples at five corners (step 13). Until then ``sunlay:mc-ugb`` in ``signoff/pending`` lists the draw of the issue on proven operating points, with the samples under 2 MHz at each corner.
   * - The supply current at ff cannot pay for a higher target. The code sweep puts I_Q at ff at about 5.1 µA plus 1.17 times the stack current, and the block already draws 7.6 µA one code above its target; a 1.8 µA target with one code of margin reaches about 8.1 µA, over the specification's 8 µA.
     - medium
     - The budget names the stack current's cap at ff and the current outside the stack at ff, branch by branch. Area added for accuracy is current-neutral (series-parallel units). Where the cap cannot hold, the current outside the stack at ff is cut, by sizing first and last by loads that follow the calibrated current (step 13).
     - ``quiescent_current_mismatch`` in 40 samples at ff (step 13) and the sweep's I_Q at ff against the budget; today ``sunlay:mc-ugb`` records the greatest I_Q of the draw at ff
   * - The trim's end codes cover the wrong cases. At fs the nominal irep sits just under the boundary between codes 6 and 7, so a replica a little low takes the top code, and a higher target would need a code past the top. The low codes kept for heat do not help: at ff and 70 °C code 0 still leaves the current outside the stack over the row by itself, so I_Q at ff holds only up to about 40 °C.
     - medium
     - The taps move up one code, so that fs sits one code below the top; the top tap's well current and p5 at fs are checked at the top code; the temperature span at ff is measured and stated in the datasheet.
     - the code sweep at five corners after the taps move (step 13), p5 at fs at the top code, the crossing run (step 18)
   * - More gate area at the same W/L changes the currents. A longer M3p at the same W/L would about halve the P follower's current, pulling p4 at sf from 3.5 to about 1.8 unity-gain frequencies and the tt current under the level at which the fault "M3p four times wider" is still caught; a longer pre-shifter would lift n7 by about 40 mV.
     - medium
     - Area is added as series-parallel arrays of each device's existing unit, and no L changes. p4 at sf and the faulted I_Q are predicted by the hand model before each resize is simulated.
     - the hand model's prediction of p4 at sf and of the m3p_wide fault for every resize (step 12), and the fault entry m3p_wide of ``signoff/ota.toml``
