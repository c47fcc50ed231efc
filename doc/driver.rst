Word-line driver
================

sram6t_wldrv drives the word line of one row of cells, and it is drawn by ``aucell.layout`` from ``design/sizing.toml`` to the same row pitch as the cell. SELB is the row select, active low. While SELB is high, MPD holds WL at VSS. When SELB falls, MPU pulls WL up. For a read, RA is also raised, so that MAS fights MPU and WL settles at a ratioed level below VDD. The lower word line weakens the access devices of the cell against its pull-downs, which is the read assist. For a write, RA stays low and WL goes to VDD.

.. image:: sram6t_wldrv.png

The picture is made by ``make picture`` (``scripts/picture.py`` in KLayout) from the GDS built at commit 4001262.

Circuit
-------

The schematic ``cells/sram6t_wldrv.spice`` is generated from the sizing by ``aucell.netlist``. It holds MPU as one device of the whole width. The layout draws it as fingers, and LVS merges them back.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain, gate, source, body
     - size
   * - MPU
     - pfet_01v8
     - WL, SELB, VDD, VDD
     - wpu / lpu
   * - MPD
     - nfet_01v8
     - WL, SELB, VSS, VSS
     - wpd / lpd
   * - MAS
     - nfet_01v8
     - WL, RA, VSS, VSS
     - wmas / lmas

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - run
   * - SELB
     - li
     - horizontal, from the left edge to the gate contact above the n-tap
   * - RA
     - met2
     - vertical, the full height, over MAS
   * - WL
     - met1
     - horizontal, from the drains to the right edge at the height of the cell's WL
   * - VDD
     - met2
     - vertical, the full height, over the n-tap
   * - VSS
     - met2
     - vertical, the full height, over the p-tap

RA, VDD and VSS are shared by the column of drivers, and WL meets the WL of the first cell when the driver abuts the left edge of a row.

Layout
------

Poly runs vertically and every diffusion horizontally, centred on the word line, so that each device width is measured up the row. From left to right the driver holds the n-tap under the VDD line with the SELB contact above it, the pull-up MPU, the p-tap under the VSS line, and one n-diffusion strip with the source of MPD, MPD, the shared drain, MAS and the source of MAS. The RA line runs over MAS and its gate contact.

MPU is drawn as fingers of equal width, as few as fit the pitch, with its sources and drains alternating, so that two neighbouring fingers share a drain. At the signed-off sizing that gives two fingers of 0.63 um around one drain. One poly bar above the diffusions joins the SELB contact, the fingers of MPU and the gate of MPD. The drains reach the word line through mcon, and the word line runs on in met1 to the right edge. The sources of MPU are joined in li below their strip, and the n-tap is joined to the first one. An li strip below the n-diffusion joins both sources of the n-strip to the p-tap.

The bounding box is one row high. Everything that is shared with the mirrored row above or below runs to that edge, where the two copies merge. That holds for the n-well, the three met2 lines, the implants of both strips and the npc over the two gate contacts. Every other shape keeps at least half its spacing rule inside the upper and lower edges. At the right edge only WL reaches the edge. The n-strip keeps a whole difftap.3 from it, because the cell that abuts there has its p-tap on its own left edge. The n-well reaches the left edge, so a block that abuts there continues it or keeps the n-well spacing from that edge.

The generator draws the kit's logic rules only, with no SRAM core rule, from ``aucell/layout/rules.py``. Magic counts a tap as diffusion for licon.14, so the SELB contact keeps 0.19 um from the n-tap below it.

Pitch and area
--------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - width
     - 5.030 um
   * - height
     - 1.550 um, the height of the cell
   * - area, taps included
     - 7.797 um2

The area is signoff's figure ``sram6t_wldrv.area_um2`` from ``signoff run signoff/sram6t.toml --only drc,lvs,pex,rebuilt`` at commit 4001262, where drc (the kit's KLayout deck and Magic's full rules), lvs and pex passed on sram6t_wldrv, sram6t_cell and sram6t_tile2x2.

Other sizings
-------------

The unit tests also draw the driver with every device at 0.42/0.15 um, and with wpu = 0.84 um and lmas = 0.40 um, and check the pitch and the word-line height. Both were run once through Magic's full rules and the kit's KLayout deck outside signoff, each alone, as three rows mirrored about both shared edges, and abutted to the left of one cell with WL joined. None of them showed a violation. Three more were run the same way, with wpd and wmas unequal both ways and with MPU in three fingers, also with no violation, and signoff's LVS matched each of them to its schematic. Only the signed-off sizing is judged in CI.

The row pitch bounds the sizes that fit. A finger of MPU is at most 0.89 um wide, and wpu must split into equal fingers on the grid of at least 0.42 um each. MPD and MAS are at most 0.52 um wide, or 0.46 um when lmas is below 0.33 um, because the RA contact lies above them. Where wpd and wmas differ, the n-strip jogs in the shared drain, which grows to 0.325 um. The driver refuses a sizing that does not fit with a message, and ``aucell draw`` then writes nothing.
