* mux2 cells beside the kit's, both as signoff extract writes them to build/extracted

.param load1=10f load2=20f
.param ramp=100p window=1n rise_at=200p fall_at={rise_at+window} stop={fall_at+window}
.csparam supply={vdd}
.csparam window={window}
.csparam rise_at={rise_at}
.csparam fall_at={fall_at}
.csparam stop={stop}
.option reltol=1e-3 chgtol=1e-16 trtol=0.5

* Drive the inputs
* A straight 100 ps ramp from rail to rail is 60 ps from 20 to 80%.
VHI hi 0 {vdd}
VRAMP ramp 0 PWL(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)

* Place jms_mux2_1 in its six side states
* Copies 1 to 6 switch A0 with A1 low and high, A1 with A0 low and high, and S
* with A0 high and with A1 high. Each copy has a supply of its own, and its load
* hangs on a 0 V source (VL_*) that counts the load charge.
VDD_jms1_1 vdd_jms1_1 0 {vdd}
Xjms1_1 x_jms1_1 ramp 0 0 vdd_jms1_1 0 jms_mux2_1
VL_jms1_1 x_jms1_1 l_jms1_1 0
CL_jms1_1 l_jms1_1 0 {load1}
VDD_jms1_2 vdd_jms1_2 0 {vdd}
Xjms1_2 x_jms1_2 ramp hi 0 vdd_jms1_2 0 jms_mux2_1
VL_jms1_2 x_jms1_2 l_jms1_2 0
CL_jms1_2 l_jms1_2 0 {load1}
VDD_jms1_3 vdd_jms1_3 0 {vdd}
Xjms1_3 x_jms1_3 0 ramp hi vdd_jms1_3 0 jms_mux2_1
VL_jms1_3 x_jms1_3 l_jms1_3 0
CL_jms1_3 l_jms1_3 0 {load1}
VDD_jms1_4 vdd_jms1_4 0 {vdd}
Xjms1_4 x_jms1_4 hi ramp hi vdd_jms1_4 0 jms_mux2_1
VL_jms1_4 x_jms1_4 l_jms1_4 0
CL_jms1_4 l_jms1_4 0 {load1}
VDD_jms1_5 vdd_jms1_5 0 {vdd}
Xjms1_5 x_jms1_5 hi 0 ramp vdd_jms1_5 0 jms_mux2_1
VL_jms1_5 x_jms1_5 l_jms1_5 0
CL_jms1_5 l_jms1_5 0 {load1}
VDD_jms1_6 vdd_jms1_6 0 {vdd}
Xjms1_6 x_jms1_6 0 hi ramp vdd_jms1_6 0 jms_mux2_1
VL_jms1_6 x_jms1_6 l_jms1_6 0
CL_jms1_6 l_jms1_6 0 {load1}

* Place sg13g2_mux2_1 in the same states
VDD_kit1_1 vdd_kit1_1 0 {vdd}
Xkit1_1 x_kit1_1 ramp 0 0 vdd_kit1_1 0 sg13g2_mux2_1
VL_kit1_1 x_kit1_1 l_kit1_1 0
CL_kit1_1 l_kit1_1 0 {load1}
VDD_kit1_2 vdd_kit1_2 0 {vdd}
Xkit1_2 x_kit1_2 ramp hi 0 vdd_kit1_2 0 sg13g2_mux2_1
VL_kit1_2 x_kit1_2 l_kit1_2 0
CL_kit1_2 l_kit1_2 0 {load1}
VDD_kit1_3 vdd_kit1_3 0 {vdd}
Xkit1_3 x_kit1_3 0 ramp hi vdd_kit1_3 0 sg13g2_mux2_1
VL_kit1_3 x_kit1_3 l_kit1_3 0
CL_kit1_3 l_kit1_3 0 {load1}
VDD_kit1_4 vdd_kit1_4 0 {vdd}
Xkit1_4 x_kit1_4 hi ramp hi vdd_kit1_4 0 sg13g2_mux2_1
VL_kit1_4 x_kit1_4 l_kit1_4 0
CL_kit1_4 l_kit1_4 0 {load1}
VDD_kit1_5 vdd_kit1_5 0 {vdd}
Xkit1_5 x_kit1_5 hi 0 ramp vdd_kit1_5 0 sg13g2_mux2_1
VL_kit1_5 x_kit1_5 l_kit1_5 0
CL_kit1_5 l_kit1_5 0 {load1}
VDD_kit1_6 vdd_kit1_6 0 {vdd}
Xkit1_6 x_kit1_6 0 hi ramp vdd_kit1_6 0 sg13g2_mux2_1
VL_kit1_6 x_kit1_6 l_kit1_6 0
CL_kit1_6 l_kit1_6 0 {load1}

* Place jms_mux2_2 at 20 fF
VDD_jms2_1 vdd_jms2_1 0 {vdd}
Xjms2_1 x_jms2_1 ramp 0 0 vdd_jms2_1 0 jms_mux2_2
VL_jms2_1 x_jms2_1 l_jms2_1 0
CL_jms2_1 l_jms2_1 0 {load2}
VDD_jms2_2 vdd_jms2_2 0 {vdd}
Xjms2_2 x_jms2_2 ramp hi 0 vdd_jms2_2 0 jms_mux2_2
VL_jms2_2 x_jms2_2 l_jms2_2 0
CL_jms2_2 l_jms2_2 0 {load2}
VDD_jms2_3 vdd_jms2_3 0 {vdd}
Xjms2_3 x_jms2_3 0 ramp hi vdd_jms2_3 0 jms_mux2_2
VL_jms2_3 x_jms2_3 l_jms2_3 0
CL_jms2_3 l_jms2_3 0 {load2}
VDD_jms2_4 vdd_jms2_4 0 {vdd}
Xjms2_4 x_jms2_4 hi ramp hi vdd_jms2_4 0 jms_mux2_2
VL_jms2_4 x_jms2_4 l_jms2_4 0
CL_jms2_4 l_jms2_4 0 {load2}
VDD_jms2_5 vdd_jms2_5 0 {vdd}
Xjms2_5 x_jms2_5 hi 0 ramp vdd_jms2_5 0 jms_mux2_2
VL_jms2_5 x_jms2_5 l_jms2_5 0
CL_jms2_5 l_jms2_5 0 {load2}
VDD_jms2_6 vdd_jms2_6 0 {vdd}
Xjms2_6 x_jms2_6 0 hi ramp vdd_jms2_6 0 jms_mux2_2
VL_jms2_6 x_jms2_6 l_jms2_6 0
CL_jms2_6 l_jms2_6 0 {load2}

* Place sg13g2_mux2_2 at 20 fF
VDD_kit2_1 vdd_kit2_1 0 {vdd}
Xkit2_1 x_kit2_1 ramp 0 0 vdd_kit2_1 0 sg13g2_mux2_2
VL_kit2_1 x_kit2_1 l_kit2_1 0
CL_kit2_1 l_kit2_1 0 {load2}
VDD_kit2_2 vdd_kit2_2 0 {vdd}
Xkit2_2 x_kit2_2 ramp hi 0 vdd_kit2_2 0 sg13g2_mux2_2
VL_kit2_2 x_kit2_2 l_kit2_2 0
CL_kit2_2 l_kit2_2 0 {load2}
VDD_kit2_3 vdd_kit2_3 0 {vdd}
Xkit2_3 x_kit2_3 0 ramp hi vdd_kit2_3 0 sg13g2_mux2_2
VL_kit2_3 x_kit2_3 l_kit2_3 0
CL_kit2_3 l_kit2_3 0 {load2}
VDD_kit2_4 vdd_kit2_4 0 {vdd}
Xkit2_4 x_kit2_4 hi ramp hi vdd_kit2_4 0 sg13g2_mux2_2
VL_kit2_4 x_kit2_4 l_kit2_4 0
CL_kit2_4 l_kit2_4 0 {load2}
VDD_kit2_5 vdd_kit2_5 0 {vdd}
Xkit2_5 x_kit2_5 hi 0 ramp vdd_kit2_5 0 sg13g2_mux2_2
VL_kit2_5 x_kit2_5 l_kit2_5 0
CL_kit2_5 l_kit2_5 0 {load2}
VDD_kit2_6 vdd_kit2_6 0 {vdd}
Xkit2_6 x_kit2_6 0 hi ramp vdd_kit2_6 0 sg13g2_mux2_2
VL_kit2_6 x_kit2_6 l_kit2_6 0
CL_kit2_6 l_kit2_6 0 {load2}

.control
set copies = ( jms1_1 jms1_2 jms1_3 jms1_4 jms1_5 jms1_6 kit1_1 kit1_2 kit1_3 kit1_4 kit1_5 kit1_6 jms2_1 jms2_2 jms2_3 jms2_4 jms2_5 jms2_6 kit2_1 kit2_2 kit2_3 kit2_4 kit2_5 kit2_6 )
tran 1p $&stop 0 5p
let half = supply / 2

* Time and integrate both edges of every copy
foreach copy $copies
  meas tran start_$copy find v(x_$copy) at=$&rise_at
  meas tran delay_rise_$copy trig v(ramp) val=$&half rise=1 targ v(x_$copy) val=$&half cross=1
  meas tran delay_fall_$copy trig v(ramp) val=$&half fall=1 targ v(x_$copy) val=$&half cross=2
  meas tran end_rise_$copy find v(x_$copy) at=$&fall_at
  meas tran end_fall_$copy find v(x_$copy) at=$&stop
  meas tran supply_rise_$copy integ i(vdd_$copy) from=$&rise_at to=$&fall_at
  meas tran supply_fall_$copy integ i(vdd_$copy) from=$&fall_at to=$&stop
  meas tran load_rise_$copy integ i(vl_$copy) from=$&rise_at to=$&fall_at
  meas tran load_fall_$copy integ i(vl_$copy) from=$&fall_at to=$&stop
end

* Take the leakage at both levels of the ramp
* The transient current between edges rings by some 100 nA, so the DC
* leakage comes from operating points, the second with the ramp held high.
op
foreach copy $copies
  let leak_low_$copy = i(vdd_$copy)
  print leak_low_$copy
end
alter vramp dc=$&supply
op
foreach copy $copies
  let leak_high_$copy = i(vdd_$copy)
  print leak_high_$copy
end

* Close the log with the figures the script needs
echo "supply = $&supply"
echo "window = $&window"
echo kitcmp measures complete
quit
.endc

.end
