homir_divider tap shift under supply ripple
.include spice/homir_divider.spice

* PARAMETERS
.param vdd=1.8
.param tstop=20m
.param window=1m

* SUPPLIES
* The ripple starts at its mean, so both dividers start from the same operating point.
VCLEAN clean_src 0 {vdd}
RCLEAN clean_src vdd_clean 1
VSUP rip_base 0 {vdd}
VRIP rip_src rip_base PWL(0 0 1n 0.05 500n 0.05 501n -0.05 1000n -0.05 1001n 0.05) r=1n
RRIP rip_src vdd_rip 1

* DUT
XCLEAN hi_clean lo_clean vdd_clean 0 homir_divider
XRIP hi_rip lo_rip vdd_rip 0 homir_divider

* LOADS
* the gates of three comparators and the amplifier clamp on each tap
CHC hi_clean 0 20f
CLC lo_clean 0 20f
CHR hi_rip 0 20f
CLR lo_rip 0 20f

.csparam tstop={tstop}
.csparam tfrom={tstop-window}
.csparam tlast={tstop-10u}

.control
set num_threads=1
save v(hi_clean) v(lo_clean) v(hi_rip) v(lo_rip)
tran 5n $&tstop 0 50n
meas tran hi_clean_mean avg v(hi_clean) from=$&tfrom to=$&tstop
meas tran lo_clean_mean avg v(lo_clean) from=$&tfrom to=$&tstop
meas tran hi_rip_mean avg v(hi_rip) from=$&tfrom to=$&tstop
meas tran lo_rip_mean avg v(lo_rip) from=$&tfrom to=$&tstop
meas tran hi_rip_pp pp v(hi_rip) from=$&tlast to=$&tstop
meas tran lo_rip_pp pp v(lo_rip) from=$&tlast to=$&tstop
let hi_shift_mv = (hi_rip_mean-hi_clean_mean)*1e3
let lo_shift_mv = (lo_rip_mean-lo_clean_mean)*1e3
let tap_shift_mv = max(abs(hi_shift_mv), abs(lo_shift_mv))
let vhi = hi_clean_mean
let vlo = lo_clean_mean
let tap_ripple_mv = max(hi_rip_pp, lo_rip_pp)*1e3
print vhi vlo hi_shift_mv lo_shift_mv tap_shift_mv tap_ripple_mv
.endc
.end
