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

Each candidate is first drawn by the cell and driver generators. A candidate that either generator refuses, for instance a driver that does not fit the row pitch, is not simulated and counts as failed. The cell's area is the bounding box of the drawn cell.

Optuna's TPE sampler proposes the candidates, with a fixed seed. The first 17 are fixed. They are the least cell with the committed driver, the least cell with CR of 2, 1.5 and 1.25, and the least cell with MAS shortened in steps of 25 nm from 0.6 to 0.3 um. The cell with CR = 2 meets the criterion below with any assist, so even a short search starts with an answer in reach. A sampler alone would seldom draw all six cell sizes at their least at once, and the least cell is the answer whenever some driver makes it meet the target. The sampler then takes over and is told each candidate's area as the value to minimise, with each bound as a constraint.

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

The screen's corners are those where the rows bind on the least cell. The word line falls lowest at sf_cold, the read is slowest at ss_cold, the write trip is least at fs_hot, and the criterion below binds at ff_hot, where the committed driver falls furthest short of the level it needs.

In the full stage the bit-line differential is then taken again from signoff's column bench on the candidate's extracted views, through ``signoff sim``, and it replaces the schematic's figure. The schematic carries no junction or wiring capacitance on its bit lines. With a low word line it reads hundreds of mV more than the extracted column, 326 mV against 51 mV at sf_cold for the least cell with MAS 0.3 um long, so near the cold cliff its figure says nothing.

The full candidates that meet every bound at every corner are then taken in the order of the objective below. Each one in turn is drawn into a views folder of its own and checked with mismatch and a second simulation, both through ``signoff sim`` with ``-D build`` and ``-D schematics`` pointing at those views. signoff extracts them, so the checks see the candidate's own layout and never the committed ``cells/`` or ``build/gds``. The first candidate that passes both is the answer. A candidate that fails either, or whose runs give no figure, is dropped and the next is tried, up to eight.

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

``--target read_snm=150,hold_snm=350`` replaces the bounds that it names, and ``--mc-target`` the statistical ones. They change the search only, never signoff's rows. An unknown row, a negative or non-numeric bound, or an unknown corner in ``--corners`` or ``--screen`` stops the command with a one-line message before anything runs.

Objective
---------

The objective is the least cell area. Among the candidates whose area lies within one grid step of the least, that is 5 nm times the longer side of the least cell, the search takes the highest V_WL at its worst corner. A high word line keeps the read fast and the driver's static current low. We do not maximise the least margin. The bit-line margin is far larger than the others, and a maximin would walk the word line down onto the cliff of the cold corners (review case R3).

The sampler minimises the area less 1e-5 times the worst V_WL in mV, and the pick among the full candidates applies the rule above exactly.

Counts
------

One screened candidate takes four analyses a corner, the butterfly, write, CR = 2 read and column decks, so 16 at the four corners of the screen. The candidates of a group share each deck, so a corner costs four model loads a group. A full candidate takes the same four analyses at all eleven corners and about 13 SRRV steps at each of the three typical corners, about 83 analyses, and then signoff's column bench on its extracted views at the eleven corners. The mismatch check of one winner is the largest part. Its 40 samples at two corners take about 1,200 signoff decks, most of them SRRV steps, and the second simulation adds eleven butterfly runs.

The default counts are fixed in ``aucell.optimise``: 48 candidates screened in batches of eight, the best eight run in full, and up to eight of those checked with mismatch in turn. They are no limit in time. A proposal that the generators refuse is told to the sampler as failed and asked again, up to 25 times a place, so the 48 are all simulated. The refused proposals are counted apart.

Default search
--------------

DEFAULT_SEARCH

Proof run
---------

PROOF_RUN

Bad input and tests
-------------------

``tests/test_optimise.py`` holds the objective and the pick on made-up candidates: unequal areas and levels in both orders, a larger cell just inside and just past the one-step tie, a candidate just below a bound, which is rejected, and the worst corner in either order. It also holds the bad inputs of ``aucell size`` and an unreachable target, which exits with status 1, prints the best figure of each row with its candidate, and writes nothing.

``tests/test_optimise_runs.py`` runs short searches of two or three candidates at tt_room with two mismatch samples. Two runs with one seed give the same candidates and figures, and a Dask ``LocalCluster`` of two workers, started by the test with its own run folders, gives the same as the local workers. The least cell meets the default target with a stronger assist and no larger area. A read SNM of 410 mV at tt_room, which the least cell with the committed driver does not reach (388 mV), is met with a lower word line, and the butterfly bench through ``signoff sim`` on the answer's own views gives its read SNM within 5 mV of the search's figure and more than 25 mV above that of the committed sizing.

Scale-out
---------

The screen and the full stage are independent jobs, one a group of candidates and corner, each in a run folder of its own and with one ngspice thread a run. By default they run on ``--workers`` local workers, two unless told. With ``--scheduler ADDRESS`` they go to a Dask distributed cluster that is already running, and the results come back in the order of the jobs, so the same seed gives the same answer. The project starts no scheduler of its own, and only the test starts a local cluster. The mismatch check and the second simulation are ``signoff sim`` runs on the machine that runs ``aucell size``, with ``-j`` set to ``--workers``.
