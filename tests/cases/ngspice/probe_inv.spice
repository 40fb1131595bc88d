* Probe inverter for the ngspice reader tests

.subckt probe_inv Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
