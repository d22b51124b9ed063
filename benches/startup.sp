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
.param rref=500k rsen=50k

* BOARD
VSUP vsup 0 PWL(0 0 10u {vdd})
RSUP vsup vdd 1
XDUT sns sw ibias pwm tri vdd 0 homir
RREF vdd sns {rref}
CL sns 0 10n
RSEN sns sw {rsen}
CSNS sns 0 3p
CSW sw 0 3p
IB vdd ibias PWL(0 0 10u 100n)
RIB vdd ibias 100meg
CIB vdd ibias 1p
CPWM pwm 0 20f
CTRI tri 0 20f

* RUN
* The run stops at the first check, from 8 ms on and every millisecond, at which the
* last ten periods and the ten before them both read a duty ratio within 5 % of one,
* well inside the row's 10 % window, and at 20 ms at the latest. At 50 kOhm the duty
* came within 10 % of its end value from about 10 ms. startup.py then reads the duty
* from the whole waveform, so the check only decides where the run ends.
* The tolerances and the KLU solver are those of the settled-loop runs (homir/loop.py): a truncation
* tolerance of 2 and a charge tolerance of 1e-15 C keep the triangle's latch from
* answering early or ringing into a runt on TRI, as it did once at 29 ms with the
* kit's defaults.
.option chgtol=1e-15 trtol=2 klu
.tran 0.25u 20m 0 0.5u
.save v(xdut.ph) v(tri)
.param check_first=8m check_step=1m margin=0.05
.csparam vdd={vdd}
.csparam check_first={check_first}
.csparam check_step={check_step}
.csparam margin={margin}
.csparam ratio={rref/rsen}
.control
set num_threads=1
let half = vdd/2
let check = check_first
stop when time > $&check
run
let checks = 1
repeat 12
  let high = v(tri) gt half
  let n = length(high)
  let edges = high[0,n-2] gt high[1,n-1]
  let falls = mean(edges)*length(edges)
  if falls > 21
    let k0 = falls - 20
    let k1 = falls - 10
    meas tran t0 when v(tri)=half fall=$&k0
    meas tran t1 when v(tri)=half fall=$&k1
    meas tran t2 when v(tri)=half fall=$&falls
    let gate = v(xdut.ph) gt half
    meas tran on_before integ gate from=$&t0 to=$&t1
    meas tran on_last integ gate from=$&t1 to=$&t2
    let ratio_before = on_before/(t1 - t0)*ratio
    let ratio_last = on_last/(t2 - t1)*ratio
    echo "check at $&check s: duty ratio $&ratio_before then $&ratio_last"
    if abs(ratio_before - 1) < margin
      if abs(ratio_last - 1) < margin
        break
      end
    end
  end
  let check = check + check_step
  let checks = checks + 1
  delete all
  stop when time > $&check
  resume
end
let run_ms = time[length(time)-1]*1e3
print run_ms checks
* steps at the turns come within ten digits of each other
set numdgt=15
wrdata startup.dat v(xdut.ph) v(tri)
.endc
.end
