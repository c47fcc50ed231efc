* storage node Q of sram6t_cell in hold, for the hand figure of Qcrit,e

.include ../cells/sram6t_cell.spice

.param vdd=1.8

Vcell vddc 0 {vdd}
Vwl wl 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

Xcell bl blb wl q qb vddc 0 sram6t_cell

* Q is forced for the N-curve, and driven by a small-signal current for its capacitance.
Vforce force 0 {vdd}
Rforce force q 1e15
Isignal 0 q dc 0 ac 1

.nodeset v(q)={vdd} v(qb)=0

.control
* capacitance of Q in the stored state
ac lin 1 1meg 1meg
let c_node = real(imag(1 / v(q))) / (2 * pi * real(frequency))
print c_node

* N-curve, Q forced through a short
alter rforce = 1m
dc vforce 0 1.8 1m
let restoring = i(vforce)
meas dc v_trip when v(q)=v(qb)
let above = v(q) gt v(qb)
let i_restore = vecmax(restoring * above)
print i_restore
.endc

.end
