homir_arms ratio error against half the supply
.include spice/homir_arms.spice

* PARAMETERS
.param vdd=1.8

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* DUT
XARMS va vdd 0 homir_arms

* LOAD
* the filter capacitor and the amplifier gate leave VA unloaded at DC
CVA va 0 20p

.control
set num_threads=1
op
let ratio_error_pct = (v(va)/(v(vdd)/2) - 1)*100
print ratio_error_pct
.endc
.end
