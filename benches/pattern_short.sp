* pattern bench of 2 cycles on sram6t_array16x16 with its drivers and column circuits
* rendered by aucell benches from templates/pattern.sp.j2 and templates/pattern_short.toml; do not edit
.include ../cells/sram6t_array16x16.spice

.param vdd=1.8

* The extracted array holds about 1,700 devices, and KLU solves it about 2.5 times faster than
* ngspice's default solver. The reader refuses a run whose log does not name KLU.
.options klu

* PCB drives the precharge gates of all 16 columns, and each SELB one word-line driver.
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

* supplies
Vcell vddc 0 {vdd}
Vperiphery vddp 0 {vdd}

* precharge, read assist and write enable
Vprecharge precharge 0 PWL(0 {vdd} 1.5e-09 {vdd} 1.55e-09 0 5e-09 0 5.05e-09 {vdd} 6.5e-09 {vdd} 6.55e-09 0)
Xprecharge precharge pcb vddp 0 precharge_inverter
Vra ra 0 PWL(0 0 5e-09 0 5.05e-09 {vdd})
Vwe we 0 PWL(0 0 1.5e-09 0 1.55e-09 {vdd} 4.6e-09 {vdd} 4.65e-09 0)

* row selects, each through its own inverter
Vdeselect deselect 0 0
Vselect0 select0 0 PWL(0 0 2e-09 0 2.05e-09 {vdd} 4.4e-09 {vdd} 4.45e-09 0 7e-09 0 7.05e-09 {vdd} 9.4e-09 {vdd} 9.45e-09 0)
Xselect0 select0 selb0 vddp 0 select_inverter
Xselect1 deselect selb1 vddp 0 select_inverter
Xselect2 deselect selb2 vddp 0 select_inverter
Xselect3 deselect selb3 vddp 0 select_inverter
Xselect4 deselect selb4 vddp 0 select_inverter
Xselect5 deselect selb5 vddp 0 select_inverter
Xselect6 deselect selb6 vddp 0 select_inverter
Xselect7 deselect selb7 vddp 0 select_inverter
Xselect8 deselect selb8 vddp 0 select_inverter
Xselect9 deselect selb9 vddp 0 select_inverter
Xselect10 deselect selb10 vddp 0 select_inverter
Xselect11 deselect selb11 vddp 0 select_inverter
Xselect12 deselect selb12 vddp 0 select_inverter
Xselect13 deselect selb13 vddp 0 select_inverter
Xselect14 deselect selb14 vddp 0 select_inverter
Xselect15 deselect selb15 vddp 0 select_inverter

* write data of each column
Vd0 d0 0 PWL(0 0)
Vdb0 db0 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vd1 d1 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vdb1 db1 0 PWL(0 0)
Vd2 d2 0 PWL(0 0)
Vdb2 db2 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vd3 d3 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vdb3 db3 0 PWL(0 0)
Vd4 d4 0 PWL(0 0)
Vdb4 db4 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vd5 d5 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vdb5 db5 0 PWL(0 0)
Vd6 d6 0 PWL(0 0)
Vdb6 db6 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vd7 d7 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vdb7 db7 0 PWL(0 0)
Vd8 d8 0 PWL(0 0)
Vdb8 db8 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vd9 d9 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vdb9 db9 0 PWL(0 0)
Vd10 d10 0 PWL(0 0)
Vdb10 db10 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vd11 d11 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vdb11 db11 0 PWL(0 0)
Vd12 d12 0 PWL(0 0)
Vdb12 db12 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vd13 d13 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vdb13 db13 0 PWL(0 0)
Vd14 d14 0 PWL(0 0)
Vdb14 db14 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vd15 d15 0 PWL(0 0 5e-10 0 5.5e-10 {vdd})
Vdb15 db15 0 PWL(0 0)

Xarray selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 ra pcb we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vddp vddc 0 sram6t_array16x16

* every storage node from its start bit, without uic
.ic v(xarray.q_r0_c0)={vdd} v(xarray.qb_r0_c0)=0
.ic v(xarray.q_r0_c1)=0 v(xarray.qb_r0_c1)={vdd}
.ic v(xarray.q_r0_c2)={vdd} v(xarray.qb_r0_c2)=0
.ic v(xarray.q_r0_c3)=0 v(xarray.qb_r0_c3)={vdd}
.ic v(xarray.q_r0_c4)={vdd} v(xarray.qb_r0_c4)=0
.ic v(xarray.q_r0_c5)=0 v(xarray.qb_r0_c5)={vdd}
.ic v(xarray.q_r0_c6)={vdd} v(xarray.qb_r0_c6)=0
.ic v(xarray.q_r0_c7)=0 v(xarray.qb_r0_c7)={vdd}
.ic v(xarray.q_r0_c8)={vdd} v(xarray.qb_r0_c8)=0
.ic v(xarray.q_r0_c9)=0 v(xarray.qb_r0_c9)={vdd}
.ic v(xarray.q_r0_c10)={vdd} v(xarray.qb_r0_c10)=0
.ic v(xarray.q_r0_c11)=0 v(xarray.qb_r0_c11)={vdd}
.ic v(xarray.q_r0_c12)={vdd} v(xarray.qb_r0_c12)=0
.ic v(xarray.q_r0_c13)=0 v(xarray.qb_r0_c13)={vdd}
.ic v(xarray.q_r0_c14)={vdd} v(xarray.qb_r0_c14)=0
.ic v(xarray.q_r0_c15)=0 v(xarray.qb_r0_c15)={vdd}
.ic v(xarray.q_r1_c0)={vdd} v(xarray.qb_r1_c0)=0
.ic v(xarray.q_r1_c1)=0 v(xarray.qb_r1_c1)={vdd}
.ic v(xarray.q_r1_c2)={vdd} v(xarray.qb_r1_c2)=0
.ic v(xarray.q_r1_c3)=0 v(xarray.qb_r1_c3)={vdd}
.ic v(xarray.q_r1_c4)={vdd} v(xarray.qb_r1_c4)=0
.ic v(xarray.q_r1_c5)=0 v(xarray.qb_r1_c5)={vdd}
.ic v(xarray.q_r1_c6)={vdd} v(xarray.qb_r1_c6)=0
.ic v(xarray.q_r1_c7)=0 v(xarray.qb_r1_c7)={vdd}
.ic v(xarray.q_r1_c8)={vdd} v(xarray.qb_r1_c8)=0
.ic v(xarray.q_r1_c9)=0 v(xarray.qb_r1_c9)={vdd}
.ic v(xarray.q_r1_c10)={vdd} v(xarray.qb_r1_c10)=0
.ic v(xarray.q_r1_c11)=0 v(xarray.qb_r1_c11)={vdd}
.ic v(xarray.q_r1_c12)={vdd} v(xarray.qb_r1_c12)=0
.ic v(xarray.q_r1_c13)=0 v(xarray.qb_r1_c13)={vdd}
.ic v(xarray.q_r1_c14)={vdd} v(xarray.qb_r1_c14)=0
.ic v(xarray.q_r1_c15)=0 v(xarray.qb_r1_c15)={vdd}
.ic v(xarray.q_r2_c0)=0 v(xarray.qb_r2_c0)={vdd}
.ic v(xarray.q_r2_c1)={vdd} v(xarray.qb_r2_c1)=0
.ic v(xarray.q_r2_c2)=0 v(xarray.qb_r2_c2)={vdd}
.ic v(xarray.q_r2_c3)={vdd} v(xarray.qb_r2_c3)=0
.ic v(xarray.q_r2_c4)=0 v(xarray.qb_r2_c4)={vdd}
.ic v(xarray.q_r2_c5)={vdd} v(xarray.qb_r2_c5)=0
.ic v(xarray.q_r2_c6)=0 v(xarray.qb_r2_c6)={vdd}
.ic v(xarray.q_r2_c7)={vdd} v(xarray.qb_r2_c7)=0
.ic v(xarray.q_r2_c8)=0 v(xarray.qb_r2_c8)={vdd}
.ic v(xarray.q_r2_c9)={vdd} v(xarray.qb_r2_c9)=0
.ic v(xarray.q_r2_c10)=0 v(xarray.qb_r2_c10)={vdd}
.ic v(xarray.q_r2_c11)={vdd} v(xarray.qb_r2_c11)=0
.ic v(xarray.q_r2_c12)=0 v(xarray.qb_r2_c12)={vdd}
.ic v(xarray.q_r2_c13)={vdd} v(xarray.qb_r2_c13)=0
.ic v(xarray.q_r2_c14)=0 v(xarray.qb_r2_c14)={vdd}
.ic v(xarray.q_r2_c15)={vdd} v(xarray.qb_r2_c15)=0
.ic v(xarray.q_r3_c0)={vdd} v(xarray.qb_r3_c0)=0
.ic v(xarray.q_r3_c1)=0 v(xarray.qb_r3_c1)={vdd}
.ic v(xarray.q_r3_c2)={vdd} v(xarray.qb_r3_c2)=0
.ic v(xarray.q_r3_c3)=0 v(xarray.qb_r3_c3)={vdd}
.ic v(xarray.q_r3_c4)={vdd} v(xarray.qb_r3_c4)=0
.ic v(xarray.q_r3_c5)=0 v(xarray.qb_r3_c5)={vdd}
.ic v(xarray.q_r3_c6)={vdd} v(xarray.qb_r3_c6)=0
.ic v(xarray.q_r3_c7)=0 v(xarray.qb_r3_c7)={vdd}
.ic v(xarray.q_r3_c8)={vdd} v(xarray.qb_r3_c8)=0
.ic v(xarray.q_r3_c9)=0 v(xarray.qb_r3_c9)={vdd}
.ic v(xarray.q_r3_c10)={vdd} v(xarray.qb_r3_c10)=0
.ic v(xarray.q_r3_c11)=0 v(xarray.qb_r3_c11)={vdd}
.ic v(xarray.q_r3_c12)={vdd} v(xarray.qb_r3_c12)=0
.ic v(xarray.q_r3_c13)=0 v(xarray.qb_r3_c13)={vdd}
.ic v(xarray.q_r3_c14)={vdd} v(xarray.qb_r3_c14)=0
.ic v(xarray.q_r3_c15)=0 v(xarray.qb_r3_c15)={vdd}
.ic v(xarray.q_r4_c0)=0 v(xarray.qb_r4_c0)={vdd}
.ic v(xarray.q_r4_c1)={vdd} v(xarray.qb_r4_c1)=0
.ic v(xarray.q_r4_c2)=0 v(xarray.qb_r4_c2)={vdd}
.ic v(xarray.q_r4_c3)={vdd} v(xarray.qb_r4_c3)=0
.ic v(xarray.q_r4_c4)=0 v(xarray.qb_r4_c4)={vdd}
.ic v(xarray.q_r4_c5)={vdd} v(xarray.qb_r4_c5)=0
.ic v(xarray.q_r4_c6)=0 v(xarray.qb_r4_c6)={vdd}
.ic v(xarray.q_r4_c7)={vdd} v(xarray.qb_r4_c7)=0
.ic v(xarray.q_r4_c8)=0 v(xarray.qb_r4_c8)={vdd}
.ic v(xarray.q_r4_c9)={vdd} v(xarray.qb_r4_c9)=0
.ic v(xarray.q_r4_c10)=0 v(xarray.qb_r4_c10)={vdd}
.ic v(xarray.q_r4_c11)={vdd} v(xarray.qb_r4_c11)=0
.ic v(xarray.q_r4_c12)=0 v(xarray.qb_r4_c12)={vdd}
.ic v(xarray.q_r4_c13)={vdd} v(xarray.qb_r4_c13)=0
.ic v(xarray.q_r4_c14)=0 v(xarray.qb_r4_c14)={vdd}
.ic v(xarray.q_r4_c15)={vdd} v(xarray.qb_r4_c15)=0
.ic v(xarray.q_r5_c0)={vdd} v(xarray.qb_r5_c0)=0
.ic v(xarray.q_r5_c1)=0 v(xarray.qb_r5_c1)={vdd}
.ic v(xarray.q_r5_c2)={vdd} v(xarray.qb_r5_c2)=0
.ic v(xarray.q_r5_c3)=0 v(xarray.qb_r5_c3)={vdd}
.ic v(xarray.q_r5_c4)={vdd} v(xarray.qb_r5_c4)=0
.ic v(xarray.q_r5_c5)=0 v(xarray.qb_r5_c5)={vdd}
.ic v(xarray.q_r5_c6)={vdd} v(xarray.qb_r5_c6)=0
.ic v(xarray.q_r5_c7)=0 v(xarray.qb_r5_c7)={vdd}
.ic v(xarray.q_r5_c8)={vdd} v(xarray.qb_r5_c8)=0
.ic v(xarray.q_r5_c9)=0 v(xarray.qb_r5_c9)={vdd}
.ic v(xarray.q_r5_c10)={vdd} v(xarray.qb_r5_c10)=0
.ic v(xarray.q_r5_c11)=0 v(xarray.qb_r5_c11)={vdd}
.ic v(xarray.q_r5_c12)={vdd} v(xarray.qb_r5_c12)=0
.ic v(xarray.q_r5_c13)=0 v(xarray.qb_r5_c13)={vdd}
.ic v(xarray.q_r5_c14)={vdd} v(xarray.qb_r5_c14)=0
.ic v(xarray.q_r5_c15)=0 v(xarray.qb_r5_c15)={vdd}
.ic v(xarray.q_r6_c0)=0 v(xarray.qb_r6_c0)={vdd}
.ic v(xarray.q_r6_c1)={vdd} v(xarray.qb_r6_c1)=0
.ic v(xarray.q_r6_c2)=0 v(xarray.qb_r6_c2)={vdd}
.ic v(xarray.q_r6_c3)={vdd} v(xarray.qb_r6_c3)=0
.ic v(xarray.q_r6_c4)=0 v(xarray.qb_r6_c4)={vdd}
.ic v(xarray.q_r6_c5)={vdd} v(xarray.qb_r6_c5)=0
.ic v(xarray.q_r6_c6)=0 v(xarray.qb_r6_c6)={vdd}
.ic v(xarray.q_r6_c7)={vdd} v(xarray.qb_r6_c7)=0
.ic v(xarray.q_r6_c8)=0 v(xarray.qb_r6_c8)={vdd}
.ic v(xarray.q_r6_c9)={vdd} v(xarray.qb_r6_c9)=0
.ic v(xarray.q_r6_c10)=0 v(xarray.qb_r6_c10)={vdd}
.ic v(xarray.q_r6_c11)={vdd} v(xarray.qb_r6_c11)=0
.ic v(xarray.q_r6_c12)=0 v(xarray.qb_r6_c12)={vdd}
.ic v(xarray.q_r6_c13)={vdd} v(xarray.qb_r6_c13)=0
.ic v(xarray.q_r6_c14)=0 v(xarray.qb_r6_c14)={vdd}
.ic v(xarray.q_r6_c15)={vdd} v(xarray.qb_r6_c15)=0
.ic v(xarray.q_r7_c0)={vdd} v(xarray.qb_r7_c0)=0
.ic v(xarray.q_r7_c1)=0 v(xarray.qb_r7_c1)={vdd}
.ic v(xarray.q_r7_c2)={vdd} v(xarray.qb_r7_c2)=0
.ic v(xarray.q_r7_c3)=0 v(xarray.qb_r7_c3)={vdd}
.ic v(xarray.q_r7_c4)={vdd} v(xarray.qb_r7_c4)=0
.ic v(xarray.q_r7_c5)=0 v(xarray.qb_r7_c5)={vdd}
.ic v(xarray.q_r7_c6)={vdd} v(xarray.qb_r7_c6)=0
.ic v(xarray.q_r7_c7)=0 v(xarray.qb_r7_c7)={vdd}
.ic v(xarray.q_r7_c8)={vdd} v(xarray.qb_r7_c8)=0
.ic v(xarray.q_r7_c9)=0 v(xarray.qb_r7_c9)={vdd}
.ic v(xarray.q_r7_c10)={vdd} v(xarray.qb_r7_c10)=0
.ic v(xarray.q_r7_c11)=0 v(xarray.qb_r7_c11)={vdd}
.ic v(xarray.q_r7_c12)={vdd} v(xarray.qb_r7_c12)=0
.ic v(xarray.q_r7_c13)=0 v(xarray.qb_r7_c13)={vdd}
.ic v(xarray.q_r7_c14)={vdd} v(xarray.qb_r7_c14)=0
.ic v(xarray.q_r7_c15)=0 v(xarray.qb_r7_c15)={vdd}
.ic v(xarray.q_r8_c0)=0 v(xarray.qb_r8_c0)={vdd}
.ic v(xarray.q_r8_c1)={vdd} v(xarray.qb_r8_c1)=0
.ic v(xarray.q_r8_c2)=0 v(xarray.qb_r8_c2)={vdd}
.ic v(xarray.q_r8_c3)={vdd} v(xarray.qb_r8_c3)=0
.ic v(xarray.q_r8_c4)=0 v(xarray.qb_r8_c4)={vdd}
.ic v(xarray.q_r8_c5)={vdd} v(xarray.qb_r8_c5)=0
.ic v(xarray.q_r8_c6)=0 v(xarray.qb_r8_c6)={vdd}
.ic v(xarray.q_r8_c7)={vdd} v(xarray.qb_r8_c7)=0
.ic v(xarray.q_r8_c8)=0 v(xarray.qb_r8_c8)={vdd}
.ic v(xarray.q_r8_c9)={vdd} v(xarray.qb_r8_c9)=0
.ic v(xarray.q_r8_c10)=0 v(xarray.qb_r8_c10)={vdd}
.ic v(xarray.q_r8_c11)={vdd} v(xarray.qb_r8_c11)=0
.ic v(xarray.q_r8_c12)=0 v(xarray.qb_r8_c12)={vdd}
.ic v(xarray.q_r8_c13)={vdd} v(xarray.qb_r8_c13)=0
.ic v(xarray.q_r8_c14)=0 v(xarray.qb_r8_c14)={vdd}
.ic v(xarray.q_r8_c15)={vdd} v(xarray.qb_r8_c15)=0
.ic v(xarray.q_r9_c0)={vdd} v(xarray.qb_r9_c0)=0
.ic v(xarray.q_r9_c1)=0 v(xarray.qb_r9_c1)={vdd}
.ic v(xarray.q_r9_c2)={vdd} v(xarray.qb_r9_c2)=0
.ic v(xarray.q_r9_c3)=0 v(xarray.qb_r9_c3)={vdd}
.ic v(xarray.q_r9_c4)={vdd} v(xarray.qb_r9_c4)=0
.ic v(xarray.q_r9_c5)=0 v(xarray.qb_r9_c5)={vdd}
.ic v(xarray.q_r9_c6)={vdd} v(xarray.qb_r9_c6)=0
.ic v(xarray.q_r9_c7)=0 v(xarray.qb_r9_c7)={vdd}
.ic v(xarray.q_r9_c8)={vdd} v(xarray.qb_r9_c8)=0
.ic v(xarray.q_r9_c9)=0 v(xarray.qb_r9_c9)={vdd}
.ic v(xarray.q_r9_c10)={vdd} v(xarray.qb_r9_c10)=0
.ic v(xarray.q_r9_c11)=0 v(xarray.qb_r9_c11)={vdd}
.ic v(xarray.q_r9_c12)={vdd} v(xarray.qb_r9_c12)=0
.ic v(xarray.q_r9_c13)=0 v(xarray.qb_r9_c13)={vdd}
.ic v(xarray.q_r9_c14)={vdd} v(xarray.qb_r9_c14)=0
.ic v(xarray.q_r9_c15)=0 v(xarray.qb_r9_c15)={vdd}
.ic v(xarray.q_r10_c0)=0 v(xarray.qb_r10_c0)={vdd}
.ic v(xarray.q_r10_c1)={vdd} v(xarray.qb_r10_c1)=0
.ic v(xarray.q_r10_c2)=0 v(xarray.qb_r10_c2)={vdd}
.ic v(xarray.q_r10_c3)={vdd} v(xarray.qb_r10_c3)=0
.ic v(xarray.q_r10_c4)=0 v(xarray.qb_r10_c4)={vdd}
.ic v(xarray.q_r10_c5)={vdd} v(xarray.qb_r10_c5)=0
.ic v(xarray.q_r10_c6)=0 v(xarray.qb_r10_c6)={vdd}
.ic v(xarray.q_r10_c7)={vdd} v(xarray.qb_r10_c7)=0
.ic v(xarray.q_r10_c8)=0 v(xarray.qb_r10_c8)={vdd}
.ic v(xarray.q_r10_c9)={vdd} v(xarray.qb_r10_c9)=0
.ic v(xarray.q_r10_c10)=0 v(xarray.qb_r10_c10)={vdd}
.ic v(xarray.q_r10_c11)={vdd} v(xarray.qb_r10_c11)=0
.ic v(xarray.q_r10_c12)=0 v(xarray.qb_r10_c12)={vdd}
.ic v(xarray.q_r10_c13)={vdd} v(xarray.qb_r10_c13)=0
.ic v(xarray.q_r10_c14)=0 v(xarray.qb_r10_c14)={vdd}
.ic v(xarray.q_r10_c15)={vdd} v(xarray.qb_r10_c15)=0
.ic v(xarray.q_r11_c0)={vdd} v(xarray.qb_r11_c0)=0
.ic v(xarray.q_r11_c1)=0 v(xarray.qb_r11_c1)={vdd}
.ic v(xarray.q_r11_c2)={vdd} v(xarray.qb_r11_c2)=0
.ic v(xarray.q_r11_c3)=0 v(xarray.qb_r11_c3)={vdd}
.ic v(xarray.q_r11_c4)={vdd} v(xarray.qb_r11_c4)=0
.ic v(xarray.q_r11_c5)=0 v(xarray.qb_r11_c5)={vdd}
.ic v(xarray.q_r11_c6)={vdd} v(xarray.qb_r11_c6)=0
.ic v(xarray.q_r11_c7)=0 v(xarray.qb_r11_c7)={vdd}
.ic v(xarray.q_r11_c8)={vdd} v(xarray.qb_r11_c8)=0
.ic v(xarray.q_r11_c9)=0 v(xarray.qb_r11_c9)={vdd}
.ic v(xarray.q_r11_c10)={vdd} v(xarray.qb_r11_c10)=0
.ic v(xarray.q_r11_c11)=0 v(xarray.qb_r11_c11)={vdd}
.ic v(xarray.q_r11_c12)={vdd} v(xarray.qb_r11_c12)=0
.ic v(xarray.q_r11_c13)=0 v(xarray.qb_r11_c13)={vdd}
.ic v(xarray.q_r11_c14)={vdd} v(xarray.qb_r11_c14)=0
.ic v(xarray.q_r11_c15)=0 v(xarray.qb_r11_c15)={vdd}
.ic v(xarray.q_r12_c0)=0 v(xarray.qb_r12_c0)={vdd}
.ic v(xarray.q_r12_c1)={vdd} v(xarray.qb_r12_c1)=0
.ic v(xarray.q_r12_c2)=0 v(xarray.qb_r12_c2)={vdd}
.ic v(xarray.q_r12_c3)={vdd} v(xarray.qb_r12_c3)=0
.ic v(xarray.q_r12_c4)=0 v(xarray.qb_r12_c4)={vdd}
.ic v(xarray.q_r12_c5)={vdd} v(xarray.qb_r12_c5)=0
.ic v(xarray.q_r12_c6)=0 v(xarray.qb_r12_c6)={vdd}
.ic v(xarray.q_r12_c7)={vdd} v(xarray.qb_r12_c7)=0
.ic v(xarray.q_r12_c8)=0 v(xarray.qb_r12_c8)={vdd}
.ic v(xarray.q_r12_c9)={vdd} v(xarray.qb_r12_c9)=0
.ic v(xarray.q_r12_c10)=0 v(xarray.qb_r12_c10)={vdd}
.ic v(xarray.q_r12_c11)={vdd} v(xarray.qb_r12_c11)=0
.ic v(xarray.q_r12_c12)=0 v(xarray.qb_r12_c12)={vdd}
.ic v(xarray.q_r12_c13)={vdd} v(xarray.qb_r12_c13)=0
.ic v(xarray.q_r12_c14)=0 v(xarray.qb_r12_c14)={vdd}
.ic v(xarray.q_r12_c15)={vdd} v(xarray.qb_r12_c15)=0
.ic v(xarray.q_r13_c0)={vdd} v(xarray.qb_r13_c0)=0
.ic v(xarray.q_r13_c1)=0 v(xarray.qb_r13_c1)={vdd}
.ic v(xarray.q_r13_c2)={vdd} v(xarray.qb_r13_c2)=0
.ic v(xarray.q_r13_c3)=0 v(xarray.qb_r13_c3)={vdd}
.ic v(xarray.q_r13_c4)={vdd} v(xarray.qb_r13_c4)=0
.ic v(xarray.q_r13_c5)=0 v(xarray.qb_r13_c5)={vdd}
.ic v(xarray.q_r13_c6)={vdd} v(xarray.qb_r13_c6)=0
.ic v(xarray.q_r13_c7)=0 v(xarray.qb_r13_c7)={vdd}
.ic v(xarray.q_r13_c8)={vdd} v(xarray.qb_r13_c8)=0
.ic v(xarray.q_r13_c9)=0 v(xarray.qb_r13_c9)={vdd}
.ic v(xarray.q_r13_c10)={vdd} v(xarray.qb_r13_c10)=0
.ic v(xarray.q_r13_c11)=0 v(xarray.qb_r13_c11)={vdd}
.ic v(xarray.q_r13_c12)={vdd} v(xarray.qb_r13_c12)=0
.ic v(xarray.q_r13_c13)=0 v(xarray.qb_r13_c13)={vdd}
.ic v(xarray.q_r13_c14)={vdd} v(xarray.qb_r13_c14)=0
.ic v(xarray.q_r13_c15)=0 v(xarray.qb_r13_c15)={vdd}
.ic v(xarray.q_r14_c0)=0 v(xarray.qb_r14_c0)={vdd}
.ic v(xarray.q_r14_c1)={vdd} v(xarray.qb_r14_c1)=0
.ic v(xarray.q_r14_c2)=0 v(xarray.qb_r14_c2)={vdd}
.ic v(xarray.q_r14_c3)={vdd} v(xarray.qb_r14_c3)=0
.ic v(xarray.q_r14_c4)=0 v(xarray.qb_r14_c4)={vdd}
.ic v(xarray.q_r14_c5)={vdd} v(xarray.qb_r14_c5)=0
.ic v(xarray.q_r14_c6)=0 v(xarray.qb_r14_c6)={vdd}
.ic v(xarray.q_r14_c7)={vdd} v(xarray.qb_r14_c7)=0
.ic v(xarray.q_r14_c8)=0 v(xarray.qb_r14_c8)={vdd}
.ic v(xarray.q_r14_c9)={vdd} v(xarray.qb_r14_c9)=0
.ic v(xarray.q_r14_c10)=0 v(xarray.qb_r14_c10)={vdd}
.ic v(xarray.q_r14_c11)={vdd} v(xarray.qb_r14_c11)=0
.ic v(xarray.q_r14_c12)=0 v(xarray.qb_r14_c12)={vdd}
.ic v(xarray.q_r14_c13)={vdd} v(xarray.qb_r14_c13)=0
.ic v(xarray.q_r14_c14)=0 v(xarray.qb_r14_c14)={vdd}
.ic v(xarray.q_r14_c15)={vdd} v(xarray.qb_r14_c15)=0
.ic v(xarray.q_r15_c0)={vdd} v(xarray.qb_r15_c0)=0
.ic v(xarray.q_r15_c1)=0 v(xarray.qb_r15_c1)={vdd}
.ic v(xarray.q_r15_c2)={vdd} v(xarray.qb_r15_c2)=0
.ic v(xarray.q_r15_c3)=0 v(xarray.qb_r15_c3)={vdd}
.ic v(xarray.q_r15_c4)={vdd} v(xarray.qb_r15_c4)=0
.ic v(xarray.q_r15_c5)=0 v(xarray.qb_r15_c5)={vdd}
.ic v(xarray.q_r15_c6)={vdd} v(xarray.qb_r15_c6)=0
.ic v(xarray.q_r15_c7)=0 v(xarray.qb_r15_c7)={vdd}
.ic v(xarray.q_r15_c8)={vdd} v(xarray.qb_r15_c8)=0
.ic v(xarray.q_r15_c9)=0 v(xarray.qb_r15_c9)={vdd}
.ic v(xarray.q_r15_c10)={vdd} v(xarray.qb_r15_c10)=0
.ic v(xarray.q_r15_c11)=0 v(xarray.qb_r15_c11)={vdd}
.ic v(xarray.q_r15_c12)={vdd} v(xarray.qb_r15_c12)=0
.ic v(xarray.q_r15_c13)=0 v(xarray.qb_r15_c13)={vdd}
.ic v(xarray.q_r15_c14)={vdd} v(xarray.qb_r15_c14)=0
.ic v(xarray.q_r15_c15)=0 v(xarray.qb_r15_c15)={vdd}

.save v(xarray.wl_r0) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15) v(xarray.q_r0_c0) v(xarray.qb_r0_c0) v(xarray.q_r0_c1) v(xarray.qb_r0_c1) v(xarray.q_r0_c2) v(xarray.qb_r0_c2) v(xarray.q_r0_c3) v(xarray.qb_r0_c3) v(xarray.q_r0_c4) v(xarray.qb_r0_c4) v(xarray.q_r0_c5) v(xarray.qb_r0_c5) v(xarray.q_r0_c6) v(xarray.qb_r0_c6) v(xarray.q_r0_c7) v(xarray.qb_r0_c7) v(xarray.q_r0_c8) v(xarray.qb_r0_c8) v(xarray.q_r0_c9) v(xarray.qb_r0_c9) v(xarray.q_r0_c10) v(xarray.qb_r0_c10) v(xarray.q_r0_c11) v(xarray.qb_r0_c11) v(xarray.q_r0_c12) v(xarray.qb_r0_c12) v(xarray.q_r0_c13) v(xarray.qb_r0_c13) v(xarray.q_r0_c14) v(xarray.qb_r0_c14) v(xarray.q_r0_c15) v(xarray.qb_r0_c15) v(xarray.q_r1_c0) v(xarray.qb_r1_c0) v(xarray.q_r1_c1) v(xarray.qb_r1_c1) v(xarray.q_r1_c2) v(xarray.qb_r1_c2) v(xarray.q_r1_c3) v(xarray.qb_r1_c3) v(xarray.q_r1_c4) v(xarray.qb_r1_c4) v(xarray.q_r1_c5) v(xarray.qb_r1_c5) v(xarray.q_r1_c6) v(xarray.qb_r1_c6) v(xarray.q_r1_c7) v(xarray.qb_r1_c7) v(xarray.q_r1_c8) v(xarray.qb_r1_c8) v(xarray.q_r1_c9) v(xarray.qb_r1_c9) v(xarray.q_r1_c10) v(xarray.qb_r1_c10) v(xarray.q_r1_c11) v(xarray.qb_r1_c11) v(xarray.q_r1_c12) v(xarray.qb_r1_c12) v(xarray.q_r1_c13) v(xarray.qb_r1_c13) v(xarray.q_r1_c14) v(xarray.qb_r1_c14) v(xarray.q_r1_c15) v(xarray.qb_r1_c15) v(xarray.q_r2_c0) v(xarray.qb_r2_c0) v(xarray.q_r2_c1) v(xarray.qb_r2_c1) v(xarray.q_r2_c2) v(xarray.qb_r2_c2) v(xarray.q_r2_c3) v(xarray.qb_r2_c3) v(xarray.q_r2_c4) v(xarray.qb_r2_c4) v(xarray.q_r2_c5) v(xarray.qb_r2_c5) v(xarray.q_r2_c6) v(xarray.qb_r2_c6) v(xarray.q_r2_c7) v(xarray.qb_r2_c7) v(xarray.q_r2_c8) v(xarray.qb_r2_c8) v(xarray.q_r2_c9) v(xarray.qb_r2_c9) v(xarray.q_r2_c10) v(xarray.qb_r2_c10) v(xarray.q_r2_c11) v(xarray.qb_r2_c11) v(xarray.q_r2_c12) v(xarray.qb_r2_c12) v(xarray.q_r2_c13) v(xarray.qb_r2_c13) v(xarray.q_r2_c14) v(xarray.qb_r2_c14) v(xarray.q_r2_c15) v(xarray.qb_r2_c15) v(xarray.q_r3_c0) v(xarray.qb_r3_c0) v(xarray.q_r3_c1) v(xarray.qb_r3_c1) v(xarray.q_r3_c2) v(xarray.qb_r3_c2) v(xarray.q_r3_c3) v(xarray.qb_r3_c3) v(xarray.q_r3_c4) v(xarray.qb_r3_c4) v(xarray.q_r3_c5) v(xarray.qb_r3_c5) v(xarray.q_r3_c6) v(xarray.qb_r3_c6) v(xarray.q_r3_c7) v(xarray.qb_r3_c7) v(xarray.q_r3_c8) v(xarray.qb_r3_c8) v(xarray.q_r3_c9) v(xarray.qb_r3_c9) v(xarray.q_r3_c10) v(xarray.qb_r3_c10) v(xarray.q_r3_c11) v(xarray.qb_r3_c11) v(xarray.q_r3_c12) v(xarray.qb_r3_c12) v(xarray.q_r3_c13) v(xarray.qb_r3_c13) v(xarray.q_r3_c14) v(xarray.qb_r3_c14) v(xarray.q_r3_c15) v(xarray.qb_r3_c15) v(xarray.q_r4_c0) v(xarray.qb_r4_c0) v(xarray.q_r4_c1) v(xarray.qb_r4_c1) v(xarray.q_r4_c2) v(xarray.qb_r4_c2) v(xarray.q_r4_c3) v(xarray.qb_r4_c3) v(xarray.q_r4_c4) v(xarray.qb_r4_c4) v(xarray.q_r4_c5) v(xarray.qb_r4_c5) v(xarray.q_r4_c6) v(xarray.qb_r4_c6) v(xarray.q_r4_c7) v(xarray.qb_r4_c7) v(xarray.q_r4_c8) v(xarray.qb_r4_c8) v(xarray.q_r4_c9) v(xarray.qb_r4_c9) v(xarray.q_r4_c10) v(xarray.qb_r4_c10) v(xarray.q_r4_c11) v(xarray.qb_r4_c11) v(xarray.q_r4_c12) v(xarray.qb_r4_c12) v(xarray.q_r4_c13) v(xarray.qb_r4_c13) v(xarray.q_r4_c14) v(xarray.qb_r4_c14) v(xarray.q_r4_c15) v(xarray.qb_r4_c15) v(xarray.q_r5_c0) v(xarray.qb_r5_c0) v(xarray.q_r5_c1) v(xarray.qb_r5_c1) v(xarray.q_r5_c2) v(xarray.qb_r5_c2) v(xarray.q_r5_c3) v(xarray.qb_r5_c3) v(xarray.q_r5_c4) v(xarray.qb_r5_c4) v(xarray.q_r5_c5) v(xarray.qb_r5_c5) v(xarray.q_r5_c6) v(xarray.qb_r5_c6) v(xarray.q_r5_c7) v(xarray.qb_r5_c7) v(xarray.q_r5_c8) v(xarray.qb_r5_c8) v(xarray.q_r5_c9) v(xarray.qb_r5_c9) v(xarray.q_r5_c10) v(xarray.qb_r5_c10) v(xarray.q_r5_c11) v(xarray.qb_r5_c11) v(xarray.q_r5_c12) v(xarray.qb_r5_c12) v(xarray.q_r5_c13) v(xarray.qb_r5_c13) v(xarray.q_r5_c14) v(xarray.qb_r5_c14) v(xarray.q_r5_c15) v(xarray.qb_r5_c15) v(xarray.q_r6_c0) v(xarray.qb_r6_c0) v(xarray.q_r6_c1) v(xarray.qb_r6_c1) v(xarray.q_r6_c2) v(xarray.qb_r6_c2) v(xarray.q_r6_c3) v(xarray.qb_r6_c3) v(xarray.q_r6_c4) v(xarray.qb_r6_c4) v(xarray.q_r6_c5) v(xarray.qb_r6_c5) v(xarray.q_r6_c6) v(xarray.qb_r6_c6) v(xarray.q_r6_c7) v(xarray.qb_r6_c7) v(xarray.q_r6_c8) v(xarray.qb_r6_c8) v(xarray.q_r6_c9) v(xarray.qb_r6_c9) v(xarray.q_r6_c10) v(xarray.qb_r6_c10) v(xarray.q_r6_c11) v(xarray.qb_r6_c11) v(xarray.q_r6_c12) v(xarray.qb_r6_c12) v(xarray.q_r6_c13) v(xarray.qb_r6_c13) v(xarray.q_r6_c14) v(xarray.qb_r6_c14) v(xarray.q_r6_c15) v(xarray.qb_r6_c15) v(xarray.q_r7_c0) v(xarray.qb_r7_c0) v(xarray.q_r7_c1) v(xarray.qb_r7_c1) v(xarray.q_r7_c2) v(xarray.qb_r7_c2) v(xarray.q_r7_c3) v(xarray.qb_r7_c3) v(xarray.q_r7_c4) v(xarray.qb_r7_c4) v(xarray.q_r7_c5) v(xarray.qb_r7_c5) v(xarray.q_r7_c6) v(xarray.qb_r7_c6) v(xarray.q_r7_c7) v(xarray.qb_r7_c7) v(xarray.q_r7_c8) v(xarray.qb_r7_c8) v(xarray.q_r7_c9) v(xarray.qb_r7_c9) v(xarray.q_r7_c10) v(xarray.qb_r7_c10) v(xarray.q_r7_c11) v(xarray.qb_r7_c11) v(xarray.q_r7_c12) v(xarray.qb_r7_c12) v(xarray.q_r7_c13) v(xarray.qb_r7_c13) v(xarray.q_r7_c14) v(xarray.qb_r7_c14) v(xarray.q_r7_c15) v(xarray.qb_r7_c15) v(xarray.q_r8_c0) v(xarray.qb_r8_c0) v(xarray.q_r8_c1) v(xarray.qb_r8_c1) v(xarray.q_r8_c2) v(xarray.qb_r8_c2) v(xarray.q_r8_c3) v(xarray.qb_r8_c3) v(xarray.q_r8_c4) v(xarray.qb_r8_c4) v(xarray.q_r8_c5) v(xarray.qb_r8_c5) v(xarray.q_r8_c6) v(xarray.qb_r8_c6) v(xarray.q_r8_c7) v(xarray.qb_r8_c7) v(xarray.q_r8_c8) v(xarray.qb_r8_c8) v(xarray.q_r8_c9) v(xarray.qb_r8_c9) v(xarray.q_r8_c10) v(xarray.qb_r8_c10) v(xarray.q_r8_c11) v(xarray.qb_r8_c11) v(xarray.q_r8_c12) v(xarray.qb_r8_c12) v(xarray.q_r8_c13) v(xarray.qb_r8_c13) v(xarray.q_r8_c14) v(xarray.qb_r8_c14) v(xarray.q_r8_c15) v(xarray.qb_r8_c15) v(xarray.q_r9_c0) v(xarray.qb_r9_c0) v(xarray.q_r9_c1) v(xarray.qb_r9_c1) v(xarray.q_r9_c2) v(xarray.qb_r9_c2) v(xarray.q_r9_c3) v(xarray.qb_r9_c3) v(xarray.q_r9_c4) v(xarray.qb_r9_c4) v(xarray.q_r9_c5) v(xarray.qb_r9_c5) v(xarray.q_r9_c6) v(xarray.qb_r9_c6) v(xarray.q_r9_c7) v(xarray.qb_r9_c7) v(xarray.q_r9_c8) v(xarray.qb_r9_c8) v(xarray.q_r9_c9) v(xarray.qb_r9_c9) v(xarray.q_r9_c10) v(xarray.qb_r9_c10) v(xarray.q_r9_c11) v(xarray.qb_r9_c11) v(xarray.q_r9_c12) v(xarray.qb_r9_c12) v(xarray.q_r9_c13) v(xarray.qb_r9_c13) v(xarray.q_r9_c14) v(xarray.qb_r9_c14) v(xarray.q_r9_c15) v(xarray.qb_r9_c15) v(xarray.q_r10_c0) v(xarray.qb_r10_c0) v(xarray.q_r10_c1) v(xarray.qb_r10_c1) v(xarray.q_r10_c2) v(xarray.qb_r10_c2) v(xarray.q_r10_c3) v(xarray.qb_r10_c3) v(xarray.q_r10_c4) v(xarray.qb_r10_c4) v(xarray.q_r10_c5) v(xarray.qb_r10_c5) v(xarray.q_r10_c6) v(xarray.qb_r10_c6) v(xarray.q_r10_c7) v(xarray.qb_r10_c7) v(xarray.q_r10_c8) v(xarray.qb_r10_c8) v(xarray.q_r10_c9) v(xarray.qb_r10_c9) v(xarray.q_r10_c10) v(xarray.qb_r10_c10) v(xarray.q_r10_c11) v(xarray.qb_r10_c11) v(xarray.q_r10_c12) v(xarray.qb_r10_c12) v(xarray.q_r10_c13) v(xarray.qb_r10_c13) v(xarray.q_r10_c14) v(xarray.qb_r10_c14) v(xarray.q_r10_c15) v(xarray.qb_r10_c15) v(xarray.q_r11_c0) v(xarray.qb_r11_c0) v(xarray.q_r11_c1) v(xarray.qb_r11_c1) v(xarray.q_r11_c2) v(xarray.qb_r11_c2) v(xarray.q_r11_c3) v(xarray.qb_r11_c3) v(xarray.q_r11_c4) v(xarray.qb_r11_c4) v(xarray.q_r11_c5) v(xarray.qb_r11_c5) v(xarray.q_r11_c6) v(xarray.qb_r11_c6) v(xarray.q_r11_c7) v(xarray.qb_r11_c7) v(xarray.q_r11_c8) v(xarray.qb_r11_c8) v(xarray.q_r11_c9) v(xarray.qb_r11_c9) v(xarray.q_r11_c10) v(xarray.qb_r11_c10) v(xarray.q_r11_c11) v(xarray.qb_r11_c11) v(xarray.q_r11_c12) v(xarray.qb_r11_c12) v(xarray.q_r11_c13) v(xarray.qb_r11_c13) v(xarray.q_r11_c14) v(xarray.qb_r11_c14) v(xarray.q_r11_c15) v(xarray.qb_r11_c15) v(xarray.q_r12_c0) v(xarray.qb_r12_c0) v(xarray.q_r12_c1) v(xarray.qb_r12_c1) v(xarray.q_r12_c2) v(xarray.qb_r12_c2) v(xarray.q_r12_c3) v(xarray.qb_r12_c3) v(xarray.q_r12_c4) v(xarray.qb_r12_c4) v(xarray.q_r12_c5) v(xarray.qb_r12_c5) v(xarray.q_r12_c6) v(xarray.qb_r12_c6) v(xarray.q_r12_c7) v(xarray.qb_r12_c7) v(xarray.q_r12_c8) v(xarray.qb_r12_c8) v(xarray.q_r12_c9) v(xarray.qb_r12_c9) v(xarray.q_r12_c10) v(xarray.qb_r12_c10) v(xarray.q_r12_c11) v(xarray.qb_r12_c11) v(xarray.q_r12_c12) v(xarray.qb_r12_c12) v(xarray.q_r12_c13) v(xarray.qb_r12_c13) v(xarray.q_r12_c14) v(xarray.qb_r12_c14) v(xarray.q_r12_c15) v(xarray.qb_r12_c15) v(xarray.q_r13_c0) v(xarray.qb_r13_c0) v(xarray.q_r13_c1) v(xarray.qb_r13_c1) v(xarray.q_r13_c2) v(xarray.qb_r13_c2) v(xarray.q_r13_c3) v(xarray.qb_r13_c3) v(xarray.q_r13_c4) v(xarray.qb_r13_c4) v(xarray.q_r13_c5) v(xarray.qb_r13_c5) v(xarray.q_r13_c6) v(xarray.qb_r13_c6) v(xarray.q_r13_c7) v(xarray.qb_r13_c7) v(xarray.q_r13_c8) v(xarray.qb_r13_c8) v(xarray.q_r13_c9) v(xarray.qb_r13_c9) v(xarray.q_r13_c10) v(xarray.qb_r13_c10) v(xarray.q_r13_c11) v(xarray.qb_r13_c11) v(xarray.q_r13_c12) v(xarray.qb_r13_c12) v(xarray.q_r13_c13) v(xarray.qb_r13_c13) v(xarray.q_r13_c14) v(xarray.qb_r13_c14) v(xarray.q_r13_c15) v(xarray.qb_r13_c15) v(xarray.q_r14_c0) v(xarray.qb_r14_c0) v(xarray.q_r14_c1) v(xarray.qb_r14_c1) v(xarray.q_r14_c2) v(xarray.qb_r14_c2) v(xarray.q_r14_c3) v(xarray.qb_r14_c3) v(xarray.q_r14_c4) v(xarray.qb_r14_c4) v(xarray.q_r14_c5) v(xarray.qb_r14_c5) v(xarray.q_r14_c6) v(xarray.qb_r14_c6) v(xarray.q_r14_c7) v(xarray.qb_r14_c7) v(xarray.q_r14_c8) v(xarray.qb_r14_c8) v(xarray.q_r14_c9) v(xarray.qb_r14_c9) v(xarray.q_r14_c10) v(xarray.qb_r14_c10) v(xarray.q_r14_c11) v(xarray.qb_r14_c11) v(xarray.q_r14_c12) v(xarray.qb_r14_c12) v(xarray.q_r14_c13) v(xarray.qb_r14_c13) v(xarray.q_r14_c14) v(xarray.qb_r14_c14) v(xarray.q_r14_c15) v(xarray.qb_r14_c15) v(xarray.q_r15_c0) v(xarray.qb_r15_c0) v(xarray.q_r15_c1) v(xarray.qb_r15_c1) v(xarray.q_r15_c2) v(xarray.qb_r15_c2) v(xarray.q_r15_c3) v(xarray.qb_r15_c3) v(xarray.q_r15_c4) v(xarray.qb_r15_c4) v(xarray.q_r15_c5) v(xarray.qb_r15_c5) v(xarray.q_r15_c6) v(xarray.qb_r15_c6) v(xarray.q_r15_c7) v(xarray.qb_r15_c7) v(xarray.q_r15_c8) v(xarray.qb_r15_c8) v(xarray.q_r15_c9) v(xarray.qb_r15_c9) v(xarray.q_r15_c10) v(xarray.qb_r15_c10) v(xarray.q_r15_c11) v(xarray.qb_r15_c11) v(xarray.q_r15_c12) v(xarray.qb_r15_c12) v(xarray.q_r15_c13) v(xarray.qb_r15_c13) v(xarray.q_r15_c14) v(xarray.qb_r15_c14) v(xarray.q_r15_c15) v(xarray.qb_r15_c15) 
.control
set wr_singlescale
set wr_vecnames
tran 0.25n 10n 0 5p
wrdata pattern_lines.dat v(xarray.wl_r0) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7) v(bl8) v(blb8) v(bl9) v(blb9) v(bl10) v(blb10) v(bl11) v(blb11) v(bl12) v(blb12) v(bl13) v(blb13) v(bl14) v(blb14) v(bl15) v(blb15) 
linearize v(xarray.q_r0_c0) v(xarray.qb_r0_c0) v(xarray.q_r0_c1) v(xarray.qb_r0_c1) v(xarray.q_r0_c2) v(xarray.qb_r0_c2) v(xarray.q_r0_c3) v(xarray.qb_r0_c3) v(xarray.q_r0_c4) v(xarray.qb_r0_c4) v(xarray.q_r0_c5) v(xarray.qb_r0_c5) v(xarray.q_r0_c6) v(xarray.qb_r0_c6) v(xarray.q_r0_c7) v(xarray.qb_r0_c7) v(xarray.q_r0_c8) v(xarray.qb_r0_c8) v(xarray.q_r0_c9) v(xarray.qb_r0_c9) v(xarray.q_r0_c10) v(xarray.qb_r0_c10) v(xarray.q_r0_c11) v(xarray.qb_r0_c11) v(xarray.q_r0_c12) v(xarray.qb_r0_c12) v(xarray.q_r0_c13) v(xarray.qb_r0_c13) v(xarray.q_r0_c14) v(xarray.qb_r0_c14) v(xarray.q_r0_c15) v(xarray.qb_r0_c15) v(xarray.q_r1_c0) v(xarray.qb_r1_c0) v(xarray.q_r1_c1) v(xarray.qb_r1_c1) v(xarray.q_r1_c2) v(xarray.qb_r1_c2) v(xarray.q_r1_c3) v(xarray.qb_r1_c3) v(xarray.q_r1_c4) v(xarray.qb_r1_c4) v(xarray.q_r1_c5) v(xarray.qb_r1_c5) v(xarray.q_r1_c6) v(xarray.qb_r1_c6) v(xarray.q_r1_c7) v(xarray.qb_r1_c7) v(xarray.q_r1_c8) v(xarray.qb_r1_c8) v(xarray.q_r1_c9) v(xarray.qb_r1_c9) v(xarray.q_r1_c10) v(xarray.qb_r1_c10) v(xarray.q_r1_c11) v(xarray.qb_r1_c11) v(xarray.q_r1_c12) v(xarray.qb_r1_c12) v(xarray.q_r1_c13) v(xarray.qb_r1_c13) v(xarray.q_r1_c14) v(xarray.qb_r1_c14) v(xarray.q_r1_c15) v(xarray.qb_r1_c15) v(xarray.q_r2_c0) v(xarray.qb_r2_c0) v(xarray.q_r2_c1) v(xarray.qb_r2_c1) v(xarray.q_r2_c2) v(xarray.qb_r2_c2) v(xarray.q_r2_c3) v(xarray.qb_r2_c3) v(xarray.q_r2_c4) v(xarray.qb_r2_c4) v(xarray.q_r2_c5) v(xarray.qb_r2_c5) v(xarray.q_r2_c6) v(xarray.qb_r2_c6) v(xarray.q_r2_c7) v(xarray.qb_r2_c7) v(xarray.q_r2_c8) v(xarray.qb_r2_c8) v(xarray.q_r2_c9) v(xarray.qb_r2_c9) v(xarray.q_r2_c10) v(xarray.qb_r2_c10) v(xarray.q_r2_c11) v(xarray.qb_r2_c11) v(xarray.q_r2_c12) v(xarray.qb_r2_c12) v(xarray.q_r2_c13) v(xarray.qb_r2_c13) v(xarray.q_r2_c14) v(xarray.qb_r2_c14) v(xarray.q_r2_c15) v(xarray.qb_r2_c15) v(xarray.q_r3_c0) v(xarray.qb_r3_c0) v(xarray.q_r3_c1) v(xarray.qb_r3_c1) v(xarray.q_r3_c2) v(xarray.qb_r3_c2) v(xarray.q_r3_c3) v(xarray.qb_r3_c3) v(xarray.q_r3_c4) v(xarray.qb_r3_c4) v(xarray.q_r3_c5) v(xarray.qb_r3_c5) v(xarray.q_r3_c6) v(xarray.qb_r3_c6) v(xarray.q_r3_c7) v(xarray.qb_r3_c7) v(xarray.q_r3_c8) v(xarray.qb_r3_c8) v(xarray.q_r3_c9) v(xarray.qb_r3_c9) v(xarray.q_r3_c10) v(xarray.qb_r3_c10) v(xarray.q_r3_c11) v(xarray.qb_r3_c11) v(xarray.q_r3_c12) v(xarray.qb_r3_c12) v(xarray.q_r3_c13) v(xarray.qb_r3_c13) v(xarray.q_r3_c14) v(xarray.qb_r3_c14) v(xarray.q_r3_c15) v(xarray.qb_r3_c15) v(xarray.q_r4_c0) v(xarray.qb_r4_c0) v(xarray.q_r4_c1) v(xarray.qb_r4_c1) v(xarray.q_r4_c2) v(xarray.qb_r4_c2) v(xarray.q_r4_c3) v(xarray.qb_r4_c3) v(xarray.q_r4_c4) v(xarray.qb_r4_c4) v(xarray.q_r4_c5) v(xarray.qb_r4_c5) v(xarray.q_r4_c6) v(xarray.qb_r4_c6) v(xarray.q_r4_c7) v(xarray.qb_r4_c7) v(xarray.q_r4_c8) v(xarray.qb_r4_c8) v(xarray.q_r4_c9) v(xarray.qb_r4_c9) v(xarray.q_r4_c10) v(xarray.qb_r4_c10) v(xarray.q_r4_c11) v(xarray.qb_r4_c11) v(xarray.q_r4_c12) v(xarray.qb_r4_c12) v(xarray.q_r4_c13) v(xarray.qb_r4_c13) v(xarray.q_r4_c14) v(xarray.qb_r4_c14) v(xarray.q_r4_c15) v(xarray.qb_r4_c15) v(xarray.q_r5_c0) v(xarray.qb_r5_c0) v(xarray.q_r5_c1) v(xarray.qb_r5_c1) v(xarray.q_r5_c2) v(xarray.qb_r5_c2) v(xarray.q_r5_c3) v(xarray.qb_r5_c3) v(xarray.q_r5_c4) v(xarray.qb_r5_c4) v(xarray.q_r5_c5) v(xarray.qb_r5_c5) v(xarray.q_r5_c6) v(xarray.qb_r5_c6) v(xarray.q_r5_c7) v(xarray.qb_r5_c7) v(xarray.q_r5_c8) v(xarray.qb_r5_c8) v(xarray.q_r5_c9) v(xarray.qb_r5_c9) v(xarray.q_r5_c10) v(xarray.qb_r5_c10) v(xarray.q_r5_c11) v(xarray.qb_r5_c11) v(xarray.q_r5_c12) v(xarray.qb_r5_c12) v(xarray.q_r5_c13) v(xarray.qb_r5_c13) v(xarray.q_r5_c14) v(xarray.qb_r5_c14) v(xarray.q_r5_c15) v(xarray.qb_r5_c15) v(xarray.q_r6_c0) v(xarray.qb_r6_c0) v(xarray.q_r6_c1) v(xarray.qb_r6_c1) v(xarray.q_r6_c2) v(xarray.qb_r6_c2) v(xarray.q_r6_c3) v(xarray.qb_r6_c3) v(xarray.q_r6_c4) v(xarray.qb_r6_c4) v(xarray.q_r6_c5) v(xarray.qb_r6_c5) v(xarray.q_r6_c6) v(xarray.qb_r6_c6) v(xarray.q_r6_c7) v(xarray.qb_r6_c7) v(xarray.q_r6_c8) v(xarray.qb_r6_c8) v(xarray.q_r6_c9) v(xarray.qb_r6_c9) v(xarray.q_r6_c10) v(xarray.qb_r6_c10) v(xarray.q_r6_c11) v(xarray.qb_r6_c11) v(xarray.q_r6_c12) v(xarray.qb_r6_c12) v(xarray.q_r6_c13) v(xarray.qb_r6_c13) v(xarray.q_r6_c14) v(xarray.qb_r6_c14) v(xarray.q_r6_c15) v(xarray.qb_r6_c15) v(xarray.q_r7_c0) v(xarray.qb_r7_c0) v(xarray.q_r7_c1) v(xarray.qb_r7_c1) v(xarray.q_r7_c2) v(xarray.qb_r7_c2) v(xarray.q_r7_c3) v(xarray.qb_r7_c3) v(xarray.q_r7_c4) v(xarray.qb_r7_c4) v(xarray.q_r7_c5) v(xarray.qb_r7_c5) v(xarray.q_r7_c6) v(xarray.qb_r7_c6) v(xarray.q_r7_c7) v(xarray.qb_r7_c7) v(xarray.q_r7_c8) v(xarray.qb_r7_c8) v(xarray.q_r7_c9) v(xarray.qb_r7_c9) v(xarray.q_r7_c10) v(xarray.qb_r7_c10) v(xarray.q_r7_c11) v(xarray.qb_r7_c11) v(xarray.q_r7_c12) v(xarray.qb_r7_c12) v(xarray.q_r7_c13) v(xarray.qb_r7_c13) v(xarray.q_r7_c14) v(xarray.qb_r7_c14) v(xarray.q_r7_c15) v(xarray.qb_r7_c15) v(xarray.q_r8_c0) v(xarray.qb_r8_c0) v(xarray.q_r8_c1) v(xarray.qb_r8_c1) v(xarray.q_r8_c2) v(xarray.qb_r8_c2) v(xarray.q_r8_c3) v(xarray.qb_r8_c3) v(xarray.q_r8_c4) v(xarray.qb_r8_c4) v(xarray.q_r8_c5) v(xarray.qb_r8_c5) v(xarray.q_r8_c6) v(xarray.qb_r8_c6) v(xarray.q_r8_c7) v(xarray.qb_r8_c7) v(xarray.q_r8_c8) v(xarray.qb_r8_c8) v(xarray.q_r8_c9) v(xarray.qb_r8_c9) v(xarray.q_r8_c10) v(xarray.qb_r8_c10) v(xarray.q_r8_c11) v(xarray.qb_r8_c11) v(xarray.q_r8_c12) v(xarray.qb_r8_c12) v(xarray.q_r8_c13) v(xarray.qb_r8_c13) v(xarray.q_r8_c14) v(xarray.qb_r8_c14) v(xarray.q_r8_c15) v(xarray.qb_r8_c15) v(xarray.q_r9_c0) v(xarray.qb_r9_c0) v(xarray.q_r9_c1) v(xarray.qb_r9_c1) v(xarray.q_r9_c2) v(xarray.qb_r9_c2) v(xarray.q_r9_c3) v(xarray.qb_r9_c3) v(xarray.q_r9_c4) v(xarray.qb_r9_c4) v(xarray.q_r9_c5) v(xarray.qb_r9_c5) v(xarray.q_r9_c6) v(xarray.qb_r9_c6) v(xarray.q_r9_c7) v(xarray.qb_r9_c7) v(xarray.q_r9_c8) v(xarray.qb_r9_c8) v(xarray.q_r9_c9) v(xarray.qb_r9_c9) v(xarray.q_r9_c10) v(xarray.qb_r9_c10) v(xarray.q_r9_c11) v(xarray.qb_r9_c11) v(xarray.q_r9_c12) v(xarray.qb_r9_c12) v(xarray.q_r9_c13) v(xarray.qb_r9_c13) v(xarray.q_r9_c14) v(xarray.qb_r9_c14) v(xarray.q_r9_c15) v(xarray.qb_r9_c15) v(xarray.q_r10_c0) v(xarray.qb_r10_c0) v(xarray.q_r10_c1) v(xarray.qb_r10_c1) v(xarray.q_r10_c2) v(xarray.qb_r10_c2) v(xarray.q_r10_c3) v(xarray.qb_r10_c3) v(xarray.q_r10_c4) v(xarray.qb_r10_c4) v(xarray.q_r10_c5) v(xarray.qb_r10_c5) v(xarray.q_r10_c6) v(xarray.qb_r10_c6) v(xarray.q_r10_c7) v(xarray.qb_r10_c7) v(xarray.q_r10_c8) v(xarray.qb_r10_c8) v(xarray.q_r10_c9) v(xarray.qb_r10_c9) v(xarray.q_r10_c10) v(xarray.qb_r10_c10) v(xarray.q_r10_c11) v(xarray.qb_r10_c11) v(xarray.q_r10_c12) v(xarray.qb_r10_c12) v(xarray.q_r10_c13) v(xarray.qb_r10_c13) v(xarray.q_r10_c14) v(xarray.qb_r10_c14) v(xarray.q_r10_c15) v(xarray.qb_r10_c15) v(xarray.q_r11_c0) v(xarray.qb_r11_c0) v(xarray.q_r11_c1) v(xarray.qb_r11_c1) v(xarray.q_r11_c2) v(xarray.qb_r11_c2) v(xarray.q_r11_c3) v(xarray.qb_r11_c3) v(xarray.q_r11_c4) v(xarray.qb_r11_c4) v(xarray.q_r11_c5) v(xarray.qb_r11_c5) v(xarray.q_r11_c6) v(xarray.qb_r11_c6) v(xarray.q_r11_c7) v(xarray.qb_r11_c7) v(xarray.q_r11_c8) v(xarray.qb_r11_c8) v(xarray.q_r11_c9) v(xarray.qb_r11_c9) v(xarray.q_r11_c10) v(xarray.qb_r11_c10) v(xarray.q_r11_c11) v(xarray.qb_r11_c11) v(xarray.q_r11_c12) v(xarray.qb_r11_c12) v(xarray.q_r11_c13) v(xarray.qb_r11_c13) v(xarray.q_r11_c14) v(xarray.qb_r11_c14) v(xarray.q_r11_c15) v(xarray.qb_r11_c15) v(xarray.q_r12_c0) v(xarray.qb_r12_c0) v(xarray.q_r12_c1) v(xarray.qb_r12_c1) v(xarray.q_r12_c2) v(xarray.qb_r12_c2) v(xarray.q_r12_c3) v(xarray.qb_r12_c3) v(xarray.q_r12_c4) v(xarray.qb_r12_c4) v(xarray.q_r12_c5) v(xarray.qb_r12_c5) v(xarray.q_r12_c6) v(xarray.qb_r12_c6) v(xarray.q_r12_c7) v(xarray.qb_r12_c7) v(xarray.q_r12_c8) v(xarray.qb_r12_c8) v(xarray.q_r12_c9) v(xarray.qb_r12_c9) v(xarray.q_r12_c10) v(xarray.qb_r12_c10) v(xarray.q_r12_c11) v(xarray.qb_r12_c11) v(xarray.q_r12_c12) v(xarray.qb_r12_c12) v(xarray.q_r12_c13) v(xarray.qb_r12_c13) v(xarray.q_r12_c14) v(xarray.qb_r12_c14) v(xarray.q_r12_c15) v(xarray.qb_r12_c15) v(xarray.q_r13_c0) v(xarray.qb_r13_c0) v(xarray.q_r13_c1) v(xarray.qb_r13_c1) v(xarray.q_r13_c2) v(xarray.qb_r13_c2) v(xarray.q_r13_c3) v(xarray.qb_r13_c3) v(xarray.q_r13_c4) v(xarray.qb_r13_c4) v(xarray.q_r13_c5) v(xarray.qb_r13_c5) v(xarray.q_r13_c6) v(xarray.qb_r13_c6) v(xarray.q_r13_c7) v(xarray.qb_r13_c7) v(xarray.q_r13_c8) v(xarray.qb_r13_c8) v(xarray.q_r13_c9) v(xarray.qb_r13_c9) v(xarray.q_r13_c10) v(xarray.qb_r13_c10) v(xarray.q_r13_c11) v(xarray.qb_r13_c11) v(xarray.q_r13_c12) v(xarray.qb_r13_c12) v(xarray.q_r13_c13) v(xarray.qb_r13_c13) v(xarray.q_r13_c14) v(xarray.qb_r13_c14) v(xarray.q_r13_c15) v(xarray.qb_r13_c15) v(xarray.q_r14_c0) v(xarray.qb_r14_c0) v(xarray.q_r14_c1) v(xarray.qb_r14_c1) v(xarray.q_r14_c2) v(xarray.qb_r14_c2) v(xarray.q_r14_c3) v(xarray.qb_r14_c3) v(xarray.q_r14_c4) v(xarray.qb_r14_c4) v(xarray.q_r14_c5) v(xarray.qb_r14_c5) v(xarray.q_r14_c6) v(xarray.qb_r14_c6) v(xarray.q_r14_c7) v(xarray.qb_r14_c7) v(xarray.q_r14_c8) v(xarray.qb_r14_c8) v(xarray.q_r14_c9) v(xarray.qb_r14_c9) v(xarray.q_r14_c10) v(xarray.qb_r14_c10) v(xarray.q_r14_c11) v(xarray.qb_r14_c11) v(xarray.q_r14_c12) v(xarray.qb_r14_c12) v(xarray.q_r14_c13) v(xarray.qb_r14_c13) v(xarray.q_r14_c14) v(xarray.qb_r14_c14) v(xarray.q_r14_c15) v(xarray.qb_r14_c15) v(xarray.q_r15_c0) v(xarray.qb_r15_c0) v(xarray.q_r15_c1) v(xarray.qb_r15_c1) v(xarray.q_r15_c2) v(xarray.qb_r15_c2) v(xarray.q_r15_c3) v(xarray.qb_r15_c3) v(xarray.q_r15_c4) v(xarray.qb_r15_c4) v(xarray.q_r15_c5) v(xarray.qb_r15_c5) v(xarray.q_r15_c6) v(xarray.qb_r15_c6) v(xarray.q_r15_c7) v(xarray.qb_r15_c7) v(xarray.q_r15_c8) v(xarray.qb_r15_c8) v(xarray.q_r15_c9) v(xarray.qb_r15_c9) v(xarray.q_r15_c10) v(xarray.qb_r15_c10) v(xarray.q_r15_c11) v(xarray.qb_r15_c11) v(xarray.q_r15_c12) v(xarray.qb_r15_c12) v(xarray.q_r15_c13) v(xarray.qb_r15_c13) v(xarray.q_r15_c14) v(xarray.qb_r15_c14) v(xarray.q_r15_c15) v(xarray.qb_r15_c15) 
wrdata pattern_cells.dat v(xarray.q_r0_c0) v(xarray.qb_r0_c0) v(xarray.q_r0_c1) v(xarray.qb_r0_c1) v(xarray.q_r0_c2) v(xarray.qb_r0_c2) v(xarray.q_r0_c3) v(xarray.qb_r0_c3) v(xarray.q_r0_c4) v(xarray.qb_r0_c4) v(xarray.q_r0_c5) v(xarray.qb_r0_c5) v(xarray.q_r0_c6) v(xarray.qb_r0_c6) v(xarray.q_r0_c7) v(xarray.qb_r0_c7) v(xarray.q_r0_c8) v(xarray.qb_r0_c8) v(xarray.q_r0_c9) v(xarray.qb_r0_c9) v(xarray.q_r0_c10) v(xarray.qb_r0_c10) v(xarray.q_r0_c11) v(xarray.qb_r0_c11) v(xarray.q_r0_c12) v(xarray.qb_r0_c12) v(xarray.q_r0_c13) v(xarray.qb_r0_c13) v(xarray.q_r0_c14) v(xarray.qb_r0_c14) v(xarray.q_r0_c15) v(xarray.qb_r0_c15) v(xarray.q_r1_c0) v(xarray.qb_r1_c0) v(xarray.q_r1_c1) v(xarray.qb_r1_c1) v(xarray.q_r1_c2) v(xarray.qb_r1_c2) v(xarray.q_r1_c3) v(xarray.qb_r1_c3) v(xarray.q_r1_c4) v(xarray.qb_r1_c4) v(xarray.q_r1_c5) v(xarray.qb_r1_c5) v(xarray.q_r1_c6) v(xarray.qb_r1_c6) v(xarray.q_r1_c7) v(xarray.qb_r1_c7) v(xarray.q_r1_c8) v(xarray.qb_r1_c8) v(xarray.q_r1_c9) v(xarray.qb_r1_c9) v(xarray.q_r1_c10) v(xarray.qb_r1_c10) v(xarray.q_r1_c11) v(xarray.qb_r1_c11) v(xarray.q_r1_c12) v(xarray.qb_r1_c12) v(xarray.q_r1_c13) v(xarray.qb_r1_c13) v(xarray.q_r1_c14) v(xarray.qb_r1_c14) v(xarray.q_r1_c15) v(xarray.qb_r1_c15) v(xarray.q_r2_c0) v(xarray.qb_r2_c0) v(xarray.q_r2_c1) v(xarray.qb_r2_c1) v(xarray.q_r2_c2) v(xarray.qb_r2_c2) v(xarray.q_r2_c3) v(xarray.qb_r2_c3) v(xarray.q_r2_c4) v(xarray.qb_r2_c4) v(xarray.q_r2_c5) v(xarray.qb_r2_c5) v(xarray.q_r2_c6) v(xarray.qb_r2_c6) v(xarray.q_r2_c7) v(xarray.qb_r2_c7) v(xarray.q_r2_c8) v(xarray.qb_r2_c8) v(xarray.q_r2_c9) v(xarray.qb_r2_c9) v(xarray.q_r2_c10) v(xarray.qb_r2_c10) v(xarray.q_r2_c11) v(xarray.qb_r2_c11) v(xarray.q_r2_c12) v(xarray.qb_r2_c12) v(xarray.q_r2_c13) v(xarray.qb_r2_c13) v(xarray.q_r2_c14) v(xarray.qb_r2_c14) v(xarray.q_r2_c15) v(xarray.qb_r2_c15) v(xarray.q_r3_c0) v(xarray.qb_r3_c0) v(xarray.q_r3_c1) v(xarray.qb_r3_c1) v(xarray.q_r3_c2) v(xarray.qb_r3_c2) v(xarray.q_r3_c3) v(xarray.qb_r3_c3) v(xarray.q_r3_c4) v(xarray.qb_r3_c4) v(xarray.q_r3_c5) v(xarray.qb_r3_c5) v(xarray.q_r3_c6) v(xarray.qb_r3_c6) v(xarray.q_r3_c7) v(xarray.qb_r3_c7) v(xarray.q_r3_c8) v(xarray.qb_r3_c8) v(xarray.q_r3_c9) v(xarray.qb_r3_c9) v(xarray.q_r3_c10) v(xarray.qb_r3_c10) v(xarray.q_r3_c11) v(xarray.qb_r3_c11) v(xarray.q_r3_c12) v(xarray.qb_r3_c12) v(xarray.q_r3_c13) v(xarray.qb_r3_c13) v(xarray.q_r3_c14) v(xarray.qb_r3_c14) v(xarray.q_r3_c15) v(xarray.qb_r3_c15) v(xarray.q_r4_c0) v(xarray.qb_r4_c0) v(xarray.q_r4_c1) v(xarray.qb_r4_c1) v(xarray.q_r4_c2) v(xarray.qb_r4_c2) v(xarray.q_r4_c3) v(xarray.qb_r4_c3) v(xarray.q_r4_c4) v(xarray.qb_r4_c4) v(xarray.q_r4_c5) v(xarray.qb_r4_c5) v(xarray.q_r4_c6) v(xarray.qb_r4_c6) v(xarray.q_r4_c7) v(xarray.qb_r4_c7) v(xarray.q_r4_c8) v(xarray.qb_r4_c8) v(xarray.q_r4_c9) v(xarray.qb_r4_c9) v(xarray.q_r4_c10) v(xarray.qb_r4_c10) v(xarray.q_r4_c11) v(xarray.qb_r4_c11) v(xarray.q_r4_c12) v(xarray.qb_r4_c12) v(xarray.q_r4_c13) v(xarray.qb_r4_c13) v(xarray.q_r4_c14) v(xarray.qb_r4_c14) v(xarray.q_r4_c15) v(xarray.qb_r4_c15) v(xarray.q_r5_c0) v(xarray.qb_r5_c0) v(xarray.q_r5_c1) v(xarray.qb_r5_c1) v(xarray.q_r5_c2) v(xarray.qb_r5_c2) v(xarray.q_r5_c3) v(xarray.qb_r5_c3) v(xarray.q_r5_c4) v(xarray.qb_r5_c4) v(xarray.q_r5_c5) v(xarray.qb_r5_c5) v(xarray.q_r5_c6) v(xarray.qb_r5_c6) v(xarray.q_r5_c7) v(xarray.qb_r5_c7) v(xarray.q_r5_c8) v(xarray.qb_r5_c8) v(xarray.q_r5_c9) v(xarray.qb_r5_c9) v(xarray.q_r5_c10) v(xarray.qb_r5_c10) v(xarray.q_r5_c11) v(xarray.qb_r5_c11) v(xarray.q_r5_c12) v(xarray.qb_r5_c12) v(xarray.q_r5_c13) v(xarray.qb_r5_c13) v(xarray.q_r5_c14) v(xarray.qb_r5_c14) v(xarray.q_r5_c15) v(xarray.qb_r5_c15) v(xarray.q_r6_c0) v(xarray.qb_r6_c0) v(xarray.q_r6_c1) v(xarray.qb_r6_c1) v(xarray.q_r6_c2) v(xarray.qb_r6_c2) v(xarray.q_r6_c3) v(xarray.qb_r6_c3) v(xarray.q_r6_c4) v(xarray.qb_r6_c4) v(xarray.q_r6_c5) v(xarray.qb_r6_c5) v(xarray.q_r6_c6) v(xarray.qb_r6_c6) v(xarray.q_r6_c7) v(xarray.qb_r6_c7) v(xarray.q_r6_c8) v(xarray.qb_r6_c8) v(xarray.q_r6_c9) v(xarray.qb_r6_c9) v(xarray.q_r6_c10) v(xarray.qb_r6_c10) v(xarray.q_r6_c11) v(xarray.qb_r6_c11) v(xarray.q_r6_c12) v(xarray.qb_r6_c12) v(xarray.q_r6_c13) v(xarray.qb_r6_c13) v(xarray.q_r6_c14) v(xarray.qb_r6_c14) v(xarray.q_r6_c15) v(xarray.qb_r6_c15) v(xarray.q_r7_c0) v(xarray.qb_r7_c0) v(xarray.q_r7_c1) v(xarray.qb_r7_c1) v(xarray.q_r7_c2) v(xarray.qb_r7_c2) v(xarray.q_r7_c3) v(xarray.qb_r7_c3) v(xarray.q_r7_c4) v(xarray.qb_r7_c4) v(xarray.q_r7_c5) v(xarray.qb_r7_c5) v(xarray.q_r7_c6) v(xarray.qb_r7_c6) v(xarray.q_r7_c7) v(xarray.qb_r7_c7) v(xarray.q_r7_c8) v(xarray.qb_r7_c8) v(xarray.q_r7_c9) v(xarray.qb_r7_c9) v(xarray.q_r7_c10) v(xarray.qb_r7_c10) v(xarray.q_r7_c11) v(xarray.qb_r7_c11) v(xarray.q_r7_c12) v(xarray.qb_r7_c12) v(xarray.q_r7_c13) v(xarray.qb_r7_c13) v(xarray.q_r7_c14) v(xarray.qb_r7_c14) v(xarray.q_r7_c15) v(xarray.qb_r7_c15) v(xarray.q_r8_c0) v(xarray.qb_r8_c0) v(xarray.q_r8_c1) v(xarray.qb_r8_c1) v(xarray.q_r8_c2) v(xarray.qb_r8_c2) v(xarray.q_r8_c3) v(xarray.qb_r8_c3) v(xarray.q_r8_c4) v(xarray.qb_r8_c4) v(xarray.q_r8_c5) v(xarray.qb_r8_c5) v(xarray.q_r8_c6) v(xarray.qb_r8_c6) v(xarray.q_r8_c7) v(xarray.qb_r8_c7) v(xarray.q_r8_c8) v(xarray.qb_r8_c8) v(xarray.q_r8_c9) v(xarray.qb_r8_c9) v(xarray.q_r8_c10) v(xarray.qb_r8_c10) v(xarray.q_r8_c11) v(xarray.qb_r8_c11) v(xarray.q_r8_c12) v(xarray.qb_r8_c12) v(xarray.q_r8_c13) v(xarray.qb_r8_c13) v(xarray.q_r8_c14) v(xarray.qb_r8_c14) v(xarray.q_r8_c15) v(xarray.qb_r8_c15) v(xarray.q_r9_c0) v(xarray.qb_r9_c0) v(xarray.q_r9_c1) v(xarray.qb_r9_c1) v(xarray.q_r9_c2) v(xarray.qb_r9_c2) v(xarray.q_r9_c3) v(xarray.qb_r9_c3) v(xarray.q_r9_c4) v(xarray.qb_r9_c4) v(xarray.q_r9_c5) v(xarray.qb_r9_c5) v(xarray.q_r9_c6) v(xarray.qb_r9_c6) v(xarray.q_r9_c7) v(xarray.qb_r9_c7) v(xarray.q_r9_c8) v(xarray.qb_r9_c8) v(xarray.q_r9_c9) v(xarray.qb_r9_c9) v(xarray.q_r9_c10) v(xarray.qb_r9_c10) v(xarray.q_r9_c11) v(xarray.qb_r9_c11) v(xarray.q_r9_c12) v(xarray.qb_r9_c12) v(xarray.q_r9_c13) v(xarray.qb_r9_c13) v(xarray.q_r9_c14) v(xarray.qb_r9_c14) v(xarray.q_r9_c15) v(xarray.qb_r9_c15) v(xarray.q_r10_c0) v(xarray.qb_r10_c0) v(xarray.q_r10_c1) v(xarray.qb_r10_c1) v(xarray.q_r10_c2) v(xarray.qb_r10_c2) v(xarray.q_r10_c3) v(xarray.qb_r10_c3) v(xarray.q_r10_c4) v(xarray.qb_r10_c4) v(xarray.q_r10_c5) v(xarray.qb_r10_c5) v(xarray.q_r10_c6) v(xarray.qb_r10_c6) v(xarray.q_r10_c7) v(xarray.qb_r10_c7) v(xarray.q_r10_c8) v(xarray.qb_r10_c8) v(xarray.q_r10_c9) v(xarray.qb_r10_c9) v(xarray.q_r10_c10) v(xarray.qb_r10_c10) v(xarray.q_r10_c11) v(xarray.qb_r10_c11) v(xarray.q_r10_c12) v(xarray.qb_r10_c12) v(xarray.q_r10_c13) v(xarray.qb_r10_c13) v(xarray.q_r10_c14) v(xarray.qb_r10_c14) v(xarray.q_r10_c15) v(xarray.qb_r10_c15) v(xarray.q_r11_c0) v(xarray.qb_r11_c0) v(xarray.q_r11_c1) v(xarray.qb_r11_c1) v(xarray.q_r11_c2) v(xarray.qb_r11_c2) v(xarray.q_r11_c3) v(xarray.qb_r11_c3) v(xarray.q_r11_c4) v(xarray.qb_r11_c4) v(xarray.q_r11_c5) v(xarray.qb_r11_c5) v(xarray.q_r11_c6) v(xarray.qb_r11_c6) v(xarray.q_r11_c7) v(xarray.qb_r11_c7) v(xarray.q_r11_c8) v(xarray.qb_r11_c8) v(xarray.q_r11_c9) v(xarray.qb_r11_c9) v(xarray.q_r11_c10) v(xarray.qb_r11_c10) v(xarray.q_r11_c11) v(xarray.qb_r11_c11) v(xarray.q_r11_c12) v(xarray.qb_r11_c12) v(xarray.q_r11_c13) v(xarray.qb_r11_c13) v(xarray.q_r11_c14) v(xarray.qb_r11_c14) v(xarray.q_r11_c15) v(xarray.qb_r11_c15) v(xarray.q_r12_c0) v(xarray.qb_r12_c0) v(xarray.q_r12_c1) v(xarray.qb_r12_c1) v(xarray.q_r12_c2) v(xarray.qb_r12_c2) v(xarray.q_r12_c3) v(xarray.qb_r12_c3) v(xarray.q_r12_c4) v(xarray.qb_r12_c4) v(xarray.q_r12_c5) v(xarray.qb_r12_c5) v(xarray.q_r12_c6) v(xarray.qb_r12_c6) v(xarray.q_r12_c7) v(xarray.qb_r12_c7) v(xarray.q_r12_c8) v(xarray.qb_r12_c8) v(xarray.q_r12_c9) v(xarray.qb_r12_c9) v(xarray.q_r12_c10) v(xarray.qb_r12_c10) v(xarray.q_r12_c11) v(xarray.qb_r12_c11) v(xarray.q_r12_c12) v(xarray.qb_r12_c12) v(xarray.q_r12_c13) v(xarray.qb_r12_c13) v(xarray.q_r12_c14) v(xarray.qb_r12_c14) v(xarray.q_r12_c15) v(xarray.qb_r12_c15) v(xarray.q_r13_c0) v(xarray.qb_r13_c0) v(xarray.q_r13_c1) v(xarray.qb_r13_c1) v(xarray.q_r13_c2) v(xarray.qb_r13_c2) v(xarray.q_r13_c3) v(xarray.qb_r13_c3) v(xarray.q_r13_c4) v(xarray.qb_r13_c4) v(xarray.q_r13_c5) v(xarray.qb_r13_c5) v(xarray.q_r13_c6) v(xarray.qb_r13_c6) v(xarray.q_r13_c7) v(xarray.qb_r13_c7) v(xarray.q_r13_c8) v(xarray.qb_r13_c8) v(xarray.q_r13_c9) v(xarray.qb_r13_c9) v(xarray.q_r13_c10) v(xarray.qb_r13_c10) v(xarray.q_r13_c11) v(xarray.qb_r13_c11) v(xarray.q_r13_c12) v(xarray.qb_r13_c12) v(xarray.q_r13_c13) v(xarray.qb_r13_c13) v(xarray.q_r13_c14) v(xarray.qb_r13_c14) v(xarray.q_r13_c15) v(xarray.qb_r13_c15) v(xarray.q_r14_c0) v(xarray.qb_r14_c0) v(xarray.q_r14_c1) v(xarray.qb_r14_c1) v(xarray.q_r14_c2) v(xarray.qb_r14_c2) v(xarray.q_r14_c3) v(xarray.qb_r14_c3) v(xarray.q_r14_c4) v(xarray.qb_r14_c4) v(xarray.q_r14_c5) v(xarray.qb_r14_c5) v(xarray.q_r14_c6) v(xarray.qb_r14_c6) v(xarray.q_r14_c7) v(xarray.qb_r14_c7) v(xarray.q_r14_c8) v(xarray.qb_r14_c8) v(xarray.q_r14_c9) v(xarray.qb_r14_c9) v(xarray.q_r14_c10) v(xarray.qb_r14_c10) v(xarray.q_r14_c11) v(xarray.qb_r14_c11) v(xarray.q_r14_c12) v(xarray.qb_r14_c12) v(xarray.q_r14_c13) v(xarray.qb_r14_c13) v(xarray.q_r14_c14) v(xarray.qb_r14_c14) v(xarray.q_r14_c15) v(xarray.qb_r14_c15) v(xarray.q_r15_c0) v(xarray.qb_r15_c0) v(xarray.q_r15_c1) v(xarray.qb_r15_c1) v(xarray.q_r15_c2) v(xarray.qb_r15_c2) v(xarray.q_r15_c3) v(xarray.qb_r15_c3) v(xarray.q_r15_c4) v(xarray.qb_r15_c4) v(xarray.q_r15_c5) v(xarray.qb_r15_c5) v(xarray.q_r15_c6) v(xarray.qb_r15_c6) v(xarray.q_r15_c7) v(xarray.qb_r15_c7) v(xarray.q_r15_c8) v(xarray.qb_r15_c8) v(xarray.q_r15_c9) v(xarray.qb_r15_c9) v(xarray.q_r15_c10) v(xarray.qb_r15_c10) v(xarray.q_r15_c11) v(xarray.qb_r15_c11) v(xarray.q_r15_c12) v(xarray.qb_r15_c12) v(xarray.q_r15_c13) v(xarray.qb_r15_c13) v(xarray.q_r15_c14) v(xarray.qb_r15_c14) v(xarray.q_r15_c15) v(xarray.qb_r15_c15) 
.endc

.end
