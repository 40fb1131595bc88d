* jms_csmux_2 study cell
* The drawn schematic's two clocked inverters, with the finger count and the
* finger widths as parameters.  Fingers of a stack share their inner node here,
* while the drawn cell keeps one stack a finger.
*
* Each device carries the diffusion of the drawn cell, because the kit's model
* otherwise gives every finger contacted diffusion on both sides.  The lengths
* are those of the extracted jms_csmux_2, a finger each: the rail contact (the
* mean of the inner and the edge contacts), half the uncontacted inner node at
* the minimum poly spacing, and half the XN contact that two mirrored stacks
* share.  A rail area is the whole rectangle's perimeter, and an inner or XN
* area only its ends and one side, as the extraction writes them.  XN, S and
* S_N can carry a wiring capacitance to ground, scaled with the finger count,
* which is zero unless a study sets it.

.param csmux_fingers=2 csmux_wn=0.96u csmux_wp=1.24u
.param csmux_rail=0.405u csmux_inner=0.09u csmux_output=0.19u
.param csmux_output_wire=0 csmux_select_wire=0

.subckt jms_csmux_2 XN A0 A1 S S_N VDD VSS
.param f={csmux_fingers}
.param rail_n={f*csmux_wn*csmux_rail} rail_np={2*f*(csmux_rail+csmux_wn)}
.param inner_n={f*csmux_wn*csmux_inner} inner_np={f*(2*csmux_inner+csmux_wn)}
.param output_n={f*csmux_wn*csmux_output} output_np={f*(2*csmux_output+csmux_wn)}
.param rail_p={f*csmux_wp*csmux_rail} rail_pp={2*f*(csmux_rail+csmux_wp)}
.param inner_p={f*csmux_wp*csmux_inner} inner_pp={f*(2*csmux_inner+csmux_wp)}
.param output_p={f*csmux_wp*csmux_output} output_pp={f*(2*csmux_output+csmux_wp)}
XP0 p0 A0 VDD VDD sg13_lv_pmos w={f*csmux_wp} l=0.13u ng={f} ad={inner_p} pd={inner_pp} as={rail_p} ps={rail_pp}
XP1 XN S p0 VDD sg13_lv_pmos w={f*csmux_wp} l=0.13u ng={f} ad={output_p} pd={output_pp} as={inner_p} ps={inner_pp}
XN0 n0 A0 VSS VSS sg13_lv_nmos w={f*csmux_wn} l=0.13u ng={f} ad={inner_n} pd={inner_np} as={rail_n} ps={rail_np}
XN1 XN S_N n0 VSS sg13_lv_nmos w={f*csmux_wn} l=0.13u ng={f} ad={output_n} pd={output_np} as={inner_n} ps={inner_np}
XP2 p1 A1 VDD VDD sg13_lv_pmos w={f*csmux_wp} l=0.13u ng={f} ad={inner_p} pd={inner_pp} as={rail_p} ps={rail_pp}
XP3 XN S_N p1 VDD sg13_lv_pmos w={f*csmux_wp} l=0.13u ng={f} ad={output_p} pd={output_pp} as={inner_p} ps={inner_pp}
XN2 n1 A1 VSS VSS sg13_lv_nmos w={f*csmux_wn} l=0.13u ng={f} ad={inner_n} pd={inner_np} as={rail_n} ps={rail_np}
XN3 XN S n1 VSS sg13_lv_nmos w={f*csmux_wn} l=0.13u ng={f} ad={output_n} pd={output_np} as={inner_n} ps={inner_np}
CXN XN VSS {csmux_output_wire*f/2}
CS S VSS {csmux_select_wire*f/2}
CSN S_N VSS {csmux_select_wire*f/2}
.ends
