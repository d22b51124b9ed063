* homir_arms
.subckt homir_arms VA VDD VSS

* UPPER ARM
* eight 62.5 kOhm segments per arm, 2 um wide so that the ratio's sigma stays near 0.02 %
XRU1 VDD U1 VSS sky130_fd_pr__res_high_po w=2 l=383
XRU2 U1 U2 VSS sky130_fd_pr__res_high_po w=2 l=383
XRU3 U2 U3 VSS sky130_fd_pr__res_high_po w=2 l=383
XRU4 U3 U4 VSS sky130_fd_pr__res_high_po w=2 l=383
XRU5 U4 U5 VSS sky130_fd_pr__res_high_po w=2 l=383
XRU6 U5 U6 VSS sky130_fd_pr__res_high_po w=2 l=383
XRU7 U6 U7 VSS sky130_fd_pr__res_high_po w=2 l=383
XRU8 U7 VA VSS sky130_fd_pr__res_high_po w=2 l=383

* LOWER ARM
XRL1 VA L1 VSS sky130_fd_pr__res_high_po w=2 l=383
XRL2 L1 L2 VSS sky130_fd_pr__res_high_po w=2 l=383
XRL3 L2 L3 VSS sky130_fd_pr__res_high_po w=2 l=383
XRL4 L3 L4 VSS sky130_fd_pr__res_high_po w=2 l=383
XRL5 L4 L5 VSS sky130_fd_pr__res_high_po w=2 l=383
XRL6 L5 L6 VSS sky130_fd_pr__res_high_po w=2 l=383
XRL7 L6 L7 VSS sky130_fd_pr__res_high_po w=2 l=383
XRL8 L7 VSS VSS sky130_fd_pr__res_high_po w=2 l=383

* DUMMIES
* one at each end of the interleaved row, shorted to VSS
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=2 l=383
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=2 l=383
.ends homir_arms
