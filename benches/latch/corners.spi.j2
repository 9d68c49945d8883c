* {{ header }}
* the latch bench's bias, R_T and nilstar's limits at each corner of the specification, picked by the
* corner's supply, then the design's cell counts and the VSWL charge its ripple budget allows a
* full-scale step
{%- macro pick(key) -%}
{ {%- for corner in corners %}latch_corner == {{ loop.index }} ? {{ corner[key] }} : {% endfor %}0}
{%- endmacro %}
* {% for corner in corners %}{{ loop.index }} {{ corner.name }}{{ ", " if not loop.last }}{% endfor %}
.param latch_corner = { {%- for corner in corners %}abs(vdd - {{ corner.vdd }}) < 1e-6 ? {{ loop.index }} : {% endfor %}0}
.param latch_temp = {{ pick("temp") }}
.param vbp = {{ pick("vbp") }}
.param vbc = {{ pick("vbc") }}
.param vswl = {{ pick("vswl") }}
.param latch_crossing_limit_msb = {{ pick("crossing_limit_msb") }}
.param latch_crossing_limit_lsb = {{ pick("crossing_limit_lsb") }}
.param latch_vb_rise_limit_msb = {{ pick("vb_rise_limit_msb") }}
.param latch_vb_rise_limit_lsb = {{ pick("vb_rise_limit_lsb") }}
.param r_t = {{ pick("r_t") }}
.param latch_msb_cells = {{ msb_cells }}
.param latch_lsb_cells = {{ lsb_cells }}
.param latch_msb_units = {{ msb_units }}
.param latch_vswl_budget = {{ vswl_budget }}
.csparam latch_corner = {latch_corner}
.csparam latch_temp = {latch_temp}
.csparam latch_crossing_limit_msb = {latch_crossing_limit_msb}
.csparam latch_crossing_limit_lsb = {latch_crossing_limit_lsb}
.csparam latch_vb_rise_limit_msb = {latch_vb_rise_limit_msb}
.csparam latch_vb_rise_limit_lsb = {latch_vb_rise_limit_lsb}
.csparam r_t = {r_t}
.csparam latch_msb_cells = {latch_msb_cells}
.csparam latch_lsb_cells = {latch_lsb_cells}
.csparam latch_vswl_budget = {latch_vswl_budget}
