Floorplan estimate
==================

The specification's area row allows 5000 µm² for the block, and the plan sets a budget of 3600 µm² for its regions before routing, so that 30 % for routing still lands under 4700 µm² ("Sunlay architecture", section Area). ``make floorplan`` measures the block against that budget before its layout exists. It draws every region of ``gain_boosted_ota`` at the current sizing with the layout primitives, each region in a cell of its own, and writes the bounding box of each to ``doc/reports/area.txt``. The regions are not wired, and none of their cells is the layout. The cells are written to ``build/floorplan/`` for viewing.

Method
------

The regions take their devices from the same generator functions that build the block (``core.circuit``, ``bias.replica``, ``bias.irep_copy``, ``bias.trim``, ``bias.servo``, ``bias.capacitors`` and ``bias.ladder``), and the run fails unless together they hold exactly the block's devices. M2n, M7n and M2p and their replica counterparts form the followers' region.

Within a region every device becomes one strip. Series units (``RM5n_0`` to ``RM5n_3`` and the like) become one ``stack``, a MOS capacitor (drain, source and body on one net) a ``moscap`` strip folded at its own L, Ms1 and Ms2 an ABBA ``pair`` and Ms3 and Ms4 a 1:1 ``mirror``, and every other device a ``mos`` strip with its fingers. In the trim tree two equal switches that share an output stand on one strip with their drain in the middle, and two inverters share their source on vss. The strips are then grouped by device type and body net. Each group is a ``row`` in one ring, except that the nfets whose body is not vss (the followers' p-wells on vwn, n7 and Rn7) stand as isolated p-wells in one deep n-well. The ladder is a ``resistor`` of equal legs whose sum is at least the block's 1221.2 µm, at the leg length that gives the least box (34 legs of 36 µm).

A row tries every number of lines, and a region packs its rows in shelves, tallest first. The outline of every row and the shelf width are chosen together for the box nearest a square within 5 % of the least area. Neighbouring rings keep 1.7 µm, which holds nwell.2a between two n-wells that reach 0.2 µm beyond their rings. A deep n-well keeps 4.5 µm from any other n-well (nwell.7), or 4.2 µm between the outer boxes. Magic's full DRC style and the kit's KLayout deck (with its feol, beol and offgrid groups, as signoff runs it), run outside the flow on the seven region cells that ``make floorplan`` wrote at ``9bc9b84``, reported no error in any of them. Nets are not checked, because nothing is wired.

The estimate's boxes are those that signoff measures. A row's box is the ``area_um2`` figure of the run ``signoff run signoff/primitives.toml`` at ``5ca2178`` for ``row_p_mos_stack`` (72.24 µm²) and ``row_n_lines`` (306.21 µm²), and the ladder's box equals a hand sum of its pitch, heads, ring and implant (21.84 µm by 42.05 µm). pytest holds both.

Results
-------

``make floorplan`` at revision ``f0d4f2b`` (sizing B1, ``doc/reports/area.txt``) gave the following. The outside figures are those drawn outside the project for sizing D, which the plan gives in its section Area.

.. list-table::
   :header-rows: 1

   * - Region
     - Devices
     - Gate area (µm²)
     - Drawn (µm)
     - Area (µm²)
     - Outside (µm²)
     - Drawn to outside
   * - main core
     - 26
     - 114.1
     - 109.59 × 13.68
     - 1499.3
     - 920
     - 1.63
   * - replica and irep copy
     - 65
     - 100.2
     - 126.72 × 18.90
     - 2394.9
     - 860
     - 2.78
   * - followers' wells
     - 14
     - 24.9
     - 46.65 × 13.94
     - 650.2
     - 480
     - 1.35
   * - trim tree
     - 34
     - 2.1
     - 23.25 × 11.78
     - 273.9
     - 340
     - 0.81
   * - servo amplifier
     - 5
     - 14.0
     - 16.45 × 15.79
     - 259.7
     - 225
     - 1.15
   * - capacitors
     - 5
     - 426.0
     - 15.01 × 51.38
     - 771.0
     - 2150
     - 0.36
   * - ladder
     - 11 segments
     -
     - 21.84 × 42.05
     - 918.4
     - 950 to 1160
     - 0.79 to 0.97

The regions without the ladder come to 5849.1 µm², against about 4975 µm² outside, and all seven to 6767.5 µm². With 30 % for routing that is 8797.7 µm². The estimate therefore misses the budget of 3600 µm² by 3167.5 µm², and the specification's 5000 µm² by 3797.7 µm² once routing is counted. ``signoff/pending`` lists the miss, and ``make floorplan`` names it there as a listed miss; the sizing for area (step 14 of the plan's order of work) is where it is closed.

The estimate has grown with the sizing. At ``9bc9b84`` (sizing D) the main core held 11 devices and all seven regions came to 4746.3 µm²; at ``0b98952`` (sizing A4), with the arrays that calibration's accuracy asks for (design note "Accuracy of calibration"), to 5104.9 µm². Those runs' reports were replaced in ``doc/reports/area.txt`` by the later ones and stand in its history. At sizing B1 the main core and the replica grew most, because each body's strips are drawn in one row and the long series strips of M6p (8 µm) and M8n (9 µm), and of their replica copies (64 and 18 µm), set the rows' length.

Four regions differ from the outside figures by more than 20 %: the main core and the replica for the series strips above, and the two below.

* The followers' region holds M2p and the replica's M2p in their n-well on vwp as well as the three isolated p-wells. The outside figure counts the p-wells alone. The deep n-well with its n-well frame measures 35.23 µm by 13.74 µm (484.1 µm²), within 1 % of the 480 µm² outside. The vwp n-well (7.01 µm by 11.92 µm) and the 4.2 µm that nwell.7 asks between it and the deep n-well make up the rest.
* The capacitors are drawn as ``moscap`` strips without end dummies, which did not exist when the outside figure was drawn. The same five capacitors drawn as plain ``mos`` strips with their end dummies, packed the same way, take 2271.6 µm² in the same run, within 6 % of the 2150 µm² outside. Each dummy of a 12 µm finger is as long as the capacitor itself.

Where the area goes
-------------------

The report also gives each row's outer box and the share of it that the strips' own boxes fill (``make floorplan`` at ``f0d4f2b``). The strips of a line stand on one base, so a short strip beside a tall one leaves space above it, and outside the deep n-well the fill lies between 36 % and 77 %. The least fill is in the followers' deep n-well (28 %), where the holes and the 1.9 µm frame around them cost more than the devices. The replica's two rows are the longest, 119.22 µm by 7.40 µm (36 % filled) and 119.93 µm by 9.40 µm (40 %), and the main core's substrate row measures 58.05 µm by 12.42 µm (54 %): each body's strips stand in one row, and the series strips set its length. The capacitors (771.0 µm² for 426.0 µm² of gate) and the ladder (918.4 µm²) are the largest single items after the two cores, which agrees with the plan's list of levers.
