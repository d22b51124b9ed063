* homir_pair
.subckt homir_pair INP INN DP DN TAIL BODY VSS

* INPUT PAIR
* weak inversion at 15 nA, 840 um2 each for offset and 1/f noise
XM1 DP INP TAIL BODY sky130_fd_pr__pfet_01v8_lvt w=60 l=14 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2 DN INN TAIL BODY sky130_fd_pr__pfet_01v8_lvt w=60 l=14 ad=17.4 as=17.4 pd=120.58 ps=120.58

* DUMMIES
* ends of the ABBA row, one finger each, shorted to the well
XMD1 BODY BODY BODY BODY sky130_fd_pr__pfet_01v8_lvt w=30 l=14 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMD2 BODY BODY BODY BODY sky130_fd_pr__pfet_01v8_lvt w=30 l=14 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends homir_pair
