* homir
.subckt homir SNS SW IBIAS PWM TRI VDD VSS

* BIAS
XBIAS IBIAS NBIAS PBIAS VDD VSS homir_bias

* BRIDGE
XARMS VA VDD VSS homir_arms
XVAF VA VSS homir_vafilter
XSW SW PH PHB PRE PREB VPRE VDD VSS homir_switch
XPB SNS VPRE VPRE PRE NBIAS VDD VSS homir_prebuf

* LOOP
XAMP SNS VA VCTRL CHI CLO NBIAS PBIAS VDD VSS homir_amp
XCMP VCTRL TRIV CMP NBIAS PBIAS VDD VSS homir_comp
XDRV CMP PH PHB PWM PRE PREB VDD VSS homir_driver

* TRIANGLE
XDIV VHI VLO VDD VSS homir_divider
XTWG VHI VLO TRIV TRI NBIAS PBIAS VDD VSS homir_twg

* CLAMP LEVELS
* last, so that every other device keeps its mismatch draw
XCREF CHI CLO VDD VSS homir_clampref
.ends homir
