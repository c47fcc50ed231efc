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

Each ngspice process and each form as a whole is timed with ``time.perf_counter``. The decks of both forms carry ``rusage`` lines at the start of each candidate, after each ``reset`` and at the end of the control block, so that ngspice reports its own elapsed time and the analysis time of each candidate. The load, analysis and reset times below come from that accounting. One model load alone is timed as the ``.op`` of a resistor with the corner's models. The floor of a deck is one such load with the includes and the analyses of the batch deck, which is the least time that a batch deck of these analyses can take. The bench compares every figure of every candidate between the two forms, and it exits non-zero when one differs by more than 0.1 mV or is missing.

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
