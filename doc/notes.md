# Design notes

Each entry is a failure met while building the readout, with its cause and the fix.

## Triangle generator

- A comparator copy drawn wider than its diode (w=4 beside w=2) fell into another model bin and gave a systematic offset of -10 to -14 mV. Every copy is now a separate instance of the diode's own width, and the offset is 0.3 to 1.4 mV.
- A pfet_01v8 needs about 1.0 V of |Vgs| at 100 nA and is off at a quarter of VDD. It shut the diode divider down and left a gap in the comparator's input range at ss_cold. The divider diodes, the comparator's pfet pair and loads, and the generator's pfet mirrors are pfet_01v8_lvt.
- A single-stage OTA in the current reference could not reach the follower's gate at ss_cold or ff_hot. A symmetric OTA with a mirrored output replaced it.
- A pfet switch in the drain of the up mirror (source near VLO) had no gate drive at ss_cold. The switches sit in the mirror sources.
- At ss_cold the tap filter capacitors drew their charge from the taps at power-up, so VLO came up at 0.235 V instead of 0.405 V and the oscillator ran at 2.6 kHz. A copy of each filter returned to VDD now delivers the same charge, and VLO is within 5.5 mV of its level 2 ms after power-up.

- The threshold comparators' outputs cross the latch's threshold slowly (hundreds of ns near a turn), and the latch sat metastable long enough to jitter the period by 0.2 us and now and then to put a runt on TRI, which the pulse-width extractor then read as an extra top turn. Inverting Schmitt triggers now sit between each comparator and the latch, and one more at the driver's input. The extractor rejects a period shorter than half the median as a runt.
- With ngspice's trapezoidal integration and a 0.2 us step limit, the latch still rang numerically at some turns at 1.62 V, giving runts on TRI in the generator's own bench and turn times that moved by one step between nearly equal runs. Gear integration, set for every run, removed both, where a 0.05 us step limit did too at four times the CPU time.

## Error amplifier

- The first cut measured 58 uV of input noise from 0.1 to 40 Hz. Its second-stage load was mirrored from NBIAS, which carried the bias cell's 1/f noise to the output, where the gain is lowest. The load is now 9 MOhm of poly to VDD, and the noise is 16 uV at tt.
- The DC gain then fell to 64 dB, because the divided units had too little output resistance. They became stacked units and then real cascodes, and A0 is 101 dB at tt.
- A 1 MHz supply ripple was rectified by a weakly inverted pfet second stage and moved the output by millivolts within microseconds. The second stage is an nfet referred to VSS, with its load to VDD.
- ngspice's default gmin of 1e-12 S across every junction faked 0.2 to 1.2 mV of offset that moved with the supply and the temperature, because the Miller and mirror nodes carry only 0.5 nA. Every run sets gmin to 1e-15 S.
- An nfet self-cascode with a short top device never brought the lower devices into saturation. A separately biased cascode replaced it.
- `set rndseed` in `.spiceinit` does not fix the kit's mismatch draws, while `.option seed=N` does.
- The w=1 l=4 detector units of the boost carry about 0.6 of the current that their width over length implies, so the first boost gave only 24 V/s. Its output devices were raised to m=4, for about 41 V/s.
- The first clamp levels sat only 1 to 12 mV outside the taps. The tap-side devices were widened to a 16:1 ratio, and the clamps now hold VCTRL 40 to 50 mV outside the triangle.

## Settled-loop benches

- The first shooting search diverged. Its pre-roll started from an operating point with VCTRL held by an initial condition, but the Miller node sat where the input error put it, so VCTRL jumped away when released and the loop spent the pre-roll clamped. The finite-difference Jacobian of a clamped loop is meaningless, and Newton stepped SNS to 2.2 V. The pre-roll now only brings the fast nodes to their levels, and the search starts from the ideal balance (SNS at VA, VCTRL at the duty R_sen/R_ref), with the integrator moved by shifting the nodes on the output side of the Miller capacitor.
- The second search converged in noise. At the default reltol of 1e-4 two runs a few millivolts apart differed in duty by about 1e-4 at random, so the finite-difference Jacobian was wrong and Broyden wandered. The settled-loop decks run at reltol 1e-5, where a 0.5 mV and a 2 mV step give responses in proportion.
- A search that moved only SNS and VCTRL between runs reported a settled duty that drifted by 0.02 % per ten periods when the run was continued. The amplifier's mirror node (0.45 nA into several pF, near 0.5 ms) was carried over from another balance in each run, and its relaxation shifted the integrator differently every time. Each run now starts from the nearest recorded section with every node moved along the slow manifold, the plane fitted to the search's sections. A 40-period continuation from the settled state at tt then held its duty within 1e-6.
- At ss_cold the same search wandered, with the section's SNS moving by 0.3 mV between runs that started 0.2 mV apart. The triangle generator alone showed the cause: its period jittered by 0.2 us from one period to the next, at random, because ngspice's default tolerances are coarse against the nA and sub-nA currents of the comparators and the divider there. A charge tolerance (chgtol) of 1e-17 C alone removed the jitter, so that the period only trends as the taps settle, at about 1.4 times the CPU time. The settled-loop decks set it, where abstol of 1e-14 A did not help and abstol of 1e-15 A with it doubled the time.
- At ss_cold the divider's taps are charged by the comparators' kickback through diodes carrying 0.1 nA and settle over several milliseconds, so a settled state built on taps from the operating point drifted in the search's window. The pre-roll now repeats, re-centred each time, until no node outside the two slow states moves by more than 20 uV between sections, which took four to five runs of four periods.
- In the first whole sign-off run the ripple bench (one search, then five runs of two periods with 1 ns ripple edges) ran past the sign-off's default of 30 minutes at tt and at ss_cold, with eight such jobs sharing the machine. The settled-loop benches now have 90 minutes each.
- In the same run the supply bench failed at ff_hot: at 1.62 V, ff and 105 C the search stopped after eight runs of ten periods with its last update still moving the duty by 0.020 %, against 0.005 %. A slow loop mode there changes little over ten periods, so the search's view of it is noisy. An earlier trial with twenty-period runs converged at that point. The row stays open until the search is made to converge there.
- The search's cost per period was profiled at tt and 200 kOhm: ten periods from one pre-rolled state, one ngspice thread, with the machine fully loaded (commit e10c247). Nine points in ten lie within 2 us of an edge of the switch phase or of TRI, where each edge takes 370 to 700 steps under 0.1 ns, so the tolerances and not the step limit set the cost. ngspice's itl4 changed nothing there, and abstol of 1e-11 A moved the duty by 0.3 %. The search now runs at a 0.5 us step limit, reltol 3e-5 and chgtol 1e-16, which cost 36 % less for 0.0016 % of duty.

| Step limit | Options | Points per period | CPU s per period | Duty over ten periods | Change |
|---|---|---|---|---|---|
| 0.2 us | reltol 1e-5, chgtol 1e-17 (before) | 4509 | 16.6 | 0.403792409 | |
| 0.5 us | reltol 1e-5, chgtol 1e-17 | 3848 | 14.5 | 0.403787581 | -0.0012 % |
| 1 us | reltol 1e-5, chgtol 1e-17 | 2718 | 10.6 | 0.406172274 | +0.59 % |
| 2 us | reltol 1e-5, chgtol 1e-17 | 1536 | 6.5 | 0.398587523 | -1.29 % |
| 0.5 us | reltol 1e-5, chgtol 1e-16 | 3073 | 12.5 | 0.403786128 | -0.0016 % |
| 0.5 us | reltol 3e-5, chgtol 1e-17 | 2894 | 11.5 | 0.403784010 | -0.0021 % |
| 0.5 us | reltol 3e-5, chgtol 1e-16 (now) | 2356 | 10.6 | 0.403785785 | -0.0016 % |
| 0.5 us | reltol 1e-4, chgtol 1e-17 | 2120 | 9.1 | 0.403781286 | -0.0028 % |
| 0.5 us | reltol 1e-4 | 890 | 5.5 | 0.403064626 | -0.18 % |
| 0.5 us | reltol 1e-5, chgtol 1e-17, trtol 20 | 2453 | 10.8 | 0.403201344 | -0.15 % |

- A pre-roll at reltol 1e-4 alone cost half as much, but one of its runs at tt put a runt of 0.23 us on TRI at a top turn, the triangle's latch ringing numerically as it did before Gear and the charge tolerance were set. Every run of the search and its pre-roll keeps reltol 3e-5 and chgtol 1e-16.
- The search at ff_hot and 1.62 V failed because it started too far from balance. The pre-roll put VCTRL where an ideal triangle from VDD/4 to 3 VDD/4 gives the nominal duty, but the turns there lie about 16 mV lower, so the start was 4.5 % of duty away and the Broyden updates needed more than the eight runs allowed. VCTRL is now set from the triangle measured in each pre-roll run. The same search then settled at both supplies in six runs.
- Benches on a function window, a current or runs compared from one state (convert, power, ripple) stop at a 0.1 % update, and their last search run, from the state the update was taken at, stands as the window. supply and settling keep the 0.005 % stop and a separate ten-period window.
- The ripple bench runs its quiet window and its four phases from the settled state side by side, each in its own process with one ngspice thread, at the ripple's 0.1 us step.
