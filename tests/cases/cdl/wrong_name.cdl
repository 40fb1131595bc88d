* subcircuit named for another cell
.SUBCKT probe_2 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.91u l=0.13u ng=1
.ENDS
