* {{ header }}
* the latch bench's bias, R_T and nilstar's limits at each corner of the specification, picked by the
* corner's supply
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
.csparam latch_corner = {latch_corner}
.csparam latch_temp = {latch_temp}
.csparam latch_crossing_limit_msb = {latch_crossing_limit_msb}
.csparam latch_crossing_limit_lsb = {latch_crossing_limit_lsb}
.csparam latch_vb_rise_limit_msb = {latch_vb_rise_limit_msb}
.csparam latch_vb_rise_limit_lsb = {latch_vb_rise_limit_lsb}
.csparam r_t = {r_t}
