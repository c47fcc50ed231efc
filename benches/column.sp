* column bench of 16 sram6t_cell on one bit-line pair with sram6t_wldrv and sram6t_colckt, and 15 more cells on row 0
* rendered by aucell benches from templates/column.sp.j2; do not edit

.include ../cells/sram6t_cell.spice
.include ../cells/sram6t_wldrv.spice
.include ../cells/sram6t_colckt.spice

.param vdd=1.8

* PCB drives the precharge gates of all 16 columns, SELB one word-line driver.
.subckt precharge_inverter IN OUT VDD VSS
XP0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XP1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XP2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XP3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
XN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends precharge_inverter

.subckt select_inverter IN OUT VDD VSS
XP0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends select_inverter

* supplies, assist and write controls
Vcell vddc 0 {vdd}
Vperiphery vddp 0 {vdd}
Vra ra 0 {vdd}
Vwe we 0 0
Vd d 0 0
Vdb db 0 0

* Precharge ends before row 0 is selected. The other rows stay deselected by their drivers.
Vprecharge precharge 0 PWL(0 {vdd} 2e-09 {vdd} 2.05e-09 0)
Vselect select0 0 PWL(0 0 3e-09 0 3.05e-09 {vdd})
Vdeselect deselect 0 {vdd}
Xprecharge precharge pcb vddp 0 precharge_inverter
Xselect select0 selb0 vddp 0 select_inverter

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

* The rest of row 0. Each cell has a pair and a column circuit of its own, and no other row.
Xcolumn1 pcb we d db bl1 blb1 vddp 0 sram6t_colckt
Xcell0_1 bl1 blb1 wl0 q0_1 qb0_1 vddc 0 sram6t_cell
Xcolumn2 pcb we d db bl2 blb2 vddp 0 sram6t_colckt
Xcell0_2 bl2 blb2 wl0 q0_2 qb0_2 vddc 0 sram6t_cell
Xcolumn3 pcb we d db bl3 blb3 vddp 0 sram6t_colckt
Xcell0_3 bl3 blb3 wl0 q0_3 qb0_3 vddc 0 sram6t_cell
Xcolumn4 pcb we d db bl4 blb4 vddp 0 sram6t_colckt
Xcell0_4 bl4 blb4 wl0 q0_4 qb0_4 vddc 0 sram6t_cell
Xcolumn5 pcb we d db bl5 blb5 vddp 0 sram6t_colckt
Xcell0_5 bl5 blb5 wl0 q0_5 qb0_5 vddc 0 sram6t_cell
Xcolumn6 pcb we d db bl6 blb6 vddp 0 sram6t_colckt
Xcell0_6 bl6 blb6 wl0 q0_6 qb0_6 vddc 0 sram6t_cell
Xcolumn7 pcb we d db bl7 blb7 vddp 0 sram6t_colckt
Xcell0_7 bl7 blb7 wl0 q0_7 qb0_7 vddc 0 sram6t_cell
Xcolumn8 pcb we d db bl8 blb8 vddp 0 sram6t_colckt
Xcell0_8 bl8 blb8 wl0 q0_8 qb0_8 vddc 0 sram6t_cell
Xcolumn9 pcb we d db bl9 blb9 vddp 0 sram6t_colckt
Xcell0_9 bl9 blb9 wl0 q0_9 qb0_9 vddc 0 sram6t_cell
Xcolumn10 pcb we d db bl10 blb10 vddp 0 sram6t_colckt
Xcell0_10 bl10 blb10 wl0 q0_10 qb0_10 vddc 0 sram6t_cell
Xcolumn11 pcb we d db bl11 blb11 vddp 0 sram6t_colckt
Xcell0_11 bl11 blb11 wl0 q0_11 qb0_11 vddc 0 sram6t_cell
Xcolumn12 pcb we d db bl12 blb12 vddp 0 sram6t_colckt
Xcell0_12 bl12 blb12 wl0 q0_12 qb0_12 vddc 0 sram6t_cell
Xcolumn13 pcb we d db bl13 blb13 vddp 0 sram6t_colckt
Xcell0_13 bl13 blb13 wl0 q0_13 qb0_13 vddc 0 sram6t_cell
Xcolumn14 pcb we d db bl14 blb14 vddp 0 sram6t_colckt
Xcell0_14 bl14 blb14 wl0 q0_14 qb0_14 vddc 0 sram6t_cell
Xcolumn15 pcb we d db bl15 blb15 vddp 0 sram6t_colckt
Xcell0_15 bl15 blb15 wl0 q0_15 qb0_15 vddc 0 sram6t_cell

* Row 0 holds a 0 in every column and discharges each BL. The other rows of the read column
* hold a 1, so their access devices leak from BLB against the read.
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
.ic v(q0_1)=0 v(qb0_1)={vdd}
.ic v(q0_2)=0 v(qb0_2)={vdd}
.ic v(q0_3)=0 v(qb0_3)={vdd}
.ic v(q0_4)=0 v(qb0_4)={vdd}
.ic v(q0_5)=0 v(qb0_5)={vdd}
.ic v(q0_6)=0 v(qb0_6)={vdd}
.ic v(q0_7)=0 v(qb0_7)={vdd}
.ic v(q0_8)=0 v(qb0_8)={vdd}
.ic v(q0_9)=0 v(qb0_9)={vdd}
.ic v(q0_10)=0 v(qb0_10)={vdd}
.ic v(q0_11)=0 v(qb0_11)={vdd}
.ic v(q0_12)=0 v(qb0_12)={vdd}
.ic v(q0_13)=0 v(qb0_13)={vdd}
.ic v(q0_14)=0 v(qb0_14)={vdd}
.ic v(q0_15)=0 v(qb0_15)={vdd}

.control
set wr_singlescale
set wr_vecnames
tran 1p 9n 0 5p
wrdata column.dat v(wl0) v(bl) v(blb) v(vddc) v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14) v(q15) v(qb15) v(q0_1) v(qb0_1) v(q0_2) v(qb0_2) v(q0_3) v(qb0_3) v(q0_4) v(qb0_4) v(q0_5) v(qb0_5) v(q0_6) v(qb0_6) v(q0_7) v(qb0_7) v(q0_8) v(qb0_8) v(q0_9) v(qb0_9) v(q0_10) v(qb0_10) v(q0_11) v(qb0_11) v(q0_12) v(qb0_12) v(q0_13) v(qb0_13) v(q0_14) v(qb0_14) v(q0_15) v(qb0_15)
.endc

.end
