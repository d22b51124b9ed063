homir_twg up and down slopes, frequency and levels in one mismatch sample
.include spice/homir_bias.spice
.include spice/homir_comp.spice
.include spice/homir_divider.spice
.include spice/homir_twg.spice

* PARAMETERS
.param vdd=1.8
* The slopes and the turns are set within the first periods. Two samples (ss_cold and
* ff_hot, commit 96fa06c) read the same slope mismatch at 1.2 ms as at 2 ms within
* 0.0005 points and the same shortest half period within 0.2 us, at 38 % less CPU. The
* frequency, which no row reads from this bench, was 0.17 % lower at ss_cold, where the
* diode divider's taps are still settling.
.param tstop=1.2m
.csparam vdd={vdd}
.csparam tstop={tstop}

* The latch nodes hold a few fF, less charge than the default chgtol, so the time-step
* control does not follow them. At reltol 1e-4 the latch was seen to flip for a single
* step with both set and reset low. A tighter charge tolerance removes these runts.
.option chgtol=1e-17

* SUPPLY
VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 1

* BIAS
IB vdd ib 100n
RIB vdd ib 100meg
CIB vdd ib 1p
XBIAS ib nbias pbias vdd 0 homir_bias

* DUT
XDIV vhi vlo vdd 0 homir_divider
XTWG vhi vlo triv tri nbias pbias vdd 0 homir_twg
CTRI tri 0 20f

* PWM COMPARATOR LOAD
VCTRL ctrl_src 0 {vdd/2}
RCTRL ctrl_src ctrl 1meg
XPWM ctrl triv pwm nbias pbias vdd 0 homir_comp
CPWM pwm 0 20f

.control
set num_threads=1
save v(triv) v(tri) v(vhi) v(vlo)
tran 0.1u $&tstop 0 0.2u

* LAST WHOLE PERIOD
* From one top turn (TRI falling) to the next, with the bottom turn between them. Edges in
* the last 50 us are not counted, because a turn cut short by the end of the run can leave
* a runt on TRI.
let half = vdd/2
let high = v(tri) gt half
let early = time lt (tstop - 50u)
let n = length(high)
let edges = (high[0,n-2] - high[1,n-1])*early[1,n-1]
let falls = mean(edges gt 0.5)*length(edges)
let first = falls - 1
meas tran t_first when v(tri)=$&half fall=$&first
meas tran t_last when v(tri)=$&half fall=$&falls
meas tran t_bottom when v(tri)=$&half rise=1 td=$&t_first
let f_tri_hz = 1/(t_last - t_first)
meas tran v_top max v(triv) from=$&t_first to=$&t_last
meas tran v_bottom min v(triv) from=$&t_first to=$&t_last
meas tran v_hi avg v(vhi) from=$&t_first to=$&t_last
meas tran v_lo avg v(vlo) from=$&t_first to=$&t_last

* A runt on TRI at a turn shows up here as a half period of well under a microsecond.
let half_period_min_us = min(t_bottom - t_first, t_last - t_bottom)*1e6

* SLOPES
* over the middle half of each ramp, clear of the turns
let level_a = v_bottom + 0.25*(v_top - v_bottom)
let level_b = v_bottom + 0.75*(v_top - v_bottom)
meas tran down_a when v(triv)=$&level_b fall=1 td=$&t_first
meas tran down_b when v(triv)=$&level_a fall=1 td=$&t_first
meas tran up_a when v(triv)=$&level_a rise=1 td=$&t_bottom
meas tran up_b when v(triv)=$&level_b rise=1 td=$&t_bottom
let slope_up_v_per_ms = (level_b - level_a)/(up_b - up_a)/1e3
let slope_down_v_per_ms = (level_b - level_a)/(down_b - down_a)/1e3
let slope_mismatch_pct = 200*abs(slope_up_v_per_ms - slope_down_v_per_ms)/(slope_up_v_per_ms + slope_down_v_per_ms)
print f_tri_hz half_period_min_us v_top v_bottom v_hi v_lo slope_up_v_per_ms slope_down_v_per_ms slope_mismatch_pct
.endc
.end
