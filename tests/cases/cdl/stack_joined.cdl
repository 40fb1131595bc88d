* jms_mux2_1 schematic with the source of MP3 renamed from VDD to a, a net of the NMOS stack

.SUBCKT jms_mux2_1 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MP0 sb S VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN0 sb S VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MP1 c sb VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP2 n6 A1 c VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP3 d S a VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP4 n6 A0 d VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN1 a S VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN2 n6 A1 a VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN3 b sb VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN4 n6 A0 b VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MP5 X n6 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN5 X n6 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
.ENDS
