* butterfly bench of sram6t_cell with its word-line driver sram6t_wldrv
* rendered by aucell benches from templates/butterfly.sp.j2; do not edit

.include ../cells/sram6t_cell.spice
.include ../cells/sram6t_wldrv.spice

.param vdd=1.8
* The cell's own supply, which signoff sim --at cell_supply=V lowers alone.
.param cell_supply={vdd}

* supplies, controls and bit lines
Vcell vddc 0 {cell_supply}
Vperiphery vddp 0 {vdd}
Vselb selb 0 {vdd}
Vra ra 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

Xcell bl blb wl q qb vddc 0 sram6t_cell
Xdriver selb ra wl vddp 0 sram6t_wldrv

* One source forces Q or QB through a switch, so that both halves of the butterfly
* come from the same cell instance and carry the same mismatch sample.
Vforce force 0 0
Vclose_q close_q 0 0
Vclose_qb close_qb 0 0
Sforce_q force q close_q 0 forcing_switch
Sforce_qb force qb close_qb 0 forcing_switch
.model forcing_switch sw vt=0.5 vh=0 ron=1m roff=1e15

.nodeset v(q)={vdd} v(qb)=0

.control
set wr_singlescale
set wr_vecnames

* hold state with both switches open
op
let supply = v(vddc)
let state_mv = 1000 * abs(v(q) - v(qb))
print state_mv

* Vectors belong to the plot that made them, so the levels are kept as variables.
* The forced node runs past both rails, so that the stable crossings lie inside both curves.
let low = -0.1
let high = supply + 0.1
set supply = $&supply
set low = $&low
set high = $&high

* A balanced cell gets no curves, so the extractor finds none and the run fails.
if state_mv >= 500 * supply

  * hold, word line low
  alter vclose_q dc = 1
  dc vforce $low $high 5m
  wrdata hold_b.dat v(q) v(qb)
  alter vclose_q dc = 0
  alter vclose_qb dc = 1
  dc vforce $low $high 5m
  wrdata hold_a.dat v(qb) v(q)
  alter vclose_qb dc = 0

  * read with assist
  alter vselb dc = 0
  alter vra dc = $supply
  op
  let v_wl_mv = 1000 * v(wl)
  let driver_read_ua = -1e6 * i(vperiphery)
  print v_wl_mv driver_read_ua
  alter vclose_q dc = 1
  dc vforce $low $high 5m
  wrdata read_b.dat v(q) v(qb)
  alter vclose_q dc = 0
  alter vclose_qb dc = 1
  dc vforce $low $high 5m
  wrdata read_a.dat v(qb) v(q)
  alter vclose_qb dc = 0

  * write, assist off, BL low for inverter A and BLB high for inverter B
  alter vra dc = 0
  alter vbl dc = 0
  alter vclose_q dc = 1
  dc vforce $low $high 5m
  wrdata write_b.dat v(q) v(qb)
  alter vclose_q dc = 0
  alter vclose_qb dc = 1
  dc vforce $low $high 5m
  wrdata write_a.dat v(qb) v(q)
end
.endc

.end
