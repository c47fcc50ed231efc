Performance
===========

The search runs many candidate sizings at each corner. aucell runs them in the batch form of a template, where one ngspice process loads the corner's models once with the section's ``.param`` and ``.include`` lines, and then sets each candidate with ``alterparam`` and ``reset``. This note compares that form with one ngspice process a candidate, each loading the models with the kit's ``.lib`` call on the combined library.

Bench
-----

``make bench`` runs ``python -m aucell.benchmark``. It takes the hand deck, ``templates/hand.sp.j2`` with the trip sweep in 1 mV steps, at tt_room for 20 candidate sizings. The candidates are the default sizing with wn stepped from 0.42 um to 1.37 um in 0.05 um steps, so CR runs from 1.00 to 3.26. wn changes neither the cell height nor the finger count of the driver's pull-up, so one batch deck takes all 20 candidates.

Both ways run one after the other in the same run, each on one ngspice thread, and each way is timed whole with ``time.perf_counter``. The run folders are written to ``build/bench``. The bench then compares the figures of both ways candidate by candidate, and it exits non-zero and prints every difference when a figure differs or is missing on either side.

.. list-table::
   :header-rows: 1

   * - figures
     - agreement
   * - ``trip`` and ``read_level`` in V, ``read_state_mv`` and ``hold_state_mv`` in mV
     - within 0.1 mV
   * - ``leak_pd``, ``leak_pu`` and ``leak_pg`` in A
     - within a relative 1e-4

CI does not run the bench, and no limit in seconds is set on it. The ratio is a printed figure only.

Results
-------

The times below are from one run of ``make bench`` at commit d023c75.

.. list-table::
   :header-rows: 1

   * - way
     - total (s)
     - per candidate (s)
   * - ``.lib`` call, one process a candidate
     - 65.68
     - 3.284
   * - includes and ``alterparam``, one deck
     - 8.22
     - 0.411
   * - ratio
     - 8.0
     -

The figures of both ways agreed within the bounds above for all 20 candidates. In this run they were in fact equal in every digit that ngspice prints.

Use in the search
-----------------

The ratio comes from the model load. The ``.lib`` call reads every model file of the combined library, and that load takes most of the time of each process, because a whole candidate in the batch deck, analyses included, takes an eighth of it. In the search each deck therefore loads its models once, and a corner costs one load a deck (four in the screen) and the analyses of its candidates instead of one load a candidate and deck. The section Screen of the search below measures that.

Note that the ratio belongs to this deck. What is left per candidate in the batch deck is mostly the trip sweep of 1801 DC points, so a deck with longer analyses gains less from the batch form and one with shorter analyses gains more.

Cell-ratio sweep
----------------

``aucell sweep cr`` ("Cell-ratio sweep") runs seven cells at each corner on their schematics, and the read delay of each cell on its extracted cells through ``signoff sim``. Four decks a corner load the models once for all seven cells, and a fifth sweeps the word line of the cell of CR = 1. The bisections of SRRV and of the equal read level run one deck a step, and they make up most of the runs. At tt_room the sweep ran 206 ngspice decks on schematics, these five, 188 SRRV steps and 13 steps of the equal read level, and the eleven corners ran 2089, from 139 at sf_hot to 208 at sf_cold. signoff ran the column bench 77 times, once a point and corner, in seven ``signoff sim`` runs of one tool at a time. The comparison with the extracted cells at CR = 1 and 2 adds eight more.

The times were taken with ``time`` and three workers of one ngspice thread each. The first run used the machine's 8 cores, with the code that became commit 474eccc. The second ran on a clean clone at 474eccc, held to two cores with ``taskset -c 2,3`` while other runs used the rest of the machine, and it gave the same figures and pictures.

.. list-table::
   :header-rows: 1

   * - command
     - corners
     - wall time
     - user time
   * - ``make cr-figures``, which runs ``.venv/bin/aucell sweep cr --workers 3 --out build/sweep/cr`` and ``scripts/cr_plots.py``
     - 11
     - 8 min 3 s
     - 20 min 25 s
   * - the same on two cores
     - 11
     - 11 min 34 s
     - 21 min 20 s

One ``signoff sim`` of the column bench at all eleven corners with ``-j 1``, on the view of CR = 2.5, took 61 s on its own. The sweep starts the seven of them first, and the eleven corners on schematics follow as the workers come free.

Monte Carlo
-----------

``make mc`` ("Monte Carlo") ran 28,257 ngspice decks through ``signoff sim`` and the hand deck, most of them the 26,052 steps of the SRRV bisections. ``time make mc`` at commit 3aefcab took 3170 s of wall time and 21,362 s of user time on the machine's 8 cores, while short tests and a bench ran on two of them for part of that time. On 2 cores it would take about 2.5 hours. This is an estimate, scaled by the count of samples from a 50-sample run of the studies held to two cores, which took 900 s.

Screen of the search
--------------------

The search ("Optimiser") screens every candidate at a corner with four decks in their batch form: the butterfly bench, the write bench, the read of the cell with CR = 2 at full word line, and the transient of the column bench. ``make search-bench`` runs ``python -m aucell.search_bench``, which compares these decks with the same decks run one ngspice process a candidate, each loading the models with the kit's ``.lib`` call. It takes the search's starting candidates at sf_cold, which all draw MPU in two fingers, so one batch deck takes them all.

Each form as a whole is timed with ``time.perf_counter``, and each ngspice process from the write of its deck to the write of its log. The screen takes the ``.lib`` form and the probe below as parameters, so the bench swaps nothing in ``aucell.spice``. The decks of both forms carry ``rusage`` lines at the start of each candidate, after each ``reset`` and at the end of the control block, so that ngspice reports its own elapsed time and the analysis time of each candidate. The load, analysis and reset times below come from that accounting. One model load alone is timed as the ``.op`` of a resistor with the corner's models. The floor of a deck is one such load with the includes and the analyses of the batch deck, which is the least time that a batch deck of these analyses can take. The bench compares every figure of every candidate between the two forms, and it exits non-zero when one differs by more than 0.1 mV or is missing.

The figures below come from ``taskset -c 0,1 .venv/bin/python -m aucell.search_bench`` at commit 831bec9, with its eight starting candidates. The search ran on the other six cores at the same time. The figures of both forms agreed exactly for all eight candidates.

.. list-table::
   :header-rows: 1

   * - deck
     - batch (s)
     - ``.lib`` (s)
     - ratio
     - ``.lib`` load time (s)
     - floor (s)
   * - butterfly
     - 4.09
     - 47.22
     - 11.5
     - 42.81
     - 3.72
   * - write
     - 8.43
     - 49.18
     - 5.8
     - 39.98
     - 8.07
   * - read at CR = 2
     - 1.18
     - 44.86
     - 38.0
     - 43.90
     - 0.84
   * - column
     - 43.37
     - 103.90
     - 2.4
     - 60.64
     - 31.92
   * - total
     - 57.96
     - 246.97
     - 4.3
     - 187.33
     - 44.55

The batch form loads the models four times, in 2.69 s together, and the ``.lib`` form 32 times. One load alone took 0.16 s with the includes and 5.38 s with the ``.lib`` call. Of the 57.96 s of the batch form, the analyses took 43.92 s, ``alterparam`` and ``reset`` 9.86 s, the ``wrdata`` files and the other control commands 0.51 s, and the Python between the runs, which renders the decks and reads the figures, 0.89 s. Nearly all of the reset time falls in the column deck, where each reset rebuilds the circuit of 16 rows and 16 columns of cells with their drivers and column circuits.

The batch form is therefore 4.3 times faster than the ``.lib`` form here, against 8.0 for the hand deck of ``make bench``, and the aim of 50 is out of reach. Even at the floor the screen would be only 5.5 times faster, because the analyses themselves take 44 s of it and the ``.lib`` form spends only 187 s on its loads. The column transient alone takes about 4 s a candidate. A factor near 50 would need analyses about ten times shorter, for example a column bench with fewer cells or a coarser time step, and each such change moves the figures that the bounds judge. The resets of the column deck are the one large cost besides the analyses, at 17% of the batch time. We have not looked for a way to set the column's sizes without a reset.

Default search
--------------

The default search of "Optimiser", ``time make size`` at commit 7cc4a76 on the machine's 8 cores, took 1453 s of wall time and 8559 s of user time. A clean clone's ``.ci/run`` used cores 0 and 1 during its last eight minutes. The table gives its runs.

.. list-table::
   :header-rows: 1

   * - part
     - runs
   * - candidates screened at four corners
     - 48
   * - proposals refused by the generators, not simulated
     - 43
   * - candidates run at every corner, in two full stages
     - 16
   * - ngspice decks in the batch form, each one model load
     - 1000
   * - ``signoff sim`` runs on the candidates' own views
     - 28
   * - decks of those runs
     - 2155

Most of the batch decks are SRRV steps, 39 a full candidate, and the screen's decks take four model loads a group and corner. The signoff runs are the extracted column of the 16 full candidates, the mismatch check of the ten candidates tried, nine of them stopped after the column, and the second simulation of the answer.

Each batch deck loads the models once, so the search needed 1000 loads in its own decks and one in each of the 2155 signoff decks. Its wall time went mostly to the signoff runs. Of those, the extracted column runs cost the most, 11 a full candidate and 80 a candidate in the mismatch check, at about 6 s each on one core.

The short form is ``make run``, eight candidates screened, one run in full and four mismatch samples a corner. ``time taskset -c 0,1 make run`` at commit 320b3f7 took 257 s of wall time and 485 s of user and system time on two cores, with 99 batch decks and 4 ``signoff sim`` runs of 172 decks. Its answer is the cell with CR = 2, as in the default search. The default search needed 8972 s of user and system time on 8 cores. Scaled by that count of CPU seconds, it would take about 79 minutes on two cores. This is an estimate and not a run. Its mix of runs differs from the short form's, which has far fewer extracted column runs.

Array
-----

The pattern bench will run 16 operations on the extracted ``sram6t_array16x16`` ("16 x 16 array") at tt_room, ss_cold and fs_hot in CI. Before it is written, we timed its parts on this machine with one ngspice thread, held to two cores with ``taskset -c 6,7`` while other runs used the other six. ``make array-timing`` draws the array into ``build/array_timing``, runs signoff's drc, lvs and pex on it as the variant sram6t-array_timing, and then runs ``scripts/array_timing.py`` on the extracted array at tt_room.

The script writes one transient deck at a corner with the corner's model cards and the extracted array, whose drivers and column circuits are the drawn ones. PCB and the SELB of row 0 come through the precharge and select inverters of the column bench ("Benches", section Column). WE, RA, D and DB come from sources with edges of 50 ps, and the SELB of rows 1 to 15 is held at the periphery supply. Row 0 is written with alternating data, a 1 in column 0, and then read. Every cell starts with the opposite of its column's bit, set by ``.ic`` without ``uic``, so the write flips all 16 cells of row 0 and the 15 other cells of each column leak against the read. The transient takes the column bench's steps, 1 ps and at most 5 ps, and the run folder has signoff's start-up file.

.. list-table::
   :header-rows: 1

   * - time
     - event
   * - 0 to 2 ns
     - PCB is low and every column is precharged. RA is low.
   * - 2 ns
     - PCB rises and WE rises.
   * - 3 ns to 5 ns
     - SELB of row 0 is low, and its word line goes to VDD for the write.
   * - 5.5 ns
     - WE falls.
   * - 6 ns to 8 ns
     - PCB is low again, and RA rises.
   * - 9 ns
     - SELB of row 0 falls for the read.
   * - 15 ns
     - end of the run

The script prints ngspice's set-up time, which is its elapsed time at an ``rusage`` probe before the transient and covers parsing, the expansion of the subcircuits and the model load. It prints the transient's analysis time, which includes the initial operating point, and four figures. These are the word line's read level at the end of the run, the least margin of row 0 at 9 ns (Q - QB with the sign of the written bit), the least margin of all 256 cells at the end, and the least differential of the 16 columns at the strobe, 2 ns after the word line crosses half its level. The script exits non-zero when ngspice fails, a time or a figure is missing, a margin is below VDD/2, or a column reads less than 100 mV.

The extracted netlist is flat and already names its inner nets as the schematic does (``q_r0_c0``, ``wl_r0``), because signoff names the extracted nets after its LVS match. The script does not count on these names. It takes the word line of row r as the net that the pfets gated by SELB[r] drive, and Q and QB of the cell in row r and column c as the nets across the access devices on that word line from BL[c] and BLB[c]. A row whose pfets drive two nets, a cell without an access device on either bit line, and two cells on one storage net each stop the script. With parasitics = "rc" a device meets a piece of its net, named NET__PIECE, and the script takes the piece as its net. On the extracted array the map agreed with the schematic's names for all 16 word lines and 512 storage nodes. ``tests/test_array_timing.py`` checks the rule on a 2 x 2 array with Magic's layout names.

Measured runs
~~~~~~~~~~~~~

The runs below were made on the array work before it was committed as 22e4170, and ran the code of that commit. The signoff figures come from four runs of ``taskset -c 6,7 signoff run signoff/sram6t.toml --only drc,lvs,pex -D variant=-array_timing -D build=build/array_timing -D schematics=build/array_timing/cells``. signoff checks the six cells of the library in one run, and drc checks them as one layout, so only the extraction and the match of the array can be told apart, from the times of the files in its log folder.

.. list-table::
   :header-rows: 1

   * - part
     - time (s)
   * - whole run, wall time
     - 6.6 to 7.8
   * - drc, in report.json
     - 5.3 to 6.3
   * - lvs and pex, which share one extraction and match, in report.json
     - 6.1 to 7.3
   * - Magic's extraction of the array
     - 2.3 to 3.6
   * - netgen's match of the array
     - 0.2

The ngspice runs come from ``taskset -c 6,7 .venv/bin/python scripts/array_timing.py build/signoff/sram6t-array_timing/netlists/sram6t_array16x16.spice FOLDER`` with the options in the table, ``--corner``, ``--klu``, ``--rows 1`` (only row 0 of the storage nodes written out) and ``--max-step 20p``. The first run at tt_room was the one in ``make array-timing``. Under signoff's start-up file this ngspice solves with Sparse 1.3, as its log says, unless the deck asks for KLU. The rc run used a copy of the configuration with ``parasitics = "rc"`` in the array's ``[[cell]]``, run as the variant sram6t-array_rc and not committed. Its netlist holds 12,810 resistors against none.

.. list-table::
   :header-rows: 1

   * - corner
     - solver
     - nodes written out
     - largest step (ps)
     - parasitics
     - set-up (s)
     - transient (s)
   * - tt_room, two runs
     - Sparse
     - all
     - 5
     - c
     - 4.0, 4.1
     - 163.6, 178.6
   * - ss_cold
     - Sparse
     - all
     - 5
     - c
     - 4.4
     - 181.1
   * - fs_hot
     - Sparse
     - all
     - 5
     - c
     - 4.0
     - 180.0
   * - tt_room
     - Sparse
     - row 0
     - 5
     - c
     - 5.7
     - 188.2
   * - tt_room, two runs
     - KLU
     - all
     - 5
     - c
     - 5.8, 4.7
     - 71.5, 71.1
   * - ss_cold
     - KLU
     - all
     - 5
     - c
     - 4.2
     - 69.8
   * - fs_hot
     - KLU
     - all
     - 5
     - c
     - 4.2
     - 76.3
   * - tt_room, two runs
     - KLU
     - row 0
     - 5
     - c
     - 4.4, 5.6
     - 63.1, 63.6
   * - tt_room
     - KLU
     - all
     - 20
     - c
     - 4.5
     - 21.3
   * - tt_room
     - KLU
     - all
     - 5
     - rc
     - 6.4
     - 734.1

Two runs with KLU at tt_room and ss_cold side by side on the two cores took 66.6 and 65.2 s, no longer than alone. We put the spread between equal runs, up to 9%, down to the load on the other cores.

Every cell held its data in every run. The figures below, in mV, were the same to the printed 0.001 mV with either solver and either set of nodes written out. With the largest step at 20 ps the differential at tt_room was 1847.9 mV, and with rc it was 1849.8 mV, with a word line of 1576.0 mV at the node that keeps its name.

.. csv-table::
   :header: corner, word line, row 0 after the write, all cells at the end, differential at the strobe

   tt_room, 1603.6, 1800.0, 1800.0, 1848.2
   ss_cold, 1514.9, 1800.0, 1800.0, 1839.7
   fs_hot, 1681.4, 1799.9, 1799.5, 1844.9

Plan of the pattern bench
~~~~~~~~~~~~~~~~~~~~~~~~~

We take the 16 operations as eight writes and eight reads, each as long as in this deck, so that a run of the pattern bench is one set-up and eight times the transient above. The drc, lvs and pex of the array add less than 10 s to signoff's run and are left out. The CI times below are plans from these figures, not runs.

.. list-table::
   :header-rows: 1

   * - corner
     - with Sparse (min)
     - with KLU (min)
   * - tt_room
     - 23.9
     - 9.6
   * - ss_cold
     - 24.2
     - 9.4
   * - fs_hot
     - 24.1
     - 10.2

The last run in "CI time", at a02a928, took 1517 s on two cores, of which signoff's spec check took 407 s, at most 814 s of CPU time. signoff runs the benches on both cores, so one core must take two of the three pattern runs while the other takes the third and the rest of the spec check. With Sparse that gives a spec check of about 48 minutes and a CI run of about 67 minutes, above the limit of 60. Note also that signoff stops a run after 30 minutes unless the bench sets ``minutes``, and a run with Sparse would use 24 of them.

With KLU the spec check takes 23 to 24 minutes, whichever run shares its core with the rest of the spec check, and the CI run about 42 minutes. We therefore plan the pattern bench with KLU and ``minutes = 20``, twice its slowest corner. The solver is set by ``.options klu`` in the pattern bench's deck, or by ``options = "klu"`` under ``[spice]`` in ``signoff/sram6t.toml`` for every bench. signoff keeps a deck's own ``.options`` line, and the run's log then names KLU. The pattern bench sets ``.options klu`` in its deck, and "Pattern bench", section Solver and time, gives its measured time. The other benches, which run with Sparse, have not been timed with KLU. The droop bench is not counted here.

The other options gain less or cost figures. The array already has parasitics = "c", the default, and rc made the transient ten times slower. Writing out only row 0 saved 11% of the transient with KLU and nothing measurable with Sparse, and the pattern bench must keep every cell's Q to compare it with the data after the 16 cycles. A largest step of 20 ps made the transient 3.3 times shorter than with 5 ps and moved the differential by 0.2 mV. It would bring the CI run to about 35 minutes. It is not the step of the column bench, however, whose strobe the pattern bench shares, so we leave it as the next step should the droop bench need the time.
