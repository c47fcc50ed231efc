* read current of one sram6t_cell, word line and bit line held at given levels

.include ../cells/sram6t_cell.spice

.param vdd=1.8
.param word_line=1.6
.param bit_line=1.7

Vcell vddc 0 {vdd}
Vwl wl 0 {word_line}
Vbl bl 0 {bit_line}
Vblb blb 0 {vdd}

Xcell bl blb wl q qb vddc 0 sram6t_cell

* Q holds 0, so the current runs from BL through the access device and the pull-down.
.nodeset v(q)=0 v(qb)={vdd}

.control
op
let read_ua = -1e6 * i(vbl)
let state_mv = 1000 * (v(qb) - v(q))
print read_ua state_mv
.endc

.end
