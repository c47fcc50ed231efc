* column bench of {{ rows }} sram6t_cell on one bit-line pair with sram6t_wldrv and sram6t_colckt, and {{ columns - 1 }} more cells on row 0
{% if batch %}
* batch form at {{ corner }}, rendered by aucell from {{ template }}
{% else %}
* rendered by aucell benches from {{ template }}; do not edit
{% endif %}
{% import "candidates.j2" as candidates_ %}

{% set cells = ["sram6t_cell", "sram6t_wldrv", "sram6t_colckt"] %}
{% include "models.j2" %}

.param vdd={{ vdd if batch else 1.8 }}

{% macro inverter(name, sizes) %}
.subckt {{ name }} IN OUT VDD VSS
{% for finger in range(sizes.pfet_count) %}
XP{{ finger }} OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={{ sizes.pfet_width }} l={{ sizes.length }}
{% endfor %}
{% for finger in range(sizes.nfet_count) %}
XN{{ finger }} OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={{ sizes.nfet_width }} l={{ sizes.length }}
{% endfor %}
.ends {{ name }}
{% endmacro %}
* PCB drives the precharge gates of all {{ columns }} columns, SELB one word-line driver.
{{ inverter("precharge_inverter", precharge_inverter) }}
{{ inverter("select_inverter", select_inverter) }}
* supplies, assist and write controls
Vcell vddc 0 {vdd}
Vperiphery vddp 0 {vdd}
Vra ra 0 {vdd}
Vwe we 0 0
Vd d 0 0
Vdb db 0 0

* Precharge ends before row 0 is selected. The other rows stay deselected by their drivers.
Vprecharge precharge 0 PWL(0 {vdd} {{ precharge_end }} {vdd} {{ precharge_end + edge }} 0)
Vselect select0 0 PWL(0 0 {{ read_start }} 0 {{ read_start + edge }} {vdd})
Vdeselect deselect 0 {vdd}
Xprecharge precharge pcb vddp 0 precharge_inverter
Xselect select0 selb0 vddp 0 select_inverter

Xcolumn pcb we d db bl blb vddp 0 sram6t_colckt
{% for row in range(rows) %}
Xcell{{ row }} bl blb wl{{ row }} q{{ row }} qb{{ row }} vddc 0 sram6t_cell
Xdriver{{ row }} {{ "selb0" if row == 0 else "deselect" }} ra wl{{ row }} vddp 0 sram6t_wldrv
{% endfor %}

* The rest of row 0. Each cell has a pair and a column circuit of its own, and no other row.
{% for other in range(1, columns) %}
Xcolumn{{ other }} pcb we d db bl{{ other }} blb{{ other }} vddp 0 sram6t_colckt
Xcell0_{{ other }} bl{{ other }} blb{{ other }} wl0 q0_{{ other }} qb0_{{ other }} vddc 0 sram6t_cell
{% endfor %}

* Row 0 holds a 0 in every column and discharges each BL. The other rows of the read column
* hold a 1, so their access devices leak from BLB against the read.
.ic v(q0)=0 v(qb0)={vdd}
{% for row in range(1, rows) %}
.ic v(q{{ row }})={vdd} v(qb{{ row }})=0
{% endfor %}
{% for other in range(1, columns) %}
.ic v(q0_{{ other }})=0 v(qb0_{{ other }})={vdd}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
{% for candidate in (candidates if batch else [none]) %}
{% if batch %}

{{ candidates_.start(loop.index0, candidate) | trim }}
{% endif %}
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata {{ "candidate%d_" % loop.index0 if batch else "" }}column.dat v(wl0) v(bl) v(blb) v(vddc){% for row in range(rows) %} v(q{{ row }}) v(qb{{ row }}){% endfor %}{% for other in range(1, columns) %} v(q0_{{ other }}) v(qb0_{{ other }}){% endfor %}

{% endfor %}
.endc

.end
