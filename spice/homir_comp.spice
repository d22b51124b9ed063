* homir_comp
.subckt homir_comp INP INN OUT NBIAS PBIAS VDD VSS

* QUIET RAIL
* The gain node and the output inverter's threshold follow their rail at different rates,
* so the whole comparator runs from VDD through about 200 kOhm and 19 pF, which carry far
* less of the 1 MHz ripple. The rail and the output's high level sit 55 to 90 mV below
* VDD. PBIAS rides on VDD and is left unused.
XRQ VDD vdd_quiet VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCQ1 vdd_quiet VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCQ2 vdd_quiet VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCQ3 vdd_quiet VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCQ4 vdd_quiet VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCQ5 vdd_quiet VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCQ6 vdd_quiet VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* QUIET NFET BIAS
* 2 MOhm and 1.8 pF, a 44 kHz corner, for the ripple that NBIAS carries from the bias
* cell. The gates draw no current.
XRN1 NBIAS nbias_mid VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRN2 nbias_mid nbias_quiet VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCN nbias_quiet VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* QUIET PFET BIAS
* A local diode on the quiet rail. The pfet tail must see its rail's ripple on its gate
* too, or its weakly inverted current swings with it.
* long nfet for about a third of a unit, so the branch costs about 35 nA
XBN pbias_quiet nbias_quiet VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP pbias_quiet pbias_quiet vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAILS
* about 100 nA each, the pfet tail as three copies of its diode
XTN tailn nbias_quiet VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP1 tailp pbias_quiet vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2 tailp pbias_quiet vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP3 tailp pbias_quiet vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NFET PAIR
* weak inversion, wide for gain and 1/f noise
XN1 fold_n INP tailn VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 pull_up INN tailn VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PFET PAIR
* lvt in its own well, so that it still conducts with the inputs at VLO at ss_cold
XP1 fold_p INP tailp tailp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 pull_down INN tailp tailp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLDING MIRRORS
* The INP-side currents are turned around and added to the INN side of the other pair.
* lvt loads keep the nfet pair out of triode with the inputs at 1.5 V, long for gain
XPF1 fold_n fold_n vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPF2 pull_down fold_n vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* With the inputs at 0.45 V at ff_hot the pfet pair has only 50 to 90 mV across it, so
* its drains must sit at one level. XNF1 carries half the current of XND, and at the
* narrowest width its Vgs comes within 10 mV of XND's, where at w=1 the 37 mV between
* them gave 9 mV of offset and 1.3 us of delay.
XNF1 fold_p fold_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF2 pull_up fold_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SUMMING DIODES
XPU pull_up pull_up vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND pull_down pull_down VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GAIN NODE
* Each side is copied twice for slew at 10 mV overdrive. The copies are separate
* instances of the diode's own width, because a wider device lands in another model bin.
XPZ1 decide pull_up vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPZ2 decide pull_up vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNZ1 decide pull_down VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNZ2 decide pull_down VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTER
* The pfet is not lvt. At ff_hot the gain node stops about 20 mV short of its rail, where
* an lvt pfet still leaked 140 nA, and its larger crowbar current sagged the quiet rail
* by 200 mV at each decision at tt.
XPO OUT decide vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNO OUT decide VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
CW1 tailn VSS 3f
CW2 tailp VSS 3f
CW3 fold_n VSS 3f
CW4 fold_p VSS 3f
CW5 pull_up VSS 3f
CW6 pull_down VSS 3f
CW7 decide VSS 3f
CW8 OUT VSS 5f
CW9 vdd_quiet VSS 5f
CW10 pbias_quiet VSS 3f
CW11 nbias_quiet VSS 3f
CW12 nbias_mid VSS 3f
.ends homir_comp
