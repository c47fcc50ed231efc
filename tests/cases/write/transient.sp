* transient write of sram6t_cell with BL held at one level, the second simulation of the write trip

.include ../cells/sram6t_cell.spice
.include ../cells/sram6t_wldrv.spice

.param vdd=1.8
.param bit_line=0.7

* The word line rises from the driver at 1 ns and falls at 101 ns.
Vcell vddc 0 {vdd}
Vperiphery vddp 0 {vdd}
Vselb selb 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 101n 0 101.1n {vdd})
Vra ra 0 0
Vbl bl 0 {bit_line}
Vblb blb 0 {vdd}

Xcell bl blb wl q qb vddc 0 sram6t_cell
Xdriver selb ra wl vddp 0 sram6t_wldrv

.ic v(q)={vdd} v(qb)=0

.control
tran 10p 120n
meas tran q_end find v(q) at=120n
meas tran qb_end find v(qb) at=120n
let written_mv = 1000 * (qb_end - q_end)
print written_mv
.endc

.end
