* homir_vafilter
.subckt homir_vafilter VA VSS

* 20 pF in four 5 pF plates
XC1 VA VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2 VA VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3 VA VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC4 VA VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire load
CW1 VA VSS 5f
.ends homir_vafilter
