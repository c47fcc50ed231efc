* column bench of {{ rows }} sram6t_cell on one bit-line pair, with sram6t_wldrv on every row and sram6t_colckt
* rendered by aucell benches from {{ template }}; do not edit

{% set cells = ["sram6t_cell", "sram6t_wldrv", "sram6t_colckt"] %}
{% include "models.j2" %}

.param vdd=1.8

* supplies, assist and write controls
Vcell vddc 0 {vdd}
Vperiphery vddp 0 {vdd}
Vra ra 0 {vdd}
Vwe we 0 0
Vd d 0 0
Vdb db 0 0

* Precharge ends before row 0 is selected. The other rows stay deselected by their drivers.
Vpcb pcb 0 PWL(0 0 {{ precharge_end }} 0 {{ precharge_end + edge }} {vdd})
Vselb0 selb0 0 PWL(0 {vdd} {{ read_start }} {vdd} {{ read_start + edge }} 0)
Vdeselect deselect 0 {vdd}

Xcolumn pcb we d db bl blb vddp 0 sram6t_colckt
{% for row in range(rows) %}
Xcell{{ row }} bl blb wl{{ row }} q{{ row }} qb{{ row }} vddc 0 sram6t_cell
Xdriver{{ row }} {{ "selb0" if row == 0 else "deselect" }} ra wl{{ row }} vddp 0 sram6t_wldrv
{% endfor %}

* Row 0 holds a 0 and discharges BL. The other rows hold a 1, so their access devices leak
* from BLB against the read.
.ic v(q0)=0 v(qb0)={vdd}
{% for row in range(1, rows) %}
.ic v(q{{ row }})={vdd} v(qb{{ row }})=0
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata column.dat v(wl0) v(bl) v(blb) v(vddc){% for row in range(rows) %} v(q{{ row }}) v(qb{{ row }}){% endfor %}

.endc

.end
