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

Solver and time
---------------

The extracted array is solved with KLU, which the deck asks for with ``.options klu``. signoff keeps that line, and ngspice's log then says "Using KLU as Direct Linear Solver". The reader refuses a run whose log lacks that line, since with ngspice's default solver the pattern takes about 24 minutes a corner ("Performance", section Array) and the three corners of CI would run past their time.

One corner took 6 min 25 s on one core, from ``time signoff sim signoff/sram6t.toml pattern --corner tt_room --samples 0 -j 1`` with the deck of commit 18cb2b0. The three corners of the row took 5 min 57 s together on six cores in the first run of ``make pattern-corners`` at the same commit, so a corner takes about 6 minutes whatever its process. The bench's ``minutes`` is therefore 20, about three times that.

Faults
------

The fault ``write_stack_open`` in ``signoff/sram6t.toml`` leaves WEA, the write-enable device between BL and WDA, out of both the column circuit's layout generator and its schematic generator (``tests/faults/write_stack_open.patch``). Every column then lacks its path from BL to VSS in a write, so no cell can be written to 0. LVS still matches, since the layout and the schematic both lack the device, and the storage nodes keep their names. Only the pattern sees the fault.

It is a command fault. Its command draws the patched copy, renders the benches and runs ``pattern_short``, the pattern's first write and read alone (``templates/pattern_short.toml``), through ``signoff sim ... --corner tt_room --samples 0 -j 1``, which takes about a minute. Its ``says`` is the reader's line for the first wrong bit, ``wrong read: cycle 2, row 0, column 0``. A fault with ``fails = "spec:pattern_errors"`` would run the whole pattern at its three corners with one core a fault on a 2-core machine, about 29 minutes, and take CI past 60 minutes (case P4 in "Design review").

On a patched copy of the tree of this landing, judged first by ``signoff run --only drc,lvs,pex`` as a variant, drc, lvs and pex pass on every block, and the extracted array holds 1696 devices, 16 fewer than the clean one. In ``pattern_short`` the eight even columns of row 0 keep the 1 that the write should have turned into a 0, the reader counts 16 wrong bits (eight reads and eight cells), and the odd columns, which are written through BLB, flip as they should.

A swap of two word lines is not planted, for the reason that "16 x 16 array", section Faults, gives.

Results
-------

The row pattern_errors is met at its three corners in ``signoff run signoff/sram6t.toml``, and "CI time" names the run. ``make pattern-corners`` runs the pattern at all eleven corners outside CI and writes the table below with ``scripts/pattern_table.py``.

.. include:: pattern_corners.rst

Every corner gives no wrong bit, and every cell holds its data within 3 mV of the full supply at the end. The slowest read, 180.7 ps at ss_cold, is about 11 times shorter than the 2 ns to the strobe. The whole table took 10 min 42 s on six cores.
