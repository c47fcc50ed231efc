* leakage bench of sram6t_cell in hold
{% if batch %}
* batch form at {{ corner }}, rendered by aucell from {{ template }}
{% else %}
* rendered by aucell benches from {{ template }}; do not edit
{% endif %}
{% import "candidates.j2" as candidates_ %}

{% set cells = ["sram6t_cell"] %}
{% include "models.j2" %}

.param vdd={{ vdd if batch else 1.8 }}

* ngspice's default gmin of 1e-12 S across every junction would add 1.8 pA a junction at VDD,
* more than the channel currents at the cold corners (case D4).
.option gmin={{ gmin }}

* supplies, bit lines and the word line in hold
Vcell vddc 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 0

Xcell bl blb wl q qb vddc 0 sram6t_cell

* Sources at the stored levels are switched onto Q and QB for the parts. Open, each switch
* sits between its node and that node's own level, so it carries no current.
Vhigh high 0 {vdd}
Vlow low 0 0
Vhold hold 0 0
Shigh high q hold 0 holding_switch
Slow low qb hold 0 holding_switch
.model holding_switch sw vt=0.5 vh=0 ron={{ switch_on_ohm }} roff={{ switch_off_ohm }}

.nodeset v(q)={vdd} v(qb)=0

.control
{% for candidate in (candidates if batch else [none]) %}
{% if batch %}

{{ candidates_.start(loop.index0, candidate) | trim }}
{% endif %}

* hold state, the cell free
op
let supply = v(vddc)
let state_mv = 1000 * abs(v(q) - v(qb))
{% if batch %}
{{ candidates_.keep(("state_mv",)) | trim }}
{% else %}
print state_mv
{% endif %}

* A balanced cell gets no figures, so the run fails.
if state_mv >= 500 * supply
{# Schematics with supplies of their own, such as the peer's idle bit lines, name them in other_supplies. #}
  let hold_leak_pa = -1e12 * (i(vcell) + i(vbl) + i(vblb){% for source in other_supplies | default([]) %} + i({{ source }}){% endfor %})
{% if batch %}
  {{ candidates_.keep(("hold_leak_pa",)) | trim }}
{% else %}
  print hold_leak_pa
{% endif %}

  * parts, with Q and QB held at their levels
  * Each source then feeds one off device: PUB from the cell supply, PDA from the source on Q,
  * and the access devices from their bit lines.
  alter vhold dc = 1
  op
  let pub_pa = -1e12 * i(vcell)
  let pda_pa = -1e12 * i(vhigh)
  let pga_pa = -1e12 * i(vbl)
  let pgb_pa = -1e12 * i(vblb)
{% if batch %}
  {{ candidates_.keep(("pub_pa", "pda_pa", "pga_pa", "pgb_pa")) | trim | indent(2) }}
  {{ candidates_.report(loop.index0, ("state_mv", "hold_leak_pa", "pub_pa", "pda_pa", "pga_pa", "pgb_pa")) | trim }}
else

  * The state alone goes out, so that the candidate's failure can quote it.
  {{ candidates_.report(loop.index0, ("state_mv",)) | trim }}
{% else %}
  print pub_pa pda_pa pga_pa pgb_pa
{% endif %}
end
{% endfor %}
.endc

.end
