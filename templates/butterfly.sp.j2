* butterfly bench of sram6t_cell with its word-line driver sram6t_wldrv
{% if batch %}
* batch form at {{ corner }}, rendered by aucell from {{ template }}
{% else %}
* rendered by aucell benches from {{ template }}; do not edit
{% endif %}
{% import "candidates.j2" as candidates_ %}

{% set cells = ["sram6t_cell", "sram6t_wldrv"] %}
{% include "models.j2" %}

.param vdd={{ vdd if batch else 1.8 }}
* The cell's own supply, which signoff sim --at cell_supply=V lowers alone.
.param cell_supply={vdd}

* supplies, controls and bit lines
Vcell vddc 0 {cell_supply}
Vperiphery vddp 0 {vdd}
Vselb selb 0 {vdd}
Vra ra 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

Xcell bl blb wl q qb vddc 0 sram6t_cell
Xdriver selb ra wl vddp 0 sram6t_wldrv

{% include "forcing.j2" %}

.nodeset v(q)={vdd} v(qb)=0

.control
set wr_singlescale
set wr_vecnames
{% for candidate in (candidates if batch else [none]) %}
{% set prefix = "candidate%d_" % loop.index0 if batch else "" %}
{% if batch %}

{{ candidates_.start(loop.index0, candidate) | trim }}
{% endif %}

* hold state with both switches open
op
let supply = v(vddc)
let state_mv = 1000 * abs(v(q) - v(qb))
{% if batch %}
{{ candidates_.keep(("state_mv",)) | trim }}
{% else %}
print state_mv
{% endif %}

* Vectors belong to the plot that made them, so the levels are kept as variables.
* The forced node runs past both rails, so that the stable crossings lie inside both curves.
let low = -{{ overshoot }}
let high = supply + {{ overshoot }}
set supply = $&supply
set low = $&low
set high = $&high

* A balanced cell gets no curves, so the extractor finds none and the run fails.
if state_mv >= 500 * supply

  * hold, word line low
  alter vclose_q dc = 1
  dc vforce $low $high {{ step }}
  wrdata {{ prefix }}hold_b.dat v(q) v(qb)
  alter vclose_q dc = 0
  alter vclose_qb dc = 1
  dc vforce $low $high {{ step }}
  wrdata {{ prefix }}hold_a.dat v(qb) v(q)
  alter vclose_qb dc = 0

  * read with assist
  alter vselb dc = 0
  alter vra dc = $supply
  op
  let v_wl_mv = 1000 * v(wl)
  let driver_read_ua = -1e6 * i(vperiphery)
{% if batch %}
  {{ candidates_.keep(("v_wl_mv", "driver_read_ua")) | trim | indent(2) }}
{% else %}
  print v_wl_mv driver_read_ua
{% endif %}
  alter vclose_q dc = 1
  dc vforce $low $high {{ step }}
  wrdata {{ prefix }}read_b.dat v(q) v(qb)
  alter vclose_q dc = 0
  alter vclose_qb dc = 1
  dc vforce $low $high {{ step }}
  wrdata {{ prefix }}read_a.dat v(qb) v(q)
  alter vclose_qb dc = 0

  * write, assist off, BL low for inverter A and BLB high for inverter B
  alter vra dc = 0
  alter vbl dc = 0
  alter vclose_q dc = 1
  dc vforce $low $high {{ step }}
  wrdata {{ prefix }}write_b.dat v(q) v(qb)
  alter vclose_q dc = 0
  alter vclose_qb dc = 1
  dc vforce $low $high {{ step }}
  wrdata {{ prefix }}write_a.dat v(qb) v(q)
{% if batch %}
  {{ candidates_.report(loop.index0, ("state_mv", "v_wl_mv", "driver_read_ua")) | trim }}
else

  * The state alone goes out, so that the candidate's failure can quote it.
  {{ candidates_.report(loop.index0, ("state_mv",)) | trim }}
{% endif %}
end
{% endfor %}
.endc

.end
