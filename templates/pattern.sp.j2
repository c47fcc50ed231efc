* pattern bench of {{ pattern.cycles | length }} cycles on sram6t_array16x16 with its drivers and column circuits
* rendered by aucell benches from {{ template }} and templates/{{ definition }}; do not edit
{% set cells = ["sram6t_array16x16"] %}
{% include "models.j2" %}

.param vdd=1.8

* The extracted array holds about 1,700 devices, and KLU solves it about 2.5 times faster than
* ngspice's default solver. The reader refuses a run whose log does not name KLU.
.options klu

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
* PCB drives the precharge gates of all {{ pattern.columns }} columns, and each SELB one word-line driver.
{{ inverter("precharge_inverter", precharge_inverter) }}
{{ inverter("select_inverter", select_inverter) }}
* supplies
Vcell vddc 0 {vdd}
Vperiphery vddp 0 {vdd}

* precharge, read assist and write enable
Vprecharge precharge 0 {{ sources.precharge }}
Xprecharge precharge pcb vddp 0 precharge_inverter
Vra ra 0 {{ sources.ra }}
Vwe we 0 {{ sources.we }}

* row selects, each through its own inverter
Vdeselect deselect 0 0
{% for row in range(pattern.rows) %}
{% if "select%d" % row in sources %}
Vselect{{ row }} select{{ row }} 0 {{ sources["select%d" % row] }}
Xselect{{ row }} select{{ row }} selb{{ row }} vddp 0 select_inverter
{% else %}
Xselect{{ row }} deselect selb{{ row }} vddp 0 select_inverter
{% endif %}
{% endfor %}

* write data of each column
{% for column in range(pattern.columns) %}
Vd{{ column }} d{{ column }} 0 {{ sources["d%d" % column] }}
Vdb{{ column }} db{{ column }} 0 {{ sources["db%d" % column] }}
{% endfor %}

Xarray {% for row in range(pattern.rows) %}selb{{ row }} {% endfor %}ra pcb we {% for column in range(pattern.columns) %}d{{ column }} {% endfor %}{% for column in range(pattern.columns) %}db{{ column }} {% endfor %}{% for column in range(pattern.columns) %}bl{{ column }} {% endfor %}{% for column in range(pattern.columns) %}blb{{ column }} {% endfor %}vddp vddc 0 sram6t_array16x16

* every storage node from its start bit, without uic
{% for (row, column), bit in initial.items() %}
.ic v(xarray.q_r{{ row }}_c{{ column }})={{ "{vdd}" if bit else "0" }} v(xarray.qb_r{{ row }}_c{{ column }})={{ "0" if bit else "{vdd}" }}
{% endfor %}

{% set lines %}{% for row in pattern.read_rows() %}v(xarray.wl_r{{ row }}) {% endfor %}{% for column in range(pattern.columns) %}v(bl{{ column }}) v(blb{{ column }}) {% endfor %}{% endset %}
{% set nodes %}{% for (row, column) in initial %}v(xarray.q_r{{ row }}_c{{ column }}) v(xarray.qb_r{{ row }}_c{{ column }}) {% endfor %}{% endset %}
.save {{ lines }}{{ nodes }}
.control
set wr_singlescale
set wr_vecnames
tran {{ step }} {{ "%gn" % pattern.stop_ns() }} 0 {{ max_step }}
wrdata pattern_lines.dat {{ lines }}
linearize {{ nodes }}
wrdata pattern_cells.dat {{ nodes }}
.endc

.end
