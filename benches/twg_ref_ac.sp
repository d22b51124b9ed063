homir_twg current-reference loop gain and phase margin
.include spice/homir_bias.spice
.include spice/homir_comp.spice
.include spice/homir_divider.spice
.include spice/homir_twg.spice

* PARAMETERS
.param vdd=1.8

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* BIAS
IB vdd ib 100n
RIB vdd ib 100meg
CIB vdd ib 1p
XBIAS ib nbias pbias vdd 0 homir_bias

* TAPS
XDIV vhi vlo vdd 0 homir_divider

* WHOLE GENERATOR
* Only for the check that the copy below reproduces its reference. It is powered up after
* the AC sweep, because the operating point of the whole generator does not converge.
VTWG vdd_twg 0 PWL(0 0 1m 0 1.01m {vdd})
XTWG vhi vlo triv tri nbias pbias vdd_twg 0 homir_twg
CTRI tri 0 20f

* REFERENCE COPY
* The subcircuit does not bring its loop out, so its reference is repeated here device for
* device, with the same names, and broken between the OTA output and the follower's gate.
* Any change to the reference in homir_twg must be made here too.
XOT ota_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOA ota_a sense ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOB ota_b vlo ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XONA ota_a ota_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONB ota_b ota_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONC ota_c ota_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPC ota_c ota_c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPO ref_gate ota_c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONO ref_gate ota_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCC ref_gate 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMF ref_d follower_gate sense 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 sense ref_r1 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XR2 ref_r1 ref_r2 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XR3 ref_r2 ref_r3 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XR4 ref_r3 ref_r4 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XR5 ref_r4 0 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XPR ref_d ref_d pr_src vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPUP mirror_up ref_d up_src vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPDN dn_ref ref_d pdn_src vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNDN dn_ref dn_ref ndn_src 0 sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPR1 vdd pr_mid 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XRPR2 pr_mid pr_src 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XRUP1 up_top up_mid 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XRUP2 up_mid up_src 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XRPD1 vdd pdn_mid 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XRPD2 pdn_mid pdn_src 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XRND1 ndn_src ndn_mid 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XRND2 ndn_mid 0 0 sky130_fd_pr__res_high_po w=0.35 l=1000
XSUP up_top 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
VUP mirror_up 0 {vdd/2}
CW1 ota_tail 0 3f
CW2 ota_a 0 3f
CW3 ota_b 0 3f
CW4 ota_c 0 3f
CW5 ref_gate 0 3f
CW6 sense 0 3f
CW7 ref_d 0 3f
CW8 dn_ref 0 3f
CW9 up_top 0 3f
CW22 pr_src 0 3f
CW23 up_src 0 3f
CW24 pdn_src 0 3f
CW25 ndn_src 0 3f

* LOOP BREAK
* The inductor closes the loop at DC and opens it for the sweep. The follower's gate is a
* few fF against the OTA's 0.5 pF, so the break loads neither side.
LBRK ref_gate follower_gate 1e9
CINJ inject follower_gate 1
VINJ inject 0 dc 0 ac 1

.control
set num_threads=1
save ref_gate follower_gate sense xtwg.ref_gate xtwg.sense

ac dec 40 10 1e9
let loop = -v(ref_gate)/v(follower_gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=f_unity
let phase_margin_deg = 180 + phase_unity
let unity_khz = f_unity/1e3
print dc_gain_db unity_khz phase_margin_deg

* COPY CHECK
* The copy keeps its operating point, held by CINJ, while the generator comes up for 100 us.
tran 0.2u 1.1m 1m
meas tran gate_copy avg v(follower_gate) from=1.06m to=1.1m
meas tran gate_cell avg v(xtwg.ref_gate) from=1.06m to=1.1m
meas tran sense_copy avg v(sense) from=1.06m to=1.1m
meas tran sense_cell avg v(xtwg.sense) from=1.06m to=1.1m
let copy_gate_error_mv = 1000*abs(gate_copy - gate_cell)
let copy_sense_error_mv = 1000*abs(sense_copy - sense_cell)
print sense_cell copy_gate_error_mv copy_sense_error_mv
.endc
.end
