CI time
=======

CI must end within 60 minutes on a 2-core machine. Each landing records the time of ``bash .ci/run`` on a fresh clone of main, with an empty HOME and the run held to two cores with ``taskset -c 0,1``. The machine has 8 cores.

.. list-table::
   :header-rows: 1

   * - commit
     - what runs
     - elapsed
   * - dd138e2
     - environment install, 24 unit tests of sizing and netlists and 8 of the layout, drawing, and ``signoff run signoff/sram6t.toml`` whole (drc, lvs and pex on the cell and the 2x2 tile, rebuilt, two faults)
     - 27 s
   * - 87d4124
     - the same, after the pull-up column was placed from the drawn contact offset
     - 25 s
   * - b16628d
     - environment install, 98 unit tests (some with ngspice and Magic) and one listed miss, drawing and rendering, and ``signoff run signoff/sram6t.toml`` whole, now with the driver and the butterfly bench at eleven corners and 80 mismatch samples, and four faults
     - 60 s
   * - b356408
     - the same with 209 unit tests, among them the batch engine at every corner and the hand models at the tt corners, and five faults
     - 72 s
   * - b232d53
     - the same with 265 unit tests and one listed miss, now with the write bench at eleven corners, the srrv bench at the tt corners with 80 mismatch samples of 11 steps each, and eight faults
     - 298 s
   * - c03c1c9
     - the same with 361 unit tests and one listed miss, now with the column circuit in drc, lvs and pex, the column bench and the qcrit bench at eleven corners, the leakage bench at the tt corners, and ``aucell mc column`` with 80 samples
     - 716 s
   * - b7f285d
     - the same with 590 unit tests and three listed misses, among them the bounds of every size, the readers' refusal of short sweeps and the butterfly picture
     - 578 s
   * - a75b9be
     - the same with 641 unit tests, the column bench with its word line loaded by a row of 16 cells, and the butterfly's middle-point figures
     - 851 s
   * - 474eccc
     - the same with 825 unit tests and one listed miss, now with the CR sweep's short form, the variant tests, the block sram6t_column16 and the CR = 2 cell judged as a variant
     - 862 s
   * - 1c196f5
     - the same with 940 unit tests and one listed miss, now with the SER model and the statistics of make mc
     - 927 s
   * - 44d5817
     - the same, with the record of the 500-sample Monte Carlo in the documents
     - 1269 s
   * - 320b3f7
     - the same with 1023 unit tests and one listed miss, now with the search's short runs, its Dask path on a local cluster of two workers, and the screen's speed bench
     - 1199 s
   * - 113a9ad
     - the same, with the search's documents
     - 1166 s
   * - 08ad087
     - the same, after the screen took its write and CR = 2 figures from the CR sweep's steps
     - 1228 s
   * - a02a928
     - the same with 1095 unit tests and one listed miss, now with the peer bitcell's tests, the latch-up check on every drawn block in ``make latchup``, and nine faults
     - 1517 s
   * - 218547d
     - the same with 1112 unit tests and one listed miss, now with the 16 x 16 array in drc, lvs and pex, in the CR = 2 variant and in ``make latchup``, and its word-line cut among ten faults
     - 1382 s
   * - 44e42c0
     - the same, after the word-line sweep and the write bench clear their own old curves and the peer takes the butterfly's records
     - 1322 s
   * - bbf729e
     - the same with 1221 unit tests and no listed miss, now with the p-tap of side B, the latch-up check along paths around the wells, the locks of the run folders and the refusals of the newcomer's trial, and without the layout tests' own DRC runs
     - 1332 s
   * - cd8cd8d
     - the same with 1309 unit tests, now with the pattern bench on the extracted array at tt_room, ss_cold and fs_hot, and the write-stack fault among eleven
     - 2089 s
   * - 043ec10
     - the same with 1333 unit tests on two pytest workers, after the bench steps and the drawn views moved into modules of their own
     - 1891 s
   * - d48442b
     - the same with 1349 unit tests, now with the level generator's study, after the search's full stage kept the screen's figures and the unit tests shared the search's runs
     - 1595 s
   * - a39367f
     - the same with 1395 unit tests, now with the implant check on every drawn block in ``make implants`` and the p-tap fault among twelve
     - 1646 s
   * - 59bd086
     - the same, after the cell's round-ups and the refusal tests of both layout checks shared their helpers
     - 1741 s

In the run at 87d4124, signoff reported 6 s for the faults check, which redraws and rechecks a copy of the project for each fault, and 4 s for drc. The install of the Python environment and the unit tests were not timed apart. In the run at b16628d, signoff reported 38 s for the spec check, which runs the butterfly bench, and pytest reported 5.4 s for the unit tests. In the run at b356408, signoff reported 33 s for the spec check and 8 s for the faults check, and pytest reported 15.7 s for the unit tests. In the run at b232d53, signoff reported 216 s for the spec check and 38 s for the faults check, and pytest reported 25.6 s for the unit tests. In the run at c03c1c9, signoff reported 392 s for the spec check and 61 s for the faults check, and pytest reported 84.0 s for the unit tests. The rest, about three minutes, went to the environment install, the drawing and ``aucell mc column``. In the run at b7f285d, signoff reported 323 s for the spec check and 54 s for the faults check, and pytest reported 74.6 s for the unit tests. In the run at a75b9be, signoff reported 412 s for the spec check and 54 s for the faults check, and pytest reported 93.3 s for the unit tests. Other simulations ran on the machine's other cores during that run, so its time is an upper bound. In the run at 474eccc, signoff reported 330 s for the spec check and 42 s for the faults check, and pytest reported 213.6 s for the unit tests. Other runs used the machine's other cores during it. In the run at 1c196f5, signoff reported 348 s for the spec check and 42 s for the faults check, and pytest reported 276.5 s for the unit tests. A Monte Carlo run used four of the machine's other cores during it. In the run at 44d5817, signoff reported 473 s for the spec check and 57 s for the faults check, and pytest reported 352.7 s for the unit tests. The search of the next issue ran on the machine's other six cores during it, so its time is an upper bound. In the run at 320b3f7, signoff reported 336 s for the spec check and 42 s for the faults check, and pytest reported 546.7 s for the unit tests. A search and a signoff run of its answer used the machine's other six cores during part of it. In the run at 113a9ad, signoff reported 332 s for the spec check and 42 s for the faults check, and pytest reported 532.1 s for the unit tests. Nothing else ran on the machine during it. In the run at a02a928, signoff reported 407 s for the spec check and 62 s for the faults check, and pytest reported 655.5 s for the unit tests. A signoff run of the array, the array's timing runs and a latch-up check used the machine's other six cores during it, so its time is an upper bound. In the run at 218547d, signoff reported 329 s for the spec check and 59 s for the faults check, and pytest reported 632.2 s for the unit tests. Nothing else ran on the machine during it. In the run at 44e42c0, signoff reported 328 s for the spec check and 52 s for the faults check, and pytest reported 598.1 s for the unit tests. Nothing else ran on the machine during it. In the run at bbf729e, signoff reported 326 s for the spec check and 52 s for the faults check, and pytest reported 682.3 s for the unit tests. Helpers' tests, a pattern run on the extracted array and the pictures' generators used the machine's other six cores during it, so its time is an upper bound. The run at cd8cd8d was held to cores 2 and 3. signoff reported 978 s for the spec check, of which the pattern bench at its three corners took the most, and 151 s for the faults check, and pytest reported 686.1 s for the unit tests. A refactor and its tests used four of the machine's other cores during it, so its time is an upper bound. It stays under the 45 minutes that the pattern's issue sets. In the run at 043ec10, held to cores 0 and 1, signoff reported 1084 s for the spec check and 151 s for the faults check, and pytest reported 360.8 s for the unit tests on two workers. A repeat run of the unit tests used two of the machine's other cores during part of it, so its time is an upper bound. In the run at d48442b, held to cores 0 and 1, signoff reported 895 s for the spec check and 137 s for the faults check, and pytest reported 292.39 s for the unit tests. One short ngspice run used another core at its start. A run at 0faa82c, which differs from d48442b in one test's key of its kept runs and in sentences of doc/generator.rst, took 1633 s, with 943 s for the spec check, 139 s for the faults check and 281.72 s for the unit tests. Nothing else ran on the machine during it. In the run at a39367f, held to cores 0 and 1, signoff reported 941 s for the spec check and 140 s for the faults check, and pytest reported 294.54 s for the unit tests. Nothing else ran on the machine during it. In the run at 59bd086, held to cores 0 and 1, signoff reported 1008 s for the spec check and 136 s for the faults check, and pytest reported 302.05 s for the unit tests. Nothing else ran on the machine during it.

Unit tests
----------

The unit tests were timed apart on two cores. The run before is ``taskset -c 4,5 .venv/bin/python -m pytest -q -p no:cacheprovider tests --durations=25`` on an export of commit cd8cd8d. The run after is the same command with ``-n 2 --dist loadgroup``, as ``make unit`` now runs it, on the tree of commit 043ec10, which has 24 tests more, most of them the new tests of ``aucell.views``. Other runs used the machine's other cores during both runs, so each time is an upper bound. A second run after, on the same tree and cores, took 397.4 s.

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - tests
     - elapsed
   * - before, one process
     - cd8cd8d
     - 1309 passed
     - 685.4 s
   * - after, two workers
     - 043ec10
     - 1333 passed
     - 368.0 s

Six changes shortened the run. The search of the default target runs once in a module-scoped fixture, and the tests of the same seed and of the Dask cluster compare their explore with the one inside it. The searches with the criterion off and with a target beyond the committed word line check mismatch at the first corner of each statistical row, since neither case is decided by the mismatch check. The second of them takes the committed cell's figures from its own screen, whose first candidate is that cell at tt_room, in place of a run of its own. The variant runs of ``tests/test_layout.py`` keep only the layout of the block that each case reads. The test of a missing sizing runs ``make cr-views`` on that sizing alone. pytest-xdist runs the tests on two workers, and ``tests/conftest.py`` keeps the tests that read one module-scoped run on one worker, so that the run is made once.

The ten slowest steps of each run follow. With two workers, a test shares the two cores with the other worker's test, so it takes longer than it does alone. The setup of the test of the same seed is the search of the default target.

.. list-table:: Before, at cd8cd8d
   :header-rows: 1

   * - time (s)
     - phase
     - test
   * - 81.4
     - call
     - ``test_optimise_runs.py::test_a_target_beyond_the_committed_word_line_gets_a_lower_one_proved_on_its_own_views``
   * - 71.7
     - call
     - ``test_optimise_runs.py::test_the_least_cell_with_a_stronger_assist_meets_the_default_target``
   * - 71.1
     - call
     - ``test_optimise_runs.py::test_with_the_criterion_off_the_answer_is_the_least_cell``
   * - 41.4
     - setup
     - ``test_cr.py::test_the_short_form_gives_every_figure``
   * - 39.3
     - call
     - ``test_search_bench.py::test_real_screen_of_two_candidates``
   * - 34.3
     - call
     - ``test_optimise_runs.py::test_a_dask_cluster_gives_the_answer_of_the_local_workers``
   * - 33.4
     - call
     - ``test_optimise_runs.py::test_two_runs_with_the_same_seed_give_the_same_answer``
   * - 31.6
     - setup
     - ``test_optimise_runs.py::test_two_runs_with_the_same_seed_give_the_same_answer``
   * - 22.5
     - call
     - ``test_variants.py::test_a_missing_sizing_fails_the_cr_views``
   * - 19.2
     - call
     - ``test_peer.py::test_the_read_at_the_driver_level_agrees_with_a_forced_word_line``

.. list-table:: After, at 043ec10
   :header-rows: 1

   * - time (s)
     - phase
     - test
   * - 98.2
     - setup
     - ``test_optimise_runs.py::test_two_runs_with_the_same_seed_give_the_same_answer``
   * - 74.0
     - call
     - ``test_optimise_runs.py::test_a_target_beyond_the_committed_word_line_gets_a_lower_one_proved_on_its_own_views``
   * - 71.1
     - call
     - ``test_optimise_runs.py::test_with_the_criterion_off_the_answer_is_the_least_cell``
   * - 59.7
     - call
     - ``test_search_bench.py::test_real_screen_of_two_candidates``
   * - 45.0
     - call
     - ``test_optimise_runs.py::test_a_dask_cluster_gives_the_answer_of_the_local_workers``
   * - 41.5
     - setup
     - ``test_cr.py::test_the_short_form_gives_every_figure``
   * - 39.4
     - call
     - ``test_optimise_runs.py::test_two_runs_with_the_same_seed_give_the_same_answer``
   * - 21.0
     - call
     - ``test_peer.py::test_the_read_at_the_driver_level_agrees_with_a_forced_word_line``
   * - 17.9
     - call
     - ``test_mismatch.py::test_the_column_check_runs_on_drawn_views``
   * - 13.3
     - call
     - ``test_variants.py::test_a_variant_judges_its_own_schematics``

The after run is above the 300 s aimed at. Under ``/usr/bin/time``, the run after took 725 s of processor time on its two cores, and the six tests of ``tests/test_optimise_runs.py`` alone, run at 043ec10 with the same options, took 366 s. Their searches and explores each run a screen, a full stage and an extracted column of their own, and the three searches that find an answer add its mismatch check and its second simulation.

Two later changes shortened the run again. The full stage of the search keeps each candidate's figures from the screen at the screen's corners and runs only SRRV there, which also shortens ``aucell size`` (doc/optimiser.rst). The test of a target beyond the committed word line runs the same screen, full stage and signoff runs on the same candidate and views as the search of the default target, so ``tests/test_optimise_runs.py`` keeps those runs in a module-scoped fixture and gives that test copies of their folders and figures. The Dask test takes its extracted column the same way, since the cluster runs only the screen's and the full stage's jobs. The test of the same seed still runs its whole explore again.

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - tests
     - elapsed
     - processor time
   * - before
     - 6fa907d
     - 1333 passed
     - 359.5 s
     -
   * - after
     - bfc7158
     - 1336 passed
     - 308.6 s
     - 610.1 s
   * - after, with the column reader's synthetic reads on a 5 ps step
     - 73ea232
     - 1349 passed
     - 289.7 s
     - 574.2 s

The three runs are ``taskset -c 0,1 .venv/bin/python -m pytest -q -p no:cacheprovider tests -n 2 --dist loadgroup`` on the tree of their commit, the later two under ``/usr/bin/time``. Other runs used the machine's other cores during the first two, and nothing else ran during the third. A run of the tree between the two changes took 300.5 s. The column reader's tests then wrote their synthetic reads on a 5 ps step, on which every edge of those reads lies, and kept the deck's 1 ps step only for the two cases that end 1 ps either side of the strobe. With that and the 13 tests of the level generator's study, the run at 73ea232 took 289.7 s. The CI run of 30496a5 on the machine that judges a landing reported 300.91 s for the same 1333 tests, against 359.5 s here at 6fa907d, which differs from it only in a fault patch's hunk header.

The ten slowest steps of the run at 73ea232 follow. The setup of the test of the same seed is still the search of the default target, whose mismatch check at all four statistical corners takes most of it.

.. list-table:: At 73ea232
   :header-rows: 1

   * - time (s)
     - phase
     - test
   * - 79.55
     - setup
     - ``test_optimise_runs.py::test_two_runs_with_the_same_seed_give_the_same_answer``
   * - 59.68
     - call
     - ``test_optimise_runs.py::test_with_the_criterion_off_the_answer_is_the_least_cell``
   * - 58.62
     - setup
     - ``test_cr.py::test_the_short_form_gives_every_figure``
   * - 55.02
     - call
     - ``test_search_bench.py::test_real_screen_of_two_candidates``
   * - 24.17
     - call
     - ``test_optimise_runs.py::test_two_runs_with_the_same_seed_give_the_same_answer``
   * - 21.70
     - call
     - ``test_peer.py::test_the_read_at_the_driver_level_agrees_with_a_forced_word_line``
   * - 20.66
     - call
     - ``test_optimise_runs.py::test_a_dask_cluster_gives_the_answer_of_the_local_workers``
   * - 17.14
     - call
     - ``test_mismatch.py::test_the_column_check_runs_on_drawn_views``
   * - 12.53
     - call
     - ``test_variants.py::test_a_variant_judges_its_own_schematics``
   * - 12.28
     - call
     - ``test_ser.py::test_the_batch_qcrit_at_cr_1_and_tt_room_meets_the_signoff_bench``
