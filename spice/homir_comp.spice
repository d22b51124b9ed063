* homir_comp
.subckt homir_comp INP INN OUT NBIAS PBIAS VDD VSS

* TAILS
* one 100 nA unit each
XTN tailn NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP tailp PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
XPF1 fold_n fold_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPF2 pull_down fold_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNF1 fold_p fold_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNF2 pull_up fold_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SUMMING DIODES
XPU pull_up pull_up VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND pull_down pull_down VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GAIN NODE
* Each side is copied twice for slew at 10 mV overdrive. The copies are separate
* instances of the diode's own width, because a wider device lands in another model bin.
XPZ1 decide pull_up VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPZ2 decide pull_up VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNZ1 decide pull_down VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNZ2 decide pull_down VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTER
* long channel limits the crowbar current while the gain node slews
XPO OUT decide VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
.ends homir_comp
