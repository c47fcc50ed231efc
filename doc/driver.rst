Word-line driver
================

sram6t_wldrv drives the word line of one row of cells, and it is drawn by ``aucell.layout`` from ``design/sizing.toml`` to the same row pitch as the cell. SELB is the row select, active low. While SELB is high, MPD holds WL at VSS. When SELB falls, MPU pulls WL up. For a read, RA is also raised, so that MAS fights MPU and WL settles at a ratioed level below VDD. The lower word line weakens the access devices of the cell against its pull-downs, which is the read assist. For a write, RA stays low and WL goes to VDD.

.. image:: sram6t_wldrv.png

The picture is made by ``make picture`` (``scripts/picture.py`` in KLayout) from the GDS built at commit 4001262.

Circuit
-------

The schematic ``cells/sram6t_wldrv.spice`` is generated from the sizing by ``aucell.netlist``. It repeats MPU finger by finger, as the layout draws it. The models bin a 0.63 um finger apart from a 1.26 um device, so a schematic with one device of the whole width would not simulate the drawn driver. The corner table below gives the difference.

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

RA, VDD and VSS are shared by the column of drivers. In the array, WL reaches the WL of the first cell of its row over a met1 bridge across a gap of 0.280 um ("16 x 16 array", section Floor plan).

Layout
------

Poly runs vertically and every diffusion horizontally, centred on the word line, so that each device width is measured up the row. From left to right the driver holds the n-tap under the VDD line with the SELB contact above it, the pull-up MPU, the p-tap under the VSS line, and one n-diffusion strip with the source of MPD, MPD, the shared drain, MAS and the source of MAS. The RA line runs over MAS and its gate contact.

MPU is drawn as fingers of equal width, as few as fit the pitch, with its sources and drains alternating, so that two neighbouring fingers share a drain. At the signed-off sizing that gives two fingers of 0.63 um around one drain. One poly bar above the diffusions joins the SELB contact, the fingers of MPU and the gate of MPD. The drains reach the word line through mcon, and the word line runs on in met1 to the right edge. The sources of MPU are joined in li below their strip, and the n-tap is joined to the first one. An li strip below the n-diffusion joins both sources of the n-strip to the p-tap.

The bounding box is one row high. Everything that is shared with the mirrored row above or below runs to that edge, where the two copies merge. That holds for the n-well, the three met2 lines, the implants of both strips and the npc over the two gate contacts. Every other shape keeps at least half its spacing rule inside the upper and lower edges. At the right edge only WL reaches the edge. The n-strip keeps a whole difftap.3 from it, so that a block that abuts there may have a diffusion or a tap on its own edge. The n-well reaches the left edge, so a block that abuts there continues it or keeps the n-well spacing from that edge.

The generator draws the kit's logic rules only, with no SRAM core rule, from ``aucell/layout/rules.py``. Magic counts a tap as diffusion for licon.14, so the SELB contact keeps 0.19 um from the n-tap below it.

Sizing
------

For now the driver is sized from the word-line sweep below, and the optimiser takes this over later. A ratioed level does not track over corners. MPU works in its linear region and loses overdrive in the cold, while MAS is saturated and gets stronger there, and the kit's sf section has the faster nfet and the slower pfet. So the word line is lowest at sf_cold.

That is also where the minimum cell needs the assist. The table gives the read SNM of the cell schematic with the word line forced by a source, from ``aucell sweep wordline`` at commit a75b9be, with the rule of "Benches", section Butterfly, in mV. It is the sweep of Fig. 8 of the reference. An entry marked * has a middle stable point besides the two stored states.

.. csv-table::
   :header: V_WL (V), tt_cold, tt_room, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot, sf_cold, sf_hot, fs_cold, fs_hot

   1.80, 321, 303, 281, 352, 318, 279, 234, 231*, 190, 400, 357
   1.70, 364, 347, 324, 396, 361, 322, 275, 271*, 230, 446, 399
   1.60, 408, 390, 365, 440, 404, 364, 316, 310*, 270, 492, 441
   1.58, 417, 398, 374, 449, 413, 373, 323, 318, 278, 501, 449
   1.55, 430, 411, 386, 463, 426, 386, 336, 330, 290, 515, 462
   1.50, 452, 433, 407, 485, 447, 407, 356, 350, 309, 538, 482
   1.40, 495, 476, 448, 529, 489, 450, 395, 387, 349, 583, 522
   1.30, 539, 519, 488, 574, 531, 493, 435, 425, 388, 629, 560
   1.20, 582, 561, 527, 619, 571, 536, 473, 462, 427, 672, 595
   1.00, 667, 641, 600, 706, 643, 620, 546, 536, 503, 744, 651

At sf_cold and full word line the read butterfly has four lobes, 231 mV at the two stored states and a pair of 18 mV about a third stable point near the middle (case D1 in "Design review"). The middle point holds no data, so its lobes do not count, and the read SNM there is 231 mV. Between 1.60 V and 1.58 V the middle point goes. Every corner keeps at least 190 mV at full word line. The sweep is checked against the butterfly bench by a unit test at tt_room, where the two agree within 1 mV at the driver's level.

We sized the ratio against sf_cold, with the drawn level there about 160 mV below the word line at which the middle point appears, to leave room for the mismatch of MPU and MAS, which moves the level of a whole row. Under the earlier rule, which took the smallest of all lobes, the middle point was a cliff of the read SNM. It is no longer one, but a disturbance could leave a cell with a third stable point at that point, which holds no data, so we keep the level below it until the optimiser sets the word line. Given that, the word line stays as high as it can at the other corners, which the column read needs. MPU is 1.26 um wide so that it also charges a row of 16 cells quickly, and MAS is long (0.90 um) so that the static current stays below 90 uA.

Low cell supply
---------------

A cell supply 10% low lifts the word line relative to the cell, because the driver runs from the periphery supply. The table gives the extracted cell and driver at sf_cold with the cell supply lowered alone, from ``signoff sim signoff/sram6t.toml butterfly --corner sf_cold --samples 0 --at cell_supply=1.62,1.64,1.71,1.8`` at commit a75b9be, in mV. Below 1.71 V the write pair has no neck, because the bit lines stay at VDD above the cell, so the bench's post script refuses those runs. Their hold and read figures come from ``.venv/bin/python scripts/read_margins.py RUN_FOLDER CELL_SUPPLY`` on the same curves.

.. csv-table::
   :header: cell supply (V), V_WL, read SNM, middle point, middle lobe

   1.80, 1430, 376, no, 0
   1.71, 1483, 315, no, 0
   1.64, 1521, 265, yes, 8.4
   1.62, 1531, 251, yes, 11.9

With the cell supply 10% low the drawn driver still gives a read SNM of 251 mV at sf_cold, 151 mV above the read_snm row. The middle point appears between 1.71 V and 1.64 V. Under the earlier rule that point would have set the read SNM to its lobe of 11.9 mV.

Corner table
------------

The word-line level and the static current of the periphery supply during a read (SELB low, RA high) come from the butterfly bench, on the extracted cell and driver. The run was ``signoff sim signoff/sram6t.toml butterfly`` at commit 70a6010, and ``signoff run signoff/sram6t.toml`` at commits 243256a and a75b9be gave the same figures. The read SNM at each corner is in "Benches", section Butterfly.

.. csv-table::
   :header: corner, V_WL (mV), read current (uA)

   tt_cold, 1533, 77.4
   tt_room, 1604, 60.4
   tt_hot, 1659, 45.9
   ss_cold, 1515, 67.7
   ss_hot, 1661, 38.8
   ff_cold, 1545, 87.4
   ff_hot, 1658, 53.1
   sf_cold, 1430, 83.7
   sf_hot, 1628, 49.5
   fs_cold, 1592, 71.0
   fs_hot, 1681, 42.4

The level spreads over 251 mV, from 1430 mV at sf_cold to 1681 mV at fs_hot. For comparison, the review of the plan found 0.47 V at sf_cold and 1.34 V at tt_hot for MPU 0.84/0.15 with MAS 0.42/0.40. In the 40-sample mismatch run of the same command, V_WL has a sigma of 7.3 mV at tt_cold and 2.7 mV at tt_hot.

The extracted driver has two MPU fingers of 0.63 um. With MPU as one 1.26 um device, the schematic gave 1464.3 mV at sf_cold, 34 mV above the drawn driver (``signoff sim signoff/sram6t.toml butterfly --schematic --corner sf_cold --samples 0`` at commit 70a6010). That is why the schematic repeats MPU per finger.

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

The unit tests also draw the driver with every device at 0.42/0.15 um, and with wpu = 0.84 um and lmas = 0.40 um, and check the pitch and the word-line height. Both were run once through Magic's full rules and the kit's KLayout deck outside signoff, each alone, as three rows mirrored about both shared edges, and abutted to the left of one cell with WL joined. None of them showed a violation. Three more were run the same way, with wpd and wmas unequal both ways and with MPU in three fingers, also with no violation, and signoff's LVS matched each of them to its schematic, which then held MPU as one device. Only the signed-off sizing is judged in CI.

The row pitch bounds the sizes that fit. ``aucell.fingers`` holds the rule of MPU's fingers, which the schematic generator and the layout both read, with the pitch of the sizing's own cell row. At the least lengths a finger of MPU is at most 0.89 um wide, and wpu must split into equal fingers on the grid of at least 0.42 um each. MPD and MAS are at most 0.52 um wide, or 0.46 um when lmas is below 0.33 um, because the RA contact lies above them. Where wpd and wmas differ, the n-strip jogs in the shared drain, which grows to 0.325 um. The driver refuses a sizing that does not fit with a message, and ``aucell draw`` then writes nothing.
