{% set forced = full_word_line | default(false) %}
{# RA of the read from the driver, VDD unless given. RA at 0 leaves MAS off and the word line at VDD. #}
{% set read_ra = read_ra | default(none) %}
{% if forced %}
* srrv step of sram6t_cell with its word line at VDD, cell supply {{ supply }} V
{% else %}
* srrv step of sram6t_cell with its word-line driver sram6t_wldrv, cell supply {{ supply }} V
{% endif %}
{% if batch %}
* batch form at {{ corner }}, rendered by aucell from {{ template }}
{% else %}
* rendered by aucell.srrv from {{ template }}
{% endif %}

{% if batch %}
{% include "models.j2" %}

.param vdd={{ vdd }}
{% else %}
.include "{{ header }}"
.include "{{ netlist }}"
{% endif %}
.param supply={{ supply }}

* The cell supply is lowered, the periphery and the bit lines stay at VDD.
Vcell vddc 0 {supply}
Vperiphery vddp 0 {vdd}
{% if forced %}

* The word line comes from a source instead of the driver, at the full periphery supply for the read.
{% if hold %}
Vwordline wl 0 0
{% else %}
Vwordline wl 0 {vdd}
{% endif %}
{% elif hold %}
Vselb selb 0 {vdd}
Vra ra 0 0
{% else %}
Vselb selb 0 0
Vra ra 0 {{ "{vdd}" if read_ra is none else read_ra }}
{% endif %}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

Xcell bl blb wl q qb vddc 0 sram6t_cell
{% if not forced %}
Xdriver selb ra wl vddp 0 sram6t_wldrv
{% endif %}

{% include "forcing.j2" %}

.nodeset v(q)={supply} v(qb)=0

.control
set wr_singlescale
set wr_vecnames
{% if hold %}

* hold state at full supply with both switches open
op
let periphery = v(vddp)
let state_mv = 1000 * abs(v(q) - v(qb))
print state_mv
set periphery = $&periphery

* A balanced cell gets no curves, so the extractor finds none and the run fails.
if state_mv >= 500 * periphery
{% if forced %}
  alter vwordline dc = $periphery
{% else %}
  alter vselb dc = 0
  alter vra dc = {{ "$periphery" if read_ra is none else read_ra }}
{% endif %}
{% endif %}

{% if forced %}
* read with the word line at VDD, the forced node from below VSS to above VDD
{% else %}
* read with assist, the forced node from below VSS to above VDD
{% endif %}
alter vclose_q dc = 1
dc vforce -{{ overshoot }} {{ "%g" % (vdd + overshoot) }} {{ step }}
wrdata {{ prefix }}read_b.dat v(q) v(qb)
alter vclose_q dc = 0
alter vclose_qb dc = 1
dc vforce -{{ overshoot }} {{ "%g" % (vdd + overshoot) }} {{ step }}
wrdata {{ prefix }}read_a.dat v(qb) v(q)
{% if hold %}
end
{% endif %}
.endc

.end
