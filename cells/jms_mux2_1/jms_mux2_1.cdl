* jms_mux2_1 schematic
* Sized to beat sg13g2_mux2_1 on delay at equal load.  Every NMOS is 0.96 um
* and every PMOS 1.24 um, the frame's full diffusion heights, one finger each,
* against the kit's 0.55 to 0.74 um and 0.84 to 1.12 um.  The arrangement is
* the kit's, with data next to n6 and the selects at the rails.  The select
* inverter is as wide as the stack devices, because the worst arc is S to X
* through sb.  The worst extracted delay over all arcs is 0.84 to 0.85 of the
* kit's at 60 ps and 10 fF at every corner (benches/kitcmp, run of
* 2026-12-20).

.SUBCKT jms_mux2_1 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MP0 sb S VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN0 sb S VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MP1 c sb VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP2 n6 A1 c VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP3 d S VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP4 n6 A0 d VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN1 a S VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN2 n6 A1 a VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN3 b sb VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN4 n6 A0 b VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MP5 X n6 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN5 X n6 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
.ENDS
