* homir_clampref
.subckt homir_clampref CHI CLO VDD VSS

* DIODE CHAIN
* The clamps' levels at three and one quarter of VDD, from taps of their own. The clamp
* pairs' sources ride the supply ripple, and their gate charge is kept off the thresholds'
* high-impedance taps.
* lvt, each in its own well with the body on its source, as in the threshold divider.
* A quarter of that divider's width over length, about 7 nA at tt, since only gates hang here.
XD1 CHI CHI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 cmid cmid CHI CHI sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3 CLO CLO cmid cmid sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4 VSS VSS CLO CLO sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RIPPLE SPLITTERS
* 0.8 pF across each diode, about ten times the clamp gates on a tap, so that supply ripple
* and the power-up step split in quarters where the diodes carry almost nothing (ss_cold)
XC1 VDD CHI sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2 CHI cmid sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3 cmid CLO sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4 CLO VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire load
* the wells of XD2 to XD4 are counted here
CW1 CHI VSS 10f
CW2 cmid VSS 10f
CW3 CLO VSS 10f
.ends homir_clampref
