* homir_bias
.subckt homir_bias IBIAS NBIAS PBIAS VDD VSS

* NBIAS reference
* long channel, the 100 nA unit of every nfet mirror
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the bench's 1 pF across IBIAS couples supply ripple into the diode, so it is shunted here and filtered again
XC0 IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* about 1 MOhm, 50 kHz corner with XCN
XRF IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCN NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* PBIAS reference
XMN1 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the 100 nA unit of every pfet mirror
XMP0 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PBIAS rides on VDD under ripple
XCP PBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wire load
CW1 NBIAS VSS 5f
CW2 PBIAS VSS 5f
CW3 IBIAS VSS 5f
.ends homir_bias
