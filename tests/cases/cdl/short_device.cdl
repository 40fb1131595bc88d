* transistor with one terminal missing
.SUBCKT probe_1 Y A VDD VSS
MN0 Y A VSS sg13_lv_nmos
.ENDS
