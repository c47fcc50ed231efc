Monte Carlo
===========

The specification judges mismatch with 40 samples a corner, and CI runs those rows. ``make mc`` runs 500 samples of the same figures on the extracted cell, driver and column, outside CI, so that the tails rest on more than the 3-sigma rows and the reference's measured distributions have a sky130 counterpart. This note gives the run, its tables and histograms, and the hand deck's levels with mismatch.

Method
------

``make mc`` runs three commands:

.. code-block:: text

   .venv/bin/python -m aucell.cli mc study --samples 500 --out build/mc
   .venv/bin/python scripts/mc_plots.py build/mc/mc.json doc
   .venv/bin/python -m aucell.cli mc hand --samples 200 --out build/mc/hand

``aucell mc study`` runs four studies, each one ``signoff sim`` of one bench with ``--samples 500`` in a run folder of its own under ``build/mc``. signoff sets the kit's mismatch switches and a fixed seed for each sample, so a second run gives the same samples. Each study runs the corners of its row, and signoff's own mean minus and plus 3 sigma in ``values.csv`` must equal ours to 1 uV, or the command stops.

.. list-table::
   :header-rows: 1

   * - study
     - bench and figure
     - corners
     - row
   * - read SNM with assist
     - butterfly, ``read_snm_mv``
     - tt_cold, tt_hot
     - read_snm_mc
   * - SRRV with assist
     - srrv, ``srrv_mv``
     - tt_cold, tt_room, tt_hot
     - srrv_mc
   * - SRRV at full word line
     - srrv, ``srrv_mv``, with ``--at ra=0.0``
     - tt_room
     - none, printed beside srrv_mc
   * - bit-line differential
     - column, ``bl_diff_mv``
     - ss_cold, sf_cold
     - bl_diff

SRRV with assist also runs at tt_room, which has no row, because the reference measured at room temperature. With RA low the driver's MAS is off and the word line rises to the full VDD, which is the reference's first condition. The bit-line differential has no statistic in its row, so every sample must meet it, and the study gives its tail beside the rows that have one. For each figure the command prints the nominal run, the mean, the sigma, the mean minus 3 sigma, the least sample and the normal-tail estimate of the share of cells below the row's limit. ``aucell.mismatch.statistics`` computes them, and ``tests/test_monte_carlo.py`` checks it against a hand calculation on a short list. The samples are kept in ``build/mc/mc.json``, from which ``scripts/mc_plots.py`` draws the histograms.

Run
---

The figures below come from ``time make mc`` at commit 3aefcab, on this machine's 8 cores.

.. list-table::
   :header-rows: 1

   * - part
     - ngspice runs
   * - read SNM with assist, 500 samples and the nominal run at two corners
     - 1,002
   * - SRRV with assist, 500 samples and the nominal run at three corners, 13 steps each
     - 19,539
   * - SRRV at full word line, 500 samples and the nominal run at tt_room
     - 6,513
   * - bit-line differential, 500 samples and the nominal run at two corners
     - 1,002
   * - hand deck, 200 samples and the nominal run
     - 201

The design review counted about 19,500 SRRV steps for three conditions (case B10). The fourth condition, SRRV at full word line, adds a third as many again. ``time make mc`` took 3170 s of wall time, 52.8 minutes, and 21,362 s of user time. Short tests and a bench ran on two of the cores for part of that time, so the figure is an upper bound for an idle machine. On 2 cores we estimate about 2.5 hours. That estimate scales a 50-sample run of the studies held to two cores (``taskset -c 4,5 .venv/bin/python -m aucell.cli mc study --samples 50``, 900 s, on the working tree just before commit 1c196f5) by the count of samples, and adds the hand deck. It is an estimate and not a run. CI does not run ``make mc``, and it keeps the 40-sample rows of the specification.

Results
-------

The table gives each figure in mV. P is the normal-tail estimate of a sample below the limit.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - nominal
     - mean
     - sigma
     - mean - 3 sigma
     - least
     - limit
     - P
   * - read SNM with assist
     - tt_cold
     - 437.5
     - 405.8
     - 31.1
     - 312.7
     - 293.5
     - 1
     - 3.8e-39
   * - read SNM with assist
     - tt_hot
     - 340.8
     - 307.7
     - 32.4
     - 210.5
     - 190.7
     - 1
     - 1.5e-21
   * - SRRV with assist
     - tt_cold
     - 762.9
     - 715.4
     - 50.9
     - 562.7
     - 533.9
     - 1
     - 5.2e-45
   * - SRRV with assist
     - tt_room
     - 715.0
     - 666.8
     - 51.1
     - 513.6
     - 480.6
     - 1
     - 4.0e-39
   * - SRRV with assist
     - tt_hot
     - 685.0
     - 629.0
     - 56.9
     - 458.4
     - 419.0
     - 1
     - 1.2e-28
   * - SRRV at full word line
     - tt_room
     - 566.7
     - 515.8
     - 53.2
     - 356.2
     - 317.9
     - 1, not judged
     - 1.9e-22
   * - bit-line differential
     - ss_cold
     - 1886.5
     - 1886.5
     - 0.4
     - 1885.1
     - 1885.0
     - 100
     - below 1e-300
   * - bit-line differential
     - sf_cold
     - 1888.5
     - 1888.5
     - 0.5
     - 1887.0
     - 1887.0
     - 100
     - below 1e-300

Every row is met, each by a wide margin. The least of the 500 samples lies 190.7 mV above zero for the read SNM at tt_hot and 419.0 mV above it for SRRV at tt_hot, so the normal tails below are extrapolations far past the samples. The bit-line differential hardly moves with mismatch. The column bench strobes it 2 ns after the word line's half point, when the low bit line has long reached VSS, so the differential is the whole swing and mismatch changes the read delay instead ("Benches", section Column).

.. figure:: mc_histograms.png

   The samples of each study with a normal density of their mean and sigma, the mean minus 3 sigma and the row's limit. The limit of the bit-line differential lies far below its samples and is named instead of drawn.

Beside the reference
--------------------

The reference measured SRRV on its 65 nm cell with CR = 1 and PR = 1 at a VDD of 1.2 V and room temperature ("A 65-nm Reliable 6T CMOS SRAM Cell with Minimum Size Transistors", Section VI). It gives the mean and sigma for the word line at VDD and at 1.0 V, and the normal-tail probability of a cell with SRRV below zero, at the full cell supply and at a cell supply 10% low. We set our SRRV at tt_room beside it, with RA low for the full word line and RA high for the lowered one. For the cell supply 10% low we give the probability that SRRV is below 10% of VDD, 180 mV, at the full cell supply. SRRV is already the drop of the cell supply that the cell survives, so a cell whose SRRV is below 180 mV is one that fails with its supply 10% low. The reference's tails are copied as printed.

.. list-table::
   :header-rows: 1

   * - condition
     - mean (mV)
     - sigma (mV)
     - P(SRRV < 0)
     - cell supply 10% low
   * - 65 nm, word line at VDD
     - 309.8
     - 51.6
     - 1.00e-9
     - 1.19e-4
   * - sky130, RA low, word line at VDD
     - 515.8
     - 53.2
     - 1.6e-22
     - 1.4e-10
   * - 65 nm, word line at 1.0 V
     - 451.4
     - 47.8
     - 1.893e-21
     - 2.1e-12
   * - sky130, RA high, word line from the driver
     - 666.8
     - 51.1
     - 3.1e-39
     - 7.9e-22

The two processes differ in supply, threshold and oxide, so the table is context and no target. Our means lie well above the reference's at both word-line levels, and our sigma is close to its. The assist raises the mean of SRRV by 151.1 mV at tt_room and changes its sigma by -2.1 mV. It buys margin by moving the distribution, not by narrowing it, and the reference shows the same. Its lowered word line moves the mean by 141.6 mV and the sigma by -3.8 mV.

Hand deck levels
----------------

``aucell mc hand`` runs the circuits of the hand deck (``templates/hand.sp.j2``, "Hand models") in the batch form, once without mismatch and once for each seed from 1 to 200, with the kit's mismatch switches on. V_TRIP is the switching point of an inverter of PD and PU from the ``.dc`` sweep in 1 mV steps, and V_READ the level of the node that stores 0 during a read at full word line, from the ``.op``. The nominal figures are those of the hand models' proof at tt_room. A mean further than 5 mV from its nominal figure would show that the mismatch switches shift the process as well as spread it, and the command then exits non-zero.

.. list-table::
   :header-rows: 1

   * - level
     - nominal (mV)
     - mean (mV)
     - mean less nominal (mV)
     - sigma (mV)
     - least (mV)
     - 65 nm sigma (mV)
   * - V_TRIP
     - 830.7
     - 828.8
     - -1.9
     - 37.4
     - 736.7
     - 30
   * - V_READ
     - 315.2
     - 317.5
     - +2.2
     - 32.5
     - 241.1
     - 34

The sigma of V_TRIP is larger than the reference's 30 mV and that of V_READ is close to its 34 mV (Section III.B). Both are far below the gap of 515.5 mV between the two nominal levels, which is the read margin of Section III.B of the reference at full word line.
