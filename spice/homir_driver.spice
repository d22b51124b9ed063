* homir_driver
.subckt homir_driver IN PH PHB PWM PRE PREB VDD VSS

* INPUT SCHMITT TRIGGER
* inverting, because the comparator's edge is slow near the threshold
XMP1 P1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 N1 IN P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 N1 IN S1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN1 S1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6 P1 N1 VSS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN6 S1 N1 VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCH REQUEST
XMN7 ON N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7 ON N1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NFET GATE
* The switch closes only once PREB is high, so that the precharge gate has opened
* before SW is pulled to ground. This acts only when the off-time is shorter than the
* pulse, and PHN then falls late enough for PREB to be near VDD.
XMN8 PHN ON NS8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN9 NS8 PREB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8 PHN ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP9 PHN PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 100 fF of switch gate, edges near 2 ns
XMN2 PH PHN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 PH PHN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PFET GATE
XMN3 PHB PH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 PHB PH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PULSE TIMER
* N1 charges DLY through about 1.8 MOhm and 1 pF of MIM, so DLB falls about 1 us
* after the switch opens. A resistor and a MIM capacitor hold the pulse to their own
* spread over the corners, where a starved inverter would follow the process.
XRD N1 DLY VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XCD DLY VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* long devices, since DLY crosses the threshold slowly
XMN16 DLB DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP16 DLB DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRECHARGE GATE
* PRE rises once PHB is high, a few gate delays after the switch opens. That gap
* counts as on-time, so the path is kept to three small gates. PRE falls with DLB, or
* with N1 when the switch is asked to close first.
XMN10 PREN N1 NS10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN11 NS10 PHB NS11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN17 NS11 DLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP10 PREN N1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP11 PREN PHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP17 PREN DLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 100 fF of gate nfet and 200 fF of gate pfet
* PRE's pull-up and most of the NAND's pfets are off outside the pulse, so they take l=0.25,
* which leaks about 3 pA/um at ff_hot against 90 nA/um at l=0.15
XMN12 PRE PREN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP12 PRE PREN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN13 PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP13 PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* PWM OUTPUT
* high while the switch conducts
XMN4 PWM PHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 PWM PHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load
CW1 N1 VSS 2f
CW2 PH VSS 5f
CW3 PHB VSS 5f
CW4 PWM VSS 5f
CW5 ON VSS 2f
CW6 PHN VSS 2f
CW7 PREN VSS 2f
CW8 PRE VSS 5f
CW9 PREB VSS 5f
CW10 DLY VSS 5f
CW11 DLB VSS 2f
.ends homir_driver
