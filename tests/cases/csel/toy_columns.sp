* Toy columns for the csel search: first-order outputs of known time constants
* Each column's eight outputs are RC low-pass copies of the square wave, 100 ps
* on the library side and 150 ps on the kit side, with ideal sources for the
* driver input and the select pair.

VDD vdd 0 {vdd}
VFIRST_l first_l 0 PULSE(0 {vdd} {start} {ramp} {ramp} {0.5/fa_l-ramp} {1/fa_l})
VSECOND_l second_l 0 PULSE(0 {vdd} {switch_l} {ramp} {ramp} {0.5/fb_l-ramp} {1/fb_l})
BIN_l in_l 0 V = time < switch_l ? v(first_l) : v(second_l)
EA_l a_l vdd in_l 0 -1
R_l_0 a_l out_l_0 100
C_l_0 out_l_0 0 1p
R_l_1 a_l out_l_1 100
C_l_1 out_l_1 0 1p
R_l_2 a_l out_l_2 100
C_l_2 out_l_2 0 1p
R_l_3 a_l out_l_3 100
C_l_3 out_l_3 0 1p
R_l_4 a_l out_l_4 100
C_l_4 out_l_4 0 1p
R_l_5 a_l out_l_5 100
C_l_5 out_l_5 0 1p
R_l_6 a_l out_l_6 100
C_l_6 out_l_6 0 1p
R_l_7 a_l out_l_7 100
C_l_7 out_l_7 0 1p
VFIRST_k first_k 0 PULSE(0 {vdd} {start} {ramp} {ramp} {0.5/fa_k-ramp} {1/fa_k})
VSECOND_k second_k 0 PULSE(0 {vdd} {switch_k} {ramp} {ramp} {0.5/fb_k-ramp} {1/fb_k})
BIN_k in_k 0 V = time < switch_k ? v(first_k) : v(second_k)
EA_k a_k vdd in_k 0 -1
R_k_0 a_k out_k_0 150
C_k_0 out_k_0 0 1p
R_k_1 a_k out_k_1 150
C_k_1 out_k_1 0 1p
R_k_2 a_k out_k_2 150
C_k_2 out_k_2 0 1p
R_k_3 a_k out_k_3 150
C_k_3 out_k_3 0 1p
R_k_4 a_k out_k_4 150
C_k_4 out_k_4 0 1p
R_k_5 a_k out_k_5 150
C_k_5 out_k_5 0 1p
R_k_6 a_k out_k_6 150
C_k_6 out_k_6 0 1p
R_k_7 a_k out_k_7 150
C_k_7 out_k_7 0 1p
ES_l s_l 0 a_l 0 1
ESN_l sn_l 0 in_l 0 1
ES_l_0 s_l_0 0 a_l 0 1
ESN_l_0 sn_l_0 0 in_l 0 1
