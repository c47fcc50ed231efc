* column bench of 16 sram6t_cell on one bit-line pair, with sram6t_wldrv on every row and sram6t_colckt
* rendered by aucell benches from templates/column.sp.j2; do not edit

.include ../cells/sram6t_cell.spice
.include ../cells/sram6t_wldrv.spice
.include ../cells/sram6t_colckt.spice

.param vdd=1.8

* supplies, assist and write controls
Vcell vddc 0 {vdd}
Vperiphery vddp 0 {vdd}
Vra ra 0 {vdd}
Vwe we 0 0
Vd d 0 0
Vdb db 0 0

* Precharge ends before row 0 is selected. The other rows stay deselected by their drivers.
Vpcb pcb 0 PWL(0 0 2e-09 0 2.05e-09 {vdd})
Vselb0 selb0 0 PWL(0 {vdd} 3e-09 {vdd} 3.05e-09 0)
Vdeselect deselect 0 {vdd}

Xcolumn pcb we d db bl blb vddp 0 sram6t_colckt
Xcell0 bl blb wl0 q0 qb0 vddc 0 sram6t_cell
Xdriver0 selb0 ra wl0 vddp 0 sram6t_wldrv
Xcell1 bl blb wl1 q1 qb1 vddc 0 sram6t_cell
Xdriver1 deselect ra wl1 vddp 0 sram6t_wldrv
Xcell2 bl blb wl2 q2 qb2 vddc 0 sram6t_cell
Xdriver2 deselect ra wl2 vddp 0 sram6t_wldrv
Xcell3 bl blb wl3 q3 qb3 vddc 0 sram6t_cell
Xdriver3 deselect ra wl3 vddp 0 sram6t_wldrv
Xcell4 bl blb wl4 q4 qb4 vddc 0 sram6t_cell
Xdriver4 deselect ra wl4 vddp 0 sram6t_wldrv
Xcell5 bl blb wl5 q5 qb5 vddc 0 sram6t_cell
Xdriver5 deselect ra wl5 vddp 0 sram6t_wldrv
Xcell6 bl blb wl6 q6 qb6 vddc 0 sram6t_cell
Xdriver6 deselect ra wl6 vddp 0 sram6t_wldrv
Xcell7 bl blb wl7 q7 qb7 vddc 0 sram6t_cell
Xdriver7 deselect ra wl7 vddp 0 sram6t_wldrv
Xcell8 bl blb wl8 q8 qb8 vddc 0 sram6t_cell
Xdriver8 deselect ra wl8 vddp 0 sram6t_wldrv
Xcell9 bl blb wl9 q9 qb9 vddc 0 sram6t_cell
Xdriver9 deselect ra wl9 vddp 0 sram6t_wldrv
Xcell10 bl blb wl10 q10 qb10 vddc 0 sram6t_cell
Xdriver10 deselect ra wl10 vddp 0 sram6t_wldrv
Xcell11 bl blb wl11 q11 qb11 vddc 0 sram6t_cell
Xdriver11 deselect ra wl11 vddp 0 sram6t_wldrv
Xcell12 bl blb wl12 q12 qb12 vddc 0 sram6t_cell
Xdriver12 deselect ra wl12 vddp 0 sram6t_wldrv
Xcell13 bl blb wl13 q13 qb13 vddc 0 sram6t_cell
Xdriver13 deselect ra wl13 vddp 0 sram6t_wldrv
Xcell14 bl blb wl14 q14 qb14 vddc 0 sram6t_cell
Xdriver14 deselect ra wl14 vddp 0 sram6t_wldrv
Xcell15 bl blb wl15 q15 qb15 vddc 0 sram6t_cell
Xdriver15 deselect ra wl15 vddp 0 sram6t_wldrv

* Row 0 holds a 0 and discharges BL. The other rows hold a 1, so their access devices leak
* from BLB against the read.
.ic v(q0)=0 v(qb0)={vdd}
.ic v(q1)={vdd} v(qb1)=0
.ic v(q2)={vdd} v(qb2)=0
.ic v(q3)={vdd} v(qb3)=0
.ic v(q4)={vdd} v(qb4)=0
.ic v(q5)={vdd} v(qb5)=0
.ic v(q6)={vdd} v(qb6)=0
.ic v(q7)={vdd} v(qb7)=0
.ic v(q8)={vdd} v(qb8)=0
.ic v(q9)={vdd} v(qb9)=0
.ic v(q10)={vdd} v(qb10)=0
.ic v(q11)={vdd} v(qb11)=0
.ic v(q12)={vdd} v(qb12)=0
.ic v(q13)={vdd} v(qb13)=0
.ic v(q14)={vdd} v(qb14)=0
.ic v(q15)={vdd} v(qb15)=0

.control
set wr_singlescale
set wr_vecnames
tran 1p 9n 0 5p
wrdata column.dat v(wl0) v(bl) v(blb) v(vddc) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15)
.endc

.end
