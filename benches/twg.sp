homir_twg start-up from a supply ramp, frequency and levels
.include spice/homir_bias.spice
.include spice/homir_comp.spice
.include spice/homir_divider.spice
.include spice/homir_twg.spice

* OPTIONS
* The latch nodes hold a few fF, less charge than the default chgtol, and at reltol 1e-4
* the latch was seen to flip for a single step with both set and reset low.
.option chgtol=1e-17

* PARAMETERS
.param vdd=1.8
.param tstop=2m
.csparam vdd={vdd}
.csparam tstop={tstop}

* SUPPLY
* 0 to vdd in 10 us
VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 1
VSTWG vdd vdd_twg 0
VSDIV vdd vdd_div 0

* BIAS
IB vdd ib 100n
RIB vdd ib 100meg
CIB vdd ib 1p
XBIAS ib nbias pbias vdd 0 homir_bias

* DUT
XDIV vhi vlo vdd_div 0 homir_divider
XTWG vhi vlo triv tri nbias pbias vdd_twg 0 homir_twg
CTRI tri 0 20f

* DIVIDER AT ITS FINAL LEVEL
* A copy on a steady supply, whose levels come from the operating point at t = 0, gives the
* taps' final level. A long run would cost ten times the CPU at ss_cold, where the taps
* relax over about 7 ms. A failed operating point would leave the copy relaxing, so its drift
* over the run is checked below.
VFIN fin_src 0 {vdd}
RFIN fin_src vdd_fin 1
XFIN vhi_fin vlo_fin vdd_fin 0 homir_divider
CHFIN vhi_fin 0 20f
CLFIN vlo_fin 0 20f

* PWM COMPARATOR LOAD
VCTRL ctrl_src 0 {vdd/2}
RCTRL ctrl_src ctrl 1meg
XPWM ctrl triv pwm nbias pbias vdd 0 homir_comp
CPWM pwm 0 20f

.control
set num_threads=1
save v(triv) v(tri) v(vhi) v(vlo) v(vhi_fin) v(vlo_fin) i(vstwg) i(vsdiv)
tran 0.1u $&tstop 0 0.2u
rusage time

* whole periods run from one top turn (TRI falling) to the next
let half = vdd/2
let high = v(tri) gt half
let n = length(high)
let edges = high[0,n-2] - high[1,n-1]
let falls = mean(edges gt 0.5)*length(edges)
let periods = falls - 1
print periods

* last whole periods, up to four
let k2 = falls
let k1 = max(falls - 4, 1)
let used = k2 - k1
meas tran t_first when v(tri)=$&half fall=$&k1
meas tran t_last when v(tri)=$&half fall=$&k2
meas tran t_rise when v(tri)=$&half rise=$&k2
let f_tri_hz = used/(t_last - t_first)
let t_prev = t_last - (t_last - t_first)/used
meas tran v_top max v(triv) from=$&t_prev to=$&t_last
meas tran v_bottom min v(triv) from=$&t_prev to=$&t_last
meas tran v_hi avg v(vhi) from=$&t_prev to=$&t_last
meas tran v_lo avg v(vlo) from=$&t_prev to=$&t_last

* rise and fall times of the last period, the slope mismatch
let t_up = t_last - t_rise
let t_down = (t_last - t_first)/used - t_up
let up_down_mismatch_pct = abs(t_up - t_down)/(t_up + t_down)*200

* supply current of the generator (with its comparators) and of the divider
meas tran i_twg avg i(vstwg) from=$&t_prev to=$&t_last
meas tran i_div avg i(vsdiv) from=$&t_prev to=$&t_last
let twg_ua = i_twg*1e6
let div_ua = i_div*1e6
* TAP ERRORS
* Over the last whole period before 2 ms, against the copy. A copy that moved by more than
* 20 uV was not at its operating point, and the figure is then made to fail.
let fin_end = length(time) - 1
let hi_drift = abs(v(vhi_fin)[fin_end] - v(vhi_fin)[0])
let lo_drift = abs(v(vlo_fin)[fin_end] - v(vlo_fin)[0])
let fin_drift_mv = max(hi_drift, lo_drift)*1e3
let vhi_error_mv = abs(v_hi - v(vhi_fin)[0])*1e3
let vlo_error_mv = abs(v_lo - v(vlo_fin)[0])*1e3
let tap_error_mv = max(vhi_error_mv, vlo_error_mv)
if fin_drift_mv > 0.02
  echo "final-level copy drifted: no operating point"
  let tap_error_mv = 1e3
end
print fin_drift_mv vhi_error_mv vlo_error_mv tap_error_mv

print f_tri_hz v_top v_bottom v_hi v_lo up_down_mismatch_pct twg_ua div_ua
.endc
.end
