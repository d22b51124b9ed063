* homir_amp
.subckt homir_amp INP INN OUT CHI CLO NBIAS PBIAS VDD VSS

* INPUT PAIR
* 30 nA, the PBIAS unit at a third of its width over length
XMT tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=13 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPAIR INP INN dp dn tail tail VSS homir_pair

* DIVIDING LOADS
* 37 units of about 0.4 nA, weak inversion so the offset they add does not drift
XMLP dp dp VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 m=37 mult=37 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLN dn dn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 m=37 mult=37 ad=1.45 as=1.45 pd=10.58 ps=10.58
* One unit each, 400 um2 for matching and 1/f noise. The cascodes give both units the same
* drain voltage, although the mirror node sits far above the miller node.
XMDP1 mirror cascode mirror_n1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDP2 mirror_n1 dp mirror_n2 VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDP3 mirror_n2 dp VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDN1 miller cascode miller_n1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDN2 miller_n1 dn miller_n2 VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDN3 miller_n2 dn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode bias, about 14 nA at some 200 times the cascodes' current density, so the units
* keep 120 to 180 mV
XMCB1 cascode PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB2 cascode cascode VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1:1 at 0.43 nA, 400 um2 each for matching. The short top device of each stack holds
* the lower two in saturation, as a cascode without a bias line.
XMPM1 mirror mirror mirror_p1 VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPM2 mirror_p1 mirror mirror_p2 VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPM3 mirror_p2 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPX1 miller mirror miller_p1 VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPX2 miller_p1 mirror miller_p2 VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPX3 miller_p2 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LEAKAGE BALANCE
* The mirror node carries a copy of every junction and off device on the miller node, so their
* leakage cancels through the 1:1 mirror instead of nulling an input offset.
XMKN mirror VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKP mirror VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SECOND STAGE
* Referred to VSS like the miller node, so supply ripple at 1 MHz leaves its gate-source
* voltage alone instead of being rectified by the exponential into an output shift.
* weak inversion at 100 nA, 360 um2 for 1/f noise
XM2 stage2 miller VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
* A 9 MOhm poly load sets about 100 nA at mid-range. A mirror from the bias cell would bring
* its 1/f noise straight to the output, where the gain is lowest.
XRL1 VDD load1 VSS sky130_fd_pr__res_high_po w=0.35 l=970
XRL2 load1 load2 VSS sky130_fd_pr__res_high_po w=0.35 l=970
XRL3 load2 load3 VSS sky130_fd_pr__res_high_po w=0.35 l=970
XRL4 load3 load4 VSS sky130_fd_pr__res_high_po w=0.35 l=970
XRL5 load4 load5 VSS sky130_fd_pr__res_high_po w=0.35 l=970
XRL6 load5 load6 VSS sky130_fd_pr__res_high_po w=0.35 l=970
XRL7 load6 load7 VSS sky130_fd_pr__res_high_po w=0.35 l=970
XRL8 load7 load8 VSS sky130_fd_pr__res_high_po w=0.35 l=970
XRL9 load8 load9 VSS sky130_fd_pr__res_high_po w=0.35 l=970
XRL10 load9 stage2 VSS sky130_fd_pr__res_high_po w=0.35 l=970

* MILLER CAPACITOR
* about 600 kOhm, above 1/gm2 at every corner, so the zero stays in the left half plane
XRZ miller zero VSS sky130_fd_pr__res_high_po w=0.35 l=650
* 200 pF, bottom plate on the driven node
XCC zero stage2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110 mult=110

* BOOST
* copy of the DN current for the two detectors
XMB1 copy dn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 copy copy VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the miller node down while I(dn) > 4 I(dp), about 50 mV of input
XMB3 boost_dn copy VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 boost_dn dp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 boost_dn boost_dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB6 miller boost_dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pulls it up while I(dp) > 4 I(dn)
XMB7 boost_up dp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB8 boost_up copy VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB9 boost_up boost_up VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB10 miller boost_up VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CLAMPS
* Each pair feeds a boost detector, so it reaches the miller node only after it has
* overcome that detector's own bias. The level device is 160 times wider over length
* than the clamp device. With 16 times, the low clamp leaked into its detector at 105 C
* from inside the triangle and moved the offset at D = 0.1 by 0.3 mV.
XMCH1 boost_up stage2 clamp_hi VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCH2 VDD CHI clamp_hi VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 40 nA, the NBIAS unit at a third of its width over length
XMCH3 clamp_hi NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL1 boost_dn stage2 clamp_lo VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCL2 VSS CLO clamp_lo VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 30 nA
XMCL3 clamp_lo PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=13 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT FILTER
* about 1 MOhm and 11 pF, returned to VSS like the triangle
XRF stage2 OUT VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCF OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 mult=6

* wire load
CW1 tail VSS 5f
CW2 dp VSS 10f
CW3 dn VSS 10f
CW4 miller VSS 10f
CW5 mirror VSS 5f
CW6 cascode VSS 3f
CW7 mirror_n1 VSS 2f
CW8 mirror_n2 VSS 2f
CW9 miller_n1 VSS 2f
CW10 miller_n2 VSS 2f
CW11 mirror_p1 VSS 2f
CW12 mirror_p2 VSS 2f
CW13 miller_p1 VSS 2f
CW14 miller_p2 VSS 2f
CW15 stage2 VSS 10f
CW16 zero VSS 5f
CW17 copy VSS 3f
CW18 boost_dn VSS 3f
CW19 boost_up VSS 3f
CW20 clamp_hi VSS 3f
CW21 clamp_lo VSS 3f
CW22 OUT VSS 5f
* m3 bottom plate of XCC over field
CW23 stage2 VSS 1.2p
.ends homir_amp
