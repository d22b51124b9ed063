# Homir

Homir is a thermistor readout IP for a power-management chip in SKY130. It converts an external battery thermistor of 50 to 400 kOhm into a duty cycle that a counter reads as a code. The sensor arm of a Wheatstone bridge is duty-cycled inside a pulse-width locked loop, so at balance the duty equals the sensor resistance over a 500 kOhm reference resistor on the board. The circuit runs from 1.62 to 1.98 V, shares its supply with the charger's switching logic, and is built from the kit's 1.8 V devices only.

On a fresh machine, from the project's root:

```
bash .ci/run    # installs what the project uses (apt and pip), then runs the tests and the whole sign-off
make sim        # the whole readout from power-up at 50 kOhm, typical corner
```

The sign-off is `signoff`, the project's sign-off command, which must be installed on the machine. Only a run that ends in SIGNOFF PASS is signed off. Rows that are not met yet are listed in `signoff/pending`, and while any stands there the run ends in SIGNOFF OPEN.

## Block diagram

```
 VDD ──┬───────────────┬──────────────────────┬──────────────────────────┐
       │ R_ref 500k    │ homir_arms           │ homir_divider            │ homir_bias
       │ (board)       │ 2 x 500k poly        │ 4 diode-connected pfets  │ from IBIAS
 SNS ──┤               ├── VA ── 20 pF        │ VHI = 3/4, VLO = 1/4 VDD │
 10 nF │               │      (homir_vafilter)└──┬───────────────────────┘
       │ R_sen         │                         │
 SW ───┤          SNS ─┴─► homir_amp ── VCTRL ─► homir_comp ◄── TRIV ── homir_twg ── TRI
       │                   (Miller integrator)       │                  (5 kHz triangle)
   homir_switch ◄──────── homir_driver ◄─────────────┴──► PWM
       │   ▲ VPRE              │ PRE (1 us after each opening)
       │   └── homir_prebuf ◄──┘ (buffer of SNS)
 VSS ──┴──────────────────────────────────────────────────────────────────────────────
```

The error amplifier integrates SNS against the ratio node VA. Its output VCTRL is compared with a 5 kHz triangle that spans VDD/4 to 3 VDD/4, and the comparator's output drives a transmission gate from SW to ground. At balance no average current flows into SNS, so D = R_sen / R_ref. The counter reads D as on-clocks over total clocks of a 50 MHz clock across whole triangle periods.

The amplifier clamps VCTRL just outside the triangle's span, so that the loop winds back quickly after power-up or an open or shorted sensor. The clamps take their levels from homir_clampref, a second chain of four diode-connected pfets, so that the thresholds' taps carry only the inputs of the triangle's comparators and of its current reference.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| IBIAS | input | 100 nA from the bench, sunk by a diode-connected nfet |
| SNS | analog | sensor node: R_ref to VDD, 10 nF to VSS and the thermistor's top on the board |
| SW | analog | the thermistor's bottom, switched to VSS on chip |
| PWM | output | high while the switch conducts |
| TRI | output | high while the triangle rises |
| clk | input | counter: 50 MHz counting clock |
| rst_n | input | counter: reset, asserted low asynchronously and released on the second rising clock edge |
| pwm | input | counter: from PWM |
| tri_dir | input | counter: from TRI (`tri` is a keyword of SystemVerilog) |
| on_count[19:0] | output | counter: clocks with PWM high in the last conversion |
| total_count[19:0] | output | counter: clocks in the last conversion |
| valid | output | counter: high for one clock when both counts are new |
| overflow | output | counter: the last conversion's total saturated, latched with the counts |

Each cell is one hand-written subcircuit in `spice/`. The leaf cells (homir_bias, homir_arms, homir_vafilter, homir_switch, homir_driver, homir_prebuf, homir_pair, homir_comp, homir_divider, homir_clampref) are listed in the sign-off configuration, and the benches include their parents (homir_amp, homir_twg and the top, homir).

Each time the switch opens, the SW pin's 3 to 15 pF of pin and cable capacitance must charge to V(SNS). Through the thermistor alone that would take 0.25 % of reading per pF from SNS, and trim removes it only for the wiring present at trim. The driver therefore closes a precharge gate from VPRE onto SW a gate delay after the switch opens (0.4 to 0.8 ns over the corners) and opens it again about 1 us later (0.8 to 1.3 us), as the precharge bench measured them on the schematic at tt, ss_cold and ff_hot in the run of commit 6f7c6b7 named below. VPRE comes from homir_prebuf, a buffer of SNS that is boosted only around that pulse. The gap acts as on-time, about 2.5 Ohm per ns at 5 kHz. After the gate opens, SW still follows the SNS ramp through the thermistor for the rest of the off-time, which takes (1 - D) C_SW / C_L of the reading (0.009 % per pF at 50 kOhm). That term does not drift with temperature or supply and is left to the model.

## Counter

The duty is read by `rtl/homir_counter.sv`, clocked at 50 MHz. PWM and TRI each pass through a two-flop synchronizer. A conversion starts at a falling edge of TRI (a top turn of the triangle) and lasts 50 whole triangle periods. Every clock of the window adds one to the total count, and every clock with the synchronized PWM high adds one to the on count. At the 50th falling edge both counts are latched into on_count and total_count, valid is high for one clock, and the next conversion starts on that same edge, so no period is lost between readings. valid rises on the third rising clock edge after that TRI edge. Twenty bits hold 50 periods of a triangle down to 2.4 kHz.

The reading is D = on_count / total_count, and at balance R_sen = D R_ref. At 5 kHz a conversion takes 10 ms and total_count is near 500 000. Each PWM pulse is counted to within one clock, so a reading can be off by up to one clock per period, 0.0001 in D or R_ref f_TRI / f_CLK in resistance (50 Ohm at 5 kHz). With the clock locked to a multiple of f_TRI these errors add instead of averaging, which is why the trim readings step the counting clock (see Error model and trim).

A total that would pass 2^20 - 1 ends the conversion at once. Both counts are latched as they stand, valid is pulsed with overflow set, and the next conversion waits for the next falling edge of TRI. A stopped triangle therefore ends in one flagged reading 21 ms after its last falling edge. An open sensor reads on_count = total_count and a shorted one reads on_count = 0, both without overflow. rst_n clears every register at once and is released through a two-flop synchronizer.

The counter has its own testbenches in Icarus Verilog and its own run through the kit's stock OpenROAD flow (sky130hd), each a command bench of `signoff/homir.toml` that no analog corner bears on:

| Bench | What it does |
|---|---|
| `benches/counter_tb.sv` | Drives PWM and TRI with edges off the clock grid (fixed seed) and checks every reading against a cycle model of the synchronizers, and against the driven waveforms: total within one clock of 50 periods, on-time within one clock a pulse, valid one clock wide at its exact latency, the overflow flag. Seven readings: duty 0.1 at 160 us and 0.8 at 166 us with PWM edges within two clocks of each TRI fall, a duty step from 0.35 to 0.6 with a period step from 250 to 161 us inside one conversion, an open and a shorted sensor, 50 periods of 420 us, and a stopped triangle. |
| `benches/counter_reset_tb.sv` | Asserts rst_n from an all-unknown start with the clock stopped, during a valid pulse and during an overflow reading. Checks every output bit for X or Z at every clock after release, the outputs at zero 1 ps after each assertion, and that a TRI edge before the third clock edge after release is ignored. |
| `flow/run.py` | Takes the counter through the stock flow for sky130hd (`flow/config.mk`, `flow/homir_counter.sdc`) into `build/flow`, then times the routed block with OpenSTA at each corner on its own with its extracted parasitics. |

The flow repairs both corners, slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C), with a 5 % derate (`set_timing_derate -early 0.95 -late 1.05`), a 0.1 ns hold margin and OR_SEED 1. Inputs and outputs are given 40 % of the 20 ns period for their neighbours on the same clock. pwm, tri_dir and rst_n are false paths because each enters a synchronizer. The kit's Liberty files set no fanout limit, so the fanout count is printed but has nothing to fail against. The stock final report reads the parasitics into its first corner only, which moved the flow's own fast hold slack by 5 ps, so `flow/run.py` times each corner in its own OpenSTA session and fails when the two disagree by more than 25 ps.

The figures below are from `bash .ci/run` on a clean clone at commit 6f7c6b7, on six cores (`taskset -c 2-7`), the same run as the results table below. The counter's benches have no corner of their own, and the sign-off lists them under tt.

| Figure | Value |
|---|---|
| testbench checks, failed | 88, 0 |
| reset test checks, failed, unknown output bits | 21, 0, 0 |
| routing violations (detailed-route DRC, antenna, and slew, capacitance and fanout at both corners) | 0 |
| setup slack, slow and fast | 7.401 ns, 11.054 ns |
| hold slack, slow and fast | 0.279 ns, 0.104 ns |
| standard cells, without 168 tap cells and the fill | 499, with 96 flip-flops |
| standard-cell area, without taps | 5659 um2 |
| CPU minutes, testbenches and flow | 0.44 and 4.85 |

The worst setup path is the carry of the total count's incrementer, a ripple of 20 half adders whose last carry marks a full count and steers every bit of the count, 12.7 ns at the slow corner. The worst hold check is the removal of the flip-flops' reset from the reset synchronizer, at the fast corner.

## Error model and trim

The rows on the accuracy after trim and on code noise are carried by a model in Python, `homir/model.py`, whose parameters come from block decks that the `model` bench runs through the sign-off's header and cells at each corner and in each mismatch sample. Every deck carries the whole readout's netlist in the top's instance order (`homir/cells.py`), so each device keeps its mismatch draw across the decks of one sample.

The loop settles where SNS takes as much charge each triangle period as it gives:

    I_ref T = D T V_S / (R_sen + R_on) + (1 - D) T I_off + C_SW (1 - D) I_ref T / C_L,   I_ref = (VDD - V_S) / R_ref

V_S is the level of SNS at balance, VA plus the amplifier's offset and the share its finite gain leaves, read from operating points with VCTRL held by a servo where the comparator slices the taps at each duty from 0.1 to 0.8 (`homir/characterize.py`). The same deck gives R_on and the current I_off that the open switch cell draws from SW. The last term is SW following the SNS ramp through the thermistor once the precharge gate has opened. The bench also runs the precharge deck itself for the residual per pF, scaled to the triangle's frequency, and a deck with the triangle generator running alone for f_TRI at the trim point and at each supply of the reading.

The trim (`homir/trim.py`) is the line through the readings at 50 and 400 kOhm at 27 C and 1.8 V, with the corner's process. The model reads 50, 70.7, 100, 141.4, 200, 282.8 and 400 kOhm at the corner's temperature and at vdd_lo, vdd and vdd_hi, with every sign of R_ref's 0.1 % and 10 ppm/C and of the trim resistors' 0.01 %, and with C_SW going from 3 to 13, 13 to 3, 5 to 15 and 15 to 5 pF between trim and reading. To the error of each case it adds the quantization bound |e_R| + |(1 - x) e_50 + x e_400| at the measured f_TRI, each e one clock per period, and the residual on the change of C_SW. The bench prints the worst case over all of them as error_after_trim_pct, each resistance's worst, the circuit alone after trim (exact parts, 3 pF at trim and reading, no quantization) and the offset at -40, 27 and 105 C.

Noise comes from ngspice .noise at the loop's operating point at 200 kOhm (`homir/noise.py`), since ngspice has no periodic noise analysis. Each part is referred to the amplifier's input, carried to the duty through the loop and averaged by the 10 ms window's sinc, and the comparators' faster noise enters as edge jitter over the triangle's slope. The triangle generator's thresholds, turns and ramp current are included. The bench fails when a passive part does not give its 4kT R.

The `agreement` bench settles the whole loop on transistors at 50, 200 and 400 kOhm at tt with the search's 0.1 % stop, and compares each duty with the model's from its own operating points.

`homir/trim.py` is the host's side as well: the clock plan of a trim reading (16 conversions over about 1 % of the clock, each step a whole number of clocks plus 1/16 per period), the mean duty of its conversions, the trim line and the conversion of on_count and total_count to Ohm. Its tests model the counter clock by clock, with the triangle free of the clock and locked to it.

## Results

Every figure below but the counter's is from transistor-level simulation in ngspice 45 with the kit's models. The three drawn cells (homir_arms, homir_pair, homir_switch) are simulated from their capacitance-only extraction, so a row on the whole readout (power and supply_ripple among them) runs the extracted core. The sign-off labels every bench that also runs undrawn cells "schematic". In the column Netlist below, a row whose bench ran every drawn cell from its extraction is labelled "extracted core" instead, read from the cells that the run simulated. The other cells are schematics with estimated wire loads. The counter's rows are labelled by what their benches ran, the RTL in Icarus or the routed counter. The rows of the model and the trim are open because those parts are not built yet. The counter's rows come from its own testbenches and flow run, described under Counter above. The list of open items is `signoff/pending`, which CI prints.

The drawn cells' own configurations each ended in SIGNOFF PASS in the same run: zero DRC errors in KLayout and Magic, an LVS match in netgen, and their rows at tt, ss_cold and ff_hot.

| Cell | Row | Limit | Range over tt, ss_cold, ff_hot | Area | Extracted wiring |
|---|---|---|---|---|---|
| homir_arms | ratio error, sigma of 30 samples | <= 0.05 % | 0.019423 to 0.019426 % | 25 379 um2 | 55.6 fF |
| homir_pair | current balance, sigma of 30 samples | <= 1.8 % | 1.028 to 1.292 % | 4 755 um2 | 608.6 fF |
| homir_switch | on-resistance near 0.1 V | <= 60 Ohm | 27.8 to 34.6 Ohm | 286.5 um2 | 92.2 fF |
| homir_switch | on-resistance drift from 27 C | <= 10 Ohm | 0 to 8.8 Ohm | | |

These are from the run of commit 6f7c6b7. The drawn cells have not changed since, and their configurations passed again in the run of commit 2f83605 that the table further down comes from. Each row is simulated on its cell's extraction (the sign-off's label: layout). The pair's 0.55 pF of n-well from BODY to VSS lands on the amplifier's tail node. The whole IP is estimated at about 0.35 mm2: its netlist holds 0.205 mm2 of MIM plates, 0.032 mm2 of resistor bodies and 0.014 mm2 of gate area, and the drawn cells take about twice their devices' area.

![Loop gain and phase margin](doc/loop_margin.png)

The plot is made by `doc/plots.py` from the loop bench's AC data at tt, and the table below by `doc/results.py` from `spec/values.csv` of the run it names. Every row of the readout on transistors is met at each of its corners, with the precharge in the top and the diode divider. The ripple row's bench takes the first two periods after the ripple starts from a settled loop. Every two-period window over the 17 ms after the onset is followed by `make ripple-windows`, outside CI, whose worst window read 0.0248 % at tt and 0.0252 % at ss_cold on the circuit of commit c2a243b (below). The precharge rows precharge_per_pf and precharge_ramp_lag miss by design with the short gate, as `signoff/pending` explains, while the buffer's own residual (precharge_residual) is met at every corner and in every mismatch sample.

The wall time of a bench runs from its netlist to the last file it wrote. The settled-loop benches and the start-up bench print their own CPU minutes, their searches and windows in other processes included. The sign-off records no CPU time for a deck, so a deck's CPU column repeats its wall time, which overstates it while more simulations than cores share the machine.

The whole run of commit ee1ecc3 took 919 s (15.3 minutes) on all eight cores alone (`taskset -c 0-7`), and its benches took about 100 CPU-minutes by the table below, the decks counted at their wall time. The settled bench took 24 of them, the model bench 22 in its 19 runs, the supply bench 21, the agreement bench 13, the start-up run 4.5 and the counter's flow 2. The spec check took 772 s and the fault check 126 s. A run of the same commit on two cores (`taskset -c 0,1`), started after the 8-core run had ended, took 3120 s (52.0 minutes) and gave the same spec/values.csv. Both are within the 30 and 100 minutes allowed. The run of commit 2f83605 on an earlier session's machine took 2293 s on eight cores and about 268 CPU-minutes for benches whose work differs from these only by the clamps' four diodes, so most of that difference is the machine's, and a slower machine can still exceed the limits.

<!-- results: generated by doc/results.py, do not edit by hand -->
From `bash .ci/run on a clean clone of commit ee1ecc3 with an empty HOME, on all 8 cores alone (taskset -c 0-7), 919 s; signoff run signoff/homir.toml ended in SIGNOFF OPEN and the drawn cells' configurations in SIGNOFF PASS`.

| Row | Limit | Corner | Value | Netlist | Status |
|---|---|---|---|---|---|
| error_after_trim | <= 0.5 % | ff_hot | 0.4633 % | extracted core | met |
| error_after_trim | <= 0.5 % | ss_cold | 0.359 % | extracted core | met |
| error_after_trim | <= 0.5 % | tt | 0.3189 % | extracted core | met |
| error_after_trim_mismatch | <= 0.5 % | ff_hot | 0.4991 % | extracted core | met |
| error_after_trim_mismatch | <= 0.5 % | ss_cold | 0.3798 % | extracted core | met |
| error_after_trim_stretch | <= 0.25 % | ff_hot | 0.4633 % | extracted core | missed (stretch) |
| error_after_trim_stretch | <= 0.25 % | ss_cold | 0.359 % | extracted core | missed (stretch) |
| error_after_trim_stretch | <= 0.25 % | tt | 0.3189 % | extracted core | missed (stretch) |
| supply_ripple | <= 0.2 % | ss_cold | 0.01456 % | extracted core | met |
| supply_ripple | <= 0.2 % | tt | 0.01763 % | extracted core | met |
| supply_change | <= 0.3 % | ff_hot | 0.0339 % | extracted core | met |
| supply_change | <= 0.3 % | ss_cold | 0.01588 % | extracted core | met |
| supply_change | <= 0.3 % | tt | 0.06702 % | extracted core | met |
| code_noise | <= 150 Ohm | ff_hot | 21.41 Ohm | extracted core | met |
| code_noise | <= 150 Ohm | ss_cold | 24.71 Ohm | extracted core | met |
| code_noise | <= 150 Ohm | tt | 21.44 Ohm | extracted core | met |
| code_noise_stretch | <= 60 Ohm | ff_hot | 21.41 Ohm | extracted core | met (stretch) |
| code_noise_stretch | <= 60 Ohm | ss_cold | 24.71 Ohm | extracted core | met (stretch) |
| code_noise_stretch | <= 60 Ohm | tt | 21.44 Ohm | extracted core | met (stretch) |
| phase_margin | >= 45 deg | ff_hot | 60.2 deg | schematic | met |
| phase_margin | >= 45 deg | ss_cold | 57.38 deg | schematic | met |
| phase_margin | >= 45 deg | tt | 58.56 deg | schematic | met |
| oscillator_startup | >= 4 | ff_hot | 11  | schematic | met |
| oscillator_startup | >= 4 | ss_cold | 7  | schematic | met |
| oscillator_startup | >= 4 | tt | 9  | schematic | met |
| power | <= 40 uW | tt | 11.32 uW | extracted core | met |
| converts_from_powerup | >= 0.9 and <= 1.1 | tt | 0.9827  | extracted core | met |
| converts | >= 0.9 and <= 1.1 | ff_hot | 1.001  | extracted core | met |
| converts | >= 0.9 and <= 1.1 | ss_cold | 1.001  | extracted core | met |
| converts | >= 0.9 and <= 1.1 | tt | 1  | extracted core | met |
| model_agreement | <= 0.3 % | tt | 0.0227 % | extracted core | met |
| counter_bench | <= 0 | tt | 0  | RTL in Icarus | met |
| counter_reset | <= 0 | tt | 0  | RTL in Icarus | met |
| counter_route | <= 0 | tt | 0  | routed counter | met |
| counter_setup | >= 0 ns | tt | 7.401 ns | routed counter | met |
| counter_hold | >= 0 ns | tt | 0.1037 ns | routed counter | met |
| amp_tail_headroom | >= 100 mV | ff_hot | 699 mV | schematic | met |
| amp_tail_headroom | >= 100 mV | ss_cold | 218.2 mV | schematic | met |
| amp_tail_headroom | >= 100 mV | tt | 450.7 mV | schematic | met |
| amp_pair_current | <= 5 % | ff_hot | 3.525 % | schematic | met |
| amp_pair_current | <= 5 % | ss_cold | 4.479 % | schematic | met |
| amp_pair_current | <= 5 % | tt | 3.855 % | schematic | met |
| comp_delay | <= 1 us | ff_hot | 0.6432 us | schematic | met |
| comp_delay | <= 1 us | ss_cold | 0.6978 us | schematic | met |
| comp_delay | <= 1 us | tt | 0.5999 us | schematic | met |
| twg_supply_frequency | <= 3 % | ff_hot | 1.021 % | schematic | met |
| twg_supply_frequency | <= 3 % | ss_cold | 1.027 % | schematic | met |
| twg_supply_frequency | <= 3 % | tt | 0.7202 % | schematic | met |
| divider_tap_shift | <= 0.3 mV | ff_hot | 0.0041 mV | schematic | met |
| divider_tap_shift | <= 0.3 mV | ss_cold | 0.0166 mV | schematic | met |
| divider_tap_shift | <= 0.3 mV | tt | 0.0135 mV | schematic | met |
| precharge_per_pf | <= 0.003 % | ff_hot | 0.009512 % | schematic | missed |
| precharge_per_pf | <= 0.003 % | ss_cold | 0.009885 % | schematic | missed |
| precharge_per_pf | <= 0.003 % | tt | 0.009523 % | schematic | missed |
| precharge_residual | <= 0.003 % | ff_hot | 0.0006189 % | schematic | met |
| precharge_residual | <= 0.003 % | ss_cold | 0.00101 % | schematic | met |
| precharge_residual | <= 0.003 % | tt | 0.0006331 % | schematic | met |
| precharge_residual_mismatch | <= 0.003 % | ff_hot | 0.0006201 % | schematic | met |
| precharge_residual_mismatch | <= 0.003 % | ss_cold | 0.001083 % | schematic | met |
| switch_off_charge | <= 0.5 nA | ff_hot | 0.436 nA | schematic | met |
| switch_off_charge | <= 0.5 nA | ss_cold | 0.01932 nA | schematic | met |
| switch_off_charge | <= 0.5 nA | tt | 0.02276 nA | schematic | met |
| prebuf_phase_margin | >= 45 deg | ff_hot | 61.65 deg | schematic | met |
| prebuf_phase_margin | >= 45 deg | ss_cold | 69.34 deg | schematic | met |
| prebuf_phase_margin | >= 45 deg | tt | 62.93 deg | schematic | met |
| precharge_ramp_lag | <= 30 uV | ff_hot | 1256 uV | schematic | missed |
| precharge_ramp_lag | <= 30 uV | ss_cold | 971.1 uV | schematic | missed |
| precharge_ramp_lag | <= 30 uV | tt | 1125 uV | schematic | missed |
| precharge_supply | <= 1 uA | ff_hot | 0.6836 uA | schematic | met |
| precharge_supply | <= 1 uA | ss_cold | 0.7103 uA | schematic | met |
| precharge_supply | <= 1 uA | tt | 0.6756 uA | schematic | met |
| arms_ratio_mismatch | <= 0.05 % | ff_hot, | 0.02873 % | configured | met |
| arms_ratio_mismatch | <= 0.05 % | ss_cold, | 0.02871 % | configured | met |
| comp_supply | <= 0.5 uA | ff_hot | 0.4626 uA | schematic | met |
| comp_supply | <= 0.5 uA | ss_cold | 0.2687 uA | schematic | met |
| comp_supply | <= 0.5 uA | tt | 0.3981 uA | schematic | met |
| comp_ripple | <= 0.3 mV | ss_cold | 0.07452 mV | schematic | met |
| comp_ripple | <= 0.3 mV | tt | 0.08055 mV | schematic | met |
| twg_ref_phase_margin | >= 45 deg | ff_hot | 82.29 deg | schematic | met |
| twg_ref_phase_margin | >= 45 deg | ss_cold | 83.25 deg | schematic | met |
| twg_ref_phase_margin | >= 45 deg | tt | 82.72 deg | schematic | met |
| amp_offset_sigma | <= 1 mV | ff_hot, | 0.8017 mV | schematic | met |
| amp_offset_sigma | <= 1 mV | ss_cold, | 0.7905 mV | schematic | met |
| amp_offset_drift | <= 0.3 mV | ff_hot | 0.1678 mV | schematic | met |
| amp_offset_drift | <= 0.3 mV | ss_cold | 0.1559 mV | schematic | met |
| twg_slope_mismatch | <= 2 % | ff_hot | 1.325 % | schematic | met |
| twg_slope_mismatch | <= 2 % | ss_cold | 1.2 % | schematic | met |
| twg_turns | >= 20 us | ff_hot | 80.76 us | schematic | met |
| twg_turns | >= 20 us | ss_cold | 116.4 us | schematic | met |
| divider_settling | <= 5 mV | ff_hot | 0.002692 mV | schematic | met |
| divider_settling | <= 5 mV | ss_cold | 0.8555 mV | schematic | met |
| divider_settling | <= 5 mV | tt | 0.0009803 mV | schematic | met |

Time of each bench run, with every ngspice run on one thread and the sign-off running several benches at once:

| Bench | Corner | Wall minutes | CPU minutes |
|---|---|---|---|
| agreement | tt | 9.2 | 12.6 |
| amp_mismatch | ff_hot_sample_1 | 0.0 | 0.0 |
| amp_mismatch | ff_hot_sample_2 | 0.0 | 0.0 |
| amp_mismatch | ff_hot_sample_3 | 0.0 | 0.0 |
| amp_mismatch | ff_hot_sample_4 | 0.0 | 0.0 |
| amp_mismatch | ff_hot_sample_5 | 0.0 | 0.0 |
| amp_mismatch | ff_hot_sample_6 | 0.0 | 0.0 |
| amp_mismatch | ff_hot_sample_7 | 0.0 | 0.0 |
| amp_mismatch | ff_hot_sample_8 | 0.0 | 0.0 |
| amp_mismatch | ss_cold_sample_1 | 0.0 | 0.0 |
| amp_mismatch | ss_cold_sample_2 | 0.0 | 0.0 |
| amp_mismatch | ss_cold_sample_3 | 0.0 | 0.0 |
| amp_mismatch | ss_cold_sample_4 | 0.0 | 0.0 |
| amp_mismatch | ss_cold_sample_5 | 0.0 | 0.0 |
| amp_mismatch | ss_cold_sample_6 | 0.0 | 0.0 |
| amp_mismatch | ss_cold_sample_7 | 0.0 | 0.0 |
| amp_mismatch | ss_cold_sample_8 | 0.0 | 0.0 |
| amp_op | ff_hot | 0.0 | 0.0 |
| amp_op | ss_cold | 0.0 | 0.0 |
| amp_op | tt | 0.0 | 0.0 |
| arms_ratio | ff_hot_sample_1 | 0.0 | 0.0 |
| arms_ratio | ff_hot_sample_2 | 0.0 | 0.0 |
| arms_ratio | ff_hot_sample_3 | 0.0 | 0.0 |
| arms_ratio | ff_hot_sample_4 | 0.0 | 0.0 |
| arms_ratio | ff_hot_sample_5 | 0.0 | 0.0 |
| arms_ratio | ff_hot_sample_6 | 0.0 | 0.0 |
| arms_ratio | ff_hot_sample_7 | 0.0 | 0.0 |
| arms_ratio | ff_hot_sample_8 | 0.0 | 0.0 |
| arms_ratio | ss_cold_sample_1 | 0.0 | 0.0 |
| arms_ratio | ss_cold_sample_2 | 0.0 | 0.0 |
| arms_ratio | ss_cold_sample_3 | 0.0 | 0.0 |
| arms_ratio | ss_cold_sample_4 | 0.0 | 0.0 |
| arms_ratio | ss_cold_sample_5 | 0.0 | 0.0 |
| arms_ratio | ss_cold_sample_6 | 0.0 | 0.0 |
| arms_ratio | ss_cold_sample_7 | 0.0 | 0.0 |
| arms_ratio | ss_cold_sample_8 | 0.0 | 0.0 |
| comp | ff_hot | 0.2 | 0.2 |
| comp | ss_cold | 0.2 | 0.2 |
| comp | tt | 0.2 | 0.2 |
| counter | tt | 0.2 | 0.2 |
| divider_ripple | ff_hot | 1.0 | 1.0 |
| divider_ripple | ss_cold | 0.9 | 0.9 |
| divider_ripple | tt | 0.9 | 0.9 |
| flow | tt | 2.1 | 2.1 |
| loop | ff_hot | 0.0 | 0.0 |
| loop | ss_cold | 0.0 | 0.0 |
| loop | tt | 0.0 | 0.0 |
| model | ff_hot | 1.1 | 1.1 |
| model | ff_hot_sample_1 | 1.1 | 1.1 |
| model | ff_hot_sample_2 | 1.0 | 1.0 |
| model | ff_hot_sample_3 | 1.0 | 1.0 |
| model | ff_hot_sample_4 | 1.0 | 1.0 |
| model | ff_hot_sample_5 | 1.0 | 1.0 |
| model | ff_hot_sample_6 | 1.0 | 1.0 |
| model | ff_hot_sample_7 | 1.1 | 1.1 |
| model | ff_hot_sample_8 | 1.1 | 1.1 |
| model | ss_cold | 1.2 | 1.2 |
| model | ss_cold_sample_1 | 1.5 | 1.4 |
| model | ss_cold_sample_2 | 1.2 | 1.1 |
| model | ss_cold_sample_3 | 1.5 | 1.5 |
| model | ss_cold_sample_4 | 1.1 | 1.1 |
| model | ss_cold_sample_5 | 1.1 | 1.1 |
| model | ss_cold_sample_6 | 1.1 | 1.1 |
| model | ss_cold_sample_7 | 1.5 | 1.5 |
| model | ss_cold_sample_8 | 1.1 | 1.1 |
| model | tt | 1.1 | 1.1 |
| prebuf_ac | ff_hot | 0.0 | 0.0 |
| prebuf_ac | ss_cold | 0.0 | 0.0 |
| prebuf_ac | tt | 0.0 | 0.0 |
| precharge | ff_hot | 0.1 | 0.1 |
| precharge | ff_hot_sample_1 | 0.2 | 0.2 |
| precharge | ff_hot_sample_2 | 0.2 | 0.2 |
| precharge | ff_hot_sample_3 | 0.2 | 0.2 |
| precharge | ff_hot_sample_4 | 0.1 | 0.1 |
| precharge | ff_hot_sample_5 | 0.1 | 0.1 |
| precharge | ff_hot_sample_6 | 0.1 | 0.1 |
| precharge | ff_hot_sample_7 | 0.1 | 0.1 |
| precharge | ff_hot_sample_8 | 0.1 | 0.1 |
| precharge | ss_cold | 0.1 | 0.1 |
| precharge | ss_cold_sample_1 | 0.2 | 0.2 |
| precharge | ss_cold_sample_2 | 0.1 | 0.1 |
| precharge | ss_cold_sample_3 | 0.1 | 0.1 |
| precharge | ss_cold_sample_4 | 0.2 | 0.2 |
| precharge | ss_cold_sample_5 | 0.2 | 0.2 |
| precharge | ss_cold_sample_6 | 0.2 | 0.2 |
| precharge | ss_cold_sample_7 | 0.2 | 0.2 |
| precharge | ss_cold_sample_8 | 0.2 | 0.2 |
| precharge | tt | 0.1 | 0.1 |
| settled | ff_hot | 6.8 | 3.5 |
| settled | ss_cold | 10.4 | 11.1 |
| settled | tt | 9.5 | 9.3 |
| startup | tt | 4.6 | 4.5 |
| supply | ff_hot | 7.8 | 7.8 |
| supply | ss_cold | 6.1 | 6.6 |
| supply | tt | 5.4 | 6.2 |
| twg | ff_hot | 0.3 | 0.3 |
| twg | ss_cold | 0.3 | 0.3 |
| twg | tt | 0.3 | 0.3 |
| twg_mismatch | ff_hot_sample_1 | 0.2 | 0.2 |
| twg_mismatch | ff_hot_sample_2 | 0.2 | 0.2 |
| twg_mismatch | ff_hot_sample_3 | 0.2 | 0.2 |
| twg_mismatch | ff_hot_sample_4 | 0.2 | 0.2 |
| twg_mismatch | ff_hot_sample_5 | 0.2 | 0.2 |
| twg_mismatch | ff_hot_sample_6 | 0.2 | 0.2 |
| twg_mismatch | ff_hot_sample_7 | 0.2 | 0.2 |
| twg_mismatch | ff_hot_sample_8 | 0.2 | 0.2 |
| twg_mismatch | ss_cold_sample_1 | 0.2 | 0.2 |
| twg_mismatch | ss_cold_sample_2 | 0.2 | 0.2 |
| twg_mismatch | ss_cold_sample_3 | 0.2 | 0.2 |
| twg_mismatch | ss_cold_sample_4 | 0.2 | 0.2 |
| twg_mismatch | ss_cold_sample_5 | 0.2 | 0.2 |
| twg_mismatch | ss_cold_sample_6 | 0.2 | 0.2 |
| twg_mismatch | ss_cold_sample_7 | 0.2 | 0.2 |
| twg_mismatch | ss_cold_sample_8 | 0.2 | 0.2 |
| twg_ref_ac | ff_hot | 0.1 | 0.1 |
| twg_ref_ac | ss_cold | 0.1 | 0.1 |
| twg_ref_ac | tt | 0.1 | 0.1 |
| twg_supply | ff_hot | 1.7 | 1.7 |
| twg_supply | ss_cold | 1.2 | 1.2 |
| twg_supply | tt | 1.4 | 1.4 |
<!-- end of results -->

## Running it

The project needs `signoff`, the project's sign-off command, installed on the machine, together with ngspice 45 and its shared library (`libngspice.so`), KLayout's Python module in `$PYTHON_EXE` (`/opt/eda/bin/python`), Magic and netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` and KLayout for the counter, and Python 3 with numpy, scipy and pytest. Only a run that ends in SIGNOFF PASS is signed off. While items stay open in `signoff/pending` the run ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make test` | the pytest cases, the drawn cells, then the whole sign-off of every configuration in `signoff/` |
| `make layout` | draws the core cells into `build/gds` |
| `make bench BENCH=settled CORNER=ss_cold` | one bench at one corner |
| `make sim` | the whole readout from power-up at 50 kOhm, typical corner |
| `make counter` | the counter's testbench and reset test in Icarus |
| `make flow` | the counter through the stock OpenROAD flow for sky130hd, into `build/flow` |
| `make crossings` | each block's shortest bench at the crossings of the ranges, into `doc/crossings.md` |
| `make sw-capacitance` | the loop settled at 200 kOhm with 3 and 15 pF on SW, at tt |
| `make settling` | the settling search from starts 1 % above and 1 % below, at tt |
| `make -j2 ripple-windows` | every two-period window over 17 ms after a 1 MHz supply ripple starts, against a quiet run from the same settled state, at tt and ss_cold |
| `make recovery`, `make recovery-corners` | the time to a reading within 0.1 % after power-up and after an open or shorted sensor |
| `make trim-drift` | the whole loop trimmed at 27 C and 1.8 V and read at 100 and 300 kOhm at each corner's temperature and supply, into `doc/trim_drift.md` |
| `make datasheet REPORT=... RUN_COMMIT=... LABEL=...` | the datasheet's characteristics table and plots from a sign-off run's report |

The configurations are `signoff/homir.toml` (kind models, with every row of the specification and our own rows) and one configuration of kind analog for each drawn cell (`homir_arms`, `homir_pair`, `homir_switch`), which checks its DRC, LVS and extraction and holds one row on that cell alone.

The settled-loop benches (settled, supply, and settling and sw-capacitance outside CI) do not wait for the loop, whose slow mode has a time constant near 15 ms at 200 kOhm. They find its periodic steady state by Newton shooting on SNS and VCTRL (`homir/settle.py`, driven through ngspice's shared library by `homir/loop.py`). Each run starts from a full set of node voltages at a section 10 us before a top turn, with every node moved along the slow manifold fitted to earlier sections. A pre-roll first brings the references, the taps and the bias to rest, and with them the amplifier's inner nodes, with VCTRL placed where it slices the measured triangle at the nominal duty. It takes at least four runs before the fine stop and two before the others. The search's first three runs, the finite differences, run side by side, each in a process of its own, as far as the cores that the run may use allow, and the settled-loop benches run at nice 5, so that the start-up run, the longest single simulation, and the decks keep their cores on a full machine. Each bench stops where its row needs it. The settling check and the SW-capacitance run stop when an update moves the duty by less than 0.005 % and a following ten-period window agrees within 0.01 %, and the window's own drift must call for less than 0.01 % as well. The supply bench, whose row holds a change of two settled duties to 0.3 %, stops at 0.05 % with four-period search runs and a four-period window, whose own drift is checked as well. The settled bench only needs a function window, a current, and ripple windows compared from one state, so it stops at 0.1 % with four-period search runs and takes its duty and current over a ten-period window. It settles the loop once at each corner and measures the window's duty and supply current from its own state, and at tt and ss_cold, where the ripple row is judged, it runs a quiet window and four ripple phases from that state side by side. No bench reads a state or a figure that another bench wrote. A search takes at most twelve runs after its pre-roll and fails when it does not converge. Each search run simulates 3 % and 10 us more than its periods at the last run's period, and a pre-roll's first run 60 % more. The start-up bench ends its run at the first check from 8 ms on, once a millisecond, at which the last ten periods read within 5 % of the ideal duty and nearer it than the ten before them, and at 20 ms at the latest.

Every run uses Gear integration and a gmin of 1e-15 S. The settled-loop benches and the start-up bench keep the sign-off's reltol of 1e-4, set trtol to 2 and chgtol to 1e-15 C and use the KLU solver, the settled-loop runs and the start-up run with a 0.5 us step limit; the triangle generator's own benches set chgtol to 1e-17 C. The settled-loop decks and the start-up deck merge the drawn cells' parallel fingers of one size into one instance, which gives the same currents and charges at a quarter less cost. The reasons, with the profile of the search's cost, are in `doc/notes.md`.

The tests use numpy, scipy and pytest, and `doc/plots.py` uses matplotlib. Every package named by the specification is served by the registries here, so none is replaced.

## Runs outside CI

These runs take longer than CI allows, so they are make targets. Each row names the circuit it ran on.

| Run | Circuit | What it showed | CPU minutes |
|---|---|---|---|
| `make sw-capacitance` | commit 960af96, precharge in the top, diode divider | with 3 pF on SW the loop settled at a duty of 0.39993640 and with 15 pF at 0.39964908, 0.0719 % apart or 0.0060 % of reading per pF | 60 |
| `make sw-capacitance` | commit 7013cea, precharge gate held off | 0.39680435 and 0.38460090, 3.12 % apart or 0.26 % of reading per pF | 20 |
| `make ripple-windows` | commit 3fa65f1, clamps on the thresholds' taps | at ss_cold the shift grew from 0.004 % in the first window to 0.2006 % in the window from 14.6 ms, above the 0.2 % row, with VLO 1.4 to 1.5 mV below the quiet run's from 15 ms on | 66 |
| `make ripple-windows` | commit c2a243b, clamps on their own diode chain | worst window 0.0248 % at tt (from 15.7 ms) and 0.0252 % at ss_cold (from 17.0 ms) over 44 and 36 windows, VLO within 0.03 mV of the quiet run's | 63 and 64 |
| `make settling` | commit 7013cea | starts 1 % above and 1 % below at tt settled to duties of 0.39680434 and 0.39680441, a spread of 0.000018 % against the row's 0.02 % | 18 |
| `make recovery` | commit 7013cea | five cases at tt, every one within 0.1 % of its settled duty within 169 ms, none latched (below) | 216 |
| `make trim-drift` | uncommitted work after 8d3aed0, the clamps as noted in `doc/trim_drift.md` | after trim at 27 C and 1.8 V, the circuit alone reads -0.0031 and -0.0030 % at tt, -0.0008 and +0.0030 % at ss_cold (-40 C, 1.62 V) and -0.0174 and -0.0226 % at ff_hot (105 C, 1.98 V), at 100 and 300 kOhm (below) | 286 |
| `make recovery-corners` | uncommitted work after 8d3aed0 | stopped twice before any case ended, see `doc/recovery.md` | |

The model predicts the same drift after trim from its own block decks at each corner's temperature and supply, with exact parts, 3 pF on SW at trim and reading and no quantization (bench `model`, figures drift_100k_pct and drift_300k_pct, in the CI run of commit 2f83605):

| Corner | 100 kOhm, transistors | 100 kOhm, model | 300 kOhm, transistors | 300 kOhm, model |
|---|---|---|---|---|
| tt | -0.0031 % | -0.0085 % | -0.0030 % | -0.0046 % |
| ss_cold | -0.0008 % | -0.0078 % | +0.0030 % | -0.0004 % |
| ff_hot | -0.0174 % | -0.0417 % | -0.0226 % | -0.0404 % |

The worst difference is 0.024 % of reading, at ff_hot and 100 kOhm, within the 0.05 % that the model must hold there. The model's drift is the larger at every point. At tt the trim and the reading share one condition, and the model's -0.0085 % is the bow that the SW ramp term leaves after a two-point trim with 3 pF, where the transistor searches show about a third of it.

With the precharge working, the SW capacitance moves the settled reading by 0.0060 % per pF at 200 kOhm, against 0.26 % per pF with the gate held off. That is the ramp term (1 - D) C_SW / C_L, 0.0060 % per pF at D = 0.4, which the short gate leaves by design and which does not drift. The precharge bench puts the buffer's own residual at 0.0006 to 0.0010 % per pF over the corners.

`make crossings` ran each block's shortest bench once at each of the four crossings of the ranges on the circuit of commit 960af96 (`doc/crossings.md`), with the precharge in the top and the diode divider. Every row held there except precharge_per_pf (0.0094 to 0.0096 %) and precharge_ramp_lag (1075 to 1214 uV), which the short gate leaves open by design (see `signoff/pending`), and the divider's tap shift at ff_hot_lo and ff_passives_high (0.0055 and 0.0073 mV against 0.3 mV), which `signoff sim` refused as figures that seem to lack their unit's prefix, while the whole sign-off run took them. The bench now lists that figure as printed. The precharge residual stayed at 0.0005 to 0.0008 % per pF there, in eight mismatch samples too, and the switch cell's off-state charge at 0.40 nA or less.

The settling and recovery runs were not repeated on the present circuit (precharge in the top, diode divider, 0.5 us step limit, KLU), so their figures stand for the circuit of commit 7013cea only.

The recovery run (`make recovery`, five cases side by side, 5.4 to 5.8 CPU-seconds a period) gives the time from the event to the start of the first ten-period window from which every later window stays within 0.1 % of the settled duty, with the settled duty extrapolated from the last windows by Aitken's method, and each run stops at the first window that lies within 0.1 % of it. After power-up a reading was valid from 36.5 ms at 50 kOhm, 80.8 ms at 200 kOhm and 94.9 ms at 400 kOhm. After a shorted sensor, held at duty 0.003 and reconnected to 50 kOhm, it was valid from 34.2 ms, and after an open sensor, held at duty 1 and reconnected to 400 kOhm, from 169.0 ms, the slowest case. No case latched. `doc/recovery.md` holds the table that the run wrote.

## Layout

The ratio arms, the input pair and the switch are drawn by one klayout.db script, `layout/core.py` (`make layout`), and checked by the sign-off in KLayout and Magic (DRC), netgen (LVS) and a capacitance-only extraction, which every bench of `signoff/homir.toml` then simulates in place of the schematic. `doc/layout_plot.py` makes the pictures below from the built GDS.

- homir_arms: sixteen 62.5 kOhm segments of res_high_po, 2 um wide, in the row D U L L U (four times) D, so that both arms share one centroid, with a dummy at each end tied to the p-tap ring.
- homir_pair: the two pfet_01v8_lvt halves in two fingers each, D AB BA D, in one n-well on BODY with n-tap columns between the groups, an n-tap ring and a p-tap ring on VSS.
- homir_switch: the nfet and pfet of the switch, and the precharge transmission gate from VPRE to SW, with SW on a wide met2 plate between the rows.

![homir_arms](doc/homir_arms.png) ![homir_pair](doc/homir_pair.png) ![homir_switch](doc/homir_switch.png)

