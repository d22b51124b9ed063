Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the
specification and the plan and worked concrete cases through it by hand. A second
reading of the plan later added three cases (S1 to S3). The first circuit was then
read and run at its benches, and the SW precharge that it brought to the plan was
read again (F1 to F5, P1 to P5). The corners-and-core work was read as netlists,
benches, configuration and pending list, and its CI was run on a clean clone (G1 to G8),
and the fixes to the plan were read once more (Q1 to Q4). The counter's sequences were
worked through against the plan when it was written (C1). The error model found two
more (M1, M2) when it first ran, and the supply ripple followed window by window one
(W1). Each row gives the failing
case, its severity, the fix and the test or run that covers it. Where the part that
covers a case is not built yet, the row says so and the case is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A strongly inverted pfet_01v8_lvt pair at ss_cold (threshold near 0.68 V)
       needs its source at 1.82 V with the inputs at 0.81 V, above a 1.62 V supply.
     - breaks function
     - The pair runs in weak inversion near 15 nA a side, which leaves room for the
       tail at the 1.57 V ripple trough.
     - Rows ``amp_tail_headroom`` (tail \|Vds\| at least 100 mV at 1.57 V) and
       ``amp_pair_current`` (within 5 %) at every corner. The loop bench prints
       omega_u at vdd_lo and vdd_hi.
   * - R2
     - Miller-node leakage of 7 pF at 105 C is nulled by 1.7 mV of input offset,
       0.37 % of reading. One small nfet drain alone leaks 4 to 5 pA there.
     - breaks a row
     - Cc near 200 pF with the pair's current divided by N near 35, junctions on that
       node balanced, no preset on it.
     - Row ``amp_offset_drift``: the offset at -40 C and 105 C against 27 C, with junction
       areas, in eight mismatch samples at ss_cold and ff_hot.
   * - R3
     - With a strongly inverted pair the offset from the divided branch grows 24 %
       from 27 C to -40 C, 0.29 % of reading at one sigma.
     - breaks a row
     - The weakly inverted pair of R1.
     - Rows ``amp_offset_sigma`` and ``amp_offset_drift``, whose bench prints each
       sample's offset at -40, 27 and 105 C. Row ``error_after_trim_mismatch``: the model
       bench in eight mismatch samples at ss_cold and ff_hot, each printing its offset at
       -40, 27 and 105 C.
   * - R4
     - Ten periods remove only 6 to 14 % of a residual in the slow loop mode, so a
       stop on SNS drift leaves up to 0.15 % of duty error, and with two states the
       drift can be zero while the duty is 0.09 % off.
     - breaks a row
     - Newton shooting on SNS and the integrator. The search stops when the update
       moves the duty by less than 0.005 %, and a following ten-period window must
       agree within 0.01 %.
     - ``tests/test_settle.py`` (a zero-drift start that must not stop), and the
       row ``settling_agreement`` (the settling bench, starts 1 % above and below agree within 0.02 %).
   * - R5
     - With 2 mV of ripple on VCTRL and 1 mV on the taps, a 200 us period of exactly
       200 ripple cycles shifts the code by 0.5 to 0.9 %.
     - breaks a row
     - VCTRL and the taps are filtered, the ripple at the comparator decisions stays
       under 0.3 mV in sum, and the bench runs four ripple phases.
     - Row ``supply_ripple`` at tt and ss_cold, worst of four phases.
   * - R6
     - At ss_cold the diode divider carries 10^4 less current than at tt, so the
       ripple splits by parasitic capacitance and the mean thresholds move 4 to 10 mV.
     - breaks a row
     - A capacitor across each diode, sized at ss_cold. The diodes were for a time
       replaced by a poly ladder, which the specification does not allow (G1).
     - The divider's ripple bench at ss_cold (mean tap shift at most 0.3 mV) and the
       row ``oscillator_startup``.
   * - R7
     - Both trim readings are quantized too, so at 50 kOhm the error can reach 0.20 %,
       and the bound is 62 Ohm at 6.2 kHz.
     - breaks a row
     - The bound \|e_R\| + \|(1 - x) e_50 + x e_400\| at the actual f_TRI, with stepped
       trim readings.
     - ``tests/test_model.py`` (50 Ohm at 5 kHz and 50 MHz, and 0.20 % at 50 kOhm with
       both trim readings 50 Ohm high and the reading 50 Ohm low), and rows
       ``error_after_trim`` and ``error_after_trim_mismatch``, whose model bench takes
       the bound at the f_TRI that its triangle deck measures.
   * - R8
     - Trim at 1.8 V leaves the offset's gain error 4 Vos/VDD and the SW-pin charge
       free to move with the supply, 0.17 % across the range.
     - breaks a row
     - sigma(Vos) at most 1 mV, a charging current that follows VDD so that f_TRI
       moves less than 3 %, and the model sweeping every term against VDD.
     - Row ``supply_change`` on transistors, and the triangle's supply bench. Rows
       ``error_after_trim`` and ``error_after_trim_mismatch``: the model bench reads
       at vdd_lo, vdd and vdd_hi with the blocks simulated at each supply.
   * - R9
     - The integrator slews at 3 to 5 V/s, so start-up takes over 100 ms and recovery
       from an open sensor about 240 ms.
     - misleading figure
     - VCTRL clamped just outside the triangle's span, and a boost of the first stage
       at large input error.
     - Row ``converts_from_powerup`` (60 ms from power-up at 50 kOhm), and the
       ``recovery`` make target from open and shorted sensors.
   * - R10
     - A 760-period start-up run takes 22 to 43 minutes of CPU.
     - misleading figure
     - The start-up run is bounded at 60 ms, and the planted circuit fault aims at
       the loop bench.
     - The CPU time of each bench in the README, from the last sign-off run.
   * - S1
     - The SW-pin charge is a gain error of C_SW R_ref f_TRI, 0.25 % of reading per
       pF. One pF of wiring added after trim moves every reading by 0.25 %.
     - breaks a row
     - A buffer of SNS drives SW while the switch is open (F4, P1 to P3). The model
       must still run over 3 to 15 pF, including a 10 pF change after trim.
     - Row ``precharge_per_pf``, and rows ``error_after_trim`` and
       ``error_after_trim_mismatch``, whose model takes C_SW from 3 to 13, 13 to 3, 5 to
       15 and 15 to 5 pF between trim and reading.
   * - S2
     - With the triangle locked to the clock, stepping the clock by 1/16 of a clock
       per period between trim readings lets the triangle follow, so all sixteen
       readings can share an error near one clock.
     - breaks a row
     - The trim readings spread the clock by about 1 %, and the model takes the
       larger of the locked and free bounds.
     - ``homir/trim.py`` and ``tests/test_trim.py`` (the clock plan, a triangle locked to
       the clock and one free of it), and ``tests/test_model.py`` (the trim readings take
       the locked bound).
   * - S3
     - A simulated period of 200.5 us makes the ripple's error cancel between two
       periods at every phase, while a chip at 200.0 us sees 0.28 %.
     - breaks a row
     - The ripple bench measures the settled triangle period and sets the ripple
       period to it divided by the nearest whole number of cycles.
     - Row ``supply_ripple`` (``benches/settled.py``, settled).
   * - F1
     - At ff, 105 C and 1.62 V the settling search stopped after eight runs with its
       last update at 0.020 %, so supply_change had no figure at ff_hot.
     - breaks a row
     - The search started with VCTRL placed for an ideal triangle from VDD/4 to
       3 VDD/4, 16 mV from where the turns lie there. VCTRL now starts where it slices
       the triangle measured in the pre-roll, and the same search settles in six runs.
     - Row ``supply_change``, met at every corner in the whole run of commit d660dcd
       (0.023 % at tt, 0.017 % at ss_cold, 0.057 % at ff_hot). The scatter at ss_cold was
       numerical and a third slow state, the diode taps; the search now runs at a 0.2 us
       step and trtol 2, and the divider is a poly ladder.
   * - F2
     - CI took 40 minutes on 8 cores, the ripple bench alone 37.
     - misleading figure
     - A profiled step limit and tolerances, a stop for each row, five-period search
       runs under the coarse stop, the ripple windows side by side (P4), the settling
       check moved to a make target, merged fingers in the extracted switch, and one
       coarse search shared by convert, power and ripple at each corner. The whole
       run of commit 4f1afda still took 65 minutes, most of it in the supply bench's
       two fine searches a corner. A second profile then set every settled-loop run
       to reltol 1e-4, chgtol 1e-15 C and trtol 2, 0.57 of the cost a period, with
       the settled duty at tt moved by 0.00005 %.
     - The bench times in the README from the whole run of commit d660dcd: 1059 s on
       8 cores, no bench over 15.5 minutes of wall time.
   * - F3
     - supply_ripple was 0.174 % at ss_cold, and the comparator alone referred 0.33 to
       0.52 mV of ripple to its decision, above the 0.3 mV planned for all decisions.
     - breaks a row
     - The comparator runs from VDD through about 200 kOhm and 19 pF, with a filtered
       NBIAS and a local pfet bias. The runt on TRI that held it back was numerical.
     - Row ``comp_ripple`` at tt and ss_cold (0.081 and 0.075 mV), and
       ``supply_ripple`` on the extracted core (0.030 % at tt, 0.024 % at ss_cold in
       the whole run of commit d660dcd).
   * - F4
     - The SW pin's 3 to 15 pF takes C_SW V_SNS from SNS every period, 0.25 % of
       reading per pF.
     - breaks a row
     - A buffer of SNS drives SW through a gate that closes as the switch opens and
       stays closed for the off-time (P1 to P3). The third buffer meets the per-pF row
       at tt and ff_hot but not at ss_cold (0.0035 %), and lags the SNS ramp by 0.44
       to 0.65 mV against 30 uV, so the top still holds the gate off.
     - Row ``precharge_per_pf`` at every corner, and the ``sw-capacitance`` make target
       (the whole loop with 3 and 15 pF). Both listed as open.
   * - F5
     - The time to a valid reading after power-up was shown only at 50 kOhm.
     - misleading figure
     - None to the circuit.
     - The ``recovery`` make target, run at commit 7013cea: a valid reading 36.5, 80.8
       and 94.9 ms after power-up at 50, 200 and 400 kOhm, 34.2 ms after a short and
       169.0 ms after an open sensor, none latched (README, Runs outside CI).
   * - P1
     - A buffer of 1.5 uA supplies 7.5 pC of the 29.7 pC that 33 pF needs in 5 us, so
       0.2 % of reading per pF still comes from SNS.
     - breaks function
     - A bias boost of about a microsecond from the gate's closing gives the output
       stage about 1 mA, and the gate is a wide transmission gate.
     - Row ``precharge_per_pf``.
   * - P2
     - Once the gate opens, SW follows the SNS ramp and takes C_SW times it from SNS,
       and a held SNS in the bench hides it.
     - breaks a row
     - The gate stays closed for the whole off-time and the buffer's input is chopped
       by TRI, whose edge halves each off-time. The precharge bench runs with R_ref,
       the 10 nF and the thermistor.
     - Row ``precharge_per_pf`` at D = 0.1 and 0.8.
   * - P3
     - A buffer of VA holds SW 16 mV above SNS while the gate is closed.
     - breaks a row
     - The buffer follows SNS.
     - Row ``precharge_per_pf`` at every corner.
   * - P4
     - The ripple bench runs five windows in series after its search.
     - misleading figure
     - It settles once and runs the quiet window and the four phases side by side.
     - The settled bench's time in the README, whose ripple windows now run there.
   * - P5
     - 0.005 % per pF for a 10 pF change is 0.05 %, above the pin's 0.04 % budget.
     - breaks a row
     - The limit is 0.003 % per pF.
     - Row ``precharge_per_pf``.
   * - G1
     - The triangle's thresholds came from a poly ladder of four 2.7 MOhm sections,
       not the diode-connected PMOS divider that the specification names.
     - breaks the specification
     - Four diode-connected pfet_01v8_lvt, each in its own well with 9 pF of MIM
       across it, start the taps at their quarters by the capacitive split, with a
       small MIM to VDD on each tap that returns the charge of its wire and poly
       loads. The filters and their balance copies stay.
     - Row ``divider_settling`` (each tap within 5 mV of its final level 2 ms after
       power-up) at every corner, ``divider_tap_shift``, ``oscillator_startup`` and
       ``supply_change`` at every corner, and ``make crossings``.
   * - G2
     - convert, power and ripple read one settled state that the first of them
       stored, so a bench run alone or under a fault was judged on another run's state.
     - misleading figure
     - One bench, settled, settles once at each corner and measures the duty, the
       supply current and the ripple windows from its own state. Nothing is stored
       between benches.
     - Rows ``converts``, ``power`` and ``supply_ripple`` on ``settled.*``.
   * - G3
     - With the precharge gate held off in the top, 3 and 15 pF on SW settled the
       loop 3.12 % apart, 0.26 % of reading per pF.
     - breaks a row
     - The precharge is in the top, with the short gate of G4.
     - Rows ``precharge_residual`` and ``precharge_residual_mismatch``, and the
       ``sw-capacitance`` make target with the precharge working (README).
   * - G4
     - A gate held for the whole off-time lets the buffer's Miller lag (440 to
       650 uV) drive the thermistor for the off-time, about 0.1 % of reading of
       drift after trim at 50 kOhm.
     - breaks a row
     - The gate closes only while SW rises, about 1 us, and the buffer has no chopper.
       The ramp term (1 - D) C_SW/C_L that this leaves is carried by the model.
     - Row ``precharge_residual``. ``precharge_per_pf`` and ``precharge_ramp_lag``
       keep their limits and stay listed as unmet with their records.
   * - G5
     - Rows run on the extracted core were labelled "schematic" in the README.
     - misleading figure
     - A row whose bench runs every drawn cell as its extraction is labelled
       "extracted core" in the README's table.
     - The README's results table.
   * - G6
     - The gate-phase fault aimed at a row that was not met, so only one circuit
       fault counted.
     - missing coverage
     - The fault now aims at the residual row. A second circuit fault,
       ``leak_balance_node``, ties the leakage-balance copies to the Miller node and aims
       at row ``error_after_trim`` through the model bench.
     - The sign-off's fault check.
   * - G7
     - The precharge in the top and benches that stand alone cost CI time that was
       not measured.
     - misleading figure
     - The cost of a settled period was measured with the precharge in the top. The
       search's finite-difference runs run side by side, each run simulates 3 % past
       its periods, the supply and coarse searches take four-period runs and the
       supply search a four-period window, the start-up run merges the drawn cells'
       fingers and ends once its last ten periods read within 5 % of the aim and
       still closing, the settled-loop benches run at nice 5, and the triangle's
       mismatch samples end at 1.2 ms.
     - The README's bench times from the final run: commit 6f7c6b7, with the counter,
       took 81.8 minutes on two cores beside a run on the other six, 28.4 minutes on
       those six, and 27.3 minutes on all eight alone. Commit 2f83605, with the model and
       agreement benches, took 38.2 minutes on all eight cores alone and about 268
       CPU-minutes, over both limits, which ``signoff/pending`` lists.
   * - G8
     - The precharge gate held off in the top stood from SW to ground with 1 V across
       it and drew charge from SW at 105 C, about -0.14 % of reading after trim.
     - breaks a row
     - With the short gate VPRE follows SNS, so the gate has only the buffer's offset
       across it while the switch is off.
     - Row ``switch_off_charge`` (the switch cell's off-state charge from SW, at most
       0.5 nA) at every corner.
   * - Q1
     - At ff_hot f_TRI is about 6.1 kHz, so the residual of 0.0025 % per pF at 5 kHz
       costs 0.03 % for a 10 pF change, against 0.01 % in the SW-pin line.
     - breaks a row
     - The residual gets 0.04 % of the budget, taken from the amplifier offset line.
     - Row ``precharge_residual``, and the model bench, which scales the precharge
       deck's residual to the triangle's frequency at the reading.
   * - Q2
     - Without a chopper the buffer's offset lands on every SW charge, and no bench
       sampled it.
     - breaks a row
     - The gate opens while the buffer is still boosted, and the buffer is sized for
       sigma(V_os) at most 1 mV.
     - Row ``precharge_residual_mismatch``, eight samples at ss_cold and ff_hot.
   * - Q3
     - With the precharge in the top the whole run was estimated at 260 CPU-minutes.
     - misleading figure
     - As G7, and the whole-loop decks run on KLU at a 0.5 us step limit.
     - The README's bench times from the final run: about 159 CPU-minutes on two
       cores (81.8 minutes) and about 163 on six, the decks counted at their wall
       time.
   * - Q4
     - At 50 kOhm the whole-change row reads the ramp term and the residual together,
       so it misses whatever the buffer does, and the fault reads like a working buffer.
     - misleading figure
     - The precharge bench reports the residual on its own under its own row, and
       the fault aims at it.
     - Row ``precharge_residual`` and the fault ``precharge_gate_phase``.
   * - C1
     - A triangle that stops leaves the counter waiting for its 50th falling edge, so
       no valid comes and the last reading stands unflagged.
     - breaks function
     - A total that would pass 2^20 - 1 ends the conversion at once with overflow set
       and valid pulsed, and the next conversion waits for the next falling edge of
       TRI.
     - The counter testbench's stopped-triangle and 420 us cases (row
       ``counter_bench``).
   * - M1
     - With the VCTRL clamps at 16:1, the low clamp leaked into its boost detector at
       105 C from about 80 mV inside the triangle at D = 0.1. The offset there was
       -340 uV at 1.62 V, and the model put the error after trim at 0.53 % at ff_hot.
     - breaks a row
     - The clamp devices are w=0.5 l=10, 160 times narrower over length than the tap
       devices. A narrower clamp (w=0.42 l=20) left the power-up operating point at
       ss_cold without convergence and was not kept.
     - Rows ``error_after_trim`` and ``error_after_trim_mismatch`` at ff_hot, the fault
       ``leak_balance_node``, and ``make trim-drift`` at ff_hot.
   * - M2
     - Held between the taps for its operating point, the triangle's latch can settle
       half-set in a mismatch sample, so that the ramp barely moves and no period ends.
     - breaks a row
     - The model's triangle deck holds TRIV below VLO for the operating point, which sets
       the latch to rise, and lets go after 1 us.
     - The model bench in its sixteen mismatch samples.
   * - W1
     - Under ripple at ss_cold VLO fell 1.4 mV over 15 ms, and later windows passed 0.2 %.
     - breaks a row
     - The VCTRL clamps take their levels from a diode chain of their own.
     - ``make ripple-windows`` at tt and ss_cold.
