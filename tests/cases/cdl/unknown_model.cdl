* a model the kit's low-voltage set does not hold
.SUBCKT probe_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.91u l=0.13u ng=1
.ENDS
