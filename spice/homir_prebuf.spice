* homir_prebuf
.subckt homir_prebuf SNS VPRE FB PRE NBIAS VDD VSS

* INPUT PAIR
* weak inversion at 40 nA a side and moderate inversion boosted, large for its offset,
* which SW takes from VPRE as the gate opens
XM1 d1 FB tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74
XM2 x SNS tail VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=11.16 ps=16.74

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
* its unit. The boost adds 96 units to each unit of the tail and the mirror, and the
* output stage keeps two pfet units to each nfet unit boosted or not, so that every
* density, and with it x, is the same in both states.
XT0 tail nbias_local VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB tail_boost nbias_local VSS VSS sky130_fd_pr__nfet_01v8 w=40.32 l=2 nf=96 ad=5.846 as=5.968 pd=48 ps=49
* switched at the drain, so that its channel charge goes to the tail, a common node
XTS tail boost_d tail_boost VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 x d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3B d1 mirror_boost VDD VDD sky130_fd_pr__pfet_01v8 w=40.32 l=0.35 nf=96 ad=5.846 as=5.968 pd=48 ps=49
XM4B x mirror_boost VDD VDD sky130_fd_pr__pfet_01v8 w=40.32 l=0.35 nf=96 ad=5.846 as=5.968 pd=48 ps=49
* The boost units join the mirror gate through a transmission gate and are pulled to
* VDD at rest.
XGMN mirror_boost boost d1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGMP mirror_boost boost_b d1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGMU mirror_boost boost_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT STAGE
* four pfet units at rest, 768 more while boosted
XM5 VPRE x VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 nf=4 ad=0.2436 as=0.3654 pd=2 ps=3
XM5B VPRE out_boost VDD VDD sky130_fd_pr__pfet_01v8 w=322.56 l=0.35 nf=768 ad=46.77 as=46.89 pd=384 ps=385
* The boost pfets are switched at their gates, so that nothing swings against x at the
* boost end. Their gates join x through a gate wide enough to keep its pole far above
* the boosted crossover (at l=0.5 the boosted loop rang at 9 MHz), and are pulled to
* VDD once it has opened, on the same edge that ends the boost sink.
XGON out_boost boost x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGOP out_boost boost_b x VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGOU out_boost boost_d VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two nfet units at rest, 384 more while boosted
XM6 VPRE nbias_local VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=2 ad=0.1218 as=0.2436 pd=1 ps=2
XM6B sink_boost nbias_local VSS VSS sky130_fd_pr__nfet_01v8 w=161.28 l=2 nf=384 ad=23.39 as=23.51 pd=192 ps=193
XM6S VPRE boost_d sink_boost VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MILLER CAPACITOR
* It also kicks x down as the gate connects SW, so the output pfets source the charge
* for SW at once. Going from 45 to 62 um a side raised the boosted phase margin with
* the gate closed from 47 to 62 degrees and cut the residual at ss_cold by a third.
XCC x VPRE sky130_fd_pr__cap_mim_m3_1 w=62 l=62

* BOOST
* The boost follows PRE up within a few gate delays and outlasts it by about 0.1 us,
* so that the gate has opened before the buffer returns to rest. HOLD falls on a
* 100 nA sink from NBIAS after PRE falls.
XMPR1 pre_n PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR1 pre_n PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR2 hold pre_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR2 hold pre_n hold_sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR3 hold_sink NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long, to limit its crossing current on the slow edge
XMPR4 hold_n hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR4 hold_n hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB1 boost hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB1 boost hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* boost_d follows two gate delays later, so the gates to x have opened before the
* pull-ups and the sink switch act
XMPB3 boost_b boost VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB3 boost_b boost VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB4 boost_d boost_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB4 boost_d boost_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
CW1 d1 VSS 5f
CW2 x VSS 10f
CW3 tail VSS 5f
CW4 VPRE VSS 20f
CW5 FB VSS 5f
CW6 boost VSS 5f
CW7 boost_b VSS 5f
CW8 boost_d VSS 5f
CW9 out_boost VSS 5f
CW10 mirror_boost VSS 3f
CW11 pre_n VSS 2f
CW12 hold VSS 5f
CW13 hold_n VSS 2f
.ends homir_prebuf
