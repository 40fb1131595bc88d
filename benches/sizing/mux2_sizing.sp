mux2 delay bench against the kit cells

* Pick corner and supply
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vsupply=1.20
.param cload=10f

* Load cells
.include sg13g2_stdcell.spice
.include study_mux2.sp

* Drive supplies
VVDD VDD 0 {vsupply}
VVSS VSS 0 0
VHI hi 0 {vsupply}

* Ramp inputs up then down
* A 100 ps full swing gives the 60 ps 20-80% slew.
VRAMP ramp 0 PWL(0 0 200p 0 300p {vsupply} 1200p {vsupply} 1300p 0)

* Place ours beside the kit per arc
* Index 1-2 toggle A0, 3-4 toggle A1, 5-6 toggle S.
XO1 xo1 ramp VSS VSS VDD VSS study_mux2_1
XK1 xk1 ramp VSS VSS VDD VSS sg13g2_mux2_1
XO2 xo2 ramp hi VSS VDD VSS study_mux2_1
XK2 xk2 ramp hi VSS VDD VSS sg13g2_mux2_1
XO3 xo3 VSS ramp hi VDD VSS study_mux2_1
XK3 xk3 VSS ramp hi VDD VSS sg13g2_mux2_1
XO4 xo4 hi ramp hi VDD VSS study_mux2_1
XK4 xk4 hi ramp hi VDD VSS sg13g2_mux2_1
XO5 xo5 hi VSS ramp VDD VSS study_mux2_1
XK5 xk5 hi VSS ramp VDD VSS sg13g2_mux2_1
XO6 xo6 VSS hi ramp VDD VSS study_mux2_1
XK6 xk6 VSS hi ramp VDD VSS sg13g2_mux2_1

* Load outputs
CO1 xo1 0 {cload}
CK1 xk1 0 {cload}
CO2 xo2 0 {cload}
CK2 xk2 0 {cload}
CO3 xo3 0 {cload}
CK3 xk3 0 {cload}
CO4 xo4 0 {cload}
CK4 xk4 0 {cload}
CO5 xo5 0 {cload}
CK5 xk5 0 {cload}
CO6 xo6 0 {cload}
CK6 xk6 0 {cload}

.tran 1p 2.4n

* Measure non-inverting arcs
.measure tran o1r trig v(ramp) val={vsupply/2} rise=1 targ v(xo1) val={vsupply/2} rise=1
.measure tran o1f trig v(ramp) val={vsupply/2} fall=1 targ v(xo1) val={vsupply/2} fall=1
.measure tran k1r trig v(ramp) val={vsupply/2} rise=1 targ v(xk1) val={vsupply/2} rise=1
.measure tran k1f trig v(ramp) val={vsupply/2} fall=1 targ v(xk1) val={vsupply/2} fall=1
.measure tran o2r trig v(ramp) val={vsupply/2} rise=1 targ v(xo2) val={vsupply/2} rise=1
.measure tran o2f trig v(ramp) val={vsupply/2} fall=1 targ v(xo2) val={vsupply/2} fall=1
.measure tran k2r trig v(ramp) val={vsupply/2} rise=1 targ v(xk2) val={vsupply/2} rise=1
.measure tran k2f trig v(ramp) val={vsupply/2} fall=1 targ v(xk2) val={vsupply/2} fall=1
.measure tran o3r trig v(ramp) val={vsupply/2} rise=1 targ v(xo3) val={vsupply/2} rise=1
.measure tran o3f trig v(ramp) val={vsupply/2} fall=1 targ v(xo3) val={vsupply/2} fall=1
.measure tran k3r trig v(ramp) val={vsupply/2} rise=1 targ v(xk3) val={vsupply/2} rise=1
.measure tran k3f trig v(ramp) val={vsupply/2} fall=1 targ v(xk3) val={vsupply/2} fall=1
.measure tran o4r trig v(ramp) val={vsupply/2} rise=1 targ v(xo4) val={vsupply/2} rise=1
.measure tran o4f trig v(ramp) val={vsupply/2} fall=1 targ v(xo4) val={vsupply/2} fall=1
.measure tran k4r trig v(ramp) val={vsupply/2} rise=1 targ v(xk4) val={vsupply/2} rise=1
.measure tran k4f trig v(ramp) val={vsupply/2} fall=1 targ v(xk4) val={vsupply/2} fall=1
.measure tran o6r trig v(ramp) val={vsupply/2} rise=1 targ v(xo6) val={vsupply/2} rise=1
.measure tran o6f trig v(ramp) val={vsupply/2} fall=1 targ v(xo6) val={vsupply/2} fall=1
.measure tran k6r trig v(ramp) val={vsupply/2} rise=1 targ v(xk6) val={vsupply/2} rise=1
.measure tran k6f trig v(ramp) val={vsupply/2} fall=1 targ v(xk6) val={vsupply/2} fall=1

* Measure inverting select arcs
.measure tran o5f trig v(ramp) val={vsupply/2} rise=1 targ v(xo5) val={vsupply/2} fall=1
.measure tran o5r trig v(ramp) val={vsupply/2} fall=1 targ v(xo5) val={vsupply/2} rise=1
.measure tran k5f trig v(ramp) val={vsupply/2} rise=1 targ v(xk5) val={vsupply/2} fall=1
.measure tran k5r trig v(ramp) val={vsupply/2} fall=1 targ v(xk5) val={vsupply/2} rise=1

.end
