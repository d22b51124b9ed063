homir SW precharge, charge drawn from SNS against SW capacitance
.include spice/homir_bias.spice
.include spice/homir_switch.spice
.include spice/homir_predriver.spice
.include spice/homir_prebuf.spice

* PARAMETERS
* The run starts at a top turn, in the middle of the off-time, with the precharge gate
* closed. Each measured period runs from one bottom turn to the next, so that it holds
* one whole off-time and both chop phases.
.param vdd=1.8
.param rref=500k period=200u
.param rsen=50k csw=3p
.param duty={rsen/rref}
.param edge=2n
.csparam period={period}
.csparam rref={rref}

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VSBUF vdd vdd_buf 0

* BIAS
IB vdd ib 100n
RIB vdd ib 100meg
CIB vdd ib 1p
XBIAS ib nbias pbias vdd 0 homir_bias

* BOARD
RREF vdd sns {rref}
CL sns 0 10n
CSNS sns 0 3p
VSEN sns sns_meter 0
RSEN sns_meter sw {rsen}
CSW sw 0 {csw}

* PWM AND TRIANGLE DIRECTION
* comparator and latch outputs seen through 10 kOhm
VPWM pwm_src 0 PULSE(0 {vdd} {(1-duty)*period/2} {edge} {edge} {duty*period-edge} {period})
RPWM pwm_src cmp 10k
VTRI tri_src 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
RTRI tri_src tri 10k

* DUT
XDRV cmp ph phb pwm pre preb vdd 0 homir_predriver
XSW sw ph phb pre preb vpre vdd 0 homir_switch
XBUF sns vpre vpre pre tri nbias vdd_buf 0 homir_prebuf
CPWM pwm 0 20f

.ic v(sns)={vdd/2}

.control
set num_threads=1
save v(sns) v(sw) v(vpre) i(vsen) i(vsbuf) v(ph) v(pre)

* Each reading is the charge through the thermistor over one period, over the mean
* of V(SNS), so that the slow drift of SNS under the fixed duty does not count.
set worst = 0
set supply = 0
set lag_worst = 0
set points_worst = 0
foreach r 50k 400k
  alterparam rsen=$r
  let duty_now = $r/rref
  foreach c 3p 15p
    alterparam csw=$c
    * reset brings back the deck's own options, so the run uses the sign-off's
    * tolerances and an option set earlier in this block would be lost
    reset
    tran 2n 500u 0 0.5u
    rusage time
    let in_period = time ge 300u
    let points = mean(in_period)*length(in_period)
    if points > $points_worst
      set points_worst = $&points
    end
    meas tran charge integ i(vsen) from=300u to=500u
    meas tran level avg v(sns) from=300u to=500u
    meas tran ibuf avg i(vsbuf) from=300u to=500u

    * The off-time runs from 300u + D T/2 to 500u - D T/2, and TRI turns at its middle,
    * so its mean holds both chop phases. The first 2 us, while SW rises, count in the
    * reading above and are left out here.
    let lag = v(sns) - v(sw)
    let lag_from = 300u + duty_now*period/2 + 2u
    let lag_to = 500u - duty_now*period/2
    meas tran ramp_lag avg lag from=$&lag_from to=$&lag_to
    let lag_uv = abs(ramp_lag)*1e6
    echo "rsen $r csw $c: ramp lag $&lag_uv uV, $&points time points in the measured period"
    if lag_uv > $lag_worst
      set lag_worst = $&lag_uv
    end
    let reading = charge/level
    set reading_$c = $&reading
    let drawn = ibuf*1e6
    if drawn > $supply
      set supply = $&drawn
    end
  end
  let change = abs($reading_15p/$reading_3p - 1)*100/12
  echo "rsen $r: change $&change % per pF"
  if change > $worst
    set worst = $&change
  end
end
let pct_per_pf = $worst
let buffer_supply_ua = $supply
let ramp_lag_uv = $lag_worst
let period_points = $points_worst
print pct_per_pf buffer_supply_ua ramp_lag_uv period_points
.endc
.end
