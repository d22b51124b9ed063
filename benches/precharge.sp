homir SW precharge, charge drawn from SNS against SW capacitance
.include spice/homir_bias.spice
.include spice/homir_switch.spice
.include spice/homir_driver.spice
.include spice/homir_prebuf.spice

* PARAMETERS
* The run starts in the middle of an off-time. Each measured period runs from the
* middle of one on-time to the middle of the next, so that it holds one whole
* off-time with its precharge pulse.
.param vdd=1.8
.param rref=500k period=200u
.param rsen=50k csw=3p
.param duty={rsen/rref}
.param edge=2n
.csparam period={period}
.csparam rref={rref}
.csparam edge={edge}
.csparam supply={vdd}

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

* PWM
* the comparator's output seen through 10 kOhm
VPWM pwm_src 0 PULSE(0 {vdd} {(1-duty)*period/2} {edge} {edge} {duty*period-edge} {period})
RPWM pwm_src cmp 10k

* DUT
* VCELL meters the charge that the whole switch cell draws from SW
XDRV cmp ph phb pwm pre preb vdd 0 homir_driver
VCELL sw sw_cell 0
XSW sw_cell ph phb pre preb vpre vdd 0 homir_switch
XBUF sns vpre vpre pre nbias vdd_buf 0 homir_prebuf
CPWM pwm 0 20f

.ic v(sns)={vdd/2}

.control
set num_threads=1
save v(sns) v(sw) v(vpre) i(vsen) i(vsbuf) i(vcell) v(ph) v(pre)

set worst = 0
set residual_worst = 0
set supply = 0
set lag_worst = 0
set points_worst = 0
set off_worst = 0
set offset_worst = 0
set gap_min = 1000
set gap_max = 0
set pulse_min = 1000
set pulse_max = 0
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
    let half = supply/2
    meas tran charge integ i(vsen) from=300u to=500u
    meas tran level avg v(sns) from=300u to=500u
    meas tran ibuf avg i(vsbuf) from=300u to=500u

    * GATE TIMING
    * The switch opens at 300u + D T/2 and closes at 500u - D T/2. The gate's edges are
    * read from the samples, not by measures, so that a gate that never closes still
    * gives every figure.
    let open_from = 300u + duty_now*period/2 - 0.1u
    let close_at = 500u - duty_now*period/2
    meas tran t_switch_open when v(ph)=$&half fall=1 from=$&open_from
    let pre_high = (v(pre) gt half)*(time gt open_from)*(time lt close_at)
    let t_pre_rise = vecmin(time + 1 - pre_high)
    let t_pre_fall = vecmax(time*pre_high)
    let gap = (t_pre_rise - t_switch_open)*1e9
    let pulse = (t_pre_fall - t_pre_rise)*1e6
    let gate_open_at = t_pre_fall
    if t_pre_fall < t_switch_open
      let gate_open_at = t_switch_open
    end

    * RESIDUAL
    * Once the gate has opened, SW follows the SNS ramp through the thermistor, and C_SW
    * times its rise from V(SNS) at that moment to the switch's closing comes from SNS
    * whatever the buffer does. Taking that ramp charge off the period's charge leaves
    * what the buffer did not supply while SW rose and the offset that VPRE hands back
    * as the gate opens.
    meas tran sns_open find v(sns) at=$&gate_open_at
    meas tran sw_close find v(sw) at=$&close_at
    let ramp_charge = $c*(sw_close - sns_open)

    * the boosted buffer's offset just before the gate opens, at 50 kOhm and 15 pF
    if $r = 50k
      if $c = 15p
        let before_open = gate_open_at - 20n
        meas tran sns_before find v(sns) at=$&before_open
        meas tran vpre_before find v(vpre) at=$&before_open
        let buffer_offset_mv = (vpre_before - sns_before)*1e3
        set buffer_offset = $&buffer_offset_mv
      end
    end

    * SW against SNS just after the gate has opened, its injection included
    let settled_at = gate_open_at + 10n
    meas tran sns_settled find v(sns) at=$&settled_at
    meas tran sw_settled find v(sw) at=$&settled_at
    let offset_mv = abs(sw_settled - sns_settled)*1e3

    * OFF-STATE CHARGE
    * the cell's mean current from 2 us after the gate opens to the switch's closing
    let off_from = gate_open_at + 2u
    meas tran cell_off avg i(vcell) from=$&off_from to=$&close_at
    let off_na = abs(cell_off)*1e9

    * RAMP LAG
    * the first 2 us after the switch opens count in the reading and are left out here
    let lag = v(sns) - v(sw)
    let lag_from = 300u + duty_now*period/2 + 2u
    meas tran ramp_lag avg lag from=$&lag_from to=$&close_at
    let lag_uv = abs(ramp_lag)*1e6

    echo "rsen $r csw $c: gap $&gap ns, pulse $&pulse us, offset $&offset_mv mV, cell off $&off_na nA, ramp lag $&lag_uv uV, $&points time points in the measured period"
    if lag_uv > $lag_worst
      set lag_worst = $&lag_uv
    end
    if off_na > $off_worst
      set off_worst = $&off_na
    end
    if offset_mv > $offset_worst
      set offset_worst = $&offset_mv
    end
    if gap < $gap_min
      set gap_min = $&gap
    end
    if gap > $gap_max
      set gap_max = $&gap
    end
    if pulse < $pulse_min
      set pulse_min = $&pulse
    end
    if pulse > $pulse_max
      set pulse_max = $&pulse
    end

    * Each reading is the charge through the thermistor over one period, over the mean
    * of V(SNS), so that the slow drift of SNS under the fixed duty does not count.
    * Readings are kept in ppm of T/R_ref, since a variable holds only six digits.
    let reading = (charge/level*rref/period - 1)*1e6
    let reading_residual = ((charge - ramp_charge)/level*rref/period - 1)*1e6
    set reading_$c = $&reading
    set residual_$c = $&reading_residual
    let drawn = ibuf*1e6
    if drawn > $supply
      set supply = $&drawn
    end
  end
  let change = abs((1 + $reading_15p*1e-6)/(1 + $reading_3p*1e-6) - 1)*100/12
  let residual_change = abs((1 + $residual_15p*1e-6)/(1 + $residual_3p*1e-6) - 1)*100/12
  echo "rsen $r: change $&change % per pF, residual $&residual_change % per pF"
  if change > $worst
    set worst = $&change
  end
  if residual_change > $residual_worst
    set residual_worst = $&residual_change
  end
end
let pct_per_pf = $worst
let residual_pct_per_pf = $residual_worst
let buffer_supply_ua = $supply
let ramp_lag_uv = $lag_worst
let cell_off_na = $off_worst
let sw_offset_mv = $offset_worst
let buffer_offset_mv = $buffer_offset
let gate_gap_min_ns = $gap_min
let gate_gap_max_ns = $gap_max
let pulse_min_us = $pulse_min
let pulse_max_us = $pulse_max
let period_points = $points_worst
print pct_per_pf residual_pct_per_pf buffer_supply_ua ramp_lag_uv cell_off_na sw_offset_mv buffer_offset_mv
print gate_gap_min_ns gate_gap_max_ns pulse_min_us pulse_max_us period_points
.endc
.end
