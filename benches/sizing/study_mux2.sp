* study mux2 cells
* Each device carries diffusion as the frame draws it, a finger each: the rail
* contact, half an uncontacted inner node at the minimum poly spacing, and half
* an output contact that two mirrored fingers share.  The lengths are those of
* the extracted jms_csmux_2.  Without them the kit's model gives every finger
* contacted diffusion on both sides.

.param diff_rail=0.405u diff_inner=0.09u diff_output=0.19u

* Size the one-drive study mux
* Each cwire capacitor is a 1.5 fF wiring allowance for schematic runs. Set cwire=0 when the cell is compared as extracted.
.subckt study_mux2_1 X A0 A1 S VDD VSS cwire=1.5f
XMP0 sb S VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1 ad={2.48u*diff_output} pd={2*2*diff_output+2.48u} as={2.48u*diff_rail} ps={2*(2*diff_rail+2.48u)}
XMN0 sb S VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1 ad={1.92u*diff_output} pd={2*2*diff_output+1.92u} as={1.92u*diff_rail} ps={2*(2*diff_rail+1.92u)}
XMP1 p0 A0 VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1 ad={2.48u*diff_inner} pd={2*2*diff_inner+2.48u} as={2.48u*diff_rail} ps={2*(2*diff_rail+2.48u)}
XMP2 xb S p0 VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1 ad={2.48u*diff_output} pd={2*2*diff_output+2.48u} as={2.48u*diff_inner} ps={2*2*diff_inner+2.48u}
XMP3 p1 A1 VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1 ad={2.48u*diff_inner} pd={2*2*diff_inner+2.48u} as={2.48u*diff_rail} ps={2*(2*diff_rail+2.48u)}
XMP4 xb sb p1 VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1 ad={2.48u*diff_output} pd={2*2*diff_output+2.48u} as={2.48u*diff_inner} ps={2*2*diff_inner+2.48u}
XMN1 n0 A0 VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1 ad={1.92u*diff_inner} pd={2*2*diff_inner+1.92u} as={1.92u*diff_rail} ps={2*(2*diff_rail+1.92u)}
XMN2 xb sb n0 VSS sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1 ad={1.44u*diff_output} pd={2*2*diff_output+1.44u} as={1.44u*diff_inner} ps={2*2*diff_inner+1.44u}
XMN3 n1 A1 VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1 ad={1.92u*diff_inner} pd={2*2*diff_inner+1.92u} as={1.92u*diff_rail} ps={2*(2*diff_rail+1.92u)}
XMN4 xb S n1 VSS sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1 ad={1.44u*diff_output} pd={2*2*diff_output+1.44u} as={1.44u*diff_inner} ps={2*2*diff_inner+1.44u}
XMP5 X xb VDD VDD sg13_lv_pmos w=1.86u l=0.13u ng=2 m=1 ad={1.86u*diff_output} pd={2*2*diff_output+1.86u} as={1.86u*diff_rail} ps={2*(2*diff_rail+1.86u)}
XMN5 X xb VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1 ad={1.92u*diff_output} pd={2*2*diff_output+1.92u} as={1.92u*diff_rail} ps={2*(2*diff_rail+1.92u)}
CWSB sb VSS {cwire}
CWXB xb VSS {cwire}
CWP0 p0 VSS {cwire}
CWP1 p1 VSS {cwire}
CWN0 n0 VSS {cwire}
CWN1 n1 VSS {cwire}
.ends study_mux2_1

* Size the two-drive study mux
.subckt study_mux2_2 X A0 A1 S VDD VSS cwire=1.5f
XMP0 sb S VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1 ad={2.48u*diff_output} pd={2*2*diff_output+2.48u} as={2.48u*diff_rail} ps={2*(2*diff_rail+2.48u)}
XMN0 sb S VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1 ad={1.92u*diff_output} pd={2*2*diff_output+1.92u} as={1.92u*diff_rail} ps={2*(2*diff_rail+1.92u)}
XMP1 p0 A0 VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1 ad={2.48u*diff_inner} pd={2*2*diff_inner+2.48u} as={2.48u*diff_rail} ps={2*(2*diff_rail+2.48u)}
XMP2 xb S p0 VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1 ad={2.48u*diff_output} pd={2*2*diff_output+2.48u} as={2.48u*diff_inner} ps={2*2*diff_inner+2.48u}
XMP3 p1 A1 VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1 ad={2.48u*diff_inner} pd={2*2*diff_inner+2.48u} as={2.48u*diff_rail} ps={2*(2*diff_rail+2.48u)}
XMP4 xb sb p1 VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1 ad={2.48u*diff_output} pd={2*2*diff_output+2.48u} as={2.48u*diff_inner} ps={2*2*diff_inner+2.48u}
XMN1 n0 A0 VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1 ad={1.92u*diff_inner} pd={2*2*diff_inner+1.92u} as={1.92u*diff_rail} ps={2*(2*diff_rail+1.92u)}
XMN2 xb sb n0 VSS sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1 ad={1.44u*diff_output} pd={2*2*diff_output+1.44u} as={1.44u*diff_inner} ps={2*2*diff_inner+1.44u}
XMN3 n1 A1 VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1 ad={1.92u*diff_inner} pd={2*2*diff_inner+1.92u} as={1.92u*diff_rail} ps={2*(2*diff_rail+1.92u)}
XMN4 xb S n1 VSS sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1 ad={1.44u*diff_output} pd={2*2*diff_output+1.44u} as={1.44u*diff_inner} ps={2*2*diff_inner+1.44u}
XMP5 X xb VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1 ad={2.48u*diff_output} pd={2*2*diff_output+2.48u} as={2.48u*diff_rail} ps={2*(2*diff_rail+2.48u)}
XMN5 X xb VSS VSS sg13_lv_nmos w=2.56u l=0.13u ng=3 m=1 ad={2.56u*diff_output} pd={2*3*diff_output+2.56u} as={2.56u*diff_rail} ps={2*(3*diff_rail+2.56u)}
CWSB sb VSS {cwire}
CWXB xb VSS {cwire}
CWP0 p0 VSS {cwire}
CWP1 p1 VSS {cwire}
CWN0 n0 VSS {cwire}
CWN1 n1 VSS {cwire}
.ends study_mux2_2
