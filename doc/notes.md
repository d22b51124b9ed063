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
- The poly ladder that had replaced the diode divider is not the divider that the specification names, so the diodes came back (four pfet_01v8_lvt, each in its own well, 9 pF across each). Restored as they were (w=2 l=4), they left VHI 11.4 mV low 2 ms after power-up at ss_cold, the mid tap 9 mV and VLO 5.8 mV, relaxing over about 7 ms. The 37 fF to substrate of each filter and balance poly segment and the wire loads take charge from the taps at power-up, which the balance copies do not return. Small MIM capacitors to VDD now return it.
- Put all at the taps (1.03 pF, 20 fF and 114 fF), that compensation started the taps within 0.2 mV but raised the ss_cold ripple shift to 0.298 mV, because at 1 MHz the filter resistors hide most of their own poly. Only the loads at the taps are compensated there, the deeper poly on the balance nodes, and the shift is 0.017 mV.
- With the split doing the settling, l=6 in place of l=4 halves the chain's current (26 nA at tt, 0.41 uA at ff_hot) and leaves 0.86 mV at ss_cold 2 ms after power-up. A chain that recovered a 15 mV error by itself within 2 ms would draw about 2.5 uA at ff_hot.
- A corner header prepended to a deck by hand lost to the deck's own `.param vdd=1.8`, so an ss_cold comparison ran at 1.8 V. The sign-off drops a deck's own copies, so decks built by hand must do the same.
- The twg bench's tap error of about 0.001 mV at tt and ff_hot was refused by the sign-off as a figure that seems to lack its unit's prefix, so the bench lists it in as_printed.

## Error amplifier

- The first cut measured 58 uV of input noise from 0.1 to 40 Hz. Its second-stage load was mirrored from NBIAS, which carried the bias cell's 1/f noise to the output, where the gain is lowest. The load is now 9 MOhm of poly to VDD, and the noise is 16 uV at tt.
- The DC gain then fell to 64 dB, because the divided units had too little output resistance. They became stacked units and then real cascodes, and A0 is 101 dB at tt.
- A 1 MHz supply ripple was rectified by a weakly inverted pfet second stage and moved the output by millivolts within microseconds. The second stage is an nfet referred to VSS, with its load to VDD.
- ngspice's default gmin of 1e-12 S across every junction faked 0.2 to 1.2 mV of offset that moved with the supply and the temperature, because the Miller and mirror nodes carry only 0.5 nA. Every run sets gmin to 1e-15 S.
- An nfet self-cascode with a short top device never brought the lower devices into saturation. A separately biased cascode replaced it.
- `set rndseed` in `.spiceinit` does not fix the kit's mismatch draws, while `.option seed=N` does.
- The w=1 l=4 detector units of the boost carry about 0.6 of the current that their width over length implies, so the first boost gave only 24 V/s. Its output devices were raised to m=4, for about 41 V/s.
- The first clamp levels sat only 1 to 12 mV outside the taps. The tap-side devices were widened to a 16:1 ratio, and the clamps now hold VCTRL 40 to 50 mV outside the triangle.
- The error model then put the error after trim at 0.53 % at ff_hot, against 0.5 %. At 105 C and 1.62 V the offset at D = 0.1 was -340 uV, against -84 uV at D = 0.2 and 48 uV at the trim point, which is 0.09 % of reading at 50 kOhm. With the clamps' drains cut the same operating point gave -42 uV, so the low clamp leaked into its boost detector from about 80 mV inside the triangle. Clamp devices of w=0.42 l=20 (about 380 times narrower over length than the tap devices) brought the offset there to -64 uV and the model to 0.46 % at ff_hot, but the power-up deck's operating point at ss_cold, with the supply at zero, then failed every gmin and source stepping and the transient operating point as well. The clamp devices are w=0.5 l=10 (160 times), the offset there is -106 uV, and the power-up operating point converges at tt, ss_cold and ff_hot. The clamps act further outside the triangle than before, which the recovery runs of the new circuit measure.

## Settled-loop benches

- The first shooting search diverged. Its pre-roll started from an operating point with VCTRL held by an initial condition, but the Miller node sat where the input error put it, so VCTRL jumped away when released and the loop spent the pre-roll clamped. The finite-difference Jacobian of a clamped loop is meaningless, and Newton stepped SNS to 2.2 V. The pre-roll now only brings the fast nodes to their levels, and the search starts from the ideal balance (SNS at VA, VCTRL at the duty R_sen/R_ref), with the integrator moved by shifting the nodes on the output side of the Miller capacitor.
- The second search converged in noise. At the default reltol of 1e-4 two runs a few millivolts apart differed in duty by about 1e-4 at random, so the finite-difference Jacobian was wrong and Broyden wandered. The settled-loop decks run at reltol 1e-5, where a 0.5 mV and a 2 mV step give responses in proportion.
- A search that moved only SNS and VCTRL between runs reported a settled duty that drifted by 0.02 % per ten periods when the run was continued. The amplifier's mirror node (0.45 nA into several pF, near 0.5 ms) was carried over from another balance in each run, and its relaxation shifted the integrator differently every time. Each run now starts from the nearest recorded section with every node moved along the slow manifold, the plane fitted to the search's sections. A 40-period continuation from the settled state at tt then held its duty within 1e-6.
- At ss_cold the same search wandered, with the section's SNS moving by 0.3 mV between runs that started 0.2 mV apart. The triangle generator alone showed the cause: its period jittered by 0.2 us from one period to the next, at random, because ngspice's default tolerances are coarse against the nA and sub-nA currents of the comparators and the divider there. A charge tolerance (chgtol) of 1e-17 C alone removed the jitter, so that the period only trends as the taps settle, at about 1.4 times the CPU time. The settled-loop decks set it, where abstol of 1e-14 A did not help and abstol of 1e-15 A with it doubled the time.
- At ss_cold the divider's taps are charged by the comparators' kickback through diodes carrying 0.1 nA and settle over several milliseconds, so a settled state built on taps from the operating point drifted in the search's window. The pre-roll now repeats, re-centred each time, until no node outside the two slow states moves by more than 20 uV between sections, which took four to five runs of four periods.
- In the first whole sign-off run the ripple bench (one search, then five runs of two periods with 1 ns ripple edges) ran past the sign-off's default of 30 minutes at tt and at ss_cold, with eight such jobs sharing the machine. The settled-loop benches now have 90 minutes each.
- In the same run the supply bench failed at ff_hot: at 1.62 V, ff and 105 C the search stopped after eight runs of ten periods with its last update still moving the duty by 0.020 %, against 0.005 %. A slow loop mode there changes little over ten periods, so the search's view of it is noisy. An earlier trial with twenty-period runs converged at that point. The row stays open until the search is made to converge there.
- The search's cost per period was profiled at tt and 200 kOhm: ten periods from one pre-rolled state, one ngspice thread, with the machine fully loaded (commit e10c247). Nine points in ten lie within 2 us of an edge of the switch phase or of TRI, where each edge takes 370 to 700 steps under 0.1 ns, so the tolerances and not the step limit set the cost. ngspice's itl4 changed nothing there, and abstol of 1e-11 A moved the duty by 0.3 %. The search runs at a 0.5 us step limit, reltol 3e-5 and chgtol 1e-17, 31 % cheaper, where the settled duty at tt from starts 1 % above and below came within 0.00001 % and 0.0006 % of the one before (circuit of commit e10c247). At ss_cold and 1.62 V the ten-period duty scatters by about 0.01 % between states tens of uV apart, with these tolerances and with reltol 1e-5 at a 0.2 us step alike, so the search's updates there hover near its 0.005 % stop.

| Step limit | Options | Points per period | CPU s per period | Duty over ten periods | Change |
|---|---|---|---|---|---|
| 0.2 us | reltol 1e-5, chgtol 1e-17 (before) | 4509 | 16.6 | 0.403792409 | |
| 0.5 us | reltol 1e-5, chgtol 1e-17 | 3848 | 14.5 | 0.403787581 | -0.0012 % |
| 1 us | reltol 1e-5, chgtol 1e-17 | 2718 | 10.6 | 0.406172274 | +0.59 % |
| 2 us | reltol 1e-5, chgtol 1e-17 | 1536 | 6.5 | 0.398587523 | -1.29 % |
| 0.5 us | reltol 1e-5, chgtol 1e-16 | 3073 | 12.5 | 0.403786128 | -0.0016 % |
| 0.5 us | reltol 3e-5, chgtol 1e-17 (now) | 2894 | 11.5 | 0.403784010 | -0.0021 % |
| 0.5 us | reltol 3e-5, chgtol 1e-16 | 2356 | 10.6 | 0.403785785 | -0.0016 % |
| 0.5 us | reltol 1e-4, chgtol 1e-17 | 2120 | 9.1 | 0.403781286 | -0.0028 % |
| 0.5 us | reltol 1e-4 | 890 | 5.5 | 0.403064626 | -0.18 % |
| 0.5 us | reltol 1e-5, chgtol 1e-17, trtol 20 | 2453 | 10.8 | 0.403201344 | -0.15 % |

- A pre-roll at reltol 1e-4 alone cost half as much, but one of its runs at tt put a runt of 0.23 us on TRI at a top turn, the triangle's latch ringing numerically as it did before Gear and the charge tolerance were set. The pre-roll keeps the search's tolerances.
- chgtol of 1e-16 C let the triangle's period jitter again at ss_cold, so that the nodes at the section moved by 3.9 mV from run to run.
- The search at ff_hot and 1.62 V failed because it started too far from balance. The pre-roll put VCTRL where an ideal triangle from VDD/4 to 3 VDD/4 gives the nominal duty, but the turns there lie about 16 mV lower, so the start was 4.5 % of duty away and the Broyden updates needed more than the eight runs allowed. VCTRL is now set from the triangle measured in each pre-roll run. The same search then settled at both supplies in six runs.
- Benches on a function window, a current or runs compared from one state (convert, power, ripple) stop at a 0.1 % update, and their last search run, from the state the update was taken at, stands as the window. supply and settling keep the 0.005 % stop and a separate ten-period window.
- The ripple bench runs its quiet window and its four phases from the settled state side by side, each in its own process with one ngspice thread, at the ripple's 0.1 us step.
- At ss_cold the pre-roll used all eight of its runs at 1.62 V, because one node moved by 25 to 36 mV between sections: the inner node of a Schmitt trigger in the triangle generator, which floats on leakage there. The pre-roll now waits only for the references, the taps and the amplifier's inner nodes.
- With the new tolerances the settling bench's search from 1 % above stopped 0.018 % of duty away from the one from below, twice, with its last update at 0.002 % and its window agreeing. Its first Newton step had overshot by 15 mV on SNS, and the Broyden updates after it left the Jacobian too steep along the slow mode, so the update looked small while VCTRL was still 68 uV off. The window's drift over its ten periods showed it. The window is now also taken as a run of the map: its drift, through the Jacobian from the finite differences, must call for an update below the window's 0.01 %, or the search goes on from the window. A search may take twelve runs, because at ss_cold the duty of a ten-period run scatters by about 0.01 % between states tens of uV apart, and the updates there hover near the stop.
- The start-up run at 50 kOhm, saved from power-up at commit e10c247, had its duty within the 10 % window from 10 ms and within 1 % of its end value from about 24 ms, and put a runt of 0.26 us on TRI at 29 ms, which the window from 50 ms had never shown. The run now ends at 30 ms, with the charge tolerance of the settled benches set, which the triangle's latch needs.
- With the extracted core a search run cost 12 CPU-seconds a triangle period at tt with the machine otherwise idle (commit 5e787bb, 1235 equations). Device evaluation took 72 % of it, and the drawn switch alone brought 46 transistor instances, one for each finger, of which 36 form the idle precharge gate. Eight such runs side by side cost 1.15 times as much each, and fourteen 1.25 times. The settled-loop decks now merge the parallel fingers of one size into one instance with m and the mean junction sizes, which cut the cost per period by 27 % and moved the ten-period duty at tt by 0.00006 %. Fingers are merged only where the corner draws no mismatch.
- At ss_cold the search still wandered after the charge tolerance was set. Run on from one state, the duty of single periods jumped between about 0.3962 and 0.3984, and the period between 240.6 and 241.7 us, from one period to the next, while SNS and VCTRL stayed within microvolts. At a 0.1 us step and reltol 1e-5 every period was 241.94 us to 1 ns, so the jumps were numerical: with 0.5 us steps the turns at ss_cold, where the comparators' outputs ramp slowly, were found up to a microsecond late. A trtol of 2 removed the jumps at 34 % more cost, and a 0.2 us step limit removed them at no more cost than 0.5 us at ss_cold. The step limit is now 0.2 us in every settled-loop run, which moved the settled duty at tt by 0.00014 %, and the coarse search at ss_cold then converged in six runs.
- At ss_cold the pre-roll waited on a node of the second stage's poly load (xrl10.rb), which follows the integrator within nanoseconds, so every re-centring of VCTRL moved it by most of its own step. Those load nodes are now left out of the pre-roll's wait.
- The diode divider carried 0.1 nA at ss_cold, and its taps settled over milliseconds as the comparators' kickback charged them, a third slow state beside SNS and the integrator. The divider is now a poly ladder of four 2.7 MOhm sections with the same capacitors across them. Its taps sit at exact quarters of VDD and settle within about 25 us at every corner, the divider's ripple bench reads no tap shift, and the settled duty at tt moved by 0.0001 %.
- At ss_cold and 1.98 V the latch still answered some bottom turns 0.17 us early at the 0.2 us step, two periods in eleven, which moved the ten-period duty by about 0.016 %, three times the fine stop. A truncation tolerance (trtol) of 2 in place of ngspice's 7 made every period the same to 4 ns. The searches with the 0.005 % stop (supply, settling, sw_capacitance) run at trtol 2, which at tt costs about 30 % more a period and moved the ten-period duty by 0.0016 %. Their pre-roll and the coarse searches keep trtol 7.
- The fine searches at trtol 2 took 76 to 84 CPU-minutes a corner in the whole run of commit 4f1afda, and the ripple bench 49 to 53, which held CI near an hour. A new profile ran five periods from one state at tt and 1.62 V (circuit of commit 93dcc6a, five runs side by side on the 8 cores) and compared the duty and the end of both slow states against the search's set then, reltol 3e-5, chgtol 1e-17 C and trtol 2. The truncation tolerance of 7 left in the pre-roll and the coarse searches moved that duty by 0.1 %, because the triangle's turns came up to 0.4 us early, so the coarse stop of 0.1 % sat at the level of that error.

| Options (0.2 us step limit) | Time points | CPU s | Duty change | End of VCTRL |
|---|---|---|---|---|
| reltol 3e-5, chgtol 1e-17, trtol 2 (before) | 30175 | 44 to 54 | | |
| reltol 3e-5, chgtol 1e-17, trtol 7 (pre-roll before) | 20980 | 39 | -0.099 % | |
| reltol 3e-5, chgtol 1e-15, trtol 2, bypass | 18926 | 21 | -0.0009 % | -10.5 uV |
| reltol 1e-4, chgtol 1e-14, trtol 2, bypass | 10109 | 10 | -0.087 % | |
| reltol 1e-4, chgtol 1e-15, trtol 2, bypass | 15047 | 14 to 20 | -0.00003 % | |
| reltol 1e-4, chgtol 1e-15, trtol 2 (now) | 15015 | 25 to 27 | -0.00014 % | 0.0 uV |
| the same at a 0.3 us and a 0.5 us step limit | 13386, 12042 | 25, 23 | -0.0003 %, -0.0002 % | 0.1 uV |
| trapezoidal integration | 22415 | 40 | -0.21 % | |

  Device bypass looked free over five periods but moved the settled duty at tt by 0.004 % at 1.62 V with reltol 1e-4 and by 0.006 % with reltol 3e-5, against the 0.002 % allowed; its small drift of VCTRL a period adds up over the slow mode. Without bypass, reltol 1e-4 and chgtol 1e-15 C at trtol 2 settled the loop at tt to 0.39684185 at 1.62 V and 0.39674945 at 1.98 V, against 0.39684165 and 0.39674954 with the set before (0.00005 % and 0.00002 %). Every settled-loop run (pre-roll, searches and windows) and the start-up deck now use it. Alone with the other two corners and the ripple bench on the machine, the supply bench took 17 to 19 CPU-minutes a corner and about 10 minutes of wall time, the ripple bench at tt 12 CPU-minutes, and the start-up bench 9.5 minutes of wall time. The whole .ci/run on a clean clone at commit d660dcd then took 1059 s on the 8 cores, against 3914 s at 4f1afda. In that run supply_ripple read 0.030 % at tt and 0.024 % at ss_cold, against 0.014 % and 0.037 % at 4f1afda, where its windows ran at trtol 7 and their turns carried the error above; all four phases at tt now shift the reading the same way, by -0.006 to -0.030 %. supply_change moved by less than 0.0004 % at each corner.
- The pre-roll waited until no node outside the slow states moved by more than its quiet level between sections. The amplifier's inner nodes follow its input error and the integrator, and each pre-roll run re-centres both, so at ss_cold and at tt with 1.62 V its mirror and boost copy moved by 30 to 250 uV from run to run however long it went on, and the fine pre-roll used all eight runs. The pre-roll now waits only on the references, the taps and the bias, after at least four runs, which is eight of the mirror's time constants.
- convert, power and ripple settle the same loop with the same stop at one corner, and each ran its own search. The first of them to start now runs it and the others read its state, keyed by the netlists, the board and the stop. At tt the three benches took 34 CPU-minutes together, of which the five ripple windows took 22.
- The first shared search keyed each bench's netlist by its whole text, whose first comment line names the bench, so convert, power and ripple at tt each ran the search. The key now leaves out comment lines.
- With the ladder in place, the twg_supply bench read 27.7 % of change at ss_cold, where the triangle's periods at both supplies differed by 0.9 %. It counted the falls of TRI from the samples of the whole run and then asked the measures for the last four by number, and the measures found one fall fewer, so three periods were taken as four. The bench now measures four periods from the first top turn after 1 ms, and runs 2.6 ms in place of 3 ms, since the ladder's taps settle at once.
- The start-up bench now runs 20 ms in place of 30 ms. At 50 kOhm it read a duty ratio of 0.9755 at tt, well inside the row's window, in 14 CPU-minutes.
- With the precharge in the top a settled-loop period cost about 3000 time points at tt (2650 at ff_hot, 3190 at ss_cold) and 26 to 31 CPU-seconds with the machine oversubscribed. Of those points, the 0.2 us step limit forced about 920 a period, each turn of TRI took about 230, the switch's closing 260, its opening with PRE's rise 540 and PRE's fall about 350. The precharge's two events thus cost about 630 points a period more than the switch's opening alone. One five-period search run from the same section (commit ef64e7f with the ladder divider, run alone beside four others), at four step limits:

| Step limit | Points at tt | CPU s at tt | Duty at tt | Points at ss_cold | CPU s at ss_cold | Duty at ss_cold |
|---|---|---|---|---|---|---|
| 0.2 us (before) | 17982 | 155 | 0.40073366 | 18967 | 169 | 0.40072367 |
| 0.5 us (now) | 14783 | 139 | 0.40073379 | 15053 | 150 | 0.40072417 |
| 1 us | 13806 | 144 | 0.40073449 | 13834 | 149 | 0.40072424 |
| 2 us | 9078 | 91 | 0.39577883 | | | |

- The 0.2 us limit had been set before the truncation tolerance of 2, which now alone keeps the turns at ss_cold in place. At 0.5 us the duty moved by 0.00003 % at tt and 0.00012 % at ss_cold, every period length stayed the same to 10 ns, and a run cost 10 to 12 % less CPU. At 1 us the steps took more iterations and the CPU did not fall, and at 2 us the turns came early and the duty fell by 1.2 %. Every settled-loop run now has the 0.5 us limit, and the ripple windows keep their 0.1 us step.
- A first whole run with the precharge in the top and benches that stand alone (commit ef64e7f, 8 cores) was stopped after 50 minutes, with the supply and ripple parts still running and the load near 20. Each supply search spent five pre-roll runs (about 25 periods), three finite-difference runs, three to five Newton updates, each moving the duty by about half the one before along the slow mode, and a ten-period window. Each ripple window cost about 7 CPU-minutes for its 2.35 periods, 56 time points at each of the 400 ripple edges a period. The start-up run had not come within 5 % of its aim by 13 ms, its duty having overshot to 1.28 times the aim near 10 ms. CPU time a period was 1.3 to 1.6 times higher with the machine oversubscribed than alone.
- KLU in place of ngspice's own sparse solver cut a five-period search run at tt from 105 to 78 CPU-seconds and a 40 us ripple stretch from 22.1 to 16.5, run alone, with the same time points and the duty moved by 0.00001 %. Every whole-loop deck now uses it.
- The coarse and supply searches now end their pre-roll after two runs once the references, taps and bias rest, where the fine stop keeps four. The supply searches stop at 0.05 %, a sixth of the row's limit, in place of 0.02 %, which took one or two more five-period runs each.
- `signoff sim` refused the divider's tap shift of 0.0041 mV at ff_hot (0.0055 mV at ff_hot_lo in make crossings) as a figure that seems to lack its unit's prefix, so the row read "not measured". The whole sign-off run of commit 45f9a3e took the same figure. The divider_ripple, supply, settled and precharge benches now list the figures that can lie far below their limits in as_printed, so that a single bench run judges them too.
- The pre-roll's runs now take three periods each in place of four, the first from the operating point with its margin of 1.6.
- On 2 cores the sign-off runs two benches at once, and with every finite-difference run and ripple window in a process of its own up to twelve simulations shared the two cores. The settled bench then took 31.6 CPU-minutes at tt and 37.7 at ss_cold, against 27.4 at tt with the machine loaded to about eight. The process pools now hold no more workers than the cores that the run may use.
- The settled bench at ff_hot took 6.1 CPU-minutes on an otherwise idle machine (commit af3ca89) and 11.2 in the whole run of commit 4cca4f1 on six cores, with the same duty ratio. The CPU minutes in the README's time table are those of a full machine.
- The whole run of commit 4cca4f1 took 40.5 minutes on six cores and the run of 45f9a3e 115.2 minutes on two, against 30 and 100. On two cores the benches took about 231 CPU-minutes: supply 96, settled 80 (of which the ten ripple windows about 46), start-up 20 and the block benches 35. Each search run simulated 15 % more than its periods and four times LEAD after them. The periods of one search's runs differ by far less than that, so a run now takes 3 % and one LEAD more, and only a pre-roll's first run, whose period is not yet known, keeps its 1.6. The settled bench at tt then gave the same duties in every search run and window, and the same ripple shifts, to every printed digit, in 27.8 CPU-minutes against 30.0 in the whole run of 4cca4f1. With a five-period window as well, the supply bench at tt took 18.9 CPU-minutes with about ten simulations on the eight cores, against 24.8 in that run.
- The supply searches now take four-period runs and a four-period window, whose drift through the probed Jacobian is checked as well, in place of five-period runs and a ten-period window. At ss_cold the change read 0.0114 % with five-period runs and that window and 0.0172 % with four-period runs, both far inside the search's 0.05 % stop, and cost 21.1 and 19.5 CPU-minutes. The settled bench's coarse search takes four-period runs too, and keeps its ten-period window, from which converts and power are read.
- The start-up run now merges the drawn cells' fingers as the settled-loop runs do, and so is a command bench that writes its deck around benches/startup.sp. It ends at the first check at which the last ten periods read within 5 % of the aim and nearer it than the ten before, which at tt is 14 ms (duty ratio 1.0456) in place of 16 ms, where both windows had to read within 5 %. The board's 10 nF at SNS sets that last approach, about 2.5 ms at 50 kOhm. It took 14.6 CPU-minutes with about ten simulations on the eight cores, against 35.4 minutes of wall time in the whole run of 4cca4f1.
- A pre-roll that ends after its first centring run once the references rest (one run fewer for the coarse and supply stops) was tried at commit 96fa06c. Every supply search then took six runs in place of three or four, with 21.1 CPU-minutes at tt against 19.0, and the change at tt read 0.0152 % against 0.0555 %. The settled bench at ff_hot took six runs and read a duty ratio of 0.99956 against 1.00135. The amplifier's inner nodes, left 4 % of their start in place of 1 %, drift through the search's runs, so the least count stays at two.
- The whole run of commit 96fa06c, with the tighter margins, the four-period searches and the start-up run on merged fingers, took 5772 s (96.2 minutes) on two cores (taskset -c 0,1) beside other work, against 115.2 before, and 2151 s (35.9 minutes) on six beside it. On two cores the supply bench took 62.0 CPU-minutes (96.1 before), the settled bench 73.7 (80.4), the start-up run 12.6 (19.8 minutes of wall time before).
- With the settled-loop benches at nice 5 and the shorter mismatch samples (commit 5072f98), the start-up run ended after 1063 s of wall time for 15.9 CPU-minutes on six cores beside a 2-core run, where it had taken 28.9 minutes, and the settled benches, which yield to the decks, ended the run instead. The whole run took 2128 s on those six cores, 5124 s (85.4 minutes) on the other two and 1242 s on all eight alone.
- The supply bench was tried with the high-supply search taking the low one's finite-difference Jacobian and making only its run from the start before its Newton updates. At tt it read 0.0593 % in 12.9 CPU-minutes. At ff_hot, where the map's slow multiplier is 0.965 and so the slow column of G is only -0.035, the borrowed Jacobian's error along that mode let the stop rule and the window's drift check both pass after one run, and the change read 0.1727 % against 0.0340 % with its own finite differences. A search's stop rests on its own Jacobian, so each search keeps its finite differences.
- The start-up run kept about 57 % of a core in the whole run of commit 96fa06c on six cores (16.4 CPU-minutes in 28.9 minutes), with more than twenty search runs and windows sharing the machine, and it ended the sign-off's run. The settled-loop benches now run at nice 5, so that the start-up run and the decks keep their cores.
- The twg_mismatch samples now run 1.2 ms in place of 2 ms. Two samples read the same slope mismatch within 0.0005 points and the same shortest half period within 0.2 us, at 38 % less CPU.
- KLU was tried on the block benches. The twg and comp benches had each run 13 CPU-minutes at tt without ending, against about 1.6 and 1 minutes without it, and were stopped. twg_supply took 28 % less CPU but its low-supply period came out 0.12 % longer, which moved the row from 0.7202 % to 0.8430 % at tt, and divider_ripple was no faster. The block benches keep ngspice's own solver.
- A ripple window was profiled at tt from the state of the whole run of 4cca4f1, run alone by hand without the sign-off's start-up file: 51359 time points and 193 CPU-seconds for a phase, 8398 points and 47 seconds for the quiet window. Each ripple edge costs about 48 points: after the ramp's corner the step falls to about 3 ps and then grows by 1.3 to 2 times a step. A 0.5 us step limit gave the phase window the same points. A truncation tolerance of 4 took 16 % fewer points and 11 % less CPU and moved that phase's shift from -0.0131 % to -0.0111 %, and reltol 2e-4 moved it to -0.0033 %. The windows keep the settled-loop tolerances.

## Layout

- The input pair was first drawn as one diffusion of 30 um fingers. Magic's full rules refused it under LU.3, because the middle of a 30 um p+ finger lies 15 um from any tap. The row is now D, AB, BA, D, each group on its own diffusion with an n-tap column between groups, so every p+ point is within 14.7 um of a tap. A longer gate would break the rule again.
- In the switch's 5 um fingers a centred licon array left li.5 short (0.075 um against 0.08 um at the finger ends). The licon columns now keep 0.08 um from the diffusion ends.
- A res_high_po segment is drawn as the kit's generator draws one: 2.08 um poly heads with three 0.19 x 2 um licon slots, and li reaching 0.08 um onto the body. Magic takes l from the resistor marker (66/13), so the marker is drawn exactly 383 um long.
- The pair's n-well adds about 0.5 pF from BODY to VSS, and in the amplifier BODY is the tail. The pair's inputs and drains carry 29 to 34 fF each after extraction, against the 5 fF estimated before.
- In the pair bench a 100 MOhm shunt across the 30 nA tail source added 6 nA. The shunt is now 1 GOhm.
- In ngspice a second `op` starts a new plot, so values from the first are read as `op1.NAME`.

## SW precharge

- A gate that closes on SW only while it rises would leave SW following the SNS ramp through the thermistor for the rest of the off-time, taking (1 - D) C_SW / C_L of the reading, 0.009 % per pF at 50 kOhm. The gate therefore stays closed for the whole off-time and the buffer follows SNS, with its input pair and mirror chopped by TRI, whose edge halves each off-time.
- Plain pfet chop switches stalled SW at 0.8 V, where they barely conduct at ss_cold. They are transmission gates with an lvt pfet.
- The boost mirrors first ran from the shared NBIAS and kicked it by 30 mV at each boost, through the channel charge of drains that collapse while the boost is off. They now have a local 100 nA diode with a capacitor, which kicks by about 4 mV.
- In the precharge bench's AC run, an operating point with SNS held only by resistors latched with VPRE at the rail: an input common mode above about 1.4 V collapses the nfet pair, and SNS then follows VPRE through the thermistor. In the transient check from either rail the buffer came back to mid-supply at every corner.
- The buffer's output stage gate node sits 26 to 49 mV lower while boosted than at rest, so each boost end leaves 14 to 18 mV on SW that decays over 10 to 40 us. With a 1 mV systematic offset from narrow mirror pfets, this makes the mean of V(SNS) - V(SW) over the off-time 4 to 14 mV, far above the 30 uV aimed at and larger than the Miller lag of about 1 mV. Such a lag shifts the reading by R_ref (1 - D) lag / V_SNS, several % at 50 kOhm, which trim would remove only at 27 C.
- A feed-forward capacitor from SNS into the first stage's output doubled the Miller current instead of cancelling it. Into the mirror's diode node it cut the lag from +1.0 to -0.2 mV at tt, but the mirror pole then fell near crossover and the boosted phase margin dropped to 34 degrees.
- Building every sink, the tail and the boost from one nfet unit as separate identical instances (the kit's model refuses m on these devices) brought the boosted and resting levels within 0.5 mV, but that variant reached 0.0075 % per pF at ss_cold.
- A gate three times wider took the charge per pF at ss_cold from 0.0054 to 0.0036 %, and two slow inverters before PH's NAND widened break before make from 0.1 to 0.2 ns to 0.8 to 1.4 ns.
- With the buffer in the top, one search run of five periods took about 5 minutes at tt on the loaded machine, three to four times the loop without it, and the start-up bench ran past 40 minutes. Together with the lag above, this kept the buffer out of the top for now: the gate is held off there and SW still charges from SNS.
- The third buffer builds every sink from one nfet unit (w=0.42 l=2, about 85 nA) and every mirror and output pfet from one pfet unit (w=0.42 l=0.35, about 42 nA). The boost adds 96 units to each rest unit of the tail, the mirror and the output stage, so every density, and with it x, is the same boosted or at rest. The boost pfets join x through a transmission gate and are pulled to VDD at rest. The boost lasts 0.42 to 0.50 us after PRE rises and after CHOP falls.
- It gives 0.0015 % per pF at tt, 0.0035 at ss_cold and 0.0012 at ff_hot, a mean lag of 444, 653 and 632 uV, and 0.83, 0.83 and 0.88 uA. The long boost-end glitch is gone. Each boost end still puts about +60 fC into VPRE, leaving SW 4 to 20 mV high for 0.3 to 1 us. A 32 to 50 fF capacitor from boost_d to VPRE made per_pf worse (0.0053 to 0.0063 at ss_cold), which we do not understand yet.
- Switched boost units change their gate charge as their drains switch. On the shared NBIAS this left the rest sinks 2.5 mV low for about 10 us after each boost. On a local copy behind 1 MOhm and 20 pF, the kick at the end undoes the one at the start.
- At ff_hot a pfet with l=0.15 leaks about 90 nA/um at Vgs = 0, against 3 pA/um at l=0.25 and 10 pA/um for an nfet at l=0.15. Logic and switches at l=0.15 raised the buffer to 1.4 uA, and their leakage into x and the mirror gate gave 8 mV of offset that chopping does not remove. Every pfet that is off at rest now has l of at least 0.25.
- With an ideal source in place of the buffer, the gate alone gives 0.0011 % per pF at ss_cold. Near the end of SW's rise its resistance reaches 2.7 kOhm at 1.62 V and -40 C (120 Ohm at tt, 39 Ohm at ff_hot).
- At 50 kOhm the per-pF figure is a small difference of large parts and moved by up to 0.001 with small changes. With the boost-gate transmission gate at l=0.5, the boosted loop rang at 9 MHz, and some variants met the row at every corner only because the ringing happened to cancel. The gate is now wide enough that the loop does not ring.
- The mean lag is mostly the Miller lag C_c s/gm1, about 0.6 mV at tt. Stability needs C_c of at least about 1.5 gm1 C_out/gm_out, so 30 uV at 15.5 pF would need about 140 uS, or 5 uA at rest, in the output stage. A feed-forward capacitor from SNS to the mirror gate cut the lag at 50 kOhm to 0.12 to 0.25 mV but doubled the per-pF figure, because the mirror gate must move at each boost end and settles slowly at rest.
- ngspice's reset brings back the deck's options, so the precharge bench always ran at the sign-off's reltol of 1e-4. With reltol 1e-5 and chgtol 1e-17 set after each reset, the ss_cold figure moved from 0.00354 to 0.00364 for the third buffer and from 0.00360 to 0.00345 for the second, at four times the CPU time. The bench also stores readings to six digits, so the figure resolves steps of 0.00002 %.
- A multi-finger device whose w/nf rounds above the unit (w=8.4 nf=20) finds no model bin. Finger counts that make w/nf exact (16, 32, 48, 64 or 96 times 0.42) work.
- In the precharge bench the third buffer costs 30 to 36 CPU-seconds a corner (the second 33 to 38) and about 1000 to 1080 time points per period (the second 1010 to 1070). The 0.5 us step limit forces 400 of them.
- The older notes above on the local 100 nA diode and on x sitting 26 to 49 mV lower describe the second buffer.
- The held gate's buffer lagged the SNS ramp by 444 to 653 uV over the corners, and that lag drives the thermistor for the whole off-time, about 0.1 % of reading of drift after trim at 50 kOhm. The gate now closes only while SW rises: the driver's PRE rises a gate delay after PHB (0.4 to 0.8 ns over the corners) and falls about 1 us later, timed by 1.8 MOhm of poly into 1 pF of MIM, so that the pulse spreads only with the passives (0.81 to 1.28 us). The buffer lost its chopper and boosts from PRE's rise until about 0.1 us after it falls, so the gate opens while the buffer is still boosted. The predriver cell is gone.
- With the short gate, a bench's charge through the thermistor holds the ramp term (1 - D) C_SW / C_L beside the buffer's residual, so the whole change per pF reads about 0.0095 % at every corner whatever the buffer does. The precharge bench now subtracts C_SW times SW's rise from the gate's opening to the switch's closing and reports the rest as the residual: 0.0006 % per pF at tt and ff_hot, 0.0010 % at ss_cold.
- In the precharge deck, `let half = vdd/2` picked up a vector that was not the parameter, and every measure on it failed. The parameter is now called supply.
- Readings kept in ngspice variables hold six digits, which quantised the residual to 0.00017 % steps. The bench keeps its readings in ppm of T/R_ref.
- With the gate-phase fault PRE never crosses mid-supply, so measures on its edges failed and voided the run. The bench now reads the gate's edges from the samples, so a gate that never closes still gives every figure.
- Without its chopper the buffer drew 0.93 uA at ss_cold, 0.98 uA in one mismatch sample. The resting output stage only holds VPRE while the gate is open, so it was halved to 0.71 uA.
- With the 45 um Miller capacitor the boosted buffer had 47 degrees of margin with the gate closed at tt. A 62 um capacitor gives 62 degrees, and its larger kick into x also cut the residual at ss_cold from 0.0014 to 0.0010 % per pF.
- The bench's running minimums of the gate gap and the pulse started at 1, below a pulse of 1.28 us in the bench's units, so a longer pulse never showed. They now start at 1000.
- A copy of a sign-off deck run by hand stopped with a fatal BSIM error (Drout negative). Such runs need the sign-off's .spiceinit beside them.

## Block benches

- The comparator's gain node and its output inverter's threshold follow the supply at different rates, which referred 0.3 to 0.5 mV of the 1 MHz ripple to its decision. The whole comparator now runs from VDD through about 200 kOhm and 19 pF, with NBIAS filtered and a local pfet bias on the quiet rail, and the shift is 0.081 mV at tt and 0.075 mV at ss_cold. A first version with 10 pF was held back because of a runt on TRI at ss_cold, which proved numerical (see below).
- The comp bench read 300 mV at ss_cold_hi and ss_passives_low. Near a crossing a ripple edge kicked the old comparator's output across and back within 10 ns, and the down crossing was taken as the first falling edge of the run, that glitch at 22.5 us instead of the decision near 55 us. The bench now takes the first edge on each side of the ramp's peak and counts any further edges in ripple_extra_edges. Read that way, the old cell gave 0.49 mV at ss_cold_hi and 1.75 mV at ss_passives_low.
- The old comparator drew 0.57 uA at ff_hot against its 0.5 uA. The gain node stops about 20 mV short of its rail there, and the lvt pfet of the output inverter still leaked 140 nA. On the filtered rail the same pfet's crowbar current sagged the rail by 200 mV at each decision at tt, and doubling the rail's capacitor then left the shift unchanged. With a pfet_01v8 the sag is about 13 mV, and 19 pF against 10 pF halved the shift at tt (0.185 to 0.093 mV), which now comes mostly through the pfet tail, in triode with the inputs at 1.35 V.
- At ff_hot with the inputs at 0.45 V the comparator's pfet pair has only 50 to 90 mV across it, and its drains sat 37 mV apart, because the summing diode carries twice the current of the folding diode. That gave 9 mV of offset and 1.3 us of delay at 10 mV overdrive. The folding diodes at the narrowest width bring the drains within 10 mV, the offset to 5 mV and the delay to 0.64 us. With the inputs at a quarter of VDD at ff, 105 C and 1.62 V (0.405 V) the offset is still 13 to 16 mV, in the old and new cell alike, so the bench keeps its inputs at 0.45 V.
- The filtered rail gives back a decision's charge over several microseconds, which the static-current window 3 us after a decision read as 37 nA more at ff_hot. The window is now 20 us after the decision.
- The triangle's up and down slopes differ by 1.0 to 1.6 % without mismatch, from the mirrors' drain voltages, and by up to 8.4 % over eight mismatch samples, because the mirrors run in weak inversion at about 90 nA.
- The reference loop of the triangle generator cannot be broken inside the cell, so its AC bench repeats the reference device for device and checks the copy's operating point against a powered-up instance of the cell (within 1.5 mV).
- A deck's own `.param vdd=1.8` wins when the deck is run by hand in ngspice. The sign-off repeats the corner's parameters after the deck, so there the corner wins.
- The triangle's slope mismatch came mostly from the nfet mirror pair, since the lvt pfets run in moderate inversion. Each mirror device now has two 1 MOhm segments of source degeneration, the reference's own resistor, so the drop is VDD/10 and follows the supply, and the devices are four times wider. Over eight samples the slopes now differ by at most 1.24 % at ss_cold and 1.34 % at ff_hot, where they reached 8.4 % and 6.0 %. The last plate of C_OSC was trimmed from l=23.3 to 20.7 um to bring f_TRI back to 5 kHz at tt.
- The runts on TRI seen at ss_cold in one mismatch sample and with the filtered comparator were numerical. In one 19 ns step the latch jumped to its other state with both its inputs low and jumped back on the next. The latch nodes hold a few fF, less charge than the default chgtol, so the step control does not follow them. chgtol of 1e-17 C removed the jump, so every bench that runs the triangle generator sets it.
- The precharge phases in the driver (two slow inverters before PH's NAND and the inverters for PRE and PREB) made the whole loop 55 % slower to simulate per period. While the buffer stays out of the top, the top keeps the plain driver, and the driver with the precharge phases is its own cell, homir_predriver, run in the precharge bench.

## Recovery sweep

- In a first trial of the recovery sweep, holding the loop at duty 0 with a shorted sensor, the triangle made a stray turn near its bottom while the switch was on, which gave two periods of 116 us that the pulse-width reader refused. A later trial on the present circuit did not show it. The hold now carries its state on through such a run and says so in its row.
- An edit to spice/ during a trial ended a run with "IC on non-existent node", so the sweep copies the cells into its run folder when it starts.
- Even so, the first whole run at commit 01c6f93 spent 37 to 40 s of CPU per period with twelve simulations sharing the 8 cores, which put the supply bench's searches near 75 minutes. The settling bench, which checks the search's stop rule at tt and does not bear on the circuit, now runs outside CI (make settling), and the benches with the coarse stop let their pre-roll end once no fast node moves by more than 200 uV.
- The hold runs with the sensor open found a runt on TRI in three runs out of three and the case gave up. Those runs used the coarse options, reltol 1e-4 without the charge tolerance that keeps the triangle's latch from ringing. With chgtol 1e-17 added to the coarse options, the first hold run read its periods without a runt.
- The open case then stopped at its first chunk, because the period reader refused a gate that was on at a top turn and went off within the period. That is how the loop leaves duty 1 after an open sensor, so the sweep's reads now count such a gate in each period for its own part, while a gate with more than two on-intervals in a period still fails.

## Supply ripple over time

- The settled bench compares only the first two periods after the ripple starts with a quiet window. Followed window by window for 17 ms (make ripple-windows at ss_cold on the circuit of commit 3fa65f1), the shift grew from 0.004 % in the first window to 0.2006 % in the window from 14.6 ms, above the 0.2 % row, while VLO fell 0.71 mV below the quiet run's by 5 ms and 1.4 to 1.5 mV by 15 ms.
- With the clamp pairs' gates held by fixed sources at the taps' levels in place of VHI and VLO (a deck for this search only, from one settled state at ss_cold), VLO stayed within 8 uV of the quiet run over the first millisecond of ripple, with no trend, where it fell 0.13 mV with the clamps on the taps. Taking the board's 1 pF off IBIAS changed nothing, although under ripple it moves NBIAS by about 1 mV and so every bias current by about 4 %.
- The same millisecond shows the drift shrinking with the tolerance: VLO fell 0.132, 0.058 and 0.010 mV at reltol 1e-4, 1e-5 and 1e-6. An abstol of 1e-14 A, ngspice's own sparse solver and trapezoidal integration each left it at 0.13 mV, and first-order Gear gave 0.068 mV. Most of the drift therefore comes from ngspice's integration of the charge that each 1 ns edge swings through the clamp pairs' gates, whose sources ride the ripple, and not from the circuit. The taps carry about 0.1 nA at ss_cold, so a residue of a few pA moves them by millivolts. The whole 17 ms at reltol 1e-6 would take about 3.7 times the CPU of a period at 1e-4, and it was not run.
- The clamps now take their levels from a diode chain of their own (homir_clampref, four lvt diodes at a quarter of the divider's width over length with 0.8 pF across each, 7.6 nA at tt and 15 pA at ss_cold), so the thresholds' taps carry only the inputs of the triangle's comparators and of its current reference. From the same state VLO then stayed within 8 uV of the quiet run over the first millisecond at reltol 1e-4, again with no trend, and make ripple-windows on the circuit of commit c2a243b read 0.0248 % at tt and 0.0252 % at ss_cold as its worst window, with VLO within 0.03 mV of the quiet run's throughout.

## Counter

- A comment in the counter claimed that a stopped triangle gives a flagged reading every 21 ms. The testbench's stopped-triangle case gave one flagged reading (total 1 048 575 at 20.974 ms) and then none, because after an overflow the counter waits for the next falling edge of TRI. The logic is kept, since the flag stays latched with the counts, and the comment now says one reading.
- A cycle model woken at every clock doubled the testbench's CPU time, about 4 to 6 us of Icarus time per clock over 4.3 million clocks, 2.1 million of them in the two overflow conversions. The model now wakes at each PWM or TRI edge and takes the samples of every clock edge since the last one at once.
- The stock flow's final report reads the extracted parasitics into its first corner only. Its own worst hold slack was 0.0988 ns where OpenSTA with the fast Liberty alone gave 0.1037 ns, and with the corners swapped the error moved to the slow setup slack (7.2133 against 7.4012 ns). `flow/run.py` therefore times each corner in its own session and fails when the flow's figures and these disagree by more than 25 ps.

## Error model

- The first model deck for the switch cell ran the whole netlist under a fixed PWM from SNS started at mid-supply, and gave 0.1 % of reading per pF between 3 and 15 pF, ten times what the precharge bench reads. It was not debugged. The model bench runs the precharge deck itself on the corner's header and cells.
- The triangle deck's operating point failed every gmin and source stepping and fell back to a transient operating point, which took a third of its CPU time. The deck held TRIV at mid-supply through a source that let go after 1 us, and the operating point converged at once. In one mismatch sample at ff_hot the latch then settled half-set between the taps, and TRIV moved 1.4 mV in 0.2 ms, so no period ended. TRIV is now held below VLO for the operating point, which sets the latch to rise.
- The model's first offsets came from operating points at the sign-off's reltol of 1e-4, which leaves V(SNS) about 90 uV loose, as much as the offsets being read. The operating-point deck runs at 1e-5. At 1e-6 and 1e-7 the operating point at -40 C and 1.98 V failed.
- In four of the eight mismatch samples at ss_cold, the triangle released at -40 C and 1.98 V sat near its hold level for about 0.3 ms before it began to rise, so the 0.4 ms run saw no whole period. The cause was not found. A condition without two top turns in the short run now gets a 1 ms run of its own, and the bench fails only when that one also lacks them.
- With the model and agreement benches the CI run of commit 2f83605 took about 270 CPU-minutes by the bench table, against about 160 before, so it no longer fits 100 minutes on 2 cores. The model bench costs 2.5 to 4 CPU-minutes a run on a full machine, 19 runs in all: its operating points start gmin stepping at every point of their DC sweeps at a reltol of 1e-5, and its triangle deck spends 15 to 17 CPU-seconds on each 0.4 ms run. The bench was not changed. On the machine of commit ee1ecc3 the whole run took 919 s on eight cores and 3120 s on two, within both limits.
- Single operating points at each servo duty failed at -40 C and 1.8 V (D = 0.8) once the clamps changed, through gmin stepping, source stepping and the transient operating point, and printed the previous point's values after the error. The deck now sweeps the duty with a DC sweep from 0.1 to 0.8 and fails on any error line.
- Run in a folder without the project's `.spiceinit`, the DC sweeps stopped on the kit's BSIM4 parameter check ("Fatal: Dsub is negative"). The block decks now write the same `.spiceinit` as the loop runs (one thread, hsa behaviour, no model check).
