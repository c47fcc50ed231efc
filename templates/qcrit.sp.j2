* qcrit step of sram6t_cell in hold, {{ mechanism }} pulse of {{ charge }} fC
{% if batch %}
* batch form at {{ corner }}, rendered by aucell from {{ template }}
{% else %}
* rendered by aucell.qcrit from {{ template }}
{% endif %}

{% if batch %}
{% include "models.j2" %}

.param vdd={{ vdd }}
{% else %}
.include "{{ header }}"
.include "{{ netlist }}"
{% endif %}
.param charge={{ charge }}f
.param amplitude={charge / ({{ fall }} - {{ rise }})}

* hold, word line low, bit lines at VDD
Vcell vddc 0 {vdd}
Vwl wl 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

Xcell bl blb wl q qb vddc 0 sram6t_cell

* Double-exponential pulse. Its charge is the amplitude times the fall less the rise time constant.
{% if mechanism == "electron" %}
Iupset q 0 exp(0 {amplitude} {{ start }} {{ rise }} {{ start }} {{ fall }})
{% else %}
Iupset 0 qb exp(0 {amplitude} {{ start }} {{ rise }} {{ start }} {{ fall }})
{% endif %}

.ic v(q)={vdd} v(qb)=0
{% set end = "%g" % (start + settle) %}
{% set step = "%g" % (rise / 10) %}
{% set before = "%g" % (start - rise) %}

.control
tran {{ step }} {{ end }} 0 {{ step }}

* The state is read one rise time before the pulse, clear of the step at its start.
meas tran q_start find v(q) at={{ before }}
meas tran qb_start find v(qb) at={{ before }}
meas tran q_end find v(q) at={{ end }}
meas tran qb_end find v(qb) at={{ end }}
let state_mv = 1000 * abs(q_start - qb_start)
let end_mv = 1000 * (q_end - qb_end)
print state_mv

* A cell that lost its start state prints no end.
if state_mv >= {{ 500 * vdd }}
  print end_mv
end
.endc

.end
