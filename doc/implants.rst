Implant enclosure
=================

The kit asks that psdm enclose every p-diffusion and p-tap, and nsdm every n-diffusion and n-tap, by 0.125 um (psd.5a and nsd.5a). signoff's drc runs the kit's KLayout deck, which has width, spacing and overlap rules for the implants but no enclosure rule, and Magic's full rules. Magic reads a diffusion and its implant as one device layer and draws the implant anew around it when it writes GDS, so it cannot see a drawn implant that falls short. Neither run therefore finds a tap on the edge of its implant. We check the enclosure on the layout itself with ``aucell check implants GDS CELL``, which reads the GDS with KLayout (``klayout.db``) and flattens the named cell.

Running the check
-----------------

``make implants`` draws the blocks with ``make build`` and checks each of them, and ``make test`` runs it after the build. For one block the command is, for example::

    .venv/bin/python -m aucell.cli check implants build/gds/sram6t_tile2x2.gds sram6t_tile2x2

It prints one row for each rule, with the count of diffusions and taps under the implant, the count of short edges, the least enclosure with its place, and the verdict. A rule that is not met adds a failure line below the table, such as ``psd.5a failed: CELL has 2 diffusion or tap edges that psdm encloses by less than 0.125 um, and the least is 0.000 um at (0.000, 0.345) um``.

.. list-table::
   :header-rows: 1

   * - exit status
     - meaning
   * - 0
     - every diffusion and tap lies under an implant that encloses it by 0.125 um or more
   * - 1
     - an edge is enclosed by less, a part of a diffusion or tap lies outside the implant that it overlaps, or a diffusion or tap lies under no implant
   * - 2
     - the input cannot be judged, since the file is missing, is not a GDS file or cannot be read, or holds no cell of that name, or the cell holds no diffusion or tap

What is measured
----------------

Diffusion (65/20) and tap (65/44) are merged into one set of shapes. A shape that overlaps psdm (94/20) is judged against psd.5a, and one that overlaps nsdm (93/44) against nsd.5a. KLayout's enclosing check with the Euclidean metric gives each stretch of a shape's edge that lies less than 0.125 um inside the implant's edge, and an edge on the implant's edge counts with an enclosure of 0. Such a stretch is placed at its middle. A part of a shape that lies outside the implant that it overlaps has no enclosure at all, is reported as "outside" at the middle of its box, and is taken as the least before any measured enclosure. Among equal enclosures the leftmost, then lowest, place is reported.

The unit tests hold the limit with shapes enclosed by 0.124, 0.125 and 0.126 um under each implant, on diffusion and on tap. They also run the check on the cell as it was drawn at commit 0506ebf, whose p-taps ran to the cell's edge, and compare it with three lines of a KLayout report of the psd rules on that commit (``tests/fixtures/implants``). Both find 2 short edges in the cell, 4 in the tile and 32 in the 16-row column, the check gives each an enclosure of 0, and every place that the report lists is among the check's.

Results
-------

Every block of the committed sizing meets both rules, from the six commands of ``make implants`` at commit 4f8c9bd. They took 6.8 s in all while two signoff runs used the machine's other cores.

.. list-table::
   :header-rows: 1

   * - block
     - shapes under psdm
     - shapes under nsdm
     - short edges
   * - sram6t_cell
     - 4
     - 3
     - 0
   * - sram6t_tile2x2
     - 16
     - 12
     - 0
   * - sram6t_column16
     - 128
     - 96
     - 0
   * - sram6t_wldrv
     - 2
     - 2
     - 0
   * - sram6t_colckt
     - 4
     - 3
     - 0
   * - sram6t_array16x16
     - 1120
     - 848
     - 0

The unit tests draw the six blocks of every sizing in ``tests/cases/sizing`` and find no short edge in any of them.

What the check does not do
--------------------------

The kit sets the enclosure to zero on an edge where a diffusion butts a tap of the other kind (psd.6 and nsd.6). The check has no such exception, since the merged shape of a butted pair lies partly outside each implant, so a block with a butted tap fails. None of our blocks has one. The width and spacing of the implants are left to signoff's drc.
