Word-line level generator
=========================

The drawn driver sets its read word line by the ratio of MPU to MAS, and that level rises 126 mV from tt_cold to tt_hot, while the level that the least cell needs to read like the cell of CR = 2 hardly moves with temperature. So the assist falls short of the reference's criterion at eight corners (case assist_window in ``signoff/pending``). This note studies a generator that would replace the ratio, one block for each array, whose rail VWLH the drivers' pull-ups draw from. It is a study on schematics. The generator is not part of the signed-off array, for the reason in section Trial on the extracted array.

Circuit
-------

While RA is low, for a write or when the array is idle, the generator holds VWLH at VDD. While RA is high, for a read, it clamps VWLH at about two nfet thresholds, and the selected row's word line rises to that level less a small drop across MPU. Each driver's MPU draws from VWLH while its body stays on VDD.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain, gate, source, body
     - fingers
     - W / L (um)
   * - switch SW
     - pfet_01v8
     - VWLH, RA, VDD, VDD
     - 4
     - 0.63 / 0.15
   * - bias BIAS
     - pfet_01v8
     - VWLH, VSS, VDD, VDD
     - 1
     - 0.42 / 0.15
   * - upper diode DU
     - nfet_01v8
     - VWLH, VWLH, middle, VSS
     - 8
     - 0.84 / 0.15
   * - lower diode DL
     - nfet_01v8
     - middle, middle, tail, VSS
     - 8
     - 0.84 / 0.15
   * - enable EN
     - nfet_01v8
     - tail, RA, VSS, VSS
     - 2
     - 0.84 / 0.15

The sizes are ``aucell.sizing.GENERATOR``. The bias current flows only while RA is high, so the idle array draws leakage only. MAS stays in every driver and is 4.0 um long. With MPU drawing from a rail some 300 mV below VDD, MPU has little overdrive left, and a shorter MAS pulls the word line far below the rail in the cold. In the first sweep of this study, MAS 1.5 um long left the word line at 0.46 V at sf_cold.

Sizing
------

The level needed is the forced word line at which the least cell reads with the read SNM that the cell of CR = 2 has at full word line (Section III.B of the reference, and "Cell-ratio sweep", section Word line of equal read SNM). It runs from 1.432 V at sf_cold to 1.605 V at fs_cold and hardly moves with temperature. Two diode-connected nfets in series follow the nfet threshold over process, as the need does, and fall with temperature, so the binding corners are the cold ones where the nfet is slow, fs_cold and ss_cold. We set the bias at the least pfet width and took eight fingers a diode, so that the word line lies below the need at the binding corner by more than 3 sigma of mismatch. More fingers lower the level at every corner and cost read current at the hot ones.

``aucell sweep generator`` runs the study. Its deck holds the generator, the driver with MAS at 4.0 um and a row of 16 cells on schematics, with the kit's models at each corner, and it finds the level needed by the same bisection as the CR sweep. It then runs 40 mismatch samples, with the seeds 1 to 40, at the corner of the least margin. The table gives its run at commit 5b4e6dc, ``.venv/bin/aucell sweep generator --workers 6 --out build/sweep/generator``. The margin is the need less the word line, and the currents are those of the periphery supply. The last column is the word line at the column bench's strobe, 2 ns after SELB falls, with RA raised 2 ns before that.

.. csv-table:: Generator on schematics
   :header: corner, need (mV), V_WL (mV), margin (mV), VWLH (mV), read (uA), no row selected (uA), write WL (mV), WL at the strobe (mV)

   tt_cold, 1528.4, 1449.0, 79.4, 1525.3, 26.4, 19.1, 1800.0, 1448.7
   tt_room, 1537.6, 1439.2, 98.4, 1496.2, 29.2, 24.2, 1800.0, 1439.1
   tt_hot, 1547.0, 1411.5, 135.4, 1452.4, 33.6, 30.0, 1800.0, 1411.5
   ss_cold, 1545.6, 1485.5, 60.1, 1561.6, 19.9, 12.5, 1800.0, 1480.9
   ss_hot, 1562.0, 1442.1, 119.9, 1483.0, 25.9, 22.6, 1800.0, 1442.0
   ff_cold, 1494.0, 1405.5, 88.6, 1483.1, 35.4, 28.3, 1800.0, 1405.5
   ff_hot, 1494.2, 1380.8, 113.5, 1421.7, 42.9, 39.1, 1800.0, 1380.8
   sf_cold, 1432.3, 1223.5, 208.9, 1392.9, 28.3, 23.1, 1800.0, 1151.8
   sf_hot, 1469.2, 1265.7, 203.6, 1327.7, 36.6, 33.8, 1800.0, 1265.6
   fs_cold, 1605.0, 1564.4, 40.6, 1617.2, 21.6, 12.2, 1800.0, 1564.4
   fs_hot, 1600.1, 1523.5, 76.6, 1554.5, 27.8, 23.5, 1800.0, 1523.5

The idle current stayed below 0.11 uA at every corner, and a write takes the word line to VDD at every corner. The least margin is 40.6 mV, at fs_cold. The 40 samples there gave a mean of 1559.9 mV and a sigma of 6.2 mV, so the mean plus 3 sigma, 1578.5 mV, lies 26.4 mV below the need. The samples draw the kit's mismatch in every device of the generator, the driver and the cells. On schematics the generator thus meets the criterion at all eleven corners, with mismatch at the binding corner.

``tests/test_generator.py`` checks the study at tt_room with second simulations. The driver alone, with its pull-up source forced to the rail that the study printed, gives the study's word line within 1 mV. The cell read with the word line forced at the need gives the read SNM of the cell of CR = 2 at full word line within 1 mV, and at the study's level it reads at least 10 mV better, so that a margin of the wrong sense would be caught.

Trial on the extracted array
----------------------------

The generator was drawn, placed above the column of drivers and wired into the drivers, the array and every bench on the local branch ``wlgen-rail`` (commit cbfdda5), with MAS 4.0 um long in the committed sizing. The block was 8.130 um wide and 2.600 um high, 21.14 um2, and the array grew to 2848.3 um2. ``signoff run signoff/sram6t.toml`` on that tree passed drc, lvs and pex on all seven blocks, and the butterfly bench on the extracted cell, driver and generator gave the same V_WL as the study within 0.1 mV at every corner, with a read SNM of at least 401.6 mV (sf_hot).

The reads failed, though. The extracted word line of a row, with its 16 cells, its wiring and its driver, takes its whole charge from the generator's bias current, 12 to 28 uA in the cold in the study, of which MAS takes a part while the word line is still low. In the column bench, with RA high throughout, the word line at sf_cold stood at 505 mV 1 ns after SELB fell, 713 mV after 2 ns and 1138 mV after 6 ns, and at ss_cold it still moved 17.5 mV in the last nanosecond. The column bench therefore refused both runs as unsettled. In the pattern bench the word line's half point came so late at tt_room, ss_cold and fs_hot that the strobe fell after the select had ended, and the reader refused all three runs. In the study, on the schematic's lighter word line, the word line at the strobe lay within 5 mV of its static level at every corner but sf_cold, where it lay 72 mV below it.

A wider bias pfet raises the clamp level, and the diodes must then grow with it to keep the level. In our trial sweeps, a bias pfet twice as wide with three times the diode fingers left too little margin at fs_cold for the mismatch there. A decoupling capacitor on VWLH does not help by itself, since the bias must still replace the word line's charge. What is needed is a pull-up that gives a large current while the rail is below its level, such as a source follower on VWLH whose gate sits at a reference that follows the nfet threshold. A first sweep of such a follower, with three diodes in its reference, left the word line far too low because of the follower's body effect. A first trial of a regulated rail, with a five-transistor amplifier that compares VWLH with a reference clamp and drives a pfet pass device, sized by hand and on schematics, neither held the level over the corners nor settled the word line faster. Either needs a design of its own.
