* output Y with no PMOS
.SUBCKT probe_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
.ENDS
