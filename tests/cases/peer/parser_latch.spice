* Parser cases of aucell.peer, a latch of our own with unequal sizes on every device. It follows
* a subcircuit of another name, and it holds a comment, blank lines, a continuation, lower-case
* settings and each multiplier of one that the reader keeps.
.SUBCKT parser_buffer IN OUT PWR GND
XN OUT IN GND GND sky130_fd_pr__special_nfet_latch W=0.3 L=0.2 m=1
.ENDS

.SUBCKT parser_latch BIT BITN WORD PWR GND

XPGT BIT WORD T GND sky130_fd_pr__special_nfet_latch W=0.22 L=0.15 m=1
XPGF BITN WORD F GND sky130_fd_pr__special_nfet_latch W=0.24 L=0.15 m=1

* latch
XPDT GND F T GND sky130_fd_pr__special_nfet_latch W=0.42
+ L=0.16 m=1
XPUT T F PWR PWR sky130_fd_pr__special_pfet_latch W=0.14 L=0.15 m=1

XPDF GND T F GND sky130_fd_pr__special_nfet_latch W=0.44 L=0.17 mult=1
XPUF PWR T F PWR sky130_fd_pr__special_pfet_latch w=0.15 l=0.18 m=1

.ENDS
