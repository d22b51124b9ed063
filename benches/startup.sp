* homir start-up from a supply ramp at 50 kOhm: the run and its checks
* benches/startup.py puts the kit, the cells (their fingers merged as in the
* settled-loop runs), the top and the board in front of this text, with the board's
* supply and bias current rising from zero in 10 us.
* RUN
* The run stops at the first check, from 8 ms on and every millisecond, at which the
* last ten periods read a duty ratio within 5 % of one, half the row's 10 % window,
* and nearer one than the ten before them, so the loop is still closing on it; and at
* 20 ms at the latest. At 50 kOhm the board's 10 nF on SNS sets the last approach,
* about 2.5 ms, and the ratio came down from 1.28 near 10 ms to 1.05 at 14 ms.
* startup.py then reads the duty from the whole waveform, so the check only decides
* where the run ends.
* The tolerances and the KLU solver are those of the settled-loop runs (homir/loop.py):
* a truncation tolerance of 2 and a charge tolerance of 1e-15 C keep the triangle's
* latch from answering early or ringing into a runt on TRI, as it did once at 29 ms
* with the kit's defaults.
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
    if abs(ratio_last - 1) < margin
      if abs(ratio_last - 1) < abs(ratio_before - 1)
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
