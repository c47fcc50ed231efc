Pattern bench
=============

The pattern bench shows that the array stores and returns data. It writes and reads the corner words of the extracted ``sram6t_array16x16``, with its drivers and column circuits as drawn, in 16 cycles. Its figure ``bit_errors`` is judged by the row pattern_errors of the specification, at most 0 wrong bits at tt_room, ss_cold and fs_hot.

Deck
----

``benches/pattern.sp`` is rendered by ``aucell benches`` from ``templates/pattern.sp.j2`` and the pattern's definition ``templates/pattern.toml``, and signoff's rebuilt check holds the committed deck equal to a fresh one. signoff puts the extracted array in place of the schematic.

PCB comes through the column bench's precharge inverter, and each SELB through a select inverter of its own, so the array sees the edges of kit devices. RA, WE and every D and DB come from sources with edges of 50 ps. VDD and VDDC are held at the corner's supply. Every storage node starts from ``.ic`` without ``uic``, so the operating point starts from the pattern's start data.

A bit is 1 when Q holds VDD. The checkerboard gives the cell of row r and column c the bit (r + c) mod 2, and its inverse gives the other. Rows 0 and 15, which the pattern writes, start from the inverse of their first write, so that every write flips every cell of its row. Every other row starts from the checkerboard.

Cycles
------

Each cycle lasts 5 ns and starts with the precharge. The times below are from the start of a cycle.

.. list-table::
   :header-rows: 1

   * - control
     - in a write
     - in a read
   * - precharge, PCB low
     - 0 to 1.5 ns
     - 0 to 1.5 ns
   * - D and DB set
     - at 0.5 ns
     - held
   * - WE
     - 1.5 to 4.6 ns
     - low
   * - select of the row, SELB low
     - 2.0 to 4.4 ns
     - 2.0 to 4.4 ns
   * - RA
     - low, so that the word line reaches VDD
     - high for the whole cycle

The word line of a read crosses its 50% point about 0.25 ns after the select, and the strobe comes 2 ns later, before the select ends.

.. list-table::
   :header-rows: 1

   * - cycle
     - start (ns)
     - operation
     - row
     - data
   * - 1
     - 0
     - write
     - 0
     - checkerboard
   * - 2
     - 5
     - read
     - 0
     -
   * - 3
     - 10
     - write
     - 15
     - checkerboard
   * - 4
     - 15
     - read
     - 15
     -
   * - 5
     - 20
     - read
     - 7
     - start data, never written
   * - 6
     - 25
     - write
     - 0
     - inverse
   * - 7
     - 30
     - read
     - 0
     -
   * - 8
     - 35
     - write
     - 15
     - inverse
   * - 9
     - 40
     - read
     - 15
     -
   * - 10
     - 45
     - write
     - 0
     - checkerboard
   * - 11
     - 50
     - read
     - 0
     -
   * - 12
     - 55
     - write
     - 15
     - checkerboard
   * - 13
     - 60
     - read
     - 15
     -
   * - 14
     - 65
     - read
     - 0
     -
   * - 15
     - 70
     - read
     - 15
     -
   * - 16
     - 75
     - read
     - 7
     - start data, never written

Each of the four corner cells, in rows 0 and 15 and columns 0 and 15, is thus written to 0 and to 1 and read back after each write. Row 7 is read after the writes and reads around it, at the middle and at the end, so that its start data is seen to come back.

Reading the run
---------------

The deck writes the word lines of the rows it reads and every bit line, at every time step, and the storage nodes of every cell at steps of 0.25 ns. ``aucell.pattern`` reads them after each run.

A read bit is right when the differential BL - BLB of its column, 2 ns after the word line's 50% point as in the column bench (case S2 in "Design review"), has the sign of the expected bit and is at least 100 mV. The 50% point is taken on the word line's own settled level in the read. Every cell is compared at the end of each cycle with what it must hold, the last data written to it or its start data. A cell that is wrong at any cycle end counts once, so a cell that flipped and was later written over still counts. ``bit_errors`` is the count of wrong read bits and wrong cells.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - judged by
   * - ``bit_errors``
     - wrong read bits and wrong cells
     - pattern_errors, at most 0
   * - ``least_read_mv``
     - the least differential of the expected sign at a strobe
     - no row
   * - ``slowest_read_ps``
     - the slowest read, from the word line's 50% point until the differential of the expected sign reaches 100 mV
     - no row
   * - ``least_stored_mv``
     - the least Q - QB of the expected sign over all cells at the end
     - no row

The reader prints a line for each wrong bit, and it writes ``reads.csv`` and ``cells.csv`` into the run folder with every read bit and every cell's final value, for the Verilog model's comparison. It refuses a run whose files lack a vector, whose vectors have other names than the array's schematic gives them (``wl_rR``, ``q_rR_cC`` and ``qb_rR_cC``), whose transient stops short, or whose log does not name KLU.

Note that the strobe cannot see a slow cell. A read at ss_cold is complete long before the strobe, so a cell whose read current fell to a small part of its value would still give the right sign and more than 100 mV at the strobe. The slowest read delay is printed for that reason, and no row judges it.
