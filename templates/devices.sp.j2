* operating points of the cell's pull-down, access and pull-up devices
* rendered by aucell from {{ template }}
{% import "candidates.j2" as candidates_ %}
{% include "models.j2" %}

* Each nfet has its source raised by vsb above its grounded body. The pfet mirrors
* that from VDD, with its body at VDD.
Vsupply vdd 0 {{ vdd }}
{% for device in ("pd", "pg") %}
Vdrain_{{ device }} drain_{{ device }} 0 0
Vgate_{{ device }} gate_{{ device }} 0 0
Vsource_{{ device }} source_{{ device }} 0 0
{% endfor %}
Vdrain_pu drain_pu 0 {{ vdd }}
Vgate_pu gate_pu 0 {{ vdd }}
Vsource_pu source_pu 0 {{ vdd }}
XPD drain_pd gate_pd source_pd 0 sky130_fd_pr__nfet_01v8 w={size_wn} l={size_ln}
XPG drain_pg gate_pg source_pg 0 sky130_fd_pr__nfet_01v8 w={size_wa} l={size_la}
XPU drain_pu gate_pu source_pu vdd sky130_fd_pr__pfet_01v8 w={size_wp} l={size_lp}

.control
{% for candidate in candidates %}
{{ candidates_.start(loop.index0, candidate) }}
{% set index = loop.index0 %}
{% for vgs, vds, vsb in biases %}
{% for device in ("pd", "pg") %}
alter vsource_{{ device }} dc = {{ vsb }}
alter vgate_{{ device }} dc = {{ "%.4g" % (vsb + vgs) }}
alter vdrain_{{ device }} dc = {{ "%.4g" % (vsb + vds) }}
{% endfor %}
alter vsource_pu dc = {{ "%.4g" % (vdd - vsb) }}
alter vgate_pu dc = {{ "%.4g" % (vdd - vsb - vgs) }}
alter vdrain_pu dc = {{ "%.4g" % (vdd - vsb - vds) }}
op
let pd = @m.xpd.msky130_fd_pr__nfet_01v8[id]
let pg = @m.xpg.msky130_fd_pr__nfet_01v8[id]
let pu = @m.xpu.msky130_fd_pr__pfet_01v8[id]
{{ candidates_.keep(("pd", "pg", "pu")) }}
{{ candidates_.report(index, ("pd", "pg", "pu"), {"vgs": vgs, "vds": vds, "vsb": vsb}) }}
{% endfor %}
{% endfor %}
.endc

.end
