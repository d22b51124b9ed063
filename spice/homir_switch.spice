* homir_switch
.subckt homir_switch SW PH PHB PRE PREB VPRE VDD VSS

* NFET
* 8 fingers of 5 um, about 29 Ohm on at tt and 9 Ohm of drift to 105 C
* l=0.25 keeps the off leakage near 0.4 nA at ff_hot
XMN SW PH VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9

* PFET
* takes the opposite charge injection, and its drain junction leaks against the nfet's
XMP SW PHB VSS VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=5.6 ps=11.2

* PRECHARGE GATE
* transmission gate from the SNS buffer, near mid-supply while SW rises
* a few hundred Ohm at ss_cold, so the gate adds little to the buffer's output resistance
XMNP SW PRE VPRE VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XMPP SW PREB VPRE VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=22.3 ps=27.9
.ends homir_switch
