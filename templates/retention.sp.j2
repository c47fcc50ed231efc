* retention of sram6t_cell during a read with its cell supply lowered to {{ supply }} V
* batch form at {{ corner }}, rendered by aucell from {{ template }}
{% import "candidates.j2" as candidates_ %}

{% include "models.j2" %}

.param vdd={{ vdd }}
.param supply={{ supply }}
{% set fallen = 2 * ramp %}
{% set risen = fallen + low + ramp %}
{% set end = risen + settle %}

* The cell supply falls to the level, stays there for the low phase and comes back.
Vcell vddc 0 pwl(0 {vdd} {{ ramp }} {vdd} {{ fallen }} {supply} {{ fallen + low }} {supply} {{ risen }} {vdd} {{ end }} {vdd})
Vperiphery vddp 0 {vdd}
Vselb selb 0 0
Vra ra 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

Xcell bl blb wl q qb vddc 0 sram6t_cell
Xdriver selb ra wl vddp 0 sram6t_wldrv

* Q at 0 is the state that the offset weakens.
.ic v(q)=0 v(qb)={vdd}

.control
{{ candidates_.start(0, {}) | trim }}
tran {{ ramp / 100 }} {{ end }}
meas tran q_low find v(q) at={{ fallen + low }}
meas tran qb_low find v(qb) at={{ fallen + low }}
meas tran q_restored find v(q) at={{ end }}
meas tran qb_restored find v(qb) at={{ end }}
let low_mv = 1000 * (q_low - qb_low)
let restored_mv = 1000 * (q_restored - qb_restored)
{{ candidates_.keep(("low_mv", "restored_mv")) | trim }}
{{ candidates_.report(0, ("low_mv", "restored_mv")) | trim }}
.endc

.end
