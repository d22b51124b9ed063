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
* Its resistance times 15 pF delays SW's rise while SNS feeds the thermistor. Both
* devices have little overdrive at mid-supply at ss_cold, so they are three times the
* size that the buffer's output resistance alone would need.
XMNP SW PRE VPRE VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=33.48 ps=39.06
XMPP SW PREB VPRE VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=66.96 ps=72.54
.ends homir_switch
