* array2x2, two rows and two columns in the form of Magic's extraction, with layout names on the
* inner nets, for the net map of scripts/array_timing.py
.subckt array2x2 SELB[0] SELB[1] RA PCB WE D[0] D[1] DB[0] DB[1] BL[0] BL[1] BLB[0] BLB[1] VDD VDDC VSS
X0 a_512_155# SELB[0] VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0882 pd=0.91 as=0.17955 ps=1.83 w=0.63 l=0.15
X1 VDD SELB[0] a_512_155# VDD sky130_fd_pr__pfet_01v8 ad=0.17955 pd=1.83 as=0.0882 ps=0.91 w=0.63 l=0.15
X2 a_512_155# SELB[0] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X3 VSS RA a_512_155# VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.9
X4 VDD SELB[1] a_512_310# VDD sky130_fd_pr__pfet_01v8 ad=0.17955 pd=1.83 as=0.0882 ps=0.91 w=0.63 l=0.15
X5 a_512_310# SELB[1] VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0882 pd=0.91 as=0.17955 ps=1.83 w=0.63 l=0.15
X6 VSS SELB[1] a_512_310# VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X7 a_512_310# RA VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.9
X8 a_640_90# a_700_90# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X9 a_640_90# a_700_90# VDDC VDDC sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X10 BL[0] a_512_155# a_640_90# VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X11 VSS a_640_90# a_700_90# VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X12 VDDC a_640_90# a_700_90# VDDC sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X13 a_700_90# a_512_155# BLB[0] VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X14 xr0_c1/a_38_112# xr0_c1/a_98_112# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X15 xr0_c1/a_38_112# xr0_c1/a_98_112# VDDC VDDC sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X16 xr0_c1/a_38_112# a_512_155# BL[1] VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X17 VSS xr0_c1/a_38_112# xr0_c1/a_98_112# VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X18 VDDC xr0_c1/a_38_112# xr0_c1/a_98_112# VDDC sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X19 BLB[1] a_512_155# xr0_c1/a_98_112# VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X20 a_640_250# a_700_250# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X21 a_640_250# a_700_250# VDDC VDDC sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X22 a_640_250# a_512_310# BL[0] VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X23 VSS a_640_250# a_700_250# VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X24 VDDC a_640_250# a_700_250# VDDC sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X25 BLB[0] a_512_310# a_700_250# VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X26 a_880_250# a_940_250# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X27 a_880_250# a_940_250# VDDC VDDC sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X28 BL[1] a_512_310# a_880_250# VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X29 VSS a_880_250# a_940_250# VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X30 VDDC a_880_250# a_940_250# VDDC sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X31 a_940_250# a_512_310# BLB[1] VSS sky130_fd_pr__nfet_01v8
+ ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X32 BL[0] PCB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X33 BLB[0] PCB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X34 BL[0] PCB BLB[0] VDD sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X35 BL[0] WE a_640_20# VSS sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.0882 ps=1.05 w=0.84 l=0.15
X36 a_640_20# DB[0] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.05 as=0.2394 ps=2.25 w=0.84 l=0.15
X37 BLB[0] WE a_700_20# VSS sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.0882 ps=1.05 w=0.84 l=0.15
X38 a_700_20# D[0] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.05 as=0.2394 ps=2.25 w=0.84 l=0.15
X39 BL[1] PCB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X40 BLB[1] PCB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.2394 ps=2.25 w=0.84 l=0.15
X41 BL[1] PCB BLB[1] VDD sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X42 BL[1] WE a_880_20# VSS sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.0882 ps=1.05 w=0.84 l=0.15
X43 a_880_20# DB[1] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.05 as=0.2394 ps=2.25 w=0.84 l=0.15
X44 BLB[1] WE a_940_20# VSS sky130_fd_pr__nfet_01v8 ad=0.2394 pd=2.25 as=0.0882 ps=1.05 w=0.84 l=0.15
X45 a_940_20# D[1] VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.05 as=0.2394 ps=2.25 w=0.84 l=0.15
Cw0 a_512_155# a_512_310# 2.13475e-15
Cw1 a_640_90# BL[0] 1.2e-16
.ends array2x2
