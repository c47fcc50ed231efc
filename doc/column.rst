Column circuit
==============

sram6t_colckt precharges one bit-line pair and writes it. It sits at the bottom of a column and is drawn by ``aucell.layout`` from ``design/sizing.toml`` at the cell's width, so that the bit lines and rails of the column run straight into it. While PCB is low, PCA and PCB pull BL and BLB to VDD and EQ shorts the pair. PCB goes high before the word line rises, and the pair then floats for the read. For a write, D and DB carry the data and WE is raised. The write stack on BL conducts when DB is high and takes BL to VSS, and the stack on BLB does the same from D.

.. image:: sram6t_colckt.png

The picture is made by ``make picture`` (``scripts/picture.py`` in KLayout) from the GDS built at commit 125cca6.

Circuit
-------

The schematic ``cells/sram6t_colckt.spice`` is generated from the sizing by ``aucell.netlist``.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain, gate, source, body
     - size
   * - PCA
     - pfet_01v8
     - BL, PCB, VDD, VDD
     - wpc / lpc
   * - PCB
     - pfet_01v8
     - BLB, PCB, VDD, VDD
     - wpc / lpc
   * - EQ
     - pfet_01v8
     - BL, PCB, BLB, VDD
     - weq / leq
   * - WEA
     - nfet_01v8
     - BL, WE, write_a, VSS
     - wwe / lwe
   * - WDA
     - nfet_01v8
     - write_a, DB, VSS, VSS
     - wwd / lwd
   * - WEB
     - nfet_01v8
     - BLB, WE, write_b, VSS
     - wwe / lwe
   * - WDB
     - nfet_01v8
     - write_b, D, VSS, VSS
     - wwd / lwd

The signed-off sizing gives the precharge pair and both write stacks 0.84/0.15 and EQ 0.42/0.15.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - run
   * - PCB
     - met1
     - horizontal, across the whole width
   * - WE
     - met1
     - horizontal, across the whole width
   * - D, DB
     - met2
     - vertical, from the lower edge to the gate contact of WDB and WDA
   * - BL, BLB
     - met2
     - vertical, the full height, on the cell's bit lines
   * - VDD
     - met2
     - vertical, the full height, over the n-tap
   * - VSS
     - met2
     - vertical, the full height, on both side edges, joined by a met1 rail

PCB and WE are shared by all the columns of an array, and they meet the next column's lines when two column circuits abut. D and DB arrive from below.

Layout
------

The column circuit is as wide as the cell and 3.75 um high at the signed-off sizing. Poly runs vertically, as in the cell. From the lower edge up it holds the D and DB contacts, the VSS rail with the p-tap between the two write stacks, the two n-diffusion strips of the write stacks, the WE line, the precharge pair in the n-well with the n-tap between them, the PCB line with its poly bar, and EQ along the upper edge. The layout is symmetric about the VDD line, apart from the PCB contact, which sits left of PCA only.

Each write stack is one strip with WEA or WEB next to the bit line and WDA or WDB next to VSS. Where wwe and wwd differ, the strip jogs between the two gates. The precharge devices take BL and BLB through met1 straps to the met2 lines, and EQ is joined to both bit lines in li.

Only the five met2 lines, the n-well and the p-implant of EQ reach the upper edge, and they lie over the same spans as the cell's own. The column circuit's VDD line and n-well belong to the periphery supply, so in the array a supply break separates the upper edge from row 0, where the cell supply begins ("16 x 16 array", section Supplies). The n-well keeps half of nwell.2a from both side edges, so that two column circuits abut, the second mirrored about the line between them, as the columns of the tile are. ``test_two_column_circuits_under_the_tile_across_the_supply_break_are_clean_in_magic`` in ``tests/test_layout.py`` places two column circuits under the 2x2 tile, the break's height apart, with either row of the tile at the bottom, and requires Magic to find no error.

The generator draws the kit's logic rules only, from ``aucell/layout/rules.py``. A sizing that does not fit the pitch is refused with a message that names the sizes, before any file is written.

Read
----

The column circuit is judged with the cells above it by the column bench ("Benches", section Column), which reads one cell on a pair of 16 rows. The bl_diff row of the specification asks for at least 100 mV of differential at the strobe, 2 ns after the word line's half point. The bench also prints the read delay ``read_delay_ps``, the time from the half point until the differential reaches 100 mV, which no row judges.

.. list-table::
   :header-rows: 1

   * - figure
     - row of the specification
     - signoff run at commit a75b9be
     - signoff run at commit 2ef09fb
   * - ``bl_diff_mv`` (mV)
     - bl_diff, at least 100
     - 1885.0 at fs_hot to 1899.2 at sf_hot
     - 1889.2 at fs_hot to 1906.9 at sf_hot
   * - ``read_delay_ps`` (ps)
     - none
     - 33.2 at sf_hot to 187.1 at ss_cold
     - 29.8 at sf_hot to 183.1 at ss_cold

Note that the differential exceeds VDD, which is 1.8 V at every corner. The rising PCB couples through the gate overlap of the precharge devices and lifts both floating bit lines above VDD, and the strobe comes so late that the low bit line has long reached VSS. The differential is therefore the whole swing at every corner, and it shows only that the read is complete. The read delay is the figure that shows the read's speed. The slowest read, at ss_cold, takes less than a tenth of the 2 ns before the strobe.

The first column comes from ``signoff run signoff/sram6t.toml`` in ``.ci/run`` on a clean clone at commit a75b9be, and "Benches", section Column, gives its figures at every corner. The second comes from ``signoff run signoff/sram6t.toml`` on a clean clone at commit 2ef09fb, where each cell has its side-B tap.
