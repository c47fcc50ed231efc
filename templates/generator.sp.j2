* word-line level generator with the driver of one row and its 16 cells
* batch form at {{ corner }}, rendered by aucell sweep generator from {{ template }}
{% import "candidates.j2" as candidates_ %}
{% include "models.j2" %}
{% if seed is defined %}

* local mismatch of the kit's devices, one draw an instance, and the sample's seed
.param MC_MM_SWITCH=1
.option seed={{ seed }}
{% endif %}

.param vdd={{ vdd }}

* supplies, controls and bit lines
* RA rises {{ lead }} s before SELB falls, as in the pattern bench's read cycles.
Vperiphery vdd 0 {vdd}
Vcell vddc 0 {vdd}
Vra ra 0 dc 0 pwl(0 0 {{ ra_rise }} 0 {{ ra_rise + edge }} {vdd})
Vselb selb 0 dc {vdd} pwl(0 {vdd} {{ select }} {vdd} {{ select + edge }} 0)
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

* generator: the write switch, the bias, two diodes and the enable
{% for finger in range(generator.switch_fingers) %}
XSW{{ finger }} vwlh ra vdd vdd sky130_fd_pr__pfet_01v8 w={{ generator.switch_width }} l={{ generator.switch_length }}
{% endfor %}
XBIAS vwlh 0 vdd vdd sky130_fd_pr__pfet_01v8 w={{ generator.bias_width }} l={{ generator.bias_length }}
{% for finger in range(generator.diode_fingers) %}
XDU{{ finger }} vwlh vwlh middle 0 sky130_fd_pr__nfet_01v8 w={{ generator.diode_width }} l={{ generator.diode_length }}
XDL{{ finger }} middle middle tail 0 sky130_fd_pr__nfet_01v8 w={{ generator.diode_width }} l={{ generator.diode_length }}
{% endfor %}
{% for finger in range(generator.enable_fingers) %}
XEN{{ finger }} tail ra 0 0 sky130_fd_pr__nfet_01v8 w={{ generator.enable_width }} l={{ generator.enable_length }}
{% endfor %}

* driver of the row, with its pull-up drawn from the generator's rail
{% for finger in range(pull_up_fingers) %}
XMPU{{ finger }} wl selb vwlh vdd sky130_fd_pr__pfet_01v8 w={{ pull_up_width }} l={size_lpu}
{% endfor %}
XMPD wl selb 0 0 sky130_fd_pr__nfet_01v8 w={size_wpd} l={size_lpd}
XMAS wl ra 0 0 sky130_fd_pr__nfet_01v8 w={size_wmas} l={size_lmas}

* the row's cells, which load the word line
{% for cell in range(row_cells) %}
Xcell{{ cell }} bl blb wl q{{ cell }} qb{{ cell }} vddc 0 sram6t_cell
{% endfor %}
.nodeset {% for cell in range(row_cells) %}v(q{{ cell }})={vdd} v(qb{{ cell }})=0 {% endfor %}


.control
{% for candidate in candidates %}
{% set index = loop.index0 %}

{{ candidates_.start(index, candidate) | trim }}

* idle, RA low and SELB high
op
let idle_ua = -1e6 * i(vperiphery)
{{ candidates_.keep(["idle_ua"]) | trim }}

* RA high with no row selected
alter vra dc = {{ vdd }}
op
let standby_ua = -1e6 * i(vperiphery)
{{ candidates_.keep(["standby_ua"]) | trim }}

* read, RA high and SELB low
alter vselb dc = 0
op
let rail_mv = 1000 * v(vwlh)
let v_wl_mv = 1000 * v(wl)
let read_ua = -1e6 * i(vperiphery)
{{ candidates_.keep(["rail_mv", "v_wl_mv", "read_ua"]) | trim }}

* write, RA low and SELB low
alter vra dc = 0
op
let write_wl_mv = 1000 * v(wl)
{{ candidates_.keep(["write_wl_mv"]) | trim }}
alter vselb dc = {{ vdd }}

* selection of the row, {{ lead }} s after RA
tran {{ step }} {{ stop }}
meas tran rail_at_select find v(vwlh) at={{ select }}
meas tran rail_low min v(vwlh) from={{ select }} to={{ stop }}
meas tran wl_peak max v(wl) from={{ select }} to={{ stop }}
meas tran wl_strobe find v(wl) at={{ select + strobe }}
let rail_at_select_mv = 1000 * rail_at_select
let rail_low_mv = 1000 * rail_low
let wl_peak_mv = 1000 * wl_peak
let wl_strobe_mv = 1000 * wl_strobe
{{ candidates_.keep(["rail_at_select_mv", "rail_low_mv", "wl_peak_mv", "wl_strobe_mv"]) | trim }}
{{ candidates_.report(index, ["idle_ua", "standby_ua", "rail_mv", "v_wl_mv", "read_ua", "write_wl_mv", "rail_at_select_mv", "rail_low_mv", "wl_peak_mv", "wl_strobe_mv"]) | trim }}
{% endfor %}
.endc

.end
