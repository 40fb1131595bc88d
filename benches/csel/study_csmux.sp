* jms_csmux_2 study cell
* The drawn schematic's two clocked inverters, with the finger count and the
* finger widths as parameters.  Fingers of a stack share their inner node here,
* while the drawn cell keeps one stack a finger; the difference is a small share
* of the diffusion capacitance.

.param csmux_fingers=2 csmux_wn=0.96u csmux_wp=1.24u

.subckt jms_csmux_2 XN A0 A1 S S_N VDD VSS
XP0 p0 A0 VDD VDD sg13_lv_pmos w={csmux_fingers*csmux_wp} l=0.13u ng={csmux_fingers}
XP1 XN S p0 VDD sg13_lv_pmos w={csmux_fingers*csmux_wp} l=0.13u ng={csmux_fingers}
XN0 n0 A0 VSS VSS sg13_lv_nmos w={csmux_fingers*csmux_wn} l=0.13u ng={csmux_fingers}
XN1 XN S_N n0 VSS sg13_lv_nmos w={csmux_fingers*csmux_wn} l=0.13u ng={csmux_fingers}
XP2 p1 A1 VDD VDD sg13_lv_pmos w={csmux_fingers*csmux_wp} l=0.13u ng={csmux_fingers}
XP3 XN S_N p1 VDD sg13_lv_pmos w={csmux_fingers*csmux_wp} l=0.13u ng={csmux_fingers}
XN2 n1 A1 VSS VSS sg13_lv_nmos w={csmux_fingers*csmux_wn} l=0.13u ng={csmux_fingers}
XN3 XN S n1 VSS sg13_lv_nmos w={csmux_fingers*csmux_wn} l=0.13u ng={csmux_fingers}
.ends
