# precharge_ramp_lag, third buffer

The third buffer (commit 4f1afda) builds every sink from one nfet unit and every mirror and output pfet from one pfet unit, and boosts each by 96 more units in exact ratio, so its inner node sits at the same level boosted or at rest and the long boost-end glitch is gone. The whole run of that commit (`bash .ci/run` on a clean clone, 8 cores) measured the mean lag at 444 uV at tt, 653 uV at ss_cold and 632 uV at ff_hot, against 30 uV.

What remains is mostly the Miller lag C_c s/gm1 of the buffer following the SNS ramp, about 0.6 mV at tt, which has the same sign in both chop phases. Stability needs C_c of at least about 1.5 gm1 C_out/gm_out, so the lag is at least 1.5 C_out s/gm_out. For 30 uV at 15.5 pF of output load and the SNS ramp's slope, gm_out must be about 140 uS, which takes about 5 uA at rest in the output stage against the 1 uA that precharge_supply allows. A feed-forward capacitor from SNS to the mirror gate cut the lag at 50 kOhm to 0.12 to 0.25 mV but doubled the per-pF figure. Meeting the row needs another loop structure, for example a grounded compensation capacitor with a zero or a feed-forward of the SNS slope, which was not built.
