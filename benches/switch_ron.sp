homir_switch on-resistance at mid-scale and its drift from 27 C
.include spice/homir_switch.spice

* PARAMETERS
.param vdd=1.8
.param vsw=0.1

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* PHASES
* as in the readout's on-time: switch closed, precharge gate open
VPH ph_src 0 {vdd}
VPHB phb_src 0 0
VPRE_PHASE pre_src 0 0
VPREB preb_src 0 {vdd}
RPH ph_src ph 1k
RPHB phb_src phb 1k
RPRE pre_src pre 1k
RPREB preb_src preb 1k

* BUFFER
* the SNS buffer near mid-supply, with its output resistance
VBUF buf 0 {vdd/2}
RBUF buf vpre 500

* SENSOR SIDE
* SW held near 0.1 V through 1 Ohm
VSW sw_src 0 {vsw}
RSW sw_src sw 1

* DUT
XSW sw ph phb pre preb vpre vdd 0 homir_switch

.control
set num_threads=1
op
let r_corner = v(sw)/((v(sw_src) - v(sw))/1)

* same corner at 27 C
option temp=27
op
let r_on_ohm = op1.r_corner
let r_27_ohm = v(sw)/((v(sw_src) - v(sw))/1)
let r_on_drift_ohm = abs(r_on_ohm - r_27_ohm)
let vsw_v = v(sw)
print r_on_ohm r_27_ohm r_on_drift_ohm vsw_v
.endc
.end
