homir_twg frequency at both ends of the supply range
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
.param vdd_lo=1.62 vdd_hi=1.98
.param tstop=2.6m tsettle=1m
.csparam vdd_lo={vdd_lo}
.csparam vdd_hi={vdd_hi}
.csparam tstop={tstop}
.csparam tsettle={tsettle}

* LOW SUPPLY
VSUPL vsupl 0 PWL(0 0 10u {vdd_lo})
RSUPL vsupl vddl 1
IBL vddl ibl 100n
RIBL vddl ibl 100meg
CIBL vddl ibl 1p
XBIASL ibl nbiasl pbiasl vddl 0 homir_bias
XDIVL vhil vlol vddl 0 homir_divider
XTWGL vhil vlol trivl tril nbiasl pbiasl vddl 0 homir_twg
CTRIL tril 0 20f
VCTRLL ctrl_srcl 0 {vdd_lo/2}
RCTRLL ctrl_srcl ctrll 1meg
XPWML ctrll trivl pwml nbiasl pbiasl vddl 0 homir_comp
CPWML pwml 0 20f

* HIGH SUPPLY
VSUPH vsuph 0 PWL(0 0 10u {vdd_hi})
RSUPH vsuph vddh 1
IBH vddh ibh 100n
RIBH vddh ibh 100meg
CIBH vddh ibh 1p
XBIASH ibh nbiash pbiash vddh 0 homir_bias
XDIVH vhih vloh vddh 0 homir_divider
XTWGH vhih vloh trivh trih nbiash pbiash vddh 0 homir_twg
CTRIH trih 0 20f
VCTRLH ctrl_srch 0 {vdd_hi/2}
RCTRLH ctrl_srch ctrlh 1meg
XPWMH ctrlh trivh pwmh nbiash pbiash vddh 0 homir_comp
CPWMH pwmh 0 20f

.control
set num_threads=1
save v(tril) v(trih)
tran 0.1u $&tstop 0 0.2u

* FREQUENCY
* four whole periods from the first top turn after the start-up has settled
let half_lo = vdd_lo/2
meas tran t1_lo when v(tril)=$&half_lo fall=1 td=$&tsettle
meas tran t2_lo when v(tril)=$&half_lo fall=5 td=$&tsettle
let f_lo_hz = 4/(t2_lo - t1_lo)
let half_hi = vdd_hi/2
meas tran t1_hi when v(trih)=$&half_hi fall=1 td=$&tsettle
meas tran t2_hi when v(trih)=$&half_hi fall=5 td=$&tsettle
let f_hi_hz = 4/(t2_hi - t1_hi)

let f_change_pct = abs(f_hi_hz - f_lo_hz)/(f_hi_hz + f_lo_hz)*200
print f_lo_hz f_hi_hz f_change_pct
.endc
.end
