.. Written by scripts/pattern_table.py from the run folders of make pattern-corners at commit b7c5604. Do not edit.

.. list-table::
   :header-rows: 1

   * - corner
     - bit errors
     - least differential at the strobe (mV)
     - slowest read delay (ps)
     - least stored margin at the end (mV)
   * - tt_cold
     - 0
     - 1862.473
     - 107.909
     - 1799.909
   * - tt_room
     - 0
     - 1867.533
     - 77.635
     - 1799.676
   * - tt_hot
     - 0
     - 1869.081
     - 60.112
     - 1799.144
   * - ss_cold
     - 0
     - 1858.289
     - 180.677
     - 1799.594
   * - ss_hot
     - 0
     - 1867.924
     - 93.549
     - 1797.694
   * - ff_cold
     - 0
     - 1866.213
     - 64.083
     - 1799.980
   * - ff_hot
     - 0
     - 1864.650
     - 36.333
     - 1799.685
   * - sf_cold
     - 0
     - 1858.202
     - 94.362
     - 1799.947
   * - sf_hot
     - 0
     - 1869.833
     - 30.799
     - 1799.357
   * - fs_cold
     - 0
     - 1866.087
     - 121.057
     - 1799.822
   * - fs_hot
     - 0
     - 1860.804
     - 85.217
     - 1798.809
