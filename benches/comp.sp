homir_comp delay, supply current and supply ripple
.include spice/homir_bias.spice
.include spice/homir_comp.spice

* PARAMETERS
.param vdd=1.8
.param cm_low=0.45 cm_high=1.35
.param slope=9e3
.csparam cm_low={cm_low}
.csparam cm_high={cm_high}
.csparam ramp_peak={5u+0.3/slope}
.csparam slope={slope}

* SUPPLY
* Vrip is zero in the first run and carries the 1 MHz square ripple later
VSUP vsup 0 {vdd}
VRIP vrip vsup PULSE(0 0 0 1n 1n 499n 1u)
RSUP vrip vdd 1
VSENSEL vdd vdd_low 0
VSENSEH vdd vdd_high 0

* BIAS
IB vdd ib 100n
RIB vdd ib 100meg
CIB vdd ib 1p
XBIAS ib nbias pbias vdd 0 homir_bias

* STEP INPUTS
* from 100 mV below to 10 mV above INN, and back from 100 mV above to 10 mV below
VINL inl_src 0 PWL(0 {cm_low-0.1} 5u {cm_low-0.1} 5.01u {cm_low+0.01} 10u {cm_low+0.01} 10.01u {cm_low+0.1} 30u {cm_low+0.1} 30.01u {cm_low-0.01})
VINH inh_src 0 PWL(0 {cm_high-0.1} 5u {cm_high-0.1} 5.01u {cm_high+0.01} 10u {cm_high+0.01} 10.01u {cm_high+0.1} 30u {cm_high+0.1} 30.01u {cm_high-0.01})
RINL inl_src inl 10k
RINH inh_src inh 10k
VREFL refl 0 {cm_low}
VREFH refh 0 {cm_high}
XLOW inl refl outl nbias pbias vdd_low 0 homir_comp
XHIGH inh refh outh nbias pbias vdd_high 0 homir_comp
CL1 outl 0 5f
CL2 outh 0 5f

* RAMP INPUTS
* 9 mV/us through INN, up across it near 21.7 us and down across it near 55 us
VRL rampl_src 0 PWL(0 {cm_low-0.15} 5u {cm_low-0.15} {5u+0.3/slope} {cm_low+0.15} {5u+0.6/slope} {cm_low-0.15})
VRH ramph_src 0 PWL(0 {cm_high-0.15} 5u {cm_high-0.15} {5u+0.3/slope} {cm_high+0.15} {5u+0.6/slope} {cm_high-0.15})
RRL rampl_src rampl 10k
RRH ramph_src ramph 10k
XRAMPL rampl refl routl nbias pbias vdd 0 homir_comp
XRAMPH ramph refh routh nbias pbias vdd 0 homir_comp
CL3 routl 0 5f
CL4 routh 0 5f

.control
set num_threads=1
save v(vdd) v(inl) v(inh) v(outl) v(outh) v(routl) v(routh) i(vsensel) i(vsenseh)
tran 2n 75u 0 20n

let half = v(vdd)[0]/2
let vl_rise = cm_low - 0.045
let vl_fall = cm_low + 0.045
let vh_rise = cm_high - 0.045
let vh_fall = cm_high + 0.045
meas tran d_low_rise trig v(inl) val=$&vl_rise rise=1 targ v(outl) val=$&half rise=1
meas tran d_low_fall trig v(inl) val=$&vl_fall fall=1 targ v(outl) val=$&half fall=1
meas tran d_high_rise trig v(inh) val=$&vh_rise rise=1 targ v(outh) val=$&half rise=1
meas tran d_high_fall trig v(inh) val=$&vh_fall fall=1 targ v(outh) val=$&half fall=1

* STATIC CURRENT
* In each output state, 20 us after the last decision. The quiet rail gives back the
* charge a decision took from it over several microseconds.
meas tran i_low_a avg i(vsensel) from=3u to=5u
meas tran i_low_b avg i(vsensel) from=25u to=30u
meas tran i_high_a avg i(vsenseh) from=3u to=5u
meas tran i_high_b avg i(vsenseh) from=25u to=30u

* RAMP CROSSINGS
* The decision is the first output edge on each side of the ramp's peak. Near a crossing
* the ripple's edges can kick the output across and back for a few ns, so a later edge
* on the same side is not a decision.
meas tran tl_up when v(routl)=$&half rise=1
meas tran tl_dn when v(routl)=$&half fall=1 td=$&ramp_peak
meas tran th_up when v(routh)=$&half rise=1
meas tran th_dn when v(routh)=$&half fall=1 td=$&ramp_peak

let delay_low_rise_us = d_low_rise*1e6
let delay_low_fall_us = d_low_fall*1e6
let delay_high_rise_us = d_high_rise*1e6
let delay_high_fall_us = d_high_fall*1e6
let delay_us = max(max(delay_low_rise_us, delay_low_fall_us), max(delay_high_rise_us, delay_high_fall_us))
let idd_ua = max(max(abs(i_low_a), abs(i_low_b)), max(abs(i_high_a), abs(i_high_b)))*1e6
print delay_low_rise_us delay_low_fall_us delay_high_rise_us delay_high_fall_us delay_us idd_ua

* RIPPLE
* Four phases of the ripple against the ramp. The shift of each crossing times the
* slope is the decision shift referred to the input.
foreach phase 0 250n 500n 750n
  alter @vrip[pulse] = [ -0.05 0.05 $phase 1n 1n 499n 1u ]
  tran 2n 75u 0 20n
  meas tran rl_up when v(routl)=$&tran1.half rise=1
  meas tran rl_dn when v(routl)=$&tran1.half fall=1 td=$&ramp_peak
  meas tran rh_up when v(routh)=$&tran1.half rise=1
  meas tran rh_dn when v(routh)=$&tran1.half fall=1 td=$&ramp_peak
  let shift = max(max(abs(rl_up-tran1.tl_up), abs(rl_dn-tran1.tl_dn)), max(abs(rh_up-tran1.th_up), abs(rh_dn-tran1.th_dn)))

  * edges beyond the two decisions of each output
  let high_l = v(routl) gt tran1.half
  let high_h = v(routh) gt tran1.half
  let n = length(high_l)
  let flips = abs(high_l[1,n-1] - high_l[0,n-2]) + abs(high_h[1,n-1] - high_h[0,n-2])
  let extra = mean(flips)*(n-1) - 4
end
let ripple_shift_mv = max(max(tran2.shift, tran3.shift), max(tran4.shift, tran5.shift))*slope*1e3
let ripple_extra_edges = max(max(tran2.extra, tran3.extra), max(tran4.extra, tran5.extra))
print ripple_shift_mv ripple_extra_edges
.endc
.end
