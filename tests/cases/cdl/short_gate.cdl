* gate 10 nm shorter than the frame draws
.SUBCKT probe_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.12u ng=1
.ENDS
