16 x 16 array
=============

``sram6t_array16x16`` is the block that the pattern and droop rows of the specification are measured on. It holds 16 x 16 cells ``sram6t_cell``, one word-line driver ``sram6t_wldrv`` on the left of each row, and one column circuit ``sram6t_colckt`` at the foot of each column. All three are placed as instances of the blocks that signoff judges alone, and the cells come as eight instances of the 16-row column ``sram6t_column16``. ``aucell draw`` draws the array from ``design/sizing.toml`` with the other blocks, and ``aucell netlists`` writes its schematic.

.. image:: sram6t_array16x16.png

The picture comes from ``make picture``, which draws it from ``build/gds/sram6t_array16x16.gds`` with KLayout and leaves out the labels of the cells.

Floor plan
----------

The cells are mirrored in both directions as in the 2x2 tile. Row r lies on word line r, and each odd row is the mirror image of the row below it. Column c lies on BL[c] and BLB[c], and each odd column is the mirror image of the column to its left. Each driver is mirrored with its row, and each column circuit with its column, so that every rail meets the same rail of its neighbour.

.. list-table::
   :header-rows: 1

   * - part
     - width (um)
     - height (um)
   * - drivers, one a row
     - 5.030
     - 16 x 1.550
   * - gap between the drivers and the cells
     - 0.280
     -
   * - cells
     - 16 x 4.920
     - 16 x 1.550
   * - supply break between the column circuits and row 0
     -
     - 1.540
   * - column circuits, one a column
     - 16 x 4.920
     - 3.750
   * - array
     - 84.030
     - 30.090

The cells thus take exactly 16 pitches each way. Only the word lines cross the gap, each on a met1 bridge that the array draws over it. The gap keeps the edges of the drivers and of the cells as signoff judges them alone, and it gives the word-line cut fault below a place to cut.

.. figure:: array_plan.png
   :alt: Floor plan of the array with the drivers, the gap, the cells, the supply break, the column circuits and the ports

   The floor plan is drawn to scale from the plan and the drawn array of ``aucell.layout.array`` by ``make doc-pictures`` at commit bbf729e.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - SELB[15:0]
     - li, at the driver's left edge
     - active-low row select, one a row
   * - RA
     - met2, the drivers' common line
     - read assist, high during a read
   * - PCB
     - met1, across the column circuits
     - precharge and equalise while low
   * - WE
     - met1, across the column circuits
     - write enable
   * - D[15:0], DB[15:0]
     - met2, at the lower edge
     - write data of each column
   * - BL[15:0], BLB[15:0]
     - met2, in the supply break
     - bit lines
   * - VDD
     - met2 and the break's VDD rail
     - periphery supply of the drivers and the column circuits
   * - VDDC
     - met2 and the break's VDDC rail
     - cell supply
   * - VSS
     - met2 and the column circuits' VSS rail
     - ground

The word lines and the storage nodes are not ports.

Supplies
--------

The cell supply VDDC runs on the cells' own VDD lines and is joined only in the array. The column circuit brings its VDD line and its n-well, which belong to the periphery supply, up to its upper edge on the same spans as the cell's own. Placed directly under row 0 it would short VDD to VDDC twice in every column, in met2 and through the merged n-well. The supply break between them is therefore 1.540 um high. It keeps the column circuits' n-well more than nwell.2a (1.27 um) from the cells', and it holds two met1 rails. The lower one, VDD, takes every column circuit's VDD line and the drivers' VDD line through a via each. The upper one, VDDC, takes every column's cell supply line. Each VDD line of the cells stops at the VDDC rail, and that of each column circuit at the VDD rail, so the two never meet. The bit lines and the VSS lines run on through the break.

VSS is joined by the column circuits' VSS rail, which holds every VSS line of the cells. The array draws that rail on to the left under the drivers and joins the drivers' VSS line to it. Each VSS line of the cells lies on the p-taps of the two columns beside it, and the array lists no port as joined, since every rail is in one piece inside the block.

Schematic
---------

The schematic is generated from the sizing and is hierarchical. It holds one instance line a cell, ``Xr3_c5`` for row 3 and column 5, one a driver (``Xdriver_r3``) and one a column circuit (``Xcolumn_c5``), without ``m=``. The word line of row r is ``wl_r3`` for row 3, and the storage nodes of each cell are named after it, ``q_r3_c5`` and ``qb_r3_c5``, so that a bench can probe them as nets of the array. The file carries the subcircuits of the cell, the driver and the column circuit too, so that it stands alone.

Sign-off
--------

signoff judges the array with the other blocks of ``signoff/sram6t.toml``. It is clean in drc under the kit's KLayout deck and Magic's full rules, and lvs matches 1712 devices and 86 ports with the schematic. Density is not run, since the array is not a finished tile. pex gives the extracted netlist that a bench simulates. The area is signoff's figure ``sram6t_array16x16.area_um2``, 2528.5 um2, or 9.88 um2 a bit, against 7.626 um2 for the cell alone, so the cells take 77% of the block. These figures come from ``signoff run signoff/sram6t.toml`` at commit 2ef09fb. Before each cell had a p-tap on side B, the array was 80.430 um wide and took 2420.1 um2, or 9.45 um2 a bit, at commit 22e4170.

The array is made of the same 16-row columns as ``sram6t_column16``. Every cell has a p-tap on each side ("Bitcell layout", section Taps), so Magic's LU.2 holds in both blocks for every sizing of ``tests/cases/sizing``, the CR = 2 cell that ``make test`` judges as a variant included (``make cr-views`` at commit 2ef09fb).

``make latchup`` runs our latch-up check on the array too ("Latch-up taps"). At commit cad7c9c the farthest n-diffusion lies 1.771 um from a p-tap along its path, in a column circuit, and the farthest p-diffusion 1.425 um from an n-tap, in a driver.

The time that signoff and ngspice take on the array, and the plan of the pattern bench that follows from it, are given in "Performance", section Array.

Faults
------

The fault ``wordline_cut`` in ``signoff/sram6t.toml`` leaves out the bridge of row 5 in the array's generator (``tests/faults/wordline_cut.patch``), so that word line is cut between its driver and its cells. lvs catches it, since the layout then has one more net than the schematic, and drc passes it. The pattern bench sees whether the array stores and returns data, and its fault ``write_stack_open`` is described in "Pattern bench". A swap of two word lines is not planted. The swapped array is the clean circuit with two rows numbered differently, since every row holds the same devices on the same bit lines and supplies, and LVS matches it by renaming nets. signoff names the extracted nets after that match, so each SELB still writes and reads one row whose cells carry that row's names, and no bench can tell the swapped array from the clean one at its ports.

Tests
-----

``tests/test_array.py`` draws the array from the sizing and checks that its cells take 16 pitches each way, that every driver sits on its row and is mirrored with it, that each word-line bridge lies at its row's word line, that every bit-line port lies on its column's line, that the break keeps the n-wells nwell.2a apart, and that every cell supply line stops short of the column circuit's. The abutment of the column circuits, the break and row 0 is judged by signoff's drc of the array itself. ``tests/test_array.py`` also checks that a sizing the driver refuses draws nothing and exits non-zero, and that the schematic has one line a cell, names every storage node and keeps VDD and VDDC apart. signoff's rebuilt check holds the committed schematic equal to a fresh one.
