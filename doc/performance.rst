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

The ratio comes from the model load. The ``.lib`` call reads every model file of the combined library, and that load takes most of the time of each process, because a whole candidate in the batch deck, analyses included, takes an eighth of it. In the search each corner therefore loads its models once, and a corner costs one load and the analyses of its candidates instead of one load a candidate.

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
