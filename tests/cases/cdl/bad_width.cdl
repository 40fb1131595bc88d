* width that is not a number
.SUBCKT probe_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=abc l=0.13u ng=1
.ENDS
