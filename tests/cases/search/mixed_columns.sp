* Toy columns with one slow output: search l has it first, search k last
* Seven outputs of each copy are RC low-pass copies of 100 ps and one of 150 ps,
* so both searches must find the 150 ps rate.

VDD vdd 0 {vdd}

EA_la a_la vdd in_la 0 -1
R_la_0 a_la out_la_0 150
C_la_0 out_la_0 0 1p
R_la_1 a_la out_la_1 100
C_la_1 out_la_1 0 1p
R_la_2 a_la out_la_2 100
C_la_2 out_la_2 0 1p
R_la_3 a_la out_la_3 100
C_la_3 out_la_3 0 1p
R_la_4 a_la out_la_4 100
C_la_4 out_la_4 0 1p
R_la_5 a_la out_la_5 100
C_la_5 out_la_5 0 1p
R_la_6 a_la out_la_6 100
C_la_6 out_la_6 0 1p
R_la_7 a_la out_la_7 100
C_la_7 out_la_7 0 1p

EA_lb a_lb vdd in_lb 0 -1
R_lb_0 a_lb out_lb_0 150
C_lb_0 out_lb_0 0 1p
R_lb_1 a_lb out_lb_1 100
C_lb_1 out_lb_1 0 1p
R_lb_2 a_lb out_lb_2 100
C_lb_2 out_lb_2 0 1p
R_lb_3 a_lb out_lb_3 100
C_lb_3 out_lb_3 0 1p
R_lb_4 a_lb out_lb_4 100
C_lb_4 out_lb_4 0 1p
R_lb_5 a_lb out_lb_5 100
C_lb_5 out_lb_5 0 1p
R_lb_6 a_lb out_lb_6 100
C_lb_6 out_lb_6 0 1p
R_lb_7 a_lb out_lb_7 100
C_lb_7 out_lb_7 0 1p

EA_ka a_ka vdd in_ka 0 -1
R_ka_0 a_ka out_ka_0 100
C_ka_0 out_ka_0 0 1p
R_ka_1 a_ka out_ka_1 100
C_ka_1 out_ka_1 0 1p
R_ka_2 a_ka out_ka_2 100
C_ka_2 out_ka_2 0 1p
R_ka_3 a_ka out_ka_3 100
C_ka_3 out_ka_3 0 1p
R_ka_4 a_ka out_ka_4 100
C_ka_4 out_ka_4 0 1p
R_ka_5 a_ka out_ka_5 100
C_ka_5 out_ka_5 0 1p
R_ka_6 a_ka out_ka_6 100
C_ka_6 out_ka_6 0 1p
R_ka_7 a_ka out_ka_7 150
C_ka_7 out_ka_7 0 1p

EA_kb a_kb vdd in_kb 0 -1
R_kb_0 a_kb out_kb_0 100
C_kb_0 out_kb_0 0 1p
R_kb_1 a_kb out_kb_1 100
C_kb_1 out_kb_1 0 1p
R_kb_2 a_kb out_kb_2 100
C_kb_2 out_kb_2 0 1p
R_kb_3 a_kb out_kb_3 100
C_kb_3 out_kb_3 0 1p
R_kb_4 a_kb out_kb_4 100
C_kb_4 out_kb_4 0 1p
R_kb_5 a_kb out_kb_5 100
C_kb_5 out_kb_5 0 1p
R_kb_6 a_kb out_kb_6 100
C_kb_6 out_kb_6 0 1p
R_kb_7 a_kb out_kb_7 150
C_kb_7 out_kb_7 0 1p
