homir_pair current balance with equal gates
.include spice/homir_pair.spice

* PARAMETERS
.param vdd=1.8

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* TAIL
* 30 nA from the supply, with 1 GOhm and 1 pF across it for the tail device
ITAIL vdd tail 30n
RTAIL vdd tail 1g
CTAIL vdd tail 1p

* INPUTS
* both gates at mid-supply through the bridge's source resistance
VINP inp_src 0 {vdd/2}
VINN inn_src 0 {vdd/2}
RINP inp_src inp 250k
RINN inn_src inn 250k

* LOADS
* each drain held near the 0.3 V of its dividing load
VDP dp 0 0.3
VDN dn 0 0.3

* DUT
* the well sits on the tail, as in the amplifier
XPAIR inp inn dp dn tail tail 0 homir_pair

.control
set num_threads=1
op
let i_dp = i(vdp)
let i_dn = i(vdn)
let i_side_na = (i_dp + i_dn)/2*1e9
let balance_pct = (i_dp - i_dn)/((i_dp + i_dn)/2)*100

* transconductance over current from a small step on INN
let vinn_step = v(inn_src) + 1e-3
alter vinn dc = vinn_step
op
let i_dp_step = i(vdp)
let i_dn_step = i(vdn)
let balance_step_pct = (i_dp_step - i_dn_step)/((i_dp_step + i_dn_step)/2)*100
let gm_over_i = (balance_step_pct - op1.balance_pct)/100/1e-3
let offset_mv = op1.balance_pct/100/gm_over_i*1e3
let balance_pct = op1.balance_pct
let i_side_na = op1.i_side_na
print i_side_na balance_pct gm_over_i offset_mv
.endc
.end
