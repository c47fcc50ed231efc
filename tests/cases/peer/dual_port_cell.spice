* A short dual-port cell in the form of the kit's macro netlists, with sizes unlike the kit's
* so that a test can tell them apart.
.SUBCKT other_cell A B
X0 A B A B sky130_fd_pr__special_nfet_latch W=0.3 L=0.2 m=1
.ENDS

.SUBCKT sky130_fd_bd_sram__openram_dp_cell BL0 BR0 BL1 BR1 WL0 WL1 VDD GND

X0 Q WL1 BL1 GND sky130_fd_pr__special_nfet_latch W=0.22 L=0.15 m=1
X4 Q_bar WL1 BR1 GND sky130_fd_pr__special_nfet_latch W=0.22 L=0.15 m=1

X3 BL0 WL0 Q GND sky130_fd_pr__special_nfet_latch W=0.22 L=0.15 m=1
X7 BR0 WL0 Q_bar GND sky130_fd_pr__special_nfet_latch W=0.22 L=0.15 m=1

* Bitcell Core
X1 GND Q_bar Q GND sky130_fd_pr__special_nfet_latch W=0.42
+ L=0.15 m=1
X9 Q Q_bar VDD VDD sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1

X5 GND Q Q_bar GND sky130_fd_pr__special_nfet_latch W=0.42 L=0.15 mult=1
X8 VDD Q Q_bar VDD sky130_fd_pr__special_pfet_latch w=0.14 l=0.15 m=1

.ENDS
