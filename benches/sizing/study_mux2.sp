* study mux2 cells

* Size the one-drive study mux
* Each cwire capacitor is a 1.5 fF wiring allowance for schematic runs. Set cwire=0 when the cell is compared as extracted.
.subckt study_mux2_1 X A0 A1 S VDD VSS cwire=1.5f
XMP0 sb S VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMN0 sb S VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1
XMP1 p0 A0 VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMP2 xb S p0 VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMP3 p1 A1 VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMP4 xb sb p1 VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMN1 n0 A0 VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1
XMN2 xb sb n0 VSS sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1
XMN3 n1 A1 VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1
XMN4 xb S n1 VSS sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1
XMP5 X xb VDD VDD sg13_lv_pmos w=1.86u l=0.13u ng=2 m=1
XMN5 X xb VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1
CWSB sb VSS {cwire}
CWXB xb VSS {cwire}
CWP0 p0 VSS {cwire}
CWP1 p1 VSS {cwire}
CWN0 n0 VSS {cwire}
CWN1 n1 VSS {cwire}
.ends study_mux2_1

* Size the two-drive study mux
.subckt study_mux2_2 X A0 A1 S VDD VSS cwire=1.5f
XMP0 sb S VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMN0 sb S VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1
XMP1 p0 A0 VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMP2 xb S p0 VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMP3 p1 A1 VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMP4 xb sb p1 VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMN1 n0 A0 VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1
XMN2 xb sb n0 VSS sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1
XMN3 n1 A1 VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1
XMN4 xb S n1 VSS sg13_lv_nmos w=1.44u l=0.13u ng=2 m=1
XMP5 X xb VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
XMN5 X xb VSS VSS sg13_lv_nmos w=2.56u l=0.13u ng=3 m=1
CWSB sb VSS {cwire}
CWXB xb VSS {cwire}
CWP0 p0 VSS {cwire}
CWP1 p1 VSS {cwire}
CWN0 n0 VSS {cwire}
CWN1 n1 VSS {cwire}
.ends study_mux2_2
