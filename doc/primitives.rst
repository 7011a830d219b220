Layout primitives
=================

Every MOS primitive is drawn by one strip generator (``sunlay/primitives/strip.py``). A strip is a single horizontal diffusion with vertical gate fingers and a shorted dummy finger at each end. The source and drain regions are 0.29 µm long, which holds one licon column with 0.06 µm to each gate. Each region is routed by its net in one of four ways:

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
   * - ``rings``
     - the ring's net
     - a closed p+ ring on the substrate or an n+ ring in its n-well, 0.34 µm wide, contacted on li1 and met1 every 0.51 µm

The schematic netlist writes each kit device as one finger with ``m`` equal to the finger count. ngspice chooses the kit's model bin from the whole width but evaluates BSIM4 finger by finger, and at W = 4 µm, L = 1 µm, nf = 4 that combination stops in a bin whose Dsub is negative. One finger with ``m`` is also the form in which Magic extracts the layout. For the same reason the drain and source areas are written as numbers, because the kit's default expressions name ``w`` and ``nf`` and ngspice reads them in the calling netlist.

On one strip the cascode splits into one series pair per input finger, each with a middle node of its own (``mid0``, ``mid1`` and so on), because each uncontacted middle region joins one input finger to one cascode finger. The schematic describes it the same way so that LVS can match it. A gain-boosted stack, whose booster senses the middle node, needs the separate form.

Isolated p-well
---------------

An nfet whose source sits well above ground is drawn in an isolated p-well. From the device outwards there is a p+ ring for the body, a 0.3 µm gap, and an n-well ring whose hole is enclosed by the deep n-well by 1.1 µm (nwell.6 asks for 1.03 µm) and which reaches 0.5 µm beyond the deep n-well (at least 0.4 µm). An n+ ring in that n-well ties the deep n-well to its own port, vdd in the test instance ``mos_n_w4_l1_f4_pwell``.

For the test instance (nfet W = 4 µm, L = 1 µm, 4 fingers, deep n-well 12.9 µm by 7.2 µm) the run ``signoff run signoff/primitives.toml`` at revision ``ae78c01`` gave the following. Magic extracts the two junctions as plain capacitors, 9.0 fF from the p-well (port b) to the deep n-well (port vdd) and 16.1 fF from the deep n-well to the substrate, which it leaves untied. It extracts no diode. The schematic holds only the nfet with its body on port b, and vdd is a port with no device. Netgen matched the two uniquely, because capacitors are not compared and the port lists agree. The p-well capacitance sits on the body, so in a source follower with its body on its source it loads the follower's output.

Ring closure
------------

``python -m sunlay.checks.rings FILE.gds ...`` reads the built GDS and nothing else. Every NMOS diffusion outside an n-well must lie in the hole of a closed p+ tap loop, and every n-well must hold a closed n+ tap loop with all its p diffusion in the hole. A loop counts only where no stretch of any of its four sides runs longer than 2 µm without a licon. The check prints one line for each ring, NMOS diffusion and n-well, and exits with 1 on a fault and 2 on a file it cannot read or a layout without exactly one top cell. ``make test`` runs it on every cell in ``build/gds``.

Faults
------

Two faults of the specification are planted on the primitives in ``signoff/primitives.toml``. The patch ``tests/faults/pair_pitch.patch`` shortens the pair's source and drain regions to 0.2 µm, which must fail drc (poly.2). The patch ``tests/faults/ring_deleted.patch`` drops the ring from the pair's layout, which the ring-closure check must report. Both were caught in the run at revision ``ae78c01`` named above.
