Cell-ratio sweep
================

The cell of ``design/sizing.toml`` has every device at the least width, so its cell ratio CR = wn/wa is 1 and its read margin rests on the assist of the word-line driver. "A 65-nm Reliable 6T CMOS SRAM Cell with Minimum Size Transistors" argues for such a cell at 65 nm. It sets a cell of CR = 1 beside a conventional cell of CR = 2, and finds that a word line lowered by about 10% gives the smaller cell the read SNM of the larger one. ``aucell sweep cr`` repeats that study on sky130, and this note sets each of its trends beside the reference's.

Sweep
-----

The sweep takes seven cells, from CR = 1 to CR = 2.5 in steps of 0.25. wn runs from 0.42 um to 1.05 um in steps of 0.105 um, wa and wp stay at 0.42 um, so PR = 1 throughout, and every cell length is 0.15 um. The driver and the column circuit are those of ``design/sizing.toml``. Each cell is simulated as the schematic made from its sizing in the batch form of each template, so no committed cell is read. The read delay is the exception, and it comes from the extracted cells of each drawn point through ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - how it is found
   * - cell area
     - Bounding box of the cell that ``aucell.layout.draw_cell`` draws, taps included.
   * - hold SNM, read SNM with assist, WNM, V_WL
     - Butterfly bench in its batch form, read by ``aucell.butterfly.run`` with the functions of ``aucell.snm``.
   * - read SNM at full word line
     - Read butterfly of the word-line sweep (``templates/wordline.sp.j2``) with the word line forced at VDD, scored by the rule of "Benches", section Butterfly.
   * - write trip, WLVM
     - Write bench in its batch form (``templates/write.sp.j2``), each cell's sweeps read by ``aucell.write.figures``.
   * - SRRV at full word line and with assist
     - ``aucell.bench_steps.srrv``, the srrv bench's bisection of the cell supply with the word line forced at VDD or from the driver with RA high.
   * - read delay
     - signoff's column bench of 16 rows with assist on the extracted cells of the drawn point, from the word line's half point to 100 mV of differential (below).
   * - hold leakage
     - Leakage bench in its batch form (``templates/leakage.sp.j2``), with gmin at 1e-18 S as in the signoff deck.

Each batch deck loads the corner's models once and runs all seven cells with ``alterparam`` and ``reset``, but for the word-line sweep of the cell of CR = 1 alone. The bisections of SRRV and of the equal read level below need the answer of each step before the next, so they run one deck a step. The batch forms of the write and leakage templates leave the signoff decks in ``benches/`` as they were.

The srrv bench bisects the cell supply between 0.4 V and VDD. With the word line at VDD, the cells of the larger ratios keep both states below 0.4 V at several corners, because their access devices and pull-downs then hold a state without the pull-ups. The sweep bisects such a point again from 0 V. A cell that keeps both states even at 0 V has an SRRV of at least VDD, and the tables give it as 1800+.

The command prints the area, one table a corner, the word-line levels of equal read SNM, a summary at tt_room and the comparison with the extracted cells below. It writes the figures of the sweep to ``cr.json`` in its folder, from which ``scripts/cr_plots.py`` draws the pictures below. ``make cr-figures`` runs both at every corner on three workers.

Read delay
^^^^^^^^^^

The schematics carry no junction areas and no wiring, so their bit lines are far lighter than those of the extracted cells. On them the read of CR = 1 at tt_room takes 20.4 ps against 82.1 ps on the extracted cells (section Schematic beside extracted). At sf_hot the schematic read of the larger ratios is already past 100 mV at the word line's half point, so it has no read delay at all. A first run of the sweep, with the read delay taken from the schematics, stopped at sf_hot and CR = 1.75 for that reason, with 105.5 mV already at the half point. So the sweep takes the read delay from the extracted cells, as below.

The sweep therefore takes the read delay from signoff's column bench on the extracted cells. It draws each point into ``views/POINT`` under ``--out``, as ``aucell draw`` does, where POINT is named as in ``tests/cases/sizing``, so cr1_00 for CR = 1. It then runs one ``signoff sim`` of the column bench a point, on the variant of that view and at all the sweep's corners:

.. code-block:: text

   signoff sim signoff/sram6t.toml column --corner CORNERS --samples 0 -j 1 \
       --out OUT/signoff/cr1_00/column -D variant=-cr1_00 \
       -D build=OUT/views/cr1_00 -D schematics=OUT/views/cr1_00/cells

It reads ``read_delay_ps`` from the ``post.log`` of each corner's run folder by the rule of ``aucell.views`` below. We chose to draw the views in the sweep's own folder rather than read ``build/cr``, so that ``--ratios`` and ``--sizing`` need no ``make cr-views`` first and a run never reads the views of another sizing. ``make cr-views`` still judges the seven drawn cells by DRC, LVS and extraction, into ``build/cr`` and ``build/signoff``.

A corner is one job in a run folder of its own under ``--out``, and so is the ``signoff sim`` of each point, whose ``-j 1`` gives one tool run at a time. ``--workers`` jobs run at once, the seven column runs first, each with one ngspice run at a time and one thread a run. Before any run the command checks that PDK_ROOT holds the kit and that ngspice and signoff are on PATH.

Failures
^^^^^^^^

A figure that cannot be had stops the whole sweep with a message that names the corner and the CR, and no table is printed. It does so on a failed ngspice run, a cell that holds no state, a missing or garbled curve file, a bisection whose bracket does not hold, and a value from ``aucell.bench_steps`` that is not a number. ``signoff sim`` exits with 1 both when a run fails and when a figure misses its row, so the sweep reads each run folder by its figures whatever that status, as the search and the mismatch studies do (``aucell.views``). A run folder without its figure stops the sweep naming the CR, and where signoff exited with 1 the message quotes the end of signoff's output. Any other exit status stops it too. The column bench lists ``read_delay_ps`` in ``may_fail``, so a read that never reaches 100 mV passes ``signoff sim`` and leaves only a message of ``aucell.column`` in ``post.log``. The sweep then stops with that message, and it does the same on a ``post.log`` that is missing, or that prints ``read_delay_ps`` twice or garbled.

Results
-------

The figures below come from ``make cr-figures`` on a clean clone at commit 474eccc, which runs these two commands at all eleven corners:

.. code-block:: text

   .venv/bin/aucell sweep cr --workers 3 --out build/sweep/cr
   .venv/bin/python scripts/cr_plots.py build/sweep/cr/cr.json doc

The cell is 1.550 um high at every CR. Only the two n-strips widen with wn, so the width grows by 2 (wn - wa), from 4.695 um at CR = 1 to 5.535 um at CR = 2. These are the cells of that run. Since commit 2ef09fb each cell carries a p-tap on side B as well, which adds 0.225 um to every width and 0.349 um2 to every area ("Bitcell layout", section Taps).

.. csv-table:: Cell area
   :header: CR, wn (um), area (um2), to CR = 1

   1.00, 0.420, 7.277, 1.000
   1.25, 0.525, 7.603, 1.045
   1.50, 0.630, 7.928, 1.089
   1.75, 0.735, 8.254, 1.134
   2.00, 0.840, 8.579, 1.179
   2.25, 0.945, 8.905, 1.224
   2.50, 1.050, 9.230, 1.268

The table gives every other figure at tt_room, in mV except the read delay in ps and the hold leakage in pA. The read delay is that of the extracted cells, and every other figure that of the schematics. V_WL does not change with CR, because the driver carries one cell, and it is given in the table of equal read SNM below. The tables of the other corners are at the end of this note.

.. csv-table:: tt_room
   :header: CR, hold SNM, read SNM at full WL, read SNM with assist, WNM, write trip, WLVM, SRRV at full WL, SRRV with assist, read delay, hold leakage

   1.00, 724, 303, 388, 705, 705, 681, 567, 715, 82.1, 14.63
   1.25, 718, 333, 409, 694, 686, 675, 604, 736, 78.6, 14.68
   1.50, 712, 365, 432, 683, 666, 668, 645, 760, 76.6, 14.72
   1.75, 708, 394, 453, 674, 648, 662, 697, 783, 75.4, 14.76
   2.00, 705, 417, 471, 667, 633, 657, 1569, 803, 74.6, 14.79
   2.25, 703, 436, 485, 662, 621, 652, 1605, 824, 74.2, 14.82
   2.50, 699, 450, 496, 656, 611, 648, 1629, 861, 74.0, 14.87

The cell of CR = 1 is the cell of ``design/sizing.toml``. ``test_the_cr_1_row_agrees_with_the_signoff_decks`` in ``tests/test_cr.py`` runs the signoff butterfly, write and leakage decks on the committed schematics and holds the sweep's CR = 1 row at tt_room within 2 mV of them, and its hold leakage within 0.1%.

Read SNM rises with CR at every corner, at full word line and with the assist, as the picture shows. The assist adds from 28 mV (CR = 2.5 at fs_hot) to 145 mV (CR = 1 at sf_cold) to the read SNM at full word line.

.. figure:: cr_read_snm.png
   :alt: Read SNM against CR at every corner, at full word line and with the assist

   Read SNM against the cell ratio. The picture is drawn by ``scripts/cr_plots.py`` from the run above, and it is committed with that script.

Beside the reference
--------------------

The reference compares its cell of CR = 1 with one of CR = 2. The table sets each of its trends beside the change from CR = 2 to CR = 1 at tt_room. The reference's figures are for its 65 nm process at 1.2 V, and they are context here. The sky130 figures are those of the run above.

A trend is confirmed when it runs the reference's way and its size lies within a factor of 1.5 of the reference's. It is larger or smaller when it runs that way by more or by less, and opposite when it runs the other way by more than 1%. Where the reference gives no figure, a change of 1% or more its way confirms it, and the low impact of CR on WNM and WLVM is taken as at most 10%. The rule and its thresholds are in ``aucell.cr``, and ``tests/test_cr.py`` holds a case just past each boundary.

.. list-table::
   :header-rows: 1
   :widths: 20 28 32 20

   * - trend, CR = 2 to CR = 1
     - reference at 65 nm
     - sky130 at tt_room
     - verdict
   * - cell area
     - -25% (Abstract and Section II.B, Fig. 3)
     - 8.579 to 7.277 um2, -15.2%
     - smaller
   * - read SNM at full word line
     - -25% (Section III.B, Fig. 7)
     - 417 to 303 mV, -27.2%
     - confirmed
   * - hold leakage
     - -35% (Section IV, Fig. 10)
     - 14.79 to 14.63 pA, -1.1%
     - smaller
   * - read delay
     - 190 to 237 ps, +25% (Section V, Fig. 11)
     - 74.6 to 82.1 ps, +9.9%
     - smaller
   * - WNM
     - low impact, best at CR = 1 (Section III.A, Fig. 5)
     - 667 to 705 mV, +5.7%
     - confirmed
   * - WLVM
     - low impact, best at CR = 1 (Section III.A, Fig. 5)
     - 657 to 681 mV, +3.7%
     - confirmed
   * - SRRV at full word line
     - degraded at CR = 1 (Sections III.B and VII)
     - 1569 to 567 mV, -63.9%
     - confirmed
   * - word-line drop for equal read SNM
     - about 10% (Section III.B, Fig. 8)
     - 14.6% of VDD
     - confirmed

The area falls by less than at 65 nm because the n-strips are only part of the width. The taps, the pull-ups, the n-well and the contacts take the same room at every CR.

The hold leakage hardly moves. The reference finds its saving in the off pull-down, whose width halves from CR = 2 to CR = 1. On sky130 the off pull-up carries nearly all of the hold leakage ("Benches", section Hold leakage), and the pull-ups do not change.

The read delay is that of signoff's column bench on the extracted cells, on 16 rows and with the drawn assist. The reference gives its 25% at full word line on 256 rows. Here the word line still rises when the bit lines part, so the rise of the word line takes a larger share of the delay and the cell's current a smaller one. Across the corners the change from CR = 2 to CR = 1 runs from +3.4% at ss_cold to +48.0% at sf_hot. At ss_cold and fs_cold the read is fastest at CR = 1.75 and slows a little above it, and at tt_cold the delay is flat from CR = 1.75 up. We have not separated the causes of that turn.

SRRV at full word line does not rise smoothly with CR. At tt_room it is 697 mV at CR = 1.75 and 1569 mV at CR = 2, and at tt_hot, ff_hot and sf_hot the cell of CR = 2 keeps both states with no cell supply at all. The jump comes between CR = 1.5 and CR = 2.25 at ten of the eleven corners, and fs_cold has none up to CR = 2.5. With the word line and both bit lines at VDD, the access devices and the pull-downs of such a cell form a latch of their own, so SRRV then says little about the pull-ups. The reference's trend is confirmed by a wide margin, but the size of the change is not a figure to carry over.

Word line of equal read SNM
---------------------------

Fig. 8 of the reference sweeps the word line of its cell of CR = 1 and finds the read SNM of the cell of CR = 2 at a word line about 10% below VDD. The sweep finds that level at each corner with ``aucell.bench_steps.equal_read_level``, which bisects the forced word line of the cell of CR = 1 until its read SNM equals that of CR = 2 at full word line. The table sets it beside the level of the drawn driver, each also as a drop below VDD, and gives the read SNM of CR = 1 with that driver. The margin is the drawn drop less the drop needed, both in % of VDD. The picture below adds the read SNM of CR = 1 at forced levels from 1.0 V to VDD in steps of 50 mV.

.. csv-table:: Word line of equal read SNM
   :header: corner, CR 2 at full WL (mV), equal level (V), drop (%), drawn V_WL (V), drawn drop (%), CR 1 with assist (mV), margin (%)

   tt_cold, 439, 1.528, 15.1, 1.533, 14.9, 437, -0.2
   tt_room, 417, 1.538, 14.6, 1.604, 10.9, 388, -3.7
   tt_hot, 388, 1.547, 14.1, 1.659, 7.9, 341, -6.2
   ss_cold, 465, 1.546, 14.1, 1.515, 15.8, 478, 1.7
   ss_hot, 420, 1.562, 13.2, 1.661, 7.7, 378, -5.5
   ff_cold, 410, 1.494, 17.0, 1.545, 14.1, 388, -2.9
   ff_hot, 358, 1.494, 17.0, 1.658, 7.9, 292, -9.1
   sf_cold, 375, 1.432, 20.4, 1.430, 20.5, 376, 0.1
   sf_hot, 322, 1.469, 18.4, 1.628, 9.6, 259, -8.8
   fs_cold, 489, 1.605, 10.8, 1.592, 11.6, 495, 0.7
   fs_hot, 441, 1.600, 11.1, 1.681, 6.6, 407, -4.5

On sky130 the drop needed runs from 10.8% at fs_cold to 20.4% at sf_cold, and it is 14.6% at tt_room. The drawn driver was sized against sf_cold ("Word-line driver", section Sizing). It gives at least the drop needed at ss_cold, sf_cold and fs_cold, and falls short by 0.2% of VDD at tt_cold and 2.9% at ff_cold. At the hot corners the word line rises, and the drawn driver falls short of the drop needed by up to 9.1% of VDD at ff_hot and 8.8% at sf_hot. The cell of CR = 1 with the drawn assist therefore reads with less SNM than the cell of CR = 2 at full word line at eight of the eleven corners. Its least read SNM, 259 mV at sf_hot, still lies well above the 100 mV of the specification's read_snm row.

.. figure:: cr_word_line.png
   :alt: Read SNM of CR = 1 against the word line at every corner, with the CR = 2 level

   Read SNM of the cell of CR = 1 against the forced word line. The solid blue line is the read SNM of CR = 2 at full word line, the dashed line the level of equal read SNM and the dotted line the drawn driver's V_WL. Red rings mark a butterfly with a middle point. The picture is drawn by ``scripts/cr_plots.py`` from the run above, and it is committed with that script.

Schematic beside extracted
--------------------------

At CR = 1 and CR = 2 the command also runs signoff's butterfly, write, leakage and srrv benches on the extracted cells of the same views, and sets each figure that they share with the sweep beside the sweep's. It does so at tt_room and at each figure's worst corner in the sweep, the least for the margins and the greatest for V_WL, the read delay and the hold leakage. The greatest V_WL is the weakest assist. Each bench runs once a point, in a ``signoff sim`` of its own under ``OUT/signoff/POINT``, at the corners of its own figures only. The srrv bench needs this, since it fails where a cell keeps both states at 0.4 V, as CR = 2 does at sf_hot. The extracted read delay is the sweep's own, and beside it stands the schematic read delay of ``aucell.bench_steps.read_delays``, the column bench's batch form on the schematic. Where that read has no delay, as at sf_hot from CR = 1.75 up, the table gives none for that corner with the reason below it. In the run above the worst corner of the read delay is ss_cold, so no such row came up.

The table comes from the run above. The difference is the schematic less the extracted figure, and its share is taken of the extracted figure.

.. csv-table:: Schematic beside extracted
   :header: figure, CR, corner, schematic, extracted, difference, share (%)

   hold SNM (mV), 1.00, tt_room, 724, 724, +0.0, +0.0
   hold SNM (mV), 1.00, sf_hot, 630, 630, +0.0, +0.0
   read SNM assist (mV), 1.00, tt_room, 388, 388, +0.0, +0.0
   read SNM assist (mV), 1.00, sf_hot, 259, 259, +0.0, +0.0
   WNM (mV), 1.00, tt_room, 705, 705, +0.0, +0.0
   WNM (mV), 1.00, sf_hot, 639, 639, +0.0, +0.0
   V_WL (mV), 1.00, tt_room, 1604, 1604, +0.0, +0.0
   V_WL (mV), 1.00, fs_hot, 1681, 1681, +0.0, +0.0
   write trip (mV), 1.00, tt_room, 705, 705, +0.0, +0.0
   write trip (mV), 1.00, fs_hot, 546, 546, +0.0, +0.0
   WLVM (mV), 1.00, tt_room, 681, 681, +0.0, +0.0
   WLVM (mV), 1.00, fs_hot, 524, 524, +0.0, +0.0
   SRRV assist (mV), 1.00, tt_room, 715, 715, +0.0, +0.0
   SRRV assist (mV), 1.00, sf_hot, 563, 563, +0.0, +0.0
   read delay (ps), 1.00, tt_room, 20.4, 82.1, -61.72, -75.2
   read delay (ps), 1.00, ss_cold, 54.1, 187.1, -132.96, -71.1
   hold leakage (pA), 1.00, tt_room, 14.63, 14.59, +0.048, +0.3
   hold leakage (pA), 1.00, fs_hot, 20033.90, 20059.99, -26.090, -0.1
   hold SNM (mV), 2.00, tt_room, 705, 705, +0.0, +0.0
   hold SNM (mV), 2.00, sf_hot, 631, 631, +0.0, +0.0
   read SNM assist (mV), 2.00, tt_room, 471, 471, +0.0, +0.0
   read SNM assist (mV), 2.00, sf_hot, 366, 366, +0.0, +0.0
   WNM (mV), 2.00, tt_room, 667, 667, +0.0, +0.0
   WNM (mV), 2.00, fs_hot, 597, 597, +0.0, +0.0
   V_WL (mV), 2.00, tt_room, 1604, 1604, +0.0, +0.0
   V_WL (mV), 2.00, fs_hot, 1681, 1681, +0.0, +0.0
   write trip (mV), 2.00, tt_room, 633, 633, +0.0, +0.0
   write trip (mV), 2.00, fs_hot, 468, 468, +0.0, +0.0
   WLVM (mV), 2.00, tt_room, 657, 657, +0.0, +0.0
   WLVM (mV), 2.00, fs_hot, 477, 477, +0.0, +0.0
   SRRV assist (mV), 2.00, tt_room, 803, 803, +0.0, +0.0
   SRRV assist (mV), 2.00, ff_cold, 795, 795, +0.0, +0.0
   read delay (ps), 2.00, tt_room, 18.6, 74.6, -56.05, -75.1
   read delay (ps), 2.00, ss_cold, 52.1, 181.0, -128.94, -71.2
   hold leakage (pA), 2.00, tt_room, 14.79, 14.75, +0.047, +0.3
   hold leakage (pA), 2.00, fs_hot, 20042.00, 20073.01, -31.010, -0.2

Every DC figure of the schematics agrees with the extracted cell's to better than 0.05 mV, at tt_room and at the worst corners alike. The extracted netlists of the cell, the driver and the column circuit add junction areas and capacitors but no resistors, so a DC operating point hardly changes. The hold leakage differs by at most 0.3% either way. The read delay is the one figure that the schematics get badly wrong, by 71 to 75%, and it is the one that the sweep takes from the extracted cells.

Layout
------

The areas above are the bounding boxes that the generator draws for each sizing. The drawn cells of the seven ratios are judged by drc, lvs and pex in signoff with ``make cr-views``, and ``make test`` judges the CR = 2 point. Case D2 of "Design review", the jog of the wider pull-down 30 nm from the access gate, is fixed. Every point passes on every block at commit 2ef09fb, the 16-row column and the array included, and ``test_jog_keeps_its_spacings`` in ``tests/test_layout_cr.py`` holds the jog's spacings at each point. Up to commit 1ab03a0 the block ``sram6t_column16`` failed LU.2 above CR = 1, which was case D7 and was fixed by a p-tap on side B of each cell.

Checks
------

``tests/test_cr.py`` runs a short form of the sweep, CR = 1 and 2 at tt_room, on one worker, and CI runs it with the unit tests. It runs every step of the sweep, the column bench on the extracted cells of both points included, and leaves out the comparison with the extracted cells, which would add eight more ``signoff sim`` runs. In ``taskset -c 0 .venv/bin/pytest -q -p no:cacheprovider tests/test_cr.py --durations=3`` on the working tree on top of commit 88d0663, so on one core, the short form took 42.1 s and the whole file 46.8 s.

The CR = 1 row is checked against the signoff decks as above, as the second simulation of the sweep, and the read delay of both points against the ``post.log`` of their column runs through ``aucell.mismatch.sample_figure``. The area ratio is checked against the widths of the drawn cell, which give 2 (wn - wa) more width at CR = 2. The tests also hold each verdict boundary, the pick of the worst corner with its values in either order, the failure of a deck or a bisection at one point with the corner and the CR named, and the refusal of a garbled results file.

The reader of the column runs is held on made-up logs. A ``post.log`` that lacks ``read_delay_ps``, with or without the message of ``aucell.column``, prints it twice, garbled or not finite, or is missing, fails with the corner and the CR named. Two corners with unequal read delays each get their own, in either order, in the reader and in the sweep. A ``signoff sim`` that exits with 1 and leaves a run folder without its read delay fails the sweep naming the CR and quoting signoff, one that exits with 1 with every figure in place is read, and a sweep without signoff on PATH fails before it draws anything. ``tests/test_views.py`` holds the rule itself on made-up run folders. The comparison is held on made-up signoff output. Each bench runs at the corners of its own figures, the difference is checked by hand as 724 - 720 = +4.0 mV of hold SNM and 20.4 - 82.1 = -61.7 ps of read delay, a schematic read without a delay is shown with its reason, and any other failure of the schematic read or of ``signoff sim`` stops the comparison with the point named.

Corner tables
-------------

The tables give the figures of the run above at the other corners, in the units of the tt_room table, with the read delay of the extracted cells. An entry marked * is a read SNM whose butterfly also has a middle stable point, which holds no data and whose lobes are left out ("Benches", section Butterfly). An entry marked + is an SRRV of at least 1800 mV, where the cell keeps both states with its supply at 0 V.

.. csv-table:: tt_cold
   :header: CR, hold SNM, read SNM at full WL, read SNM with assist, WNM, write trip, WLVM, SRRV at full WL, SRRV with assist, read delay, hold leakage

   1.00, 753, 321, 437, 721, 712, 694, 558, 763, 113.3, 1.22
   1.25, 745, 353, 457, 711, 693, 689, 595, 776, 109.6, 1.22
   1.50, 737, 387, 478, 701, 674, 683, 633, 793, 108.1, 1.22
   1.75, 731, 416, 498, 693, 657, 678, 671, 809, 107.4, 1.22
   2.00, 727, 439, 513, 688, 644, 674, 1233, 821, 107.3, 1.22
   2.25, 724, 459, 526, 684, 633, 671, 1373, 832, 107.4, 1.22
   2.50, 720, 475, 536, 679, 623, 667, 1441, 843, 107.8, 1.22

.. csv-table:: tt_hot
   :header: CR, hold SNM, read SNM at full WL, read SNM with assist, WNM, write trip, WLVM, SRRV at full WL, SRRV with assist, read delay, hold leakage

   1.00, 675, 281, 341, 679, 693, 666, 572, 685, 63.7, 2816.27
   1.25, 672, 308, 361, 666, 673, 659, 613, 712, 60.3, 2823.63
   1.50, 670, 338, 386, 653, 652, 650, 667, 746, 58.0, 2830.21
   1.75, 669, 365, 408, 642, 632, 642, 1692, 783, 56.3, 2835.67
   2.00, 668, 388, 426, 634, 617, 636, 1800+, 835, 55.1, 2839.98
   2.25, 667, 406, 441, 628, 603, 630, 1800+, 1722, 54.2, 2843.63
   2.50, 665, 420, 452, 620, 591, 625, 1800+, 1800+, 53.6, 2850.34

.. csv-table:: ss_cold
   :header: CR, hold SNM, read SNM at full WL, read SNM with assist, WNM, write trip, WLVM, SRRV at full WL, SRRV with assist, read delay, hold leakage

   1.00, 782, 352, 478, 733, 661, 649, 593, 816, 187.1, 2.34
   1.25, 761, 386, 496, 712, 635, 640, 625, 819, 181.7, 2.34
   1.50, 747, 413, 510, 699, 616, 634, 654, 826, 180.7, 2.35
   1.75, 742, 442, 528, 692, 600, 628, 685, 839, 180.4, 2.34
   2.00, 738, 465, 543, 688, 587, 624, 718, 850, 181.0, 2.34
   2.25, 736, 484, 555, 685, 577, 621, 1151, 858, 182.0, 2.34
   2.50, 734, 499, 565, 682, 569, 618, 1248, 865, 183.3, 2.34

.. csv-table:: ss_hot
   :header: CR, hold SNM, read SNM at full WL, read SNM with assist, WNM, write trip, WLVM, SRRV at full WL, SRRV with assist, read delay, hold leakage

   1.00, 708, 318, 378, 688, 636, 612, 610, 718, 98.2, 473.39
   1.25, 702, 353, 405, 662, 605, 597, 659, 750, 93.0, 477.07
   1.50, 694, 376, 423, 646, 583, 587, 702, 777, 90.6, 483.43
   1.75, 690, 401, 442, 634, 564, 579, 1687, 807, 88.9, 482.93
   2.00, 688, 420, 458, 625, 549, 572, 1794, 839, 87.8, 482.41
   2.25, 685, 437, 471, 618, 536, 566, 1800+, 949, 87.1, 481.99
   2.50, 683, 450, 482, 612, 525, 561, 1800+, 1767, 86.7, 481.86

.. csv-table:: ff_cold
   :header: CR, hold SNM, read SNM at full WL, read SNM with assist, WNM, write trip, WLVM, SRRV at full WL, SRRV with assist, read delay, hold leakage

   1.00, 717, 279, 388, 704, 759, 737, 525, 717, 68.4, 1.33
   1.25, 715, 308, 405, 700, 745, 736, 562, 736, 65.6, 1.33
   1.50, 709, 350, 436, 689, 722, 728, 611, 761, 63.7, 1.33
   1.75, 707, 383, 459, 683, 704, 723, 657, 779, 62.7, 1.33
   2.00, 706, 410, 478, 679, 690, 718, 1426, 795, 62.1, 1.34
   2.25, 705, 432, 494, 676, 678, 715, 1459, 809, 61.8, 1.34
   2.50, 701, 448, 505, 670, 667, 711, 1482, 826, 61.7, 1.34

.. csv-table:: ff_hot
   :header: CR, hold SNM, read SNM at full WL, read SNM with assist, WNM, write trip, WLVM, SRRV at full WL, SRRV with assist, read delay, hold leakage

   1.00, 633, 234, 292, 664, 743, 713, 517, 638, 38.8, 13584.10
   1.25, 628, 248, 301, 656, 731, 712, 546, 656, 36.5, 13565.00
   1.50, 637, 297, 343, 646, 701, 701, 632, 713, 33.8, 13606.10
   1.75, 642, 331, 372, 639, 681, 693, 1718, 762, 32.2, 13634.30
   2.00, 646, 358, 395, 635, 665, 687, 1800+, 1483, 30.9, 13659.20
   2.25, 649, 380, 414, 631, 651, 682, 1800+, 1769, 29.8, 13681.80
   2.50, 645, 393, 424, 621, 637, 675, 1800+, 1800+, 29.1, 13712.40

.. csv-table:: sf_cold
   :header: CR, hold SNM, read SNM at full WL, read SNM with assist, WNM, write trip, WLVM, SRRV at full WL, SRRV with assist, read delay, hold leakage

   1.00, 649, 231*, 376, 647, 866, 861, 420, 702, 101.7, 1.21
   1.25, 650, 273*, 401, 647, 848, 859, 481, 727, 97.4, 1.21
   1.50, 648, 314*, 425, 645, 828, 856, 540, 755, 95.1, 1.21
   1.75, 646, 348, 446, 642, 812, 853, 1435, 779, 93.6, 1.21
   2.00, 646, 375, 463, 641, 800, 850, 1467, 797, 92.7, 1.21
   2.25, 645, 397, 477, 640, 790, 848, 1484, 812, 92.1, 1.21
   2.50, 643, 414, 487, 638, 781, 846, 1499, 829, 91.8, 1.21

.. csv-table:: sf_hot
   :header: CR, hold SNM, read SNM at full WL, read SNM with assist, WNM, write trip, WLVM, SRRV at full WL, SRRV with assist, read delay, hold leakage

   1.00, 630, 190, 259, 639, 854, 825, 420, 563, 33.2, 404.84
   1.25, 633, 225, 287, 638, 833, 822, 485, 608, 29.9, 417.90
   1.50, 632, 263, 317, 633, 809, 817, 563, 661, 26.9, 426.97
   1.75, 631, 295, 344, 627, 789, 812, 1800+, 1737, 24.4, 432.72
   2.00, 631, 322, 366, 624, 773, 807, 1800+, 1800+, 22.5, 435.78
   2.25, 630, 343, 384, 621, 760, 804, 1800+, 1800+, 20.8, 438.19
   2.50, 627, 360, 397, 615, 748, 800, 1800+, 1800+, 19.4, 451.76

.. csv-table:: fs_cold
   :header: CR, hold SNM, read SNM at full WL, read SNM with assist, WNM, write trip, WLVM, SRRV at full WL, SRRV with assist, read delay, hold leakage

   1.00, 771, 400, 495, 752, 564, 540, 688, 846, 124.9, 3.87
   1.25, 771, 421, 507, 732, 544, 530, 704, 852, 121.2, 3.87
   1.50, 769, 446, 524, 715, 525, 521, 725, 860, 120.0, 3.87
   1.75, 766, 470, 540, 703, 508, 513, 744, 868, 119.6, 3.87
   2.00, 764, 489, 553, 694, 494, 507, 760, 875, 119.8, 3.87
   2.25, 762, 506, 565, 687, 482, 502, 777, 880, 120.4, 3.87
   2.50, 759, 520, 575, 680, 472, 497, 803, 887, 121.2, 3.87

.. csv-table:: fs_hot
   :header: CR, hold SNM, read SNM at full WL, read SNM with assist, WNM, write trip, WLVM, SRRV at full WL, SRRV with assist, read delay, hold leakage

   1.00, 677, 357, 407, 669, 546, 524, 710, 803, 88.4, 20033.90
   1.25, 679, 376, 421, 646, 525, 511, 730, 814, 84.6, 20035.70
   1.50, 681, 400, 441, 625, 504, 498, 759, 832, 82.5, 20037.90
   1.75, 683, 422, 459, 609, 484, 486, 793, 850, 81.2, 20040.00
   2.00, 684, 441, 474, 597, 468, 477, 837, 866, 80.4, 20042.00
   2.25, 685, 457, 487, 586, 454, 469, 1215, 883, 80.0, 20043.90
   2.50, 684, 469, 497, 575, 441, 462, 1597, 904, 79.9, 20046.70
