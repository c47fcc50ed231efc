Latch-up taps
=============

The kit's latch-up rules ask that every n-diffusion lie less than 15.0 um from a p-tap (LU.2) and every p-diffusion less than 15.0 um from an n-tap (LU.3). Extraction joins the body of each device to a tap of its well or substrate however far that tap lies, so LVS cannot tell a tap next to a device from one across the block. We therefore check the taps on the layout itself. ``aucell check latchup GDS CELL`` reads the GDS with KLayout (``klayout.db``), flattens the named cell, finds the transistor diffusions of each kind, and reports the one that lies farthest from a tap of its kind, with its place and its distance.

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
     - a diffusion lies 15.0 um or more from every tap of its kind, or a kind of diffusion has no tap of its kind at all
   * - 2
     - the input cannot be judged, since the file is missing, is not a GDS file or cannot be read, or holds no cell of that name, or the cell holds no transistor diffusion or holds deep n-well

A block with no p-diffusion, for example, gets the row "no p-diffusion" and passes LU.3. A block that has n-diffusion and no p-tap prints ``LU.2 failed: CELL has n-diffusion and no p-tap``.

Diffusions and taps
-------------------

Every layer is flattened through the hierarchy of the cell and merged. A transistor diffusion is a merged polygon of diff (65/20) that poly (66/20) overlaps. The part of it outside n-well (64/20) is n-diffusion, and the part inside is p-diffusion. The kind of a diffusion follows the well alone, so a diffusion with the wrong implant or none is still checked.

A tap is tap (65/44) under its own implant. A p-tap lies under psdm (94/20) and outside n-well, and an n-tap under nsdm (93/44) and inside n-well. A tap without its implant does not count, so the check errs on the failing side there too. Taps count whether or not they are contacted.

Distance
--------

The distance of a diffusion is that of its farthest point from the nearest tap of its kind, in a straight line. A point lies within d of the taps when it lies in the Minkowski sum of the taps and a disk of radius d. We take for the disk a polygon of 512 sides inscribed in the circle, whose sides fall short of it by at most 0.3 nm at 15 um, and round its corners toward the centre on a 10 pm grid. The grown taps are thus never larger than the true ones, and any error makes a diffusion look farther than it is.

The verdict is whether the diffusion minus the taps grown by 15.0 um is empty. A point at exactly 15.0 um is left uncovered, so it fails, as the rule asks for less. The reported distance is then bisected to 1 nm, on the side of the verdict. It is the least whole nm at which the grown taps cover every diffusion of the kind, so it is never below the true distance and at most 1.3 nm above it up to 15 um. The place is the middle of the spot that stays uncovered just below that distance. A symmetric block leaves several such spots, and the leftmost, then lowest, is reported.

Results
-------

The blocks of the committed sizing give the table below, from ``make latchup`` at commit c4cb99d, which runs ``aucell draw --out build`` and then ``aucell check latchup build/gds/BLOCK.gds BLOCK`` for each block. Places are in um in the block's own coordinates. Every block passes both rules by a wide margin.

.. list-table::
   :header-rows: 1

   * - block
     - farthest n-diffusion from a p-tap, place
     - distance (um)
     - farthest p-diffusion from an n-tap, place
     - distance (um)
   * - sram6t_cell
     - (4.345, 1.349)
     - 4.119
     - (1.555, 0.200)
     - 1.157
   * - sram6t_tile2x2
     - (4.345, 1.349)
     - 4.119
     - (1.555, 0.200)
     - 1.157
   * - sram6t_column16
     - (4.345, 1.349)
     - 4.119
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

The farthest n-diffusion of the cell is the upper right corner of side B's strip. It lies 4.040 um right of and 0.800 um above the corner of the cell's only p-tap at the left edge, 4.1184 um away across the n-well, which the check reports as 4.119 um. The tile and the 16-row column repeat the cell, so their distances are the cell's. The check takes about 10 s on the 16-row column and about 1 s on each other block.

What the check does not do
--------------------------

The check measures a straight line, which may cross an n-well. A diffusion between two n-well stripes is therefore judged by the nearest tap across a stripe, however long the stripe is. This is exactly the case column_lu2_side_b in ``signoff/pending`` (case D7 in "Design review"). In the 16-row column, side B's n-diffusions reach a p-tap only around the ends of the n-well stripes, and Magic's LU.2 fails there once a device grows a little. The straight-line check reports 4.119 um for side B in a column of any height and does not see the case. signoff's Magic drc of ``sram6t_column16`` stays the check that covers it.

Taps count whether or not they are contacted, and an n-tap need not lie in the same n-well as the p-diffusion it serves. Deep n-well, with its own rule LU.2.1, is not judged, and a cell that holds any is refused. The array sram6t_array16x16 is checked as well, and its figures are given in "16 x 16 array", section Sign-off.

Magic's LU.2 and LU.3
---------------------

signoff's drc runs Magic's full rules, whose latch-up rules measure in another way. LU.2 grows the contacted p-taps (Magic's layer psc) in 17 steps of 0.84 um and one of 0.635 um, 14.915 um in all, and cuts the grown area back to what lies outside n-well after every step. A step is no wider than the least n-well (nwell.1), so the reach cannot jump a well and must go around it. LU.3 grows the contacted n-taps in steps of 1.27 um, the least spacing of two n-wells (nwell.2a), to the same total, and keeps the reach inside n-well.

Each step grows by the same amount in x and y, so in open field Magic's reach is a square of about 14.9 um half-side around the tap, and it extends further along a diagonal than a straight line. Our check is therefore stricter than Magic's along a diagonal and where a tap has no contact, and more lenient where a well stands between a diffusion and its tap. Neither check replaces the other. This comparison is read from the kit's Magic technology file, and we did not test Magic's rules ourselves, since they belong to signoff's drc.

Fault
-----

The fault ``ptap_removed`` in ``signoff/sram6t.toml`` leaves the p-tap out of the cell (``tests/faults/ptap_removed.patch``), so the cell, the tile and the 16-row column have no p-tap at all. Its command draws the patched blocks and checks the tile, which must print ``LU.2 failed: sram6t_tile2x2 has n-diffusion and no p-tap``.

We also judged the patched blocks with ``signoff run signoff/sram6t.toml --only drc,lvs -D variant=-ptap_removed -D build=/tmp/ptap/build -D schematics=/tmp/ptap/build/cells``, on the blocks drawn from a patched copy of commit 08ad087. Both checks catch this fault.

.. list-table::
   :header-rows: 1

   * - check
     - result on the patched blocks
   * - drc
     - Magic's LU.2 fails on sram6t_cell (6 errors), sram6t_tile2x2 (24) and sram6t_column16 (192). The driver and the column circuit keep their own p-taps and pass.
   * - lvs
     - sram6t_cell, sram6t_tile2x2 and sram6t_column16 fail, since the nfet bodies lie on an untied substrate net instead of VSS. The driver and the column circuit match.

LVS sees the fault only because the blocks have no p-tap at all. A p-tap drawn too far from its devices would still join their bodies to VSS, and only the distance checks would find it.
