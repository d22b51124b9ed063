# precharge_ramp_lag, first buffer

The first SNS buffer was a chopped two-stage amplifier with boost one-shots timed from PRE, driving a 1x precharge gate (nfet w=20, pfet w=40). It was measured in the precharge bench at tt, ss_cold and ff_hot before the gate was widened, and was never committed in that form. Its output stage's gate node sat 26 to 49 mV lower while boosted than at rest, so each boost end left 14 to 18 mV on SW for 10 to 40 us, and narrow mirror pfets gave about 1 mV of systematic offset that chopping does not remove.

The mean of V(SNS) - V(SW) over the off-time missed the 30 uV row at every corner. The first two buffers together gave 4.3 to 14.2 mV over tt, ss_cold and ff_hot. The first buffer's figure at each corner was not recorded apart from that range.
