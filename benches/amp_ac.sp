homir_amp open-loop AC response at balance
.include spice/homir_bias.spice
.include spice/homir_pair.spice
.include spice/homir_amp.spice

* OPTIONS
* The default gmin of 1e-12 S across every junction leaks pA into the miller and mirror
* nodes, which carry 0.5 nA, and shows up as a false offset that moves with the supply.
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
* stand-ins for the divider, seen through the tap filter's 1 MOhm
EHI hsrc 0 vdd 0 0.75
RHI hsrc vhi 1meg
ELO lsrc 0 vdd 0 0.25
RLO lsrc vlo 1meg

* INPUTS
* VA as the ratio arms' Thevenin source, SNS as the board's R_ref || R_sen and C_L
VCM cm 0 {vdd/2}
RINN cm inn 250k
CINN inn 0 20p
RINP drive inp 250k
CINP inp 0 10n

* SERVO
* Holds OUT near VDD/2 through the INP source. Its pole at 1.6e-7 Hz keeps its loop gain
* far below one across the sweep, and A is taken from the node voltages anyway.
BERR err 0 V=v(out)-v(cm)
RSV err hold 1meg
CSV hold 0 1
BSP servo 0 V=v(cm)-v(hold)
VAC servo drive dc 0 ac 1

* LOAD
* PWM comparator's gates
CL out 0 50f

* DUT
XAMP inp inn out vhi vlo nbias pbias vdd 0 homir_amp

.control
set num_threads=1
save out inp inn

* DC gain, far below the dominant pole
ac lin 1 1e-7 1e-7
let a0 = mag(v(out)/(v(inp)-v(inn)))
let a0_db = db(a0)
print a0_db

* A(s) = v(out)/(v(inp) - v(inn))
ac dec 20 0.01 100k
let a = v(out)/(v(inp)-v(inn))
let amag = mag(a)
let aph = 180/pi*cph(a)
meas ac f_unity_hz when amag=1
let omega_u = 2*pi*f_unity_hz
meas ac phase_240_deg find aph at=38.197
meas ac phase_unity_deg find aph at=f_unity_hz
print omega_u
wrdata amp_ac.dat a

* the ends of the supply range
alterparam vdd=$&supply_lo
reset
ac dec 20 0.01 100k
let a = v(out)/(v(inp)-v(inn))
let amag = mag(a)
meas ac f_unity_lo when amag=1
let omega_u_lo = 2*pi*f_unity_lo
print omega_u_lo
wrdata amp_ac_lo.dat a
alterparam vdd=$&supply_hi
reset
ac dec 20 0.01 100k
let a = v(out)/(v(inp)-v(inn))
let amag = mag(a)
meas ac f_unity_hi when amag=1
let omega_u_hi = 2*pi*f_unity_hi
print omega_u_hi
wrdata amp_ac_hi.dat a
.endc
.end
