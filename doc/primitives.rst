Layout primitives
=================

Every MOS primitive is drawn by one strip generator (``sunlay/primitives/strip.py``). A strip is a single horizontal diffusion with vertical gate fingers and a shorted dummy finger at each end, except in the MOS capacitor, whose strip has none. The source and drain regions are 0.29 µm long, which holds one licon column with 0.06 µm to each gate. Each region is routed by its net in one of four ways:

.. list-table::
   :header-rows: 1

   * - Route
     - Drawing
   * - up
     - met1 column to a bus above the gate rows
   * - down
     - met1 column to a bus below the strip
   * - over
     - met1 column with a via1 to a met2 strap over the strip
   * - gate
     - li1 column into the gate row of the same net (a diode)

Each gate net has a row above the strip, 0.56 µm apart. A row is joined in poly where nothing passes through it, and is cut into poly segments joined on li1 where the fingers of a higher row pass between its runs. Every row is carried on li1 to a met1 pad at the left. The dummies are contacted below the strip and take the net of the region they sit against, so LVS sees a shorted device and drops it. With an even finger count of one device that net is the source.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - Generator
     - Ports
     - Drawing
   * - ``mos``
     - d g s b
     - one device, sources down and drains up
   * - ``mirror``
     - ref out, and vss or vdd
     - 1:N of units of two fingers around one drain, the reference units in the middle, reference drain tied to the gate row on li1, shared source strapped to the ring
   * - ``pair``
     - da db ga gb s b
     - ABBA in one row, or ABBA over BAAB in two rows with the lower row mirrored; drain A up and drain B down over equal distances on buses of equal length, source on met2
   * - ``cascode``
     - d gin gcas s b
     - input and cascode fingers as i c c i on one strip, or side by side with the cascode in a well of its own tied to the middle node
   * - ``isolated``
     - d g s b and the deep n-well's net
     - an nfet in an isolated p-well, described below
   * - ``resistor``
     - the chosen taps, both ends among them, and the body net
     - a ladder of 0.35 µm xhigh_po legs joined in series on li1, a dummy leg at each end, described below
   * - ``moscap``
     - g b
     - one strip without end dummies, source, drain and body on b, folded to a gate area and an outline aspect
   * - ``mim``
     - top bottom
     - a sky130_fd_pr__cap_mim_m3_1 on met3 and met4 only, its top plate on met4
   * - ``rings``
     - the ring's net
     - a closed p+ ring on the substrate or an n+ ring in its n-well, 0.34 µm wide, contacted on li1 and met1 every 0.51 µm
   * - ``stack``
     - d g s b
     - units of one W and L in series on one strip under one gate, the inner diffusions shared and uncontacted, one pair of end dummies, described below
   * - ``row``
     - the strips' nets and the body's
     - strips with one body net in one ring, wrapped into lines, or isolated p-wells with bodies of their own in one deep n-well, described below

The schematic netlist writes each kit device as one finger with ``m`` equal to the finger count. ngspice chooses the kit's model bin from the whole width but evaluates BSIM4 finger by finger, and at W = 4 µm, L = 1 µm, nf = 4 that combination stops in a bin whose Dsub is negative. One finger with ``m`` is also the form in which Magic extracts the layout. For the same reason the drain and source areas are written as numbers, because the kit's default expressions name ``w`` and ``nf`` and ngspice reads them in the calling netlist.

On one strip the cascode splits into one series pair per input finger, each with a middle node of its own (``mid0``, ``mid1`` and so on), because each uncontacted middle region joins one input finger to one cascode finger. The schematic describes it the same way so that LVS can match it. A gain-boosted stack, whose booster senses the middle node, needs the separate form.

Passive primitives
------------------

The ladder ``resistor`` stands its legs side by side, each a vertical poly stripe 0.35 µm wide with a contacted head at each end. The stripes sit 0.21 µm apart (poly.2), a pitch of 0.56 µm. A head is 2.16 µm long and holds one licon slot of 0.19 µm by 2.0 µm (licon.1b, licon.1c) under li1 as wide as the poly. The resistor marker (66/13) runs from contact edge to contact edge, which is the ``l`` of the kit's model and the length that Magic extracts, so a leg's body between the heads is ``l`` less 0.16 µm. One urpm, npc and psdm shape covers all legs and heads, grown by 0.2 µm, 0.095 µm and 0.11 µm as Magic writes them. Leg k runs up for even k and down for odd k, so the li1 bridges between heads alternate between the top and the bottom. Each chosen boundary gets an mcon and a met1 pad, and its net is a port. The netlist has one ``sky130_fd_pr__res_xhigh_po_0p35`` for each leg, with the same heads as the layout. The dummy legs are full resistors whose heads are tied on li1 to the substrate ring, so LVS drops them as shorted devices. The ring keeps 0.48 µm from the poly (poly.9), and one psdm over the ring and the ladder closes the gap that psdm.2 would otherwise flag.

The MOS capacitor ``moscap`` uses the strip drawing with its end dummies left out. All regions are on the body net, routed down to a met1 bus right under the strip and from there to the ring, and the gate row ends in its met1 pad as in every strip. An nfet capacitor sits in a p+ ring and a pfet capacitor in an n-well with its n+ ring, the ring tied to b in both. For a gate area and an outline aspect (the whole cell's width over its height, ring and n-well included) the generator tries every finger count, rounds the finger width to the grid, keeps the counts whose drawn area lies within 1 % of the one asked for, and takes the one whose cell comes nearest the aspect. With L given it folds at that L only. Without it, it tries L from 4 µm outwards in 0.5 µm steps between 0.5 µm and 20 µm and keeps the first L that draws. A fold must draw within a factor of 1.25 of the asked aspect, or the generator raises ``ValueError`` naming the nearest aspect that draws and its L.

The generator refuses a gate area under 1.68 µm² and an L under 0.5 µm, because the hand value below no longer holds within 5 % there. In scratch runs at ``572c44e-dirty`` it missed the extracted value by 16.5 % for 0.063 µm² at L = 0.15 µm, where the gate's wiring is most of the capacitance, and by 7.6 % for 5 µm² of pfet at L = 0.15 µm, where the short-channel terms that the hand value leaves out matter. At 0.42 µm² with L = 1 µm it came within 4.5 %, too near the limit to open areas under 1.68 µm².

The MIM capacitor ``mim`` solves the kit's value, 2 fF/µm² over (w + 0.15 µm) by (l + 0.15 µm), for the capm's width and height at the asked aspect, between 1 µm (capm.1) and the 30 µm that the kit's own generator allows. Two via3 columns along the capm's right edge, 0.14 µm inside it (capm.4), carry the top plate to a met4 strip. The rest of met4 above the capacitor stays free for routing. It also keeps Magic from counting met4 over met3 across the whole plate. Magic does not see the capm between the two metals and would count 0.084 fF/µm² there (its extraction table in the kit's Magic technology file), 41 fF more over the test instance's capm by hand, 4.1 % of its value. The met3 bottom plate encloses the capm by 0.14 µm (capm.3) and runs 0.6 µm further out on the left, where a via2 can land 0.1 µm clear of the capm. Nothing is drawn under met3, so the capacitor can be placed over other cells where met3 and met4 are free. In the netlist the top plate is the first terminal.

The test instances are ``resistor_l10_x12`` (12 legs of 10 µm, taps at boundaries 0, 4, 7 and 12), ten MOS capacitors and ``mim_1000f_r1p5`` (1 pF at aspect 1.5, a 27.2 µm by 18.13 µm capm). The MOS capacitors are ``moscap_n_a100`` and ``moscap_p_a100`` (100 µm² at aspect 1, which folds to three fingers of 9.525 µm at L = 3.5 µm), ``moscap_n_a1p68`` and ``moscap_p_a1p68`` (the least area, one 0.42 µm finger at L = 4 µm), ``moscap_n_a1p68_l0p5`` and ``moscap_p_a1p68_l0p5`` (the least area at the least L, one 3.36 µm finger), ``moscap_n_a5`` and ``moscap_p_a5`` (5 µm² at aspect 1, one 2 µm finger at L = 2.5 µm), ``moscap_n_a20_r0p5`` (20 µm² at aspect 0.5) and ``moscap_p_a40_r2`` (40 µm² at aspect 2). The hand values of the last two were committed at ``5885e2e``, before any run of theirs. Every other hand value was formed with its extracted figure in view.

signoff compares neither resistor bodies nor capacitor values, so ``make passives`` extracts each instance with ``signoff extract``, simulates the schematic and the extracted netlist at tt with the benches in ``benches/passives/``, and holds the extracted value to a hand value: within 2 % for the ladder and 5 % for the capacitors. The hand value of the ladder is the sum of its legs, each 2000 Ω per square over the body's electrical width of 0.2712 µm and a length of ``l`` less 0.0592 µm, plus 112 Ω for each head, all from the kit's model. The MIM's hand value is the kit's value of the drawn capm. ``make test`` runs the same comparison and fails on a miss.

The MOS capacitor's hand value (``sunlay/analysis/gatecap.py``) holds for the benches' 1.8 V from gate to channel at 100 kHz, and has two parts:

* The channel's, from the kit's BSIM4 cards (capMod 2) with the parameters of the bin that holds the finger, read at tt from the kit's model file. The inversion charge sits a distance Tcen into the silicon, 1.9 nm / (1 + ((Vgsteff + 4 K1 √φ) / 2 TOXP)^0.7), which puts ε_si / Tcen in series with the oxide. For the nfet at 1.8 V that is 0.51 nm, and the oxide's capacitance falls to 0.96 of its value. The surface potential still rises by ΔΦ in strong inversion (about 3 % of the gate swing), and Tcen shrinks as the gate rises. The overlaps (cgso and cf) add at both edges of each finger. The equations are those of the BSIM4 manual, chapter "Capacitance model", section on the charge-thickness model. Against ngspice's own gate capacitance of the same fingers at 1.8 V the channel's part lies within 1 % (``tests/test_gatecap.py``).
* The gate's wiring, counted on the drawn cell with the coefficients of Magic's extraction in the kit's technology file: the poly over field by area and outline, the gate's li1 and met1 where no gate conductor lies under them, their side coupling to the body's li1 and met1 beside them, and the fringe between the gate's poly and the body's li1 straps within 0.6 µm. It comes to about 2.1 fF at the least area, where Magic extracts 1.66 fF to 1.78 fF between g and b.

``make passives`` at revision ``ab93be2`` wrote ``doc/reports/passives.txt``:

.. list-table::
   :header-rows: 1

   * - Instance
     - Hand
     - Schematic
     - Extracted
     - Difference
     - Area in its ring
     - Area per value
   * - ``resistor_l10_x12``
     - 882.4 kΩ
     - 882.5 kΩ
     - 882.5 kΩ
     - +0.01 %
     - 152.8 µm²
     - 173 µm²/MΩ
   * - ``moscap_n_a100``
     - 804.3 fF
     - 794.0 fF
     - 802.9 fF
     - −0.17 %
     - 166.9 µm²
     - 208 µm²/pF
   * - ``moscap_p_a100``
     - 767.0 fF
     - 755.5 fF
     - 764.7 fF
     - −0.31 %
     - 170.8 µm²
     - 223 µm²/pF
   * - ``moscap_n_a1p68``
     - 15.4 fF
     - 13.3 fF
     - 15.1 fF
     - −2.20 %
     - 19.7 µm²
     - 1303 µm²/pF
   * - ``moscap_p_a1p68``
     - 14.9 fF
     - 12.8 fF
     - 14.6 fF
     - −2.09 %
     - 21.2 µm²
     - 1448 µm²/pF
   * - ``moscap_n_a1p68_l0p5``
     - 15.4 fF
     - 14.3 fF
     - 15.0 fF
     - −2.66 %
     - 19.5 µm²
     - 1301 µm²/pF
   * - ``moscap_p_a1p68_l0p5``
     - 14.4 fF
     - 13.3 fF
     - 14.0 fF
     - −2.36 %
     - 20.9 µm²
     - 1489 µm²/pF
   * - ``moscap_n_a5``
     - 41.6 fF
     - 39.9 fF
     - 41.4 fF
     - −0.47 %
     - 23.8 µm²
     - 576 µm²/pF
   * - ``moscap_p_a5``
     - 39.8 fF
     - 38.1 fF
     - 39.6 fF
     - −0.47 %
     - 25.3 µm²
     - 640 µm²/pF
   * - ``moscap_n_a20_r0p5``
     - 162.4 fF
     - 159.5 fF
     - 162.0 fF
     - −0.24 %
     - 56.0 µm²
     - 346 µm²/pF
   * - ``moscap_p_a40_r2``
     - 310.0 fF
     - 302.6 fF
     - 309.0 fF
     - −0.33 %
     - 90.3 µm²
     - 292 µm²/pF
   * - ``mim_1000f_r1p5``
     - 999.9 fF
     - 999.9 fF
     - 1002.5 fF
     - +0.26 %
     - 590.4 µm²
     - 589 µm²/pF

The areas are the cells' bounding boxes, ring included, and equal the area_um2 figures of ``signoff run signoff/primitives.toml`` at ``1d2083a``, which holds the same layouts and ended in SIGNOFF PASS. Measured on the GDS built at ``ab93be2``, the ladder's poly without its ring (twelve legs and two dummies) spans 7.63 µm by 14.16 µm, 108 µm² or 122 µm²/MΩ. Every MOS capacitor's extracted value lies above its schematic's by the wiring capacitance between g and b that Magic extracts, 8.9 fF at 100 µm² and 1.8 fF at the least area. The least area costs more than 1300 µm²/pF, six times what 100 µm² does, because the ring and the gate's wiring do not shrink with the gate.

Series stack
------------

The ``stack`` draws n units of one width and length in series as n gate fingers on one strip. Only the two end regions are contacted, the source routed down and the drain up, and the n − 1 regions between the fingers are shared diffusion of 0.29 µm, the same length as a contacted region. The gates meet in one poly row. A dummy finger at each end takes the net of the end beside it, so the whole strip has one pair of dummies, where the same units drawn each on its own strip would have 2n. The netlist has one single-finger device for each unit, named from the source side up, with the inner nodes ``d_1`` to ``d_(n−1)`` after the drain's net, which is the form in which the block's netlist writes the replica's series units. Each side of an inner region gets half of it in the netlist, an area of 0.145 µm times W and a perimeter of W + 0.29 µm, which is what Magic extracts there (held in a test to the extraction of an nfet stack of 4.5 µm by 4 µm in 8 units, a size drawn nowhere else). Before ``f3c0c52`` each unit was written with a whole contacted region on each side, so every inner node of a chain carried twice its junction. The test instances are ``stack_n_w0p5_l4_x4`` (four nfet units of 0.5 µm by 4 µm, the form of the replica's RM5n) and ``stack_p_w0p42_l0p5_x2`` (two pfet units of 0.42 µm by 0.5 µm, the form of the replica's RM3p).

Rows and shared wells
---------------------

A ``row`` takes several strips whose devices share a body net and draws one ring of their type around them all, a p+ ring for nfets and an n-well with its n+ ring for pfets. The strips stand left to right with 0.4 µm between their outlines, which keeps the implants of neighbours apart (nsdm.2 and psdm.2 ask for 0.38 µm). Where a line would grow wider than the width asked for, the next strip starts a new line above, and a width under the widest strip is refused with the strip and both widths named, and each line stands 0.4 µm above the tallest strip of the line below. A net that is tied to the ring, such as the sources on vss, must be routed down in its strips. In the lowest line its bus is strapped to the ring's lower side on met1, and in the lines above it reaches the ring's left side on met2, below the strips of its line and clear of their gate rows. ``strip.renamed`` gives a strip drawn by any MOS primitive the nets of the row, so that a ``mos``, a ``stack`` and a ``mirror`` can share one ring.

Isolated p-wells with different body nets share one deep n-well. Each sits in its own p+ ring, and each ring's hole in the n-well keeps 0.3 µm around it. Neighbouring holes stand 0.84 µm apart (nwell.1, the narrowest n-well between them), the deep n-well encloses every hole by 1.1 µm (nwell.6 asks for 1.03 µm), and one n+ ring in the n-well runs around all the holes. Separate deep n-wells would each pay the 1.9 µm frame on every side and 6.3 µm between them (dnwell.3). A generator refuses a p-well that would merge with its neighbour or leave less than nwell.1 of n-well between them. The isolated single device of the next section is drawn by the same code with one hole.

The test instances are ``row_n_lines`` (an nfet of 4 µm by 1 µm in four fingers and a stack of four 0.5 µm by 4 µm units on the first line, an nfet of 2 µm by 0.5 µm on the second, every source on the ring's vss), ``row_p_mos_stack`` (a pfet of 4 µm by 1 µm and a stack of two pfet units in one n-well on vdd) and ``row_n_pwells`` (two followers on body ``ba`` in one p-well and an nfet whose body is its source ``bb`` in a second, in one deep n-well on vdd).

Routing
-------

``sunlay/layout/route.py`` joins points of placed cells. Straps run straight, met2 along x and met3 along y, and a route between two points is a met2 strap to the end's x, a via2 and a met3 strap to the end. A via1 carries met1 and met2 pads with 0.055 µm across and 0.085 µm along x (via.4a, via.5a, m2.4, m2.5). A via2 carries a met2 pad with 0.04 µm across and 0.085 µm along x (via2.4, via2.5) and a met3 pad with 0.065 µm all round (m3.4), so a met2 strap is 0.28 µm wide and a met3 strap 0.33 µm. An edge pin labels a port on met2 at the cell's edge, reached on met2 to the left or right edge, or over a met3 riser and a via2 to the top or bottom edge. In ``row_n_lines`` the drains of the two lines are joined by such a route, and all six ports are labelled on met2 at the ring's outer edge.

The run ``signoff run signoff/primitives.toml`` at revision ``5ca2178`` passed the five new test instances in drc, lvs and pex, with the areas of its figures: 117.47 µm² for ``stack_n_w0p5_l4_x4``, 24.79 µm² for ``stack_p_w0p42_l0p5_x2``, 306.21 µm² for ``row_n_lines``, 72.24 µm² for ``row_p_mos_stack`` and 203.95 µm² for ``row_n_pwells``. Netgen matched 12, 8 and 14 devices in the three rows, the shorted dummies among them, and the ring check passes on every one.

Isolated p-well
---------------

An nfet whose source sits well above ground is drawn in an isolated p-well. From the device outwards there is a p+ ring for the body, a 0.3 µm gap, and an n-well ring whose hole is enclosed by the deep n-well by 1.1 µm (nwell.6 asks for 1.03 µm) and which reaches 0.5 µm beyond the deep n-well (at least 0.4 µm). An n+ ring in that n-well ties the deep n-well to its own port, vdd in the test instance ``mos_n_w4_l1_f4_pwell``.

For the test instance (nfet W = 4 µm, L = 1 µm, 4 fingers, deep n-well 12.9 µm by 7.2 µm) the run ``signoff run signoff/primitives.toml`` at revision ``ae78c01`` gave the following. Magic extracts the two junctions as plain capacitors, 9.0 fF from the p-well (port b) to the deep n-well (port vdd) and 16.1 fF from the deep n-well to the substrate, which it leaves untied. It extracts no diode. The schematic holds only the nfet with its body on port b, and vdd is a port with no device. Netgen matched the two uniquely, because capacitors are not compared and the port lists agree. The p-well capacitance sits on the body, so in a source follower with its body on its source it loads the follower's output.

Ring closure
------------

``python -m sunlay.checks.rings FILE.gds ...`` reads the built GDS and nothing else. A ring is a closed loop of tap with no stretch of any of its four sides longer than 2 µm without a licon, of the kind that ties what it stands on: a p+ loop clear of every n-well, or an n+ loop wholly inside one. A loop of either kind that stands elsewhere ties nothing and fails. Every NMOS diffusion outside an n-well must lie in the hole of a p+ ring, and every n-well must hold an n+ ring with all its p diffusion in the hole. A poly resistor body (poly under the 66/13 marker) or a MIM capacitor's capm needs a p+ ring where it lies off any n-well and an n+ ring where it lies in one, and one that lies partly over an n-well fails. The check prints one line for each loop, NMOS diffusion, resistor body, capm and n-well. It exits with 1 on a fault, and with 2 on a file it cannot read, a layout without exactly one top cell, or a layout with none of these devices. ``make test`` runs it on every cell in ``build/gds``.

Faults
------

Two faults of the specification are planted on the primitives in ``signoff/primitives.toml``. The patch ``tests/faults/pair_pitch.patch`` shortens the pair's source and drain regions to 0.2 µm, which must fail drc (poly.2). The patch ``tests/faults/ring_deleted.patch`` drops the ring from the pair's layout, which the ring-closure check must report. Both were caught in the run at revision ``ae78c01`` named above.
