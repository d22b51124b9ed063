# precharge_ramp_lag, second buffer

The second buffer kept the first one's structure with a 3x precharge gate (nfet w=60, pfet w=120) and a wider break before make in the driver (commit 7b3132e). The whole run of commit 9c02bb2, on the same buffer (`bash .ci/run` on a clean clone, 8 cores), measured the mean lag at 5340 uV at tt, 4298 uV at ss_cold and 14162 uV at ff_hot, against 30 uV. The boost-end glitch and the systematic offset of the first buffer remained.
