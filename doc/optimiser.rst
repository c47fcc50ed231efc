Optimiser
=========

``aucell size`` takes a margin target and returns the least cell that meets it, with the read-assist driver that sets its word-line level. It searches the widths and lengths of the cell and the sizes of the driver, screens many candidates at a few deciding corners, runs the best few at every corner, and then checks the winner with mismatch and a second simulation on its own drawn and extracted views. This note describes the search, its target and its criterion, and gives the default search and one proof run.

Search
------

The search varies nine sizes on the 5 nm grid, inside the ranges below. The driver's pull-down and the lengths of MPU and MPD stay at the committed sizing, as do the devices of the column circuit.

.. list-table::
   :header-rows: 1

   * - sizes
     - range (um)
   * - wn
     - 0.42 to 1.26
   * - wp, wa
     - 0.42 to 0.84
   * - ln, lp, la
     - 0.15 to 0.30
   * - wpu
     - 0.42 to 2.52
   * - wmas
     - 0.42 to 1.26
   * - lmas
     - 0.15 to 1.50

Each candidate is first drawn by the cell and driver generators. A proposal that either generator refuses, for instance a driver that does not fit the row pitch, is not simulated. The sampler is told that it failed and is asked again (section Counts). The cell's area is the bounding box of the drawn cell.

Optuna's TPE sampler proposes the candidates, with a fixed seed. The first 17 are fixed. They are the least cell with the committed driver, the least cell with CR of 2, 1.5 and 1.25, and the least cell with MAS shortened in steps of 25 nm from 0.6 to 0.3 um. The cell with CR = 2 meets the criterion below with any assist, so even a short search starts with an answer in reach. A sampler alone would seldom draw all six cell sizes at their least at once, and the least cell is the answer whenever some driver makes it meet the target. The sampler then takes over. It is told each candidate's objective (section Objective) as the value to minimise, with each bound as a constraint.

Candidates run in the batch form of the templates, with the drawn driver's schematic (MPU finger by finger) and never an ideal word-line source. The sampler is asked for eight candidates at a time. These are grouped by MPU's finger count, and each group runs in one deck a bench and corner, so that each corner loads its models once a group. A deck that fails is run again one candidate at a time, so that a candidate without a stable state fails alone.

The search runs in two stages.

.. list-table::
   :header-rows: 1

   * - stage
     - candidates
     - corners
     - figures
   * - screen
     - every candidate, 48 by default
     - sf_cold, ss_cold, fs_hot and ff_hot
     - hold SNM, read SNM with assist, V_WL, write trip, read SNM of the CR = 2 cell at full word line, bit-line differential
   * - full
     - the best 8 that meet every bound at the screen's corners
     - every corner of the specification
     - the same, and SRRV with assist at tt_cold, tt_room and tt_hot

The full stage keeps each candidate's figures from the screen at the screen's corners, since it would run the same decks there, and adds only SRRV where such a corner is one of SRRV's. The screen's corners are those where the rows bind on the least cell. The word line falls lowest at sf_cold, the read is slowest at ss_cold, the write trip is least at fs_hot, and the criterion below binds at ff_hot, where the committed driver falls furthest short of the level it needs.

In the full stage the bit-line differential is then taken again from signoff's column bench on the candidate's extracted views, through ``signoff sim``, and it replaces the schematic's figure. The schematic carries no junction or wiring capacitance on its bit lines. With a low word line it reads hundreds of mV more than the extracted column, 326 mV against 51 mV at sf_cold for the least cell with MAS 0.3 um long, so near the cold cliff its figure says nothing.

The full candidates that meet every bound at every corner are then taken in the order of the objective below. Each one in turn is drawn into a views folder of its own and checked with mismatch and a second simulation, both through ``signoff sim`` with ``-D build`` and ``-D schematics`` pointing at those views. signoff extracts them, so the checks see the candidate's own layout and never the committed ``cells/`` or ``build/gds``. The first candidate that passes both is the answer. A candidate that fails either, or whose runs give no figure, is dropped and the next is tried. ``signoff sim`` exits with 1 both when a run fails and when a figure misses its row, so every run folder is judged by its figures whatever that status, by the rule of ``aucell.views`` that the CR sweep and the mismatch studies also follow. Any other exit status stops the search. When every candidate of the full stage has been dropped, the next eight of the screen's order run in full, up to three full stages and twelve candidates checked with mismatch.

The mismatch check runs 40 samples a corner with signoff's fixed seeds. It takes the bit-line differential at ss_cold and sf_cold first, as ``aucell mc column`` does for the second review's case S3, and then the read SNM with assist and SRRV at tt_cold and tt_hot, as the rows read_snm_mc and srrv_mc do. The mean minus 3 sigma of each must reach its bound. The column goes first because it is the shorter run and the one that fails near the cold cliff, and a candidate that misses there is not run further. The second simulation runs the butterfly bench at every searched corner without mismatch, and its hold and read SNM must meet the target again.

Target
------

The target is a set of lower bounds, one a row, in mV. By default they are the binding rows of the specification and the criterion of the reference.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - corners
     - default bound (mV)
   * - hold_snm
     - hold SNM
     - all searched
     - 300
   * - read_snm
     - read SNM with assist
     - all searched
     - 100
   * - write_trip
     - write trip
     - all searched
     - 200
   * - bl_diff
     - bit-line differential of the column bench at the strobe
     - all searched
     - 100
   * - srrv
     - SRRV with assist
     - tt_cold, tt_room, tt_hot
     - 250
   * - cr2_read
     - read SNM with assist less the read SNM of the CR = 2 cell at full word line
     - all searched
     - 0

The last row is the criterion of Section III.B of "A 65-nm Reliable 6T CMOS SRAM Cell with Minimum Size Transistors". The cell with the assist must read at least as safely as the conventional cell of CR = 2 does at full word line. The CR = 2 cell has the candidate's access and pull-up devices and lengths, with a pull-down twice as wide as the access device. The statistical bounds are those of read_snm_mc and srrv_mc, 1 mV, and 100 mV for the differential.

``--target read_snm=150,hold_snm=350`` replaces the bounds that it names, and ``--mc-target`` the statistical ones. They change the search only, never signoff's rows. An unknown row, a negative or non-numeric bound, ``off`` for any row but cr2_read, or an unknown corner in ``--corners`` or ``--screen`` stops the command with a one-line message before anything runs.

``--target cr2_read=off`` leaves the criterion out, and the search then returns the least cell that meets the rows of the specification alone. A sizing written with ``--write`` says in its header that the criterion was off. No row of the specification can be off. The screen still runs the read of the CR = 2 cell, and its figure stays in the search's record.

We ran a short search of eight candidates at tt_room on commit 572f580 with the changes of the landing that added ``off``:

.. code-block:: text

   .venv/bin/aucell size --target read_snm=100 --screened 8 --full 1 --mc-samples 4 \
       --corners tt_room --workers 2

It answers with the cell with CR = 2, 8.928 um2. With ``cr2_read=off`` added to the target, the same search answers with the committed sizing, CR = 1 and 7.626 um2, which misses the criterion at tt_room by 28.5 mV. Each run took about three minutes on two cores.

Objective
---------

The objective is the least cell area. Among the candidates whose area lies within one grid step of the least, that is 5 nm times the longer side of the least cell, the search takes the highest V_WL at its worst corner. A high word line keeps the read fast and the driver's static current low. We do not maximise the least margin. The bit-line margin is far larger than the others, and a maximin would walk the word line down onto the cliff of the cold corners (review case R3).

The sampler minimises the area less 1e-5 times the worst V_WL in mV, and the pick among the full candidates applies the rule above exactly.

Counts
------

One screened candidate takes four analyses a corner, the butterfly, write, CR = 2 read and column decks, so 16 at the four corners of the screen. The candidates of a group share each deck, so a corner costs four model loads a group. A full candidate takes the same four analyses at all eleven corners and about 13 SRRV steps at each of the three typical corners, about 83 analyses, and then signoff's column bench on its extracted views at the eleven corners. The mismatch check of one winner is the largest part. Its 40 samples at two corners take about 1,200 signoff decks, most of them SRRV steps, and the second simulation adds eleven butterfly runs.

The default counts are fixed in ``aucell.optimise``: 48 candidates screened in batches of eight, eight run in full at a time in up to three full stages, and up to twelve checked with mismatch in turn. They are no limit in time. A proposal that the generators refuse is told to the sampler as failed and asked again, up to 25 times a place, so the 48 are all simulated. The refused proposals are counted apart.

Default search
--------------

The default search ran as ``time make size`` at commit 7cc4a76, which runs ``aucell size`` on the machine's 8 cores with the default target and counts. Its answer is the cell with CR = 2, wn = 0.84 um and every other cell device at its least, with the committed driver.

.. list-table::
   :header-rows: 1

   * - figure
     - answer
     - committed sizing
   * - wn, wp, wa (um)
     - 0.84, 0.42, 0.42
     - 0.42, 0.42, 0.42
   * - ln, lp, la (um)
     - 0.15, 0.15, 0.15
     - 0.15, 0.15, 0.15
   * - wpu, wmas, lmas (um)
     - 1.26, 0.42, 0.90
     - 1.26, 0.42, 0.90
   * - CR, PR
     - 2.00, 1.00
     - 1.00, 1.00
   * - cell area (um2)
     - 8.579
     - 7.277
   * - V_WL at its worst corner, sf_cold (mV)
     - 1430.2
     - 1430.2
   * - least read SNM with assist, sf_hot (mV)
     - 365.9
     - 259
   * - least cr2_read, fs_hot for the answer and ff_hot for the committed sizing (mV)
     - 33.0
     - -66.0

The committed sizing's figures are those of candidate 0 of the same search, the least cell with the committed driver, but for its read SNM at sf_hot, which is that of the "Cell-ratio sweep" note.

The answer's mismatch figures, mean minus 3 sigma of 40 samples, are 442.7 mV and 350.3 mV of read SNM at tt_cold and tt_hot, 687.6 mV and 634.6 mV of SRRV, and 1887.1 mV and 1889.4 mV of bit-line differential at ss_cold and sf_cold. The second simulation on its extracted views gives a least hold SNM of 630.7 mV and a least read SNM of 365.8 mV, both at sf_hot.

The search screened 48 candidates, and the driver's generator refused 43 other proposals. In 25 of them MPU could not be split into fingers of equal width that fit the row pitch, and in 18 MAS left no room for the gate bar or a contact. 16 candidates met every bound at the screen's corners. The first full stage ran the eight smallest of them, all least cells or close to them with a short MAS. Six of these met every bound at every corner and were then dropped by the mismatch check. The second full stage ran the other eight, and three more were dropped before the cell with CR = 2 passed. All nine were dropped on the column at the cold corners, seven on the mean minus 3 sigma of the differential, at sf_cold in six of them, and two because a sample's word line had not settled at ss_cold and its post script gave no figure.

The answer differs from the committed sizing because of the criterion. The least cell meets it only with an assist strong enough to lower the word line at ff_hot, and the ratioed driver then lowers it much more at the cold corners. With the committed MPU and MAS width, the least cell with MAS 0.375 um long meets the criterion at ff_hot by 5.8 mV, and with MAS 0.4 um long it misses by 3 mV, but its word line is at 795 mV at sf_cold, where its extracted column gives 696 mV of differential without mismatch and a mean minus 3 sigma of -655 mV with it. This is the cliff of review case R3. No assist length lies between the two, so the search grows the cell instead. The table gives the ladder of the screen, the least cell with the committed MPU and MAS width, from the same run.

.. list-table::
   :header-rows: 1

   * - lmas (um)
     - V_WL at sf_cold (mV)
     - cr2_read at ff_hot (mV)
   * - 0.900
     - 1430
     - -66.0
   * - 0.600
     - 1258
     - -43.7
   * - 0.500
     - 1154
     - -29.5
   * - 0.450
     - 1032
     - -17.7
   * - 0.400
     - 877
     - -3.0
   * - 0.375
     - 795
     - 5.8
   * - 0.350
     - 717
     - 15.6
   * - 0.300
     - 584
     - 38.8

.. figure:: assist_window.png
   :alt: V_WL at sf_cold and cr2_read at ff_hot against lmas, with the criterion's zero and the lengths 0.375 um and 0.4 um marked

   The picture gives the same cells in the batch form of the screen, with MAS from 0.3 to 0.9 um in steps of 25 nm, and was made by ``make doc-pictures`` at commit bbf729e.

The committed sizing stays signed off. It meets every row of the specification, and the criterion is the reference's, not a row. At that commit the answer could not be signed off as drawn either, since its wider pull-down made the 16-row column fail Magic's LU.2 on side B (case D7). Since commit 2ef09fb each cell has a p-tap on side B, and the answer is clean in every block ("Bitcell layout", section Taps), 0.349 um2 larger than the table gives. ``signoff/pending`` keeps the finding as the case assist_window. A word-line level that follows the nfet threshold, which review case R3 names as the alternative to the ratioed pair, is what would let the least cell meet the criterion.

Proof run
---------

The proof of an answer is the sign-off run. With ``--write`` the answer replaces ``design/sizing.toml``, and ``make test`` then judges it. An answer that is not to be signed off is judged as a variant instead. It is drawn into a folder of its own and ``signoff run`` reads it through ``-D``, as the points of the CR sweep are.

We ran the proof for a read SNM of 200 mV at every corner, with a short search of eight candidates, at commit 2ef09fb:

.. code-block:: text

   .venv/bin/aucell size --target read_snm=200 --screened 8 --full 1 --workers 6 \
       --runs build/proof-runs --out build/proof/sizing.toml --write
   .venv/bin/aucell draw --sizing build/proof/sizing.toml --out build/proof
   signoff run signoff/sram6t.toml -j 6 --only drc,lvs,pex,spec -D variant=-read200 \
       -D build=build/proof -D schematics=build/proof/cells

The answer is again the cell with CR = 2 and the committed driver, the sizing of ``tests/cases/sizing/cr2_00.toml``, since the least cell needs the assist window that the default search did not find. The search took 259 s on six cores. signoff's verdict is SIGNOFF PARTIAL, since the run was limited to drc, lvs, pex and spec. drc, lvs and pex pass on every block, the 16-row column and the array included. spec is open only on the pattern and droop rows, whose benches are not built. Its table gives the rows below, on the answer's extracted views.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - search
   * - hold_snm (mV)
     - at least 300
     - 630.68
     - sf_hot
     - 630.7
   * - read_snm (mV)
     - at least 100, and 200 in the target
     - 365.84
     - sf_hot
     - 365.9
   * - read_snm_mc (mV)
     - at least 1
     - 350.26
     - tt_hot, 40 samples
     - 350.3
   * - write_trip (mV)
     - at least 200
     - 468
     - fs_hot
     - 468.0
   * - srrv (mV)
     - at least 250
     - 803.22
     - tt_room
     - 803.2
   * - srrv_mc (mV)
     - at least 1
     - 634.64
     - tt_hot, 40 samples
     - 634.6
   * - bl_diff (mV)
     - at least 100
     - 1890.057
     - fs_hot
     - 1890.1
   * - cell_area (um2)
     - at most 15
     - 8.928
     - the cell's bounding box
     - 8.928

The last column gives the search's own figure. The read SNM, write trip and SRRV of the search come from the schematic in the batch form, and the rest from signoff sim on the answer's views, and all agree with signoff within 0.1 mV. The faults check was left out because the fault builds redraw ``design/sizing.toml`` into ``build/``, not into the variant's folder, so in a variant run they judge the committed cell.

Bad input and tests
-------------------

``tests/test_optimise.py`` holds the objective and the pick on made-up candidates: unequal areas and levels in both orders, a larger cell just inside and just past the one-step tie, a candidate just below a bound, which is rejected, and the worst corner in either order. It also holds the criterion's ``off``, which no other row takes, the header that says so, the bad inputs of ``aucell size`` and an unreachable target, which exits with status 1, prints the best figure of each row with its candidate, and writes nothing.

``tests/test_optimise_runs.py`` runs short searches of two or three candidates at tt_room with two mismatch samples. Two runs with one seed give the same candidates and figures, and a Dask ``LocalCluster`` of two workers, started by the test with its own run folders, gives the same as the local workers. The least cell meets the default target with a stronger assist and no larger area. With the criterion off, a search that screens the cell with CR = 2 first answers with the least cell, which misses the criterion at tt_room. A read SNM of 410 mV at tt_room, which the least cell with the committed driver does not reach (388 mV), is met with a lower word line, and the butterfly bench through ``signoff sim`` on the answer's own views gives its read SNM within 5 mV of the search's figure and more than 25 mV above that of the committed sizing.

Scale-out
---------

The screen and the full stage are independent jobs, one a group of candidates and corner, each in a run folder of its own and with one ngspice thread a run. By default they run on ``--workers`` local workers, two unless told. With ``--scheduler ADDRESS`` they go to a Dask distributed cluster that is already running, and the results come back in the order of the jobs, so the same seed gives the same answer. The project starts no scheduler of its own, and only the test starts a local cluster. The mismatch check and the second simulation are ``signoff sim`` runs on the machine that runs ``aucell size``, with ``-j`` set to ``--workers``.
