* homir start-up from a supply ramp at 50 kOhm
.include spice/homir_bias.spice
.include spice/homir_arms.spice
.include spice/homir_vafilter.spice
.include spice/homir_switch.spice
.include spice/homir_driver.spice
.include spice/homir_prebuf.spice
.include spice/homir_pair.spice
.include spice/homir_comp.spice
.include spice/homir_divider.spice
.include spice/homir_amp.spice
.include spice/homir_twg.spice
.include spice/homir.spice
.param vdd=1.8

* BOARD
VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 1
XDUT sns sw ibias pwm tri vdd 0 homir
RREF vdd sns 500k
CL sns 0 10n
RSEN sns sw 50k
CSNS sns 0 3p
CSW sw 0 3p
IB vdd ibias PWL(0 0 10u 100n)
RIB vdd ibias 100meg
CIB vdd ibias 1p
CPWM pwm 0 20f
CTRI tri 0 20f

* RUN
* The last 6 ms hold the periods that are measured and the twenty before them. At
* 50 kOhm the duty came within 10 % of its end value from about 10 ms and within 1 %
* from about 24 ms, so a 20 ms run shows conversion well inside the row's window.
* The tolerances are those of the settled-loop runs (homir/loop.py): a truncation
* tolerance of 2 and a charge tolerance of 1e-15 C keep the triangle's latch from
* answering early or ringing into a runt on TRI, as it did once at 29 ms with the
* kit's defaults.
.option chgtol=1e-15 trtol=2
.tran 0.25u 20m 14m 0.5u
.save v(xdut.ph) v(tri)
.control
set num_threads=1
run
* steps at the turns come within ten digits of each other
set numdgt=15
wrdata startup.dat v(xdut.ph) v(tri)
.endc
.end
