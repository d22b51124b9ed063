* homir
.subckt homir SNS SW IBIAS PWM TRI VDD VSS

* BIAS
XBIAS IBIAS NBIAS PBIAS VDD VSS homir_bias

* BRIDGE
XARMS VA VDD VSS homir_arms
XVAF VA VSS homir_vafilter
* The precharge gate is held off until its buffer meets its own rows (see the precharge
* bench), so SW still charges from SNS through the thermistor each period.
XSW SW PH PHB VSS VDD VSS VDD VSS homir_switch

* LOOP
XAMP SNS VA VCTRL VHI VLO NBIAS PBIAS VDD VSS homir_amp
XCMP VCTRL TRIV CMP NBIAS PBIAS VDD VSS homir_comp
XDRV CMP PH PHB PWM VDD VSS homir_driver

* TRIANGLE
XDIV VHI VLO VDD VSS homir_divider
XTWG VHI VLO TRIV TRI NBIAS PBIAS VDD VSS homir_twg
.ends homir
