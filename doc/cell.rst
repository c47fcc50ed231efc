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

From left to right the cell holds the p-tap under the left VSS line, the strip of PGA and PDA, the contact of WL, the strip of PUA, the n-tap under the VDD line, the strip of PUB, the contact of WL for PGB, the strip of PGB and PDB, and the right VSS line. The gate of each inverter runs on past the opposite pull-up and is contacted there, so that the li of Q runs straight up to the gate of PDB and PUB, and that of QB straight down. One li strip joins the sources of both pull-ups and the n-tap. The source of PDA is joined to the p-tap in li. The source of PDB reaches the right VSS line through met1.

The bounding box equals the tiling pitch. Everything that must be shared with a mirrored neighbour runs to the edge, where the two copies merge. That holds for the VSS lines, the p-tap and its met1, the word line, the n-well, the implants and the npc. Every contact lies at least half its spacing rule inside the edge, so that a mirrored pair keeps licon.2, ct.2 and via.2.

The two VSS lines are separate pieces in the lone cell, since the source of PDB has no tap of its own. The array joins them at its edges, and the sign-off configuration says so with ``joined``. In the 2x2 tile the VDD lines of the two columns are separate pieces too, and are joined the same way.

The generator draws the kit's logic rules only, with no SRAM core rule. Every value it uses is in ``aucell/layout/rules.py`` under the kit's rule name. The spacing of a poly contact to a p-diffusion is licon.9 plus the psdm enclosure, 0.235 um, as Magic checks it. The word-line contact of PGA and the gate contact above PUA lie closer than npc.2, so one npc covers both.

Pitch and area
--------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - width
     - 4.695 um
   * - height
     - 1.550 um
   * - area, taps included
     - 7.277 um2
   * - limit of the cell_area row
     - at most 15 um2

The area is signoff's figure ``sram6t_cell.area_um2`` from ``signoff run signoff/sram6t.toml`` at commit dd138e2, where drc (the kit's KLayout deck and Magic's full rules), lvs and pex passed on sram6t_cell and sram6t_tile2x2. The design review of the plan estimated about 8 um2 from a rule sum.

The width is set by the taps and the metal lines, not by the transistors. The p-tap and its spacing take 0.575 um at the left edge, and the n-tap with its clearances takes 0.97 um between the pull-ups. The height is set by the n-well enclosure of the n-tap.

Other sizings
-------------

The unit tests draw two more sizings, check their pitch and run each cell through Magic's full rules. One has CR = 2 (wn = 0.84 um), drawn with the jog under the pull-down. The other has wp = 0.63 um and longer devices (ln = 0.17, lp = 0.20, la = 0.18 um).

The CR = 2 cell is not clean. Its wider pull-down diffusion ends 250 nm above the pull-down gate, as poly.7 asks, but that leaves the corner of the jog 30 nm from the poly of the access gate, where poly.4 asks for 75 nm. Magic reports it twice, once on each side. The kit's KLayout deck, run on this cell outside signoff with its front-end, back-end and off-grid checks, reports nothing there. The test of this case is a listed miss, and ``signoff/pending`` holds it until the jog is moved, which will cost the cell about 45 nm of height at any CR other than 1.

The cell with longer devices is clean in Magic, and it was run once through the kit's KLayout deck outside signoff with no violation. A third sizing with widths that are odd multiples of the grid (wp = wa = 0.425 um, wn = 0.635 um, la = 0.155 um) was run through the same two decks as a cell and as a 2x2 tile, also with no violation. Only the signed-off sizing is judged by signoff in CI.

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
     - the p-tap drawn 40 nm closer to the n-diffusion than difftap.3 allows
     - drc, difftap.3 in the KLayout deck

The strap is itself clean in both DRC decks, so only LVS sees it.
