* homir_twg
.subckt homir_twg VHI VLO TRIV TRI NBIAS PBIAS VDD VSS

* CURRENT REFERENCE
* The loop holds VLO across 5 MOhm, so the current is VDD/(4 R) and f_TRI = 1/(4 R C_OSC).
* about 50 nA tail, lvt pair in its own well to work at VLO
XOT ota_tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOA ota_a sense ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOB ota_b VLO ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XONA ota_a ota_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONB ota_b ota_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONC ota_c ota_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPC ota_c ota_c VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPO ref_gate ota_c VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONO ref_gate ota_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole of the reference loop
XCC ref_gate VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* follower, wide enough to stay near weak inversion at 90 nA
XMF ref_d ref_gate sense VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* five 1 MOhm segments
XR1 sense ref_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2 ref_r1 ref_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR3 ref_r2 ref_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR4 ref_r3 ref_r4 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR5 ref_r4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000

* CURRENT MIRRORS
* long lvt and nfet for headroom at ss_cold, wide for matching of the up and down currents
XPR ref_d ref_d pr_src VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPUP TRIV ref_d up_src VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPDN dn_ref ref_d pdn_src VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNDN dn_ref dn_ref ndn_src VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNUP TRIV dn_ref nup_src VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SOURCE DEGENERATION
* Two of the reference's 1 MOhm segments under each mirror device drop VDD/10 (0.16 V at
* ss_cold), several times 1/(gm/I) of the devices, which cuts the threshold mismatch of
* the up and down currents and their drain-voltage error. VDD/4 - VDD/10 is left across
* each output device at the ends of TRIV.
XRPR1 VDD pr_mid VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRPR2 pr_mid pr_src VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRUP1 up_top up_mid VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRUP2 up_mid up_src VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRPD1 VDD pdn_mid VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRPD2 pdn_mid pdn_src VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRND1 ndn_src ndn_mid VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRND2 ndn_mid VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRNU1 nup_src nup_mid VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRNU2 nup_mid dn_bot VSS sky130_fd_pr__res_high_po w=0.35 l=1000

* SWITCHES
* At the rails, so that each sees a full gate drive whatever TRIV is. Sized to drop
* about a millivolt at most at 90 nA.
XSUP up_top fall VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDN dn_bot fall VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OSCILLATOR CAPACITOR
* 9.9 pF, the last plate trimmed for 5 kHz at tt
XCOSC1 TRIV VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCOSC2 TRIV VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCOSC3 TRIV VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCOSC4 TRIV VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCOSC5 TRIV VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCOSC6 TRIV VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=20.7

* THRESHOLD COMPARATORS
XHI TRIV VHI above_slow NBIAS PBIAS VDD VSS homir_comp
XLO VLO TRIV below_slow NBIAS PBIAS VDD VSS homir_comp

* SCHMITT INPUTS
* The comparators' edges take hundreds of ns near the threshold. Fed straight into the
* latch they held it metastable at the turns, which jittered the period by 0.2 us and
* now and then gave a runt on TRI. Inverting Schmitt triggers, then inverters.
XSHP1 above_p1 above_slow VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHP2 above_n above_slow above_p1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHN2 above_n above_slow above_n1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSHN1 above_n1 above_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSHP3 above_p1 above_n VSS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSHN3 above_n1 above_n VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSHP4 above above_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHN4 above above_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSLP1 below_p1 below_slow VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLP2 below_n below_slow below_p1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLN2 below_n below_slow below_n1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSLN1 below_n1 below_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSLP3 below_p1 below_n VSS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSLN3 below_n1 below_n VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSLP4 below below_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLN4 below below_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* NOR pair, set while TRIV is below VLO and reset while above VHI
* minimum logic, lvt pull-ups for drive at 1.62 V
XLP1 q_pu above VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP2 rise qb q_pu VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN1 rise above VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2 rise qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP3 qb_pu below VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP4 qb rise qb_pu VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN3 qb below VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN4 qb rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DRIVERS
* fall is low while TRIV rises and drives both switches
* the TRI stage doubled for 20 fF and the counter
XDP1 fall rise VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDN1 fall rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2 TRI fall VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDN2 TRI fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load
CW1 ota_tail VSS 3f
CW2 ota_a VSS 3f
CW3 ota_b VSS 3f
CW4 ota_c VSS 3f
CW5 ref_gate VSS 3f
CW6 sense VSS 3f
CW7 ref_d VSS 3f
CW8 dn_ref VSS 3f
CW9 up_top VSS 3f
CW10 dn_bot VSS 3f
CW22 pr_src VSS 3f
CW23 up_src VSS 3f
CW24 pdn_src VSS 3f
CW25 ndn_src VSS 3f
CW26 nup_src VSS 3f
CW11 TRIV VSS 10f
CW12 above VSS 3f
CW13 below VSS 3f
CW18 above_slow VSS 3f
CW19 below_slow VSS 3f
CW20 above_n VSS 2f
CW21 below_n VSS 2f
CW14 rise VSS 3f
CW15 qb VSS 3f
CW16 fall VSS 3f
CW17 TRI VSS 3f
.ends homir_twg
