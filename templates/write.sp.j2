* write bench of sram6t_cell with its word-line driver sram6t_wldrv
{% if batch %}
* batch form at {{ corner }}, rendered by aucell from {{ template }}
{% else %}
* rendered by aucell benches from {{ template }}; do not edit
{% endif %}
{% import "candidates.j2" as candidates_ %}

{% set cells = ["sram6t_cell", "sram6t_wldrv"] %}
{% include "models.j2" %}

.param vdd={{ vdd if batch else 1.8 }}

* supplies, controls and bit lines
Vcell vddc 0 {vdd}
Vperiphery vddp 0 {vdd}
Vselb selb 0 {vdd}
Vra ra 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

Xcell bl blb wl q qb vddc 0 sram6t_cell
Xdriver selb ra wl vddp 0 sram6t_wldrv

* The word line is forced through a switch for the WLVM sweep and left to the driver otherwise.
Vwordline wordline 0 0
Vclose_wl close_wl 0 0
Swordline wordline wl close_wl 0 forcing_switch
.model forcing_switch sw vt=0.5 vh=0 ron={{ switch_on_ohm }} roff={{ switch_off_ohm }}

* Q holds 1, and both sweeps write a 0 into it from BL.
.nodeset v(q)={vdd} v(qb)=0

.control
set wr_singlescale
set wr_vecnames
{% for candidate in (candidates if batch else [none]) %}
{# aucell writes each candidate's sweeps into a folder of its own, which it makes before the run. #}
{% set folder = "candidate%d/" % loop.index0 if batch else "" %}
{% if batch %}

{{ candidates_.start(loop.index0, candidate) | trim }}
{% endif %}

* hold state, word line low
op
let supply = v(vddc)
let state_mv = 1000 * abs(v(q) - v(qb))
{% if batch %}
{{ candidates_.keep(("state_mv",)) | trim }}
{% else %}
print state_mv
{% endif %}
set supply = $&supply

* A balanced cell gets no sweeps, so the flip finder finds none and the run fails.
if state_mv >= 500 * supply

  * write trip, word line at VDD from the driver, BL swept down
  alter vselb dc = 0
  dc vbl $supply 0 -{{ step }}
  wrdata {{ folder }}bit_line.dat v(q) v(qb) v(vddc)

  * WLVM, BL at 0, word line forced and swept up
  alter vselb dc = $supply
  alter vbl dc = 0
  alter vclose_wl dc = 1
  dc vwordline 0 $supply {{ step }}
  wrdata {{ folder }}word_line.dat v(q) v(qb) v(vddc)
end
{% if batch %}
{{ candidates_.report(loop.index0, ("state_mv",)) | trim }}
{% endif %}
{% endfor %}
.endc

.end
