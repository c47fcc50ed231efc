* the circuits that the hand models are compared with
* rendered by aucell from {{ template }}
{% import "candidates.j2" as candidates_ %}
{% include "models.j2" %}
{% if seed is defined %}

* local mismatch of the kit's devices, one draw an instance, and the sample's seed
.param MC_MM_SWITCH=1
.option seed={{ seed }}
{% endif %}

Vsupply vdd 0 {{ vdd }}

* inverter of the cell's pull-down and pull-up
Vin in 0 0
XPD out in 0 0 sky130_fd_pr__nfet_01v8 w={size_wn} l={size_ln}
XPU out in vdd vdd sky130_fd_pr__pfet_01v8 w={size_wp} l={size_lp}

* cell in read, word line and bit lines at VDD
Xread vdd vdd vdd read_q read_qb vdd 0 sram6t_cell

* cell in hold, bit lines at VDD
Xhold vdd vdd 0 hold_q hold_qb vdd 0 sram6t_cell

.nodeset v(read_q)={{ vdd }} v(read_qb)=0 v(hold_q)={{ vdd }} v(hold_qb)=0

.control
{% for candidate in candidates %}
{{ candidates_.start(loop.index0, candidate) }}
op
let read_state_mv = 1000 * (v(read_q) - v(read_qb))
let hold_state_mv = 1000 * (v(hold_q) - v(hold_qb))
let read_level = v(read_qb)

* off devices in hold with Q high: PDA, PUB and the access device PGB on the low side
let leak_pd = @m.xhold.xpda.msky130_fd_pr__nfet_01v8[id]
let leak_pu = @m.xhold.xpub.msky130_fd_pr__pfet_01v8[id]
let leak_pg = @m.xhold.xpgb.msky130_fd_pr__nfet_01v8[id]
{{ candidates_.keep(("read_level", "read_state_mv", "hold_state_mv", "leak_pd", "leak_pu", "leak_pg")) }}

dc vin 0 {{ vdd }} {{ step }}
meas dc trip when v(out)=v(in)
{{ candidates_.keep(("trip",)) }}
{{ candidates_.report(loop.index0, ("trip", "read_level", "read_state_mv", "hold_state_mv", "leak_pd", "leak_pu", "leak_pg")) }}
{% endfor %}
.endc

.end
