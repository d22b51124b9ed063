homir_amp input offset at 27, -40 and 105 C in one mismatch sample
.include spice/homir_bias.spice
.include spice/homir_pair.spice
.include spice/homir_amp.spice

* OPTIONS
* The default gmin of 1e-12 S across every junction leaks pA into the miller and mirror
* nodes, which carry 0.5 nA, and shows up as a false offset.
.option gmin=1e-15

* PARAMETERS
.param vdd=1.8 vdd_lo=1.62 vdd_hi=1.98
.csparam supply_lo={vdd_lo}
.csparam supply_hi={vdd_hi}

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
VCM cm 0 {vdd/2}
RINN cm inn 250k
CINN inn 0 20p
RINP drive inp 250k
CINP inp 0 10n

* SERVO
* holds OUT at VDD/2 through the INP source, so the offset is the input difference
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
save inp inn out xamp.tail

* TEMPERATURES
* The draws are made once when the netlist is read, so the three operating points below
* see the same devices. The tail's voltage is printed to show that each temperature is in effect.
option temp=27
op
let offset_mv = 1000*(v(inp)-v(inn))
let tail_v = v(xamp.tail)
set offset_room = $&offset_mv
set tail_room = $&tail_v
option temp=-40
op
let offset_cold_mv = 1000*(v(inp)-v(inn))
let tail_cold_v = v(xamp.tail)
set offset_cold = $&offset_cold_mv
set tail_cold = $&tail_cold_v
option temp=105
op
let offset_hot_mv = 1000*(v(inp)-v(inn))
let tail_hot_v = v(xamp.tail)

let offset_mv = $offset_room
let offset_cold_mv = $offset_cold
let drift_cold_mv = abs(offset_cold_mv - offset_mv)
let drift_hot_mv = abs(offset_hot_mv - offset_mv)
let offset_drift_mv = max(drift_cold_mv, drift_hot_mv)
let tail_v = $tail_room
let tail_cold_v = $tail_cold
print offset_mv offset_cold_mv offset_hot_mv drift_cold_mv drift_hot_mv offset_drift_mv
print tail_v tail_cold_v tail_hot_v

* SUPPLY ENDS
* offset at 27 C against VDD, which two-point trim at 1.8 V leaves as a gain error
alterparam vdd=$&supply_lo
reset
option temp=27
op
let offset_vdd_lo_mv = 1000*(v(inp)-v(inn))
set offset_low = $&offset_vdd_lo_mv
alterparam vdd=$&supply_hi
reset
option temp=27
op
let offset_vdd_hi_mv = 1000*(v(inp)-v(inn))
let offset_vdd_lo_mv = $offset_low
print offset_vdd_lo_mv offset_vdd_hi_mv
.endc
.end
