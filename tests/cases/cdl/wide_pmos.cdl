* PMOS fingers 10 nm wider than their band
.SUBCKT probe_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.50u l=0.13u ng=2
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
.ENDS
