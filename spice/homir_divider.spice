* homir_divider
.subckt homir_divider VHI VLO VDD VSS

* RESISTOR LADDER
* Four equal sections of three 1000 um segments, about 2.7 MOhm each and 165 nA at 1.8 V.
* The taps then sit at exact quarters of VDD at every corner and settle within about
* 25 us, where diodes carried 0.1 nA at ss_cold and settled over milliseconds.
XR1_1 VDD r1__1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR1_2 r1__1 r1__2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR1_3 r1__2 tap_hi VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2_1 tap_hi r2__1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2_2 r2__1 r2__2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2_3 r2__2 tap_mid VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR3_1 tap_mid r3__1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR3_2 r3__1 r3__2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR3_3 r3__2 tap_lo VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR4_1 tap_lo r4__1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR4_2 r4__1 r4__2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR4_3 r4__2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000

* RIPPLE SPLITTERS
* About 9 pF across each section, so that supply ripple and the comparators' kickback split
* in the ladder's own quarters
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

* wire load
CW1 tap_hi VSS 20f
CW2 tap_mid VSS 20f
CW3 tap_lo VSS 20f
CW4 VHI VSS 5f
CW5 VLO VSS 5f
.ends homir_divider
