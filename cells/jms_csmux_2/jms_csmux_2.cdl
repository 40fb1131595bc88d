* jms_csmux_2 schematic
* Two clocked inverters share XN, with the select devices next to the output,
* so an edge of S and S_N reaches XN through one stack.  Each branch has two
* fingers, and each finger is a series stack of its own, because the layout
* mirrors the fingers about their XN contact and their inner nodes never meet.
* Every NMOS is 0.96 um and every PMOS 1.24 um, the frame's full heights.

.SUBCKT jms_csmux_2 XN A0 A1 S S_N VDD VSS
*.PININFO A0:I A1:I S:I S_N:I XN:O VDD:B VSS:B
* A0 branch, on while S is low
MP0 p0a A0 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP1 XN S p0a VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP2 p0b A0 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP3 XN S p0b VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN0 n0a A0 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN1 XN S_N n0a VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN2 n0b A0 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN3 XN S_N n0b VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
* A1 branch, on while S is high
MP4 p1a A1 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP5 XN S_N p1a VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP6 p1b A1 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MP7 XN S_N p1b VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN4 n1a A1 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN5 XN S n1a VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN6 n1b A1 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MN7 XN S n1b VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
.ENDS
