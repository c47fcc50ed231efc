* read butterflies of sram6t_cell at forced word-line levels
* batch form at {{ corner }}, rendered by aucell sweep from {{ template }}
{% import "candidates.j2" as candidates_ %}
{% include "models.j2" %}

.param vdd={{ vdd }}

Vcell vddc 0 {vdd}
Vwordline wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

Xcell bl blb wl q qb vddc 0 sram6t_cell

{% include "forcing.j2" %}

.control
set wr_singlescale
set wr_vecnames
{% for candidate in candidates %}
{% set index = loop.index0 %}

{{ candidates_.start(index, candidate) | trim }}
{% for level in levels %}

* word line at {{ level }} V
alter vwordline dc = {{ level }}
alter vclose_q dc = 1
dc vforce {{ low }} {{ high }} {{ step }}
wrdata candidate{{ index }}_read_{{ loop.index0 }}_b.dat v(q) v(qb)
alter vclose_q dc = 0
alter vclose_qb dc = 1
dc vforce {{ low }} {{ high }} {{ step }}
wrdata candidate{{ index }}_read_{{ loop.index0 }}_a.dat v(qb) v(q)
alter vclose_qb dc = 0
{% endfor %}
{% endfor %}
.endc

.end
