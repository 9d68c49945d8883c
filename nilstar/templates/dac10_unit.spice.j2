* {{ header }}
* unit current source: pfet_01v8 source under a pfet_01v8_lvt cascode
.subckt {{ prefix }}_unit AVDD VBP VBC OUT
XCS NCS VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w={{ size.cs_w }} l={{ size.cs_l }}
XCAS OUT VBC NCS AVDD sky130_fd_pr__pfet_01v8_lvt w={{ size.cas_w }} l={{ size.cas_l }}
.ends {{ prefix }}_unit
