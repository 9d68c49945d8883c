* {{ header }}
* dummy unit: the unit's devices with both gates and the cascode drain on AVDD; VBP and VBC pass through
.subckt {{ prefix }}_dummy AVDD VBP VBC
XCS NCS AVDD AVDD AVDD sky130_fd_pr__pfet_01v8 w={{ size.cs_w }} l={{ size.cs_l }}
XCAS AVDD AVDD NCS AVDD sky130_fd_pr__pfet_01v8_lvt w={{ size.cas_w }} l={{ size.cas_l }}
.ends {{ prefix }}_dummy
