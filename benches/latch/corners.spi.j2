* {{ header }}
* the latch bench's bias and nilstar's limits at each corner of the specification, picked by the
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
.param latch_crossing_limit = {{ pick("crossing_limit") }}
.param latch_vb_rise_limit = {{ pick("vb_rise_limit") }}
.param r_t = {{ r_t }}
.csparam latch_corner = {latch_corner}
.csparam latch_temp = {latch_temp}
.csparam latch_crossing_limit = {latch_crossing_limit}
.csparam latch_vb_rise_limit = {latch_vb_rise_limit}
