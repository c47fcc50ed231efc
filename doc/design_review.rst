Design review
=============

The plan went through one round of design review before any design work began. Three reviewers each hunted one kind of failure across the whole design and worked concrete cases through in ngspice 45 on schematic-level stand-ins, with every device at 0.42/0.15 µm and no extraction, as the design review of the plan records. The plan was then fixed, and no requirement was eased.

A second set of cases came from reading the aucell architecture and the specification without simulation. We entered the three cases S1 to S3 because each one holds for the plan as written. The review of the plan later went through the first bench issues and found B1 to B6, and a review of the landed benches on the extracted netlists of a clean clone found B7 to B9. B10 is the review's count of the 500-sample Monte Carlo. The cases D1 to D3 were found here while the driver and the butterfly bench were built, D4 while the hand models were fitted, and D5 while the srrv bench was built. U1 to U10 came from a trial of the project as a new user would run it, on a fresh clone with an empty HOME and bad inputs at every command, and U11 to U21 from a newcomer's later trial of the command line, with two runs into one folder, folders that cannot be written, missing tools, Ctrl-C, a picture written over a file, wrong labels and a target that could not be loosened. D6 and D7 were found while the generators were probed at the bounds of the sizes that U4 asked for. D8 was found while the search was built, D9 to D11 while the kit's bitcell was run as a peer, and L1 to L3 while the latch-up check was built. N3 and N4 are the findings of the review of the issues filed after the CR sweep that the optimiser answers, and N5 and N6 those of the review of the array's issue. T1 comes from the repair that gave side B its p-tap. P1 to P4 came with the pattern bench. M1 comes from a mutation trial of the measurement code, and K1 is a test input that had been copied from the kit. G1 to G5 came with the study of a word-line level generator. I1 came from a KLayout run of the implant rules, which signoff's drc does not make.

The table gives the seven findings of the first round (R1 to R7), the two faults that round expects to go uncaught at 1.8 V (E1 and E2), the three cases of the second reading, the ten of the bench reviews, our own fourteen, the twenty-one of the two trials (U1 to U21), the four of the reviews of the later issues, the one of the side-B repair, M1 and K1, the four of the pattern bench, the five of the word-line level generator and I1. The column "covered by" names the test or run that covers each case once it is built. The bitcell, the 2x2 tile, the 16 x 16 array, the word-line driver, the butterfly bench and its extractor, the batch engine, the hand models, the column circuit and the write, srrv, column, leakage and qcrit benches are built. Each bench, block and fault that is not built yet stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 37 7 27 14 10

   * - case
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - R1
     - The larger-lobe patch reports the larger of the two lobes, which is never below the smaller. Every SNM and SRRV row is a lower bound, so the patched figure passes wherever the clean one passes. An entry that must fail ``spec:read_snm`` can never be caught. All three reviewers raised it.
     - high
     - The fault is a ``command`` fault that runs the extractor's own test on unequal lobes in both orders. Its ``says`` is that test's failure line.
     - The larger-lobe ``[[fault]]`` entry, whose command runs ``test_unequal_lobes_report_the_smaller`` in ``tests/test_snm.py``.
     - Built. signoff's faults check catches it.
   * - R2
     - ngspice puts a symmetric cell on its metastable point. In hold at tt and 27 °C, Q = QB = 0.831 V and the cell draws 12.8 µA, against 20 pA with Q preset. The leakage bench would print about 1.3e7 pA. Column and array transients would start with every cell balanced. With rc extraction, ``.ic`` with ``uic`` sets only one piece of Q.
     - high
     - Every bench sets its start state and withholds its figures when the cell is balanced. The rule is in Benches, section Start state.
     - ``state_mv`` in every bench, and a unit case per bench with the nodeset removed.
     - Built for the butterfly, write, srrv, column, leakage and qcrit benches. Their cases are ``test_balanced_cell_prints_no_figures`` in ``tests/test_butterfly.py``, ``test_a_bench_without_its_nodeset_prints_no_figures`` in ``tests/test_write.py``, ``test_a_hold_run_without_its_nodeset_prints_no_figures`` in ``tests/test_srrv.py``, ``test_a_bench_without_its_start_state_prints_no_figures`` in ``tests/test_column.py``, ``test_a_bench_without_its_nodeset_prints_no_figures`` in ``tests/test_leakage.py`` and ``test_a_step_without_its_ic_prints_no_figures`` in ``tests/test_qcrit.py``. The pattern and droop benches are pending.
   * - R3
     - The ratioed driver's level falls in the cold, where MPU is linear and MAS saturated, and at the sf section with its faster nfet. MPU 0.84/0.15 with MAS 0.42/0.40 gives 1.13 V at tt_room, 0.75 V at tt_cold, 0.73 V at ss_cold and 0.47 V at sf_cold. At ss_cold the bit-line differential falls from 1.76 V to 17 mV. The planned maximin search would walk V_WL onto this cliff, and no locked row read at the cold fast-nfet corners.
     - high
     - bl_diff holds at every corner. The search simulates the drawn driver at every corner and sizes it for its worst one. It takes the highest V_WL that meets the target, whose default adds the criterion of A 65-nm Reliable 6T CMOS SRAM Cell with Minimum Size Transistors, Section III.B (read SNM at least that of a CR = 2 cell at full word line). The datasheet prints V_WL at every corner. A level that follows the nfet threshold replaces the ratioed pair if the spread cannot be held.
     - Row bl_diff at all eleven corners, and the driver's corner table in the datasheet.
     - The driver is sized against sf_cold, and its corner table is in "Word-line driver", section Corner table, from the extracted butterfly bench at every corner. The level spreads over 251 mV and is lowest at sf_cold. The row bl_diff is met at all eleven corners after extraction. It is least at ss_cold, 1892 mV, and the word line there is at 1515 mV, from ``signoff sim signoff/sram6t.toml column --samples 0`` at commit 20c9f78. No resize of the driver was needed.
   * - R4
     - The array transient did not fit in CI. A stand-in of 1,700 transistors took 62 to 69 s to set up and 21 to 30 s per operation. 32 operations at five corners on two cores came to 38 to 52 minutes for the pattern alone, before extraction, droop runs, Monte Carlo and faults. The plan counted 80 Monte Carlo runs where there are 160, with 11 bisection steps for each SRRV sample.
     - high
     - The pattern is the specification's 16 cycles (16 operations). It runs at tt_room, ss_cold and fs_hot in CI and at all eleven corners outside CI. The first extracted run is timed on 2 cores and sets each bench's ``minutes``. The budget counts 160 Monte Carlo runs and the SRRV steps.
     - The CI time recorded at each landing.
     - Measured. The extracted pattern takes about 6 minutes a corner with KLU ("Pattern bench", section Solver and time), and "CI time" gives the time of the landing that added it.
   * - R5
     - SRRV bisection needs the extractor's answer after each step, but a ``post`` script runs once after the whole deck. The deck would need a second extractor in control language that no test or fault touches.
     - medium
     - srrv is a Python ``command`` bench that calls ``aucell.snm`` at each step and checks its bracket. The rule is in Benches, section SRRV.
     - The rows srrv and srrv_mc, and in ``tests/test_srrv.py`` the bracket cases ``test_a_cell_with_one_state_at_the_top_fails_the_bracket``, ``test_a_cell_with_both_states_at_the_bottom_fails_the_bracket`` and ``test_a_bracket_that_fails_exits_non_zero``, and ``test_a_garbled_curve_at_any_step_fails_the_bench``.
     - Built. The extracted SRRV is 685.0 mV at tt_hot, the least of the tt corners, against the limit of 250 mV.
   * - R6
     - A transient retention check at one typical point cannot test the bisection. Below the pitchfork both nodes settle at 0.842 V and round-off picks the end state. At 1.1 V, 150 mV inside the failing region, the check could report the state as kept.
     - medium
     - The method test runs on a cell with a known offset, in the batch form only. The rule is in Benches, section SRRV.
     - ``test_a_cell_with_an_offset_keeps_its_weaker_state_only_above_the_bisected_boundary`` in ``tests/test_srrv.py``, at tt_room. The ``lobe_count`` ``[[fault]]`` entry shows that this test catches a step judged by its count of lobes (case D5).
     - Built.
   * - R7
     - A current pulse into the node that holds 1 never flips the cell, and none did at 20 fC. A bisection into each storage node finds no flip there and reports the other node, about twice the real Qcrit, or zero.
     - low
     - Each mechanism has its own node, and a top charge that does not flip the cell stops the bench. The rule is in Benches, section Critical charge.
     - The qcrit bench, and in ``tests/test_qcrit.py`` the bracket cases ``test_a_top_charge_that_does_not_flip_fails``, ``test_a_bottom_charge_that_flips_fails`` and ``test_a_bracket_that_fails_exits_non_zero``, ``test_a_bisection_at_tt_room_gives_both_figures``, which needs both mechanisms to flip the schematic cell within the bracket, ``test_a_pulse_into_the_node_at_1_does_not_flip_the_cell`` and ``test_qcrit_e_at_tt_room_lies_in_the_hand_band``.
     - Built. On the extracted cell both mechanisms flip it at every corner, and the least Qcrit is Qcrit,e at sf_cold, 11.5 fC, from ``signoff sim signoff/sram6t.toml qcrit --samples 0`` at commit f49784f. On the schematic at tt_room a pulse of 100 fC into the node at 1 does not flip the cell, which ``test_a_pulse_into_the_node_at_1_does_not_flip_the_cell`` checks. The figures are in "Benches", section Critical charge.
   * - E1
     - The halved pull-down fault must fail ``spec:read_snm``. At minimum size the read SNM at full word line stayed between about 190 and 400 mV over the ten corners. At CR = 0.5, a halved pull-down on a 0.84 µm cell, it stayed at least 104 mV even at full word line. A halved 0.42 µm pull-down has no model bin.
     - medium
     - None. The fault is kept as written and the design is not made weaker to catch it. It is measured on the extracted design and listed with its numbers if it is not caught.
     - The halved pull-down ``[[fault]]`` entry.
     - Built and run, and a listed miss in ``signoff/pending``. Halved, wn is 0.21 um, below the least gate width of 0.42 um under the kit's difftap.2 outside standard-cell areas, which the sizing check refuses, so the fault's build stops and signoff counts it as an error. Halving W/L by the length instead (ln = 0.30 um, ``tests/cases/sizing/halved_pulldown_length.toml``) still gives an extracted read SNM of 194.4 mV at sf_hot, the least over the eleven corners, with no middle point at any corner. That run drew the sizing with ``aucell draw --sizing tests/cases/sizing/halved_pulldown_length.toml --out build/halved_pulldown_length`` and judged it with ``signoff sim signoff/sram6t.toml butterfly --samples 0 -D build=build/halved_pulldown_length -D schematics=build/halved_pulldown_length/cells`` at commit a75b9be, with the outer-lobe rule of case B7.
   * - E2
     - The assist removed fault must fail ``spec:srrv``. SRRV at full word line was about 600 mV at tt, far above the row's limit.
     - medium
     - None, as for E1.
     - The ``assist_removed`` ``[[fault]]`` entry, and ``assist_removed_read`` on the same patch with ``fails = "spec:read_snm"``.
     - Built and run. ``assist_removed`` is a listed miss in ``signoff/pending``. Without MAS the extracted SRRV is 558.5, 566.7 and 572.2 mV at tt_cold, tt_room and tt_hot, against 762.9, 715.0 and 685.0 mV with it, from ``signoff sim signoff/sram6t.toml srrv --samples 0`` on a patched copy of e6460f5. The same patch gives the read butterfly at sf_cold a middle point with lobes of 18.4 mV. While the read SNM took the smallest lobe, ``assist_removed_read`` caught the patch there. Under the outer-lobe rule of case B7 the read SNM is 230.6 mV at sf_cold and 189.6 mV at sf_hot, so ``assist_removed_read`` is a listed miss as well, from ``signoff sim signoff/sram6t.toml butterfly --corner sf_cold,sf_hot --samples 0`` on a patched copy of a75b9be.
   * - S1
     - The droop depth has no measurement window. If the aggressor switches as SELB falls, VDDC can dip to 1.5 V and recover before the word line reaches its 50% point. droop_mv then reads 300 and passes, the read happens at 1.8 V with droop_errors at 0, and no read under droop took place.
     - high
     - The depth is measured only between the word line's 50% point and the read strobe, and the aggressor is timed into that window. The rule is in Benches, section Droop.
     - The droop bench, rows droop_depth and droop_errors.
     - not built yet, pending
   * - S2
     - The column bench has no column circuit, but in the array the precharge pair, the equaliser and the write pull-downs load BL and BLB during every read. A bit-line capacitance 25% larger turns 115 mV into about 92 mV, against the 100 mV limit. The pattern bench, which has the real load, runs at three corners only.
     - high
     - The extracted column circuit, switched off, loads the bit-line pair in the column bench. The pattern and droop benches strobe at the column bench's point. The rules are in Benches, sections Column, Pattern and Droop.
     - The column bench with row bl_diff, and the strobes of the pattern and droop benches.
     - Built for the column bench, whose deck carries the extracted ``sram6t_colckt`` with PCB high and WE low during the read. The extracted bit-line capacitance at tt_room is 14.06 fF, as "Benches", section Column, gives it. The pattern and droop benches are pending.
   * - S3
     - The read differential is sized at the cold cliff with no allowance for mismatch. Monte Carlo covers only read SNM and SRRV, which improve as V_WL falls, while the differential gets worse. A sizing with 110 mV nominal at ss_cold and a 40 mV (about 3 sigma) high access threshold loses about half its current at -40 °C and gives about 55 mV. Mismatch in MPU and MAS moves V_WL for a whole row.
     - medium
     - The column bench runs with mismatch at ss_cold and sf_cold, driver included, and the search requires the mean minus 3 sigma of bl_diff_mv to be at least 100 mV. The rule is in Benches, section Column.
     - ``aucell mc column``, which ``make test`` runs as ``make mc-column``. Its statistics are checked by ``test_statistics_against_a_hand_calculation`` and ``test_signoffs_two_sample_figure_is_matched``, and its limit by ``test_the_check_sits_at_100_mv_at_either_corner``, in ``tests/test_mismatch.py``.
     - Built for the signed-off sizing and for every answer of the search. The mean minus 3 sigma of ``bl_diff_mv`` is 1890.2 mV at ss_cold and 1892.2 mV at sf_cold, from ``aucell mc column --corners ss_cold,sf_cold --samples 40`` at commit 404c24f. The search runs the same check on each winner's own views first ("Optimiser", section Search), and in the default search it dropped nine candidates near the cold cliff.
   * - B1
     - The extractor was to reject a curve that is not monotonic. With the bit lines at VDD and a lowered cell supply, the access device lifts the high node above the supply, and the read curve rises by about 1.3 mV a step at 0.5 V. The srrv bench would fail at every tt corner.
     - high
     - A curve is refused only when its forced axis does not increase or a value is not finite. The lobes come from the crossings of the rotated curves.
     - ``test_rising_read_curve_reads_from_a_file`` in ``tests/test_snm.py``, and ``test_the_step_deck_at_the_bottom_of_the_bracket_reads_without_error`` in ``tests/test_srrv.py``, which runs the real step deck at 0.4 V and tt_room and finds no lobe and no error.
     - Built.
   * - B2
     - Near the SRRV boundary abs(Q - QB) falls far below VDD/2 while the state still holds, so the state guard would withhold every SRRV figure.
     - high
     - srrv takes ``state_mv`` from hold at full supply before the bracket and judges each step by its lobes only.
     - ``test_a_hold_run_without_its_nodeset_prints_no_figures`` and ``test_a_balanced_cell_prints_no_figures`` in ``tests/test_srrv.py``, and the rows srrv and srrv_mc.
     - Built. In the clean-clone run of ``.ci/run`` at b232d53, ``state_mv`` lies between 1799.97 and 1800.00 mV at every tt corner and in every mismatch sample, and each step is judged by its stable states.
   * - B3
     - At tt_room the bit line is fully discharged long before the strobe, so a hand check of bl_diff as I t / C cannot agree within 15%.
     - medium
     - The slope of the differential between 100 and 300 mV is compared with the read current over the bit-line capacitance.
     - ``test_the_read_slope_agrees_with_the_read_current_over_the_bit_line_capacitance`` in ``tests/test_column.py``, on the extracted blocks at tt_room.
     - Built. The bench's slope is 0.958 of the read current over the bit-line capacitance at commit 404c24f.
   * - B4
     - A read that never reaches 100 mV voids the whole run if another line uses the failed measure, and the bl_diff row then has no figure at any corner.
     - medium
     - read_delay_ps is its own measure, listed in ``may_fail``, and bl_diff_mv is printed at every corner.
     - ``test_a_read_that_never_reaches_100_mv_keeps_its_differential``, ``test_a_slow_read_prints_its_differential_and_no_delay`` and ``test_the_delay_finder_alone_fails_on_a_slow_read`` in ``tests/test_column.py``, and the column bench's ``may_fail`` in ``signoff/sram6t.toml``.
     - Built. No corner misses the delay, so the bl_diff row has its figure at all eleven.
   * - B5
     - The smaller-lobe rule gives zero WNM for every writable cell.
     - medium
     - WNM has its own function, the smallest square between the write curves after Section III.A of the reference. It is described in "Benches", section Butterfly.
     - ``test_write_gap``, ``test_write_hand_case_of_ideal_inverters`` and ``test_write_pair_with_three_crossings_gives_zero`` in ``tests/test_snm.py``, and ``test_bench_at_tt_room`` in ``tests/test_butterfly.py``, which requires a WNM above zero.
     - Built. The extracted WNM is between 639 and 752 mV over the corners.
   * - B6
     - A batch deck with the section's include lines alone stops on an undefined corner_factor.
     - low
     - The deck copies the section's ``.param`` lines with its includes.
     - ``test_model_cards_carry_the_section_parameters`` in ``tests/test_butterfly.py`` for the model cards, and ``test_every_corner_runs_on_its_section_cards`` and ``test_includes_without_the_section_parameters_fail`` in ``tests/test_spice.py`` for the batch engine.
     - Built. The batch deck of the hand models runs at all eleven corners, and the same deck without the section's ``.param`` lines fails on an undefined parameter.
   * - B7
     - The read SNM took the smallest of all lobes, so at sf_cold with the word line at VDD the two 18 mV lobes of the middle point of case D1 set it, although that point holds no data. With a forced word line on the extracted cell the outer lobes shrank smoothly from 314.5 to 290.9 mV between 1.59 and 1.65 V, while the figure fell from 314.5 to 0 mV. The srrv bench already judged a step by the stored states (case D5), so the two rows used opposite rules.
     - high
     - The hold and read SNM are the smaller of the two lobes next to the stored states, and zero when the pair does not keep both states by the srrv bench's own test. A middle point and its largest lobe are printed apart and judged by no row. The word-line sweep marks the levels with a middle point.
     - ``test_four_lobes_of_case_d1_give_the_outer_lobe``, ``test_unequal_outer_lobes_around_a_middle_point_report_the_smaller``, ``test_the_stronger_state_alone_gives_zero``, ``test_two_lobes_without_the_weaker_state_are_not_both``, ``test_two_lobe_cases_keep_their_figures`` and ``test_main_reports_the_middle_point_apart`` in ``tests/test_snm.py``, on curves that ``scripts/snm_cases.py`` writes, and the larger-lobe ``[[fault]]`` entry.
     - Built. No signed-off figure moved. The word-line sweep at sf_cold now reads 231, 271 and 310 mV at 1.8, 1.7 and 1.6 V, marked for their middle point ("Word-line driver", section Sizing). ``assist_removed_read`` is no longer caught and is listed in ``signoff/pending`` (case E2).
   * - B8
     - In the column bench the selected word line carried one cell where the array's carries 16, and PCB and SELB were ideal 50 ps edges. With 15 more cells the word line's rise grew from 72 to 615 ps at ss_cold, and the uneven lift of the bit lines by the PCB edge left the read starting 10 mV against itself.
     - high
     - The word line carries the other 15 extracted cells of its row, each on a pair of its own with its own column circuit, and PCB and SELB come through inverters of kit devices. ``bl_diff_mv`` stays the actual differential at the strobe, and the offset at the half point is printed beside it, judged by no row. ``aucell mc column`` also prints the statistics of the read delay and their margin to the strobe.
     - ``test_pcb_and_selb_come_from_inverters_of_kit_devices``, ``test_every_cell_of_row_0_has_a_pair_and_a_column_circuit_of_its_own`` and ``test_the_offset_at_the_half_point_is_printed_beside_the_actual_differential`` in ``tests/test_column.py``, and ``test_read_delay_statistics_against_a_hand_calculation`` and ``test_samples_without_a_read_delay_are_named_in_the_table`` in ``tests/test_mismatch.py``.
     - Built. The bl_diff row is met at every corner. The read delay is longest at ss_cold, and the figures are in "Benches", sections Column and Mismatch of the read. The word line's wiring along the row is left out until the array is drawn.
   * - B9
     - Two guards of the column's post script held no test. The check that the strobe lies inside the run survived ``half + strobe`` changed to ``half - strobe``, and the settling window survived ``time[-1]`` changed to ``time[-6]``.
     - medium
     - Each guard has a test just either side of its bound.
     - ``test_a_run_that_ends_before_the_strobe_fails`` and ``test_the_settling_guard_sits_at_5_mv_in_the_last_nanosecond`` in ``tests/test_column.py``. Each mutant, applied by hand to a copy, fails its test.
     - Built.
   * - B10
     - The 500-sample Monte Carlo must be counted before it runs. Each SRRV sample is about 13 bisection steps, so 500 samples at three conditions come to about 19,500 short runs, which the review put at 3.5 core-hours.
     - medium
     - ``make mc`` runs outside CI, and CI keeps its 40-sample rows. A 50-sample run of its studies on two cores (``taskset -c 4,5``) took 900 s, so the whole run was estimated at about 2.5 hours on two cores before it was started. The 500-sample run then made 19,539 SRRV steps with assist at the three typical corners, as the review counted, and 6,513 more at full word line.
     - ``time make mc`` at commit 3aefcab took 3170 s of wall time and 21,362 s of user time on 8 cores ("Monte Carlo", section Run). ``tests/test_monte_carlo.py`` and ``tests/test_mismatch.py`` hold the statistics.
     - Built.
   * - D1
     - At sf_cold with the word line at VDD, the minimum cell has a third stable point near the middle of its read butterfly. The extractor finds four lobes of 231, 18, 18 and 231 mV, and the read SNM under the smallest-lobe rule was 18 mV. Between a word line of 1.60 V and 1.58 V the middle point goes.
     - high
     - The driver is sized against sf_cold, with its level there about 160 mV below the word line at which the middle point appears. Since case B7 the SNM is the smaller of the two lobes next to the stored states, and the middle point is printed apart.
     - ``aucell sweep wordline`` with ``test_wordline_sweep_agrees_with_the_bench`` in ``tests/test_butterfly.py``, and the read_snm row at every corner.
     - Built. The extracted read SNM at sf_cold is 376 mV, with no middle point. The sweep marks the levels with a middle point, and ``test_sweep_marks_a_level_with_a_middle_point`` in ``tests/test_cli.py`` covers the mark.
   * - D2
     - The cell drawn at CR = 2 (wn = 0.84 um) put the jog of the wider pull-down diffusion 30 nm from the access gate's poly. Magic's poly.4 asks for 75 nm and reported it twice. The kit's KLayout deck did not.
     - medium
     - When wn and wa differ, the access gate and the bit-line contact move 45 nm further from the storage node, and the jog sits 250 nm past the wider gate. The row pitch is unchanged, and the signed-off cell is identical. The rule is in "Bitcell layout", section Other sizings.
     - ``test_jog_keeps_its_spacings`` in ``tests/test_layout_cr.py`` at the seven CR points, ``test_cell_variant_is_clean_in_signoff`` in ``tests/test_layout.py`` with its case ``cr2``, and ``make cr-views``, which judges the seven points with signoff. ``make test`` runs the CR = 2 point.
     - Fixed. The cell, the tile, the driver and the column circuit pass drc, lvs and pex at every CR point. The block ``sram6t_column16`` fails LU.2 above CR = 1, which is case D7.
   * - D3
     - The models bin a 0.63 um finger apart from a 1.26 um device. With MPU as one device in the schematic, the schematic's word line at sf_cold is 34 mV above the extracted one, and LVS still matches because it merges the fingers.
     - medium
     - The generated schematic repeats MPU finger by finger, as the layout draws it.
     - ``test_driver_devices`` and ``test_narrow_pull_up_is_one_device`` in ``tests/test_netlist.py``, and signoff's lvs on the driver.
     - Built.
   * - D4
     - ngspice puts its default gmin of 1e-12 S across each junction, so a terminal current of an off device carries 1.8 pA at VDD whatever the temperature. The channel current of the off nfet in hold is 35 fA at tt_room and 50 aA at tt_cold (``aucell hand`` at ad68b91, in ``doc/hand_models.rst``), so a hold current taken at the supply or a bit line is mostly gmin at the cold corners.
     - medium
     - The hand models take each device's BSIM4 ``id``, which holds the channel current alone. The leakage bench must do the same or lower gmin, and say which.
     - ``doc/hand_models.rst``, section Fits, for the hand models. For the leakage bench, ``test_the_default_gmin_would_swamp_the_cold_leakage`` and ``test_each_part_is_its_device`` in ``tests/test_leakage.py``.
     - Built. The leakage bench lowers gmin to 1e-18 S and says so in "Benches", section Hold leakage. At tt_cold it gives 1.17 pA, where the default gmin adds more than 5.4 pA.
   * - D5
     - Below about 1.4 V of cell supply, with the bit lines at VDD, the read butterfly has a third stable point near Q = QB. In the curves that ``scripts/snm_cases.py`` writes at tt_room on the schematics, the symmetric cell at 1.20 V has four lobes and its third point at Q - QB = 0. With a 20 mV offset on one pull-down gate the weaker state goes first. At 1.08 V the offset cell has lost it, and the third point (at +77 mV) and the stronger state still give two lobes of 24 and 5 mV. A bisection on the count of lobes would report the stronger state's boundary and an SRRV too large by the spread between the two states.
     - high
     - A step keeps both states when its read butterfly has a stable crossing on each side of the diagonal. Under an offset the third point moves toward the stronger state's side (to +77 mV at 1.08 V with the 20 mV offset), so it cannot stand in for the lost state. The rule is in "Benches", section SRRV.
     - ``test_two_lobes_without_the_weaker_state_are_not_both`` and ``test_a_third_state_near_the_diagonal_still_keeps_both`` in ``tests/test_snm.py`` on curves written by ``scripts/snm_cases.py``, the SRRV method test, and the ``lobe_count`` ``[[fault]]`` entry.
     - Built.
   * - D6
     - The diffusion jog between pull-down and access device was drawn for a wider pull-down only. With the access device wider (wa = 0.5 um at wn = 0.42 um) the cell failed Magic's poly.7.
     - medium
     - The jog follows either width, as for D2.
     - ``test_jog_keeps_its_spacings`` in ``tests/test_layout_cr.py`` with its case ``wide_access``, and ``test_cell_variant_is_clean_in_signoff`` in ``tests/test_layout.py`` with the same case.
     - Fixed.
   * - D7
     - The diffusions of side B had no p-tap between the n-well stripes, so in a column of 16 cells they reached a tap only beyond the stripes' ends. Magic's LU.2 failed there from wp = 0.46 um, wn or wa = 0.50 um, ln = 0.17 um, lp = 0.165 um or la = 0.225 um, and at every CR point above 1, so no answer of the search but the least cell could be built into the array. The signed-off cell passed in 16 rows and failed in 18.
     - high
     - Each cell has a p-tap on side B as well, the point mirror of side A's, at the cost of 0.225 um of width, 4.8% of the cell's area and 4.5% of the array's area a bit ("Bitcell layout", section Taps). Every n-diffusion then lies beside a tap of its own cell at any size that ``aucell.sizing`` allows and in a column of any height.
     - signoff's drc of ``sram6t_column16`` and ``sram6t_array16x16`` on every run, ``make cr-views``, which judges every sizing of ``tests/cases/sizing`` with the largest cell devices among them, the proof run of "Optimiser", and ``test_column_of_16_cells_with_a_wider_pull_up_keeps_its_latch_up_taps`` in ``tests/test_layout.py``.
     - Fixed at commit 2ef09fb. Every sizing passes drc, lvs and pex in every block.
   * - D8
     - The column bench on schematics, which the search's batch form runs, reads far faster than on the extracted cells when the word line is low. For the least cell with MAS 0.3 um long it gives 326 mV of differential at sf_cold against 51 mV extracted, and 2035 mV against 592 mV at ss_cold. The schematic has no junction or wiring capacitance on its bit lines.
     - high
     - The full stage replaces the schematic's differential by that of signoff's column bench on the candidate's extracted views, and the mismatch check runs the extracted column first.
     - ``time make size`` at commit 7cc4a76, whose nine dropped candidates all had met the schematic's bound ("Optimiser", section Default search).
     - Built. The screen still reads the schematic column, so near the cliff it passes candidates that the full stage then drops.
   * - D9
     - The kit's peer bitcell uses BSIM3 latch models, which give a junction a saturation current of at least 1e-14 A when the netlist gives no area. A step of the srrv bench forces a node up to 1.5 V above the lowered cell supply, the pull-up's drain junction carries about 4 A, and the 1 mOhm forcing switch drops 4 mV, so the forced axis stops short of its end and the extractor refuses the curve.
     - low
     - The peer study closes the forcing switches of its SRRV steps with 1 uOhm, for both cells ("Peer bitcell", section How it is run). The signed-off bench keeps 1 mOhm, since our cell's BSIM4 models do not show this.
     - ``test_the_read_at_the_driver_level_agrees_with_a_forced_word_line`` in ``tests/test_peer.py``, which runs every bench of the peer at tt_room, and ``make peer`` at all eleven corners.
     - Built.
   * - D10
     - The peer's bit-line sweep at sf_cold lands for one step on the unstable middle point just after the flip, with Q 0.30 V above QB. The write extractor took any point with Q above QB after the flip as a flip back and refused the sweep.
     - low
     - Only a return to the stored 1, Q above QB by VDD/2 or more, is a flip back.
     - ``test_only_a_return_to_the_stored_one_is_a_flip_back`` in ``tests/test_write.py``, a middle point just below VDD/2 and the stored 1 at VDD/2, and ``make peer``.
     - Built.
   * - D11
     - At ff_hot, sf_cold and sf_hot the peer's weak pull-up lets the write leave the old state no neck inside the sweep. The gap between its write curves widens to the end of the range, and the WNM extractor has no figure to give.
     - low
     - None in the extractor, which still refuses such curves. The neck's absence has a kind of its own, and the peer study prints the WNM there as not found and takes the worst WNM over the corners that give one.
     - ``test_a_write_pair_without_a_neck_keeps_its_kind_through_the_files`` in ``tests/test_snm.py`` and ``test_a_figure_not_found_is_left_out_of_the_worst`` in ``tests/test_peer.py``.
     - Built. The peer's WNM is not found at three corners.
   * - L1
     - A block drawn without its p-tap leaves every nfet body on an untied substrate.
     - high
     - ``aucell check latchup`` prints ``LU.2 failed: CELL has n-diffusion and no p-tap`` and exits non-zero. signoff's drc (Magic's LU.2) and lvs also fail on the patched cell, tile and column.
     - The ``ptap_removed`` ``[[fault]]`` entry, ``test_a_block_without_a_tap_of_its_kind_fails`` in ``tests/test_latchup.py``, and ``make latchup`` in ``make test``.
     - Built. signoff's faults check catches it.
   * - L2
     - A tap that is drawn but lies too far away is invisible to LVS, because extraction ties the bodies to their net wherever the tap lies.
     - high
     - Our own check of LU.2 and LU.3 on every drawn block reports the farthest diffusion of each kind with its place and its distance along the shortest path outside or inside n-well, against 15.0 um ("Latch-up taps").
     - ``make latchup`` in ``make test`` on all six blocks, and ``test_a_diffusion_passes_only_less_than_the_limit_from_its_tap`` and ``test_the_farthest_point_may_lie_between_two_taps`` in ``tests/test_latchup.py``.
     - Built for every block, the array included.
   * - L3
     - The straight-line check crossed n-well, so it passed side B of a column of any height (case D7), where Magic's LU.2 must go around the wells.
     - medium
     - The check measures the shortest path that stays outside n-well for LU.2 and inside it for LU.3, with straight legs that bend at the well's corners ("Latch-up taps", section Distance). A tap across a well no longer counts, and an n-tap must lie in the p-diffusion's own n-well.
     - ``test_side_b_without_its_tap_fails_in_a_column``, a 16-row column of the CR = 2 cell drawn without the side-B tap, which fails at 15.973 um as worked out by hand, ``test_the_column_of_the_cr2_cell_keeps_its_taps``, ``test_a_path_goes_around_the_end_of_a_well``, ``test_a_p_tap_across_a_ring_of_n_well_does_not_count`` and ``test_the_farthest_diffusion_is_the_farthest_along_its_path`` in ``tests/test_latchup.py``.
     - Fixed.
   * - T1
     - The layout tests ran Magic's DRC themselves, with a script of their own, on the cell, the column circuit, two column circuits under the 2x2 tile and the 16-row column. DRC is signoff's check, which the project neither runs nor wraps.
     - medium
     - The calls and their script are gone. signoff's drc judges every block on every run, and every other sizing as a variant. The abutment of the column circuits, the supply break and row 0 is part of the array, which signoff judges. The other abutment that the tests drew, a row 0 mirrored over the break, is held by no block and drawn by no generator, so it is not judged.
     - signoff's drc of ``sram6t_array16x16`` on every run, and ``test_cell_variant_is_clean_in_signoff`` and ``test_column_circuit_variant_is_clean_in_signoff`` in ``tests/test_layout.py``, which judge other sizings as variants.
     - Fixed.
   * - U1
     - Both butterfly curves of a pair cut at the same line (200 to 380 of 402 lines) gave a margin of 0 mV and exit 0, because the extractor compared the two curves' ends only. A broken run read as a dead cell. The write, srrv and column readers took a sweep or transient that stopped short in the same way.
     - high
     - Each reader refuses a curve whose forced axis, or a transient whose time, stops more than its tolerance short of either end of the deck's sweep or run. The qcrit bench already refused an early end through ngspice's failed measure.
     - ``test_a_pair_cut_at_the_same_line_is_refused`` and ``test_the_sweep_must_reach_both_ends_within_a_millivolt`` in ``tests/test_snm.py``, ``test_a_pair_cut_at_the_same_line_names_the_candidate`` in ``tests/test_batch_butterfly.py``, ``test_a_sweep_that_stops_short_fails`` in ``tests/test_write.py``, ``test_curves_cut_at_the_same_line_fail_the_bench`` in ``tests/test_srrv.py``, ``test_a_transient_must_run_from_0_to_the_decks_end`` in ``tests/test_column.py`` and ``test_a_step_whose_transient_ends_early_prints_no_figures`` in ``tests/test_qcrit.py``.
     - Built. The leakage bench is an operating point with no reader, so it has no sweep to cut.
   * - U2
     - ``aucell size`` replaced an edited ``design/sizing.toml`` with the starting sizing, with exit 0 and no backup.
     - high
     - The command prints the sizing and writes only with ``--write``, through a temporary file and a rename.
     - ``test_size_leaves_the_sizing_alone_without_write`` and ``test_interrupted_write_leaves_the_old_sizing_whole`` in ``tests/test_cli.py``.
     - Built.
   * - U3
     - ``aucell netlists`` wrote into the committed ``cells/`` by default, so a sizing with a slip of units rewrote ``cells/sram6t_cell.spice``.
     - medium
     - ``aucell netlists`` and ``aucell benches`` write into ``build/`` by default. ``make netlists`` names ``cells/`` and ``benches/``.
     - ``test_netlists_and_benches_write_into_build_by_default`` in ``tests/test_cli.py``.
     - Built.
   * - U4
     - Sizes had no upper bound. wn = 1e9 drew a GDS whose coordinates wrapped, and wn = 42 was taken. The lower bound's message named a model bin that does not exist for nfet_01v8.
     - high
     - ``aucell.sizing`` holds a least and a largest size for each key with their reasons, and refuses a size outside them in one line that names the key, the value and the bound. The cell generator was mended so that every shape lies inside the pitch up to the largest sizes, with the signed-off cell unchanged.
     - ``test_every_bound_refuses_one_grid_step_past_and_takes_the_bound``, ``test_slip_of_units_is_refused_with_its_bound`` and ``test_least_width_names_difftap_2`` in ``tests/test_sizing.py``, ``test_draw_refuses_a_width_past_its_bound_in_one_line`` in ``tests/test_cli.py``, and ``test_cell_lies_within_its_boundary``, ``test_cell_keeps_half_spacing_from_its_edges``, ``test_signed_cell_is_unchanged`` and ``test_periphery_at_each_bound_is_drawn_inside_its_boundary_or_refused`` in ``tests/test_layout_bounds.py``.
     - Built. D7 remains open within the bounds.
   * - U5
     - Without ngspice on PATH, ``aucell hand`` and ``aucell.benchmark`` reported a count of missing records, and only the run log named the cause.
     - medium
     - Each command that simulates checks for ngspice before its first run, and so does every run.
     - ``test_missing_ngspice_is_named``, ``test_missing_ngspice_is_named_by_the_benchmark`` and ``test_a_run_checks_for_ngspice_first`` in ``tests/test_cli.py``.
     - Built.
   * - U6
     - ``--workers 0`` and ``--workers -1`` ended in a traceback. ``aucell mc column`` with one or fewer samples passed signoff's own message, or ran signoff before it refused.
     - low
     - Counts are checked as the arguments are read, with a one-line message.
     - ``test_bad_counts_are_refused_as_the_arguments_are_read`` and ``test_mismatch_refuses_one_sample_before_signoff`` in ``tests/test_cli.py``.
     - Built.
   * - U7
     - With PDK_ROOT unset, ``sweep`` and ``hand`` failed on the model library without naming PDK_ROOT. With PDK_ROOT at an empty folder, ``mc column`` ended in a long signoff dump about Magic.
     - medium
     - Every command that needs the kit checks PDK_ROOT once before any run and names it.
     - ``test_unset_kit_root_is_named`` and ``test_kit_root_without_the_kit_is_named`` in ``tests/test_cli.py``.
     - Built.
   * - U8
     - No option had a help text or a shown default, the README did not say where the command is, and the hand table gave beta in uA and no units for five parameters.
     - low
     - Every option has a help line with its default, the README names ``.venv/bin/aucell``, and the hand table has a row of units.
     - ``test_every_option_has_a_help_line_with_its_default``, ``test_corners_option_says_comma_separated`` and ``test_hand_table_gives_every_parameter_a_unit`` in ``tests/test_cli.py``.
     - Built.
   * - U9
     - ``make bench`` and the spec check in ``make test`` ran for minutes without a line.
     - low
     - aucell's long commands print one progress line on standard error as each corner or job finishes. ``make test`` says before signoff starts that it prints nothing until its report, and the README says so too.
     - ``test_sweep_prints_a_line_per_finished_corner`` and ``test_hand_prints_a_line_per_finished_corner`` in ``tests/test_cli.py``.
     - Built.
   * - U10
     - Butterfly curves could not be seen as pictures.
     - low
     - ``aucell plot butterfly`` draws the hold, read and write pairs of one corner from the bench's own curves with their squares. Two such pictures are in "Benches", section Butterfly.
     - ``tests/test_plot.py``, which holds each drawn square's side equal to the extractor's figure.
     - Built.
   * - U11
     - Two ``aucell size ... --runs build/conc`` started 20 s apart shared the folder. The second cleared ``screen/`` under the first, which died with a FileNotFoundError traceback. Two ``aucell sweep wordline --out build/sw_conc`` cleared each other's curves, and one exited 2 blaming a missing curve file.
     - high
     - Each command that runs benches into a run folder (``size --runs``, ``sweep wordline``, ``sweep cr``, ``peer``, ``hand``, ``ser``, ``mc study`` and ``mc hand``) holds a lock on ``aucell.lock`` in it for its whole run (``aucell.folders``). A second run is refused at once in one line that names the folder and the process and command that hold it, and the first runs on. The lock is released on exit, on an error and on a signal, and the system drops it when a run is killed, so a lock file left behind holds nothing. ``mc column`` runs in signoff's own folder and has no lock.
     - ``test_a_second_run_into_a_folder_in_use_is_refused_at_once`` for each of the eight commands, ``test_the_lock_is_released_when_a_run_ends_or_fails`` and ``test_a_lock_file_that_no_process_holds_takes_no_folder`` in ``tests/test_folders.py``, and the lock checks of the two signal tests of U15.
     - Fixed.
   * - U12
     - ``aucell size`` removed every ``full*`` folder under its runs folder at its start (``optimise.explore``), so a folder ``full_custom`` of the user's, with a file in it, was lost.
     - high
     - The search marks each folder that it makes (``screen``, ``views``, ``full``, ``full2`` and on) with a file ``.aucell-run`` and removes at its start only folders with the marker. Any other ``full*`` folder is left alone. A folder that the search would write into (``screen``, ``views``, ``full`` to ``full3``) and that holds files without the marker, such as the runs of an aucell from before the markers, stops the search in one line before anything is removed.
     - ``test_the_search_removes_only_the_folders_that_it_made`` and ``test_a_folder_of_the_users_under_a_name_that_the_search_writes_stops_it`` in ``tests/test_folders.py``.
     - Fixed.
   * - U13
     - An output folder that could not be written, immutable or under a file (``aucell draw --out my.toml`` with ``my.toml`` a file), ended in a PermissionError or NotADirectoryError traceback in draw, netlists, benches, plot, sweep wordline, hand, ser, peer and size, and in size only after its search.
     - medium
     - Each command checks its output folders before it writes anything: draw its ``gds/`` and ``cells/``, size its runs folder and, with ``--write``, the folder of ``--out``, and each run folder before its lock. A folder that cannot be written is refused in one line that names the path and the reason, with exit 2 and no file changed. An error of the system that still comes later, such as plot's picture in a folder that cannot be written, is told in one line with its path and reason too.
     - ``test_an_output_path_under_a_file_is_refused_in_one_line`` for thirteen commands and ``test_an_output_folder_that_cannot_be_written_is_refused_in_one_line`` for eight, with chmod as a user and the immutable flag as root, in ``tests/test_folders.py``.
     - Fixed.
   * - U14
     - ``aucell size`` with ngspice on PATH and signoff not searched for 40 s before it said that signoff is not on PATH. ``aucell mc study`` checked the kit only.
     - medium
     - Every tool that a command calls is checked before its first run and before its folders are touched: ngspice, stdbuf and signoff for size, signoff as well for sweep cr and mc study, and ngspice for peer, hand, ser, sweep wordline and mc hand.
     - ``test_a_missing_signoff_is_named_before_the_first_run`` and ``test_a_missing_ngspice_is_named_before_the_first_run`` in ``tests/test_folders.py``, and ``test_the_command_names_a_missing_signoff`` in ``tests/test_cr.py`` for sweep cr.
     - Fixed.
   * - U15
     - Ctrl-C (SIGINT) during ``aucell size`` ended in a KeyboardInterrupt traceback with exit 130. A SIGINT sent with kill reaches only the Python process, so its ngspice runs went on to their end, and so did signoff's runs under the mismatch check.
     - medium
     - SIGINT, SIGTERM and SIGHUP stop the command. aucell sends SIGTERM, and SIGKILL a second later, to every process under it (ngspice, signoff and signoff's tools), starts no more ngspice runs, releases the run folder's lock and prints one line, with exit 128 plus the signal's number, 130 for SIGINT. ``design/sizing.toml`` or the ``--out`` file is written only at the end, through a temporary file and a rename, so it is left as it was.
     - ``test_ctrl_c_stops_a_search_in_one_line_and_leaves_its_files`` and ``test_sigterm_stops_a_sweep_and_releases_its_folder`` in ``tests/test_folders.py``, which start aucell, signal its Python process once ngspice runs, and check the status, the line, that no ngspice is left, the lock and the sizing file, and ``test_interrupted_write_leaves_the_old_sizing_whole`` in ``tests/test_cli.py``.
     - Fixed.
   * - U16
     - With ``--corners tt_room`` the search still screens at its four screen corners and runs mismatch at four others, while its summary line said "1 at every corner". ``aucell hand --corners tt_room`` headed its table "fitted at every corner".
     - low
     - Both say what ran. The summary names the corners of the full stage ("1 at tt_room"), the heading of the mismatch table names the corners of its samples, and the hand table's heading names the corners fitted. "every corner" stays where every corner of the specification ran.
     - ``test_the_search_summary_names_the_corners_that_ran`` and ``test_the_hand_header_names_the_corners_that_ran`` in ``tests/test_cli.py``.
     - Fixed.
   * - U17
     - ``aucell plot butterfly --corner tt_room --folder DIR --out design/sizing.toml`` printed "wrote design/sizing.toml" with exit 0, and the sizing file was then a PNG. Any file at ``--out`` was overwritten.
     - high
     - Every picture that ``aucell plot`` writes carries a PNG text chunk, Software = "aucell plot", which matplotlib's savefig writes from its metadata. An existing path at ``--out`` that is not a whole PNG with that chunk, such as a TOML file, another program's PNG, a cut PNG or a folder, is refused in one line with exit 2 and left as it is. A picture is written to a temporary file beside it and renamed over the old one.
     - ``test_an_existing_path_that_is_no_picture_of_aucell_is_refused`` for five kinds of path, ``test_a_picture_of_aucell_is_replaced``, ``test_an_interrupted_write_leaves_the_old_picture_whole`` and ``test_a_picture_carries_the_mark_of_aucell`` in ``tests/test_plot.py``.
     - Fixed. The two pictures of "Benches", section Butterfly, were drawn again with the mark.
   * - U18
     - ``aucell mc column`` called ``signoff sim`` without ``-j``, so signoff took all 8 cores of the machine whatever cores the command was given.
     - medium
     - ``--workers N``, as in the other commands, is passed to signoff sim as ``-j N``. Its default is the count of cores that the process may run on, as for ``mc hand``, so ``make mc-column`` runs as many samples at once as before on a machine of its own.
     - ``test_workers_go_to_signoff_as_j`` in ``tests/test_mismatch.py``, with the option given and with its default.
     - Fixed.
   * - U19
     - After ``make run`` alone, ``aucell mc column --corners sf_cold --samples 3`` exited 2 with four lines from signoff about a missing GDS. signoff extracts the cells from ``build/gds``, which only ``make build`` draws. The command could not take the views of another sizing either.
     - medium
     - Before signoff runs, the command checks the layouts and schematics of the column bench's three cells and names the first missing one in one line. For ``build/gds`` the line says to run ``make build`` first. ``--views FOLDER`` takes a folder that ``aucell draw --out FOLDER`` wrote and passes it to signoff as a variant with ``-D variant=-NAME -D build=FOLDER -D schematics=FOLDER/cells``, as ``make cr-views`` does, and keeps the runs in ``FOLDER/mc_column``. We chose the message over a drawing of its own, so that ``make mc-column`` in CI still judges the cells that ``make build`` drew and takes no longer.
     - ``test_a_missing_build_is_named_in_one_line``, ``test_views_without_a_file_of_the_bench_are_refused``, ``test_views_go_to_signoff_as_a_variant`` and ``test_the_column_check_runs_on_drawn_views`` in ``tests/test_mismatch.py``. The last draws the CR = 2 cell and runs 2 samples at sf_cold through signoff sim on its views, in about 15 s on two cores.
     - Fixed. ``make mc-column`` is unchanged and runs after ``make build`` in ``make test``.
   * - U20
     - ``aucell plot butterfly --corner sf_cold --folder .../tt_room`` titled its picture "at sf_cold" over the curves of tt_room, with exit 0. A folder of batch-form curves (``candidate0_hold_a.dat`` and the rest) was blamed on "a balanced cell".
     - medium
     - The corner is read from the first line of the deck that signoff writes into each run folder, such as "* run at sf, 1.8 V, -40 C", and matched with the corners of the specification by process, supply and temperature. A ``--corner`` that differs from it is refused in one line, and so is a folder whose deck is missing or garbled or names no corner of the specification. Without ``--folder``, ``--corner`` still picks the run folder. A folder of batch-form curves gets a message of its own.
     - ``test_the_corner_is_read_from_the_run_folder``, ``test_a_corner_other_than_the_run_folders_is_refused`` in both orders, ``test_a_run_folder_of_unknown_corner_is_refused`` for seven decks and ``test_a_folder_of_batch_curves_gets_its_own_message`` in ``tests/test_plot.py``.
     - Fixed.
   * - U21
     - ``aucell size --target read_snm=100 --screened 8 --full 1 --mc-samples 4 --corners tt_room --workers 2`` answered with the cell with CR = 2, 8.928 um2. The default target also holds the criterion cr2_read, which ``--target`` could not turn off, since ``cr2_read=-100`` is refused. A designer could not ask for the least cell that meets the rows of the specification alone, though the signed-off cell meets them.
     - medium
     - ``--target cr2_read=off`` leaves the criterion out of the bounds, and ``aucell size --help`` names it. Only the criterion takes ``off``. A row of the specification given as off, or a garbled value, is refused in one line. The header of a sizing written with ``--write`` says that the criterion was off. With it, the command above answers with the committed sizing, CR = 1 and 7.626 um2 ("Optimiser", section Target).
     - ``test_the_criterion_alone_can_be_off``, ``test_a_row_of_the_specification_cannot_be_off``, the garbled criterion of ``test_a_bad_target_is_refused`` and of ``test_size_refuses_bad_input_in_one_line_and_writes_nothing``, ``test_a_candidate_short_only_of_the_criterion_meets_the_rows_alone`` and ``test_size_with_write_says_that_the_criterion_was_off`` in ``tests/test_optimise.py``, and ``test_with_the_criterion_off_the_answer_is_the_least_cell`` in ``tests/test_optimise_runs.py``, whose search screens the cell with CR = 2 first.
     - Fixed. The default target keeps the criterion, so ``make size`` still answers with CR = 2.
   * - M1
     - A mutation of ``aucell.snm.lobes`` that cuts each lobe's range by its last two samples, ``gap[start:end - 1]`` for ``gap[start:end + 1]``, passed every unit test. No case had a lobe whose largest gap lies at its last samples before the next crossing, so a short lobe could lose its largest square unseen.
     - medium
     - None to the extractor, which is right. A case of two steep inverters on a coarse sweep gives two lobes of three samples, each largest next to the saddle. It runs in both orders of the curves, and in either order the first lobe ends on its largest sample.
     - ``test_a_short_lobe_keeps_its_largest_gap_at_its_last_sample`` in ``tests/test_snm.py``, whose two cases both fail under the mutation.
     - Covered.
   * - K1
     - ``tests/cases/peer/dual_port_cell.spice`` was the kit's ``sky130_fd_bd_sram__openram_dp_cell`` subcircuit from its macro netlist, with some sizes changed and devices left out, under the kit's name, ports, device names, node names and comment lines. No kit cell may be copied into the project.
     - medium
     - The fixture is replaced by ``tests/cases/peer/parser_latch.spice``, a latch of our own with its own subcircuit name, ports, devices and nodes, written for the parser's cases. The reader takes the subcircuit's name as a parameter, the kit's by default, and the parser's tests give their own. The rendering onto our cell's ports is checked on a two-port cell made in the test.
     - ``test_no_kit_cell_is_copied_into_the_project`` in ``tests/test_peer.py``, which scans every file under ``tests/`` and ``cells/`` for a ``.subckt`` line whose name begins with ``sky130_fd_`` and fails on the old fixture, with ``test_the_scan_finds_a_kit_cell_only_where_a_line_defines_it`` and ``test_a_scan_of_no_file_fails`` for the scan itself.
     - Fixed.
   * - N3
     - The optimiser's mismatch check and second simulation would run ``signoff sim`` on the committed ``cells/`` and ``build/gds``. A winner drawn there with other sizes fails LVS against the committed schematics, and one not drawn leaves the check measuring the old design.
     - high
     - Each winner is drawn into a views folder of its own, and ``signoff sim`` judges it with ``-D build`` and ``-D schematics`` pointing there, so signoff extracts the candidate's own layout ("Optimiser", section Search).
     - ``test_a_target_beyond_the_committed_word_line_gets_a_lower_one_proved_on_its_own_views`` in ``tests/test_optimise_runs.py``, whose answer reads more than 25 mV above the committed sizing in the second simulation, within 5 mV of its own batch figure.
     - Built.
   * - N4
     - One full evaluation is about 80 ngspice analyses, about 45 core-seconds, so 200 of them would take over an hour on 2 cores, and a ``make run`` built on the search would take as long.
     - medium
     - The search screens every candidate at four corners and runs only the best four at every corner, with fixed default counts. ``make run`` runs a short search of eight candidates.
     - ``time make size`` at commit 7cc4a76 ran 48 screened and 16 full candidates in 1000 batch decks and 28 ``signoff sim`` runs, in 1453 s on 8 cores ("Performance", section Default search). ``make run`` is timed on two cores in the same section.
     - Built.
   * - N5
     - The column circuit brings its VDD line (met2) and its n-well, tied to the periphery supply by its n-tap, up to its upper edge on the same spans as the cell's own. Placed under row 0 it would short VDD to VDDC twice in every column, in met2 and through the merged n-well.
     - high
     - A supply break 1.540 um high between the column circuits and row 0 keeps the n-wells nwell.2a apart and holds a VDD rail and a VDDC rail in met1, at which the two kinds of VDD line stop ("16 x 16 array", section Supplies). The schematic keeps VDD and VDDC apart too.
     - lvs on the array with VDD and VDDC as separate ports, and ``test_the_break_keeps_the_column_circuits_n_well_from_the_cells`` and ``test_the_cell_supply_lines_stop_short_of_the_column_circuits`` in ``tests/test_array.py``.
     - Built. lvs matches the array with both supplies as ports.
   * - N6
     - A fault that swaps two word lines cannot be caught by LVS. Every row has the same devices on the same bit lines and supplies, so a swap gives a netlist that LVS matches by renaming nets.
     - medium
     - The array's fault cuts one word line between its driver and its cells instead, which lvs sees. No bench can see a swap either (case P3).
     - The ``wordline_cut`` ``[[fault]]`` entry, which signoff's faults check runs.
     - Built.
   * - P1
     - The pattern's strobe, 2 ns after the word line's 50% point, comes about 11 times later than the slowest read at ss_cold. A cell whose read current fell far would still give the right sign and 100 mV at the strobe, so the sign check cannot see a slow cell.
     - medium
     - The pattern's reader prints the slowest read delay of every read bit beside ``bit_errors``, and no row judges it, as for the column bench's read delay ("Pattern bench", section Reading the run).
     - ``slowest_read_ps`` in every run of the pattern bench, the table of ``make pattern-corners``, and the cases of a bit line still falling at the strobe in ``tests/test_pattern.py``.
     - Built. The strobe stays that of the specification's row.
   * - P2
     - With ngspice's default Sparse solver the pattern takes about 24 minutes a corner on the extracted array, and three corners in CI would take the run past 60 minutes. A deck that asks for KLU but runs without it would do the same unseen.
     - high
     - The deck sets ``.options klu``, which signoff keeps, and the reader refuses a run whose log does not name KLU. ``minutes = 20`` is set from the measured time ("Pattern bench", section Solver and time).
     - ``test_a_log_that_does_not_name_klu_is_refused`` and the other log cases in ``tests/test_pattern.py``, and ``test_the_committed_deck_names_every_storage_node_once`` in ``tests/test_cycles.py``.
     - Built.
   * - P3
     - A swap of two word lines cannot be planted as a fault. The swapped array is the clean circuit with two rows numbered differently, and signoff names the extracted nets after the LVS match, so no bench can tell it from the clean array at its ports.
     - medium
     - No swap fault. The word-line cut stays the array's fault, which lvs catches, and the pattern's fault leaves the BL write device out of both generators, so that LVS matches and only the pattern sees it.
     - The ``wordline_cut`` and ``write_stack_open`` ``[[fault]]`` entries.
     - Built, with the reason for no swap in "16 x 16 array", section Faults.
   * - P4
     - A pattern fault with ``fails = "spec:pattern_errors"`` would run the whole pattern at its three corners with one core a fault on a 2-core machine, about 29 minutes, and take CI past 60 minutes.
     - high
     - ``write_stack_open`` is a command fault that runs the pattern's first write and read alone (``pattern_short``) at tt_room through ``signoff sim -j 1``, about a minute, and its ``says`` is the reader's line for the first wrong bit.
     - The ``write_stack_open`` ``[[fault]]`` entry, which signoff's faults check runs, and the CI time in "CI time".
     - Built.

   * - G1
     - The ratioed level of MPU against MAS rises 126 mV from tt_cold to tt_hot, while the word line at which the least cell reads like the cell of CR = 2 hardly moves with temperature. The drawn driver falls short of that level at eight corners, by 9.1% of VDD at ff_hot.
     - high
     - A rail for the drivers' pull-ups from one generator per array, which two diode-connected nfets clamp at about two nfet thresholds during a read, with MAS 4.0 um long ("Word-line level generator").
     - ``aucell sweep generator`` at every corner, and ``test_the_cell_reads_at_the_study_level_at_least_as_the_cell_of_cr_2`` in ``tests/test_generator.py``.
     - Studied on schematics, where the least margin is 40.6 mV, at fs_cold. Not built, because of G4. The case stays in ``signoff/pending`` as assist_window.
   * - G2
     - The generator's own mismatch moves the word line of every row at once, and its level lies closest to the need at fs_cold and ss_cold, where the nfet is slow and cold.
     - high
     - Eight fingers a diode and the least bias width, so that the level lies far enough below the need for the mean plus 3 sigma.
     - The 40 samples of ``aucell sweep generator`` at the corner of the least margin.
     - Met on schematics. At fs_cold the mean plus 3 sigma lies 26.4 mV below the need (run at 5b4e6dc).
   * - G3
     - During a write the word line must reach VDD, and a rail held at the clamp level would write with a lowered word line.
     - high
     - The switches pull VWLH to VDD while RA is low, and the clamp is enabled only while RA is high.
     - The study's write level at every corner.
     - Met on schematics, where the word line reaches 1800.0 mV in a write at every corner.
   * - G4
     - A selected row charges its word line from VWLH, whose only source during a read is the bias current of 12 to 28 uA in the cold, of which MAS takes a part. On the extracted array the word line at sf_cold stood at 713 mV 2 ns after SELB fell and at 1138 mV after 6 ns. The column bench refused ss_cold and sf_cold as unsettled, and in the pattern bench the strobe fell after the select at all three corners.
     - high
     - None yet. The bias cannot grow without raising the level, and a decoupling capacitor does not replace the charge. A pull-up that gives a large current while the rail lies below its level is needed, such as a source follower whose gate follows the nfet threshold.
     - The column and pattern benches on the extracted array, in ``signoff run signoff/sram6t.toml`` on the branch ``wlgen-rail`` at commit cbfdda5.
     - Open. The generator stays out of the signed-off array.
   * - G5
     - With MPU drawing from a rail some 300 mV below VDD, its overdrive falls, and a MAS of 1.5 um pulls the word line to 0.46 V at sf_cold.
     - high
     - MAS 4.0 um long in the study, which the sizing's largest periphery length now allows.
     - The study's table.
     - Studied on schematics.
   * - I1
     - Each p-tap of the cell ran to the cell's edge, where its psdm ended too, so that mirrored neighbours shared one tap. At every outer edge psdm enclosed the tap by 0 um, against the 0.125 um of psd.5a. A KLayout run with the psd rules found 2 such edges in the cell, 4 in the tile, 32 in the 16-row column and 32 in the array, for every sizing. signoff's drc passed them, since the kit's KLayout deck has no enclosure rule for the implants and Magic draws them anew.
     - high
     - Each p-tap lies 0.135 um inside the edge, as wide as its contact and 0.415 um tall, and its psdm still runs to the edge. The cell's width and height are unchanged ("Bitcell layout", section Taps).
     - ``aucell check implants`` on every drawn block in ``make implants``, the ``ptap_at_edge`` ``[[fault]]`` entry, and ``tests/test_implants.py``, which also compares the check with the KLayout report on the cell of commit 0506ebf.
     - Fixed. Every block of the committed sizing and of each sizing in ``tests/cases/sizing`` meets psd.5a and nsd.5a ("Implant enclosure").

Found sound
-----------

The design review of the plan found the cell area sound. Under logic rules, with an n-tap and a p-tap in each cell, the cell comes to about 3.6 µm by 2.2 µm, near 8 µm², against the limit of 15 µm². This landing measures the drawn cell with signoff's cell_area row, and the figure, 7.626 um2 with a p-tap on each side, is given in "Bitcell layout", section Pitch and area. The other findings of that section concern benches that are not built yet and are taken up with them.
