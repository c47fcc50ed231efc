Soft-error rate
===============

The cell of ``design/sizing.toml`` has every device at the least width, so its cell ratio CR = wn/wa is 1. "A 65-nm Reliable 6T CMOS SRAM Cell with Minimum Size Transistors" finds such a cell better against soft errors than the conventional cell of CR = 2. Its critical charge is lower, but its struck drains are smaller, and the Abstract gives it a soft-error rate (SER) per bit about 30% lower. ``aucell ser`` applies the model of the reference's Section III.C to the seven cells of the CR sweep ("Cell-ratio sweep"), and this note sets the result beside the reference.

Model
-----

Section III.C of the reference relates the SER to the critical charges of two upset mechanisms and to the drain areas that collect their charge:

.. math::

   SER = \Phi \left( A_{diff,n}\, e^{-\beta_e Q_{crit,e}} + A_{diff,p}\, e^{-\beta_h Q_{crit,h}} \right) \qquad (1)

   Q_{crit,e} = a_e + b_e W_n + c_e W_p \qquad (2)

   Q_{crit,h} = a_h + b_h W_n + c_h W_p \qquad (3)

Phi is the particle flux. ``aucell.ser.rate_um2`` gives SER over Phi, a cross-section in um2, and every comparison below is a ratio in which Phi cancels. Eqs. (2) and (3) are the reference's fits to electrical simulation, and its Table I gives their coefficients together with beta_e and beta_h, all fitted to alpha irradiation of a 65 nm SRAM. The table gives them as printed. They are the reference's 65 nm values, and we use them as context only.

.. csv-table:: Table I of the reference, alpha particles, 65 nm CMOS (context only)
   :header: coefficient, electrons, holes, unit

   beta, 4.95e14, 1.26e15, 1/C
   a, 0.45, 0.53, fC
   b, 3.6, 11.3, fC/um
   c, 6.5, 2.67, fC/um

The coefficients live in ``aucell/ser_coefficients.toml``, each with its value and its unit, and ``--coefficients`` reads another file of the same form. Units are where this model goes wrong, so the code holds every charge in fC and every width in um, while the file gives beta per coulomb as Table I prints it. ``aucell.ser.load`` converts beta once, so beta_e = 4.95e14 1/C becomes 0.495 1/fC. It refuses a file in which a coefficient is missing, negative, not a number, without its unit or in a unit other than the one above, with a message that names the coefficient.

Drain areas
-----------

The reference takes the sensitive area as the drain of a device that is off. With Q at 1 the pull-down PDA is off, and electrons collected at its drain pull Q down. The pull-up PUB is off too, and holes collected at its drain push QB up. These are the two mechanisms of the qcrit bench ("Benches", section Critical charge). A_diff,n is therefore the n-diffusion of node Q, and A_diff,p the p-diffusion of node QB.

``aucell.layout.cell.draw_cell`` takes both from its own diffusion shapes. Each is the part of a drawn diffusion strip that lies between the node's gates, the pull-down and access gates for the n-diffusion, and the pull-up gate and the end of the strip for the p-diffusion. The drawing keeps them in ``CellDrawing.drains`` by node and type, apart from the drawn shapes, so the layout and the signed cell's digest are unchanged, and ``CellDrawing.drain_area_um2`` gives their area. The mirror gives node QB the same areas as node Q. The n-diffusion at the bit-line contact is left out, since the charge that it collects goes to the bit line and not to the node.

At CR = 1 the n-drain of Q is 0.42 um wide and 0.280 um long (licon.11, the contact and licon.11 again), and the p-drain of QB is 0.42 um by 0.285 um (licon.11, the contact and licon.5c). These give the areas of the first row of the Table I table below. Above CR = 1 the wider pull-down steps down to the access width 250 nm past its gate (poly.7), and the access gate moves up by 45 nm to keep the step clear of its poly ("Cell-ratio sweep", section Layout). The n-drain then runs wn wide for 250 nm and wa wide for 75 nm. This is why A_diff,n grows by 38% from CR = 1 to 1.25 while wn grows by 25%. A_diff,p does not change with CR.

sky130 estimate
---------------

The sky130 estimate keeps Eq. (1) and the drawn drain areas, and takes Qcrit,e and Qcrit,h from the project's qcrit bench in place of Eqs. (2) and (3). It runs the bench's bisection (``aucell.qcrit.Steps``) on the batch form of ``templates/qcrit.sp.j2``, with the schematic made from each point's sizing, in one run folder a corner and CR under ``--out``. beta_e and beta_h still come from Table I. The estimate is therefore a 65 nm collection model applied to sky130 charges, and its absolute SER means little. We read only its trend with CR.

It runs at tt_room and at sf_cold by default. sf_cold is the corner of the least Qcrit,e of the signed cell ("Benches", section Critical charge), and Qcrit,e sets the SER. In the run at all eleven corners below, the hole term of Eq. (1) is at most 4e-12 of the SER at any corner and CR, and the largest SER is at sf_cold at every CR.

On the cell of CR = 1 the batch form gives exactly the figures of signoff's qcrit bench on the schematic at tt_room and at sf_cold, which are the first row of the sky130 table below. On the extracted cell signoff's bench gives 13.4 fC and 28.3 fC at tt_room, and 11.5 fC and 34.2 fC at sf_cold ("Benches", section Critical charge). The schematic carries no junction areas, so its nodes are lighter, and its Qcrit,e lies 17% below the extracted cell's at tt_room and 20% below at sf_cold. The other points have not been extracted for this, so the normalised trend below rests on the schematic falling short by much the same share at every CR.

The command prints the Table I model, one sky130 table a corner, the comparison with the reference below and the corner of the largest SER at each CR. ``--corners``, ``--ratios``, ``--coefficients``, ``--out`` (by default ``build/ser``) and ``--workers`` change what it runs. Each job runs one ngspice process at a time with one thread. A bisection whose bracket does not hold, a failed ngspice run or a cell that holds no state stops the command with the corner and the CR named, and no table is printed.

Results
-------

The figures come from this command on a clean clone at commit 1c196f5, which took 52 s on two cores (``taskset -c 2,3``, ``--workers 2``) and gives the same figures with three workers:

.. code-block:: text

   .venv/bin/aucell ser --workers 3

The first table gives the drain areas and the Table I model at each CR, in um2 and fC. The SER is normalised to CR = 1, as in Fig. 9 of the reference.

.. csv-table:: Eqs. (1) to (3) with Table I (65 nm values, context only)
   :header: CR, wn (um), A_diff n (um2), A_diff p (um2), Qcrit e (fC), Qcrit h (fC), SER to CR = 1

   1.00, 0.420, 0.11760, 0.11970, 4.692, 6.397, 1.000
   1.25, 0.525, 0.16275, 0.11970, 5.070, 7.584, 1.145
   1.50, 0.630, 0.18900, 0.11970, 5.448, 8.770, 1.102
   1.75, 0.735, 0.21525, 0.11970, 5.826, 9.957, 1.041
   2.00, 0.840, 0.24150, 0.11970, 6.204, 11.143, 0.968
   2.25, 0.945, 0.26775, 0.11970, 6.582, 12.330, 0.890
   2.50, 1.050, 0.29400, 0.11970, 6.960, 13.516, 0.811

The second table gives the sky130 estimate, with the critical charges of the qcrit bench in fC. At CR = 1 its SER over the flux is 4.680e-4 um2 at tt_room and 1.212e-3 um2 at sf_cold.

.. csv-table:: sky130 estimate, a 65 nm collection model applied to sky130 charges
   :header: CR, tt_room Qcrit e, tt_room Qcrit h, tt_room SER to CR = 1, sf_cold Qcrit e, sf_cold Qcrit h, sf_cold SER to CR = 1

   1.00, 11.165, 26.298, 1.000, 9.243, 32.634, 1.000
   1.25, 11.626, 32.634, 1.101, 9.756, 40.497, 1.074
   1.50, 12.025, 40.225, 1.050, 10.159, 49.247, 1.022
   1.75, 12.437, 48.261, 0.975, 10.578, 58.689, 0.945
   2.00, 12.864, 56.361, 0.886, 11.015, 68.078, 0.854
   2.25, 13.305, 64.502, 0.789, 11.393, 77.388, 0.785
   2.50, 13.762, 72.339, 0.691, 11.864, 86.791, 0.683

The check of the worst corner comes from the same command at every corner of the specification, on the same tree, which took 315 s on four cores that other jobs shared:

.. code-block:: text

   .venv/bin/aucell ser --workers 3 --out build/ser/every \
       --corners tt_cold,tt_room,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold,sf_hot,fs_cold,fs_hot

The schematic figures of signoff's bench come from this run on the same clone:

.. code-block:: text

   signoff sim signoff/sram6t.toml qcrit --schematic --corner tt_room,sf_cold --samples 0 -j 1 \
       --out build/ser/signoff_schematic

Beside the reference
--------------------

The reference says that both the SER and the critical charge rise with CR (Section III.C, Fig. 9). It gives the SER per bit of CR = 1 as about 30% below that of CR = 2 (Abstract), and the critical charge of CR = 2 as 30% above that of CR = 1 (Section III.C). Its figures are for its 65 nm process at 1.2 V, and they are context here. The verdicts follow the rule of "Cell-ratio sweep", section Beside the reference, with ``aucell.cr.verdict``. A change is confirmed when it runs the reference's way and its size lies within a factor of 1.5 of the reference's. It is larger or smaller when it runs that way by more or by less, and opposite when it runs the other way by more than 1%. The course over CR is "rises" or "falls" when every step of the seven points goes that way, and "turns" otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - figure
     - reference at 65 nm
     - Table I at sky130 widths
     - sky130 at tt_room
     - sky130 at sf_cold
   * - SER, CR = 1 against CR = 2
     - about -30%
     - +3.3%, opposite
     - +12.9%, opposite
     - +17.1%, opposite
   * - Qcrit,e, CR = 2 against CR = 1
     - +30%
     - +32.2%, confirmed
     - +15.2%, smaller
     - +19.2%, smaller
   * - Qcrit,h, CR = 2 against CR = 1
     - +30%
     - +74.2%, larger
     - +114.3%, larger
     - +108.6%, larger
   * - SER over CR
     - rises (Fig. 9)
     - turns
     - turns
     - turns
   * - Qcrit,e and Qcrit,h over CR
     - rises (Fig. 9)
     - rises
     - rises
     - rises

The reference's lower SER at CR = 1 is not found on sky130. In all three series the cell of CR = 1 has the higher SER, where the reference finds it about 30% lower, so the verdict is opposite. The critical charge does rise with CR at every step, as in Fig. 9. Qcrit,e of Table I rises by the reference's 30%, but Qcrit,e from the sky130 bench rises by only half to two thirds as much. Qcrit,e is the cell's critical charge, the smaller of the two at every point.

Eq. (1) weighs the larger drain of CR = 2 against the exponential of the rise of Qcrit,e. In the terms of Table I, with A_diff,n taken in proportion to wn, the electron term doubles from CR = 1 to 2 and is multiplied by exp(-beta_e b_e wa), which is 0.47 at wa = 0.42 um. The term therefore rises with CR only for access widths below ln 2 / (beta_e b_e) = 0.39 um, and sky130's least width lies just above that. With the sky130 charges at tt_room Qcrit,e rises by 1.70 fC, and exp(-0.495 x 1.70) = 0.43 outweighs the drain's growth by 2.05 times. With those charges the SER would rise with CR only for beta_e below 0.42 1/fC, and by the reference's 30% only below 0.21 1/fC. The verdict therefore rests on carrying Table I's beta_e over to sky130, and we have no sky130 figure to check it against.

The SER turns in all three series. It rises from CR = 1 to 1.25 and falls at every step after. At the first step A_diff,n grows by 38% where wn grows by 25%, and the rest is the 45 nm of n-drain that the jog adds (section Drain areas). Each later step adds a smaller share of drain, and the exponential of the rising Qcrit,e wins.

Checks
------

``tests/test_ser.py`` holds the model and the command. ``test_the_hand_value_at_cr_1`` checks Qcrit,e = 4.692 fC, Qcrit,h = 6.3974 fC and SER over the flux of 0.1176 x 0.098024 + 0.1197 x 3.1570e-4 = 0.011565 um2 at CR = 1 within 0.1%. ``test_beta_is_read_per_coulomb_and_held_per_femtocoulomb`` holds the conversion of beta, and ``test_the_shipped_coefficients_are_those_of_table_i`` the file against Table I. ``test_a_larger_area_raises_ser_and_a_larger_charge_lowers_it`` moves each argument of Eq. (1) up and down between unequal values, and ``test_a_broken_coefficient_file_names_the_coefficient`` refuses a missing, negative, zero, non-numeric or boolean coefficient, a missing or other unit, a missing section, an unknown coefficient and a missing source, each with its name in the message.

``test_the_drain_areas_at_cr_1_by_hand`` holds the two areas above against the rules, and ``test_the_drains_are_drawn_diffusion_between_the_gates`` holds at every CR that each drain lies on a drawn diffusion shape and under no poly, with equal areas at Q and QB. ``test_the_batch_qcrit_at_cr_1_and_tt_room_meets_the_signoff_bench`` runs the batch bisection at CR = 1 and tt_room. It requires both charges within 1% of signoff's bench on the schematic, and between 0.75 and 1.0 of the extracted cell's figures in "Benches", so a charge that was doubled or halved fails. The other tests hold the verdicts and the course on made-up points, the worst corner with its values in either order, a failed bisection that names the corner and the CR, a corner given twice, and the command's labels and failures.

In ``taskset -c 4 .venv/bin/pytest -q -p no:cacheprovider tests/test_ser.py --durations=3`` with the code of commit 1c196f5, on one core, the file took 9.3 s, of which the batch bisection took 8.3 s. Other jobs shared the machine.
