Latch-up taps
=============

The kit's latch-up rules ask that every n-diffusion lie less than 15.0 um from a p-tap (LU.2) and every p-diffusion less than 15.0 um from an n-tap (LU.3). Extraction joins the body of each device to a tap of its well or substrate however far that tap lies, so LVS cannot tell a tap next to a device from one across the block. We therefore check the taps on the layout itself. ``aucell check latchup GDS CELL`` reads the GDS with KLayout (``klayout.db``), flattens the named cell, finds the transistor diffusions of each kind, and reports the one that lies farthest from a tap of its kind, with its place and its distance. The distance is the length of the shortest path to the tap that stays outside n-well for LU.2 and inside it for LU.3, which is how the kit's own Magic rules reach a tap (section Magic's LU.2 and LU.3).

Running the check
-----------------

``make latchup`` draws the blocks with ``make build`` and checks each of them, and ``make test`` runs it after the build. For one block the command is, for example::

    .venv/bin/python -m aucell.cli check latchup build/gds/sram6t_tile2x2.gds sram6t_tile2x2

It prints one row for each rule, with the count of diffusions and taps, the place of the farthest diffusion, its distance and the limit. A rule that is not met adds a failure line below the table.

.. list-table::
   :header-rows: 1

   * - exit status
     - meaning
   * - 0
     - each rule is met, or the block has no diffusion of its kind
   * - 1
     - a diffusion lies 15.0 um or more from every tap of its kind, no path joins a diffusion to a tap of its kind, or a kind of diffusion has no tap of its kind at all
   * - 2
     - the input cannot be judged, since the file is missing, is not a GDS file or cannot be read, or holds no cell of that name, or the cell holds no transistor diffusion or holds deep n-well

A block with no p-diffusion, for example, gets the row "no p-diffusion" and passes LU.3. A block that has n-diffusion and no p-tap prints ``LU.2 failed: CELL has n-diffusion and no p-tap``. A diffusion that no path reaches gets "no path" in place of its distance and a line such as ``LU.3 failed: no path inside n-well leads from the p-diffusion of CELL at (X, Y) um to any n-tap``, which also counts the other diffusions without a path.

Diffusions and taps
-------------------

Every layer is flattened through the hierarchy of the cell and merged. A transistor diffusion is a merged polygon of diff (65/20) that poly (66/20) overlaps. The part of it outside n-well (64/20) is n-diffusion, and the part inside is p-diffusion. The kind of a diffusion follows the well alone, so a diffusion with the wrong implant or none is still checked.

A tap is tap (65/44) under its own implant. A p-tap lies under psdm (94/20) and outside n-well, and an n-tap under nsdm (93/44) and inside n-well. A tap without its implant does not count, so the check errs on the failing side there too. Taps count whether or not they are contacted. The n-well itself, merged, is what the paths go around for LU.2 and stay in for LU.3.

Distance
--------

The distance of a diffusion is that of its farthest point from the nearest tap of its kind, along the shortest path that stays outside n-well for LU.2 and inside it for LU.3. A path may run along the edge of the well and touch its corners, but it must not cross it. The shortest such path is straight where the well does not stand in the way. Otherwise it bends only at corners of the well, at convex ones for LU.2 and at concave ones for LU.3, and it leaves the tap from one of the tap's corners or square to one of its edges. The check therefore works with straight legs between those points. Growing the taps in small steps, each cut back to the space that the path may cross, would measure the same paths, but with a disk of 512 sides each step after the first took two minutes or more on the 16-row column.

First, each corner of the well gets the length of its shortest path from the taps. A leg is allowed when no part of it lies inside the well for LU.2, or outside it for LU.3, and Dijkstra's search over the legs from the taps and between corners gives the lengths.

A point then lies within d of the taps when it lies in one of three kinds of region. The first is a strip d wide off an edge of a tap, less the part whose square leg to the edge crosses the well. The second is a disk of radius d around a corner of a tap. The third is a disk around a corner of the well, whose radius is d less the corner's own path length. A disk keeps only what its centre sees, so it loses the shadow that each edge of the well casts from the centre. We take for each disk a polygon of 512 sides inscribed in the circle, whose sides fall short of it by at most 0.3 nm at 15 um, and round its corners toward the centre on a 10 pm grid. Where no well stands near, the strips and the disks around a tap's corners make up the tap grown by d, so a straight path is measured as before.

The check grows these regions over the diffusions at levels that double from 1 um, with 15.0 um among them, until a level covers every diffusion. It then bisects the distance to 1 nm between that level and the one below. Each level only has to cover what the level below left uncovered. The verdict is whether the level of 15.0 um covers every diffusion. A strip ends one grid step short of its width and a disk falls short of its circle, so a point at exactly 15.0 um is left uncovered and fails, as the rule asks for less. The place is the middle of the spot that stays uncovered just below the distance. A symmetric block leaves several such spots, and the leftmost, then lowest, is reported.

The levels stop at a cap, which is the diagonal of the block's frame plus the longest path to a well corner, since every leg lies in the frame and the last leg of any path starts at a tap or a well corner. The frame is the box around the diffusions, the taps and the well, 1 um wider on each side. A diffusion in a part of the plane that no path from a tap can reach, such as an n-diffusion inside a ring of n-well or a p-diffusion in an n-well without an n-tap, is found before the search and fails with its own line. In exact arithmetic the cap covers every diffusion that a path reaches. If rounding ever left one uncovered there, the check would stop with exit status 2 rather than pass.

Booleans round the points where shapes cross to the grid, so a leg could graze a well corner by part of a grid step. Each disk is therefore drawn two grid steps short of its radius, and each leg to a corner is counted two grid steps longer, which keeps every error on the failing side. The reported distance is thus never below the true length of the shortest path. It is at most 1.4 nm above it up to 15 um, of which 1 nm comes from the bisection and 0.3 nm from the sides of the disk, plus two grid steps for each well corner that the path turns at.

Results
-------

The blocks of the committed sizing give the table below, from the six commands ``aucell check latchup build/gds/BLOCK.gds BLOCK`` of ``make latchup`` at commit 4f8c9bd, after ``aucell draw --out build``. Places are in um in the block's own coordinates. Every block passes both rules by a wide margin. The six commands took 19.9 s in all while two signoff runs used the machine's other cores.

.. list-table::
   :header-rows: 1

   * - block
     - farthest n-diffusion from a p-tap, place
     - distance (um)
     - farthest p-diffusion from an n-tap, place
     - distance (um)
   * - sram6t_cell
     - (0.994, 1.350)
     - 1.053
     - (1.555, 0.200)
     - 1.157
   * - sram6t_tile2x2
     - (0.994, 1.350)
     - 1.053
     - (1.555, 0.200)
     - 1.157
   * - sram6t_column16
     - (0.994, 1.350)
     - 1.053
     - (1.555, 0.200)
     - 1.157
   * - sram6t_wldrv
     - (4.715, 0.984)
     - 2.212
     - (1.985, 0.462)
     - 1.425
   * - sram6t_colckt
     - (0.640, 1.435)
     - 1.771
     - (2.102, 3.515)
     - 1.130
   * - sram6t_array16x16
     - (5.950, 1.435)
     - 1.771
     - (1.985, 5.752)
     - 1.425

With a p-tap on each side, the farthest n-diffusion of the cell is the upper corner of side A's strip, 1.053 um from its tap, and side B mirrors it. The tile and the 16-row column repeat the cell, so their distances are the cell's. In the array the farthest diffusions lie in a column circuit and in a driver. At commit c4cb99d, when the cell had a p-tap on side A only and the check measured straight lines, the farthest n-diffusion of the cell lay 4.119 um from the tap, across the n-well.

The present check sees case D7 of "Design review", where side B's n-diffusions in a 16-row column lie between two n-well stripes and reach a p-tap only around the stripes' ends. The unit tests build that column from the CR = 2 cell as it was drawn at commit 1ab03a0, before side B had a p-tap. Its farthest n-diffusion is the top corner of side B's strip in row 7, at (5.185, 12.245) um. Its path runs 12.306 um to the stripe's corner at (3.965, 0), 2.170 um along the stripe's end to (1.795, 0) and 1.497 um to the corner of a p-tap at (0.305, 0.140), 15.973 um in all, which the check reports, and LU.2 fails.

The run time was measured on the working tree before this check was committed, with the blocks of the committed sizing drawn by ``.venv/bin/python -m aucell.cli draw --out build/latchup_helper`` and checked one at a time on two cores (``taskset -c 6,7``). The table gives the wall time of the whole command, of which about 0.8 s is the start of Python and KLayout.

.. list-table::
   :header-rows: 1

   * - block
     - present check (s)
     - straight-line check (s)
   * - sram6t_column16
     - 1.0
     - 17.2
   * - sram6t_array16x16
     - 2.8
     - 103.9

Each other block takes about 0.9 s. A block that fails far from its taps takes longer, since the levels beyond 15.0 um grow large disks over many spots. A block of 16 columns and 64 rows of the CR = 2 cell without side B's p-tap, whose farthest n-diffusion lies 53.128 um from a p-tap, took 102 s, and the same block of 16 rows took 6.4 s.

What the check does not do
--------------------------

Taps count whether or not they are contacted, and the check does not ask which supply a tap is tied to. A path may touch the edge of the n-well, so the check asks for no clearance between a path and the well. Deep n-well, with its own rule LU.2.1, is not judged, and a cell that holds any is refused.

Magic's LU.2 and LU.3
---------------------

signoff's drc runs Magic's full rules, whose latch-up rules measure in another way. LU.2 grows the contacted p-taps (Magic's layer psc) in 17 steps of 0.84 um and one of 0.635 um, 14.915 um in all, and cuts the grown area back to what lies outside n-well after every step. A step is no wider than the least n-well (nwell.1), so the reach cannot jump a well and must go around it. LU.3 grows the contacted n-taps in steps of 1.27 um, the least spacing of two n-wells (nwell.2a), to the same total, and keeps the reach inside n-well.

Each step grows by the same amount in x and y, so in open field Magic's reach is a square of about 14.9 um half-side around the tap, and it extends further along a diagonal than a straight line. Both checks go around the wells. Our check is stricter than Magic's along a diagonal, since it measures the length of the path, and more lenient where a tap has no contact, since Magic counts only contacted taps. Neither check replaces the other. This comparison is read from the kit's Magic technology file, and we did not test Magic's rules ourselves, since they belong to signoff's drc.

Fault
-----

The fault ``ptap_removed`` in ``signoff/sram6t.toml`` leaves both p-taps out of the cell (``tests/faults/ptap_removed.patch``), so the cell, the tile and the 16-row column have no p-tap at all. Its command draws the patched blocks and checks the tile, which must print ``LU.2 failed: sram6t_tile2x2 has n-diffusion and no p-tap``.

signoff's own checks judge the patched blocks too. In a patched copy of the project, ``aucell draw --out build/ptap_removed`` draws them and ``signoff run signoff/sram6t.toml --only drc,lvs -D variant=-ptap_removed -D build=build/ptap_removed -D schematics=build/ptap_removed/cells`` judges them. We ran this on a patched copy of commit 08ad087, where the cell had its p-tap on side A only and the patch left that one out. Both checks catch this fault.

.. list-table::
   :header-rows: 1

   * - check
     - result on the patched blocks
   * - drc
     - Magic's LU.2 fails on sram6t_cell (6 errors), sram6t_tile2x2 (24) and sram6t_column16 (192). The driver and the column circuit keep their own p-taps and pass.
   * - lvs
     - sram6t_cell, sram6t_tile2x2 and sram6t_column16 fail, since the nfet bodies lie on an untied substrate net instead of VSS. The driver and the column circuit match.

LVS sees the fault only because the blocks have no p-tap at all. A p-tap drawn too far from its devices would still join their bodies to VSS, and only the distance checks would find it.
