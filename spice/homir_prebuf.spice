* homir_prebuf
.subckt homir_prebuf SNS VPRE FB PRE CHOP NBIAS VDD VSS

* CHOP PHASES
* Every pfet that is off at rest has l of at least 0.25, because at l=0.15 it leaks
* about 90 nA/um at ff_hot.
XMNC1 chop_b CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 chop_b CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC2 chop_a chop_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 chop_a chop_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT CHOPPER
* transmission gates with an lvt pfet, since a plain pfet barely conducts near
* mid-supply at ss_cold
XSA1N in1 chop_a FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA1P in1 chop_b FB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA2N in2 chop_a SNS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA2P in2 chop_b SNS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1N in1 chop_b SNS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB1P in1 chop_a SNS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB2N in2 chop_b FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB2P in2 chop_a FB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
* weak inversion at 40 nA a side
XM1 d1 in1 tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16
XM2 d2 in2 tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16

* LOCAL BIAS
* Every sink of the buffer sits on this copy of NBIAS. The boost units change their
* gate charge as their drains are switched, and the 20 pF keeps the kick small and
* slow, so the kick at the boost end undoes the one at its start. On NBIAS itself it
* left the rest sinks 2.5 mV low for about 10 us after each boost.
XRL nbias_local NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCL nbias_local VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* TAIL
* One nfet unit (w=0.42 l=2, about 85 nA) makes every sink, and one pfet unit
* (w=0.42 l=0.35, about 42 nA) every load and output device, each group in fingers of
* its unit. The boost adds 96 units to each unit of the tail, the mirror and the
* output stage, so that every density, and with it x, is the same boosted or not.
XT0 tail nbias_local VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB tail_boost nbias_local VSS VSS sky130_fd_pr__nfet_01v8 w=40.32 l=2 nf=96 ad=5.846 as=5.968 pd=48 ps=49
* switched at the drain, so that its channel charge goes to the tail, a common node
XTS tail boost_d tail_boost VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR
XM3 d1 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 d2 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3B d1 mirror_boost VDD VDD sky130_fd_pr__pfet_01v8 w=40.32 l=0.35 nf=96 ad=5.846 as=5.968 pd=48 ps=49
XM4B d2 mirror_boost VDD VDD sky130_fd_pr__pfet_01v8 w=40.32 l=0.35 nf=96 ad=5.846 as=5.968 pd=48 ps=49
* The boost units join the mirror gate through a transmission gate and are pulled to
* VDD at rest. Both sides get the same kick as the pull-up ends them, and the diode
* side's share reaches x through the mirror with the opposite sign.
XGMN mirror_boost boost mirror VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGMP mirror_boost boost_b mirror VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGMU mirror_boost boost_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MIRROR CHOPPER
* The diode side and the output side swap with the inputs, so that the mirror's
* offset changes sign with the pair's. l=0.5, because any leakage into x or the mirror
* gate is an offset that the chopping does not remove (8 mV at ff_hot with l=0.15).
XSMA1P mirror chop_b d1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSMA1N mirror chop_a d1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSMA2P x chop_b d2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSMA2N x chop_a d2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSMB1P mirror chop_a d2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSMB1N mirror chop_b d2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSMB2P x chop_a d1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSMB2N x chop_b d1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT STAGE
* eight pfet units at rest, 768 more while boosted
XM5 VPRE x VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.35 nf=8 ad=0.4872 as=0.609 pd=4 ps=5
XM5B VPRE out_boost VDD VDD sky130_fd_pr__pfet_01v8 w=322.56 l=0.35 nf=768 ad=46.77 as=46.89 pd=384 ps=385
* The boost pfets are switched at their gates, so that nothing swings against x at the
* boost end. Their gates join x through a gate wide enough to keep its pole far above
* the boosted crossover (at l=0.5 the boosted loop rang at 9 MHz), and are pulled to
* VDD once it has opened, on the same edge that ends the boost sink.
XGON out_boost boost x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGOP out_boost boost_b x VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGOU out_boost boost_d VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four nfet units at rest, 384 more while boosted
XM6 VPRE nbias_local VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2 nf=4 ad=0.2436 as=0.3654 pd=2 ps=3
XM6B sink_boost nbias_local VSS VSS sky130_fd_pr__nfet_01v8 w=161.28 l=2 nf=384 ad=23.39 as=23.51 pd=192 ps=193
XM6S VPRE boost_d sink_boost VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MILLER CAPACITOR
* It also kicks x down as the gate connects SW, so the output pfets source the charge
* for SW at once. A larger one slows the loop at rest, which crosses over at only
* 12 kHz with the gate closed at 50 kOhm, and more of SW's charge then comes from SNS.
XCC x VPRE sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* BOOST ONE-SHOTS
* Each slow node is pulled down by 100 nA, so the boost lasts about 0.45 us after PRE
* rises and after CHOP falls. The first inverter after it is long to limit its
* crossing current on the slow edge.
XMPR1 pre_slow PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR1 pre_slow PRE pre_sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 pre_sink NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR pre_slow VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMPR3 pre_late pre_slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR3 pre_late pre_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR4 pre_wait pre_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR4 pre_wait pre_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR5 pre_shot PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR6 pre_shot pre_wait VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR5 pre_shot PRE pre_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR6 pre_stack pre_wait VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMPT1 chop_slow chop_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT1 chop_slow chop_b chop_sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT2 chop_sink NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT chop_slow VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMPT3 chop_late chop_slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT3 chop_late chop_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT4 chop_wait chop_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT4 chop_wait chop_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT5 chop_shot chop_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT6 chop_shot chop_wait VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT5 chop_shot chop_b chop_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT6 chop_stack chop_wait VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost is high while either shot is low
XMPB1 boost pre_shot VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB2 boost chop_shot VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB1 boost pre_shot boost_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB2 boost_stack chop_shot VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* boost_d follows two gate delays later, so the gates to x have opened before the
* pull-ups and the sink switch act
XMPB3 boost_b boost VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB3 boost_b boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB4 boost_d boost_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB4 boost_d boost_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
CW11 FB VSS 5f
CW12 boost VSS 5f
CW13 boost_b VSS 5f
CW14 boost_d VSS 5f
CW15 out_boost VSS 5f
CW16 mirror_boost VSS 3f
CW17 pre_late VSS 2f
CW18 pre_wait VSS 2f
CW19 pre_shot VSS 2f
CW20 chop_late VSS 2f
CW21 chop_wait VSS 2f
CW22 chop_shot VSS 2f
.ends homir_prebuf
