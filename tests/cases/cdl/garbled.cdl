* a line that is no CDL
.SUBCKT probe_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.91u l=0.13u ng=1
this line was cut from a log
.ENDS
