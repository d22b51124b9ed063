* homir_divider
.subckt homir_divider VHI VLO VDD VSS

* DIODE CHAIN
* lvt, since a pfet_01v8 is off at a quarter of VDD. Each sits in its own well with the body
* on its source, so the four drops are equal.
* Long, for about 26 nA at tt (within the generator's share of the supply) and 0.41 uA at
* ff_hot. At ss_cold the chain then carries 0.05 nA and relaxes over about 10 ms, so the
* taps are started at their level by the capacitive split and its compensation below.
* Without the compensation the split left VHI 15 mV low at ss_cold, and a chain that
* recovered that within 2 ms would draw about 2.5 uA at ff_hot.
XD1 tap_hi tap_hi VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 tap_mid tap_mid tap_hi tap_hi sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 tap_lo tap_lo tap_mid tap_mid sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 VSS VSS tap_lo tap_lo sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RIPPLE SPLITTERS
* About 9 pF across each diode, so that supply ripple splits in quarters at ss_cold, where
* the diodes carry under 1 nA
XCD1_1 VDD tap_hi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1_2 VDD tap_hi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1_3 VDD tap_hi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1_4 VDD tap_hi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1_5 VDD tap_hi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2_1 tap_hi tap_mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2_2 tap_hi tap_mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2_3 tap_hi tap_mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2_4 tap_hi tap_mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2_5 tap_hi tap_mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3_1 tap_mid tap_lo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3_2 tap_mid tap_lo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3_3 tap_mid tap_lo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3_4 tap_mid tap_lo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3_5 tap_mid tap_lo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4_1 tap_lo VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4_2 tap_lo VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4_3 tap_lo VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4_4 tap_lo VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4_5 tap_lo VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SPLIT COMPENSATION
* The wire loads and the near ends of the first poly segments (37 fF each to the substrate)
* load the taps to VSS. Each tap gets a cap to VDD that returns that charge at power-up and
* at 1 MHz alike: three times the 57 fF on tap_hi, the 20 fF on tap_mid and a third of the
* 57 fF on tap_lo.
XCK1 VDD tap_hi sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1
XCK2 VDD tap_mid sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCK3 VDD tap_lo sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* VHI FILTER
* two sections of 3 MOhm and 1.8 pF to VSS
XRH1_1 tap_hi rh1__1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRH1_2 rh1__1 rh1__2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRH1_3 rh1__2 hi_mid VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCH1_1 hi_mid VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRH2_1 hi_mid rh2__1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRH2_2 rh2__1 rh2__2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRH2_3 rh2__2 VHI VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCH2_1 VHI VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VHI BALANCE
* A copy of the filter scaled to three times its admittance, returned to VDD. It delivers
* exactly the charge that the filter takes from tap_hi, at power-up and at 1 MHz alike,
* so the taps neither start low nor split the ripple unevenly.
XRHB1_1 tap_hi hi_bal VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCHB1_1 hi_bal VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCHB1_2 hi_bal VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCHB1_3 hi_bal VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRHB2_1 hi_bal hi_bal_end VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCHB2_1 hi_bal_end VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCHB2_2 hi_bal_end VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCHB2_3 hi_bal_end VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* The rest of the poly behind tap_hi and a 20 fF load on VHI (285 fF to VSS) take their
* charge back from these, which sit as deep in the network as that poly does.
XCHK1 hi_bal VDD sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XCHK2 hi_bal_end VDD sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* VLO FILTER
* two sections of 1 MOhm and 5.5 pF to VSS
XRL1_1 tap_lo lo_mid VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCL1_1 lo_mid VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL1_2 lo_mid VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL1_3 lo_mid VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRL2_1 lo_mid VLO VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCL2_1 VLO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL2_2 VLO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL2_3 VLO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VLO BALANCE
* the filter scaled to a third of its admittance, returned to VDD
XRLB1_1 tap_lo rlb1__1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRLB1_2 rlb1__1 rlb1__2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRLB1_3 rlb1__2 lo_bal VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCLB1_1 lo_bal VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRLB2_1 lo_bal rlb2__1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRLB2_2 rlb2__1 rlb2__2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRLB2_3 rlb2__2 lo_bal_end VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCLB2_1 lo_bal_end VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* a third of the 285 fF of poly and load behind tap_lo
XCLK1 lo_bal VDD sky130_fd_pr__cap_mim_m3_1 w=6.75 l=6.75

* wire load
* the wells of XD2 to XD4 are counted here
CW1 tap_hi VSS 20f
CW2 tap_mid VSS 20f
CW3 tap_lo VSS 20f
CW4 VHI VSS 5f
CW5 VLO VSS 5f
.ends homir_divider
