* homir_prebuf
.subckt homir_prebuf SNS VPRE FB PRE CHOP NBIAS PBIAS VDD VSS

* CHOP PHASES
XMNC1 chop_b CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 chop_b CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC2 chop_a chop_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 chop_a chop_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INPUT CHOPPER
* The inputs sit near mid-supply, where a plain nfet barely conducts at ss_cold, so
* each switch is a transmission gate with an lvt pfet.
XSA1N in1 chop_a FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA1P in1 chop_b FB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA2N in2 chop_a SNS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA2P in2 chop_b SNS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1N in1 chop_b SNS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1P in1 chop_a SNS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB2N in2 chop_b FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB2P in2 chop_a FB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
XM1 d1 in1 tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16
XM2 d2 in2 tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16

* MIRROR
* an eighth of the output stage's base device, so that both run at one current density
XM3 d1 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 d2 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MIRROR CHOPPER
* The diode side and the output side swap with the inputs, so that the mirror's
* offset changes sign with the pair's. These switches carry no DC current. They are
* transmission gates because x swings down to a few hundred mV while SW is charged.
XSMA1P mirror chop_b d1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSMA1N mirror chop_a d1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSMA2P x chop_b d2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSMA2N x chop_a d2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSMB1P mirror chop_a d2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSMB1N mirror chop_b d2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSMB2P x chop_a d1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSMB2N x chop_b d1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BOOST BIAS
* A local 100 nA diode for the boost mirrors. Their drains collapse while the boost is
* off, and the channel charge that they take back when it starts kicked the shared NBIAS
* by 30 mV. Short devices and the capacitor keep the local kick near 5 mV.
XMPL nbias_boost PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNL nbias_boost nbias_boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL1 nbias_boost VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCL2 nbias_boost VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* TAIL
XT0 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS tail boost tail_boost VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fifty times XMNL, in fingers of its size
XTB tail_boost nbias_boost VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08

* OUTPUT STAGE
* The boost adds fifty times the base current to the sink and fifty times the base
* width to the pfet, so that x keeps its level and the output does not jump when the
* boost starts or ends. The Miller capacitor kicks x down as the gate connects SW, so
* the boosted pfet sources the charge for SW at once.
XM5 VPRE x VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XM5B VPRE x source_boost VDD sky130_fd_pr__pfet_01v8 w=168 l=0.5 nf=100 ad=24.36 as=24.6036 pd=185 ps=186.88
XM5S source_boost boost_b VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.325 pd=44.6 ps=47.39
XM6A VPRE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM6B VPRE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM6S VPRE boost sink_boost VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two hundred times XMNL, fifty times the base sink
XM6C sink_boost nbias_boost VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=200 ad=29 as=29.29 pd=258 ps=260.58

* MILLER CAPACITOR
* bottom plate on VPRE
XCC x VPRE sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* BOOST ONE-SHOTS
* Each slow node is pulled down by 100 nA, so the boost lasts about a microsecond after
* PRE rises and after CHOP falls. The first inverter after it is long to limit its
* crossing current on the slow edge.
XMPR1 pre_slow PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR1 pre_slow PRE pre_sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 pre_sink NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR pre_slow VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMPR3 pre_late pre_slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR3 pre_late pre_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR4 pre_wait pre_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR4 pre_wait pre_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR5 pre_shot PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPR6 pre_shot pre_wait VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR5 pre_shot PRE pre_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR6 pre_stack pre_wait VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XMPT1 chop_slow chop_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT1 chop_slow chop_b chop_sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT2 chop_sink NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT chop_slow VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMPT3 chop_late chop_slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT3 chop_late chop_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT4 chop_wait chop_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNT4 chop_wait chop_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT5 chop_shot chop_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPT6 chop_shot chop_wait VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNT5 chop_shot chop_b chop_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNT6 chop_stack chop_wait VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* boost is high while either shot is low
XMPB1 boost pre_shot VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB2 boost chop_shot VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB1 boost pre_shot boost_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB2 boost_stack chop_shot VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB3 boost_b boost VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB3 boost_b boost VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
CW1 chop_a VSS 3f
CW2 chop_b VSS 3f
CW3 in1 VSS 2f
CW4 in2 VSS 2f
CW5 d1 VSS 5f
CW6 d2 VSS 5f
CW7 mirror VSS 5f
CW8 x VSS 10f
CW9 tail VSS 5f
CW10 VPRE VSS 20f
CW20 FB VSS 5f
CW11 boost VSS 5f
CW18 boost_b VSS 5f
CW19 source_boost VSS 5f
CW12 pre_late VSS 2f
CW13 pre_wait VSS 2f
CW14 pre_shot VSS 2f
CW15 chop_late VSS 2f
CW16 chop_wait VSS 2f
CW17 chop_shot VSS 2f
.ends homir_prebuf
