* {{ header }}
* switch latch: data delay, master-slave flip-flop on DVDD, and a driver whose pull-downs return to VSWL
{%- macro inv(name, input, output, n_w, p_w, l) %}
XN{{ name }} {{ output }} {{ input }} VSS VSS sky130_fd_pr__nfet_01v8 w={{ n_w }} l={{ l }}{{ drawn("XN" ~ name) }}
XP{{ name }} {{ output }} {{ input }} DVDD DVDD sky130_fd_pr__pfet_01v8 w={{ p_w }} l={{ l }}{{ drawn("XP" ~ name) }}
{%- endmacro %}
{%- macro gate(name, a, b, on_high, on_low) %}
XN{{ name }} {{ a }} {{ on_high }} {{ b }} VSS sky130_fd_pr__nfet_01v8 w={{ latch.logic_n_w }} l={{ latch.length }}{{ drawn("XN" ~ name) }}
XP{{ name }} {{ a }} {{ on_low }} {{ b }} DVDD sky130_fd_pr__pfet_01v8 w={{ latch.logic_p_w }} l={{ latch.length }}{{ drawn("XP" ~ name) }}
{%- endmacro %}
.subckt {{ prefix }}_latch D CK GP GN DVDD VSWL VSS
* data delay
{%- for index in range(latch.delay_stages) %}
{%- set input = "D" if loop.first else "DD" ~ index %}
{%- set output = "DQ" if loop.last else "DD" ~ loop.index %}
{{- inv("D" ~ loop.index, input, output, latch.delay_n_w, latch.delay_p_w, latch.delay_l) }}
{%- endfor %}
* clock phases
{{- inv("C1", "CK", "CKB", latch.logic_n_w, latch.logic_p_w, latch.length) }}
{{- inv("C2", "CKB", "CKI", latch.logic_n_w, latch.logic_p_w, latch.length) }}
* master, open while CK is low
{{- gate("T1", "DQ", "M1", "CKB", "CKI") }}
{{- inv("M1", "M1", "M2", latch.logic_n_w, latch.logic_p_w, latch.length) }}
{{- inv("M2", "M2", "M3", latch.logic_n_w, latch.logic_p_w, latch.length) }}
{{- gate("T2", "M3", "M1", "CKI", "CKB") }}
* slave, open while CK is high
{{- gate("T3", "M2", "S1", "CK", "CKB") }}
{{- inv("S1", "S1", "S2", latch.logic_n_w, latch.logic_p_w, latch.length) }}
{{- inv("S2", "S2", "S3", latch.logic_n_w, latch.logic_p_w, latch.length) }}
{{- gate("T4", "S3", "S1", "CKB", "CKI") }}
* pre-driver: A follows the data straight from the slave's node, a stage ahead of B, its complement
{{- inv("A", "S1", "A", latch.predriver_n_w, latch.predriver_p_w, latch.length) }}
{{- inv("B", "S2", "B", latch.predriver_n_w, latch.predriver_p_w, latch.length) }}
* driver: GP = NOR(A, GN), GN = NOR(B, GP), pulled down to VSWL
XNGA GP A VSWL VSS sky130_fd_pr__nfet_01v8 w={{ latch.pulldown_w }} l={{ latch.length }}{{ drawn("XNGA") }}
XNGX GP GN VSWL VSS sky130_fd_pr__nfet_01v8 w={{ latch.hold_w }} l={{ latch.length }}{{ drawn("XNGX") }}
XPGA PA A DVDD DVDD sky130_fd_pr__pfet_01v8 w={{ latch.pullup_w }} l={{ latch.length }}{{ drawn("XPGA") }}
XPGX GP GN PA DVDD sky130_fd_pr__pfet_01v8 w={{ latch.pullup_w }} l={{ latch.length }}{{ drawn("XPGX") }}
XNNB GN B VSWL VSS sky130_fd_pr__nfet_01v8 w={{ latch.pulldown_w }} l={{ latch.length }}{{ drawn("XNNB") }}
XNNX GN GP VSWL VSS sky130_fd_pr__nfet_01v8 w={{ latch.hold_w }} l={{ latch.length }}{{ drawn("XNNX") }}
XPNB PB B DVDD DVDD sky130_fd_pr__pfet_01v8 w={{ latch.pullup_w }} l={{ latch.length }}{{ drawn("XPNB") }}
XPNX GN GP PB DVDD sky130_fd_pr__pfet_01v8 w={{ latch.pullup_w }} l={{ latch.length }}{{ drawn("XPNX") }}
.ends {{ prefix }}_latch
