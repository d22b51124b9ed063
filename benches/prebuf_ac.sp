homir_prebuf loop gain with the loop broken at FB
.include spice/homir_bias.spice
.include spice/homir_switch.spice
.include spice/homir_prebuf.spice

* PARAMETERS
* The loop is opened at the buffer's sense input FB, a gate input, so the break loads
* nothing. The gate is closed, as during the pulse, or open, as for the rest of the period.
.param vdd=1.8
.param rsen=50k csw=3p
.param boosted=0 closed=1

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* BIAS
IB vdd ib 100n
RIB vdd ib 100meg
CIB vdd ib 1p
XBIAS ib nbias pbias vdd 0 homir_bias

* BOARD
* SNS is held at mid-supply through 1 kOhm, as the readout's loop holds it, and the
* 10 nF grounds it for AC. The thermistor loads the buffer's output.
VSNS sns_src 0 {vdd/2}
RSNS sns_src sns 1k
CL sns 0 10n
RSEN sns sw {rsen}
CSW sw 0 {csw}

* GATE PHASES
* static levels through 10 kOhm, as the driver would hold them
VPH ph_src 0 0
RPH ph_src ph 10k
VPHB phb_src 0 {vdd}
RPHB phb_src phb 10k
VPRE pre_src 0 {closed*vdd}
RPRE pre_src pre 10k
VPREB preb_src 0 {(1-closed)*vdd}
RPREB preb_src preb 10k

* LOOP BREAK
LBRK vpre fb 1g
CBRK fb inject 1
VAC inject 0 dc 0 ac 1

* DUT
XSW sw ph phb pre preb vpre vdd 0 homir_switch
XBUF sns vpre fb pre nbias vdd 0 homir_prebuf

* BOOST
* The boost follows PRE, and outlasts it by about 0.1 us after the gate opens. The
* bench holds the boost's timing node through 100 Ohm, so that every case of gate and
* boost has an operating point.
VBOOST boost_src 0 {boosted*vdd}
RBOOST boost_src xbuf.hold 100

.control
set num_threads=1
save vpre fb

* Phase margin at the first crossing of unity, over the load and bias cases.
set worst = 360
foreach gate 1 0
  alterparam closed=$gate
  foreach state 0 1
    alterparam boosted=$state
    foreach r 50k 400k
      alterparam rsen=$r
      foreach c 3p 15p
        alterparam csw=$c
        reset
        ac dec 40 1 10g
        let gain = -v(vpre)/v(fb)
        let magnitude = mag(gain)
        let phase = 180/pi*cph(gain)
        meas ac f_cross when magnitude=1 fall=1
        meas ac phase_cross find phase at=f_cross
        let margin = 180 + phase_cross
        echo "gate $gate boost $state rsen $r csw $c: crossing $&f_cross Hz, margin $&margin deg"
        if margin < $worst
          set worst = $&margin
        end
      end
    end
  end
end
let phase_margin_deg = $worst
print phase_margin_deg
.endc
.end
