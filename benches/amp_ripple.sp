homir_amp output ripple under supply ripple
.include spice/homir_bias.spice
.include spice/homir_pair.spice
.include spice/homir_amp.spice

* OPTIONS
* The default gmin of 1e-12 S across every junction leaks pA into the miller and mirror
* nodes, which carry 0.5 nA, and shows up as a false offset that moves with the supply.
.option gmin=1e-15

* PARAMETERS
.param vdd=1.8

* SUPPLY
* 100 mV peak to peak, 1 MHz square with 1 ns edges
VSUP vsup 0 {vdd}
* the second source steps away with the first edge, so the operating point sits at the mean
VRIP vrip vsup dc 0 pulse(-0.05 0.05 0 1n 1n 499n 1u)
VMEAN vmean vrip dc 0 pulse(0.05 0 0 1n 1n 1 2)
RSUP vmean vdd 1

* BIAS
IB vdd ib 100n
RIB vdd ib 100meg
CIB vdd ib 1p
XBIAS ib nbias pbias vdd 0 homir_bias

* TAPS
* divider ratios behind the tap filters
EHI hsrc 0 vdd 0 0.75
RHI hsrc vhi 1meg
CHI vhi 0 10p
ELO lsrc 0 vdd 0 0.25
RLO lsrc vlo 1meg
CLO vlo 0 10p

* INPUTS
* VA from the ratio arms and SNS from R_ref both follow VDD through their filters
ECM cm 0 vdd 0 0.5
RINN cm inn 250k
CINN inn 0 20p
RINP drive inp 250k
CINP inp 0 10n

* SERVO
BERR err 0 V=v(out)-v(cm)
RSV err hold 1meg
CSV hold 0 1
BSP drive 0 V=v(cm)-v(hold)

* LOAD
CL out 0 50f

* DUT
XAMP inp inn out vhi vlo nbias pbias vdd 0 homir_amp

.control
set num_threads=1
save out xamp.stage2 vdd

* the last ten periods, after the first edges have settled
tran 2n 30u
meas tran out_max max v(out) from=20u to=30u
meas tran out_min min v(out) from=20u to=30u
meas tran stage2_max max v(xamp.stage2) from=20u to=30u
meas tran stage2_min min v(xamp.stage2) from=20u to=30u
let ripple_out_uv = 1e6*(out_max-out_min)
let ripple_stage2_mv = 1e3*(stage2_max-stage2_min)
print ripple_out_uv ripple_stage2_mv
.endc
.end
