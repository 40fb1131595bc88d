* ground port missing
.SUBCKT probe_1 Y A VDD
MN0 Y A VDD VDD sg13_lv_nmos m=1 w=0.91u l=0.13u ng=1
.ENDS
