homir_amp input offset, supply current and input noise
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
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
* the amplifier's own current, without the bias cell
VAMP vdd vdd_amp 0

* BIAS
IB vdd ib 100n
RIB vdd ib 100meg
CIB vdd ib 1p
XBIAS ib nbias pbias vdd 0 homir_bias

* TAPS
EHI hsrc 0 vdd 0 0.75
RHI hsrc vhi 1meg noisy=0
ELO lsrc 0 vdd 0 0.25
RLO lsrc vlo 1meg noisy=0

* INPUTS
* Source resistors are noiseless, so the noise figure is the amplifier's own.
VCM cm 0 {vdd/2}
RINN cm inn 250k noisy=0
CINN inn 0 20p
RINP drive inp 250k noisy=0
CINP inp 0 10n

* SERVO
* holds OUT at VDD/2 through the INP source, out of band for the noise run
BERR err 0 V=v(out)-v(cm)
RSV err hold 1meg noisy=0
CSV hold 0 1
BSP servo 0 V=v(cm)-v(hold)
VAC servo drive dc 0 ac 1

* LOAD
CL out 0 50f

* DUT
XAMP inp inn out vhi vlo nbias pbias vdd_amp 0 homir_amp

.control
set num_threads=1
save out inp inn vamp#branch vsup#branch

op
let offset_mv = 1000*(v(inp)-v(inn))
let supply_ua = 1e6*abs(i(vamp))
let total_ua = 1e6*abs(i(vsup))
let out_v = v(out)
print offset_mv supply_ua total_ua out_v

* gain over the noise band
ac dec 20 0.1 40
let amag = mag(v(out)/(v(inp)-v(inn)))

* output noise referred to the differential input through |A|
* the save list above would leave the noise run empty
delete all
noise v(out) vac dec 20 0.1 40 1
setplot noise1
let input_density = onoise_spectrum/ac1.amag
let input_power = integ(input_density^2)
let noise_uv = 1e6*sqrt(input_power[length(input_power)-1])
print noise_uv

* poly resistors make noise too (output referred, 0.1 to 40 Hz)
setplot noise2
let rz_noise_nv = 1e9*onoise_total_r.xamp.xrz.rbody
let rf_noise_nv = 1e9*onoise_total_r.xamp.xrf.rbody
let out_noise_uv = 1e6*onoise_total
print rz_noise_nv rf_noise_nv out_noise_uv
.endc
.end
