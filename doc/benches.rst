Benches
=======

The benches measure the cell, the word-line driver and the array on extracted netlists, and signoff judges their figures against the specification. The butterfly, write, srrv, column, leakage, qcrit and pattern benches are built, and "Pattern bench" describes the last. Each of the others stands in ``signoff/pending`` with its reason. This note gives every bench and the rules that each one must keep. The rules come from the design review of the plan and from the second set of cases in the project's Design review note.

.. list-table::
   :header-rows: 1
   :widths: 12 53 35

   * - bench
     - circuit
     - figures
   * - butterfly
     - One cell and one driver, with Q and QB forced in turn through switches.
     - ``hold_snm_mv``, ``read_snm_mv``, ``wnm_mv``, ``v_wl_mv``
   * - write
     - One cell and one driver with RA low. BL is swept down, then WL is swept up.
     - ``write_trip_mv``, ``wlvm_mv``
   * - srrv
     - One cell and one driver, with the cell supply lowered by bisection in a Python ``command`` bench.
     - ``srrv_mv``
   * - column
     - 16 cells on one bit-line pair, one driver a row and the column circuit, with the selected cell read against 15 that hold the opposite value.
     - ``bl_diff_mv``, ``read_delay_ps``, ``v_wl_mv``
   * - leakage
     - One cell in hold, with BL and BLB at VDD.
     - ``hold_leak_pa`` and its parts
   * - qcrit
     - One cell in hold and a double-exponential current pulse, with bisection on the charge in a Python ``command`` bench.
     - ``qcrit_e_fc``, ``qcrit_h_fc``, ``qcrit_fc``
   * - pattern
     - The extracted 16x16 array, with 16 cycles of writes and reads on the corner words.
     - ``bit_errors``, ``least_read_mv``, ``slowest_read_ps``, ``least_stored_mv``
   * - droop
     - The extracted array and a digital aggressor of kit standard cells on a shared cell-supply path.
     - ``bit_errors``, ``droop_mv``

Start state
-----------

A symmetric cell has a metastable operating point at Q = QB, and ngspice's operating point lands on it unless it is told otherwise. Every DC bench therefore sets Q and QB with ``.nodeset``. Every transient bench sets every storage node with ``.ic`` and does not use ``uic``, because with rc extraction ``uic`` sets only one piece of a net that extraction has split.

Every bench prints the settled ``abs(Q - QB)`` as ``state_mv``. When ``state_mv`` is below VDD/2 the bench prints none of its other figures, so the run fails instead of passing on a balanced cell. Each bench has a unit case with its nodeset removed, and that case must show the figures withheld.

Butterfly
---------

The deck ``benches/butterfly.sp`` is rendered from ``templates/butterfly.sp.j2`` by ``aucell benches``, and signoff's rebuilt check holds it equal to a fresh render. It holds one cell and one driver on separate supplies for the cell and the periphery. The cell's supply is the parameter ``cell_supply``, which is VDD unless ``signoff sim ... --at cell_supply=V`` lowers it, and the bit lines and the periphery stay at VDD. One source is joined to Q or to QB by a voltage-controlled switch of 1 mOhm on and 1e15 Ohm off. The deck closes the switch on Q and sweeps the source, then opens it, closes the one on QB and sweeps again, so both halves of each butterfly come from the same instance and carry the same mismatch sample. The forced node is swept from 0.1 V below VSS to 0.1 V above VDD in 5 mV steps, so that both stable crossings lie inside both curves.

.. list-table::
   :header-rows: 1

   * - condition
     - SELB
     - RA
     - BL
     - BLB
     - word line
   * - hold
     - VDD
     - 0
     - VDD
     - VDD
     - VSS, from MPD
   * - read with assist
     - 0
     - VDD
     - VDD
     - VDD
     - the ratioed level of MPU against MAS
   * - write
     - 0
     - 0
     - 0
     - VDD
     - VDD, from MPU

The write condition sets BL at 0 for inverter A and BLB at VDD for inverter B, as "A 65-nm Reliable 6T CMOS SRAM Cell with Minimum Size Transistors", Section III.A sets them.

The deck writes the six curves with ``wrdata``, and ``aucell.snm`` reads them as the bench's ``post``. It takes each pair in the plane of QB and Q and measures the distance between the two curves along every line of slope 1, which is the 45-degree rotation of the usual method. The sign changes of that distance are the crossings of the curves, and a lobe lies between two neighbouring crossings. The largest square in a lobe has the largest distance in it as its side. The crossings alternate between stable points and saddles, and the stored states are the outermost stable point on each side of the diagonal. The SNM is the smaller of the two lobes next to the stored states, which are the first and the last lobe along the diagonal. A pair that does not keep both states by the srrv bench's own test (section SRRV) gives zero, so one function decides both rows. Any other stable point is a middle point, such as the third point near Q = QB of case D1 in "Design review". It holds no data, and its lobes do not count towards the SNM. The post script prints ``hold_middle_state`` and ``read_middle_state`` as 1 when the pair has a middle point and 0 when it has none, and ``hold_middle_lobe_mv`` and ``read_middle_lobe_mv`` as the largest lobe of a middle point, or 0. No row of the specification reads them. The output curve may rise or fall anywhere. Only a forced axis that does not increase, a value that is not finite, a pair that crosses an even number of times and so misses a stable point, or a missing, empty, truncated or non-numeric file is refused, and the post script then exits non-zero and prints no figure. A curve whose forced axis stops more than 1 mV short of either end of the deck's sweep, with the cell supply taken from ``SIGNOFF_CELL_SUPPLY`` where ``signoff sim --at cell_supply=V`` sets it and from ``SIGNOFF_VDD`` otherwise, is refused as well, even when both curves of a pair stop at the same line.

The write curves of a writable cell cross once, at the new state. Walking from that crossing along the longer side, the distance first widens over the new state's lobe, then narrows to a neck where the old state was, and may widen again beyond it. The WNM is the least distance after the first fall, the smallest square between the two curves of Section III.A of the reference. A pair with three crossings is a cell that cannot be written, and it gives zero. A distance that never falls, or that still falls at the end of the range, is refused.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``state_mv``
     - settled abs(Q - QB) of the hold operating point, both switches open
   * - ``hold_snm_mv``
     - smaller of the two lobes next to the stored states of the hold butterfly
   * - ``read_snm_mv``
     - the same for the read butterfly with assist
   * - ``wnm_mv``
     - WNM of the write curves
   * - ``hold_middle_state``, ``read_middle_state``
     - 1 when the butterfly has a stable point between the stored states, else 0, judged by no row
   * - ``hold_middle_lobe_mv``, ``read_middle_lobe_mv``
     - largest lobe of that middle point, 0 without one, judged by no row
   * - ``v_wl_mv``
     - word-line level of the read, from the operating point
   * - ``driver_read_ua``
     - current from the periphery supply during the read

The table gives the figures on the extracted cell and driver from ``signoff run signoff/sram6t.toml`` in ``.ci/run`` on a clean clone at commit a75b9be, in mV. The word-line level and the driver current at each corner are in "Word-line driver", section Corner table.

.. csv-table::
   :header: corner, hold SNM, read SNM, WNM

   tt_cold, 753, 438, 721
   tt_room, 724, 388, 705
   tt_hot, 675, 341, 679
   ss_cold, 782, 478, 733
   ss_hot, 708, 378, 688
   ff_cold, 717, 388, 704
   ff_hot, 633, 292, 664
   sf_cold, 649, 376, 647
   sf_hot, 630, 259, 639
   fs_cold, 771, 495, 752
   fs_hot, 677, 407, 669

Every row is met with room. The least hold SNM is 630 mV against the limit of 300 mV, and the least read SNM is 259 mV at sf_hot against 100 mV. In the same run the 40 mismatch samples of the read SNM gave a mean of 399.7 mV and a sigma of 37.5 mV at tt_cold, and 301.0 mV and 39.5 mV at tt_hot. The mean minus 3 sigma is 182.6 mV at tt_hot, against the limit of 1 mV.

Note that the read SNM is lowest at the hot corners, where the word line is higher than at any cold corner. No butterfly of the run has a middle point. At sf_cold the lowest level of the word line keeps the cell clear of the middle point that the full word line would give it there, which "Word-line driver", section Sizing describes.

The template ``templates/butterfly.sp.j2`` also renders a batch form for aucell's own runs, which signoff never sees. It loads the corner's model cards and the schematic made from the sizing once, and repeats the control block for every candidate sizing with ``alterparam`` and ``reset``. Each candidate writes its curves with the prefix ``candidate<N>_`` and reports ``state_mv``, ``v_wl_mv`` and ``driver_read_ua`` on one ``aucell candidate=N`` line. A candidate without a state reports ``state_mv`` alone and writes no curves, and ``aucell.butterfly.run`` then fails, naming the corner and the candidate. The margins come from the same functions of ``aucell.snm`` as signoff's. On ``design/sizing.toml`` at tt_room the batch form gives the figures of the signoff deck, which ``tests/test_batch_butterfly.py`` checks.

The figures below show the curves of the extracted cell and driver at tt_room and at sf_cold, as the bench wrote them in ``signoff run signoff/sram6t.toml`` on a clean clone at commit 2ef09fb. Curve A is Q against the forced QB, and curve B is QB against the forced Q, drawn mirrored into the same plane. The hold and read panels mark the largest square of each lobe, and the write panel marks the WNM square at the neck of the old state. A middle point's lobes would be drawn dashed, and neither picture has one. The squares come from the functions of ``aucell.snm`` that give the bench's figures, and ``tests/test_plot.py`` holds each drawn side equal to them. Each picture was made from that clone's run folders with ``.venv/bin/aucell plot butterfly --corner CORNER --folder RUN --out doc/butterfly_CORNER.png`` and a title, by the plot command of the landing that marks its pictures.

Note that the read butterfly at sf_cold is the bench's read with assist, and it has two lobes. The four lobes of case D1 in "Design review" appear only with the word line at VDD, which ``aucell sweep wordline`` runs.

.. figure:: butterfly_tt_room.png
   :alt: Hold, read and write butterflies at tt_room with their largest squares

   The butterfly bench at tt_room.

.. figure:: butterfly_sf_cold.png
   :alt: Hold, read and write butterflies at sf_cold with their largest squares

   The butterfly bench at sf_cold, read with assist.

Write
-----

The deck ``benches/write.sp`` is rendered from ``templates/write.sp.j2`` by ``aucell benches`` and held equal to a fresh render like the butterfly deck. It holds one cell and one driver. The cell starts with Q at 1, set by ``.nodeset``, and the bench takes ``state_mv`` from the hold operating point with the word line low. Two DC sweeps then write a 0 into Q.

.. list-table::
   :header-rows: 1

   * - sweep
     - SELB
     - RA
     - BL
     - BLB
     - word line
   * - write trip
     - 0
     - 0
     - VDD down to 0 in 1 mV steps
     - VDD
     - VDD, from MPU
   * - WLVM
     - VDD
     - 0
     - 0
     - VDD
     - forced through a switch, 0 up to VDD in 1 mV steps

A DC sweep starts each point from the solution of the one before, so it follows the stored state until that state disappears. The deck writes both sweeps with ``wrdata``, and ``aucell.write`` reads them as the bench's ``post``. The flip is the first swept level at which Q - QB has changed sign. The figure therefore lies within one step past the true flip, on the side of less margin. A sweep must start with Q - QB of at least VDD/2 and must stay flipped once it has flipped. A sweep in which the cell never flips gives no figure, because the end of a sweep is not a flip. A sweep that does not run all the way between VDD and 0 is refused, even when it has already flipped. ``write_trip_mv`` is the BL level of the flip, and ``wlvm_mv`` is VDD minus the word-line level of the flip.

The flip finder is checked against a second simulation. ``tests/cases/write/transient.sp`` writes the cell with the word line from the driver for 100 ns while BL is held at one level. At tt_room on the schematics, BL held 20 mV below the bench's write trip must flip the cell, and BL held 20 mV above it must not.

SRRV
----

SRRV is VDD minus the lowest cell supply at which the cell keeps both states during a read with assist. The bit lines and the periphery stay at VDD, and the word line comes from the driver with RA high. A symmetric cell loses its states through a pitchfork, so a DC sweep of the cell supply shows no jump. The bench therefore bisects the cell supply and runs the read butterfly at each step. Each step needs the extractor's answer before the next one, and a ``post`` script runs only once after the whole deck. srrv is therefore a signoff ``command`` bench, ``aucell.srrv``. It renders each step's deck from ``templates/srrv.sp.j2`` on ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and reads the curves with the functions of ``aucell.snm`` after each step, so no second extractor is written in control language.

The first run is at full supply. It takes ``state_mv`` from the hold operating point with the word line low, and then runs the read butterfly as the top of the bracket. Near the boundary abs(Q - QB) falls far below VDD/2 while the state still holds, so each later step is judged by its butterfly only. The bracket runs from 0.4 V to VDD. If the cell loses a state already at VDD, or keeps both at 0.4 V, the bench exits non-zero rather than print an edge value. Then 11 bisection steps halve the bracket to 0.68 mV. The bench prints ``state_mv`` and ``srrv_mv``. Any ngspice error, any missing or garbled curve file and any failed bracket make it exit non-zero with no figure. Note that every step sweeps the forced node to the same end as the first run, above the full VDD whatever its cell supply, and a step whose curves stop short of it is refused.

A step keeps both states when its read butterfly has a stable crossing on each side of the diagonal, one with Q above QB and one with Q below it. The crossings alternate between stable points and saddles, and the outer two are stable because the forced node runs from 0.1 V below VSS to 0.1 V above VDD. The forced node must reach above the cell supply, because the access device lifts the high node above a lowered supply. Note that a count of lobes would not serve here. Below about 1.4 V of cell supply the read butterfly gains a third stable point near Q = QB, as case D5 in "Design review" describes. Once the weaker state has gone, that point and the stronger state still make two lobes.

The method is checked by a transient retention run on a cell with a known offset, a 20 mV source in series with the gate of pull-down A. That cell exists in the batch form only. Its boundary is bisected like the bench's, and then a transient lowers its cell supply for 2 µs and restores it. With the supply 20 mV above the boundary, the cell must keep its weaker state (Q at 0), and 20 mV below it the cell must lose it. Both outcomes are judged by Q - QB at the end of the low phase and again 200 ns after the supply is restored. A symmetric cell cannot be used for this check, because below its pitchfork round-off decides which state it ends in.

Write and read margins
----------------------

The table gives the write trip and WLVM at every corner and SRRV at the tt corners, on the extracted cell and driver, from ``signoff run signoff/sram6t.toml -j 2`` on the work tree at commit bdd21d7, in mV.

.. csv-table::
   :header: corner, write trip, WLVM, SRRV

   tt_cold, 712, 694, 762.9
   tt_room, 705, 681, 715.0
   tt_hot, 693, 666, 685.0
   ss_cold, 661, 649,
   ss_hot, 636, 612,
   ff_cold, 759, 737,
   ff_hot, 743, 713,
   sf_cold, 866, 861,
   sf_hot, 854, 825,
   fs_cold, 564, 540,
   fs_hot, 546, 524,

The least write trip is 546 mV at fs_hot, against the limit of 200 mV. The write trip is lowest at the fs corners, where a slow access device works against a fast pull-up. In the same run the 40 mismatch samples of SRRV gave a mean of 705.5 mV and a sigma of 60.4 mV at tt_cold, and 617.3 mV and 69.1 mV at tt_hot. The mean minus 3 sigma is 409.9 mV at tt_hot, against the limit of 1 mV.

For context, the reference measured its 65 nm cell with CR = 1 and PR = 1 at a VDD of 1.2 V and room temperature ("A 65-nm Reliable 6T CMOS SRAM Cell with Minimum Size Transistors", Section VI). Its figures come from another process and supply, so they are not a target. The mismatch figures of this cell at tt_room are the mean and sigma of 40 samples from ``signoff sim signoff/sram6t.toml srrv --corner tt_room -j 2`` at commit f9b4856. tt_room has no mismatch row, so CI does not run them.

.. list-table::
   :header-rows: 1

   * - figure
     - 65 nm reference, measured, mean and sigma
     - this cell at tt_room
   * - WLVM
     - 405 and 42 mV
     - 681 mV
   * - SRRV, word line at VDD
     - 309.8 and 51.6 mV
     - 566.7 mV, without MAS, from the assist-removed fault's run
   * - SRRV, word line lowered
     - 451.4 and 47.8 mV, word line at 1.0 V
     - 715.0 mV nominal, and 656.5 and 61.2 mV with mismatch, word line from the driver

Column
------

The column bench reads one cell on a bit-line pair of 16 rows, and its word line carries a cell in each of the 16 columns, as in the array. The deck ``benches/column.sp`` is rendered from ``templates/column.sp.j2`` by ``aucell benches``, and signoff's rebuilt check holds it equal to a fresh render. Every row has its own extracted cell and driver on the pair, and the extracted column circuit sits at its foot. The selected cell, row 0, holds Q at 0 and the 15 others hold Q at 1, so their access devices leak into the bit line that must stay high. Every storage node is set by ``.ic`` without ``uic``.

The other 15 cells of row 0 are extracted cells on the same word line, and each of them holds Q at 0 as well. Their bit lines belong to other columns, so each of them sits on a pair of its own with an extracted column circuit of its own on the shared PCB, WE, D and DB. These pairs are precharged and equalised with the read pair and float for the read. We did not hold them at the periphery supply, because a held pair keeps each access device in saturation and leaves out the fall of the other bit lines, which couples into the word line through the access devices. Each of these pairs carries its one cell and not the 15 other rows of its column, so it falls faster than in the array. To see what that costs, we ran the deck once with those 240 cells added on word lines 1 to 15, with the extracted netlists from ``signoff extract`` and the code of commit a75b9be. That deck was built for this one check and is not committed, so the figures cannot be repeated from the repository. The read delay was then 181.3 ps at ss_cold and 96.9 ps at sf_cold, against 187.1 and 101.7 ps from the bench, and the half point moved by less than 2 ps. The bench therefore errs by about 5 ps on the slow side, and it runs more than ten times faster.

Note that the word line of the bench is one node. The wiring of the word line along the row cannot be had until the array is drawn, so its resistance and capacitance are left out, and a cell far from the driver will read later in the array than here.

PCB and SELB come from inverters of kit devices on the periphery supply, and the sources of the deck drive only the inputs of these inverters with edges of 50 ps. The precharge inverter is sized for the precharge and equaliser gates of all 16 columns, because PCB is shared by all the columns of an array ("Column circuit") and the bench carries 16 column circuits on it. Its input gates are 9 um wide against 33.6 um of precharge and equaliser gates, the usual fan-out of about 4. The select inverter drives the SELB gates of one driver, 1.68 um wide. It is the least inverter with its pfet twice as wide as its nfet. Each finger is an instance of its own, and no device has ``m=``.

.. list-table::
   :header-rows: 1

   * - inverter
     - drives
     - pfet
     - nfet
   * - precharge_inverter
     - PCB of 16 column circuits
     - 4 x 1.5/0.15
     - 2 x 1.5/0.15
   * - select_inverter
     - SELB of the row 0 driver
     - 0.84/0.15
     - 0.42/0.15

The sizes are held in ``aucell.spice.BENCHES["column"]``.

.. list-table::
   :header-rows: 1

   * - time
     - event
   * - 0 to 2 ns
     - PCB is low, and every column circuit precharges and equalises its pair.
   * - 2 ns
     - The input of the precharge inverter falls in 50 ps. PCB rises, in 132 ps from 10 to 90% at ss_cold, and the pairs float.
   * - 3 ns
     - The input of the select inverter rises in 50 ps, and SELB of row 0 falls. RA is high on every row, and the other 15 drivers hold their word lines at VSS.
   * - 9 ns
     - end of the run

WE, D and DB stay at VSS, so the write stacks are off and load the pairs with their junctions and their gate overlap only. This is case S2 in "Design review". The periphery, with the drivers, the inverters and the column circuits, has its own supply, as in the other benches.

The transient goes to ``aucell.column``, the bench's ``post`` script. It takes the word line's read level as its value at the end of the run, and it fails when the word line still moves more than 5 mV over the last nanosecond. The half point is when the word line first rises through half of that level after 3 ns. The strobe is 2 ns after the half point, and it must lie inside the run. A transient that stops short of the end of the run is refused, even when it already holds the strobe. The bench prints six figures.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``state_mv``
     - the least margin of the pattern at 3 ns, abs(Q - QB) of the selected cell, Q - QB of every other cell of the read column taken with the sign of the opposite value, and Q - QB of every other cell of row 0 taken with the sign of the same value
   * - ``v_wl_mv``
     - the word line's settled read level
   * - ``bl_diff_mv``
     - the differential at the strobe, positive for the value that the selected cell holds
   * - ``bl_offset_mv``
     - the differential at the half point, with the same sign
   * - ``bl_diff_from_offset_mv``
     - ``bl_diff_mv`` minus ``bl_offset_mv``
   * - ``read_delay_ps``
     - the time from the half point until the differential reaches 100 mV

The bl_diff row judges ``bl_diff_mv``, the actual differential at the strobe, as the specification defines it. ``bl_offset_mv`` and ``bl_diff_from_offset_mv`` are judged by no row. The rising PCB couples through the gate overlap of the precharge devices and lifts both floating bit lines, BL by about 7 mV more than BLB, so the read can start against itself. Subtracting that offset would give the lost millivolts back and ease the row, so it is never used for the row. Note that at the hot and fast corners the access device already conducts before the half point, so there the offset also holds the start of the read. ``read_delay_ps`` is measured on the actual differential as well.

When ``state_mv`` is below VDD/2, also where only one other cell has taken the wrong value, the script prints nothing and exits non-zero. A word line that never rises, or that is already above half its level at 3 ns, fails in the same way. A read that never reaches 100 mV still prints its ``bl_diff_mv`` and the offset figures and leaves out ``read_delay_ps`` with a message. That measure is used by no other figure and is listed in the bench's ``may_fail`` (case B4), so a slow read cannot void the bl_diff row at every corner.

The table gives the figures on the extracted blocks from ``signoff run signoff/sram6t.toml`` in ``.ci/run`` on a clean clone at commit a75b9be, in mV and ps. ``signoff sim signoff/sram6t.toml column --samples 0`` gives the same figures. ``state_mv`` was 1799.9 mV at fs_hot and 1800.0 mV at every other corner.

.. csv-table::
   :header: corner, v_wl_mv, bl_diff_mv, bl_offset_mv, bl_diff_from_offset_mv, read_delay_ps

   tt_cold, 1532.7, 1891.4, -7.0, 1898.4, 113.3
   tt_room, 1603.6, 1896.2, -1.4, 1897.7, 82.1
   tt_hot, 1658.6, 1896.6, 7.3, 1889.3, 63.7
   ss_cold, 1514.9, 1886.5, -8.4, 1894.9, 187.1
   ss_hot, 1660.9, 1895.3, -0.6, 1895.9, 98.2
   ff_cold, 1545.4, 1896.2, -1.8, 1897.9, 68.4
   ff_hot, 1658.0, 1891.0, 21.0, 1869.9, 38.8
   sf_cold, 1430.2, 1888.5, 2.9, 1885.6, 101.7
   sf_hot, 1627.6, 1899.2, 41.3, 1858.0, 33.2
   fs_cold, 1592.1, 1893.9, -8.5, 1902.3, 124.9
   fs_hot, 1681.3, 1885.0, -3.6, 1888.6, 88.4

The bl_diff row is met at every corner. At the strobe the low bit line has long reached VSS at every corner, so ``bl_diff_mv`` is the whole swing. It exceeds VDD because PCB lifts both bit lines by 71 to 90 mV before the read. The figures are therefore a weak guide to the read's strength, and the read delay is the better one. The read is slowest at ss_cold.

The 16 cells slow the word line. Its rise from 10 to 90% of its level takes from 380 ps at ff_hot to 876 ps at sf_cold, and its half point comes 188 to 318 ps after 3 ns. The latest strobe is therefore at 5.32 ns, well inside the run of 9 ns, and the word line moves less than 25 uV over the last nanosecond at every corner, so the stop time of 9 ns stands.

A hand check of the differential at the strobe as I t / C cannot work on a saturated read (case B3). ``test_the_read_slope_agrees_with_the_read_current_over_the_bit_line_capacitance`` in ``tests/test_column.py`` therefore extracts the cell, the driver and the column circuit with ``signoff extract`` and runs the bench at tt_room. It takes the mean slope of the differential between 100 and 300 mV. The read current comes from an ``.op`` of one extracted cell with the word line and BL at their levels halfway through that window (``tests/cases/column/read_current.sp``). The word line is still rising through the window, so its settled level would overstate the current by more than a factor of 2. The bit-line capacitance comes from a small-signal run of the same column at that BL level, with precharge off and every row deselected. The slope must lie within 15% of the current over the capacitance. With the code of commit a75b9be the capacitance is 14.06 fF, the current 36.8 uA with the word line at 1.137 V and BL at 1.694 V, and their ratio 2.62 V/ns. The bench's slope is 2.58 V/ns, 0.987 of it.

Mismatch of the read
^^^^^^^^^^^^^^^^^^^^

Mismatch in MPU and MAS moves the word line of a whole row, and a high access threshold in the selected cell cuts its current. signoff's mismatch rows run at the typical corners only, so ``aucell mc column`` runs the column bench with mismatch at ss_cold and sf_cold through ``signoff sim``, every device of the extracted cells, drivers and column circuits and of the two inverters included. It takes 40 samples at each corner with signoff's fixed seeds, and it prints the mean, the sigma and the mean minus 3 sigma of ``bl_diff_mv``. It exits non-zero when the mean minus 3 sigma is below 100 mV at either corner or when any sample lacks its figure. A sample below 100 mV makes ``signoff sim`` exit with 1, and the command still reads every sample by its figure and prints the corner's tail. ``make test`` runs it as ``make mc-column``, so CI fails if it misses.

Because ``bl_diff_mv`` is the whole swing long before the strobe, the command also prints the mean, the sigma and the mean plus 3 sigma of ``read_delay_ps`` from the same samples, and the margin from the mean plus 3 sigma to the strobe, 2000 ps after the half point. Both sets of statistics come from ``aucell.mismatch.statistics``. The read delay is a figure of the project and no row of the specification, so it does not change the exit status. A sample whose post script left out ``read_delay_ps`` is counted. The slowest reads are the ones left out, so the command then gives no read-delay statistics for that corner and prints how many samples never reached 100 mV instead. A sample whose log lacks ``read_delay_ps`` without the post script's message, or prints it twice or garbled, stops the command with an error.

The table gives its figures from ``.venv/bin/aucell mc column``, which runs ``--corners ss_cold,sf_cold --samples 40``, in ``.ci/run`` on a clean clone at commit a75b9be. Every sample gave its read delay.

.. csv-table::
   :header: corner, bl_diff_mv mean, sigma, mean minus 3 sigma, read_delay_ps mean, sigma, mean plus 3 sigma, margin to the strobe

   ss_cold, 1886.4, 0.3, 1885.3, 196.1, 42.3, 322.8, 1677.2
   sf_cold, 1888.4, 0.4, 1887.2, 111.3, 43.5, 241.7, 1758.3

The sigma of the differential is small because the differential at the strobe is the whole swing in every sample. The spread of the read delay follows the offset at the half point, which holds both the uneven lift of the pair and, at sf_cold, the start of the read. In the samples at sf_cold the offset ran from -9.3 to 30.3 mV and the read delay from 270 to 52 ps, the longest delay with the most negative offset.

Hold leakage
------------

The leakage bench ``benches/leakage.sp``, rendered from ``templates/leakage.sp.j2``, holds one cell with its word line at VSS, Q at VDD and both bit lines at VDD. The start state is set by ``.nodeset``. An operating point of the free cell gives ``state_mv`` and ``hold_leak_pa``, the current drawn from the cell supply and both bit lines. Below VDD/2 the bench prints neither, and the run fails.

Then two switches of 1 Ohm on and 1e15 Ohm off hold Q at VDD and QB at VSS from sources, and a second operating point splits the current into the part of each off device. With both storage nodes held, each source feeds one device only.

.. list-table::
   :header-rows: 1

   * - figure
     - device
     - drawn from
   * - ``pub_pa``
     - pull-up B, off, with QB at VSS
     - the cell supply
   * - ``pda_pa``
     - pull-down A, off, with Q at VDD
     - the source on Q
   * - ``pga_pa``
     - access device A, whose drain and source are both at VDD
     - BL
   * - ``pgb_pa``
     - access device B, off, with QB at VSS
     - BLB

ngspice places its gmin across every junction, and its default of 1e-12 S adds 1.8 pA a junction at VDD, more than the channel currents at the cold corners (case D4). The bench therefore sets ``gmin`` to 1e-18 S, which leaves 1.8 aA a junction. ``test_the_default_gmin_would_swamp_the_cold_leakage`` in ``tests/test_leakage.py`` shows the difference at tt_cold. Note that the parts include each device's drain junction and its gate-induced drain leakage, which the kit's models carry, and not its channel current only. ``test_each_part_is_its_device`` holds PUB's and PGB's parts within 1% of the sums of their BSIM4 ``id``, ``igidl`` and ``ibd`` at tt_hot, and ``test_the_leakage_sum_equals_its_parts`` holds the parts within 0.1% of the total.

The table gives the figures on the extracted cell from ``signoff sim signoff/sram6t.toml leakage --samples 0`` at commit 404c24f, in pA. ``state_mv`` was 1800.0 mV at each corner.

.. csv-table::
   :header: corner, hold_leak_pa, pub_pa, pda_pa, pga_pa, pgb_pa

   tt_cold, 1.167, 1.167, 0.0002, 0.000002, 0.00005
   tt_room, 14.59, 14.51, 0.036, 0.0006, 0.036
   tt_hot, 2842, 2804, 14.7, 7.0, 16.7

The off pull-up carries nearly all of it at every corner. On the schematic at tt_cold, 1.15 pA of PUB's 1.18 pA is its gate-induced drain leakage and 17 fA its channel. The row hold_leakage is a stretch row, so these figures gate nothing.

Critical charge
---------------

The critical charge is the least charge that flips the cell in hold when a particle strike deposits it at one storage node. "A 65-nm Reliable 6T CMOS SRAM Cell with Minimum Size Transistors", Section III.C, gives it for two upset mechanisms (Eqs. 1 to 3), and the bench finds both. The cell holds Q at 1, its word line is held at 0 by a source, and both bit lines and the cell supply are at VDD. Q and QB are set by ``.ic`` without ``uic``.

A double-exponential current pulse starts 200 ps into the run, when the cell has settled. It is the ngspice ``exp`` source with a rise time constant of 10 ps and a fall time constant of 100 ps, both starting at the same time, so its charge is the amplitude times 90 ps. For Qcrit,e the pulse draws current out of Q, the node that holds 1, as electrons collected at the drain of an off nfet would. For Qcrit,h it drives current into QB, the node that holds 0, as holes collected at the drain of an off pfet would. Each mechanism therefore has its own node and its own run. A pulse into the node at 1 only pushes that node toward the supply and never flips the cell, which is case R7 in "Design review". The cell has flipped when Q - QB has changed sign at the end of the run, 2 ns after the pulse starts.

Each step needs the outcome of the one before, so qcrit is a signoff ``command`` bench, ``aucell.qcrit``, like srrv. It renders each step's deck from ``templates/qcrit.sp.j2`` on ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The bisection works on the logarithm of the charge between 0.1 fC and 100 fC. The top charge must flip the cell and the bottom charge must not, or the bench exits non-zero with a message that names the mechanism and the charge. Ten steps then narrow the bracket to a ratio of 1000^(1/1024), about 0.7%, and the figure is the lowest charge found to flip the cell. It lies at most 0.7% above the true critical charge.

Every step prints ``state_mv``, abs(Q - QB) one rise time before the pulse. A step whose ``state_mv`` is below VDD/2 prints no end state, so a deck that lost its start state gives nothing to judge. The bench exits non-zero with no figure on such a step, on an end state within VDD/2 of zero, on any ngspice error and on a value that is missing, printed twice or not a number. A transient that stops before the end of the run leaves the end state unmeasured, and ngspice's failed measure voids the step.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``qcrit_e_fc``
     - charge of the pulse out of Q that flips the cell
   * - ``qcrit_h_fc``
     - charge of the pulse into QB that flips the cell
   * - ``qcrit_fc``
     - the smaller of the two
   * - ``state_mv``
     - the least abs(Q - QB) before the pulse over the 24 runs

The table gives the figures on the extracted cell from ``signoff sim signoff/sram6t.toml qcrit --samples 0`` at commit f49784f, in fC. ``state_mv`` was 1799.9 mV at fs_hot and 1800.0 mV at every other corner.

.. csv-table::
   :header: corner, Qcrit e, Qcrit h, Qcrit

   tt_cold, 13.4, 31.8, 13.4
   tt_room, 13.4, 28.3, 13.4
   tt_hot, 13.7, 24.9, 13.7
   ss_cold, 12.5, 27.6, 12.5
   ss_hot, 12.4, 21.3, 12.4
   ff_cold, 14.5, 35.6, 14.5
   ff_hot, 15.2, 28.1, 15.2
   sf_cold, 11.5, 34.2, 11.5
   sf_hot, 12.6, 26.5, 12.6
   fs_cold, 14.9, 28.9, 14.9
   fs_hot, 14.2, 23.0, 14.2

Qcrit,e is the smaller at every corner. Q is restored by the pull-up, a minimum pfet, while QB is restored by the stronger pull-down, and the trip point lies below VDD/2, so Q must fall further than QB must rise. Qcrit,e is lowest at sf_cold, where the slow pfet restores Q and the fast nfet lowers the trip point. Qcrit,h falls with temperature at every process as the nfet weakens, and is lowest at ss_hot. The row qcrit is a stretch row, so these figures gate nothing.

The reference reports the critical charge only as a relative figure. From electrical simulation, its conventional cell (Fig. 2 draws it at CR = 2) has a 30% higher Qcrit than its cell with minimum size transistors, and Fig. 9 shows the trend over CR. It prints no charge for its 65 nm cell, so none is given here.

The bench is checked against a hand figure of Qcrit,e at tt_room on the schematic. The charge that discharges Q alone, C_node (VDD - V_trip), is 1.52 fC, with C_node = 1.57 fF from a small-signal AC run of Q in the stored state and V_trip = 0.831 V from a ``.dc`` of the inverter that Q drives. That is about seven times too little, because the pulse is long against the node's time constant (C_node over the pull-up's 110 µS, about 14 ps), so the pull-up returns most of the charge while the pulse lasts. The hand figure therefore takes the restoring current as constant at the peak of the cell's N-curve, 57.5 µA, the most that the cell drives back into Q before Q reaches V_trip. The pulse flips the cell when the charge that it delivers beyond that current reaches C_node (VDD - V_trip), which gives 11.88 fC. This overstates the restoring current while Q is still near VDD, where the pull-up works in its linear region, so the bench should lie at or below it. A pulse whose peak, 0.697 of its amplitude, stays below the N-curve's peak cannot flip the cell at all, which puts a floor of 7.43 fC under the bench. ``test_qcrit_e_at_tt_room_lies_in_the_hand_band`` in ``tests/test_qcrit.py`` requires the bench between that floor and 1.1 times the hand figure (the 10% is for the capacitance, which is taken in the stored state only). That band, 7.43 to 13.06 fC, is narrower than a factor of 2, so a bench that doubled or halved the charge would fall outside it. The bench gives 11.16 fC, 0.94 of the hand figure. The figures come from ``tests/cases/qcrit/node.sp`` and the batch form of the bench, as that test runs them at commit f49784f.

Pattern
-------

A read bit is right when the differential at the strobe has the expected sign and at least 100 mV. Every cell is compared with the data it must hold at the end of each cycle. The strobe is at the same point as in the column bench, so the two benches judge the same instant of the read. "Pattern bench" gives the deck, its cycles and its results.

Droop
-----

The aggressor drives a load from kit standard cells, fed through the same supply resistance as VDDC, and fires at the read. The bench reports the droop depth at the cell supply as ``droop_mv``, and counts wrong read bits and cells that flipped anywhere in the array as ``bit_errors``.

The droop must fall within the read. The depth is therefore measured only between the selected word line's 50% point and the read strobe, and the aggressor is timed so that its droop falls in that window. Without the window, a droop that comes and goes before the word line reaches its 50% point would pass the depth row while the read itself takes place at full supply. The strobe is at the same point as in the column and pattern benches.
