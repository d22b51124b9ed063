homir_amp operating point at the ripple trough
.include spice/homir_bias.spice
.include spice/homir_pair.spice
.include spice/homir_amp.spice

* OPTIONS
* The default gmin of 1e-12 S across every junction leaks pA into the miller and mirror
* nodes, which carry 0.5 nA, and shows up as a false offset that moves with the supply.
.option gmin=1e-15

* PARAMETERS
* The inputs stay at half the lowest supply, because SNS and VA are filtered and do not
* follow the trough of the supply ripple.
.param vdd=1.8 vdd_lo=1.62
.param vin={vdd_lo/2}
.csparam trough={vdd_lo-0.05}

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* BIAS
IB vdd ib 100n
RIB vdd ib 100meg
CIB vdd ib 1p
XBIAS ib nbias pbias vdd 0 homir_bias

* TAPS
EHI hsrc 0 vdd 0 0.75
RHI hsrc vhi 1meg
ELO lsrc 0 vdd 0 0.25
RLO lsrc vlo 1meg

* INPUTS
VCM cm 0 {vin}
RINN cm inn 250k
CINN inn 0 20p
RINP drive inp 250k
CINP inp 0 10n

* SERVO
* holds OUT at VDD/2 through the INP source
EMID mid 0 vdd 0 0.5
BERR err 0 V=v(out)-v(mid)
RSV err hold 1meg
CSV hold 0 1
BSP drive 0 V=v(cm)-v(hold)

* LOAD
CL out 0 50f

* DUT
XAMP inp inn out vhi vlo nbias pbias vdd 0 homir_amp

.control
set num_threads=1
save out inp inn xamp.tail @m.xamp.xmt.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmp0.msky130_fd_pr__pfet_01v8[id]

* ripple trough
alterparam vdd=$&trough
reset
op
let tail_vds_mv = 1000*abs(v(vdd)-v(xamp.tail))
let pair_low = abs(@m.xamp.xmt.msky130_fd_pr__pfet_01v8[id])
let ratio_low = pair_low/abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[id])
let supply_low_v = v(vdd)
print supply_low_v tail_vds_mv

* 1.8 V
alterparam vdd=1.8
reset
op
let pair_nom = abs(@m.xamp.xmt.msky130_fd_pr__pfet_01v8[id])
let pair_current_na = 1e9*pair_nom
let pair_current_change_pct = 100*abs(op1.pair_low/pair_nom-1)
print pair_current_na pair_current_change_pct

* the same against the PBIAS reference, which moves with VDD on its own
let ratio_nom = pair_nom/abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[id])
let tail_ratio_change_pct = 100*abs(op1.ratio_low/ratio_nom-1)
print tail_ratio_change_pct
.endc
.end
