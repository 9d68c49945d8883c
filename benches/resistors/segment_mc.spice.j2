nilstar res_high_po segments under the kit's mismatch
* {{ header }}
.lib {{ library }} tt_mm
.option seed={{ seed }}

* DUT: each segment against 1 V
{%- for index in range(count) %}
V{{ index }} T{{ index }} 0 1
XR{{ index }} T{{ index }} 0 0 sky130_fd_pr__res_high_po w={{ width }} l={{ length }}
{%- endfor %}

* probes
.control
set num_threads=1
op
wrdata {{ result }} {% for index in range(count) %}i(V{{ index }}) {% endfor %}
.endc
.end
