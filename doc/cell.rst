Bitcell layout
==============

sram6t_cell is the six-transistor cell of the project, drawn by ``aucell.layout`` from ``design/sizing.toml``. It follows the streamlined layout of "A 65-nm Reliable 6T CMOS SRAM Cell with Minimum Size Transistors", Section II.B. Poly runs horizontally and diffusion vertically, so every transistor has the same orientation. At CR = 1 each n-diffusion strip carries one pull-down and one access device with no jog. The transistor core is point-symmetric about the middle of the n-well, which puts PGA at the upper left and PGB at the lower right.

.. image:: sram6t_cell.png

The picture is made by ``make picture`` (``scripts/picture.py`` in KLayout) from the built GDS.

Circuit
-------

The schematic ``cells/sram6t_cell.spice`` is generated from the sizing by ``aucell.netlist``.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain, gate, source, body
     - size
   * - PDA, PDB
     - nfet_01v8
     - Q, QB, VSS, VSS and QB, Q, VSS, VSS
     - wn / ln
   * - PUA, PUB
     - pfet_01v8
     - Q, QB, VDD, VDD and QB, Q, VDD, VDD
     - wp / lp
   * - PGA, PGB
     - nfet_01v8
     - BL, WL, Q, VSS and BLB, WL, QB, VSS
     - wa / la

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - run
   * - BL, BLB
     - met2
     - vertical, over the two n-diffusion strips
   * - VDD
     - met2
     - vertical, over the middle of the n-well
   * - VSS
     - met2
     - vertical, on both side edges
   * - WL
     - met1
     - horizontal, across the middle of the cell
   * - Q, QB
     - li
     - local, labelled for benches that force or probe the storage nodes

Layout
------

From left to right the cell holds the p-tap of side A under the left VSS line, the strip of PGA and PDA, the contact of WL, the strip of PUA, the n-tap under the VDD line, the strip of PUB, the contact of WL for PGB, the strip of PGB and PDB, and the p-tap of side B under the right VSS line. The gate of each inverter runs on past the opposite pull-up and is contacted there, so that the li of Q runs straight up to the gate of PDB and PUB, and that of QB straight down. One li strip joins the sources of both pull-ups and the n-tap. The source of each pull-down is joined in li to the p-tap beside it, and that tap reaches its VSS line through met1. Both sides are drawn alike, and the whole transistor core with its taps is point-symmetric.

The bounding box equals the tiling pitch. Everything that must be shared with a mirrored neighbour runs to the edge, where the two copies merge. That holds for the VSS lines, the li and met1 over each p-tap, the word line, the n-well, the implants and the npc. The p-taps themselves lie inside the edge (section Taps). Every contact lies at least half its spacing rule inside the edge, so that a mirrored pair keeps licon.2, ct.2 and via.2.

The two VSS lines are separate met2 pieces in the lone cell, each on its own p-tap. The array joins them at its edges, and the sign-off configuration says so with ``joined``. In the 2x2 tile the VDD lines of the two columns are separate pieces too, and are joined the same way.

The generator draws the kit's logic rules only, with no SRAM core rule. Every value it uses is in ``aucell/layout/rules.py`` under the kit's rule name. The spacing of a poly contact to a p-diffusion is licon.9 plus the psdm enclosure, 0.235 um, as Magic checks it. The word-line contact of PGA and the gate contact above PUA lie closer than npc.2, so one npc covers both.

Pitch and area
--------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - width
     - 4.920 um
   * - height
     - 1.550 um
   * - area, taps included
     - 7.626 um2
   * - limit of the cell_area row
     - at most 15 um2

The area is signoff's figure ``sram6t_cell.area_um2`` from ``signoff run signoff/sram6t.toml`` at commit 2ef09fb, where drc (the kit's KLayout deck and Magic's full rules), lvs and pex passed on every block. The design review of the plan estimated about 8 um2 from a rule sum.

The width is set by the taps and the metal lines, not by the transistors. Each p-tap and its spacing take 0.575 um at its edge, and the n-tap with its clearances takes 0.97 um between the pull-ups. The height is set by the n-well enclosure of the n-tap.

Taps
----

Each cell holds a whole n-tap in its n-well and a p-tap on each side, under each VSS line. Every n-diffusion thus lies beside a p-tap of its own cell and every p-diffusion beside the n-tap, so the kit's latch-up rules LU.2 and LU.3 hold in a column or an array of any height, and for every sizing that ``aucell.sizing`` allows.

Each p-tap lies 0.135 um inside the edge, which keeps half of difftap.3 from the tap of the mirrored neighbour. Its psdm encloses it by the 0.125 um of psd.5a and runs on to the edge, where it merges with the neighbour's. The tap is no wider than its contact, since licon.7 asks for 0.12 um of tap beyond a contact in one direction only, and it is 0.415 um tall, so that it meets the least tap area of 0.07011 um2 in Magic's rules. Our implant check holds psd.5a on every drawn block ("Implant enclosure").

Up to commit 1ab03a0 the cell had a p-tap on side A only. In a column, side B's n-diffusions lie between two n-well stripes, and they reached a p-tap only around the ends of the stripes. Magic's LU.2 then held for the signed-off cell in 16 rows, but failed in 18 rows and in 16 rows of any sizing a few grid steps larger, the CR = 2 cell included (case D7 in "Design review"). The tap of side B widens the cell by 0.225 um, from 4.695 to 4.920 um, which adds 4.8% to the cell's area and 4.5% to the array's area a bit ("16 x 16 array", section Sign-off). A row of p-taps every few rows would have cost about half as much, but its spacing would have to follow the cell's height, and a lone cell or a tile would still have had side B without a tap. We chose the tap in every cell for that reason.

Other sizings
-------------

Where wn and wa differ, the strip jogs from the wider width to the narrower one. The jog must lie 250 nm past the gate of the wider device (poly.7), and its corner must keep 75 nm from the poly of the other gate (poly.4). That needs 325 nm between the two gates, where the stack of contact and gate clearances gives 280 nm. So when wn and wa differ, the access gate and the bit-line contact above it move 45 nm further from the storage node, and the jog sits 250 nm past the wider gate on either side. The n-tap sets the cell's height and leaves room above the bit-line contact, so the row pitch stays 1.550 um at the least lengths. Only the width grows, by twice the difference of wn and wa. The storage-node contact is centred in the narrower of the two widths. The drawing gives the jog's overhang and clearance, which ``tests/test_layout_cr.py`` holds against poly.7 and poly.4 at each point.

The seven cells of the CR sweep (wn from 0.42 to 1.05 um at wa = wp = 0.42 um) and the other sizings of ``tests/cases/sizing`` are judged by signoff as variants of the configuration. ``make cr-views`` draws each of them into ``build/cr/NAME`` and runs ``signoff run signoff/sram6t.toml --only drc,lvs,pex -D variant=-NAME -D build=build/cr/NAME -D schematics=build/cr/NAME/cells``, and ``make test`` runs the CR = 2 point in the same way. Two of those sizings hold the taps to the largest sizes. ``largest_cell`` has every cell device at 3.0 um by 1.0 um, and ``widest_cell`` every cell device 3.0 um wide at the least length. At commit 2ef09fb every sizing passes drc, lvs and pex on every block, ``sram6t_column16`` and ``sram6t_array16x16`` included (``make cr-views``).

.. csv-table::
   :header: CR, wn (um), cell (um), area (um2)

   1.00, 0.420, 4.920 x 1.550, 7.626
   1.25, 0.525, 5.130 x 1.550, 7.952
   1.50, 0.630, 5.340 x 1.550, 8.277
   1.75, 0.735, 5.550 x 1.550, 8.603
   2.00, 0.840, 5.760 x 1.550, 8.928
   2.25, 0.945, 5.970 x 1.550, 9.254
   2.50, 1.050, 6.180 x 1.550, 9.579

The unit tests judge three more sizings in the same way, each as a variant run of drc, lvs and pex. One has longer devices (wp = 0.63 um, ln = 0.17, lp = 0.20, la = 0.18 um), one is the CR = 2 cell, and one has a wider access device (wa = 0.5 um at wn = 0.42 um), which is case D6. All three are clean in the cell and the tile, and the tests judge those items. A fourth, with a pull-up 40 nm wider than the signed-off one, is judged in ``sram6t_column16``, where it failed LU.2 before side B had its tap.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - BL shorted to BLB
     - a met3 strap from BL to BLB through via2, in the layout only
     - lvs, "the ports BL and BLB are shorted"
   * - cut diffusion spacing
     - each p-tap drawn 40 nm closer to its n-diffusion than difftap.3 allows
     - drc, difftap.3 in the KLayout deck

The strap is itself clean in both DRC decks, so only LVS sees it.
