Peer bitcell
============

The kit's SRAM macros under PDK_ROOT (``sky130A/libs.ref/sky130_sram_macros``) are built from the bitcell ``sky130_fd_bd_sram__openram_dp_cell``. ``aucell peer`` runs that cell through the same benches as ours at every corner and sets the two side by side. The comparison is a study only. It is never part of signoff and gates nothing.

The peer
--------

The peer is a dual-port cell. Each side has two pull-downs in parallel and one access device a port, so its cell ratio is 2 and its pull-up ratio 0.67 by width. It uses the kit's SRAM models ``sky130_fd_pr__special_nfet_latch`` and ``sky130_fd_pr__special_pfet_latch``, and six dummy devices at its edges.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W/L (um)
     - model
   * - X1, X2 and X5, X6
     - pull-downs, two a side
     - 0.21/0.15
     - special_nfet_latch
   * - X3, X7
     - access devices of port 0
     - 0.21/0.15
     - special_nfet_latch
   * - X0, X4
     - access devices of port 1
     - 0.21/0.15
     - special_nfet_latch
   * - X8, X9
     - pull-ups
     - 0.14/0.15
     - special_pfet_latch
   * - X10, X11, X14, X15
     - dummies on BL1 and BR1, gate and source at GND
     - 0.21/0.08
     - special_nfet_latch
   * - X12, X13
     - drain-only dummies on QB and Q, gates on WL1 and WL0
     - 0.14/0.08
     - special_pfet_latch

``aucell.peer`` reads the subcircuit at run time from the macro netlist ``sky130_sram_1kbyte_1rw1r_32x256_8.spice`` under PDK_ROOT. Two of the kit's other three macro netlists hold the same subcircuit. The third, ``sram_1rw1r_32_256_8_sky130.spice``, holds an older form with 14 devices, whose drain-only pfets use ``special_pfet_pass``. No file of the peer is copied into the project. The reader refuses a kit root without the macros, a missing netlist, a netlist without the subcircuit, a subcircuit without its end, and any line inside it that is not a transistor with four nets, a model, W and L. A multiplier other than 1 is refused too, since the rendering keeps W and L alone.

The area is the peer's FIXED_BBOX in ``sky130_fd_bd_sram__openram_dp_cell.mag``, read at run time. Its box of 624 by 395 is in the file's units, which are 10 nm times the ratio of its ``magscale 1 2`` line, so the cell is 3.120 um by 1.975 um, or 6.162 um2. The boundary layer of the cell in the macro's GDS gives the same box.

Note that the peer is drawn under the kit's SRAM special rules, which allow its 0.21 um and 0.14 um widths and its tighter spacings. Our cell uses the standard rules only, whose difftap.2 holds every width at 0.42 um or more. The peer's area also holds its second port.

How it is run
-------------

The peer is rendered as a subcircuit with our cell's name and ports, so that every template takes it unchanged. Its second port idles with WL1 low and both of its bit lines at VDD.

.. list-table::
   :header-rows: 1

   * - net of the peer
     - net of the benches
   * - BL0, BR0, WL0
     - BL, BLB, WL
   * - Q, Q_bar
     - Q, QB
   * - VDD, GND
     - the cell supply and VSS
   * - WL1
     - VSS
   * - BL1, BR1
     - a source of their own at the periphery VDD, whose current the leakage bench adds to the hold leakage

Both cells then run as schematics in the batch form of our templates, one ngspice run folder a cell and corner, with the word-line driver and the column circuit of ``design/sizing.toml``. The word line draws no current in DC, so our driver gives the same V_WL to both cells at each corner. Each figure comes from the bench that the "Cell-ratio sweep" note names for it in section Sweep, and Qcrit,e and Qcrit,h from the qcrit bench's bisection in its batch form. The worst corner of a figure is the one with its least value, but for the hold leakage, where it is the one with the greatest.

Three things differ from our signed-off figures and hold for both cells alike.

* Neither schematic gives drain areas or perimeters, so junction capacitance and junction leakage are left out of both. Our signed-off figures come from the extracted cell ("Benches") and differ, most of all in Qcrit.
* The latch models are BSIM3, which gives a junction a saturation current of at least 1e-14 A when the netlist gives no area. The srrv bench forces a node up to 1.5 V above the lowered cell supply, and the peer's pull-up drain then carries about 4 A, which drops 4 mV across the bench's 1 mOhm forcing switch and leaves the forced axis short of its end. The study's SRRV steps therefore close the forcing switches with 1 uOhm, for both cells.
* The write extractor counts a flip back only where the cell holds its stored 1 again. At sf_cold the peer's bit-line sweep lands for one step on the unstable middle point just after its flip, with Q 0.30 V above QB, which the extractor used to refuse.

Models
------

Both latch models load from the kit's combined model library at all eleven corners. Each section of that library includes the kit's legacy discrete models, among them the model files of ``special_nfet_latch`` and ``special_pfet_latch`` and their corner parameters. Every device of the peer loads as the netlist gives it, and no device is substituted. ngspice warns twice for each device that Pd and Ps are 0, less than W, because the netlist gives no perimeters. These warnings are left as they are.

Results
-------

The tables come from ``make peer``, which ran ``aucell peer --workers 8 --out build/peer`` at commit c4cb99d in 79 s on this machine's 8 cores. The command prints them as they stand here. A figure given as "at least" is a lower bound, where the cell kept both states even with its supply at 0 V, and "not found" marks a WNM whose write curves have no neck (below).

.. list-table::
   :header-rows: 1

   * - figure
     - ours at tt_room
     - peer at tt_room
     - ours at its worst corner
     - peer at its worst corner
   * - hold SNM (mV)
     - 723.8
     - 665.8
     - 629.6 at sf_hot
     - 482.2 at sf_hot
   * - read SNM at full word line (mV)
     - 303.4
     - 356.9
     - 189.7 at sf_hot
     - 199.2 at sf_hot
   * - read SNM at our V_WL (mV)
     - 388.2
     - 412.1
     - 258.6 at sf_hot
     - 237.1 at sf_hot
   * - WNM (mV)
     - 705.2
     - 668.7
     - 639.2 at sf_hot
     - 631.7 at ff_cold
   * - write trip (mV)
     - 705.0
     - 793.0
     - 546.0 at fs_hot
     - 535.0 at fs_hot
   * - SRRV at full word line (mV)
     - 566.7
     - 1544.2
     - 419.7 at sf_cold
     - 554.4 at ss_cold
   * - SRRV at our V_WL (mV)
     - 715.0
     - 1483.6
     - 563.3 at sf_hot
     - 655.6 at ss_cold
   * - hold leakage (pA)
     - 14.6
     - 0.738
     - 20000 at fs_hot
     - 3070 at sf_hot
   * - Qcrit,e (fC)
     - 11.16
     - 5.00
     - 9.24 at sf_cold
     - 3.57 at ss_hot
   * - Qcrit,h (fC)
     - 26.30
     - 27.02
     - 19.15 at ss_hot
     - 16.40 at fs_hot
   * - cell area (um2)
     - 7.277
     - 6.162
     -
     -

.. figure:: peer_butterflies.png
   :alt: Hold and read butterflies of our cell and of the peer at tt_room, with the largest square of each lobe

   The butterflies at tt_room come from the curves of ``aucell peer --corners tt_room --workers 1``, which ``make doc-pictures`` ran at commit bbf729e.

Where the peer is better
^^^^^^^^^^^^^^^^^^^^^^^^

The peer leaks far less. Its hold leakage is 0.738 pA at tt_room against our 14.6 pA, and 3070 pA at its worst corner against our 20000 pA. Its cell is 15% smaller, 6.162 um2 against 7.277 um2, although it holds a second port. Our cell has since grown to 7.626 um2 with the p-tap of side B ("Bitcell layout", section Taps), which makes the peer 19% smaller. Both advantages come from the kit's SRAM models and special rules, which our cell does not use.

The peer also reads better at full word line, 356.9 mV against 303.4 mV at tt_room and 199.2 mV against 189.7 mV at the worst corner, because its two pull-downs give it a cell ratio of 2 where ours is 1. With our driver's V_WL it reads better at tt_room, 412.1 mV against 388.2 mV, but not at the worst corner. Its SRRV is far higher at most corners. Its access devices and paired pull-downs hold a state from the bit lines without the pull-ups while the word line is high, as the "Cell-ratio sweep" note found for the larger ratios, and at ff_hot and sf_hot it keeps both states down to a supply of 0 V. Its least SRRV, 554.4 mV at ss_cold, is still above our 419.7 mV at sf_cold. Its weak pull-ups let it write at a higher bit-line level at every corner but fs_cold and fs_hot.

Where ours is better
^^^^^^^^^^^^^^^^^^^^

Our cell holds better. Its hold SNM is 723.8 mV against 665.8 mV at tt_room, and 629.6 mV against 482.2 mV at the worst corner, sf_hot for both. Its Qcrit,e is two to three times the peer's at every corner, 11.16 fC against 5.00 fC at tt_room and 9.24 fC against 3.57 fC at the worst corners. The electron pulse pulls down the node at 1, which the pull-up restores, and our pull-up is three times as wide. Qcrit,h, whose node at 0 the pull-downs restore, is close for both, since the peer's two pull-downs together are as wide as ours. Our read SNM with assist is the higher one at the worst corner, 258.6 mV against 237.1 mV at sf_hot. Our WNM is higher at tt_room, 705.2 mV against 668.7 mV.

WNM where the write has no neck
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At ff_hot, sf_cold and sf_hot the peer's pull-up is so weak against its access device that the write leaves the old state no neck inside the sweep. The gap between the two write curves widens all the way to the end of the range, and the extractor has no WNM to give. The write is then strong, and the peer's write trip at those corners is its highest. The tables give the peer's worst WNM over the eight corners that give one.

Every corner
^^^^^^^^^^^^

The first table gives our cell at every corner, and the second the peer.

.. list-table::
   :header-rows: 1

   * - corner
     - V_WL (mV)
     - hold SNM (mV)
     - read SNM at full word line (mV)
     - read SNM at our V_WL (mV)
     - WNM (mV)
     - write trip (mV)
     - SRRV at full word line (mV)
     - SRRV at our V_WL (mV)
     - hold leakage (pA)
     - Qcrit,e (fC)
     - Qcrit,h (fC)
   * - tt_cold
     - 1532.7
     - 753.0
     - 320.6
     - 437.5
     - 720.7
     - 712.0
     - 558.5
     - 762.9
     - 1.22
     - 11.02
     - 29.89
   * - tt_room
     - 1603.6
     - 723.8
     - 303.4
     - 388.2
     - 705.2
     - 705.0
     - 566.7
     - 715.0
     - 14.6
     - 11.16
     - 26.30
   * - tt_hot
     - 1658.7
     - 674.7
     - 281.0
     - 340.8
     - 678.9
     - 693.0
     - 572.2
     - 685.0
     - 2820
     - 11.47
     - 22.82
   * - ss_cold
     - 1515.0
     - 782.0
     - 351.8
     - 478.4
     - 733.3
     - 661.0
     - 592.7
     - 816.2
     - 2.34
     - 10.23
     - 25.77
   * - ss_hot
     - 1661.0
     - 707.9
     - 317.6
     - 377.8
     - 687.7
     - 636.0
     - 610.4
     - 718.5
     - 473
     - 10.09
     - 19.15
   * - ff_cold
     - 1545.4
     - 717.5
     - 279.1
     - 387.6
     - 704.2
     - 759.0
     - 525.0
     - 717.1
     - 1.33
     - 12.44
     - 33.53
   * - ff_hot
     - 1658.2
     - 633.3
     - 234.0
     - 291.9
     - 664.1
     - 743.0
     - 516.8
     - 638.5
     - 13600
     - 13.13
     - 25.95
   * - sf_cold
     - 1430.2
     - 649.0
     - 230.7
     - 376.0
     - 646.7
     - 866.0
     - 419.7
     - 702.1
     - 1.21
     - 9.24
     - 32.63
   * - sf_hot
     - 1627.7
     - 629.6
     - 189.7
     - 258.6
     - 639.2
     - 854.0
     - 420.4
     - 563.3
     - 405
     - 10.44
     - 24.42
   * - fs_cold
     - 1592.1
     - 771.1
     - 400.5
     - 495.2
     - 752.3
     - 564.0
     - 687.7
     - 846.3
     - 3.87
     - 12.44
     - 26.84
   * - fs_hot
     - 1681.4
     - 676.9
     - 357.3
     - 407.0
     - 668.6
     - 546.0
     - 709.6
     - 802.5
     - 20000
     - 12.11
     - 20.77

.. list-table::
   :header-rows: 1

   * - corner
     - V_WL (mV)
     - hold SNM (mV)
     - read SNM at full word line (mV)
     - read SNM at our V_WL (mV)
     - WNM (mV)
     - write trip (mV)
     - SRRV at full word line (mV)
     - SRRV at our V_WL (mV)
     - hold leakage (pA)
     - Qcrit,e (fC)
     - Qcrit,h (fC)
   * - tt_cold
     - 1532.7
     - 680.8
     - 385.7
     - 459.6
     - 681.2
     - 780.0
     - 1392.5
     - 738.3
     - 0.151
     - 5.28
     - 30.92
   * - tt_room
     - 1603.6
     - 665.8
     - 356.9
     - 412.1
     - 668.7
     - 793.0
     - 1544.2
     - 1483.6
     - 0.738
     - 5.00
     - 27.02
   * - tt_hot
     - 1658.7
     - 634.6
     - 317.2
     - 357.6
     - 644.5
     - 802.0
     - 1766.6
     - 1782.4
     - 117
     - 4.84
     - 22.22
   * - ss_cold
     - 1515.0
     - 690.7
     - 403.2
     - 488.2
     - 697.8
     - 706.0
     - 554.4
     - 655.6
     - 0.15
     - 3.87
     - 23.77
   * - ss_hot
     - 1661.0
     - 691.1
     - 373.6
     - 415.5
     - 694.5
     - 737.0
     - 1599.6
     - 680.2
     - 6.08
     - 3.57
     - 17.90
   * - ff_cold
     - 1545.4
     - 626.2
     - 318.3
     - 386.4
     - 631.7
     - 856.0
     - 1458.1
     - 1517.9
     - 0.334
     - 6.51
     - 35.63
   * - ff_hot
     - 1658.2
     - 556.8
     - 232.0
     - 271.7
     - not found
     - 862.0
     - at least 1800.0
     - at least 1800.0
     - 2210
     - 6.04
     - 23.77
   * - sf_cold
     - 1430.2
     - 525.9
     - 286.6
     - 360.6
     - not found
     - 980.0
     - 1476.6
     - 1524.9
     - 0.385
     - 4.09
     - 36.60
   * - sf_hot
     - 1627.7
     - 482.2
     - 199.2
     - 237.1
     - not found
     - 992.0
     - at least 1800.0
     - at least 1800.0
     - 3070
     - 3.85
     - 27.38
   * - fs_cold
     - 1592.1
     - 796.8
     - 458.3
     - 531.2
     - 739.9
     - 557.0
     - 669.2
     - 770.4
     - 0.15
     - 6.38
     - 24.09
   * - fs_hot
     - 1681.4
     - 718.8
     - 421.1
     - 461.5
     - 649.6
     - 535.0
     - 1584.7
     - 785.4
     - 14.1
     - 5.73
     - 16.40

Tests
-----

``tests/test_peer.py`` reads a short latch netlist of our own in ``tests/cases/peer``, whose subcircuit name the reader is given, and the kit's own netlist under the kit's name, and checks the device count and every W and L of each. It fails a kit root of the made-up kit folder nokit, an unset PDK_ROOT, a missing netlist, a netlist without the subcircuit and each kind of garbled device line. It checks the rendering onto our cell's ports on a made-up two-port cell built in the test. It holds the FIXED_BBOX area against the boundary layer of the macro's GDS, read with KLayout. As a second simulation, it runs every bench of the peer at tt_room and holds the butterfly's read SNM at our driver's level within 2 mV of a read butterfly whose word line a source forces at that level. The worst corner is checked with unequal values in both orders, for the least margin and the greatest leakage. No kit cell is copied into the project, and a test fails when any file under ``tests/`` or ``cells/`` defines a subcircuit whose name begins with ``sky130_fd_``.
