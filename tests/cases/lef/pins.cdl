* schematic of the pin access probe
.SUBCKT probe_1 EXACT SHORT FLAT TOP HIGH VDD VSS
*.PININFO EXACT:I SHORT:I FLAT:I TOP:O HIGH:O VDD:B VSS:B
MP0 TOP EXACT VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP1 TOP SHORT VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN0 TOP EXACT n1 VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN1 n1 SHORT VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MP2 HIGH FLAT VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN2 HIGH FLAT VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
.ENDS
