* Same rate judged from rest and after another rate, as the csel bench judged its two rates
* Copy h runs the square wave at rate from rest.  Copy g runs it at 0.8 times
* rate for three periods and then at rate, as the second rate of a transient
* did.  Each copy's shortfall at rate is the worst of the two periods after the
* first one at that rate.  The output's extreme of a half period lies at the
* next input edge, because the column is first order.

.param vdd=1.2 rate=1.94g ramp=20p start=100p
.param switch={start + 3/(0.8*rate)}
.csparam supply={vdd}
.csparam rate={rate}
.csparam ramp={ramp}
.csparam start={start}
.csparam switch={switch}

VDD vdd 0 {vdd}
VIN_h in_h 0 PULSE(0 {vdd} {start} {ramp} {ramp} {0.5/rate-ramp} {1/rate})
VSLOW_g slow_in_g 0 PULSE(0 {vdd} {start} {ramp} {ramp} {0.5/(0.8*rate)-ramp} {1/(0.8*rate)})
VFAST_g fast_in_g 0 PULSE(0 {vdd} {switch} {ramp} {ramp} {0.5/rate-ramp} {1/rate})
BIN_g in_g 0 V = time < switch ? v(slow_in_g) : v(fast_in_g)

EA_h a_h vdd in_h 0 -1
R1_h a_h out_h 1k
C1_h out_h 0 100f
R2_h out_h slow_h 30k
C2_h slow_h 0 0.4p

EA_g a_g vdd in_g 0 -1
R1_g a_g out_g 1k
C1_g out_g 0 100f
R2_g out_g slow_g 30k
C2_g slow_g 0 0.4p

.control
let period = 1 / rate
let stop = switch + 3.5 * period
let step = period / 100
tran 1p $&stop 0 $&step
let high = 0.9 * supply
let low = 0.1 * supply
let first_edge_h = start
let first_edge_g = switch
foreach copy h g
  let first_edge = first_edge_$copy
  let worst = -1
  let edge = 2
  while edge lt 6
    let from = first_edge + ramp / 2 + edge * period / 2
    let to = from + period / 2 + ramp
    let window = (time ge from) and (time le to)
    * the input rises on even edges, so the output falls
    if edge % 2 eq 0
      let miss = (vecmin(v(out_$copy) + 2 * supply * (1 - window)) - low) / supply
    else
      let miss = (high - vecmax(v(out_$copy) * window)) / supply
    end
    let worst = max(worst, miss)
    let edge = edge + 1
  end
  echo "shortfall_$copy = $&worst"
end
quit
.endc
.end
